"""Atomic writes leave the whole new file or nothing."""
import pytest

from olra.core.errors import OlraError
from olra.core.files import write_atomic


def test_write_and_replace(tmp_path):
    path = tmp_path / "a" / "x.lib"
    write_atomic(path, "one")
    write_atomic(path, "two")
    assert path.read_text() == "two"
    assert [p.name for p in path.parent.iterdir()] == ["x.lib"]


def test_failure_leaves_the_old_file_and_no_temporary(tmp_path, monkeypatch):
    path = tmp_path / "x.lib"
    path.write_text("old")

    def broken(src, dst):
        raise OSError("disk full")
    monkeypatch.setattr("olra.core.files.os.replace", broken)
    with pytest.raises(OlraError, match="cannot write Liberty .*x.lib: disk full"):
        write_atomic(path, "new", "Liberty")
    assert path.read_text() == "old"
    assert [p.name for p in tmp_path.iterdir()] == ["x.lib"]
