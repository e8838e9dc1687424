# Shared test helpers

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "npn_array_schematic.py"


def load_generator():
    """Import the schematic generator, which lives outside the package on purpose."""
    spec = importlib.util.spec_from_file_location("npn_array_schematic", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
