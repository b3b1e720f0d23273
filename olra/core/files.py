"""Atomic writes: a temporary file in the same folder, renamed at the end, so a failure leaves
no partial file behind as if it were whole."""
from __future__ import annotations

import csv
import io
import json
import math
import os
import tempfile
import tomllib
from pathlib import Path

from .errors import OlraError

# the package folder: committed lists, deck and Magic templates
PACKAGE = Path(__file__).parent.parent


def write_atomic(path: Path, text: str, what: str = "file") -> Path:
    path = Path(path)
    tmp = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=path.parent, prefix=f".{path.name}.",
                                         suffix=".tmp", delete=False) as fh:
            tmp = Path(fh.name)
            fh.write(text)
            fh.flush()
            os.fsync(fh.fileno())
        os.chmod(tmp, 0o644)
        os.replace(tmp, path)
    except OSError as err:
        if tmp is not None:
            tmp.unlink(missing_ok=True)
        raise OlraError(f"cannot write {what} {path}: {err}") from None
    return path


def csv_text(rows: list[dict], header: str, digits: int = 6) -> str:
    """A report table: one comment line naming its generator, then the rows; floats to `digits`."""
    if not rows:
        raise OlraError(f"no rows for the table '{header}'")
    out = io.StringIO()
    out.write(f"# {header}\n")
    writer = csv.DictWriter(out, fieldnames=list(rows[0]), lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({k: (f"{v:.{digits}g}" if isinstance(v, float) else v)
                         for k, v in row.items()})
    return out.getvalue()


def read_csv(path: Path, step: str) -> list[dict]:
    """A report table as csv_text wrote it; a missing file names the step that writes it."""
    path = Path(path)
    try:
        lines = [ln for ln in path.read_text().splitlines() if ln and not ln.startswith("#")]
    except OSError as exc:
        raise OlraError(f"cannot read {path}: {exc} (run {step})") from None
    return list(csv.DictReader(lines))


def read_rows(path: Path, step: str) -> list[dict]:
    """read_csv of a table that must hold a row."""
    rows = read_csv(path, step)
    if not rows:
        raise OlraError(f"{path}: no row (run {step})")
    return rows


def read_json(path: Path, missing: str) -> object:
    """A JSON file; a missing one fails with the message given, a garbled one naming it."""
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise OlraError(missing) from None
    except ValueError as exc:
        raise OlraError(f"{path}: garbled ({exc})") from None


def row_number(row: dict, key: str, where: str) -> float:
    """A finite number from a table row; anything else fails naming the row and key."""
    try:
        x = float(row[key])
    except (KeyError, TypeError, ValueError):
        raise OlraError(f"{where}: no number in '{key}' ({row.get(key)!r})") from None
    if not math.isfinite(x):
        raise OlraError(f"{where}: '{key}' is {x}")
    return x


def read_toml_tables(path: Path, key: str, what: str) -> list[dict]:
    """The [[key]] tables of a committed TOML list; any other top-level key fails."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OlraError(f"cannot read the {what} {path}: {exc}") from None
    if set(data) - {key}:
        raise OlraError(f"{path}: unknown keys {sorted(set(data) - {key})}; the {what} is [[{key}]]")
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
        raise OlraError(f"{path}: '{key}' is a list of tables ([[{key}]])")
    return entries
