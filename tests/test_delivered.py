"""olra.cells.delivered: the committed list of delivered (variant, corner) pairs, and garbled copies."""
import pytest

from olra.cells import delivered
from olra.core.errors import OlraError


def pair(variant, corner, extra=""):
    return f'[[pair]]\nvariant = "{variant}"\ncorner = "{corner}"\n{extra}\n'


def listed(tmp_path, text):
    path = tmp_path / "delivered.toml"
    path.write_text(text)
    return path


def test_committed_list():
    assert delivered.pairs() == [("rc", "tt"), ("c", "tt"), ("plain", "tt")]
    assert delivered.is_delivered("plain", "tt") and not delivered.is_delivered("plain", "ss")


def test_list_read_from_a_file(tmp_path):
    path = listed(tmp_path, pair("rc", "tt") + pair("c", "ss"))
    assert delivered.pairs(path) == [("rc", "tt"), ("c", "ss")]
    assert delivered.is_delivered("c", "ss", path) and not delivered.is_delivered("c", "tt", path)


@pytest.mark.parametrize("text, words", [
    (pair("rc", "tt") + pair("c", "tt") + pair("rc", "tt"), "listed twice"),
    (pair("rc", "tt", 'note = "x"'), r"corner, intrinsic_left_out, left_out, left_out_arcs only, not \['corner', 'note', 'variant'\]"),
    ('[[pair]]\nvariant = "rc"\n', r"not \['variant'\]"),
    ('[[pair]]\nvariant = "rc\ncorner = "tt"\n', "cannot read the delivered list"),
])
def test_garbled_list_fails(tmp_path, text, words):
    with pytest.raises(OlraError, match=words):
        delivered.pairs(listed(tmp_path, text))


def test_missing_list_fails(tmp_path):
    with pytest.raises(OlraError, match="cannot read the delivered list"):
        delivered.pairs(tmp_path / "nolist.toml")


def test_unknown_top_level_key_fails(tmp_path):
    with pytest.raises(OlraError, match="pairs"):
        delivered.pairs(listed(tmp_path, pair("rc", "tt").replace("[[pair]]", "[[pairs]]")))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(OlraError, match="nokit"):
        delivered.pairs(listed(tmp_path, pair("rc", "nokit")))


def test_pair_not_a_table_fails(tmp_path):
    with pytest.raises(OlraError, match="pair"):
        delivered.pairs(listed(tmp_path, "pair = 3\n"))


def test_left_out_of_the_committed_list():
    from olra.cells import delivered
    assert delivered.left_out("rc", "tt") == ["nand3_2", "nor2_1", "mux2i_1", "a22oi_1"]
    assert delivered.left_out_for("rc", "tt", "kit_median") == ["nand3_2", "nor2_1"]
    assert delivered.left_out("c", "tt") == ["nand3_2", "mux2i_1", "a22oi_1", "nor2_1"]
    assert delivered.left_out_for("c", "tt", "kit_median") == []
    # a cell with an arc left out goes whole
    assert delivered.left_out("plain", "tt") == ["nand3_2", "a22oi_1", "nor2_1", "mux2i_1"]


def test_left_out_of_a_pair_not_delivered_fails():
    from olra.cells import delivered
    with pytest.raises(OlraError, match="not a delivered pair"):
        delivered.left_out("rc", "ss")


def test_left_out_not_a_list_fails(tmp_path):
    from olra.cells import delivered
    path = tmp_path / "d.toml"
    path.write_text('[[pair]]\nvariant = "rc"\ncorner = "tt"\nleft_out = "nand3_2"\n')
    with pytest.raises(OlraError, match="list of cell names"):
        delivered.left_out("rc", "tt", path)


def test_signoff_corners_name_the_delivered_pairs():
    """Each delivered pair has a [[corner]] with its lib in the signoff configuration of its
    variant, and no configuration names a corner that is not delivered."""
    import tomllib
    from pathlib import Path
    root = Path(__file__).parent.parent
    files = {"rc": root / "signoff/cells-rc.corners.toml", "c": root / "signoff/cells-c.corners.toml",
             "plain": root / "signoff/plain.toml"}
    named = set()
    for variant, path in files.items():
        for corner in tomllib.loads(path.read_text()).get("corner", []):
            assert corner["lib"] == [f"build/lib/{variant}/olra_{corner['name']}.lib"]
            named.add((variant, corner["name"]))
    assert named == set(delivered.pairs())


def test_left_out_arcs_are_read_and_checked(tmp_path):
    path = listed(tmp_path, pair("rc", "tt", 'left_out = ["inv_1"]\n'
                                             'left_out_arcs = ["nand3_2/B->Y", "nand3_2/A->Y"]'))
    assert delivered.left_out_arcs("rc", "tt", path) == [("nand3_2", "B", "Y"), ("nand3_2", "A", "Y")]
    assert delivered.left_out_arcs("rc", "tt") == []


@pytest.mark.parametrize("arcs, words", [
    ('"nand3_2/A->Y"', "list of arc names"),
    ('["nand3_2/A->Y", "nand3_2/A->Y"]', "named twice"),
    ('["nand3_2:A->Y"]', "is not cell/pin->output"),
    ('["nand3_2/A"]', "is not cell/pin->output"),
    ('["inv_1/A->Y"]', "arc of a cell already left out for a cell check"),
    ('[3]', "list of arc names"),
])
def test_garbled_left_out_arcs_fail(tmp_path, arcs, words):
    path = listed(tmp_path, pair("rc", "tt", f'left_out = ["inv_1"]\nleft_out_arcs = {arcs}'))
    with pytest.raises(OlraError, match=words):
        delivered.left_out_arcs("rc", "tt", path)


def test_left_out_arcs_equal_the_committed_grids_that_miss():
    """An arc whose committed grid misses (holds false) is left out of the Liberty; the
    delivered list must name exactly those arcs, so that the benches can read it alone."""
    from olra.cells import grids
    for variant, corner in delivered.pairs():
        missing = {(e.cell, e.related_pin, e.output) for e in grids.read()
                   if (e.variant, e.corner) == (variant, corner) and not e.holds
                   and e.cell not in delivered.left_out_listed(variant, corner)}
        assert set(delivered.left_out_arcs_for(variant, corner, "midpoint")) == missing, \
            (variant, corner)


def test_each_check_has_its_own_list_and_a_cell_with_an_arc_out_leaves_whole(tmp_path):
    path = listed(tmp_path, pair("c", "tt", 'left_out = ["inv_1"]\nintrinsic_left_out = ["nand3_2"]\n'
                                            'left_out_arcs = ["mux2i_1/S->Y"]'))
    assert delivered.left_out_for("c", "tt", "kit_median", path) == ["inv_1"]
    assert delivered.left_out_for("c", "tt", "intrinsic_self", path) == ["nand3_2"]
    assert delivered.left_out_listed("c", "tt", path) == ["inv_1", "nand3_2"]
    assert delivered.left_out("c", "tt", path) == ["inv_1", "nand3_2", "mux2i_1"]
    assert delivered.left_out_arcs("c", "tt", path) == [("mux2i_1", "S", "Y")]


@pytest.mark.parametrize("extra, words", [
    ('left_out = ["inv_1"]\nintrinsic_left_out = ["inv_1"]', "left out for two checks"),
    ('intrinsic_left_out = ["nand3_2"]\nleft_out_arcs = ["nand3_2/A->Y"]',
     "arc of a cell already left out for a cell check"),
    ('intrinsic_left_out = "nand3_2"', "list of cell names"),
    ('intrinsic_left_out = ["nand3_2", "nand3_2"]', "names a cell twice"),
    ('intrinsic_left_out_arcs = ["nand3_2/A->Y"]', "intrinsic_left_out_arcs"),
])
def test_a_cell_left_out_twice_or_garbled_fails(tmp_path, extra, words):
    path = listed(tmp_path, pair("c", "tt", extra))
    with pytest.raises(OlraError, match=words):
        delivered.left_out_arcs("c", "tt", path)


def test_unknown_check_fails():
    with pytest.raises(OlraError, match="not 'arcs'"):
        delivered.left_out_for("c", "tt", "arcs")
    with pytest.raises(OlraError, match="not 'intrinsic_self'"):
        delivered.left_out_arcs_for("c", "tt", "intrinsic_self")
