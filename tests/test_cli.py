"""Bad input at the command line: each stops with a message naming what and where, exits
non-zero, and leaves no result behind as if it were whole."""
import os
import subprocess
import sys
from pathlib import Path

from olra.core.corner import resolve

ROOT = Path(__file__).parent.parent


def olra(args: list[str], cwd: Path, **env) -> subprocess.CompletedProcess:
    full = {**os.environ, "PYTHONPATH": str(ROOT), **env}
    return subprocess.run([sys.executable, "-m", "olra", *args], cwd=cwd, env=full,
                          capture_output=True, text=True, timeout=600)


def test_unknown_cell_fails(tmp_path):
    r = olra(["characterise", "--cell", "nokit_1", "--variant", "plain"], tmp_path)
    assert r.returncode == 1
    assert "unknown cell 'nokit_1'" in r.stderr


def test_missing_kit_fails(tmp_path):
    r = olra(["characterise", "--cell", "inv_1", "--variant", "plain"], tmp_path,
             PDK_ROOT=str(tmp_path / "nokit"))
    assert r.returncode == 1
    assert "no sky130A under PDK_ROOT" in r.stderr


def test_unknown_corner_fails(tmp_path):
    r = olra(["characterise", "--cell", "inv_1", "--variant", "plain", "--corner", "nokit"],
             tmp_path)
    assert r.returncode == 1
    assert "unknown corner 'nokit'" in r.stderr


def test_characterise_before_extract_fails(tmp_path):
    r = olra(["characterise", "--cell", "inv_1", "--variant", "rc"], tmp_path)
    assert r.returncode == 1
    assert "no extracted netlist build/extract/rc/sky130_fd_sc_hd__inv_1.spice" in r.stderr


def test_liberty_before_characterise_fails_and_writes_nothing(tmp_path):
    r = olra(["liberty", "--cell", "inv_1", "--variant", "c"], tmp_path)
    assert r.returncode == 1
    assert "no characterisation build/char/c/tt/sky130_fd_sc_hd__inv_1.json" in r.stderr
    assert not list(tmp_path.rglob("*.lib"))


def garbled_build(tmp_path: Path) -> Path:
    netlist = tmp_path / "build/extract/c/sky130_fd_sc_hd__inv_1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB nokit_nfet w=1 l=0.15\n.ends\n")
    stale = tmp_path / "build/char/c/tt/sky130_fd_sc_hd__inv_1.json"
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    return stale


def test_netlist_other_than_the_grid_was_refined_on_fails(tmp_path):
    stale = garbled_build(tmp_path)
    r = olra(["characterise", "--cell", "inv_1", "--variant", "c"], tmp_path)
    assert r.returncode == 1
    assert "the grid of c/tt/inv_1/A->Y was refined on other inputs (netlist differ" in r.stderr
    assert not stale.exists()


def test_garbled_netlist_fails_naming_the_deck(tmp_path, monkeypatch):
    """On a grid given for a study, the session itself fails and names its deck."""
    from olra.cells import characterise
    from olra.core.errors import OlraError
    stale = garbled_build(tmp_path)
    monkeypatch.chdir(tmp_path)
    try:
        characterise.characterise("inv_1", resolve("tt"), "c", Path("build"), Path("build/run/char"),
                                  arc_grids={"A": ([0.01, 0.1], [0.001, 0.01])})
    except OlraError as exc:
        said = str(exc)
    else:
        raise AssertionError("a garbled netlist characterised")
    assert "sky130_fd_sc_hd__inv_1 tt c" in said
    assert "deck build/run/char/deck.sp" in said
    assert not stale.exists()


def test_build_folder_is_the_one_given(tmp_path):
    r = olra(["--build", "build/release", "characterise", "--cell", "inv_1", "--variant", "rc"],
             tmp_path)
    assert r.returncode == 1
    assert "no extracted netlist build/release/extract/rc/sky130_fd_sc_hd__inv_1.spice" in r.stderr
    assert not (tmp_path / "build/char").exists()


def test_liberty_in_another_build_folder_fails_naming_it(tmp_path):
    r = olra(["--build", "elsewhere", "liberty", "--cell", "inv_1", "--variant", "c"], tmp_path)
    assert r.returncode == 1
    assert "no characterisation elsewhere/char/c/tt/sky130_fd_sc_hd__inv_1.json" in r.stderr
    assert not list(tmp_path.rglob("*.lib"))


def test_drive_before_the_layer_fit_fails_and_writes_no_report(tmp_path):
    r = olra(["drive", "--cell", "inv_1", "--layer", "met2"], tmp_path)
    assert r.returncode == 1
    assert "chain-rc-tt-inv_1" in r.stderr and "olra layers" in r.stderr
    assert not (tmp_path / "build" / "report" / "drive.csv").exists()


def test_drive_on_an_unknown_layer_is_refused(tmp_path):
    r = olra(["drive", "--layer", "met6"], tmp_path)
    assert r.returncode == 2 and "invalid choice: 'met6'" in r.stderr


def test_intrinsic_before_characterise_fails(tmp_path):
    r = olra(["intrinsic", "--cell", "inv_1", "--variant", "c"], tmp_path)
    assert r.returncode == 1
    assert "no characterisation" in r.stderr and "olra characterise" in r.stderr


def test_wires_on_an_unknown_layer_is_refused(tmp_path):
    r = olra(["wires", "--layer", "met6"], tmp_path)
    assert r.returncode == 2 and "invalid choice: 'met6'" in r.stderr


def test_wires_study_of_one_layer_is_refused(tmp_path):
    r = olra(["wires", "--study", "--layer", "met2"], tmp_path)
    assert r.returncode == 1 and "the study and its greatest lengths take every layer" in r.stderr


DRIVE_CSV = ("# drive distances for the reach tests\n"
             "variant,corner,cell,layer,l_d_um,l_x_um,l_s_um,l_s_input_slew_ps,l_d_past,"
             "l_x_past,l_s_past,delivered\n"
             "rc,tt,inv_1,met2,125,96.5,310,50,no,no,no,yes\n")


def test_reach_before_drive_fails_and_writes_no_report(tmp_path):
    r = olra(["reach"], tmp_path)
    assert r.returncode == 1
    assert r.stderr.startswith("olra reach: error: cannot read build/report/drive.csv")
    assert "(run olra drive)" in r.stderr
    assert not (tmp_path / "build").exists()


def test_reach_with_a_wire_share_past_one_fails_in_one_line(tmp_path):
    drive_csv = tmp_path / "build" / "report" / "drive.csv"
    drive_csv.parent.mkdir(parents=True)
    drive_csv.write_text(DRIVE_CSV)
    r = olra(["reach", "--wire-share", "1.0001"], tmp_path)
    assert r.returncode == 1
    assert r.stderr == ("olra reach: error: wire share (--wire-share) must be above 0 and at "
                        "most 1, not '1.0001'\n")
    assert not (drive_csv.parent / "reach.csv").exists()


def test_reach_writes_under_the_build_folder_given(tmp_path):
    drive_csv = tmp_path / "build" / "release" / "report" / "drive.csv"
    drive_csv.parent.mkdir(parents=True)
    drive_csv.write_text(DRIVE_CSV)
    r = olra(["--build", "build/release", "reach", "--die-side-mm", "32", "--density", "1e5"],
             tmp_path)
    assert r.returncode == 0, r.stderr
    assert r.stdout == "build/release/report/reach.csv\n"
    assert (drive_csv.parent / "reach.csv").is_file()
    assert not (tmp_path / "build" / "report").exists()


def test_unknown_corner_fails_in_one_line(tmp_path):
    r = olra(["liberty", "--corner", "nokit", "--variant", "plain"], tmp_path)
    assert r.returncode == 1
    assert r.stderr == "olra liberty: error: unknown corner 'nokit'; the corners are tt, ss, ff\n"
    assert not (tmp_path / "build").exists()
