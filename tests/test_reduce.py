"""Reduced models keep R_path, C_tot and T_D within 1e-9; their forms on a uniform wire."""
import random

import pytest

from olra.core.errors import OlraError
from olra.wires import rctree, reduce, spef
from olra.wires.step import random_tree

SEED = 4242


def random_chain(rng, segments):
    rs = [10 ** rng.uniform(-1, 4) for _ in range(segments)]
    cs = [10 ** rng.uniform(-17, -12) for _ in range(segments + 1)]
    return rctree.chain(rs, cs, f"chain{segments}")


def cases():
    rng = random.Random(SEED)
    trees = [(random_chain(rng, rng.randrange(1, 80)), None) for _ in range(40)]
    trees.append((rctree.chain([250.0], [3e-15, 7e-15], "one segment"), None))
    trees.append((rctree.chain([10.0, 20.0, 30.0, 40.0],
                               [1e-15, 2e-15, 3e-15, 5e-15, 8e-15], "caps all differ"), None))
    trees.append((rctree.uniform(75.294 * 7000, 0.08769e-15 * 7000), None))
    for k in range(10):
        tree = random_tree(rng, rng.randrange(3, 30), f"branched{k}")
        trees.append((tree, tree.nodes[-1]))
    return trees


@pytest.mark.parametrize("model", reduce.MODELS)
def test_every_model_keeps_path_r_total_c_and_elmore(model):
    for tree, load in cases():
        load = load or rctree.chain_load(tree)
        got = reduce.kept(tree, load, reduce.reduce(tree, load, model))
        assert max(got.values()) < 1e-9, (tree.name, got)


def test_pi1_of_uniform_wire_halves_c():
    tree = rctree.uniform(1000.0, 100e-15)
    m = reduce.pi1(tree, rctree.chain_load(tree)).tree
    assert m.cap(reduce.DRIVER) == pytest.approx(50e-15, rel=1e-9)
    assert m.cap(reduce.LOAD) == pytest.approx(50e-15, rel=1e-9)
    assert m.r_path(reduce.LOAD) == pytest.approx(1000.0, rel=1e-12)


def test_elmore_of_uniform_wire_is_a_t():
    tree = rctree.uniform(1000.0, 100e-15)
    m = reduce.elmore(tree, rctree.chain_load(tree)).tree
    assert [r for _, _, r in m.resistors] == pytest.approx([500.0, 500.0], rel=1e-9)
    assert m.cap("1") == pytest.approx(100e-15, rel=1e-9)


def test_pi3_of_uniform_wire_is_one_sixth_one_third():
    tree = rctree.uniform(900.0, 60e-15)
    m = reduce.pi3(tree, rctree.chain_load(tree)).tree
    caps = [m.cap(n) for n in (reduce.DRIVER, "1", "2", reduce.LOAD)]
    assert caps == pytest.approx([10e-15, 20e-15, 20e-15, 10e-15], rel=2e-3)
    assert [r for _, _, r in m.resistors] == pytest.approx([300.0] * 3, rel=1e-12)


def test_pi3_splits_a_cap_by_its_distance():
    # one cap halfway along: half to node 1 (at 1/3), half to node 2 (at 2/3)
    tree = rctree.chain([100.0, 100.0], [0.0, 6e-15, 0.0])
    m = reduce.pi3(tree, "n2").tree
    assert m.cap("1") == pytest.approx(3e-15, rel=1e-12)
    assert m.cap("2") == pytest.approx(3e-15, rel=1e-12)
    assert m.cap(reduce.DRIVER) == m.cap(reduce.LOAD) == 0.0


def test_pi3_places_a_side_branch_where_it_leaves_the_path():
    # branch c leaves the path d-a-b at a (R 100 of 300): x = 1 -> all on node 1
    tree = rctree.RCTree("d", [("d", "a", 100.0), ("a", "b", 200.0), ("a", "c", 5000.0)],
                         {"c": 9e-15})
    m = reduce.pi3(tree, "b").tree
    assert m.cap("1") == pytest.approx(9e-15, rel=1e-12)


def test_elmore_with_all_c_at_the_load_has_no_far_r():
    tree = rctree.chain([100.0], [0.0, 5e-15])
    m = reduce.elmore(tree, "n1").tree
    assert m.resistors == [(reduce.DRIVER, reduce.LOAD, 100.0)]
    assert m.cap(reduce.LOAD) == 5e-15


def test_unknown_model_fails():
    tree = rctree.uniform(1.0, 1e-15)
    with pytest.raises(OlraError, match="unknown model 'pi2'"):
        reduce.reduce(tree, rctree.chain_load(tree), "pi2")


def test_model_record_round_trip(tmp_path):
    tree = rctree.uniform(1234.0, 56e-15)
    load = rctree.chain_load(tree)
    model = reduce.pi3(tree, load)
    reduce.write_model(tmp_path, reduce.model_record(model, "met2_150um", "met2", 150, tree, load,
                                                     "test"))
    back = reduce.read_model(tmp_path, "pi3", "met2_150um")
    assert back.figures() == pytest.approx(model.figures(), rel=1e-12)


def test_missing_or_garbled_model_record_fails(tmp_path):
    with pytest.raises(OlraError, match="run olra reduce"):
        reduce.read_model(tmp_path, "pi1", "met2_150um")
    path = reduce.model_path(tmp_path, "pi1", "met2_150um")
    path.parent.mkdir(parents=True)
    path.write_text('{"model": "pi1", "net": "met2_150um", "resistors": [["drv"]]}')
    with pytest.raises(OlraError, match="garbled"):
        reduce.read_model(tmp_path, "pi1", "met2_150um")


def test_reduce_without_a_layer_fit_fails(tmp_path):
    with pytest.raises(OlraError, match="run olra layers"):
        spef.write_all(tmp_path)
