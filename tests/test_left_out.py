"""Cells left out of a delivered pair stay true: each stands on signoff/pending with the kit
median that this build measured (build/report/kit_median.csv, written by olra compare), and a
cell that now meets its bound must be delivered instead. CI checks its own rows here; `make
release` runs this file as a script on the release's build and rows."""
import csv
import re
import sys
import tomllib
from pathlib import Path

import pytest

from olra import delivered, kit

ROOT = Path(__file__).parent.parent
PENDING = ROOT / "signoff" / "pending"
MEDIANS = ROOT / "build" / "report" / "kit_median.csv"
CONFIG = {"rc": "cells-rc", "c": "cells-c", "plain": "plain"}
RELEASE_MEDIANS = ROOT / "build" / "release" / "report" / "kit_median.csv"
RELEASE_CONFIG = {"rc": "cells-release-rc", "c": "cells-release-c", "plain": "plain-release"}
# a row's figure may differ from the build's by this many points (the csv has three decimals)
TOLERANCE = 0.1
FIGURE = re.compile(r"(\d+(?:\.\d+)?) %")


def bounds() -> dict[str, float]:
    cells = tomllib.loads((ROOT / "signoff" / "cells.limits.toml").read_text())["limits"]
    plain = tomllib.loads((ROOT / "signoff" / "plain.limits.toml").read_text())["limits"]
    return {"rc": cells["reference_extracted_pct"], "c": cells["reference_extracted_pct"],
            "plain": plain["reference_plain_pct"]}


def read_medians(path: Path) -> dict[tuple[str, str, str], float]:
    with open(path, newline="") as fh:
        found = list(csv.DictReader(fh))
    if not found:
        raise ValueError(f"{path}: no rows")
    out = {}
    for row in found:
        try:
            out[(row["variant"], row["corner"], row["cell"])] = float(row["median_abs_error_pct"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: garbled row {row}") from None
    return out


def row_key(variant: str, corner: str, cell: str, config: dict[str, str] = CONFIG) -> str:
    return f"{config[variant]}:liberty:{kit.full_name(cell)}/{corner}/present"


def problems(pending: str, left_out: dict[tuple[str, str], list[str]],
             medians: dict[tuple[str, str, str], float], limit: dict[str, float],
             config: dict[str, str] = CONFIG) -> list[str]:
    """What is untrue of the left-out rows of one set's configurations: a row's first figure is
    the cell's kit median. Rows of the other set's configurations are not read."""
    rows = {}
    for line in pending.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason
    found = []
    wanted = set()
    for (variant, corner), cells in left_out.items():
        for cell in cells:
            key = row_key(variant, corner, cell, config)
            wanted.add(key)
            measured = medians.get((variant, corner, kit.full_name(cell)))
            if measured is None:
                found.append(f"{key}: the build measured no kit median")
                continue
            if measured <= limit[variant]:
                found.append(f"{key}: {measured:.3f} % meets {limit[variant]:g} %; deliver it")
            if key not in rows:
                found.append(f"{key}: left out and not listed")
                continue
            quoted = FIGURE.search(rows[key])
            if quoted is None:
                found.append(f"{key}: the row quotes no figure")
            elif round(abs(float(quoted.group(1)) - measured), 6) > TOLERANCE:
                found.append(f"{key}: the row quotes {quoted.group(1)} %, the build measured "
                             f"{measured:.3f} %")
    for key in rows:
        if (key.split(":")[0] in config.values() and ":liberty:" in key
                and key.endswith("/present") and key not in wanted):
            found.append(f"{key}: listed, and the cell is not left out")
    return found


def left_out_built(medians: dict[tuple[str, str, str], float]) -> dict[tuple[str, str], list[str]]:
    """The left-out cells of each delivered pair that this build measured."""
    built = {cell for _, _, cell in medians}
    return {pair: [c for c in delivered.left_out(*pair) if kit.full_name(c) in built]
            for pair in delivered.pairs()}


def test_left_out_rows_quote_this_runs_kit_median():
    medians = read_medians(MEDIANS)
    assert problems(PENDING.read_text(), left_out_built(medians), medians, bounds()) == []


# ---------------------------------------------------------------- made-up rows

LEFT = {("rc", "tt"): ["nand3_2"]}
KEY = "cells-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present"
LIMIT = {"rc": 10.0, "c": 10.0, "plain": 25.0}


def measured(value):
    return {("rc", "tt", "sky130_fd_sc_hd__nand3_2"): value}


def pending(figure="10.888"):
    return f"# a comment\n{KEY}  left out: {figure} % from the kit (run X); 11.309 % in CI-1\n"


@pytest.mark.parametrize("value", [10.888, 10.988, 10.788])
def test_a_row_within_a_tenth_of_a_point_holds(value):
    assert problems(pending(), LEFT, measured(value), LIMIT) == []


@pytest.mark.parametrize("value", [10.989, 10.787])
def test_a_row_with_a_wrong_figure_fails(value):
    assert problems(pending(), LEFT, measured(value), LIMIT) == [
        f"{KEY}: the row quotes 10.888 %, the build measured {value:.3f} %"]


def test_a_left_out_cell_that_meets_the_bound_fails():
    assert problems(pending("10.0"), LEFT, measured(10.0), LIMIT) == [
        f"{KEY}: 10.000 % meets 10 %; deliver it"]
    assert problems(pending("10.001"), LEFT, measured(10.001), LIMIT) == []


def test_a_missing_row_a_bare_row_and_a_stale_row_fail():
    assert problems("", LEFT, measured(10.888), LIMIT) == [f"{KEY}: left out and not listed"]
    assert problems(f"{KEY}  left out, figure to come\n", LEFT, measured(10.888), LIMIT) == [
        f"{KEY}: the row quotes no figure"]
    assert problems(pending(), {}, {}, LIMIT) == [f"{KEY}: listed, and the cell is not left out"]


def test_a_cell_the_build_did_not_measure_fails():
    assert problems(pending(), LEFT, {}, LIMIT) == [f"{KEY}: the build measured no kit median"]


def test_a_missing_or_garbled_median_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_medians(tmp_path / "kit_median.csv")
    path = tmp_path / "kit_median.csv"
    path.write_text("variant,corner,cell,entries,median_abs_error_pct\n")
    with pytest.raises(ValueError, match="no rows"):
        read_medians(path)
    path.write_text("variant,corner,cell,entries,median_abs_error_pct\nrc,tt,x,4,ten\n")
    with pytest.raises(ValueError, match="garbled row"):
        read_medians(path)
    path.write_text("variant,corner,cell\nrc,tt,x\n")
    with pytest.raises(ValueError, match="garbled row"):
        read_medians(path)


def test_rows_of_the_other_set_are_not_read():
    release = "cells-release-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present  12.000 % (run R)\n"
    assert problems(pending() + release, LEFT, measured(10.888), LIMIT) == []
    assert problems(pending() + release, LEFT, measured(12.0), LIMIT, RELEASE_CONFIG) == []
    assert problems(pending() + release, LEFT, measured(10.888), LIMIT, RELEASE_CONFIG) == [
        "cells-release-rc:liberty:sky130_fd_sc_hd__nand3_2/tt/present: the row quotes "
        "12.000 %, the build measured 10.888 %"]


if __name__ == "__main__" and sys.argv[1:] == ["release"]:
    release_medians = read_medians(RELEASE_MEDIANS)
    found = problems(PENDING.read_text(), left_out_built(release_medians), release_medians,
                     bounds(), RELEASE_CONFIG)
    print("\n".join(found) or "release: every left-out row quotes this build's kit median")
    sys.exit(1 if found else 0)
