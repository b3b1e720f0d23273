"""The fixed list of delivered (variant, corner) pairs, olra/delivered.toml."""
from __future__ import annotations

import tomllib
from pathlib import Path

from .errors import OlraError

LIST = Path(__file__).parent / "delivered.toml"


def pairs(path: Path = LIST) -> list[tuple[str, str]]:
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OlraError(f"cannot read the delivered list {path}: {exc}") from None
    out = []
    for entry in data.get("pair", []):
        if set(entry) != {"variant", "corner"}:
            raise OlraError(f"{path}: a pair has variant and corner only, not {sorted(entry)}")
        out.append((entry["variant"], entry["corner"]))
    if len(set(out)) != len(out):
        raise OlraError(f"{path}: a pair is listed twice")
    return out


def is_delivered(variant: str, corner: str, path: Path = LIST) -> bool:
    return (variant, corner) in pairs(path)
