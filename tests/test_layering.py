"""Import layering of the edpal package"""

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "edpal"


class LayerError(Exception):
    pass


def _module_name(root, path):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def _target(root, base, name):
    """base.name when that is a module of the tree, else base"""
    candidate = f"{base}.{name}" if base else name
    relative = Path(*candidate.split("."))
    if (root.parent / relative.with_suffix(".py")).is_file() or (root.parent / relative / "__init__.py").is_file():
        return candidate
    return base


def import_graph(root):
    """Each module of the package with the package modules it imports"""
    root = Path(root)
    if not (root / "__init__.py").is_file():
        raise LayerError(f"{root}: not a package")
    graph = {}
    for path in sorted(root.rglob("*.py")):
        module = _module_name(root, path)
        package = module if path.name == "__init__.py" else module.rpartition(".")[0]
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise LayerError(f"{path}: {error.msg} at line {error.lineno}") from None
        found = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                found.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = package.split(".")
                    if node.level - 1 >= len(parts):
                        raise LayerError(f"{path}:{node.lineno}: relative import beyond the package")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
                found.update(_target(root, base, alias.name) for alias in node.names)
        graph[module] = sorted(name for name in found if name == root.name or name.startswith(root.name + "."))
    return graph


def crossings(graph, source, target):
    """(module, import) pairs where a module under source imports one under target"""
    def under(name, package):
        return name == package or name.startswith(package + ".")
    return [(module, name) for module, names in sorted(graph.items()) if under(module, source)
            for name in names if under(name, target)]


def cycles(graph):
    """Every import circle, each as its modules from the least name round to it again"""
    found = set()

    def visit(path):
        for name in graph.get(path[-1], ()):
            if name == path[0]:
                found.add(tuple(path + [name]))
            elif name not in path and name > path[0]:
                visit(path + [name])

    for module in sorted(graph):
        visit([module])
    return sorted(found)


# the package itself

def test_char_uses_check_nowhere():
    graph = import_graph(PACKAGE)
    print(f"\nlayering: {len(graph)} modules of {PACKAGE.name}", flush=True)
    assert crossings(graph, "edpal.char", "edpal.check") == []


def test_check_uses_char_nowhere():
    assert crossings(import_graph(PACKAGE), "edpal.check", "edpal.char") == []


def test_char_uses_study_nowhere():
    assert crossings(import_graph(PACKAGE), "edpal.char", "edpal.study") == []


def test_study_builds_on_char():
    graph = import_graph(PACKAGE)
    studies = sorted(module for module in graph if module.startswith("edpal.study."))
    used = crossings(graph, "edpal.study", "edpal.char")
    print(f"layering: {len(studies)} study modules, {len(used)} imports of the characteriser", flush=True)
    assert studies == [f"edpal.study.{name}" for name in ("margin", "modelling", "ratio", "receiver", "sizing", "speed")]
    assert ("edpal.study.margin", "edpal.char.spice") in used


def test_char_holds_the_characteriser_alone():
    modules = sorted(path.stem for path in (PACKAGE / "char").glob("*.py") if path.stem != "__init__")
    assert modules == ["chains", "deck", "driver", "finestep", "floor", "liberty", "logic", "measure", "parse",
                       "passbench", "run", "spice", "waveform"]


def test_no_import_circle():
    assert cycles(import_graph(PACKAGE)) == []


# small trees

def _tree(tmp_path, files):
    root = tmp_path / "edpal"
    for name, text in {"__init__.py": "", **files}.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


def test_relative_circle_is_found(tmp_path):
    root = _tree(tmp_path, {"char/__init__.py": "", "char/run.py": "from . import bench\n",
                            "char/bench.py": "from . import parse, run\n", "char/parse.py": ""})
    assert cycles(import_graph(root)) == [("edpal.char.bench", "edpal.char.run", "edpal.char.bench")]


def test_longer_circle_is_found_once(tmp_path):
    root = _tree(tmp_path, {"a.py": "import edpal.b\n", "b.py": "from edpal import c\n", "c.py": "from .a import x\n"})
    assert cycles(import_graph(root)) == [("edpal.a", "edpal.b", "edpal.c", "edpal.a")]


@pytest.mark.parametrize("text", ["from edpal.check import cdl\n", "from ..check.cdl import read\n",
                                  "import edpal.check.cdl\n"])
def test_cross_import_is_found(tmp_path, text):
    root = _tree(tmp_path, {"char/__init__.py": "", "char/deck.py": text,
                            "check/__init__.py": "", "check/cdl.py": ""})
    assert crossings(import_graph(root), "edpal.char", "edpal.check") == [("edpal.char.deck", "edpal.check.cdl")]
    assert crossings(import_graph(root), "edpal.check", "edpal.char") == []


@pytest.mark.parametrize("text", ["from edpal.study import margin\n", "from ..study.margin import Margins\n",
                                  "import edpal.study.margin\n"])
def test_characteriser_reaching_a_study_is_found(tmp_path, text):
    root = _tree(tmp_path, {"char/__init__.py": "", "char/run.py": text,
                            "study/__init__.py": "", "study/margin.py": "from edpal.char import run\n"})
    assert crossings(import_graph(root), "edpal.char", "edpal.study") == [("edpal.char.run", "edpal.study.margin")]
    assert crossings(import_graph(root), "edpal.study", "edpal.char") == [("edpal.study.margin", "edpal.char.run")]


def test_sibling_package_name_is_not_a_crossing(tmp_path):
    root = _tree(tmp_path, {"char/__init__.py": "", "char/deck.py": "from edpal import checklist\n",
                            "checklist.py": "", "check/__init__.py": ""})
    assert crossings(import_graph(root), "edpal.char", "edpal.check") == []


def test_garbled_module_fails(tmp_path):
    root = _tree(tmp_path, {"broken.py": "from . import (\n"})
    with pytest.raises(LayerError, match="broken.py"):
        import_graph(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(LayerError, match="not a package"):
        import_graph(tmp_path / "edpal")


def test_import_above_the_package_fails(tmp_path):
    root = _tree(tmp_path, {"a.py": "from .. import other\n"})
    with pytest.raises(LayerError, match="beyond the package"):
        import_graph(root)
