"""Cell extraction: Magic reads a sky130_fd_sc_hd cell from the kit GDS and writes its netlist.

Variant rc gives the devices, R and C; variant c gives the devices and C only.
One Magic run per file, in its own run folder, with a time-out that fails.
The output is build/extract/<variant>/sky130_fd_sc_hd__<cell>.spice: one .subckt with the
kit's port order, a drop-in for the kit's plain netlist.

Post-processing of the rc netlist (section 4.2 of the architecture, plus one repair):
- Supply nets (VGND, VNB, VPB, VPWR) are ideal: the resistors between pieces of one supply
  net (VGND and VGND.t0) go, and the pieces merge into the port node.
- C is taken from the .ext of the same run, as in variant c. Magic 8.3.629 `extresist` adds
  every coupling C of a net to its ground C once more (rnode C in the .res.ext), keeps the
  coupling C of nets whose name survives, and drops the coupling C of nets it renames
  (killnode, a_27_47# -> a_27_47.t0). OLRA writes the .ext ground C of each net, spread
  over the net's pieces in the shares of the rnode C, and the .ext coupling C between the
  nets' main nodes. Per-net C totals of rc then equal those of the .ext.
  (Magic's code comment: "Coupling capacitors are added twice, moving the capacitance to the
  substrate"; the double count is magic issue #550, open, read in a stored copy.)
Magic's own netlist stays in the run folder, untouched.
"""
from __future__ import annotations

from pathlib import Path

from .netlist import (Netlist, canonical_capacitors, format_netlist, kit_device_count,
                      merge_supplies, read_ext_c, read_netlist, read_rnode_shares,
                      rebuild_capacitance)
from ..core import kit
from ..core.errors import OlraError
from ..core.files import write_atomic
from ..core.magic import (MAGIC_DIR, RC_NAME, magic_version, run_magic, start_run, study_magicrc,
                          tcl_word)

VARIANTS = ("rc", "c")
# what a characterisation simulates: one of the extractions, or the kit's plain netlist
CHAR_VARIANTS = ("rc", "c", "plain")
SCRIPT = "cell.tcl"


def variant_script(variant: str) -> Path:
    if variant not in VARIANTS:
        raise OlraError(f"unknown extract variant '{variant}': OLRA knows {', '.join(VARIANTS)}")
    path = MAGIC_DIR / SCRIPT
    if not path.is_file():
        raise OlraError(f"missing Magic script {path}")
    return path


def run_folder(build: Path, variant: str, cell: str) -> Path:
    return Path(build) / "run" / f"extract-{variant}-{kit.short_name(cell)}"


def output_path(build: Path, variant: str, cell: str) -> Path:
    return Path(build) / "extract" / variant / f"{kit.full_name(cell)}.spice"


def netlist_path(cell: str, variant: str, build: Path) -> Path:
    """The netlist a variant simulates: Magic's extraction (rc, c) or the kit's plain one."""
    if variant == "plain":
        return kit.cell_spice()
    if variant not in CHAR_VARIANTS:
        raise OlraError(f"unknown variant '{variant}'; OLRA's variants are "
                        f"{', '.join(CHAR_VARIANTS)}")
    path = output_path(build, variant, cell)
    if not path.is_file():
        raise OlraError(f"no extracted netlist {path}: run `olra extract` first")
    return path



def extract_cell(cell: str, variant: str, build: Path, magic: str = "magic",
                 timeout_s: float = 120, tech: Path | None = None, signal_r: bool = True) -> Path:
    """Extract one cell in one variant (rc or c); returns the netlist path. Fails with OlraError.

    tech replaces the kit's Magic tech file, for a study of the extraction (olra/cells/rclass.py).
    signal_r False is for a tech copy whose every R is zero: then no R may be left on a signal
    net."""
    name = kit.full_name(cell)
    script = variant_script(variant)
    run = run_folder(build, variant, cell)
    out = output_path(build, variant, cell)

    def fail(what: str):
        raise OlraError(f"extract {variant} {name}: {what} (run folder {run})")

    raw_name = f"{name}.spice"
    start_run(run, out, script, f"cell {name}, variant {variant}",
               {"gds": tcl_word(str(kit.cell_gds())), "cell": kit.safe_token(name),
                "out": raw_name, "variant": variant})
    if tech is not None:
        if not Path(tech).is_file():
            fail(f"no Magic tech file {tech}")
        (run / RC_NAME).write_text(study_magicrc(tech, fail))

    log = run_magic(magic, run, timeout_s, fail)

    raw = run / raw_name
    if not raw.is_file():
        fail(f"Magic wrote no netlist {raw_name}")
    res_ext = run / f"{name}.res.ext"
    if variant == "rc" and not res_ext.is_file():
        fail(f"Magic wrote no {res_ext.name} (extresist)")
    try:
        net = read_netlist(raw, name)
    except OlraError as exc:
        fail(str(exc))
    if not net.devices:
        fail(f"netlist {raw_name} has no device")
    if variant == "rc" and not net.resistors:
        fail(f"netlist {raw_name} has no R")
    if variant == "c" and net.resistors:
        fail(f"netlist {raw_name} has {len(net.resistors)} R; variant c has none")
    if not net.capacitors:
        fail(f"netlist {raw_name} has no C")

    kit_ports = kit.port_order(name)
    if sorted(net.ports) != sorted(kit_ports):
        fail(f"ports {' '.join(net.ports)} are not the kit's {' '.join(kit_ports)}")
    kit_devices = kit_device_count(name)
    if len(net.devices) != kit_devices:
        fail(f"{len(net.devices)} devices, the kit netlist has {kit_devices}")

    header = [
        f"{name}, variant {variant}: generated by olra extract; do not edit.",
        f"Magic {magic_version(log)}, script olra/magic/{script.name}, "
        f"layout $PDK_ROOT/sky130A/libs.ref/{kit.LIBRARY}/gds/{kit.LIBRARY}.gds.",
        f"Ports in the kit's order. Magic's own netlist: run folder extract-{variant}-{kit.short_name(name)}/{raw_name}.",
    ]
    if tech is not None:
        header.append(f"Magic tech file {Path(tech).resolve()} in place of the kit's (a study).")
    if variant == "rc":
        ext = run / f"{name}.ext"
        if not ext.is_file():
            fail(f"Magic wrote no {ext.name}")
        try:
            shares = read_rnode_shares(res_ext)
            net = rebuild_capacitance(net, read_ext_c(ext), shares, str(res_ext))
        except (OSError, ValueError) as exc:
            fail(f"cannot read {ext.name} or {res_ext.name}: {exc}")
        except OlraError as exc:
            fail(str(exc))
        if not net.capacitors:
            fail(f"no C in {ext.name}")
        net, removed = merge_supplies(net)
        header += [
            "R: Magic extresist. Supply nets VGND VNB VPB VPWR ideal: "
            f"{removed} R between their pieces removed, pieces merged into the port node.",
            "C: the .ext C of this run (Magic's rc C counts coupling C twice): ground C spread",
            "   over each net's pieces in extresist's shares, coupling C between main nodes.",
        ]
        if signal_r and not net.resistors:
            fail("no R left on signal nets after the supply merge")
        if not signal_r and net.resistors:
            fail(f"{len(net.resistors)} R left on signal nets, where the tech file gives none")
    else:
        header.append("C: Magic ext2spice, cthresh 0; no R.")
    net = canonical_capacitors(Netlist(net.name, kit_ports, net.devices, net.resistors,
                                       net.capacitors))
    write_atomic(out, format_netlist(net, header), "netlist")
    return out
