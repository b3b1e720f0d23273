"""One ngspice session: fill a deck template, run it in its own folder, read its measurements.

A session loads the models once and loops over points in its control block. After each point it
prints a marker line `@olra K`, each measurement on its own `print` line and `@olra end K`, so a failed
`.meas` shows as a missing value at a named point. Nothing is defaulted: a missing value, an
ngspice error, a non-converged run, a non-zero exit or a time-out fails the session.

`Session` is the same session in ngspice's pipe mode (`ngspice -p`), for a search whose next
point depends on the last (the drive-distance bisection): the deck loads once, and each point's
control lines go in on stdin and are read back to the point's end marker.
"""
from __future__ import annotations

import fcntl
import os
import re
import select
import subprocess
import time
from pathlib import Path

from .errors import OlraError
from .files import PACKAGE

DECKS = PACKAGE / "decks"
SPICEINIT = "* written by olra/core/spice.py: one thread a run\nset num_threads=1\n"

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
                 deck_path: Path | str = "deck", first: int = 0) -> list[dict[str, float]]:
    """Measurements by point; every point must open, print each of names[k] once, and close.
    The points are numbered from `first` (a pipe session reads one point at a time)."""
    points = len(names)
    results: list[dict[str, float]] = []
    current: dict[str, float] | None = None
    for n, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if _FATAL.search(stripped):
            raise OlraError(f"{label}: ngspice: '{stripped}' at point {max(len(results) - 1, 0) + first} "
                            f"(deck {deck_path}, output line {n})")
        m = _MARK.match(stripped)
        if m:
            k = int(m.group(1)) - first
            if k != len(results) or current is not None:
                raise OlraError(f"{label}: point {k + first} out of order (deck {deck_path})")
            if k >= points:
                raise OlraError(f"{label}: point {k + first} printed, {points} planned "
                                f"(deck {deck_path})")
            current = {}
            results.append(current)
            continue
        m = _END.match(stripped)
        if m:
            if current is None or int(m.group(1)) - first != len(results) - 1:
                raise OlraError(f"{label}: stray end of point {m.group(1)} (deck {deck_path})")
            current = None
            continue
        m = _VALUE.match(stripped)
        if m and current is not None and m.group(1) in names[len(results) - 1]:
            k = len(results) - 1
            if m.group(1) in current:
                raise OlraError(f"{label}: point {k + first}: {m.group(1)} printed twice")
            try:
                current[m.group(1)] = float(m.group(2))
            except ValueError:
                raise OlraError(f"{label}: point {k + first}: {m.group(1)} is not a number: "
                                f"'{m.group(2)}' (output line {n})") from None
    if current is not None:
        raise OlraError(f"{label}: point {len(results) - 1 + first} never ended: output cut short "
                        f"(deck {deck_path})")
    if len(results) != points:
        raise OlraError(f"{label}: {len(results)} of {points} points ran (deck {deck_path})")
    for k, values in enumerate(results):
        missing = [name for name in names[k] if name not in values]
        if missing:
            raise OlraError(f"{label}: point {k + first}: measurement {', '.join(missing)} failed "
                            f"(deck {deck_path})")
    return results


class Session:
    """ngspice in pipe mode on one deck, in its own run folder: `point` sends one point's
    control lines (point_block) and returns its measurements. The deck loads once. An ngspice
    error, a missing value, an exit or a time-out fails the point and ends the session; every
    line ngspice wrote is kept in ngspice.out."""

    def __init__(self, deck: str, run_dir: Path, label: str, seconds_to_load: float):
        self.label = label
        self.k = 0
        run_dir.mkdir(parents=True, exist_ok=True)
        self._lock = open(run_dir / ".lock", "w")
        try:
            fcntl.flock(self._lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            self._lock.close()
            raise OlraError(f"{label}: run folder {run_dir} is in use by another run") from None
        (run_dir / ".spiceinit").write_text(SPICEINIT)
        self.deck_path = run_dir / "deck.sp"
        self.deck_path.write_text(deck)
        self._log = open(run_dir / "ngspice.out", "w")
        try:
            # unbuffered bytes: lines are cut here, so select never waits on text that a
            # reader's buffer already holds
            self._proc = subprocess.Popen(["ngspice", "-p", "deck.sp"], cwd=run_dir,
                                          stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                          stderr=subprocess.STDOUT, bufsize=0)
            self._pending = b""
        except FileNotFoundError:
            self._release()
            raise OlraError(f"{label}: ngspice is not on PATH") from None
        try:
            text = self._exchange(['echo "@olra loaded"'], "@olra loaded", seconds_to_load)
            for n, line in enumerate(text.splitlines(), 1):
                if _FATAL.search(line):
                    raise OlraError(f"{label}: ngspice: '{line.strip()}' while loading "
                                    f"(deck {self.deck_path})")
        except BaseException:
            self.close(failed=True)
            raise

    def _exchange(self, lines: list[str], marker: str, seconds: float) -> str:
        """Send lines, read until a line that is exactly `marker`; the text before it."""
        proc = self._proc
        try:
            proc.stdin.write(("\n".join(lines) + "\n").encode())
            proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise OlraError(f"{self.label}: ngspice exited {proc.poll()} before point {self.k} "
                            f"(deck {self.deck_path})") from None
        got: list[str] = []
        end = time.monotonic() + seconds
        fd = proc.stdout.fileno()
        while True:
            while b"\n" in self._pending:
                raw, self._pending = self._pending.split(b"\n", 1)
                line = raw.decode(errors="replace") + "\n"
                self._log.write(line)
                if line.strip() == marker:
                    return "".join(got)
                got.append(line)
            left = end - time.monotonic()
            if left <= 0 or not select.select([fd], [], [], left)[0]:
                raise OlraError(f"{self.label}: ngspice passed its time-out of {seconds:.0f} s "
                                f"at point {self.k} (deck {self.deck_path})")
            chunk = os.read(fd, 65536)
            if not chunk:
                raise OlraError(f"{self.label}: ngspice exited {proc.wait()} at point {self.k} "
                                f"(deck {self.deck_path})")
            self._pending += chunk

    def point(self, alters: dict[str, float], analysis: str, meas: list[str],
              names: list[str], seconds: float) -> dict[str, float]:
        k = self.k
        if self._lock.closed:
            raise OlraError(f"{self.label}: the session has ended before point {k} "
                            f"(deck {self.deck_path})")
        block = point_block(k, alters, analysis, meas, names)
        try:
            # the end marker is echoed last; the text up to it holds the whole point
            text = self._exchange(block, f"@olra end {k}", seconds)
            values = parse_output(text + f"@olra end {k}\n", self.label, [names],
                                  self.deck_path, first=k)[0]
        except BaseException:
            self.close(failed=True)
            raise
        self.k += 1
        return values

    def close(self, failed: bool = False) -> None:
        proc = getattr(self, "_proc", None)
        if self._lock.closed:
            return
        if proc is not None and proc.poll() is None:
            if failed:
                proc.kill()
            else:
                try:
                    proc.stdin.write(b"quit\n")
                    proc.stdin.flush()
                except (BrokenPipeError, OSError):
                    pass
            try:
                rest, _ = proc.communicate(timeout=60)
                self._log.write((self._pending + (rest or b"")).decode(errors="replace"))
            except subprocess.TimeoutExpired:
                proc.kill()
                proc.wait()
        self._release()
        if proc is not None and not failed and proc.returncode != 0:
            raise OlraError(f"{self.label}: ngspice exited {proc.returncode} at the end "
                            f"(deck {self.deck_path})")

    def _release(self) -> None:
        log = getattr(self, "_log", None)
        if log is not None and not log.closed:
            log.close()
        if not self._lock.closed:
            self._lock.close()

    def __enter__(self) -> "Session":
        return self

    def __exit__(self, kind, value, trace) -> None:
        self.close(failed=kind is not None)
