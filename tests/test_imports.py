"""Imports in rimtile/ run one way: no module reaches itself through others, and the layers of
the library (primitives, then block descriptions and cells, then the design loader, then the
tools) only import downwards. Imports inside functions count as much as those at the top."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Every module's layer, lowest first; a module imports only from its own layer or lower ones.
# A new module must be given a layer here.
LAYERS = [
    ["rimtile.tech"],
    ["rimtile.magic"],
    ["rimtile.primitives"],
    ["rimtile.circuit"],
    ["rimtile.description"],
    ["rimtile.blocks"],
    ["rimtile.design"],
    ["rimtile.build", "rimtile.variant", "rimtile.cace", "rimtile.datasheet", "rimtile.weights", "rimtile.inl",
     "rimtile.dwa", "rimtile.dsm", "rimtile.views", "rimtile.xschem", "rimtile.check_layout", "rimtile.stimulus",
     "rimtile.tones", "rimtile.revision"],
    ["rimtile", "rimtile.cli", "rimtile.__main__"],
]


def layer_of(module: str) -> int | None:
    best = None
    for rank, prefixes in enumerate(LAYERS):
        for prefix in prefixes:
            if module == prefix or module.startswith(prefix + ".") and prefix != "rimtile":
                if best is None or len(prefix) > best[1]:
                    best = (rank, len(prefix))
    return best[0] if best else None


def modules(package: Path) -> dict[str, Path]:
    found = {}
    for path in package.rglob("*.py"):
        parts = path.relative_to(package.parent).with_suffix("").parts
        found[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return found


def graph(package: Path) -> dict[str, set[str]]:
    """Module -> the package's modules it imports, anywhere in its text."""
    known = modules(package)
    edges = {}
    for name, path in known.items():
        here = name if path.name == "__init__.py" else name.rpartition(".")[0]
        deps = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom):
                base = here.split(".")[:len(here.split(".")) - node.level + 1] if node.level else []
                module = ".".join(base + ([node.module] if node.module else []))
                for alias in node.names:
                    full = f"{module}.{alias.name}"
                    deps.add(full if full in known else module)
            elif isinstance(node, ast.Import):
                deps.update(alias.name for alias in node.names)
            elif (isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None))
                  == "import_module" and node.args and isinstance(node.args[0], ast.Constant)):
                deps.add(str(node.args[0].value))
        edges[name] = {d for d in deps if d in known and d != name}
    return edges


def circles(edges: dict[str, set[str]]) -> list[list[str]]:
    """Every group of modules that reach each other (Tarjan's strongly connected components)."""
    index, low, stack, found = {}, {}, [], []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        for w in sorted(edges.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            group = []
            while True:
                w = stack.pop()
                group.append(w)
                if w == v:
                    break
            if len(group) > 1:
                found.append(sorted(group))

    for v in sorted(edges):
        if v not in index:
            visit(v)
    return found


def test_no_import_circle_in_rimtile():
    assert circles(graph(ROOT / "rimtile")) == []


def upward(edges: dict[str, set[str]]) -> list[tuple[str, str]]:
    """(module, what it imports) wherever the import reaches a higher layer, or a module has none."""
    found = [(m, "no layer") for m in sorted(edges) if layer_of(m) is None]
    return found + sorted((m, d) for m, deps in edges.items() for d in deps
                          if None not in (layer_of(m), layer_of(d)) and layer_of(d) > layer_of(m))


def test_a_lower_layer_imports_no_upper_one():
    assert upward(graph(ROOT / "rimtile")) == []


def test_an_upward_import_anywhere_in_a_module_is_found():
    edges = {"rimtile.blocks.sc2to1": {"rimtile.check_layout"}, "rimtile.primitives.unit_cap": {"rimtile.weights"},
             "rimtile.check_layout": set(), "rimtile.weights": set(), "rimtile.cace": {"rimtile.design"},
             "rimtile.design": set(), "rimtile.fresh": set()}
    assert upward(edges) == [("rimtile.fresh", "no layer"), ("rimtile.blocks.sc2to1", "rimtile.check_layout"),
                             ("rimtile.primitives.unit_cap", "rimtile.weights")]


def test_import_module_with_a_name_counts(tmp_path):
    package = _package(tmp_path, {"a.py": "import importlib\ndef f():\n    return importlib.import_module('pkg.b')\n",
                                  "b.py": "from . import a\n"})
    assert circles(graph(package)) == [["pkg.a", "pkg.b"]]


def _package(tmp_path, files: dict[str, str]) -> Path:
    package = tmp_path / "pkg"
    for name, text in {"__init__.py": "", **files}.items():
        (package / name).parent.mkdir(parents=True, exist_ok=True)
        (package / name).write_text(text)
    return package


def test_a_circle_through_a_function_level_import_is_found(tmp_path):
    package = _package(tmp_path, {"a.py": "from . import b\n", "b.py": "def f():\n    from .sub import c\n",
                                  "sub/__init__.py": "", "sub/c.py": "from ..a import x\n"})
    assert circles(graph(package)) == [["pkg.a", "pkg.b", "pkg.sub.c"]]


def test_two_circles_are_found_apart_and_a_tree_has_none(tmp_path):
    package = _package(tmp_path, {"a.py": "import pkg.b\n", "b.py": "from pkg import a\n",
                                  "c.py": "from .d import y\n", "d.py": "from .c import z\n", "e.py": "from . import a\n"})
    assert circles(graph(package)) == [["pkg.a", "pkg.b"], ["pkg.c", "pkg.d"]]
    tree = _package(tmp_path / "t", {"a.py": "from . import b\n", "b.py": "import os\n"})
    assert circles(graph(tree)) == []


def test_a_garbled_module_fails(tmp_path):
    package = _package(tmp_path, {"a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)
