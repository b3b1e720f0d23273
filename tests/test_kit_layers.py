"""Per-layer values read from the kit: techlef, Magic tech file, KLayout layer map, setRC.

Parsers run on made-up text first; then one value of each real file is compared with the
number written in that file.
"""
from __future__ import annotations

import pytest
from kitcheck import needs

from olra.core import kit
from olra.core.errors import OlraError

TLEF = """
LAYER li1
  TYPE ROUTING ;
  WIDTH 0.2 ;          # LI 1
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.17 ;
  THICKNESS 0.1 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 30E-6 ;
  RESISTANCE RPERSQ 10 ;
END li1

LAYER mcon
  TYPE CUT ;
END mcon

VIA L1M1_PR DEFAULT
  LAYER mcon ;
  RECT -0.085 -0.085 0.085 0.085 ;
END L1M1_PR
"""

TECH = """
tech
end
extract
 style ngspice variants (),(hi)
 variants (),(hi)
 height allli 0.9 0.1
 height allm1 1.3 0.3
 height allm2 2.0 0.3
 height allm3 2.7 0.8
 height allm4 4.0 0.8
 height allm5 5.3 1.2
variants ()
 resist (allli)/locali 12000
 resist (allm1)/metal1 120
 resist (allm2)/metal2 121
 resist (allm3)/metal3 40
 resist (allm4)/metal4 41
 resist (allm5)/metal5 30
 resist ndiffres/active 120000 0.5
variants (hi)
 resist (allli)/locali 99999
variants *
 defaultareacap allli locali 30
 defaultperimeter allli locali 40
 defaultareacap allm1 metal1 20
 defaultperimeter allm1 metal1 41
 defaultareacap allm2 metal2 15
 defaultperimeter allm2 metal2 42
 defaultareacap allm3 metal3 10
 defaultperimeter allm3 metal3 43
 defaultareacap allm4 metal4 8
 defaultperimeter allm4 metal4 44
 defaultareacap allm5 metal5 6
 defaultperimeter allm5 metal5 45
 style other
 resist (allli)/locali 1
end
"""


def test_techlef_made_up():
    layers = kit.parse_techlef(TLEF, "t")
    assert list(layers) == ["li1"]              # mcon is a cut, the VIA's LAYER a reference
    li1 = layers["li1"]
    assert (li1.width, li1.rpersq, li1.thickness) == (0.2, 10.0, 0.1)
    assert li1.r_per_um == pytest.approx(50.0)
    assert li1.c_per_um == pytest.approx((30e-6 * 0.2 + 2 * 40e-6) * 1e3)   # 0.086 fF/um


@pytest.mark.parametrize("cut, what", [("  RESISTANCE RPERSQ 10 ;\n", "no rpersq"),
                                       ("END li1\n\nLAYER mcon", "has no END")])
def test_techlef_incomplete_fails(cut, what):
    with pytest.raises(OlraError, match=what):
        kit.parse_techlef(TLEF.replace(cut, "", 1), "t")


def test_techlef_unreadable_number_fails():
    with pytest.raises(OlraError, match="unreadable"):
        kit.parse_techlef(TLEF.replace("RPERSQ 10", "RPERSQ ten"), "t")


def test_magic_extract_first_variant_of_first_style():
    layers = kit.parse_magic_extract(TECH, "t")
    assert layers["li1"].sheet_mohm == 12000           # not the (hi) variant, not style other
    assert layers["met2"].sheet_mohm == 121
    assert (layers["met5"].areacap, layers["met5"].perimeter) == (6, 45)
    assert (layers["met3"].height, layers["met3"].thickness) == (2.7, 0.8)
    assert layers["met1"].r_per_um(0.15) == pytest.approx(0.8)
    assert layers["met1"].c_per_um(0.15) == pytest.approx((20 * 0.15 + 2 * 41) * 1e-3)


def test_magic_extract_missing_value_fails():
    with pytest.raises(OlraError, match="allm4 no perimeter"):
        kit.parse_magic_extract(TECH.replace(" defaultperimeter allm4 metal4 44\n", ""), "t")
    with pytest.raises(OlraError, match="no extract section"):
        kit.parse_magic_extract("tech\nend\n", "t")


def test_setrc_units():
    text = "set_layer_rc -layer met1 -capacitance 1.5e-04 -resistance 8.0e-04\n" \
           "set_layer_rc -via mcon -resistance 9e-3\n"
    assert kit.parse_setrc(text, "t") == {"met1": (pytest.approx(0.8), pytest.approx(0.15))}
    with pytest.raises(OlraError, match="unreadable"):
        kit.parse_setrc("set_layer_rc -layer met1 -capacitance x -resistance 1\n", "t")


def test_unknown_layer_fails():
    with pytest.raises(OlraError, match="unknown routing layer 'nokit'"):
        kit.check_layer("nokit")


# ---------------------------------------------------------------- the real files

needs_kit = needs(kit.techlef, kit.magic_tech, kit.klayout_props, kit.setrc_file,
                  reason="kit or $FLOW_HOME not found")


@needs_kit
def test_real_values_as_written_in_the_files():
    met2 = kit.techlef_layer("met2")           # WIDTH 0.14, RPERSQ 0.125, CPERSQDIST 16.9423E-6
    assert (met2.width, met2.rpersq, met2.cpersqdist, met2.edgecap) == \
        (0.14, 0.125, 16.9423e-6, 37.759e-6)
    assert kit.techlef_layer("met5").width == 1.6
    magic = kit.magic_layer("li1")             # resist (allli)/locali 12800, height 0.9361 0.10
    assert (magic.sheet_mohm, magic.areacap, magic.perimeter) == (12800, 36.99, 40.70)
    assert (magic.height, magic.thickness) == (0.9361, 0.10)
    assert kit.gds_layer("met2", "drawing") == (69, 20)
    assert kit.gds_layer("li1", "pin") == (67, 16)
    assert kit.gds_layer("met5", "label") == (72, 5)
    r, c = kit.setrc_layer("met1")             # 8.929e-04 kohm/um, 1.72375E-04 pF/um
    assert (r, c) == (pytest.approx(0.8929), pytest.approx(0.172375))


@needs_kit
def test_real_layer_that_the_kit_lacks_fails():
    with pytest.raises(OlraError, match="nokit"):
        kit.techlef_layer("nokit")
    with pytest.raises(OlraError, match="nokit"):
        kit.gds_layer("nokit", "drawing")
