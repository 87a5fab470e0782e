"""The package's imports hold no circle"""

import ast
import sys
from pathlib import Path

import pytest

from ansatz_sizer import ROOT

PACKAGE = ROOT / "ansatz_sizer"
# Imports the requirement module may make besides the standard library
REQUIREMENT_IMPORTS = {"numpy"}


def modules(folder):
    """Dotted name of every module of a package folder, with its file and whether it is a package."""
    found = {}
    for path in sorted(Path(folder).rglob("*.py")):
        parts = list(path.relative_to(Path(folder).parent).with_suffix("").parts)
        package = parts[-1] == "__init__"
        if package:
            parts.pop()
        found[".".join(parts)] = (path, package)
    return found


def imported(node, base, top):
    """Modules an import statement names, dotted; relative ones resolved against base, a module's package."""
    if isinstance(node, ast.Import):
        return [(alias.name, ()) for alias in node.names]
    if node.level:
        if node.level > len(base):
            raise AssertionError(f"line {node.lineno}: relative import above the package {top}")
        parent = base[:len(base) - node.level + 1]
        module = ".".join(parent + ([node.module] if node.module else []))
    else:
        module = node.module
    return [(module, tuple(alias.name for alias in node.names))]


def import_graph(folder):
    """Each module of the package to the modules of the package it imports, anywhere in its file. A name taken
    from a package is an edge to the submodule of that name where there is one, else to the package. The
    parents of a module are not edges of their own, since Python imports them before any module below."""
    found = modules(folder)
    top = Path(folder).name
    graph = {}
    for name, (path, package) in found.items():
        base = name.split(".") if package else name.split(".")[:-1]
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for module, names in imported(node, base, top):
                if module.split(".")[0] != top:
                    continue
                if module not in found:
                    raise AssertionError(f"{path}:{node.lineno}: {module} is no module of {top}")
                submodules = [f"{module}.{item}" for item in names if f"{module}.{item}" in found]
                targets.update(submodules)
                if len(submodules) < len(names) or not names:
                    targets.add(module)
        graph[name] = sorted(targets - {name})
    return graph


def circles(graph):
    """One circle through each strongly connected group of modules, found by Tarjan's method, with the
    group's members."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in graph[node]:
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            group = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                group.add(member)
                if member == node:
                    break
            if len(group) > 1:
                groups.append(group)

    for node in sorted(graph):
        if node not in index:
            visit(node)

    # Walk each group from its first module back to itself, shortest way first
    found = []
    for group in groups:
        start = min(group)
        paths, seen = [[start]], {start}
        while paths:
            path = paths.pop(0)
            targets = [target for target in graph[path[-1]] if target in group]
            if start in targets:
                found.append((path + [start], sorted(group)))
                break
            for target in targets:
                if target not in seen:
                    seen.add(target)
                    paths.append(path + [target])
    return sorted(found)


def check(folder):
    graph = import_graph(folder)
    print(f"{Path(folder).name}: {len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports")
    lines = [f"{' -> '.join(circle)} (one of the circles among {', '.join(group)})"
             for circle, group in circles(graph)]
    for line in lines:
        print(f"circle: {line}")
    assert not lines, "import circles:\n" + "\n".join(lines)
    return graph


def test_the_package_has_no_import_circle():
    graph = check(PACKAGE)
    for name, targets in graph.items():
        print(f"{name} -> {', '.join(targets) or 'nothing'}")


def test_the_requirement_module_imports_nothing_of_the_package():
    path = PACKAGE / "requirement.py"
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom):
            assert node.level == 0, f"{path}:{node.lineno}: relative import"
            names.add(node.module.split(".")[0])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[0] for alias in node.names)
    print(f"requirement.py imports {', '.join(sorted(names))}")
    outside = sorted(name for name in names if name not in sys.stdlib_module_names and name not in REQUIREMENT_IMPORTS)
    assert not outside, f"requirement.py imports {', '.join(outside)}"
    assert import_graph(PACKAGE)["ansatz_sizer.requirement"] == []


# Planted packages

def package(folder, files):
    for name, text in files.items():
        path = Path(folder) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return Path(folder)


PLANTED = {
    "top-level imports": {
        "__init__.py": "",
        "a.py": "from . import b\n",
        "b.py": "from .c import VALUE\n",
        "c.py": "import planted.a\nVALUE = 1\n",
    },
    "an import inside a function": {
        "__init__.py": "",
        "a.py": "from .b import VALUE\n",
        "b.py": "VALUE = 1\n\n\ndef later():\n    from .sub import c\n    return c\n",
        "sub/__init__.py": "",
        "sub/c.py": "from ..a import VALUE\n",
    },
    "a name from the package": {
        "__init__.py": "from .a import ROOT\n",
        "a.py": "ROOT = 1\n",
        "b.py": "from . import ROOT\n",
        "c.py": "",
    },
}
EXPECTED = {
    "top-level imports": "planted.a -> planted.b -> planted.c -> planted.a",
    "an import inside a function": "planted.a -> planted.b -> planted.sub.c -> planted.a",
    "a name from the package": None,
}


@pytest.mark.parametrize("case", PLANTED)
def test_a_planted_circle_is_found(tmp_path, case):
    folder = package(tmp_path / "planted", PLANTED[case])
    expected = EXPECTED[case]
    if expected is None:
        print(f"{case}: no circle")
        check(folder)
        return
    with pytest.raises(AssertionError) as caught:
        check(folder)
    print(caught.value)
    assert expected in str(caught.value)


def test_a_planted_circle_through_the_package_itself_is_found(tmp_path):
    # The package imports a module that takes a name from the package
    folder = package(tmp_path / "planted", {"__init__.py": "from .a import ROOT\nfrom .b import OTHER\n",
                                            "a.py": "ROOT = 1\n", "b.py": "from . import ROOT\nOTHER = ROOT\n"})
    with pytest.raises(AssertionError, match=r"planted -> planted\.b -> planted"):
        check(folder)


def test_an_import_of_no_module_fails(tmp_path):
    folder = package(tmp_path / "planted", {"__init__.py": "", "a.py": "from .missing import VALUE\n"})
    with pytest.raises(AssertionError, match="planted.missing is no module of planted"):
        import_graph(folder)
