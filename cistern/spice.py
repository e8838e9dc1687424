# ngspice runs

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from cistern.kit import KIT, kit_root

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE | re.MULTILINE)


class SpiceError(RuntimeError):
    pass


def kit_spiceinit():
    """Return the kit's ngspice .spiceinit, or fail when it is missing."""
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"the kit's ngspice .spiceinit is missing: {path}")
    return path


def run_deck(deck, folder, name="deck.sp", kit=True):
    """Run one ngspice deck in batch mode in its own folder and return the log.

    With kit=True the kit's .spiceinit is copied beside the deck, so that
    .lib lines find the SG13G2 models. Every run uses one thread.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # one thread per run
    init = kit_spiceinit().read_text() if kit else ""
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / name).write_text(deck)

    environment = {**os.environ, "PDK": KIT, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(
        ["ngspice", "-b", name],
        cwd=folder,
        env=environment,
        capture_output=True,
        text=True,
    )
    log = result.stdout + result.stderr
    (folder / (Path(name).stem + ".log")).write_text(log)

    # refuse a failed or noisy run
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited {result.returncode} on {folder / name}:\n{log[-2000:]}")
    errors = ERROR_LINE.findall(log)
    if errors:
        lines = [line for line in log.splitlines() if ERROR_LINE.match(line)]
        raise SpiceError(f"ngspice reported errors on {folder / name}:\n" + "\n".join(lines[:20]))
    return log


def read_table(path, names):
    """Read a wrdata file written with wr_vecnames and wr_singlescale.

    Return {name: numpy array} for the scale and each requested vector.
    A missing file, a missing column or a value that is not a finite number fails.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no table {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceError(f"the table {path} has no data rows")
    header, rows = lines[0], lines[1:]

    # parse every row
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise SpiceError(f"the table {path} holds a value that is not a number: {error}") from None
    if len(data) != len(rows):
        raise SpiceError(f"the table {path} has rows of the wrong width")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"the table {path} holds a value that is not finite")

    # pick the columns
    columns = {}
    for name in names:
        if name not in header:
            raise SpiceError(f"the table {path} has no column {name}; it has {', '.join(header)}")
        columns[name] = data[:, header.index(name)]
    return columns
