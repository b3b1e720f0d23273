"""One ngspice session: fill a deck template, run it in its own folder, read its measurements.

A session loads the models once and loops over points in its control block. After each point it
prints a marker line `@olra K`, each measurement on its own `print` line and `@olra end K`, so a failed
`.meas` shows as a missing value at a named point. Nothing is defaulted: a missing value, an
ngspice error, a non-converged run, a non-zero exit or a time-out fails the session.
"""
from __future__ import annotations

import fcntl
import re
import subprocess
from pathlib import Path

from .errors import OlraError

DECKS = Path(__file__).parent / "decks"
SPICEINIT = "* written by olra/spice.py: one thread a run\nset num_threads=1\n"

_PLACEHOLDER = re.compile(r"<<([a-z_]+)>>")
_MARK = re.compile(r"^@olra (\d+)\s*$")
_END = re.compile(r"^@olra end (\d+)\s*$")
_VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+([-+0-9.eE]+)\s*$")
# Lines that void a session wherever they stand.
_FATAL = re.compile(
    r"(timestep too small|singular matrix|simulation\(s\) aborted|could not find|"
    r"unknown subckt|cannot open|unable to find|fatal error|error on line)",
    re.IGNORECASE,
)


def fill(template: str, values: dict[str, str]) -> str:
    """Fill <<name>> placeholders of decks/<template>; an unknown or unfilled name fails."""
    path = DECKS / template
    if not path.is_file():
        raise OlraError(f"no deck template {path}")
    text = path.read_text()
    wanted = set(_PLACEHOLDER.findall(text))
    missing = wanted - set(values)
    extra = set(values) - wanted
    if missing or extra:
        raise OlraError(f"deck {template}: unfilled {sorted(missing)}, unknown {sorted(extra)}")
    return _PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def spice_number(x: float) -> str:
    return f"{x:.9g}"


def point_block(k: int, alters: dict[str, float], analysis: str, meas: list[str],
                names: list[str]) -> list[str]:
    """Control lines of one point: alterparam, reset, the analysis, .meas lines, prints, destroy."""
    lines = [f"alterparam {p}={spice_number(v)}" for p, v in alters.items()]
    lines += ["reset", analysis, *meas, f'echo "@olra {k}"']
    lines += [f"print {n}" for n in names]
    lines += [f'echo "@olra end {k}"', "destroy all"]
    return lines


def run_deck(deck: str, run_dir: Path, label: str, names: list[list[str]],
             timeout_s: float) -> list[dict[str, float]]:
    """Run one ngspice session; return, for each point k, the measurements names[k] by name.

    `label` names the job (cell, corner, variant) in every error.
    """
    run_dir.mkdir(parents=True, exist_ok=True)
    with open(run_dir / ".lock", "w") as lock:
        try:
            fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise OlraError(f"{label}: run folder {run_dir} is in use by another run") from None
        return _run_locked(deck, run_dir, label, names, timeout_s)


def _run_locked(deck: str, run_dir: Path, label: str, names: list[list[str]],
                timeout_s: float) -> list[dict[str, float]]:
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck_path = run_dir / "deck.sp"
    deck_path.write_text(deck)
    out_path = run_dir / "ngspice.out"
    try:
        with open(out_path, "w") as out:
            proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=out,
                                  stderr=subprocess.STDOUT, timeout=timeout_s)
    except FileNotFoundError:
        raise OlraError(f"{label}: ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OlraError(f"{label}: ngspice passed its time-out of {timeout_s:.0f} s "
                        f"(deck {deck_path})") from None
    text = out_path.read_text(errors="replace")
    if proc.returncode != 0:
        said = next((line.strip() for line in text.splitlines() if "rror" in line), "no error line")
        raise OlraError(f"{label}: ngspice exited {proc.returncode}: '{said}' (deck {deck_path}, "
                        f"output {out_path})")
    return parse_output(text, label, names, deck_path)


def parse_output(text: str, label: str, names: list[list[str]],
                 deck_path: Path | str = "deck") -> list[dict[str, float]]:
    """Measurements by point; every point must open, print each of names[k] once, and close."""
    points = len(names)
    results: list[dict[str, float]] = []
    current: dict[str, float] | None = None
    for n, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _FATAL.search(stripped):
            raise OlraError(f"{label}: ngspice: '{stripped}' at point {max(len(results) - 1, 0)} "
                            f"(deck {deck_path}, output line {n})")
        m = _MARK.match(stripped)
        if m:
            k = int(m.group(1))
            if k != len(results) or current is not None:
                raise OlraError(f"{label}: point {k} out of order (deck {deck_path})")
            if k >= points:
                raise OlraError(f"{label}: point {k} printed, {points} planned (deck {deck_path})")
            current = {}
            results.append(current)
            continue
        m = _END.match(stripped)
        if m:
            if current is None or int(m.group(1)) != len(results) - 1:
                raise OlraError(f"{label}: stray end of point {m.group(1)} (deck {deck_path})")
            current = None
            continue
        m = _VALUE.match(stripped)
        if m and current is not None and m.group(1) in names[len(results) - 1]:
            k = len(results) - 1
            if m.group(1) in current:
                raise OlraError(f"{label}: point {k}: {m.group(1)} printed twice")
            try:
                current[m.group(1)] = float(m.group(2))
            except ValueError:
                raise OlraError(f"{label}: point {k}: {m.group(1)} is not a number: "
                                f"'{m.group(2)}' (output line {n})") from None
    if current is not None:
        raise OlraError(f"{label}: point {len(results) - 1} never ended: output cut short "
                        f"(deck {deck_path})")
    if len(results) != points:
        raise OlraError(f"{label}: {len(results)} of {points} points ran (deck {deck_path})")
    for k, values in enumerate(results):
        missing = [name for name in names[k] if name not in values]
        if missing:
            raise OlraError(f"{label}: point {k}: measurement {', '.join(missing)} failed "
                            f"(deck {deck_path})")
    return results
