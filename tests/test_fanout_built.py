"""The fan-out path that the flow ran: OpenSTA's first stage by hand from the written Liberty, and
ngspice's in a deck of the test's own."""
from pathlib import Path

import pytest
from kitcheck import BUILD, built, built_rows, ngspice_value

from olra.cells import liberty_model, nldm
from olra.cells.extract import netlist_path
from olra.core import kit
from olra.timing import fanout


def rows():
    """The fan-out path's rows of the report."""
    got = {(r["variant"], r["end"], r["edge"]): r for r in built_rows(fanout.REPORT)
           if r["path"] == fanout.FANOUT.name}
    assert len(got) == len(fanout.variants()) * len(fanout.FANOUT.ends) * len(fanout.EDGES)
    return got


@pytest.mark.parametrize("variant", fanout.VARIANTS)
def test_sta_first_stage_is_the_table_at_the_pins_edge_capacitance(variant):
    """u1's delay is inv_1's cell_fall (input rise) or cell_rise (input fall) at 50 ps and the sum
    of the six pins' capacitance for that edge, as a hand interpolation of the written table."""
    if variant not in fanout.variants():
        pytest.fail(f"{variant} is not a delivered tt pair")
    lib = built(fanout.liberty_path(BUILD, variant))
    cells = {c.name: c for c in liberty_model.read_library(lib).cells}
    inv, buf = cells[kit.full_name("inv_1")], cells[kit.full_name("buf_8")]
    pin = {p.name: p for p in inv.input_pins}["A"]
    bpin = {p.name: p for p in buf.input_pins}["A"]
    timing = inv.output_pins[0].timing[0]
    got = rows()
    for edge, table, attr in (("rise", timing.cell_fall, "fall_capacitance"),
                              ("fall", timing.cell_rise, "rise_capacitance")):
        load = 5 * getattr(bpin, attr) + getattr(pin, attr)
        hand = nldm.interpolate(table, fanout.INPUT_SLEW * 1e9, load) * 1e3
        assert float(got[(variant, "out1", edge)]["sta_ps"]) == pytest.approx(hand, rel=5e-3), edge


def test_ngspice_first_stage_against_a_second_simulation():
    """inv_1 driving the real pins from a 50 ps ramp (rc netlists), rising input, in a deck
    written here: the arrival at out1 within 0.5 % of the flow's."""
    includes = "\n".join(f'.include "{netlist_path(c, "rc", BUILD).resolve()}"'
                         for c in ("inv_1", "buf_8"))
    loads = "\n".join(f"Xb{k} out1 0 0 vpwr vpwr x{k} sky130_fd_sc_hd__buf_8" for k in range(5))
    deck = f"""* second simulation: inv_1 into five buf_8 and an inv_1, rising input
.lib "{kit.models_lib()}" tt
{includes}
.temp 25
Vdd vpwr 0 1.8
Vin in 0 PWL(0 0 50p 0 133.333p 1.8)
Xu1 in 0 0 vpwr vpwr out1 sky130_fd_sc_hd__inv_1
{loads}
Xuend out1 0 0 vpwr vpwr n2 sky130_fd_sc_hd__inv_1
Xuload n2 0 0 vpwr vpwr out sky130_fd_sc_hd__inv_1
.control
tran 0.5p 1.5n
meas tran d TRIG v(in) VAL=0.9 RISE=1 TARG v(out1) VAL=0.9 FALL=1
print d
quit
.endc
.end
"""
    flow = float(rows()[("rc", "out1", "rise")]["ngspice_ps"])
    assert ngspice_value(deck, "d") * 1e12 == pytest.approx(flow, rel=5e-3)

