"""Kit paths, cell names and ports, and each layer's values in the techlef, the Magic tech file and
the flow's setRC.tcl. Everything is read where it lies under $PDK_ROOT/sky130A."""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import OlraError
from .names import CELLS, LAYERS

PDK = "sky130A"
LIBRARY = "sky130_fd_sc_hd"

SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise OlraError("PDK_ROOT is not set: OLRA reads the sky130A kit under $PDK_ROOT")
    path = Path(root) / PDK
    if not path.is_dir():
        raise OlraError(f"no {PDK} under PDK_ROOT ({root})")
    return path


def _must(path: Path, what: str) -> Path:
    if not path.is_file():
        raise OlraError(f"missing kit file ({what}): {path}")
    return path


def models_lib() -> Path:
    return _must(pdk_root() / "libs.tech/combined/sky130.lib.spice", "device models")


def magicrc() -> Path:
    return _must(pdk_root() / "libs.tech/magic/sky130A.magicrc", "Magic rc file")


def magic_tech() -> Path:
    return _must(pdk_root() / "libs.tech/magic/sky130A.tech", "Magic tech file")


def cell_gds() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/gds/{LIBRARY}.gds", "cell layouts")


def cell_spice() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice", "plain cell netlists")


def cell_lef() -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef", "cell LEF")


def techlef(kind: str = "nom") -> Path:
    return _must(pdk_root() / f"libs.ref/{LIBRARY}/techlef/{LIBRARY}__{kind}.tlef", "technology LEF")


def full_name(cell: str) -> str:
    """'inv_1' or 'sky130_fd_sc_hd__inv_1' -> 'sky130_fd_sc_hd__inv_1'; an unknown cell fails."""
    short = cell.removeprefix(f"{LIBRARY}__")
    if short not in CELLS:
        raise OlraError(f"unknown cell '{cell}': OLRA's cells are {', '.join(CELLS)}")
    return f"{LIBRARY}__{short}"


def short_name(cell: str) -> str:
    return full_name(cell).removeprefix(f"{LIBRARY}__")


@lru_cache(maxsize=None)
def _subckt_lines(spice_path: str) -> dict[str, list[str]]:
    ports: dict[str, list[str]] = {}
    with open(spice_path) as fh:
        for line in fh:
            if line[:7].lower() == ".subckt":
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def port_order(cell: str) -> list[str]:
    """The kit's port order of the cell's plain netlist (A VGND VNB VPB VPWR Y for inv_1)."""
    name = full_name(cell)
    ports = _subckt_lines(str(cell_spice())).get(name)
    if not ports:
        raise OlraError(f"no .subckt {name} in {cell_spice()}")
    return list(ports)


@lru_cache(maxsize=None)
def _lef_sizes(lef_path: str) -> dict[str, tuple[float, float]]:
    sizes: dict[str, tuple[float, float]] = {}
    macro = None
    with open(lef_path) as fh:
        for line in fh:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3]))
                macro = None
    return sizes


def instance(name: str, cell: str, nets: dict[str, str]) -> str:
    """A SPICE instance line of a kit cell: supplies on vpwr and vgnd, signals on `nets`."""
    supplies = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    ports = [supplies.get(p) or nets[p] for p in port_order(cell)]
    return f"{name} {' '.join(ports)} {full_name(cell)}"


def cell_area(cell: str) -> float:
    """Cell area in um^2 from the kit LEF's SIZE (1.38 x 2.72 = 3.7536 for inv_1)."""
    name = full_name(cell)
    size = _lef_sizes(str(cell_lef())).get(name)
    if size is None:
        raise OlraError(f"no MACRO {name} with a SIZE in {cell_lef()}")
    return round(size[0] * size[1], 6)


def is_supply(pin: str) -> bool:
    return pin in SUPPLY_PINS


def drive_strength(cell: str) -> int:
    """The N of sky130_fd_sc_hd__<name>_N: 8 for buf_8."""
    tail = short_name(cell).rsplit("_", 1)[-1]
    if not tail.isdigit() or int(tail) < 1:
        raise OlraError(f"no drive strength in the cell name {cell}")
    return int(tail)


def signal_ports(cell: str) -> list[str]:
    return [p for p in port_order(cell) if not is_supply(p)]


_SAFE = re.compile(r"^[A-Za-z0-9_]+$")


def safe_token(text: str) -> str:
    if not _SAFE.match(text):
        raise OlraError(f"unexpected name '{text}'")
    return text


# ---------------------------------------------------------------- routing layers

# Layer names as the techlef and the KLayout layer map spell them, with the type alias that
# Magic's extract section uses for each and the type name it writes into a .ext node line.
MAGIC_ALIAS = {"li1": "allli", "met1": "allm1", "met2": "allm2", "met3": "allm3",
               "met4": "allm4", "met5": "allm5"}
MAGIC_NODE_TYPE = {"li1": "li", "met1": "m1", "met2": "m2", "met3": "m3", "met4": "m4",
                   "met5": "m5"}


def check_layer(layer: str) -> str:
    if layer not in LAYERS:
        raise OlraError(f"unknown routing layer '{layer}': the {PDK} layers OLRA routes are "
                        f"{', '.join(LAYERS)}")
    return layer


@dataclass(frozen=True)
class TechLefLayer:
    name: str
    width: float          # um, minimum
    rpersq: float         # ohm/square
    cpersqdist: float     # pF/um^2
    edgecap: float        # pF/um
    thickness: float      # um

    @property
    def r_per_um(self) -> float:
        return self.rpersq / self.width

    @property
    def c_per_um(self) -> float:
        """fF/um: CPERSQDIST x width + 2 x EDGECAPACITANCE."""
        return (self.cpersqdist * self.width + 2 * self.edgecap) * 1e3


_TLEF_KEYS = {"WIDTH": "width", "EDGECAPACITANCE": "edgecap", "THICKNESS": "thickness"}


def parse_techlef(text: str, where: str) -> dict[str, TechLefLayer]:
    """Routing layers of a technology LEF, with their width, R and C."""
    layers: dict[str, TechLefLayer] = {}
    name, values, routing = None, {}, False
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ").split()
        if not words:
            continue
        # "LAYER mcon ;" inside a VIA is a reference, not a definition
        if words[0] == "LAYER" and len(words) == 2 and name is None and ";" not in raw:
            name, values, routing = words[1], {}, False
        elif name is None:
            continue
        elif words[0] == "END" and words[1:] == [name]:
            if routing:
                missing = [k for k in ("width", "rpersq", "cpersqdist", "edgecap", "thickness")
                           if k not in values]
                if missing:
                    raise OlraError(f"{where}: routing layer {name} has no {', '.join(missing)}")
                layers[name] = TechLefLayer(name, **values)
            name = None
        elif words[:2] == ["TYPE", "ROUTING"]:
            routing = True
        else:
            try:
                if words[0] in _TLEF_KEYS and len(words) == 2 and _TLEF_KEYS[words[0]] not in values:
                    values[_TLEF_KEYS[words[0]]] = float(words[1])
                elif words[:2] == ["RESISTANCE", "RPERSQ"]:
                    values["rpersq"] = float(words[2])
                elif words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
                    values["cpersqdist"] = float(words[2])
            except (IndexError, ValueError):
                raise OlraError(f"{where}:{number}: unreadable line '{raw.strip()}'") from None
    if name is not None:
        raise OlraError(f"{where}: LAYER {name} has no END")
    return layers


@lru_cache(maxsize=None)
def _techlef_layers(path: str) -> dict[str, TechLefLayer]:
    return parse_techlef(Path(path).read_text(), path)


def techlef_layer(layer: str, kind: str = "nom") -> TechLefLayer:
    check_layer(layer)
    path = techlef(kind)
    found = _techlef_layers(str(path)).get(layer)
    if found is None:
        raise OlraError(f"no routing LAYER {layer} in {path}")
    return found


@dataclass(frozen=True)
class MagicLayer:
    name: str
    sheet_mohm: float     # mohm/square
    areacap: float        # aF/um^2, to substrate
    perimeter: float      # aF/um, fringe to substrate
    height: float         # um, bottom of the layer above the substrate
    thickness: float      # um

    def r_per_um(self, width: float) -> float:
        return self.sheet_mohm * 1e-3 / width

    def c_per_um(self, width: float) -> float:
        """fF/um of an isolated wire: area C x width + 2 x perimeter C."""
        return (self.areacap * width + 2 * self.perimeter) * 1e-3


def _variant_on(words: list[str], default: str) -> bool:
    spec = " ".join(words[1:])
    return spec.strip() == "*" or default in [v.strip() for v in spec.split(",")]


def parse_magic_extract(text: str, where: str) -> dict[str, MagicLayer]:
    """The routing layers' extraction values in the first style of the extract section, for
    its first variant (the one Magic uses when the rc file names none)."""
    lines = text.splitlines()
    try:
        start = next(i for i, ln in enumerate(lines) if ln.strip() == "extract")
    except StopIteration:
        raise OlraError(f"{where}: no extract section") from None
    style, default, active = None, None, True
    found: dict[str, dict[str, float]] = {alias: {} for alias in MAGIC_ALIAS.values()}
    for number in range(start + 1, len(lines)):
        words = lines[number].split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "end":
            break
        if words[0] == "style":
            if style is not None:
                break
            style = words[1]
            default = words[3].split(",")[0] if len(words) >= 4 and words[2] == "variants" else ""
            continue
        if style is None:
            continue
        if words[0] == "variants":
            active = _variant_on(words, default)
            continue
        if not active:
            continue
        try:
            if words[0] == "resist" and words[1].startswith("("):
                alias = words[1][1:].split(")", 1)[0]
                if alias in found and len(words) == 3:
                    found[alias]["sheet_mohm"] = float(words[2])
            elif words[0] in ("defaultareacap", "defaultperimeter") and words[1] in found \
                    and len(words) == 4:
                key = "areacap" if words[0] == "defaultareacap" else "perimeter"
                found[words[1]][key] = float(words[3])
            elif words[0] == "height" and words[1] in found:
                found[words[1]]["height"] = float(words[2])
                found[words[1]]["thickness"] = float(words[3])
        except (IndexError, ValueError):
            raise OlraError(f"{where}:{number + 1}: unreadable line '{lines[number].strip()}'") \
                from None
    if style is None:
        raise OlraError(f"{where}: the extract section has no style")
    out = {}
    for layer, alias in MAGIC_ALIAS.items():
        values = found[alias]
        missing = [k for k in ("sheet_mohm", "areacap", "perimeter", "height", "thickness")
                   if k not in values]
        if missing:
            raise OlraError(f"{where}: extract style {style} gives {alias} no "
                            f"{', '.join(missing)}")
        out[layer] = MagicLayer(layer, **values)
    return out


@lru_cache(maxsize=None)
def _magic_layers(path: str) -> dict[str, MagicLayer]:
    return parse_magic_extract(Path(path).read_text(), path)


def magic_layer(layer: str) -> MagicLayer:
    return _magic_layers(str(magic_tech()))[check_layer(layer)]


def klayout_props() -> Path:
    return _must(pdk_root() / "libs.tech/klayout/tech/sky130A.lyp", "KLayout layer properties")


_LYP_NAME = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([a-z]+)\s*-\s*(\d+)/(\d+)\s*</name>")


@lru_cache(maxsize=None)
def _gds_layers(path: str) -> dict[tuple[str, str], tuple[int, int]]:
    found: dict[tuple[str, str], tuple[int, int]] = {}
    for m in _LYP_NAME.finditer(Path(path).read_text()):
        found.setdefault((m.group(1), m.group(2)), (int(m.group(3)), int(m.group(4))))
    return found


def gds_layer(layer: str, purpose: str) -> tuple[int, int]:
    """GDS layer and datatype of a routing layer's purpose (drawing, pin, label), from the
    kit's KLayout layer properties (met2 drawing is 69/20)."""
    check_layer(layer)
    path = klayout_props()
    found = _gds_layers(str(path)).get((layer, purpose))
    if found is None:
        raise OlraError(f"no {layer}.{purpose} in {path}")
    return found


def setrc_file() -> Path:
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise OlraError("FLOW_HOME is not set: OpenROAD's setRC.tcl for sky130hd is read there")
    return _must(Path(flow) / "platforms/sky130hd/setRC.tcl", "OpenROAD sky130hd setRC.tcl")


def parse_setrc(text: str, where: str) -> dict[str, tuple[float, float]]:
    """set_layer_rc -layer L -capacitance pF/um -resistance kohm/um -> {L: (ohm/um, fF/um)}."""
    out = {}
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].split()
        if words[:2] != ["set_layer_rc", "-layer"]:
            continue
        try:
            opts = dict(zip(words[1::2], words[2::2]))
            out[opts["-layer"]] = (float(opts["-resistance"]) * 1e3,
                                   float(opts["-capacitance"]) * 1e3)
        except (KeyError, ValueError):
            raise OlraError(f"{where}:{number}: unreadable line '{raw.strip()}'") from None
    return out


def setrc_layer(layer: str) -> tuple[float, float]:
    path = setrc_file()
    found = parse_setrc(path.read_text(), str(path)).get(check_layer(layer))
    if found is None:
        raise OlraError(f"no set_layer_rc -layer {layer} in {path}")
    return found
