"""The buffered met2 path in OpenSTA: its SPEF, the timing through a SPEF or an SDF, and the checks of
what OpenSTA read."""
from __future__ import annotations

import os
from pathlib import Path

from .path_design import DESIGN, EDGES, LAYER, NETS, Pin, STAGES, check_input_slew, path_delay, pins
from ..cells import liberty_model
from ..core import kit, sta
from ..core.corner import Corner
from ..core.errors import OlraError
from ..wires import check, rctree, reduce, scope, spef


# OpenSTA's delay calculators: the first is 3.1.0's default and the gated one; arnoldi is reported
# beside it on the gated model and Liberty
CALCULATORS = ("dmp_ceff_elmore", "arnoldi")


SDF_TOLERANCE = 1e-3             # the read-back SDF times the path within 0.1 %
STA_SCRIPT = sta.STA_DIR / "path.tcl"
VERILOG = sta.STA_DIR / "path.v"


def spef_file(build: Path, model: str) -> Path:
    return Path(build) / "spef" / "path" / f"{model}.spef"


def not_timed(model: str, length_um: float, scope_list: Path = scope.LIST) -> str | None:
    """Why a model is not timed on a net of the path (its stated length on met2 is shorter), or
    None."""
    pair = scope.pair(model, LAYER, scope_list)
    where = "olra/wires_scope.toml" if Path(scope_list) == scope.LIST else str(scope_list)
    if pair is None:
        return f"{model} on {LAYER} is outside the wire scope ({where})"
    if not pair.allows(length_um):
        return (f"{model} on {LAYER} is judged and written up to {pair.greatest_um:g} um "
                f"({where}), not {length_um:g} um")
    return None


def spef_text(tree: rctree.RCTree, model: str, comment: str, length_um: float, corner: Corner,
              scope_list: Path = scope.LIST) -> str:
    """The four nets' *D_NETs of one model of the route; a model not stated at the route's
    length on met2 is refused."""
    why = not_timed(model, length_um, scope_list)
    if why:
        raise OlraError(f"path SPEF: {why}")
    reduced = reduce.reduce(tree, rctree.chain_load(tree), model)
    lines = [f"// {comment}", spef.header(DESIGN, "olra path"), ""]
    for stage, load in zip(STAGES, STAGES[1:]):
        opin = liberty_model.cell_pins(stage.cell, corner)[1]
        ipin = liberty_model.cell_pins(load.cell, corner)[0]
        lines += spef.d_net(reduced, stage.net_out, (f"{stage.inst}:{opin}",
                                                     kit.full_name(stage.cell)),
                            (f"{load.inst}:{ipin}", kit.full_name(load.cell)))
        lines.append("")
    return "\n".join(lines)


def parse_report(out: str, path_pins: list[Pin], where: str) -> dict:
    """{edge: {pin: {"arrival", "slew", "delay", "edge"}}} (s) from report_checks; a pin
    missing, twice or on the wrong edge fails."""
    found = sta.read_paths(out, [p.name for p in path_pins], where)
    for e in EDGES:
        if e not in found:
            raise OlraError(f"{where}: no {e} path")
        for p in path_pins:
            got = found[e].get(p.name)
            if got is None:
                raise OlraError(f"{where}: the {e} path does not reach {p.name}")
            if got["edge"] != p.edge[e]:
                raise OlraError(f"{where}: the {e} path reaches {p.name} on its {got['edge']} "
                                f"edge, not its {p.edge[e]} edge")
        check_input_slew(found[e][path_pins[0].name]["slew"], f"{where}, {e}")
    return found


def parse_wire_caps(out: str, where: str) -> dict[str, float]:
    """report_net's wire capacitance (F) of each net."""
    caps: dict[str, float] = {}
    for net, (low, high) in sta.report_net_caps(out, where).items():
        # report_net prints six decimals of the library's unit (pF)
        if abs(high - low) > 1e-6 * 1e-12:
            raise OlraError(f"{where}: wire capacitance of {net} spans {low} to {high} F")
        caps[net] = low
    missing = [n for n in NETS if n not in caps]
    if missing:
        raise OlraError(f"{where}: no wire capacitance of {', '.join(missing)}")
    return caps


def time_path(lib_path: Path, run_dir: Path, spef_path: Path | None = None,
              sdf_in: Path | None = None, sdf_out: Path | None = None,
              calculator: str = CALCULATORS[0], *, corner: Corner) -> dict:
    """One OpenSTA run of sta/path.tcl, through a SPEF (and writing the SDF) or through an SDF;
    {"pins": parse_report, "wire_c": parse_wire_caps}."""
    if (spef_path is None) == (sdf_in is None):
        raise OlraError("time the path through one of a SPEF and an SDF")
    if calculator not in CALCULATORS:
        raise OlraError(f"delay calculator {calculator} is not one of {', '.join(CALCULATORS)}")
    env = {"OLRA_LIBERTY": str(Path(lib_path).resolve()), "OLRA_DELAY_CALC": calculator}
    for what, path in (("Liberty", lib_path), ("SPEF", spef_path), ("SDF", sdf_in)):
        if path is not None and not Path(path).is_file():
            raise OlraError(f"path timing: missing {what} {path}")
    if spef_path is not None:
        if sdf_out is None:
            raise OlraError("path timing through a SPEF writes its SDF: give sdf_out")
        Path(sdf_out).parent.mkdir(parents=True, exist_ok=True)
        Path(sdf_out).unlink(missing_ok=True)
        env.update(OLRA_SPEF=str(Path(spef_path).resolve()),
                   OLRA_SDF_OUT=str(Path(sdf_out).resolve()))
    else:
        env["OLRA_SDF"] = str(Path(sdf_in).resolve())
    run_dir = Path(run_dir)
    # an environment of the caller's naming one of the two would choose the other mode
    clean = {k: v for k, v in os.environ.items() if not k.startswith("OLRA_")}
    out = sta.run_sta(STA_SCRIPT, run_dir, env, base=clean)
    where = f"OpenSTA path timing ({run_dir / 'sta.out'})"
    if f"@olra calculator {calculator}" not in out.splitlines():
        raise OlraError(f"{where}: OpenSTA did not confirm delay calculator {calculator}")
    got = {"pins": parse_report(out, pins(corner), where), "wire_c": parse_wire_caps(out, where)}
    if sdf_out is not None and not Path(sdf_out).is_file():
        raise OlraError(f"{where}: wrote no SDF {sdf_out}")
    return got


def check_wire_c(caps: dict[str, float], tree: rctree.RCTree, where: str) -> None:
    """OpenSTA's wire C of each net is the route's extracted C (report_net's six decimals)."""
    want = tree.c_total()
    for net, got in caps.items():
        if abs(got - want) > 0.5e-6 * 1e-12 + 1e-9 * want:
            raise OlraError(f"{where}: OpenSTA reads {got:.6g} F of wire C on {net}, the route "
                            f"holds {want:.6g} F")


def check_sdf(spef_timed: dict, sdf_timed: dict, where: str, corner: Corner,
              tolerance: float = SDF_TOLERANCE) -> list[float]:
    """The SDF's path delay of each edge within the tolerance of the SPEF's; the errors (%)."""
    errors = []
    for edge in EDGES:
        a, b = path_delay(sdf_timed, edge, corner), path_delay(spef_timed, edge, corner)
        e = check.error_pct(a, b)
        if not abs(e) <= tolerance * 100:
            raise OlraError(f"{where}: the read-back SDF times the {edge} path at "
                            f"{a * 1e12:.3f} ps, the SPEF at {b * 1e12:.3f} ps ({e:+.4f} %, "
                            f"past {tolerance * 100:g} %)")
        errors.append(e)
    return errors
