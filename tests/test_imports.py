import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "figard"


# IMPORT GRAPH

def module_files(package):
    """Dotted name of every module of a package, with its source file."""
    files = {}
    for path in sorted(Path(package).rglob("*.py")):
        parts = path.relative_to(Path(package).parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        files[".".join(parts)] = path
    return files


def _targets(node, name, is_package, known):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    if node.level:
        base = name.split(".") if is_package else name.split(".")[:-1]
        base = base[:len(base) - node.level + 1]
        stem = ".".join(base + ([node.module] if node.module else []))
    else:
        stem = node.module

    # "from figard import cells" imports a module, "from figard.tables import Table" a name of one
    return [f"{stem}.{alias.name}" if f"{stem}.{alias.name}" in known else stem for alias in node.names]


def import_graph(package):
    """Module -> the modules of the same package that it imports, at module level or inside a function."""
    files = module_files(package)
    graph = {}
    for name, path in files.items():
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            for target in _targets(node, name, path.name == "__init__.py", files):
                while target and target not in files:
                    target = target.rpartition(".")[0]
                if target and target != name:
                    found.add(target)
        graph[name] = found
    return graph


def find_cycle(graph):
    """One cycle as the list of its modules, the first repeated at the end; None where there is none."""
    state = {}  # 1 while on the path being walked, 2 once every module it reaches is done
    path = []

    def walk(node):
        state[node] = 1
        path.append(node)
        for following in sorted(graph.get(node, ())):
            if state.get(following) == 1:
                return path[path.index(following):] + [following]
            if following not in state:
                found = walk(following)
                if found:
                    return found
        path.pop()
        state[node] = 2
        return None

    for node in sorted(graph):
        if node not in state:
            found = walk(node)
            if found:
                return found
    return None


# MADE-UP GRAPHS

def test_a_cycle_is_found():
    graph = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}
    assert find_cycle(graph) == ["a", "b", "c", "a"]


def test_a_diamond_is_no_cycle():
    assert find_cycle({"a": {"b", "c"}, "b": {"c"}, "c": set(), "d": {"a", "c"}}) is None


def test_function_level_and_relative_imports_count(tmp_path):
    package = tmp_path / "toy"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "a.py").write_text("from toy import b\n")
    (package / "b.py").write_text("def late():\n    from . import a\n    return a\n")
    (package / "c.py").write_text("import math\nfrom toy.a import name\n")
    graph = import_graph(package)
    assert graph == {"toy": set(), "toy.a": {"toy.b"}, "toy.b": {"toy.a"}, "toy.c": {"toy.a"}}
    assert find_cycle(graph) == ["toy.a", "toy.b", "toy.a"]


def test_a_source_that_does_not_parse_fails(tmp_path):
    package = tmp_path / "toy"
    package.mkdir()
    (package / "__init__.py").write_text("")
    (package / "a.py").write_text("from toy import (b\n")
    with pytest.raises(SyntaxError):
        import_graph(package)


# THE PACKAGE

def test_the_package_has_no_import_cycle():
    graph = import_graph(PACKAGE)
    assert len(graph) > 20
    assert {"figard.derate", "figard.fit", "figard.written"} <= graph["figard.verify"]
    assert "figard.verify" in graph["figard.gridstudy"]
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle: " + " -> ".join(cycle)
