import ast
import subprocess
import sys
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "ixcor"
MODULES = sorted(path.stem for path in PACKAGE.glob("*.py") if path.stem != "__init__")


def imported(source, name="ixcor.x"):
    """Modules of ixcor that a module's source imports, at its top level and inside functions alike."""
    package = name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name.startswith("ixcor."))
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.rsplit(".", node.level - 1)[0] if node.level > 1 else package
                module = f"{base}.{node.module}" if node.module else base
            else:
                module = node.module or ""
            if module == "ixcor":
                found.update(f"ixcor.{alias.name}" for alias in node.names)
            elif module.startswith("ixcor."):
                found.add(module)
    return {".".join(module.split(".")[:2]) for module in found}


def graph(sources):
    return {name: imported(text, f"ixcor.{name}") - {f"ixcor.{name}"} for name, text in sources.items()}


def cycle_in(edges):
    """One import cycle of the graph as a list of modules, the first repeated at the end, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for target in sorted(edges.get(node, ())):
            short = target.removeprefix("ixcor.")
            if state.get(short) == "open":
                return path[path.index(short):] + [short]
            if short in edges and short not in state:
                found = visit(short, path + [short])
                if found:
                    return found
        state[node] = "done"
        return None

    for start in sorted(edges):
        if start not in state:
            found = visit(start, [start])
            if found:
                return found
    return None


def package_sources():
    return {name: (PACKAGE / f"{name}.py").read_text() for name in MODULES}


# the reader itself

@pytest.mark.parametrize("line", [
    "from .cli import CORNERS",
    "from . import cli",
    "from ixcor.cli import main",
    "from ixcor import cli",
    "import ixcor.cli",
    "def run():\n    from .cli import corner_plan\n",
    "class Plan:\n    def read(self):\n        from . import cli\n",
])
def test_every_form_of_import_is_read(line):
    assert "ixcor.cli" in imported(line)


def test_an_import_of_another_package_is_not_ixcor():
    assert imported("import argparse\nfrom liberty.parser import parse_liberty\nfrom .header import X\n") \
        == {"ixcor.header"}


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"ixcor.b"}, "b": {"ixcor.a"}}, ["a", "b", "a"]),
    ({"a": {"ixcor.b"}, "b": {"ixcor.c"}, "c": {"ixcor.a"}}, ["a", "b", "c", "a"]),
    ({"c": {"ixcor.b"}, "b": {"ixcor.a"}, "a": {"ixcor.c"}}, ["a", "c", "b", "a"]),
    ({"a": {"ixcor.b", "ixcor.c"}, "b": {"ixcor.c"}, "c": set()}, None),
    ({"a": {"ixcor.a"}}, ["a", "a"]),
])
def test_a_cycle_of_any_length_is_found(edges, expected):
    assert cycle_in(edges) == expected


# the package

def test_no_module_but_the_command_line_imports_it():
    sources = package_sources()
    assert "cli" in sources
    upward = sorted(name for name, text in sources.items()
                    if name != "cli" and "ixcor.cli" in imported(text, f"ixcor.{name}"))
    assert upward == []


def test_no_modules_import_each_other():
    edges = graph(package_sources())
    assert len(edges) == len(MODULES) > 20
    assert cycle_in(edges) is None


@pytest.mark.parametrize("name", MODULES)
def test_each_module_imports_alone_in_a_fresh_interpreter(name):
    done = subprocess.run([sys.executable, "-c", f"import ixcor.{name}"], cwd=PACKAGE.parent,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
