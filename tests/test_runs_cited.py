"""reports/summary.md keeps exactly the runs that the project's files cite."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = ROOT / "reports/summary.md"
CITING = ("README.md", "doc/method.md", "doc/design_review.rst", "signoff/pending", "Makefile",
          "signoff/**/*.toml", "olra/**/*.toml", "olra/**/*.py", "olra/decks/*", "sta/*",
          "tests/**/*.py", "tests/cases/**/*.md")

RUN = re.compile(r"\b[A-Z]+-[0-9]+\b")
ENTRY = re.compile(r"^- \*\*([A-Z]+-[0-9]+)\*\*: \S")
# tool messages of that form
NOT_RUNS = {"RSZ-0065"}


def runs_in(text: str) -> set[str]:
    return set(RUN.findall(text)) - NOT_RUNS


def entries(summary: str) -> dict[str, str]:
    """Each run of the summary's "## Runs" list with the text of its entry."""
    found = re.search(r"^## Runs\n(.*?)(?=^## |\Z)", summary, re.M | re.S)
    if not found:
        raise ValueError('the summary has no "## Runs" list')
    out, current = {}, None
    for line in found.group(1).splitlines():
        if line.startswith("- "):
            match = ENTRY.match(line)
            if not match:
                raise ValueError(f"a Runs item that names no run: {line!r}")
            current = match.group(1)
            if current in out:
                raise ValueError(f"{current} is listed twice")
            out[current] = line[match.end() - 1:]
        elif line.startswith("  ") and current:
            out[current] += "\n" + line
        elif line.strip():
            raise ValueError(f"a Runs line outside any item: {line!r}")
        else:
            current = None
    return out


def check(summary: str, citing: list[str]) -> tuple[set[str], set[str]]:
    """(runs cited but missing from the summary, runs of the summary that nothing keeps).

    A run is kept when a citing file names it, or when the entry of a kept run does."""
    listed = entries(summary)
    outside = set().union(*map(runs_in, citing)) if citing else set()
    kept, todo = set(), list(outside)
    while todo:
        run = todo.pop()
        if run not in kept:
            kept.add(run)
            todo.extend(runs_in(listed.get(run, "")))
    missing = (outside | runs_in(summary)) - set(listed)
    return missing, set(listed) - kept


def liberty_header(path: Path) -> str:
    text = path.read_text()
    return text[:text.find("*/")] if text.startswith("/*") else ""


def citing_texts() -> list[str]:
    paths = {path for pattern in CITING for path in ROOT.glob(pattern) if path.is_file()}
    paths.discard(Path(__file__).resolve())
    texts = [path.read_text(errors="replace") for path in sorted(paths)]
    return texts + [liberty_header(path) for path in sorted(ROOT.glob("lib/**/*.lib"))]


def test_summary_keeps_exactly_the_cited_runs():
    missing, uncited = check(SUMMARY.read_text(), citing_texts())
    assert not missing, f"cited but not in reports/summary.md: {sorted(missing)}"
    assert not uncited, f"in reports/summary.md but cited nowhere: {sorted(uncited)}"


# the checker on made-up texts

SUMMARY_TEXT = """# Summary

## Runs

- **CI-1**: the first run, beside REF-2.
- **REF-2**: a refinement.
  It ran beside LX-3.
- **LX-3**: a chain session.

## Figures

LX-3 gave 1.0 um.
"""


def test_every_run_kept_through_citations_and_entries():
    assert check(SUMMARY_TEXT, ["run CI-1 of the summary"]) == (set(), set())


def test_a_cited_run_missing_from_the_summary():
    assert check(SUMMARY_TEXT, ["runs CI-1 and PATH-4"]) == ({"PATH-4"}, set())


def test_a_run_cited_nowhere():
    assert check(SUMMARY_TEXT, ["run REF-2"]) == (set(), {"CI-1"})


def test_a_run_kept_only_by_a_dropped_entry_is_not_kept():
    assert check(SUMMARY_TEXT, ["run LX-3"]) == (set(), {"CI-1", "REF-2"})


def test_a_run_named_in_a_figure_section_must_be_listed():
    text = SUMMARY_TEXT + "\nCHAIN-9 gave 2.0 um.\n"
    assert check(text, ["run CI-1"]) == ({"CHAIN-9"}, set())


def test_tool_messages_and_patterns_are_no_runs():
    assert runs_in("RSZ-0065 warns; [A-Z0-9-]; run S-2 and REL-10") == {"S-2", "REL-10"}


@pytest.mark.parametrize("line", [
    "- **CI-1** the first run.",
    "- **ci-1**: the first run.",
    "- **CI 1**: the first run.",
    "- **CI-1**:",
    "- A run with no id.",
])
def test_a_garbled_runs_item_fails(line):
    with pytest.raises(ValueError):
        entries(SUMMARY_TEXT.replace("- **CI-1**: the first run, beside REF-2.", line))


def test_a_listed_run_twice_fails():
    with pytest.raises(ValueError):
        entries(SUMMARY_TEXT.replace("- **LX-3**:", "- **CI-1**:"))
