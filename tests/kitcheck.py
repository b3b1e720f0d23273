"""Skip marks for tests that read kit files or run a machine tool, and the runner of the tests'
own second-simulation decks."""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import pytest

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
