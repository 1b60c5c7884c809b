"""Run ngspice decks in their own folders and read back what they wrote.

ngspice exits 0 after an aborted transient and still writes the data it has,
so a run counts as good only when its log is clean and its data reach the
stop time with the number of cycles asked for.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

LOG_NAME = "run.log"
DECK_NAME = "deck.sp"

# Match case-insensitively, one log line at a time.
LOG_FAILURES = [
    (re.compile(r"timestep too small", re.I), "transient aborted, timestep too small"),
    (re.compile(r"\baborted\b", re.I), "transient aborted"),
    (re.compile(r"simulation interrupted", re.I), "transient stopped by its step limit"),
    (re.compile(r"\bmeas(ure)?\b.*\bfailed", re.I), "measure failed"),
    (re.compile(r"^\s*(error|fatal)\b", re.I), "ngspice error"),
]

# Allow for rounding in the printed time column.
TIME_TOLERANCE = 1e-9


class RunError(Exception):
    """A run that must not be used, with the folder that holds it."""

    def __init__(self, folder, reason):
        self.folder = Path(folder)
        self.reason = reason
        super().__init__(f"{self.folder}: {reason}")


def spiceinit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def run(deck_text, folder):
    """Write the deck into a fresh run folder, run ngspice there and check its log."""
    folder = Path(folder)
    if folder.exists():
        if any(folder.iterdir()) and not (folder / DECK_NAME).exists():
            raise RunError(folder, "folder is in use and is not a run folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK_NAME).write_text(deck_text)
    shutil.copyfile(spiceinit_path(), folder / ".spiceinit")

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", "-o", LOG_NAME, DECK_NAME],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )

    check_log(folder / LOG_NAME)
    if result.returncode != 0:
        raise RunError(folder, f"ngspice exited with {result.returncode}")
    return folder


def check_log(path):
    """Raise RunError on the first log line that shows a failed run."""
    path = Path(path)
    if not path.is_file():
        raise RunError(path.parent, f"no log {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, start=1):
        for pattern, reason in LOG_FAILURES:
            if pattern.search(line):
                raise RunError(path.parent, f"{reason} ({path.name} line {number}: {line.strip()})")


def read_wrdata(path, columns, stop, period, cycles):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the names in the header, time
    included. The data must hold every named column, parse completely, reach
    the stop time and span the number of whole periods asked for.
    """
    path = Path(path)
    folder = path.parent
    if not path.is_file():
        raise RunError(folder, f"no data file {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise RunError(folder, f"{path.name} is empty")

    header = lines[0].split()
    if not header or header[0] != "time":
        raise RunError(folder, f"{path.name} has no header starting with 'time'")
    for name in columns:
        if name not in header:
            raise RunError(folder, f"{path.name} has no column {name}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise RunError(folder, f"{path.name} line {number} has {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(folder, f"{path.name} line {number} does not parse: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise RunError(folder, f"{path.name} line {number} is not finite: {line.strip()}")
        rows.append(values)
    if len(rows) < 2:
        raise RunError(folder, f"{path.name} holds fewer than two time points")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise RunError(folder, f"{path.name} time does not increase")
    if time[-1] < stop * (1 - TIME_TOLERANCE):
        raise RunError(folder, f"{path.name} ends at {time[-1]:.6g} s, short of the stop time {stop:.6g} s")
    whole = math.floor((time[-1] - time[0]) / period * (1 + TIME_TOLERANCE))
    if whole != cycles:
        raise RunError(folder, f"{path.name} spans {whole} whole cycles, expected {cycles}")

    return {name: table[:, index] for index, name in enumerate(header)}
