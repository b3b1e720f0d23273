"""Imports inside olra/: every one at module level, no circle between modules, and core/ importing
nothing of the package outside itself."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "olra"
FUNCTIONS = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)


def module_name(path: Path, folder: Path) -> str:
    """core/kit.py -> core.kit; cli.py -> cli; core/__init__.py -> core."""
    parts = list(path.relative_to(folder).with_suffix("").parts)
    if parts[-1] == "__init__" and len(parts) > 1:
        parts.pop()
    return ".".join(parts)


def resolve(node, importer: str, is_package: bool, modules: set[str]) -> set[str]:
    """The package's modules an import statement names, as dotted names below the package; a
    name from the package root itself is __init__."""
    if isinstance(node, ast.Import):
        return {alias.name.split(".", 1)[1] if "." in alias.name else "__init__"
                for alias in node.names if alias.name.split(".")[0] == "olra"}
    if node.level == 0:
        if node.module is None or node.module.split(".")[0] != "olra":
            return set()
        base = node.module.split(".", 1)[1] if "." in node.module else ""
    else:
        here = importer.split(".") if is_package else importer.split(".")[:-1]
        if node.level - 1 > len(here):
            raise ValueError(f"{importer}: relative import above the package")
        here = here[:len(here) - (node.level - 1)]
        base = ".".join(here + ([node.module] if node.module else []))
    found = set()
    for alias in node.names:
        full = f"{base}.{alias.name}" if base else alias.name
        if full in modules:
            found.add(full)
        elif base in modules:
            found.add(base)
        else:
            found.add(base or "__init__")
    return found


def walk(node, in_function: bool, found: list) -> None:
    for child in ast.iter_child_nodes(node):
        if isinstance(child, (ast.Import, ast.ImportFrom)):
            found.append((child, in_function))
        walk(child, in_function or isinstance(child, FUNCTIONS), found)


def package_imports(folder: Path) -> tuple[dict[str, set[str]], list[str]]:
    """The module-level import graph of a package (modules as dotted names below it), and every
    import of one of its modules made inside a function (as module:line). An unparsable module
    raises SyntaxError."""
    paths = sorted(Path(folder).rglob("*.py"))
    names = {module_name(path, folder): path for path in paths}
    modules = set(names)
    graph, nested = {}, []
    for name, path in names.items():
        found = []
        walk(ast.parse(path.read_text(), str(path)), False, found)
        graph[name] = set()
        for node, in_function in found:
            targets = resolve(node, name, path.stem == "__init__", modules) - {name}
            if in_function and targets:
                nested.append(f"{name}:{node.lineno}")
            elif not in_function:
                graph[name] |= targets
    return graph, nested


def circle(graph: dict[str, set[str]]) -> list[str] | None:
    """One circle of the graph as the modules along it, or None."""
    done, path = set(), []

    def visit(name: str) -> list[str] | None:
        if name in path:
            return path[path.index(name):] + [name]
        if name in done:
            return None
        path.append(name)
        for after in sorted(graph.get(name, ())):
            found = visit(after)
            if found:
                return found
        path.pop()
        done.add(name)
        return None

    for name in sorted(graph):
        found = visit(name)
        if found:
            return found
    return None


def upward(graph: dict[str, set[str]], folder: str = "core") -> list[str]:
    """Imports from a module of the folder to a module outside it, as 'from -> to'."""
    inside = lambda name: name == folder or name.startswith(folder + ".")
    return sorted(f"{a} -> {b}" for a, targets in graph.items() if inside(a)
                  for b in targets if not inside(b) and b != "__init__")


# the package

def test_the_package_imports_run_one_way():
    graph, _ = package_imports(PACKAGE)
    assert {"cli", "cells.characterise", "cells.grids", "wires.reduce", "wires.spef",
            "core.kit", "chain.session", "timing.path"} <= set(graph)
    found = circle(graph)
    assert found is None, " -> ".join(found)


def test_core_imports_nothing_outside_itself():
    graph, _ = package_imports(PACKAGE)
    assert upward(graph) == []


def test_no_flat_module_is_left():
    assert sorted(p.name for p in PACKAGE.glob("*.py")) == [
        "__init__.py", "__main__.py", "bench.py", "cli.py", "report.py", "sample.py"]


def test_no_function_imports_an_olra_module():
    _, nested = package_imports(PACKAGE)
    assert nested == []


# the checker on made-up packages

def package(folder: Path, sources: dict[str, str]) -> Path:
    for name, text in sources.items():
        path = folder / f"{name}.py"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def test_checker_reports_two_modules_that_import_each_other(tmp_path):
    folder = package(tmp_path, {"alpha": "from . import beta\n",
                                "beta": "from .alpha import value\n\nvalue = 1\n",
                                "gamma": "from olra import alpha\n"})
    graph, nested = package_imports(folder)
    assert graph == {"alpha": {"beta"}, "beta": {"alpha"}, "gamma": {"alpha"}}
    assert circle(graph) == ["alpha", "beta", "alpha"]
    assert nested == []


def test_checker_follows_folders(tmp_path):
    folder = package(tmp_path, {"core/__init__": "", "core/kit": "from ..cells import grids\n",
                                "cells/__init__": "", "cells/grids": "from ..core.kit import x\n",
                                "cli": "from .cells import grids\nfrom olra.core import kit\n"})
    graph, _ = package_imports(folder)
    assert graph["core.kit"] == {"cells.grids"}
    assert graph["cells.grids"] == {"core.kit"}
    assert graph["cli"] == {"cells.grids", "core.kit"}
    assert circle(graph) == ["cells.grids", "core.kit", "cells.grids"]
    assert upward(graph) == ["core.kit -> cells.grids"]


def test_checker_passes_imports_that_stay_in_core(tmp_path):
    folder = package(tmp_path, {"core/__init__": "", "core/kit": "from .errors import E\n",
                                "core/errors": "E = 1\n", "cells/__init__": "",
                                "cells/grids": "from ..core import kit\n"})
    graph, _ = package_imports(folder)
    assert upward(graph) == []
    assert circle(graph) is None


def test_checker_reports_a_function_level_import(tmp_path):
    folder = package(tmp_path, {"alpha": "import json\n\n\ndef load():\n    from . import beta\n"
                                         "    import math\n    return beta, json, math\n",
                                "beta": ""})
    graph, nested = package_imports(folder)
    assert nested == ["alpha:5"]
    assert graph == {"alpha": set(), "beta": set()}
    assert circle(graph) is None


def test_checker_fails_on_a_garbled_module(tmp_path):
    folder = package(tmp_path, {"alpha": "from . import beta\n", "beta": "def broken(:\n"})
    with pytest.raises(SyntaxError):
        package_imports(folder)
