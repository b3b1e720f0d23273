"""The (model, layer) pairs the wire check judges, and the greatest length of pi1 and elmore,
from the committed list olra/wires_scope.toml."""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..core import kit
from ..core.errors import OlraError
from ..core.files import PACKAGE

LIST = PACKAGE / "wires_scope.toml"
MODELS = ("elmore", "pi1", "pi3")
LIMITED = ("elmore", "pi1")
PAST = 1.1      # the check also runs 10 % past each greatest length


@dataclass(frozen=True)
class Pair:
    model: str
    layer: str
    greatest_um: float | None     # None: every length (pi3)

    def allows(self, length_um: float) -> bool:
        return self.greatest_um is None or length_um <= self.greatest_um

    @property
    def past_um(self) -> float | None:
        return None if self.greatest_um is None else round(self.greatest_um * PAST)


def pairs(path: Path = LIST) -> list[Pair]:
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise OlraError(f"cannot read the wire scope {path}: {exc}") from None
    unknown = set(data) - set(MODELS)
    if unknown:
        raise OlraError(f"{path}: unknown models {sorted(unknown)}; models are {', '.join(MODELS)}")
    out = []
    for model in MODELS:
        table = data.get(model, {})
        if not isinstance(table, dict):
            raise OlraError(f"{path}: [{model}] is a table")
        if model == "pi3":
            layers = table.get("layers", [])
            if set(table) - {"layers"} or not isinstance(layers, list):
                raise OlraError(f"{path}: [pi3] holds one list, layers")
            for layer in layers:
                out.append(Pair(model, kit.check_layer(layer), None))
            continue
        for layer, length in table.items():
            kit.check_layer(layer)
            if isinstance(length, bool) or not isinstance(length, (int, float)) \
                    or not math.isfinite(length) or length <= 0:
                raise OlraError(f"{path}: {model} {layer}: greatest length must be a positive "
                                f"number of um, not {length!r}")
            out.append(Pair(model, layer, float(length)))
    keys = [(p.model, p.layer) for p in out]
    if len(set(keys)) != len(keys):
        raise OlraError(f"{path}: a (model, layer) pair is listed twice")
    return out


def pair(model: str, layer: str, path: Path = LIST) -> Pair | None:
    for p in pairs(path):
        if (p.model, p.layer) == (model, layer):
            return p
    return None
