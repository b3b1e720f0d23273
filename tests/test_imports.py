"""Imports inside olra/: every one at module level, and no circle between modules."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "olra"
FUNCTIONS = (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)


def targets(node, modules: set[str]) -> set[str]:
    """The olra modules an import statement names; a name from the package itself is __init__."""
    if isinstance(node, ast.Import):
        return {alias.name.split(".")[1] if "." in alias.name else "__init__"
                for alias in node.names if alias.name.split(".")[0] == "olra"}
    if node.level == 0:
        if node.module is None or node.module.split(".")[0] != "olra":
            return set()
        module = node.module.split(".")[1] if "." in node.module else None
    else:
        module = node.module.split(".")[0] if node.module else None
    if module is not None:
        return {module}
    return {alias.name if alias.name in modules else "__init__" for alias in node.names}


def walk(node, in_function: bool, found: list) -> None:
    for child in ast.iter_child_nodes(node):
        if isinstance(child, (ast.Import, ast.ImportFrom)):
            found.append((child, in_function))
        walk(child, in_function or isinstance(child, FUNCTIONS), found)


def package_imports(folder: Path) -> tuple[dict[str, set[str]], list[str]]:
    """The module-level import graph of a package, and every import of one of its modules
    made inside a function (as module:line). An unparsable module raises SyntaxError."""
    paths = sorted(Path(folder).glob("*.py"))
    modules = {path.stem for path in paths}
    graph, nested = {}, []
    for path in paths:
        found = []
        walk(ast.parse(path.read_text(), str(path)), False, found)
        graph[path.stem] = set()
        for node, in_function in found:
            names = targets(node, modules)
            if in_function and names:
                nested.append(f"{path.stem}:{node.lineno}")
            elif not in_function:
                graph[path.stem] |= names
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


# the package

def test_the_package_imports_run_one_way():
    graph, _ = package_imports(PACKAGE)
    assert {"cli", "characterise", "grids", "reduce", "spef"} <= set(graph)
    found = circle(graph)
    assert found is None, " -> ".join(found)


def test_no_function_imports_an_olra_module():
    _, nested = package_imports(PACKAGE)
    assert nested == []


# the checker on made-up modules

def package(folder: Path, sources: dict[str, str]) -> Path:
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_checker_reports_two_modules_that_import_each_other(tmp_path):
    folder = package(tmp_path, {"alpha": "from . import beta\n",
                                "beta": "from .alpha import value\n\nvalue = 1\n",
                                "gamma": "from olra import alpha\n"})
    graph, nested = package_imports(folder)
    assert graph == {"alpha": {"beta"}, "beta": {"alpha"}, "gamma": {"alpha"}}
    assert circle(graph) == ["alpha", "beta", "alpha"]
    assert nested == []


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
