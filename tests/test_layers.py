import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# LAYERS, LOWEST FIRST
BASE = ("nudgebody.kit", "nudgebody.schematic", "nudgebody.spice")
LAYOUT = ("nudgebody.layout",)
VIEWS = ("nudgebody.build", "nudgebody.views", "nudgebody.junctions", "nudgebody.block", "nudgebody.feol")
MEASUREMENT = ("nudgebody.characterise", "nudgebody.studies", "nudgebody.sizing", "nudgebody.resize", "nudgebody.timing")

# Layout never simulates, so it stays clear of the ngspice session although that is a base module.
FORBIDDEN = {
    "base": LAYOUT + VIEWS + MEASUREMENT,
    "layout": VIEWS + MEASUREMENT + ("nudgebody.spice",),
    "views": MEASUREMENT,
    "measurement": LAYOUT,
}


def within(name, packages):
    return any(name == package or name.startswith(package + ".") for package in packages)


def layer(module):
    if module == "nudgebody" or within(module, BASE):
        return "base"
    if within(module, LAYOUT) or (module.startswith("cells.") and module.endswith(".layout")):
        return "layout"
    if within(module, VIEWS):
        return "views"
    if within(module, MEASUREMENT):
        return "measurement"
    raise AssertionError(f"{module}: in no layer of the import stack")


def module_name(path):
    parts = list(path.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def violations(source, module, package=False):
    forbidden = FORBIDDEN[layer(module)]
    parts = module.split(".") if package else module.split(".")[:-1]
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            stem = parts[:len(parts) - node.level + 1] if node.level else []
            base = ".".join(stem + ([node.module] if node.module else []))
            names = [base] + [f"{base}.{alias.name}" for alias in node.names]
            # a cell's layout.py is loaded by generator, from wherever it is imported
            if layer(module) == "measurement" and any(alias.name == "generator" for alias in node.names):
                names.append("nudgebody.layout.cells.generator")
        else:
            continue
        found += [(node.lineno, name) for name in names if within(name, forbidden)][:1]
    return found


def sources():
    yield from sorted((ROOT / "nudgebody").rglob("*.py"))
    yield from sorted(ROOT.glob("cells/*/layout.py"))


# PLANTED CASES
@pytest.mark.parametrize("module, source", [
    ("nudgebody.layout.rowcell", "from ..characterise import setup\n"),
    ("nudgebody.layout.glbb", "from nudgebody.spice.session import Session\n"),
    ("nudgebody.layout.wells", "import nudgebody.sizing\n"),
    ("nudgebody.layout.router", "def draw():\n    from ..studies import fo4\n"),
    ("cells.nb_x_1.layout", "from nudgebody.build import write_record\n"),
    ("nudgebody.studies.probe", "from ..layout.drawing import Layout\n"),
    ("nudgebody.studies.probe", "from ..build import generator\n"),
    ("nudgebody.characterise.run", "from .. import layout\n"),
    ("nudgebody.schematic", "from .layout.template import ROW\n"),
])
def test_planted_import_is_caught(module, source):
    assert violations(source, module)


@pytest.mark.parametrize("module, source", [
    ("nudgebody.layout.rowcell", "from ..schematic import read\nfrom .template import ROW\n"),
    ("cells.nb_x_1.layout", "from nudgebody.layout.cells import generator\n"),
    ("nudgebody.studies.probe", "from .. import junctions\nfrom ..characterise import setup\n"),
    ("nudgebody.junctions", "from .layout.drawing import LAYERS\n"),
])
def test_allowed_import_passes(module, source):
    assert violations(source, module) == []


def test_unplaced_module_fails():
    with pytest.raises(AssertionError, match="nudgebody.extra"):
        violations("import os\n", "nudgebody.extra")


# THE TREE
def test_imports_follow_the_stack():
    found = []
    for path in sources():
        for line, name in violations(path.read_text(), module_name(path), path.name == "__init__.py"):
            found.append(f"{path.relative_to(ROOT)}:{line} imports {name}")
    assert not found, "\n".join(found)
