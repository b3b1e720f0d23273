"""The wire scope list: the committed file reads; garbled lists fail; greatest lengths bite."""
import pytest

from olra import scope
from olra.errors import OlraError


def write(tmp_path, text):
    path = tmp_path / "scope.toml"
    path.write_text(text)
    return path


def test_committed_scope_reads():
    pairs = scope.pairs()
    assert {p.model for p in pairs} <= set(scope.MODELS)
    assert all((p.greatest_um is None) == (p.model == "pi3") for p in pairs)


def test_greatest_length_is_inclusive(tmp_path):
    pair = scope.pair("pi1", "met2", write(tmp_path, "[pi1]\nmet2 = 3300\n"))
    assert pair.allows(3300) and not pair.allows(3300.001)
    assert pair.past_um == 3630


def test_pi3_covers_every_length(tmp_path):
    pair = scope.pair("pi3", "li1", write(tmp_path, '[pi3]\nlayers = ["li1"]\n'))
    assert pair.allows(1e9) and pair.past_um is None


def test_missing_pair_is_none(tmp_path):
    assert scope.pair("elmore", "li1", write(tmp_path, '[pi3]\nlayers = ["li1"]\n')) is None


@pytest.mark.parametrize("text, message", [
    ("[pi2]\nli1 = 10\n", "unknown models"),
    ("[pi1]\nli1 = -10\n", "positive number"),
    ("[pi1]\nli1 = 0\n", "positive number"),
    ("[pi1]\nli1 = true\n", "positive number"),
    ("[pi1]\nli1 = 'long'\n", "positive number"),
    ("[pi1]\nnokit = 10\n", "unknown routing layer 'nokit'"),
    ('[pi3]\nlayers = ["li1", "li1"]\n', "listed twice"),
    ('[pi3]\nlayers = ["li1"]\nmet1 = 5\n', "holds one list"),
    ("[pi1\n", "cannot read"),
])
def test_garbled_scope_fails(tmp_path, text, message):
    with pytest.raises(OlraError, match=message):
        scope.pairs(write(tmp_path, text))


def test_missing_scope_fails(tmp_path):
    with pytest.raises(OlraError, match="cannot read"):
        scope.pairs(tmp_path / "none.toml")
