"""OpenSTA runs and the parts of its reports that OLRA reads: report_net's wire capacitance and
the pins of report_checks paths."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from .errors import OlraError
from .files import PACKAGE

STA_DIR = PACKAGE.parent / "sta"
# seconds before a hung OpenSTA run fails
STA_TIMEOUT = 300

_NET = re.compile(r"^@olra net (\S+)\s*$")
_CAP = re.compile(r"^\s*Wire capacitance:\s*([0-9.eE+]+)(?:-([0-9.eE+]+))?\s*$")
_CAP_UNIT = re.compile(r"^\s*capacitance\s+1(fF|pF)\s*$")
_TIME_UNIT = re.compile(r"^\s*time\s+1(ps|ns)\s*$")
_WARN = re.compile(r"^(Warning|Error)\b", re.IGNORECASE)
_EDGE = re.compile(r"^@olra edge (rise|fall)\s*$")
MARKS = {"^": "rise", "v": "fall"}


def run_sta(script: Path, run_dir: Path, env: dict | None = None,
            base: dict | None = None) -> str:
    """Run one OpenSTA script in run_dir, in `base` (default this process's environment) with
    `env` added; its output, kept as sta.out. A non-zero exit, a time-out or any Warning or
    Error line fails."""
    run_dir.mkdir(parents=True, exist_ok=True)
    command = ["sta", "-no_init", "-no_splash", "-exit", str(Path(script).resolve())]
    try:
        proc = subprocess.run(command, cwd=run_dir, capture_output=True, text=True,
                              timeout=STA_TIMEOUT,
                              env=dict(os.environ if base is None else base, **(env or {})))
    except FileNotFoundError:
        raise OlraError("OpenSTA (sta) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise OlraError(f"OpenSTA passed its time-out of {STA_TIMEOUT} s ({script})") from None
    out = proc.stdout + proc.stderr
    (run_dir / "sta.out").write_text(out)
    if proc.returncode != 0:
        raise OlraError(f"OpenSTA exited {proc.returncode} ({script}): {out.strip()[-300:]}")
    said = [line for line in out.splitlines() if _WARN.match(line.strip())]
    if said:
        raise OlraError(f"OpenSTA: '{said[0].strip()}' ({script}, {len(said)} such lines; "
                        f"{run_dir / 'sta.out'})")
    return out


def report_net_caps(out: str, where: str) -> dict[str, tuple[float, float]]:
    """report_net's wire capacitance (F, low and high) after each "@olra net LABEL" line of an
    OpenSTA run, by label."""
    scale = None
    label = None
    caps: dict[str, tuple[float, float]] = {}
    for line in out.splitlines():
        m = _CAP_UNIT.match(line)
        if m:
            scale = {"fF": 1e-15, "pF": 1e-12}[m.group(1)]
            continue
        m = _NET.match(line)
        if m:
            label = m.group(1)
            continue
        m = _CAP.match(line)
        if m and label is not None:
            if scale is None:
                raise OlraError(f"{where}: OpenSTA printed no capacitance unit")
            caps[label] = (float(m.group(1)) * scale, float(m.group(2) or m.group(1)) * scale)
            label = None
    return caps


def read_paths(out: str, pins: list[str], where: str) -> dict[str, dict[str, dict]]:
    """{edge: {pin: {"slew", "delay", "arrival", "edge"}}} (s) of the report_checks paths after
    each "@olra edge EDGE" line, for the listed pins. A report needs the fields slew, delay and
    time before each pin's edge mark. A path reported twice, a pin twice on one path, an
    unparsed line or no time unit fails; the callers check which pins each path must reach."""
    scale = None
    edge = None
    found: dict[str, dict] = {}
    for line in out.splitlines():
        m = _TIME_UNIT.match(line)
        if m:
            scale = {"ps": 1e-12, "ns": 1e-9}[m.group(1)]
            continue
        m = _EDGE.match(line)
        if m:
            edge = m.group(1)
            if edge in found:
                raise OlraError(f"{where}: the {edge} path is reported twice")
            found[edge] = {}
            continue
        if edge is None:
            continue
        words = line.split()
        marks = [i for i, w in enumerate(words) if w in MARKS and i + 1 < len(words)
                 and words[i + 1] in pins]
        if not marks:
            continue
        at = marks[0]
        pin = words[at + 1]
        if at < 3:
            raise OlraError(f"{where}: no slew, delay and time before {pin}: '{line.strip()}'")
        if scale is None:
            raise OlraError(f"{where}: OpenSTA printed no time unit")
        if pin in found[edge]:
            raise OlraError(f"{where}: {pin} twice on the {edge} path")
        try:
            slew, delay, time = (float(w) for w in words[at - 3:at])
        except ValueError:
            raise OlraError(f"{where}: unparsed line '{line.strip()}'") from None
        found[edge][pin] = {"slew": slew * scale, "delay": delay * scale,
                            "arrival": time * scale, "edge": MARKS[words[at]]}
    return found
