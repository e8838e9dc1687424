# Shared test helpers

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "cells" / "npn_array_schematic.py"


def load_generator():
    """Import the schematic generator, which lives outside the package on purpose."""
    spec = importlib.util.spec_from_file_location("npn_array_schematic", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
