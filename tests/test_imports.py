"""The package's imports: no circle among its modules, and no module using another's private names."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "flintcv"


class ImportCheckError(RuntimeError):
    pass


def read_modules(folder):
    """{dotted module name: syntax tree} of every Python file of the package in `folder`."""
    folder = Path(folder)
    if not (folder / "__init__.py").is_file():
        raise ImportCheckError(f"{folder}: no __init__.py, so not a package to read")
    modules = {}
    for path in sorted(folder.rglob("*.py")):
        parts = (folder.name,) + path.relative_to(folder).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise ImportCheckError(f"{path}: not readable as Python ({error.msg}, line "
                                   f"{error.lineno})") from None
        except (OSError, UnicodeDecodeError) as error:
            raise ImportCheckError(f"{path}: not readable ({error})") from None
        modules[".".join(parts)] = (path, tree)
    return modules


def _is_package(modules, name):
    return modules[name][0].name == "__init__.py"


def _base(modules, name, node):
    """The module that a `from ... import` statement in module `name` imports from."""
    if node.level == 0:
        return node.module
    package = name if _is_package(modules, name) else name.rpartition(".")[0]
    parts = package.split(".")
    if node.level - 1 >= len(parts):
        raise ImportCheckError(f"{modules[name][0]}, line {node.lineno}: relative import goes "
                               "above the package")
    base = ".".join(parts[:len(parts) - (node.level - 1)])
    return f"{base}.{node.module}" if node.module else base


def _in_function(tree):
    """The import statements of a tree, each with whether it sits inside a function."""
    found = []

    def walk(node, inside):
        for child in ast.iter_child_nodes(node):
            if isinstance(child, (ast.Import, ast.ImportFrom)):
                found.append((child, inside))
            walk(child, inside or isinstance(child, (ast.FunctionDef, ast.AsyncFunctionDef,
                                                     ast.Lambda)))

    walk(tree, False)
    return found


def imports(modules, name):
    """[(imported module, line, inside a function, names taken)] of one module, package
    modules only. `names taken` is the list of `from` names, empty for a plain import."""
    found = []
    for node, inside in _in_function(modules[name][1]):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name in modules:
                    found.append((alias.name, node.lineno, inside, []))
            continue
        base = _base(modules, name, node)
        if base not in modules:
            continue
        taken = []
        for alias in node.names:
            child = f"{base}.{alias.name}"
            if child in modules:
                found.append((child, node.lineno, inside, []))
            else:
                taken.append(alias.name)
        if taken:
            found.append((base, node.lineno, inside, taken))
    return found


def import_graph(modules):
    """{module: {imported module: (line, inside a function)}}, the first import of each pair."""
    graph = {}
    for name in modules:
        edges = graph.setdefault(name, {})
        for target, line, inside, _ in imports(modules, name):
            edges.setdefault(target, (line, inside))
    return graph


def _components(graph):
    """The strongly connected components of a graph (Tarjan)."""
    index, low, stack, on_stack, found = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for target in sorted(graph.get(node, {})):
            if target not in index:
                visit(target)
                low[node] = min(low[node], low[target])
            elif target in on_stack:
                low[node] = min(low[node], index[target])
        if low[node] == index[node]:
            component = set()
            while True:
                member = stack.pop()
                on_stack.discard(member)
                component.add(member)
                if member == node:
                    break
            found.append(component)

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return found


def circles(graph):
    """One shortest circle through the first-named module of every circular component,
    as [a, b, ..., a], sorted."""
    found = []
    for component in _components(graph):
        start = min(component)
        if len(component) == 1 and start not in graph.get(start, {}):
            continue
        paths = {start: [start]}
        frontier = [start]
        circle = None
        while frontier and circle is None:
            following = []
            for node in frontier:
                for target in sorted(graph[node]):
                    if target == start:
                        circle = paths[node] + [start]
                        break
                    if target in component and target not in paths:
                        paths[target] = paths[node] + [target]
                        following.append(target)
                if circle:
                    break
            frontier = following
        found.append(circle)
    return sorted(found)


def describe(graph, circle):
    steps = [circle[0]]
    for a, b in zip(circle, circle[1:]):
        line, inside = graph[a][b]
        steps.append(f"{b} (line {line} of {a}{', inside a function' if inside else ''})")
    return " -> ".join(steps)


def _private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def private_uses(modules):
    """[(module, line, use)] where a module takes a private name of another package module,
    by `from other import _name` or by `other._name` through a name bound to the module."""
    found = []
    for name in sorted(modules):
        tree = modules[name][1]
        bound = {}
        for target, line, inside, taken in imports(modules, name):
            if target != name:
                for use in taken:
                    if _private(use):
                        found.append((name, line, f"from {target} import {use}"))
        for node, _ in _in_function(tree):
            if isinstance(node, ast.Import):
                for alias in node.names:
                    if alias.name in modules:
                        if alias.asname:
                            bound[alias.asname] = alias.name
                        else:
                            top = alias.name.partition(".")[0]
                            bound[top] = top
            else:
                base = _base(modules, name, node)
                for alias in node.names:
                    if f"{base}.{alias.name}" in modules:
                        bound[alias.asname or alias.name] = f"{base}.{alias.name}"

        def resolve(node):
            if isinstance(node, ast.Name):
                return bound.get(node.id)
            if isinstance(node, ast.Attribute):
                parent = resolve(node.value)
                if parent and f"{parent}.{node.attr}" in modules:
                    return f"{parent}.{node.attr}"
            return None

        for node in ast.walk(tree):
            if isinstance(node, ast.Attribute) and _private(node.attr):
                owner = resolve(node.value)
                if owner and owner != name and owner in modules:
                    found.append((name, node.lineno, f"{owner}.{node.attr}"))
    return sorted(found)


def write_package(folder, sources):
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in sources.items():
        (folder / f"{name}.py").write_text(text)
    return folder


# the package itself

def test_no_circle_among_the_package_modules():
    graph = import_graph(read_modules(PACKAGE))
    found = [describe(graph, c) for c in circles(graph)]
    assert not found, "circular imports:\n" + "\n".join(found)


def test_no_module_uses_a_private_name_of_another():
    found = private_uses(read_modules(PACKAGE))
    assert not found, "private names used across modules:\n" + "\n".join(
        f"{module}, line {line}: {use}" for module, line, use in found)


def test_the_sweep_layer_sits_below_both_table_modules():
    graph = import_graph(read_modules(PACKAGE))
    for module in ("tables", "junction"):
        assert "flintcv.sweep" in graph[f"flintcv.{module}"]
        assert "flintcv.jobs" not in graph[f"flintcv.{module}"]
    assert {"flintcv.tables", "flintcv.junction", "flintcv.jobs"}.isdisjoint(graph["flintcv.sweep"])
    for module in ("tables", "junction"):
        _, inside = graph["flintcv.jobs"][f"flintcv.{module}"]
        assert not inside


# the device-table layer reads the pending list and the commit stamp from below, never from a
# cell stage
DEVICE_LAYER = ("flintcv.sweep", "flintcv.tables", "flintcv.junction", "flintcv.invariants",
                "flintcv.verify", "flintcv.analytic")
CELL_LAYER = ("flintcv.gates", "flintcv.pincap", "flintcv.nldm", "flintcv.liberty",
              "flintcv.charge", "flintcv.compare", "flintcv.cin", "flintcv.logic", "flintcv.cli")


def reaches(graph, start):
    """Every module that `start` imports, directly or through others, inside functions too."""
    seen, frontier = set(), [start]
    while frontier:
        for target in graph.get(frontier.pop(), {}):
            if target not in seen:
                seen.add(target)
                frontier.append(target)
    return seen


def test_no_device_table_check_reaches_up_into_the_cell_stages():
    graph = import_graph(read_modules(PACKAGE))
    found = {module: sorted(reaches(graph, module) & set(CELL_LAYER)) for module in DEVICE_LAYER}
    assert {m: up for m, up in found.items() if up} == {}
    for module in ("flintcv.invariants", "flintcv.gates", "flintcv.pincap"):
        assert "flintcv.project" in graph[module] or module == "flintcv.pincap"
    assert reaches(graph, "flintcv.project") <= {"flintcv.limits"}


def test_a_module_reaching_up_inside_a_function_is_found(tmp_path):
    package = write_package(tmp_path / "pkg", {
        "low": "def late():\n    from . import high\n    return high\n",
        "high": "from . import base\n", "base": ""})
    graph = import_graph(read_modules(package))
    assert reaches(graph, "pkg.low") == {"pkg.high", "pkg.base"}
    assert reaches(graph, "pkg.base") == set()


# planted cases

@pytest.mark.parametrize("first, second", [("a", "b"), ("b", "a")])
def test_a_circle_closed_inside_a_function_is_found(tmp_path, first, second):
    package = write_package(tmp_path / "pkg", {
        first: f"from . import {second}\n",
        second: f"def late():\n    from . import {first}\n    return {first}\n"})
    graph = import_graph(read_modules(package))
    found = circles(graph)
    assert found == [["pkg.a", "pkg.b", "pkg.a"]]
    text = describe(graph, found[0])
    assert f"pkg.{first} (line 2 of pkg.{second}, inside a function)" in text


def test_every_import_form_joins_the_graph(tmp_path):
    package = write_package(tmp_path / "pkg", {
        "a": "import pkg.b\n",
        "b": "from pkg import c\n",
        "c": "from .d import value\n",
        "d": "from . import e as other\nvalue = 1\n",
        "e": "from pkg.a import thing\nthing = None\n"})
    graph = import_graph(read_modules(package))
    assert circles(graph) == [["pkg.a", "pkg.b", "pkg.c", "pkg.d", "pkg.e", "pkg.a"]]


def test_a_package_without_a_circle_passes(tmp_path):
    package = write_package(tmp_path / "pkg", {
        "a": "from . import b\n", "b": "import json\n", "c": "from .a import b\n"})
    assert circles(import_graph(read_modules(package))) == []


def test_private_names_of_another_module_are_found(tmp_path):
    package = write_package(tmp_path / "pkg", {
        "a": ("from . import b\nfrom . import c as other\nfrom .b import _hidden, shown\n"
              "import pkg.c\n\n\ndef use():\n    return b._private, other._helper, "
              "pkg.c._third, b.__name__, shown\n"),
        "b": "_private = 1\n_hidden = 2\nshown = 3\n",
        "c": "_helper = 4\n_third = 5\n\n\ndef own():\n    return _helper\n"})
    assert private_uses(read_modules(package)) == [
        ("pkg.a", 3, "from pkg.b import _hidden"),
        ("pkg.a", 8, "pkg.b._private"),
        ("pkg.a", 8, "pkg.c._helper"),
        ("pkg.a", 8, "pkg.c._third")]


def test_a_garbled_module_fails_with_its_path_and_line(tmp_path):
    package = write_package(tmp_path / "pkg", {"a": "from . import b\n", "b": "def broken(:\n"})
    with pytest.raises(ImportCheckError, match=r"b\.py: not readable as Python .*line 1"):
        read_modules(package)


def test_a_folder_that_is_not_a_package_fails(tmp_path):
    with pytest.raises(ImportCheckError, match="no __init__.py"):
        read_modules(tmp_path / "missing")
    (tmp_path / "bare").mkdir()
    (tmp_path / "bare" / "a.py").write_text("import os\n")
    with pytest.raises(ImportCheckError, match="no __init__.py"):
        read_modules(tmp_path / "bare")


def test_a_relative_import_above_the_package_fails(tmp_path):
    package = write_package(tmp_path / "pkg", {"a": "from .. import outside\n"})
    with pytest.raises(ImportCheckError, match="above the package"):
        import_graph(read_modules(package))
