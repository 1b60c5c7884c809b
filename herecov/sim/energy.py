"""Energy per cycle of each logic cell in the four-phase pipeline bench, on its extracted netlist.

The cell under test is the only stage on PCK2 and gets a VDC source of its own, so both sources
carry its energy alone. ngspice integrates the power of each source over every cycle of the data
pattern after the settling cycles, and writes the raw vectors for herecov.sim.recompute.
"""

import argparse
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field, replace
from pathlib import Path

import numpy as np

from herecov.sim import pipeline, runs
from herecov.sim.sizing import rst_table

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "energy"

FREQUENCIES = [100e6, 500e6, 1e9]
VDCS = [0.1, 0.2, 0.25, 0.3]
CORNERS = ["tt", "ss"]

# VDC is not connected in a PFAL cell, so PFAL cells run at the library's VDC only. pfal_xor2 also
# runs at the grid's lowest VDC, the farthest from the library's, for the coupling check to compare
# its figures at both.
COUPLING_CELL = "pfal_xor2"
COUPLING_VDC = 0.1
COUPLING_LIMIT = 1e-4

# Run the energy points at a quarter of the pipeline bench's time step. At the full step, halving
# it moved pfal_buf's net energy by 0.68%, since that is only 6% of what PCK delivers.
STEP_FRACTION = 0.25

DUT = "dut"
DUT_PHASE = 2
RAW_NAME = "energy.raw"

# the raw vectors that the recomputation reads
VECTORS = [f"v(pck{DUT_PHASE})", f"i(vpck{DUT_PHASE})", f"v(vdc_{DUT})", f"i(vvdc_{DUT})"]

# integrals of the positive and negative part of PCK's power, of all of it, and of VDC's power
INTEGRALS = ("pos", "neg", "net", "vdc")

MEASURE = re.compile(r"^\s*e_(pos|neg|net|vdc)_(\d+)\s*=\s*(\S+)", re.M)


@dataclass
class Energy:
    """Energy of one grid point, in joules per cycle, or the reason it has none."""

    point: pipeline.Point
    cycles: list = field(default_factory=list)
    delivered: float | None = None
    recovered: float | None = None
    net: float | None = None
    vdc: float | None = None
    holds: int = 0
    misses: list = field(default_factory=list)
    error: str | None = None
    folder: Path | None = None

    @property
    def measured(self):
        return self.error is None and not self.misses


def pattern_cycles(cell):
    """The cycles of the data pattern, after the settling cycles."""
    vectors = pipeline.settle(pipeline.sequence(cell))
    return list(range(pipeline.SETTLING_CYCLES, len(vectors)))


def window(cycle, period):
    """Start and end of one whole cycle of the PCK under test, from the start of its wait quarter."""
    start = cycle * period + DUT_PHASE * period / 4
    return start, start + period


def control_lines(cycles, period):
    """Power of each source under test, its running integral read at every cycle's edges, and the raw vectors.

    The running integral is the trapezoid rule on ngspice's own time points. We read it at the
    edges and subtract, because meas's own integ strays from the trapezoid rule by about 1e-4 of
    each part, which grows tenfold in the net energy of a cell that recovers 90%.
    """
    lines = [
        f"let p_pck = -v(pck{DUT_PHASE}) * i(vpck{DUT_PHASE})",
        "let p_pos = p_pck * (p_pck gt 0)",
        "let p_neg = p_pck * (p_pck lt 0)",
        f"let p_vdc = -v(vdc_{DUT}) * i(vvdc_{DUT})",
    ]
    names = {"pos": "p_pos", "neg": "p_neg", "net": "p_pck", "vdc": "p_vdc"}
    for name, vector in names.items():
        lines.append(f"let running_{name} = integ({vector})")
    edges = [window(cycle, period)[0] for cycle in cycles] + [window(cycles[-1], period)[1]]
    for index, edge in enumerate(edges):
        for name in names:
            lines.append(f"meas tran edge_{name}_{index} find running_{name} at={edge:.12g}")
    printed = []
    for index, cycle in enumerate(cycles):
        for name in names:
            lines.append(f"let e_{name}_{cycle} = edge_{name}_{index + 1} - edge_{name}_{index}")
            printed.append(f"e_{name}_{cycle}")
    lines += [f"print {' '.join(printed)}", "set filetype=binary", f"write {RAW_NAME} {' '.join(VECTORS)}"]
    return lines


def read_measures(log, cycles):
    """Each cycle's four integrals from the run's log, as figures of the report."""
    path = Path(log)
    if not path.is_file():
        raise runs.RunError(path.parent, f"no log {path.name}")
    found = {}
    for name, cycle, value in MEASURE.findall(path.read_text(errors="replace")):
        try:
            number = float(value)
        except ValueError:
            raise runs.RunError(path.parent, f"e_{name}_{cycle} = {value} does not parse") from None
        key = (int(cycle), name)
        if key in found:
            raise runs.RunError(path.parent, f"e_{name}_{cycle} is printed twice")
        found[key] = number

    figures = []
    for cycle in cycles:
        missing = [name for name in INTEGRALS if (cycle, name) not in found]
        if missing:
            raise runs.RunError(path.parent, f"cycle {cycle} has no {', '.join('e_' + name for name in missing)}")
        figures.append(cycle_figures(cycle, {name: found[(cycle, name)] for name in INTEGRALS}))
    extra = sorted({cycle for cycle, _ in found} - set(cycles))
    if extra:
        raise runs.RunError(path.parent, f"the log holds cycles {extra} that were not asked for")
    return figures


def cycle_figures(cycle, integrals):
    """The report's figures of one cycle. Recovered energy is the negative part, given as a positive number."""
    return {
        "cycle": cycle,
        "delivered": integrals["pos"],
        "recovered": -integrals["neg"],
        "net": integrals["net"],
        "vdc": integrals["vdc"],
    }


def mean(figures, name):
    return sum(cycle[name] for cycle in figures) / len(figures)


def folder_of(point):
    """The run folder of a point. PFAL points carry VDC in their name here, since the coupling check runs one at two values."""
    name = point.name if pipeline.CELLS[point.cell].dcdb else f"{point.name}_vdc{point.vdc:g}"
    return BUILD / name


def measure(point, netlists=None, folder=None):
    """Run one grid point and give its energy, unless the cell loses data there."""
    energy = Energy(point)
    if point.mode != "gate":
        energy.error = "the energy report runs gate points only"
        return energy
    folder = Path(folder) if folder else folder_of(point)
    energy.folder = folder
    period = 1 / point.frequency
    cycles = pattern_cycles(point.cell)
    result = pipeline.simulate(point, netlists, own_vdc=(DUT,), control=control_lines(cycles, period), folder=folder)
    energy.holds, energy.misses, energy.error = result.holds, result.misses, result.error
    if not energy.measured:
        return energy
    try:
        energy.cycles = read_measures(folder / runs.LOG_NAME, cycles)
    except runs.RunError as error:
        energy.error = str(error)
        return energy
    for name in ("delivered", "recovered", "net", "vdc"):
        setattr(energy, name, mean(energy.cycles, name))
    return energy


def vdcs_of(cell):
    """The VDC values at which a cell's energy runs."""
    if pipeline.CELLS[cell].dcdb:
        return VDCS
    if cell == COUPLING_CELL:
        return sorted([COUPLING_VDC, pipeline.swing.VDC])
    return [pipeline.swing.VDC]


# Judge only the cell under test, whose energy a point gives. The pipeline bench's rows judge a
# DCDB gate's drivers too.
def grid():
    return [pipeline.Point(cell, corner, frequency, vdc=vdc, well=True, step_fraction=STEP_FRACTION,
                           wire=pipeline.ENERGY_WIRE_LOAD, drivers=False)
            for cell in pipeline.CELLS for corner in CORNERS for frequency in FREQUENCIES for vdc in vdcs_of(cell)]


def measure_all(points, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(measure, points))


def record(energy):
    """A grid point as JSON, with the folder of its run."""
    return {
        "point": asdict(energy.point),
        "name": energy.folder.name,
        "folder": str(energy.folder.relative_to(ROOT)),
        "cycles": energy.cycles,
        "delivered": energy.delivered,
        "recovered": energy.recovered,
        "net": energy.net,
        "vdc": energy.vdc,
        "holds": energy.holds,
        "misses": energy.misses,
        "error": energy.error,
    }


def summary(energy):
    name = energy.folder.name if energy.folder else folder_of(energy.point).name
    if energy.error:
        return f"{name}: run failed, {energy.error}"
    if energy.misses:
        return f"{name}: loses data in {len(energy.misses)} of {energy.holds} holds, no energy figure"
    return (f"{name}: delivered {energy.delivered * 1e15:.3f} fJ, recovered {energy.recovered * 1e15:.3f} fJ, "
            f"net {energy.net * 1e15:.3f} fJ, VDC {energy.vdc * 1e15:+.4f} fJ")


# coupling of the VDC rail in a PFAL cell

FIGURES = ("delivered", "recovered", "net", "vdc")


class CouplingError(ValueError):
    """A report that the coupling check cannot read."""


@dataclass
class Pair:
    """The coupling cell at one corner and frequency, at the library's VDC and at the coupling VDC."""

    corner: str
    frequency: float
    library: dict | None = None
    other: dict | None = None

    # largest difference of a figure, as a share of the smaller delivered energy, and that figure
    share: float | None = None
    figure: str | None = None
    failure: str | None = None

    @property
    def label(self):
        return f"{COUPLING_CELL} at {self.corner}, {self.frequency / 1e6:g} MHz"

    @property
    def compared(self):
        return self.share is not None


def read_report(path):
    path = Path(path)
    try:
        records = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None
    if not isinstance(records, list) or not records:
        raise CouplingError(f"{path} holds no points")
    return records


def by_point(records):
    """The records keyed by cell, corner, frequency and VDC. A record without its point or figures fails."""
    found = {}
    for record in records:
        try:
            point = record["point"]
            key = (point["cell"], point["corner"], float(point["frequency"]), float(point["vdc"]))
            if not isinstance(record["misses"], list) or not all(name in record for name in ("error", *FIGURES)):
                raise KeyError("misses, error or a figure")
        except (KeyError, TypeError, ValueError) as error:
            raise CouplingError(f"garbled record {str(record)[:80]}: {error}") from None
        if key in found:
            raise CouplingError(f"the report holds {key[0]} at {key[1]}, {key[2] / 1e6:g} MHz, VDC {key[3]:g} V twice")
        found[key] = record
    return found


def difference(library, other):
    """The largest difference of any figure between two points, over the smaller delivered energy, and its figure."""
    values = [[record[name] for name in FIGURES] for record in (library, other)]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for row in values for value in row):
        raise CouplingError(f"a figure that is not a number: {values}")
    delivered = min(library["delivered"], other["delivered"])
    if delivered <= 0:
        raise CouplingError(f"delivered energy of {delivered:g} J")
    shares = {name: abs(library[name] - other[name]) / delivered for name in FIGURES}
    name = max(shares, key=shares.get)
    return shares[name], name


def judge(pair):
    """Compare one pair, or say why it fails. A pair that loses data at both VDC values has no figure to
    compare, and the cell's pending row lists that point."""
    vdcs = (pipeline.swing.VDC, COUPLING_VDC)
    for vdc, record in zip(vdcs, (pair.library, pair.other)):
        if record is None:
            pair.failure = f"no point at VDC {vdc:g} V"
            return pair
        if record["error"]:
            pair.failure = f"the run at VDC {vdc:g} V failed: {record['error']}"
            return pair
    lost = [vdc for vdc, record in zip(vdcs, (pair.library, pair.other)) if record["misses"]]
    if len(lost) == 1:
        pair.failure = f"loses data at VDC {lost[0]:g} V only"
        return pair
    if lost:
        return pair
    pair.share, pair.figure = difference(pair.library, pair.other)
    if pair.share >= COUPLING_LIMIT:
        pair.failure = (f"{pair.figure} energy differs by {pair.share:.4%} of the delivered energy, "
                        f"at least {COUPLING_LIMIT:.2%}")
    return pair


def coupling(records):
    """Every corner and frequency of the coupling cell, judged."""
    found = by_point(records)
    pairs = []
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            pair = Pair(corner, frequency, found.get((COUPLING_CELL, corner, frequency, pipeline.swing.VDC)),
                        found.get((COUPLING_CELL, corner, frequency, COUPLING_VDC)))
            pairs.append(judge(pair))
    return pairs


def coupling_failures(pairs):
    failures = [f"{pair.label}: {pair.failure}" for pair in pairs if pair.failure]
    if not any(pair.compared for pair in pairs):
        failures.append(f"{COUPLING_CELL} has no corner and frequency with figures at both VDC values")
    return failures


def coupling_line(pair):
    if pair.failure:
        return f"{pair.label}: fails, {pair.failure}"
    if not pair.compared:
        return f"{pair.label}: loses data at both VDC values, no figure"
    return f"{pair.label}: largest difference {pair.share:.5%} of the delivered energy, in {pair.figure}"


# tables for doc/energy.rst

TABLE = ROOT / "doc" / "energy_table.rst"
HEADER = ".. Written by herecov/sim/energy.py (make energy-table) from the report of make energy; rerun it instead of editing.\n"

# The DCDB-PFAL paper's XOR/XNOR average power in nW (section 4, table 5), PFAL first and then
# DCDB-PFAL at each VDC, by frequency.
PAPER_XOR = {
    100e6: (26.32, {0.1: 24.83, 0.2: 18.82, 0.25: 18.51, 0.3: 19.15}),
    500e6: (228.1, {0.1: 209.1, 0.2: 204.1, 0.25: 201.2, 0.3: 206.7}),
    1e9: (732.2, {0.1: 675.1, 0.2: 670.1, 0.25: 673.3, 0.3: 679.2}),
}


def femtojoules(value):
    return f"{value * 1e15:.3f}"


def shown(point):
    """Whether a point belongs in the tables. The coupling cell's point at the coupling VDC goes to the coupling table."""
    return pipeline.CELLS[point["cell"]].dcdb or point["vdc"] == pipeline.swing.VDC


def cell_table(records, cell):
    rows = []
    for record in records:
        point = record["point"]
        if point["cell"] != cell or not shown(point):
            continue
        row = [point["corner"], f"{point['frequency'] / 1e6:g}", f"{point['vdc']:g}"]
        if record["error"]:
            rows.append(row + ["run failed", "", "", "", ""])
        elif record["misses"]:
            rows.append(row + [f"loses data in {len(record['misses'])} of {record['holds']} holds", "", "", "", ""])
        else:
            share = f"{record['recovered'] / record['delivered']:.0%}"
            rows.append(row + [femtojoules(record["delivered"]), femtojoules(record["recovered"]), share,
                               femtojoules(record["net"]), f"{record['vdc'] * 1e15:+.4f}"])
    header = ["corner", "f (MHz)", "VDC (V)", "delivered (fJ)", "recovered (fJ)", "recovered", "net (fJ)", "VDC (fJ)"]
    return rst_table(header, rows)


def lost(record):
    """Energy a cycle costs: PCK's net energy and the VDC energy, which a regulator loses in either sense."""
    return record["net"] + abs(record["vdc"])


def family_table(records):
    """dcdb_xor2 per VDC against pfal_xor2 at the library's VDC, beside the paper's XOR/XNOR."""
    found = {(record["point"]["cell"], record["point"]["corner"], record["point"]["frequency"], record["point"]["vdc"]): record
             for record in records}
    rows = []
    for corner in CORNERS:
        for frequency in FREQUENCIES:
            for vdc in VDCS:
                pfal = found.get(("pfal_xor2", corner, frequency, pipeline.swing.VDC))
                dcdb = found.get(("dcdb_xor2", corner, frequency, vdc))
                if pfal is None or dcdb is None:
                    continue
                ours = [femtojoules(lost(record)) if record_measured(record) else "loses data" for record in (pfal, dcdb)]
                ratio = f"{lost(dcdb) / lost(pfal):.2f}" if record_measured(pfal) and record_measured(dcdb) else ""
                paper_pfal, paper_dcdb = PAPER_XOR[frequency]
                paper = [f"{paper_pfal / frequency * 1e6:.3f}", f"{paper_dcdb[vdc] / frequency * 1e6:.3f}",
                         f"{paper_dcdb[vdc] / paper_pfal:.2f}"] if corner == "tt" else ["", "", ""]
                rows.append([corner, f"{frequency / 1e6:g}", f"{vdc:g}", *ours, ratio, *paper])
    header = ["corner", "f (MHz)", "VDC (V)", "pfal_xor2 (fJ)", "dcdb_xor2 (fJ)", "DCDB / PFAL",
              "paper PFAL (fJ)", "paper DCDB (fJ)", "paper DCDB / PFAL"]
    return rst_table(header, rows)


def record_measured(record):
    return not record["error"] and not record["misses"]


def split(low, high):
    """Net energy as a fixed part and a part that grows with frequency, from two frequencies."""
    slope = (high["net"] - low["net"]) / (high["point"]["frequency"] - low["point"]["frequency"])
    fixed = low["net"] - slope * low["point"]["frequency"]
    return fixed, slope


def split_table(records):
    """The fixed and the frequency-proportional part of each cell's net energy, at the corner's VDC."""
    found = {(record["point"]["cell"], record["point"]["corner"], record["point"]["frequency"]): record
             for record in records if record["point"]["vdc"] == pipeline.swing.VDC}
    rows = []
    for cell in pipeline.CELLS:
        for corner in CORNERS:
            low, high = found.get((cell, corner, FREQUENCIES[0])), found.get((cell, corner, FREQUENCIES[1]))
            if not (low and high and record_measured(low) and record_measured(high)):
                rows.append([cell, corner, "", "", "no figure at both frequencies"])
                continue
            fixed, slope = split(low, high)
            rows.append([cell, corner, femtojoules(fixed), f"{slope * 1e15 * 1e8:.3f}", f"{fixed / low['net']:.0%}"])
    header = ["cell", "corner", "fixed (fJ)", "per 100 MHz (fJ)", "fixed share at 100 MHz"]
    return rst_table(header, rows)


def coupling_table(pairs):
    """The coupling check's figures at each corner and frequency."""
    rows = []
    for pair in pairs:
        row = [pair.corner, f"{pair.frequency / 1e6:g}"]
        if pair.failure:
            rows.append(row + ["", "", "", f"fails, {pair.failure}"])
        elif not pair.compared:
            rows.append(row + ["", "", "", "loses data at both VDC values"])
        else:
            size = abs(pair.library[pair.figure] - pair.other[pair.figure])
            rows.append(row + [femtojoules(pair.library["delivered"]), pair.figure, f"{size * 1e18:.3f}",
                               f"{pair.share:.5%}"])
    header = ["corner", "f (MHz)", f"delivered at {pipeline.swing.VDC:g} V (fJ)", "figure that differs most",
              "difference (aJ)", "share of delivered"]
    return rst_table(header, rows)


def tables(records):
    text = HEADER
    for cell in pipeline.CELLS:
        text += f"\n{cell}\n{'~' * len(cell)}\n\n" + cell_table(records, cell) + "\n"
    text += "\nFixed and adiabatic parts\n~~~~~~~~~~~~~~~~~~~~~~~~~\n\n" + split_table(records) + "\n"
    text += "\nDCDB against PFAL\n~~~~~~~~~~~~~~~~~\n\n" + family_table(records) + "\n"
    title = f"{COUPLING_CELL} at VDC {pipeline.swing.VDC:g} V and {COUPLING_VDC:g} V"
    text += f"\n{title}\n{'~' * len(title)}\n\n" + coupling_table(coupling(records)) + "\n"
    return text


def pending_rows(records):
    """A row for signoff/pending for each cell and corner with points that lose data. A failed run is no row, it fails make energy.

    A PFAL row names the frequencies at the library's VDC, where the tables show the cell.
    """
    rows = []
    for cell in pipeline.CELLS:
        dcdb = pipeline.CELLS[cell].dcdb
        for corner in CORNERS:
            lost = [record["point"] for record in records
                    if record["point"]["cell"] == cell and record["point"]["corner"] == corner and record["misses"]
                    and not record["error"] and shown(record["point"])]
            if not lost:
                continue
            places = []
            for frequency in FREQUENCIES:
                vdcs = [point["vdc"] for point in lost if point["frequency"] == frequency]
                if vdcs and dcdb:
                    where = "every VDC" if len(vdcs) == len(VDCS) else "VDC " + ", ".join(f"{vdc:g}" for vdc in vdcs) + " V"
                    places.append(f"{frequency / 1e6:g} MHz with {where}")
                elif vdcs:
                    places.append(f"{frequency / 1e6:g}")
            where = "; ".join(places) if dcdb else f"{' and '.join(places)} MHz"
            bench = "the energy bench" if dcdb else f"the energy bench at VDC {pipeline.swing.VDC:g} V"
            key = f"herecov-brief:energy:{cell}_{corner}"
            rows.append(f"{key:<40} no energy figure at {where}, where {cell} loses data in {bench} (doc/energy.rst)")
    return rows


# where pfal_xor2's fixed loss stays

NODES_POINT = pipeline.Point("pfal_xor2", "tt", 100e6, vdc=0.25, well=True, step_fraction=STEP_FRACTION,
                             wire=pipeline.ENERGY_WIRE_LOAD)
NODES = ["v(y)", "v(y_b)", "v(xdut.n1)", "v(xdut.n2)", "v(xa)", "v(xa_b)"]


def node_levels(data, vectors, cycles, period):
    """Mean levels over the pattern, where PCK2 reaches its peak and where it has fallen again: the
    high input, the inner node of the tree's evaluating side and the high output rail."""
    time = data["time"]
    found = {}
    for cycle in cycles:
        a, b = vectors[cycle]
        nodes = {"input": "v(xa)" if a else "v(xa_b)", "inner node": "v(xdut.n1)" if a else "v(xdut.n2)",
                 "high rail": "v(y)" if a ^ b else "v(y_b)"}
        start, stop = window(cycle, period)
        for moment, when in (("at the peak", start + period / 2), ("after the fall", stop)):
            for name, node in nodes.items():
                found.setdefault(f"{name} {moment}", []).append(float(np.interp(when, time, data[node])))
    return {name: sum(values) / len(values) for name, values in found.items()}


def probe_nodes(point=NODES_POINT):
    vectors = pipeline.settle(pipeline.sequence(point.cell))
    cycles = pattern_cycles(point.cell)
    folder = BUILD / "nodes" / folder_of(point).name
    result = pipeline.simulate(point, control=[f"wrdata nodes.txt {' '.join(NODES)}"], folder=folder)
    if not result.follows:
        raise runs.RunError(folder, result.error or f"{len(result.misses)} holds lost")
    period = 1 / point.frequency
    stop = (len(vectors) + 1) * period + 3 * period / 4
    data = runs.read_wrdata(folder / "nodes.txt", NODES, stop=stop, period=period, cycles=len(vectors) + 1)
    return node_levels(data, vectors, cycles, period)


# time-step test

# Net energy is the smallest share of the delivered energy in pfal_buf at the lowest frequency,
# so its error from the time step weighs most there.
STEP_POINT = pipeline.Point("pfal_buf", "tt", 100e6, vdc=0.25, well=True, step_fraction=STEP_FRACTION,
                            wire=pipeline.ENERGY_WIRE_LOAD)
STEP_LIMIT = 0.005

# what the n-well junction adds, at the same point and one more
WELL_POINTS = [replace(STEP_POINT, cell=cell, well=False) for cell in ("pfal_buf", "pfal_xor2", "pfal_maj3")]


def step_change(whole, half):
    """The largest relative change of delivered, recovered and net energy, and the figure it is in."""
    for energy in (whole, half):
        if not energy.measured:
            raise ValueError(f"{folder_of(energy.point).name} has no energy figure: "
                             f"{energy.error or f'{len(energy.misses)} holds lost'}")
    changes = {name: abs(getattr(half, name) - getattr(whole, name)) / abs(getattr(whole, name))
               for name in ("delivered", "recovered", "net")}
    name = max(changes, key=changes.get)
    return changes[name], name


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.energy")
    commands = parser.add_subparsers(dest="command", required=True)
    every = commands.add_parser("grid", help="run the grid and write its report")
    every.add_argument("--workers", type=int, default=os.cpu_count())
    every.add_argument("--out", type=Path, default=BUILD / "energy.json")
    every.add_argument("--cell", action="append", choices=sorted(pipeline.CELLS))
    every.add_argument("--corner", action="append", choices=CORNERS)
    every.add_argument("--frequency", action="append", type=runs.megahertz, help="in MHz, from 1")
    every.add_argument("--vdc", action="append", type=float)
    check = commands.add_parser("coupling", help=f"compare {COUPLING_CELL} at its two VDC values in a report")
    check.add_argument("report", type=Path, nargs="?", default=BUILD / "energy.json")
    commands.add_parser("step", help="halve the time step at one point")
    commands.add_parser("well", help="the same points with and without the n-well junction")
    commands.add_parser("nodes", help="pfal_xor2's output rails and inner nodes where its fixed loss stays")
    table = commands.add_parser("table", help="write the tables of doc/energy.rst from a report")
    table.add_argument("report", type=Path, nargs="?", default=BUILD / "energy.json")
    table.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)

    if args.command == "table":
        try:
            records = read_report(args.report)
            text = tables(records)
        except CouplingError as error:
            print(f"table: {error}", file=sys.stderr)
            return 1
        args.out.write_text(text)
        for row in pending_rows(records):
            print(f"pending: {row}")
        return 0

    if args.command == "coupling":
        try:
            pairs = coupling(read_report(args.report))
        except CouplingError as error:
            print(f"coupling check: {error}")
            return 1
        for pair in pairs:
            print(coupling_line(pair))
        failures = coupling_failures(pairs)
        compared = sum(pair.compared for pair in pairs)
        verdict = "fails" if failures else "passes"
        print(f"coupling check {verdict}: {compared} of {len(pairs)} points of {COUPLING_CELL} compared at VDC "
              f"{pipeline.swing.VDC:g} V and {COUPLING_VDC:g} V against a limit of {COUPLING_LIMIT:.2%} of the "
              f"delivered energy")
        for line in failures:
            print(f"  {line}")
        return 1 if failures else 0

    if args.command == "nodes":
        try:
            levels = probe_nodes()
        except runs.RunError as error:
            print(f"nodes: {error}")
            return 1
        for name, value in levels.items():
            print(f"{NODES_POINT.cell} {name}: {value:.3f} V")
        return 0

    if args.command == "well":
        results = measure_all([replace(point, well=well) for point in WELL_POINTS for well in (False, True)], 4)
        for without, with_well in zip(results[0::2], results[1::2]):
            print(summary(without))
            print(summary(with_well))
            if not (without.measured and with_well.measured):
                return 1
            print("  the junction adds " + ", ".join(f"{(getattr(with_well, name) - getattr(without, name)) * 1e15:+.3f} fJ {name}"
                                                    for name in ("delivered", "recovered", "net")))
        return 0

    if args.command == "step":
        # The pipeline bench's own step comes along to show why the grid runs at a finer one.
        fractions = (STEP_POINT.step_fraction, STEP_POINT.step_fraction / 2, 1.0, 0.5)
        results = measure_all([replace(STEP_POINT, step_fraction=fraction) for fraction in fractions], 4)
        for energy in results:
            print(summary(energy))
        try:
            change, name = step_change(*results[:2])
            coarse, coarse_name = step_change(*results[2:])
        except ValueError as error:
            print(f"step test: {error}")
            return 1
        print(f"at the pipeline bench's step, halving it moves the {coarse_name} energy by {coarse:.3%}")
        verdict = "within" if change < STEP_LIMIT else "over"
        print(f"step test: at the grid's step, halving it moves the {name} energy by {change:.3%}, {verdict} the "
              f"{STEP_LIMIT:.1%} limit")
        return 0 if change < STEP_LIMIT else 1

    points = [point for point in grid()
              if (not args.cell or point.cell in args.cell) and (not args.corner or point.corner in args.corner)
              and (not args.frequency or point.frequency in args.frequency) and (not args.vdc or point.vdc in args.vdc)]
    if not points:
        print("no grid point matches", file=sys.stderr)
        return 2
    results = measure_all(points, args.workers)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps([record(energy) for energy in results], indent=1) + "\n")
    for energy in results:
        print(summary(energy))
    return 1 if any(energy.error for energy in results) else 0


if __name__ == "__main__":
    sys.exit(main())
