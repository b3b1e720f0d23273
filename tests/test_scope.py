"""The wire scope list: the committed file reads; garbled lists fail; greatest lengths bite."""
import csv
from pathlib import Path

import pytest

from olra.core.errors import OlraError
from olra.wires import scope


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


GREATEST = Path(__file__).parent.parent / "reports" / "wires_greatest.csv"


def greatest_table(path=GREATEST) -> dict[tuple[str, str], float]:
    lines = [ln for ln in Path(path).read_text().splitlines() if ln and not ln.startswith("#")]
    return {(r["model"], r["layer"]): float(r["greatest_um"]) for r in csv.DictReader(lines)}


def scope_differs(pairs, table) -> list[str]:
    """Pairs of pi1 and elmore whose greatest length is not the study's."""
    listed = {(p.model, p.layer): p.greatest_um for p in pairs if p.greatest_um is not None}
    out = [f"{m}/{l}: scope {listed.get((m, l))} um, study {g:g} um"
           for (m, l), g in sorted(table.items()) if listed.get((m, l)) != g]
    out += [f"{m}/{l}: not in the study table" for m, l in sorted(listed) if (m, l) not in table]
    return out


def test_scope_carries_the_study_greatest_lengths():
    assert scope_differs(scope.pairs(), greatest_table()) == []


def test_a_scope_length_off_the_study_is_caught(tmp_path):
    table = {("pi1", "li1"): 40.0, ("elmore", "li1"): 80.0}
    pairs = [scope.Pair("pi1", "li1", 40.0), scope.Pair("elmore", "li1", 113.0)]
    assert scope_differs(pairs, table) == ["elmore/li1: scope 113.0 um, study 80 um"]
    assert scope_differs(pairs[:1], table) == ["elmore/li1: scope None um, study 80 um"]
    assert scope_differs(pairs + [scope.Pair("pi1", "met1", 1280.0)], table) == [
        "elmore/li1: scope 113.0 um, study 80 um", "pi1/met1: not in the study table"]
    garbled = tmp_path / "greatest.csv"
    garbled.write_text("# x\nmodel,layer\npi1,li1\n")
    with pytest.raises(KeyError):
        greatest_table(garbled)
