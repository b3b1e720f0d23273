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


def test_read_json_names_a_missing_or_garbled_file(tmp_path):
    from olra.core.files import read_json
    path = tmp_path / "result.json"
    with pytest.raises(OlraError, match="^no result here$"):
        read_json(path, "no result here")
    path.write_text("{")
    with pytest.raises(OlraError, match="result.json: garbled"):
        read_json(path, "no result here")
    path.write_text('{"a": 1}')
    assert read_json(path, "no result here") == {"a": 1}


@pytest.mark.parametrize("value, what", [
    ("x", "no number in 'k' \\('x'\\)"), ("", "no number in 'k'"), (None, "no number in 'k'"),
    ("nan", "'k' is nan"), ("inf", "'k' is inf")])
def test_row_number_refuses_what_is_not_a_finite_number(value, what):
    from olra.core.files import row_number
    with pytest.raises(OlraError, match=f"row 3: {what}"):
        row_number({"k": value}, "k", "row 3")
    with pytest.raises(OlraError, match="no number in 'other'"):
        row_number({"k": "1"}, "other", "row 3")
    assert row_number({"k": "-1.5e-3"}, "k", "row 3") == -1.5e-3
