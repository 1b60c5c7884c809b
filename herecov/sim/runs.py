"""Run ngspice decks in their own folders and read back what they wrote.

ngspice exits 0 after an aborted transient and still writes the data it has,
so a run counts as good only when its log is clean and its data reach the
stop time with the number of cycles asked for. A transient must be bounded
by a step count, so that a run that goes astray ends instead of holding CI.
"""

import argparse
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

STEP_LIMIT = re.compile(r"stop\s+after\s+([1-9]\d*)", re.I)


class RunError(Exception):
    """A run that must not be used, with the folder that holds it."""

    def __init__(self, folder, reason):
        self.folder = Path(folder)
        self.reason = reason
        super().__init__(f"{self.folder}: {reason}")


# A frequency on the command line is in MHz. Refuse anything outside this span, which catches
# a figure given in Hz or GHz by mistake.
LEAST_MEGAHERTZ = 1
GREATEST_MEGAHERTZ = 10000


def megahertz(text):
    """A command-line frequency in MHz, as Hz."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a frequency in MHz") from None
    if not LEAST_MEGAHERTZ <= value <= GREATEST_MEGAHERTZ:
        raise argparse.ArgumentTypeError(f"{text} MHz is outside {LEAST_MEGAHERTZ} to {GREATEST_MEGAHERTZ} MHz; "
                                         "frequencies are given in MHz")
    return value * 1e6


def control_head(step_limit):
    """The opening of a .control block: one thread, named columns at full precision, a step limit."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=15",
            f"stop after {step_limit}"]


def spiceinit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def check_step_limit(deck_text, folder):
    """Raise RunError unless every transient of the deck is bounded by a step count.

    The bound is a ``stop after N`` line in .control before the first ``tran``,
    or before the first ``run`` when the deck has a .tran card. ngspice keeps
    that breakpoint for every later transient of the run. A deck without any
    transient needs no bound. Returns N, or None for such a deck.
    """
    control = []
    has_control = False
    tran_card = False
    inside = False
    for line in deck_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".control":
            inside = has_control = True
        elif first == ".endc":
            inside = False
        elif inside:
            control.append(line.strip())
        elif first == ".tran":
            tran_card = True

    # In batch mode a .tran card without a .control block runs by itself.
    if tran_card and not has_control:
        raise RunError(folder, "deck has a .tran card and no .control block for its step limit")

    limit = None
    for line in control:
        command = line.split()[0].lower()
        match = STEP_LIMIT.fullmatch(line)
        if match:
            limit = int(match.group(1)) if limit is None else min(limit, int(match.group(1)))

        # delete drops every breakpoint, the step limit among them.
        if command == "delete":
            limit = None

        if command == "tran" or (command == "run" and tran_card):
            if limit is None:
                raise RunError(folder, f"deck has no 'stop after N' step limit in .control before '{line}'")
            return limit
    return None


def run(deck_text, folder):
    """Write the deck into a fresh run folder, run ngspice there and check its log."""
    folder = Path(folder)
    check_step_limit(deck_text, folder)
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
