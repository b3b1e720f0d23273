"""What moving a module can break without a failing import: the committed grid digests, which
read the Magic scripts by their place in the package, and the Makefile's view of the sources."""
import fnmatch
import re
from pathlib import Path

import pytest

from kitcheck import BUILD, built
from olra.cells import extract, grids
from olra.core.corner import resolve
from olra.core.files import PACKAGE

ROOT = Path(__file__).parent.parent


def first_committed(variant: str) -> grids.Entry:
    return next(e for e in grids.read() if e.variant == variant and e.cell == "inv_1")


@pytest.mark.parametrize("variant", ["rc", "c", "plain"])
def test_committed_digest_recomputes_after_move(variant):
    """One committed grid of each variant: its digest again from this build and the package as it
    lies now, and its nets' R and C within the grid file's tolerance."""
    entry = first_committed(variant)
    if variant != "plain":
        built(extract.output_path(BUILD, variant, entry.cell))
    inputs = grids.inputs_of(entry.cell, variant, resolve(entry.corner), BUILD)
    assert grids.digest(inputs) == entry.digest
    assert grids.values_moved(inputs["values"], entry.inputs["values"]) == []
    if variant != "plain":
        assert inputs["extraction"].startswith(
            f"variant {variant}, olra/magic/{{load.tcl,cell.tcl}} sha256:")


def test_digest_reads_the_scripts_of_the_package():
    assert (PACKAGE / "magic").is_dir()
    assert all((PACKAGE / "magic" / name).is_file() for name in grids.MAGIC_SCRIPTS)


# the Makefile

def flow_sources(makefile: str) -> list[str]:
    """The wildcard patterns that build/.flow depends on."""
    found = re.search(r"^build/\.flow:.*\$\(wildcard ([^)]*)\)", makefile, re.M)
    if found is None:
        raise ValueError("no build/.flow rule with a $(wildcard ...) in the Makefile")
    return found.group(1).split()


def unseen(patterns: list[str], files: list[str]) -> list[str]:
    """Files that no pattern matches; make's * does not cross a folder, as fnmatch's does, so
    each pattern's folder depth must equal the file's."""
    return [f for f in files
            if not any(p.count("/") == f.count("/") and fnmatch.fnmatch(f, p) for p in patterns)]


def test_makefile_sees_every_module():
    patterns = flow_sources((ROOT / "Makefile").read_text())
    sources = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "olra").rglob("*")
                     if p.suffix in (".py", ".sp", ".tcl", ".toml") and "__pycache__" not in p.parts)
    assert len(sources) > 40
    assert unseen(patterns, sources) == []


def test_checker_finds_a_module_one_folder_deeper():
    assert unseen(["olra/*.py"], ["olra/cli.py", "olra/core/kit.py"]) == ["olra/core/kit.py"]
    assert unseen(["olra/*.py", "olra/*/*.py"], ["olra/cli.py", "olra/core/kit.py"]) == []
    assert unseen(["olra/*/*.py"], ["olra/cli.py"]) == ["olra/cli.py"]


def test_checker_fails_on_a_makefile_without_the_rule():
    with pytest.raises(ValueError, match="no build/.flow rule"):
        flow_sources("test: pytest\n")


# the front page

README_LIMIT = 12000   # characters
HEADINGS = ("## The answer", "## Set-up: two commands", "## Sign-off", "## Reading on")


def front_page_problems(text: str) -> list[str]:
    problems = [f"{len(text)} characters"] if len(text) > README_LIMIT else []
    problems += [f"no '{h}'" for h in HEADINGS if h not in text]
    problems += [f"no '{w}'" for w in ("make run", "make test", "SIGNOFF PASS") if w not in text]
    return problems


def test_readme_stays_a_front_page():
    assert front_page_problems((ROOT / "README.md").read_text()) == []


def test_front_page_check_at_its_limit():
    whole = "\n".join(HEADINGS) + "\nmake run make test SIGNOFF PASS\n"
    assert front_page_problems(whole + "x" * (README_LIMIT - len(whole))) == []
    assert front_page_problems(whole + "x" * (README_LIMIT - len(whole) + 1)) == ["12001 characters"]
    assert front_page_problems(whole.replace("## Sign-off", "")) == ["no '## Sign-off'"]
