"""Output swing of a reduced-swing cell in four-phase operation, on its extracted netlist.

    python -m herecov.sim.swing dcdb_xor2

Each input pair is driven as the trapezoid of the phase before the cell's, so an input is valid
through the cell's evaluate quarter and recovers to null in its hold quarter. The swing is the
highest low rail and the lowest high rail over the judged part of every hold quarter after the
settling cycles. The report goes to doc/CELL_swing.rst.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herecov.sim import runs

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "swing"

CORNERS = {
    "tt": {"library": "mos_tt", "vdd": 1.2, "temperature": 25},
    "ss": {"library": "mos_ss", "vdd": 1.08, "temperature": 125},
}
VDC = 0.25
FREQUENCY = 100e6
SETTLING_CYCLES = 2

# Judge the second half of each hold quarter, as the sizing study does.
JUDGED_FROM = 0.5

# A good run takes about 20,000 time steps. End a run that goes astray at twenty times that.
STEP_LIMIT = 400_000

# Ports of the extracted netlist, in the schematic's order.
PORTS = {
    "dcdb_xor2": ["A", "A_b", "B", "B_b", "Y", "Y_b", "PCK", "VSS", "VDC"],
}

# Every input vector comes once right after two cycles of the opposite output.
SEQUENCES = {
    "dcdb_xor2": [(0, 0), (1, 1), (1, 0), (0, 1), (1, 1), (0, 0), (0, 1), (1, 0), (0, 0)],
}
FUNCTIONS = {
    "dcdb_xor2": lambda a, b: a ^ b,
}
INPUTS = {"dcdb_xor2": ["A", "B"]}


@dataclass(frozen=True)
class Swing:
    corner: str
    peak: float
    highest_low: float
    lowest_high: float
    holds: int


def trapezoid(bits, vdd, period, delay):
    """PWL points of a rail that follows the power clock in the cycles where bits is 1."""
    quarter = period / 4
    points = [(0.0, 0.0)] if delay + quarter > 0 else []
    for cycle, bit in enumerate(bits):
        start = delay + cycle * period
        level = vdd if bit else 0.0
        for offset, value in ((quarter, 0.0), (2 * quarter, level), (3 * quarter, level), (4 * quarter, 0.0)):
            points.append((start + offset, value))
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def deck(cell, netlist, corner):
    settings = CORNERS[corner]
    vdd = settings["vdd"]
    period = 1 / FREQUENCY
    quarter = period / 4
    sequence = SEQUENCES[cell]
    stop = len(sequence) * period + period
    lines = [
        f"* {cell} swing at {corner}, {FREQUENCY / 1e6:.0f} MHz, VDC {VDC} V",
        f".lib cornerMOSlv.lib {settings['library']}",
        f".temp {settings['temperature']}",
        f".include {netlist}",
        "Xcell " + " ".join(port.lower() for port in PORTS[cell]) + f" {cell}",
        # The cell's PCK rises in the second quarter, the inputs' phase one quarter earlier.
        f"Vpck pck 0 pwl({trapezoid([1] * (len(sequence) + 1), vdd, period, 0.0)})",
        "Vvss vss 0 0",
        f"Vvdc vdc 0 {VDC}",
    ]
    for index, name in enumerate(INPUTS[cell]):
        bits = [vector[index] for vector in sequence]
        lines.append(f"V{name.lower()} {name.lower()} 0 pwl({trapezoid(bits, vdd, period, -quarter)})")
        lines.append(f"V{name.lower()}_b {name.lower()}_b 0 pwl({trapezoid([1 - bit for bit in bits], vdd, period, -quarter)})")
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"stop after {STEP_LIMIT}",
        f"tran {period / 2000:.6g} {stop:.6g}",
        "wrdata swing.txt v(pck) v(y) v(y_b)",
    ]

    # ngspice's own extremes in every judged window, for the cross-check
    for cycle in range(SETTLING_CYCLES, len(sequence)):
        start, stop_judged = judged_window(cycle, period)
        for node, name in (("v(y)", "y"), ("v(y_b)", "y_b")):
            for kind in ("max", "min"):
                lines.append(f"meas tran {name}_{kind}_{cycle} {kind} {node} from={start:.6g} to={stop_judged:.6g}")
    lines += [
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop, period


def judged_window(cycle, period):
    quarter = period / 4
    return cycle * period + 2 * quarter + JUDGED_FROM * quarter, cycle * period + 3 * quarter


def measure(cell, data, peak, period, corner):
    """Swing over the judged part of every hold quarter after settling."""
    time = data["time"]
    function = FUNCTIONS[cell]
    highest_low, lowest_high, holds = -np.inf, np.inf, 0
    for cycle, vector in enumerate(SEQUENCES[cell]):
        if cycle < SETTLING_CYCLES:
            continue
        start, stop = judged_window(cycle, period)
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise runs.RunError(BUILD, f"hold quarter of cycle {cycle} has fewer than two time points")
        high, low = ("v(y)", "v(y_b)") if function(*vector) else ("v(y_b)", "v(y)")
        lowest_high = min(lowest_high, float(data[high][inside].min()))
        highest_low = max(highest_low, float(data[low][inside].max()))
        holds += 1
    if holds == 0:
        raise runs.RunError(BUILD, "no hold quarter was judged")
    return Swing(corner, peak, highest_low, lowest_high, holds)


# ngspice and numpy take the same time points, so their extremes agree to well under a millivolt.
AGREEMENT_V = 0.002
MEASURE = re.compile(r"^(y|y_b)_(max|min)_(\d+)\s*=\s*(\S+)")


def spice_extremes(log):
    """Each judged window's extremes as ngspice measured them, by (rail, kind, cycle)."""
    log = Path(log)
    if not log.is_file():
        raise runs.RunError(log.parent, f"no log {log.name}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = MEASURE.match(line.strip())
        if match:
            rail, kind, cycle, value = match.groups()
            try:
                found[rail, kind, int(cycle)] = float(value)
            except ValueError:
                raise runs.RunError(log.parent, f"measure {rail}_{kind}_{cycle} does not parse: {value}") from None
    return found


def cross_check(data, extremes, period, cycles, folder):
    """Compare numpy's extremes of every judged window with ngspice's."""
    time = data["time"]
    for cycle in range(SETTLING_CYCLES, cycles):
        start, stop = judged_window(cycle, period)
        inside = (time >= start) & (time <= stop)
        for rail, node in (("y", "v(y)"), ("y_b", "v(y_b)")):
            ours = {"max": float(data[node][inside].max()), "min": float(data[node][inside].min())}
            for kind, value in ours.items():
                theirs = extremes.get((rail, kind, cycle))
                if theirs is None:
                    raise runs.RunError(folder, f"ngspice gave no {rail}_{kind}_{cycle}")
                if abs(theirs - value) > AGREEMENT_V:
                    raise runs.RunError(folder, f"{rail}_{kind}_{cycle}: numpy {value:.4f} V, ngspice {theirs:.4f} V")


def simulate(cell, netlist, corner):
    text, stop, period = deck(cell, netlist, corner)
    folder = runs.run(text, BUILD / f"{cell}_{corner}")
    cycles = int(round(stop / period))
    data = runs.read_wrdata(folder / "swing.txt", ["v(pck)", "v(y)", "v(y_b)"], stop=stop, period=period, cycles=cycles)
    cross_check(data, spice_extremes(folder / runs.LOG_NAME), period, len(SEQUENCES[cell]), folder)
    return measure(cell, data, CORNERS[corner]["vdd"], period, corner)


# report

HEADER = ".. Written by herecov/sim/swing.py; rerun it instead of editing.\n"
ROW = re.compile(r"^(tt|ss)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def report(cell, swings, command):
    rows = [f"{s.corner:<6}  {s.peak:<8.3f}  {s.highest_low:<13.3f}  {s.lowest_high:<12.3f}  {s.holds}" for s in swings]
    rule = "======  ========  =============  ============  =====\n"
    return (
        HEADER
        + "\n"
        + f"{cell} output swing\n" + "=" * len(f"{cell} output swing") + "\n\n"
        + f"We drove {cell}'s extracted netlist from ``signoff extract`` in four-phase operation at "
        + f"{FREQUENCY / 1e6:.0f} MHz with VDC at {VDC} V. Its PCK and its input pairs are ideal trapezoids, "
        + "each input on the phase before the cell's, and every input vector comes once right after two "
        + "cycles of the opposite output. The run has this one order of the data and no load on Y and "
        + "Y_b. We judge the second half of each hold quarter after "
        + f"{SETTLING_CYCLES} settling cycles. The highest 0 is the highest level of the rail that should "
        + "be low, and the lowest 1 the lowest level of the rail that should be high. ngspice also "
        + "measures both rails' extremes in every judged window, and the run fails unless they agree "
        + f"with ours within {AGREEMENT_V * 1000:.0f} mV.\n\n"
        + f"The run was ``{command}``, with its folders in ``build/swing``.\n\n"
        + rule
        + "corner  PCK (V)   highest 0 (V)  lowest 1 (V)  holds\n"
        + rule
        + "\n".join(rows) + "\n"
        + rule
    )


def read_report(path):
    """Swing per corner from a report; every corner must be there exactly once."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no swing report {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith(tuple(CORNERS)):
            continue
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{path.name} line {number} does not parse: {line!r}")
        corner, *numbers = match.groups()
        try:
            peak, highest_low, lowest_high = (float(value) for value in numbers[:3])
            holds = int(numbers[3])
        except ValueError:
            raise ValueError(f"{path.name} line {number} has a garbled number: {line!r}") from None
        if corner in found:
            raise ValueError(f"{path.name} gives corner {corner} twice")
        found[corner] = Swing(corner, peak, highest_low, lowest_high, holds)
    missing = set(CORNERS) - set(found)
    if missing:
        raise ValueError(f"{path.name} has no row for {', '.join(sorted(missing))}")
    return found


# Compare levels to a tenth of a microvolt, so that a sum of decimals that ties is not lost to rounding.
ROUNDING_V = 1e-7


def covers(levels, swing, vdd, vdc, margin=0.0):
    """True when stated levels [highest 0, lowest 1] hold the measured swing with at least margin volts to spare."""
    if margin < 0:
        raise ValueError(f"margin {margin} V is negative")
    highest_zero, lowest_one = (evaluate(text, vdd, vdc) for text in levels)
    return (swing.highest_low + margin <= highest_zero + ROUNDING_V
            and swing.lowest_high - margin >= lowest_one - ROUNDING_V)


def evaluate(text, vdd, vdc):
    """A level as signoff takes it: a number, or a sum of vdd, vdc and numbers."""
    if isinstance(text, (int, float)):
        return float(text)
    compact = text.replace(" ", "")
    if not re.fullmatch(r"[+-]?(vdd|vdc|\d+(\.\d+)?)([+-](vdd|vdc|\d+(\.\d+)?))*", compact):
        raise ValueError(f"level {text!r} is not a sum of vdd, vdc and numbers")
    total = 0.0
    for sign, term in re.findall(r"([+-]?)(vdd|vdc|\d+(?:\.\d+)?)", compact):
        value = {"vdd": vdd, "vdc": vdc}.get(term)
        value = float(term) if value is None else value
        total += -value if sign == "-" else value
    return total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.swing")
    parser.add_argument("cell", choices=sorted(SEQUENCES))
    args = parser.parse_args(argv)
    netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
    if not netlist.is_file():
        print(f"no extracted netlist {netlist}; run signoff extract signoff/herecov.toml {args.cell}", file=sys.stderr)
        return 2
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        swings = list(pool.map(lambda corner: simulate(args.cell, netlist, corner), CORNERS))
    text = report(args.cell, swings, f"python -m herecov.sim.swing {args.cell}")
    (ROOT / "doc" / f"{args.cell}_swing.rst").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
