import ast
from pathlib import Path

import pytest

import rastel

PACKAGE = Path(rastel.__file__).parent

# floors from the bottom up; a module imports only modules of lower floors, and the modules of the
# primitives package import each other
FLOORS = [
    {"errors"},
    {"tech"},
    {"parameters", "layout", "schematic"},
    {"mos"},
    {"primitives"},
    {"views"},
    {"blocks"},
    {"catalogue", "cellfile"},
    {"cli"},
    {"__init__", "__main__"},
]


def floor_of(module):
    top = module.split(".")[0]
    for index, floor in enumerate(FLOORS):
        if top in floor:
            return index
    raise AssertionError(f"module {module} is on no floor")


def imported(path, root=PACKAGE):
    """Every module of the package that a file imports, at the top or inside a function."""
    parts = path.relative_to(root).with_suffix("").parts
    package = list(parts[:-1])
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = package[:len(package) - (node.level - 1)]
            if node.module:
                found.add(".".join(base + node.module.split(".")))
            else:
                found.update(".".join(base + [alias.name]) for alias in node.names)
    return found


def upward(root=PACKAGE):
    """Each import of a module that is not below its importer, as (importer, imported)."""
    found = []
    for path in sorted(root.rglob("*.py")):
        own = ".".join(path.relative_to(root).with_suffix("").parts)
        for target in sorted(imported(path, root)):
            if target.split(".")[0] == own.split(".")[0]:
                continue
            if floor_of(target) >= floor_of(own):
                found.append((own, target))
    return found


def test_no_module_imports_one_above_it():
    assert upward() == []


def test_an_import_upwards_is_found(tmp_path):
    (tmp_path / "tech.py").write_text("from .parameters import number\n")
    (tmp_path / "parameters.py").write_text("from . import tech\n")
    assert upward(tmp_path) == [("tech", "parameters")]


def test_an_import_from_inside_a_function_is_found(tmp_path):
    (tmp_path / "parameters.py").write_text("def row():\n    from .mos import END_COLUMN\n")
    (tmp_path / "mos.py").write_text("from .parameters import count\n")
    assert upward(tmp_path) == [("parameters", "mos")]


def test_a_module_on_no_floor_fails(tmp_path):
    (tmp_path / "kitchen.py").write_text("from . import tech\n")
    with pytest.raises(AssertionError, match="kitchen"):
        upward(tmp_path)


def test_the_package_exports_every_primitive():
    for name in ("CurrentMirror", "DeviceArray", "DiffPair", "GuardRing", "GuardedDevice", "LatchPair",
                 "RowGroup"):
        assert name in rastel.__all__
        assert getattr(rastel, name).__name__ == name
