# Shared test helpers

import ast
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "npn_array_schematic.py"


def load_script(path):
    """Import a script by its path, as the schematic generators live outside the package on purpose."""
    path = Path(path)
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def load_generator():
    """Import the npn array's schematic generator."""
    return load_script(GENERATOR)


def imported_packages(path):
    """Return the top-level packages that a Python file imports."""
    imported = set()
    for node in ast.walk(ast.parse(Path(path).read_text())):
        if isinstance(node, ast.Import):
            imported.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            imported.add((node.module or "").split(".")[0])
    return imported


@pytest.fixture(scope="session")
def sample(tmp_path_factory):
    """Draw a sample cell from its parameter file on first use, once per session, and return its GDS path."""
    sys.path.insert(0, str(ROOT / "tests" / "cases"))
    import guard_ring_cases

    folder = tmp_path_factory.mktemp("samples")
    built = {}

    def get(name):
        if name not in built:
            print(f"check: building {name}")
            built[name] = guard_ring_cases.build_sample(name, folder)
        return built[name]

    return get
