"""Magic runs: a fresh run folder, the script, and Magic under a time-out that fails."""
from __future__ import annotations

import os
import re
import shutil
import signal
import subprocess
from pathlib import Path

from . import kit
from .errors import OlraError
from .files import PACKAGE

MAGIC_DIR = PACKAGE / "magic"
DONE_MARK = "OLRA extract done"
LOG_NAME = "magic.log"
SCRIPT_NAME = "extract.tcl"
LOAD_SCRIPT = "load.tcl"
RC_NAME = "magicrc"


def quoted(words: list[str]) -> list[str]:
    return [w.strip('"') for w in words]



def tcl_word(text: str) -> str:
    if any(ch in text for ch in "{}\\\n"):
        raise OlraError(f"path not usable in a Tcl script: {text}")
    return "{" + text + "}"



def kill_group(proc: subprocess.Popen) -> None:
    """SIGKILL to Magic's own process group (started with start_new_session), then reap it."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    proc.wait()



def study_magicrc(tech: Path, fail) -> str:
    """The kit's magicrc text with its one `tech load` line pointing at another tech file."""
    text = kit.magicrc().read_text()
    found = [ln for ln in text.splitlines() if ln.strip().startswith("tech load ")]
    if len(found) != 1:
        fail(f"{kit.magicrc()} has {len(found)} 'tech load' lines, not one")
    return text.replace(found[0], f"tech load {tcl_word(str(Path(tech).resolve()))}")



def run_magic(magic: str, run: Path, timeout_s: float, fail) -> str:
    rcfile = (run / RC_NAME).resolve() if (run / RC_NAME).is_file() else kit.magicrc()
    cmd = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), SCRIPT_NAME]
    log_path = run / LOG_NAME
    with open(log_path, "wb") as log:
        try:
            proc = subprocess.Popen(cmd, cwd=run, stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as exc:
            fail(f"cannot start Magic '{magic}': {exc}")
        try:
            rc = proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            kill_group(proc)
            fail(f"Magic did not finish within the time-out of {timeout_s:g} s (killed)")
        except BaseException:
            kill_group(proc)
            raise
    text = log_path.read_text(errors="replace")
    tail = " | ".join([ln.strip() for ln in text.splitlines() if ln.strip()][-3:])
    if rc < 0:
        try:
            sig = signal.Signals(-rc).name
        except ValueError:
            sig = f"signal {-rc}"
        fail(f"Magic crashed ({sig}); log {log_path}; last lines: {tail}")
    if rc != 0:
        fail(f"Magic exited with status {rc}; log {log_path}; last lines: {tail}")
    if re.search(r"Nets extracted:\s*0\b", text):
        fail(f"Magic printed 'Nets extracted: 0'; log {log_path}")
    if DONE_MARK not in text:
        fail(f"Magic stopped before the end of its script ('{DONE_MARK}' not printed); log {log_path}")
    return text



def magic_version(log_text: str) -> str:
    m = re.search(r"Magic (\d+\.\d+) revision (\d+)", log_text)
    return f"{m.group(1)}.{m.group(2)}" if m else "(version not printed)"



def start_run(run: Path, out: Path, script: Path, comment: str, settings: dict) -> None:
    """A fresh run folder holding extract.tcl: the settings, load.tcl, then the script.
    No output or run folder of an earlier run is left to pass for this one's."""
    if out.exists():
        out.unlink()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    lines = [f"# Written by olra extract: {comment}, script olra/magic/{script.name}"]
    lines += [f"set olra_{key} {value}" for key, value in settings.items()]
    text = "\n".join(lines) + "\n\n" + (MAGIC_DIR / LOAD_SCRIPT).read_text() + script.read_text()
    (run / SCRIPT_NAME).write_text(text)

