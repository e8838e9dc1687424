# SG13G2 kit access

import contextlib
import io
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = "ihp-sg13g2"


def kit_root():
    """Return the kit folder under PDK_ROOT, or fail with a clear error."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set; it must point at the folder that holds ihp-sg13g2")
    root = Path(pdk_root) / KIT
    if not root.is_dir():
        raise RuntimeError(f"the kit {KIT} is not under PDK_ROOT ({pdk_root})")
    return root


def klayout_python_paths():
    """Return the kit's KLayout python folder and its pycell4klayout-api source folder."""
    python = kit_root() / "libs.tech" / "klayout" / "python"
    return [python, python / "pycell4klayout-api" / "source" / "python"]


def sg13_dev_library():
    """Register the SG13_dev PCell library in plain Python and return it."""
    import klayout.db as db

    library = db.Library.library_by_name("SG13_dev")
    if library is not None:
        return library
    for path in reversed(klayout_python_paths()):
        if not path.is_dir():
            raise RuntimeError(f"the kit has no folder {path}")
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))

    # Give the kit's preprocessor a temporary folder of its own. It writes each device module under one fixed
    # name in the system's temporary folder and removes it, so two builds at once can lose each other's file.
    private = tempfile.mkdtemp(prefix="sg13_pycells_")
    saved = tempfile.tempdir
    tempfile.tempdir = private
    try:
        # Silence the library's import chatter; it is printed once per device module.
        with contextlib.redirect_stdout(io.StringIO()):
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the kit's sg13g2_pycell_lib did not register the SG13_dev library")
    return library
