"""tests/conftest.py: a skip fails the run."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest


# one process, and two workers as make pytest runs it
@pytest.mark.parametrize("workers", [[], ["-n", "2"]])
def test_a_skipped_test_fails_the_run(tmp_path, workers):
    shutil.copy(Path(__file__).parent / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_skips.py").write_text(
        "import pytest\n\n\n@pytest.mark.skipif(True, reason='nokit not found')\n"
        "def test_needs_a_kit():\n    pass\n\n\ndef test_skips_inside():\n"
        "    pytest.skip('no tool')\n")
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                          *workers, str(tmp_path)], capture_output=True, text=True,
                         cwd=tmp_path)
    assert run.returncode != 0
    assert "a skip fails in OLRA's tests: Skipped: nokit not found" in run.stdout
    assert "a skip fails in OLRA's tests: Skipped: no tool" in run.stdout
    assert "1 failed, 1 error" in run.stdout
