"""Skip marks for tests that read kit files or run a machine tool, what the built tests read from
the build, the runner of the tests' own second-simulation decks, and checks that several test
files share."""
from __future__ import annotations

import csv
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

from olra.core import kit
from olra.core.errors import OlraError
from olra.core.spice import SPICEINIT


def found(*getters) -> bool:
    try:
        for get in getters:
            get()
        return True
    except OlraError:
        return False


def needs(*getters, tools=(), reason="the kit, $FLOW_HOME or a tool is missing"):
    ready = found(*getters) and all(shutil.which(t) for t in tools)
    return pytest.mark.skipif(not ready, reason=reason)


BUILD = Path(__file__).parent.parent / "build"


def built(path: Path) -> Path:
    """A file of the flow's build, which a built test must find."""
    if not Path(path).is_file():
        pytest.fail(f"missing {path}: run the flow first (make run)")
    return Path(path)


def built_rows(name: str) -> list[dict]:
    """The rows of build/report/<name>."""
    lines = [ln for ln in built(BUILD / "report" / name).read_text().splitlines()
             if ln and not ln.startswith("#")]
    return list(csv.DictReader(lines))


def need_sta() -> None:
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is missing")


def ngspice_values(deck: str, names: list[str], cwd: Path | None = None) -> dict[str, float]:
    """Run a test's own deck in batch; the values its `print name` lines give. A missing one
    fails."""
    with tempfile.TemporaryDirectory() as tmp:
        folder = Path(cwd or tmp)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck)
        out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=300).stdout
    values = {}
    for name in names:
        m = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", out, re.M)
        if not m:
            pytest.fail(f"no {name} in ngspice output:\n{out[-2000:]}")
        values[name] = float(m.group(1))
    return values


def ngspice_value(deck: str, name: str, cwd: Path | None = None) -> float:
    return ngspice_values(deck, [name], cwd)[name]


def ramp_delay(title: str, netlist, instance: str, output: str, edge: str, load_pf: float,
               ramp_ns: float, tran: str) -> float:
    """Seconds from the 0.9 V rise of net a (a PWL ramp of ramp_ns from 50 ps) to the 0.9 V
    `edge` (RISE or FALL) of `output` loaded by load_pf, in a deck of one instance written here."""
    deck = f"""* second simulation: {title}
.lib "{kit.models_lib()}" tt
.include "{netlist}"
.temp 25
Vdd vpwr 0 1.8
Vin a 0 PWL(0 0 0.05n 0 {0.05 + ramp_ns:.6f}n 1.8)
{instance}
C1 {output} 0 {load_pf}p
.control
{tran}
meas tran d TRIG v(a) VAL=0.9 RISE=1 TARG v({output}) VAL=0.9 {edge}=1
print d
quit
.endc
.end
"""
    return ngspice_value(deck, "d")


def reader_refuses(read, path: Path, header: str, empty_words: str, garbled: list[str],
                   garbled_words: str) -> None:
    """`read` fails on a missing file, on `header` alone and on each text of `garbled`."""
    with pytest.raises(FileNotFoundError):
        read(path)
    path.write_text(header)
    with pytest.raises(ValueError, match=empty_words):
        read(path)
    for text in garbled:
        path.write_text(text)
        with pytest.raises(ValueError, match=garbled_words):
            read(path)


def scope_file(folder: Path, text: str) -> Path:
    path = folder / "scope.toml"
    path.write_text(text)
    return path
