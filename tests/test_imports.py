"""No import circle among the steady state, the decks and the runner, imports inside functions included."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "apcorner"
LOWER = ("apcorner.steady", "apcorner.spice", "apcorner.decks")


def modules(root):
    """Every module of the package under root by its dotted name."""
    found = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def imported(name, path, known):
    """The modules of known that the file imports anywhere in its body."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                anchor = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
                base = f"{anchor}.{base}" if base else anchor
            targets = [f"{base}.{alias.name}" for alias in node.names] + [base]
        else:
            continue
        found |= {target for target in targets if target in known and target != name}
    return found


def graph(root):
    known = modules(root)
    return {name: imported(name, path, known) for name, path in known.items()}


def circle(edges, start):
    """A chain of imports from start back to start, or None."""
    stack = [(start, [start])]
    seen = set()
    while stack:
        name, chain = stack.pop()
        for target in sorted(edges.get(name, ())):
            if target == start:
                return chain + [start]
            if target not in seen:
                seen.add(target)
                stack.append((target, chain + [target]))
    return None


# the package

def test_steady_imports_neither_the_runner_nor_the_decks():
    edges = graph(PACKAGE)
    assert not edges["apcorner.steady"] & {"apcorner.spice", "apcorner.decks"}


@pytest.mark.parametrize("name", LOWER)
def test_no_circle_through(name):
    assert circle(graph(PACKAGE), name) is None


# the check itself

def write_package(root, files):
    root.mkdir()
    for name, text in files.items():
        (root / name).write_text(text)
    return root


def test_a_circle_through_an_import_inside_a_function_is_found(tmp_path):
    root = write_package(tmp_path / "pkg", {
        "__init__.py": "",
        "low.py": "def later():\n    from .high import thing\n    return thing\n",
        "high.py": "from . import low\nthing = 1\n",
        "other.py": "import pkg.low\n"})
    edges = graph(root)
    assert edges["pkg.low"] == {"pkg.high"}
    assert edges["pkg.other"] == {"pkg.low"}
    assert circle(edges, "pkg.low") == ["pkg.low", "pkg.high", "pkg.low"]
    assert circle(edges, "pkg.other") is None


def test_a_longer_circle_is_found(tmp_path):
    root = write_package(tmp_path / "pkg", {
        "__init__.py": "", "first.py": "from .second import x\n", "second.py": "from . import third\nx = 1\n",
        "third.py": "from pkg.first import y\n"})
    assert circle(graph(root), "pkg.second") == ["pkg.second", "pkg.third", "pkg.first", "pkg.second"]


def test_a_garbled_module_fails(tmp_path):
    root = write_package(tmp_path / "pkg", {"__init__.py": "", "broken.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(root)
