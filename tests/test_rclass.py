"""olra.cells.rclass: the tech copies, the shares and the check that every class is counted; Magic on
inv_1 with a tech copy."""
from pathlib import Path

import pytest
from kitcheck import needs

from olra.cells import extract, netlist, nldm, rclass
from olra.core import kit, magic
from olra.core.errors import OlraError

TECH = """tech
  sky130A
end

contact
  ndc ndiff metal1
  contact ndc,nsc 185000
end

extract
 style ngspice variants ()
 resist (*ndiff,nsd)/active 	 120000
 resist (*pdiff,*psd)/active	 197000
 resist (*mvndiff,mvnsd)/active  114000
 resist (*mvpdiff,*mvpsd)/active 191000
 resist (allpolynonres)/active   48200
 resist rmp/active   		 48200
 resist (allli)/locali		 12800
 resist (allm1)/metal1		   125
 resist (allm2)/metal2		   125
 resist (allm3)/metal3	            47
 resist (allm4)/metal4  	    47
 resist (allm5)/metal5  	    29
 contact ndc,nsc		185000
 contact ndic,ndilvtc,nndic	185000
 contact pdc,psc		585000
 contact pdic,pdilvtc,pdihvtc	585000
 contact mvndc,mvnsc,mvndic	185000
 contact mvpdc,mvpsc,mvpdic  	585000
 contact pc,xpc			152000
 contact mcon			  9300
end
"""


def changed(before: str, after: str) -> list[str]:
    return [b.split()[1] for a, b in zip(before.splitlines(), after.splitlines()) if a != b]


def test_none_copy_is_the_tech_as_it_is():
    assert rclass.tech_copy(TECH, "none") == TECH


def test_a_class_zeroes_its_own_lines_in_the_extract_section_only():
    after = rclass.tech_copy(TECH, "diff_contacts")
    assert changed(TECH, after) == ["ndc,nsc", "ndic,ndilvtc,nndic", "pdc,psc",
                                    "pdic,pdilvtc,pdihvtc", "mvndc,mvnsc,mvndic",
                                    "mvpdc,mvpsc,mvpdic"]
    assert " contact pdc,psc\t\t0\n" in after
    assert "  contact ndc,nsc 185000\n" in after          # the contact section keeps its line
    assert changed(TECH, rclass.tech_copy(TECH, "li1")) == ["(allli)/locali"]
    assert changed(TECH, rclass.tech_copy(TECH, "poly")) == ["(allpolynonres)/active",
                                                              "rmp/active", "pc,xpc"]


def test_all_copy_zeroes_every_class_line():
    after = rclass.tech_copy(TECH, "all")
    assert len(changed(TECH, after)) == sum(len(lines) for lines in rclass.CLASSES.values())


@pytest.mark.parametrize("text, copy, words", [
    (TECH, "gate", "unknown R class 'gate'"),
    (TECH.replace(" resist (allli)/locali", " resist (allli)/metal1"), "li1",
     r"no line resist \(allli\)/locali"),
    (TECH + "\nextract\nend\n", "li1", "2 extract sections"),
    (TECH.rsplit("end", 1)[0], "li1", "no end"),
])
def test_a_tech_copy_that_cannot_be_made_fails(text, copy, words):
    with pytest.raises(OlraError, match=words):
        rclass.tech_copy(text, copy)


@needs(kit.magic_tech)
def test_every_class_finds_its_lines_in_the_kit_tech():
    text = kit.magic_tech().read_text()
    for copy in rclass.COPIES:
        rclass.tech_copy(text, copy)


# ---------------------------------------------------------------- shares

def test_share_by_hand():
    assert rclass.share(110.0, 100.0, 102.5) == pytest.approx(0.75)
    assert rclass.share(110.0, 100.0, 110.0) == 0.0
    assert rclass.share(110.0, 100.0, 100.0) == 1.0


@pytest.mark.parametrize("d_rc, d_c", [(100.0, 100.0), (99.0, 100.0)])
def test_share_where_rc_is_not_slower_fails(d_rc, d_c):
    with pytest.raises(OlraError, match="not slower than c"):
        rclass.share(d_rc, d_c, 99.5)


def table(values, index_1=(0.01, 0.5), index_2=(0.001, 0.1)):
    return nldm.Table(index_1, index_2, values)


def falls(copy_values):
    rc = table(((110.0, 220.0), (330.0, 440.0)))
    c = table(((100.0, 200.0), (300.0, 400.0)))
    out = {"rc": {"A": rc}, "c": {"A": c}}
    for copy in rclass.COPIES:
        out[copy] = {"A": table(copy_values.get(copy, ((110.0, 220.0), (330.0, 440.0))))}
    out["none"] = {"A": rc}
    return out


def test_summarise_gives_median_share_and_distance_from_c():
    got = falls({"li1": ((102.5, 205.0), (310.0, 410.0)),    # shares 0.75, 0.75, 0.666, 0.75
                 "all": ((100.0, 200.0), (300.0, 400.0))})
    rows = {(r["copy"], r["pin"]): r for r in rclass.summarise(got)}
    assert rows[("li1", "A")]["share_pct"] == "75.0"
    assert rows[("li1", "all")]["points"] == 4
    assert rows[("li1", "A")]["over_c_pct"] == "2.50"      # 2.5, 2.5, 3.33, 2.5 %
    assert rows[("all", "all")]["share_pct"] == "100.0"
    assert rows[("none", "all")]["over_c_pct"] == "10.00"
    rclass.check_all_shorted(rclass.summarise(got))


def test_tables_on_two_grids_fail():
    got = falls({})
    got["poly"] = {"A": table(((110.0, 220.0), (330.0, 440.0)), index_2=(0.001, 0.2))}
    with pytest.raises(OlraError, match="poly A: the tables are not on one grid"):
        rclass.summarise(got)


@pytest.mark.parametrize("over, fails", [("1.00", False), ("-1.00", False), ("1.01", True),
                                         ("-1.01", True)])
def test_every_class_shorted_must_come_within_1_percent_of_c(over, fails):
    rows = [{"copy": "all", "pin": "all", "over_c_pct": over}]
    if fails:
        with pytest.raises(OlraError, match="a class is missing"):
            rclass.check_all_shorted(rows)
    else:
        rclass.check_all_shorted(rows)


def test_no_row_for_every_class_shorted_fails():
    with pytest.raises(OlraError, match="no row"):
        rclass.check_all_shorted([{"copy": "li1", "pin": "all", "over_c_pct": "0.5"}])


# ---------------------------------------------------------------- Magic with a tech copy

def test_study_magicrc_points_its_tech_load_line_at_the_copy(tmp_path, monkeypatch):
    rc = tmp_path / "sky130A.magicrc"
    rc.write_text("drc off\ntech load $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech\nsnap lambda\n")
    monkeypatch.setattr(kit, "magicrc", lambda: rc)
    text = magic.study_magicrc(tmp_path / "copy.tech", lambda w: pytest.fail(w))
    assert text == f"drc off\ntech load {{{tmp_path / 'copy.tech'}}}\nsnap lambda\n"


@pytest.mark.parametrize("body", ["drc off\n", "tech load a.tech\ntech load b.tech\n"])
def test_study_magicrc_without_one_tech_load_line_fails(tmp_path, monkeypatch, body):
    rc = tmp_path / "sky130A.magicrc"
    rc.write_text(body)
    monkeypatch.setattr(kit, "magicrc", lambda: rc)

    def fail(what):
        raise OlraError(what)
    with pytest.raises(OlraError, match="'tech load' lines, not one"):
        magic.study_magicrc(tmp_path / "copy.tech", fail)


needs_magic = needs(kit.cell_gds, kit.magicrc, kit.magic_tech, tools=("magic",))


@needs_magic
def test_magic_with_the_unchanged_copy_gives_the_rc_netlist(tmp_path):
    plain = netlist.read_netlist(extract.extract_cell("inv_1", "rc", tmp_path / "a"))
    tech = tmp_path / "sky130A.tech"
    tech.write_text(rclass.tech_copy(kit.magic_tech().read_text(), "none"))
    copy = extract.extract_cell("inv_1", "rc", tmp_path / "b", tech=tech)
    assert "in place of the kit's (a study)" in copy.read_text()
    assert netlist.read_netlist(copy).r_by_net() == pytest.approx(plain.r_by_net(), rel=1e-6)


@needs_magic
def test_magic_with_every_class_zero_leaves_no_r_and_r_left_fails(tmp_path):
    tech = tmp_path / "sky130A.tech"
    tech.write_text(rclass.tech_copy(kit.magic_tech().read_text(), "all"))
    net = netlist.read_netlist(extract.extract_cell("inv_1", "rc", tmp_path / "a", tech=tech,
                                                    signal_r=False))
    assert net.resistors == [] and net.devices
    tech.write_text(rclass.tech_copy(kit.magic_tech().read_text(), "none"))
    with pytest.raises(OlraError, match="R left on signal nets, where the tech file gives none"):
        extract.extract_cell("inv_1", "rc", tmp_path / "b", tech=tech, signal_r=False)
    with pytest.raises(OlraError, match="no Magic tech file"):
        extract.extract_cell("inv_1", "rc", tmp_path / "c", tech=tmp_path / "none.tech")


def stack_strap(path: Path) -> float:
    """The one R between the two pieces of nand3_2's stack node a_277_47 that have no device."""
    found = [r.value for r in netlist.read_netlist(path).resistors
             if {netlist.net_of(r.a), netlist.net_of(r.b)} == {"a_277_47"}
             and r.a.startswith("a_277_47.n") and r.b.startswith("a_277_47.n")]
    assert len(found) == 1, found
    return found[0]


@needs_magic
def test_nand3_2_stack_strap_is_two_licon_contacts_and_li1_by_hand(tmp_path):
    """The stack node joins the B and C fingers' shared diffusion through one licon cut each
    (185 ohm a cut, ndc in the tech file) and a li1 strap 1.36 um long and 0.27 um wide
    (12.8 ohm/sq): 2 x 185 + 1.36 / 0.27 x 12.8 = 434.47 ohm."""
    tech = tmp_path / "sky130A.tech"
    tech.write_text(rclass.tech_copy(kit.magic_tech().read_text(), "none"))
    whole = stack_strap(extract.extract_cell("nand3_2", "rc", tmp_path / "a", tech=tech))
    tech.write_text(rclass.tech_copy(kit.magic_tech().read_text(), "diff_contacts"))
    li1 = stack_strap(extract.extract_cell("nand3_2", "rc", tmp_path / "b", tech=tech))
    assert li1 == pytest.approx(1.36 / 0.27 * 12.8, rel=1e-3)
    assert whole - li1 == pytest.approx(2 * 185.0, rel=1e-4)


def inv_netlist(tmp_path, name, r_y, c_y):
    path = tmp_path / f"{name}.spice"
    path.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                    "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    f"R0 Y Y.n0 {r_y}\nR1 A A.n0 100\nC0 Y VGND {c_y}f\nC1 A VGND 1f\n.ends\n")
    return path


@pytest.mark.parametrize("r_y, c_y, fails", [
    (50.0, 2.0, False), (50.004, 2.0, False), (49.996, 2.0, False),
    (50.011, 2.0, True), (49.989, 2.0, True), (50.0, 2.0003, True), (50.0, 1.9997, True)])
def test_the_unchanged_copy_must_give_each_nets_r_and_c(tmp_path, r_y, c_y, fails):
    ours, theirs = inv_netlist(tmp_path, "ours", r_y, c_y), inv_netlist(tmp_path, "theirs", 50.0, 2.0)
    if fails:
        with pytest.raises(OlraError, match="no value changed gives net (Y|VGND)"):
            rclass._same_netlist(ours, theirs)
    else:
        rclass._same_netlist(ours, theirs)
