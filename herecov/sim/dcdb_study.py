"""Sizes and VDC of dcdb_xor2 against its four-phase levels, run as ``python -m herecov.sim.dcdb_study``."""

import argparse
import json
import re
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np

from herecov.sim import pipeline, runs, variant
from herecov.sim.sizing import rst_table, table_cells, table_columns

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "dcdb_study"
SCHEMATIC = ROOT / "cells" / "dcdb_xor2.cdl"
CONFIG = ROOT / "signoff" / "herecov.toml"
LIMITS = variant.LIMITS
TABLE = ROOT / "doc" / "dcdb_study_table.rst"
COMMAND = "python -m herecov.sim.dcdb_study"

CELL = "dcdb_xor2"
WORKERS = 4

CORNERS = pipeline.CORNERS
MODES = ("chain", "gate")
VDCS = (0.1, 0.2, 0.25, 0.3)
BASE_FREQUENCY = 100e6

# The study ran with 1 fF of wire per rail, before the library stated its wire load.
WIRE = 1e-15

# The chain steps up through these while it still follows its data.
HIGHER_FREQUENCIES = (150e6, 200e6)


# A size that could not be built or extracted, or a result that cannot be judged
StudyError = variant.VariantError


@dataclass(frozen=True)
class Size:
    tree_width: float = 1.05
    nmos_width: float = 0.30
    foot_width: float = 0.30
    pmos_width: float = 0.50

    @property
    def name(self):
        return "_".join(f"{key.removesuffix('_width')}{value:g}" for key, value in asdict(self).items())

    @property
    def label(self):
        return f"{self.tree_width:.2f} / {self.nmos_width:.2f} / {self.foot_width:.2f}"

    def request(self):
        return f"{CELL}:" + ",".join(f"{key}={value:g}" for key, value in asdict(self).items())


# The cell as drawn, the widest latch NMOS the generator allows with a foot as wide, and the
# narrower trees of the plan's section 1.4.
DRAWN = Size()
SIZES = (
    DRAWN,
    Size(nmos_width=0.62, foot_width=0.62),
    Size(tree_width=0.50),
    Size(tree_width=0.30),
)


# schematic of a size

# The width each device of cells/dcdb_xor2.cdl takes. MD stands for both fingers, as one device
# with their summed width.
DEVICE_WIDTHS = {
    "MP1": "pmos", "MP2": "pmos", "MN1": "nmos", "MN2": "nmos", "MD": "foot",
    "MA": "tree", "MAB": "tree", "MF1": "tree", "MF2": "tree", "MFB1": "tree", "MFB2": "tree",
}


def device_widths(size):
    kinds = {"pmos": size.pmos_width, "nmos": size.nmos_width, "foot": 2 * size.foot_width, "tree": size.tree_width}
    return {device: kinds[kind] for device, kind in DEVICE_WIDTHS.items()}


def schematic(size, template=SCHEMATIC):
    """cells/dcdb_xor2.cdl with the widths of the size."""
    return variant.schematic(device_widths(size), template)


def configuration(size, folder, config=CONFIG):
    """A signoff configuration that extracts the size's layout against its schematic."""
    return variant.configuration(CELL, folder, config)


def check_netlist(netlist, size):
    """The extracted netlist must hold the size's devices, with both fingers of MD summed."""
    variant.check_netlist(netlist, schematic(size), CELL, size.label)


def prepare(size):
    """Draw the size, write its schematic and configuration, extract it, and return its netlist."""
    folder = BUILD / size.name
    folder.mkdir(parents=True, exist_ok=True)
    variant.draw(size.request(), folder, CONFIG)
    return variant.extract(CELL, folder, schematic(size), size.label, CONFIG)


# runs

@dataclass(frozen=True)
class Stage:
    label: str
    highest_low: float
    lowest_high: float


@dataclass(frozen=True)
class Row:
    size: Size
    mode: str
    corner: str
    frequency: float
    vdc: float
    stages: tuple = ()
    error: str | None = None

    @property
    def peak(self):
        return CORNERS[self.corner]["vdd"]

    @property
    def highest_low(self):
        return max(stage.highest_low for stage in self.stages)

    @property
    def lowest_high(self):
        return min(stage.lowest_high for stage in self.stages)

    @property
    def verdict(self):
        """holds: every low rail below PCK/2 and every high rail above it; apart: every high rail
        above the low rail of its hold; lost: a hold where it is not; error: no result."""
        if self.error or not self.stages:
            return "error"
        return verdict(self.highest_low, self.lowest_high, self.peak)


def verdict(highest_low, lowest_high, peak):
    if highest_low < peak / 2 < lowest_high:
        return "holds"
    if highest_low < lowest_high:
        return "apart"
    return "lost"


def stage_levels(point, netlists):
    """Highest low rail and lowest high rail of each judged stage of a point that has run."""
    vdd = CORNERS[point.corner]["vdd"]
    vectors = pipeline.settle(pipeline.sequence(point.cell) if point.mode == "gate" else pipeline.chain_sequence())
    _, judged, stop, period, cycles = pipeline.build(point, vectors, netlists, vdd)
    folder = pipeline.runs_folder(point.name)
    expected = pipeline.expected_values(point, vectors, judged, folder / "model")
    columns = [f"v({node})" for stage in judged for node in (stage.output, f"{stage.output}_b")]
    data = runs.read_wrdata(folder / "pipeline.txt", columns, stop=stop, period=period, cycles=cycles)
    stages = []
    for stage in judged:
        result = pipeline.Result(point)
        pipeline.judge(result, data, [stage], expected, period, vdd)
        if not result.holds:
            raise StudyError(f"{point.name}: {stage.label} has no judged hold")
        lowest_high, highest_low = result.levels[stage.cell]
        stages.append(Stage(stage.label, highest_low, lowest_high))
    return tuple(stages)


def run(size, netlist, point):
    """Simulate one point of one size in the size's own run folders and split its levels by stage."""
    row = Row(size, point.mode, point.corner, point.frequency, point.vdc)
    netlists = {CELL: netlist}

    # The bench names a run's folder by its point alone, so give every size its own tree of them.
    saved, pipeline.BUILD = pipeline.BUILD, BUILD / size.name / "runs"
    try:
        result = pipeline.simulate(point, netlists=netlists)
        if result.error:
            return replace(row, error=result.error)
        stages = stage_levels(point, netlists)
    except (runs.RunError, StudyError, ValueError) as error:
        return replace(row, error=str(error))
    finally:
        pipeline.BUILD = saved

    checked = replace(row, stages=stages)
    if (checked.highest_low, checked.lowest_high) != (result.highest_low, result.lowest_high):
        return replace(row, error=f"{point.name}: the stages' levels differ from the bench's")
    return checked


def run_job(job):
    return run(*job)


def points(frequency, modes=MODES):
    return [pipeline.Point(CELL, corner, frequency, vdc=vdc, mode=mode, wire=WIRE)
            for mode in modes for corner in CORNERS for vdc in VDCS]


def study(sizes=SIZES, workers=WORKERS):
    """Every size at 100 MHz in both modes, then the chain at each higher frequency while it follows."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        netlists = dict(zip(sizes, pool.map(prepare, sizes)))
        rows = list(pool.map(run_job, [(size, netlists[size], point)
                                       for size in sizes for point in points(BASE_FREQUENCY)]))
        below = {key(row): row for row in rows if row.mode == "chain"}
        for frequency in HIGHER_FREQUENCIES:
            jobs = [(size, netlists[size], pipeline.Point(CELL, corner, frequency, vdc=vdc, mode="chain", wire=WIRE))
                    for (size, corner, vdc), row in below.items() if row.verdict in ("holds", "apart")]
            higher = list(pool.map(run_job, jobs))
            rows += higher
            below = {key(row): row for row in higher}
    return rows


def key(row):
    return row.size, row.corner, row.vdc


# judging the study

def library_vdc(limits=LIMITS):
    """The VDC at which the library's corners bias the cells; it must be the same at every corner."""
    values = {corner.get("params", {}).get("vdc") for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if len(values) != 1 or None in values:
        raise StudyError(f"{Path(limits).name} gives VDC {sorted(map(str, values))} over its corners, expected one value")
    return values.pop()


def holding_sizes(rows, corner="tt", frequency=BASE_FREQUENCY, vdc=None):
    """Sizes of which every run in both modes at the corner, frequency and VDC holds.

    A size with a failed or missing run there is undecided, and so is the whole answer.
    """
    vdc = library_vdc() if vdc is None else vdc
    sizes = list(dict.fromkeys(row.size for row in rows))
    holding = []
    for size in sizes:
        mine = [row for row in rows if row.size == size and row.corner == corner
                and row.frequency == frequency and row.vdc == vdc]
        modes = sorted(row.mode for row in mine)
        if modes != sorted(MODES):
            raise StudyError(f"{size.label} has runs {modes} at {corner}, {frequency / 1e6:g} MHz, VDC {vdc} V, "
                             f"expected one of each of {', '.join(MODES)}")
        failed = [row for row in mine if row.verdict == "error"]
        if failed:
            raise StudyError(f"{size.label} at {corner}, VDC {vdc} V is undecided: {failed[0].error}")
        if all(row.verdict == "holds" for row in mine):
            holding.append(size)
    return holding


def highest_frequency(rows, size, corner, vdc):
    """Highest frequency at which the chain followed its data, with every lower one followed too.

    Returns (frequency or None, text for the table).
    """
    chain = sorted((row for row in rows if row.mode == "chain" and key(row) == (size, corner, vdc)),
                   key=lambda row: row.frequency)
    if not chain or chain[0].frequency != BASE_FREQUENCY:
        raise StudyError(f"no chain run of {size.label} at {corner}, VDC {vdc} V and {BASE_FREQUENCY / 1e6:g} MHz")
    best = None
    for row in chain:
        if row.verdict == "error":
            return None, f"unknown, {row.frequency / 1e6:g} MHz failed"
        if row.verdict == "lost":
            break
        best = row.frequency
    if best is None:
        return None, f"below {BASE_FREQUENCY / 1e6:g}"
    tried = (BASE_FREQUENCY, *HIGHER_FREQUENCIES)
    if best == max(tried):
        return best, f"{best / 1e6:g} or more"
    return best, f"{best / 1e6:g}"


# waveforms of one chain

TRACE_STAGES = (1, 2, 3)

# a 1 after a 1, and a 0 after three 1s, in the settled chain sequence
TRACE_CYCLES = (5, 7)


def trace(size, netlist, corner="tt", vdc=None):
    """Rerun the chain at 100 MHz with the first stages' FOOT nodes probed, and read the low rail
    of each traced stage and cycle at the ends of its quarters."""
    vdc = library_vdc() if vdc is None else vdc
    point = pipeline.Point(CELL, corner, BASE_FREQUENCY, vdc=vdc, mode="chain", wire=WIRE)
    vectors = pipeline.settle(pipeline.chain_sequence())
    text, _, stop, period, cycles = pipeline.build(point, vectors, {CELL: netlist}, CORNERS[corner]["vdd"])
    nodes = ["d", "d_b", *[f"{rail}{stage}{side}" for stage in TRACE_STAGES for rail, side in (("s", ""), ("s", "_b"))],
             *[f"xstage{stage}.foot" for stage in TRACE_STAGES]]
    probes = [f"v({node})" for node in nodes]
    text, count = re.subn(r"^wrdata pipeline\.txt .*$", f"wrdata trace.txt {' '.join(probes)}", text, flags=re.M)
    if count != 1:
        raise StudyError("the chain deck has no single wrdata line to extend")
    folder = runs.run(text, BUILD / size.name / "trace")
    data = runs.read_wrdata(folder / "trace.txt", probes, stop=stop, period=period, cycles=cycles)
    return [traced(data, vectors, stage, cycle, period) for cycle in TRACE_CYCLES for stage in TRACE_STAGES]


def traced(data, vectors, stage, cycle, period):
    """The low rail, FOOT and the input's low rail of a stage at the ends of its quarters in a cycle."""
    bit = vectors[cycle][0]
    source = "d" if stage == 1 else f"s{stage - 1}"
    low, input_low = (f"s{stage}", source) if bit == 0 else (f"s{stage}_b", f"{source}_b")
    quarter = period / 4
    wait = cycle * period + stage * quarter
    times = {"wait starts": wait, "wait ends": wait + quarter, "evaluate ends": wait + 2 * quarter,
             "hold ends": wait + 3 * quarter}
    if times["hold ends"] > data["time"][-1]:
        raise StudyError(f"the trace ends before stage {stage} holds cycle {cycle}")

    def at(node, time):
        return float(np.interp(time, data["time"], data[f"v({node})"]))

    return {
        "stage": stage, "cycle": cycle, "bit": bit, "before": [vector[0] for vector in vectors[max(0, cycle - 3):cycle]],
        "input low": at(input_low, times["wait ends"]),
        **{f"low, {name}": at(low, time) for name, time in times.items()},
        **{f"FOOT, {name}": at(f"xstage{stage}.foot", times[name]) for name in ("wait ends", "hold ends")},
    }


TRACE_COLUMNS = ["input low", "low, wait starts", "low, wait ends", "FOOT, wait ends", "low, evaluate ends",
                 "low, hold ends", "FOOT, hold ends"]


def trace_table(rows):
    header = ["stage", "value", *[name.replace("input low", "input's low rail, wait ends") for name in TRACE_COLUMNS]]
    body = [[str(row["stage"]), f"{row['bit']} after {' '.join(map(str, row['before']))}",
             *[f"{row[name]:.2f}" for name in TRACE_COLUMNS]] for row in rows]
    return rst_table(header, body)


# tables

HEADER = f".. Written by herecov/sim/dcdb_study.py; rerun ``{COMMAND}`` instead of editing.\n"
SIZE_HEADER = "tree / latch NMOS / foot (um)"
LEVEL_HEADER = [SIZE_HEADER, "corner", "mode", *[f"VDC {vdc:g} V" for vdc in VDCS]]
CELL_TEXT = re.compile(r"(\d+\.\d{3}) / (\d+\.\d{3}) (holds|apart|lost)")


def level_cell(row):
    if row is None:
        return "not run"
    if row.verdict == "error":
        return "error"
    return f"{row.highest_low:.3f} / {row.lowest_high:.3f} {row.verdict}"


def level_table(rows, frequency=BASE_FREQUENCY):
    found = {(row.size, row.corner, row.mode, row.vdc): row for row in rows if row.frequency == frequency}
    sizes = list(dict.fromkeys(row.size for row in rows))
    body = [[size.label, corner, mode, *[level_cell(found.get((size, corner, mode, vdc))) for vdc in VDCS]]
            for size in sizes for corner in CORNERS for mode in MODES]
    return rst_table(LEVEL_HEADER, body)


def frequency_table(rows):
    sizes = list(dict.fromkeys(row.size for row in rows))
    header = [SIZE_HEADER, "corner", *[f"VDC {vdc:g} V" for vdc in VDCS]]
    body = [[size.label, corner, *[highest_frequency(rows, size, corner, vdc)[1] for vdc in VDCS]]
            for size in sizes for corner in CORNERS]
    return rst_table(header, body)


def swing_table(rows, size=DRAWN, frequency=BASE_FREQUENCY):
    """The size's swing per corner and VDC, the worst of both modes, with its highest frequency."""
    body = []
    for corner in CORNERS:
        for vdc in VDCS:
            mine = [row for row in rows if row.size == size and row.corner == corner
                    and row.frequency == frequency and row.vdc == vdc]
            if sorted(row.mode for row in mine) != sorted(MODES) or any(row.verdict == "error" for row in mine):
                levels = ["no result", "no result"]
            else:
                levels = [f"{max(row.highest_low for row in mine):.3f}", f"{min(row.lowest_high for row in mine):.3f}"]
            body.append([corner, f"{vdc:g}", *levels, highest_frequency(rows, size, corner, vdc)[1]])
    return rst_table(["corner", "VDC (V)", "highest 0 (V)", "lowest 1 (V)", "highest frequency (MHz)"], body)


def stage_table(rows, frequency=BASE_FREQUENCY, vdc=None):
    """Highest 0 / lowest 1 of each chain stage, which shows the levels alternate."""
    vdc = library_vdc() if vdc is None else vdc
    chains = [row for corner in CORNERS for row in rows if row.mode == "chain" and row.corner == corner
              and row.frequency == frequency and row.vdc == vdc and row.verdict != "error"]
    labels = [stage.label for stage in chains[0].stages] if chains else []
    body = [[row.size.label, row.corner, *[f"{stage.highest_low:.2f} / {stage.lowest_high:.2f}" for stage in row.stages]]
            for row in chains]
    return rst_table([SIZE_HEADER, "corner", *labels], body)


def decision(rows):
    vdc = library_vdc()
    holding = holding_sizes(rows, vdc=vdc)
    where = f"at tt and {BASE_FREQUENCY / 1e6:g} MHz with VDC at {vdc:g} V"
    if holding:
        lines = [f"Every stage holds its levels on the right side of PCK/2 {where} with "
                 f"{', '.join(size.label for size in holding)}."]
    else:
        lines = [f"No size holds every low rail below PCK/2 and every high rail above it {where}."]
    for other in VDCS:
        if other == vdc:
            continue
        labels = [size.label for size in holding_sizes(rows, vdc=other)]
        if not labels:
            lines.append(f"At VDC {other:g} V none does.")
        elif len(labels) == 1:
            lines.append(f"At VDC {other:g} V, {labels[0]} does.")
        else:
            lines.append(f"At VDC {other:g} V, {', '.join(labels[:-1])} and {labels[-1]} do.")
    return " ".join(lines)


def report(rows, trace_rows):
    return "\n".join([
        HEADER,
        f"Levels at {BASE_FREQUENCY / 1e6:g} MHz, as highest 0 / lowest 1 in volts over every judged hold:",
        "",
        level_table(rows),
        "",
        "Highest frequency at which the chain follows its data, in MHz, of "
        + ", ".join(f"{frequency / 1e6:g}" for frequency in (BASE_FREQUENCY, *HIGHER_FREQUENCIES)) + ":",
        "",
        frequency_table(rows),
        "",
        f"Swing of {DRAWN.label} at {BASE_FREQUENCY / 1e6:g} MHz, the worst of the chain and the gate:",
        "",
        swing_table(rows),
        "",
        f"Highest 0 / lowest 1 of each chain stage at {BASE_FREQUENCY / 1e6:g} MHz and VDC {library_vdc():g} V, in volts:",
        "",
        stage_table(rows),
        "",
        f"Low rail of the first chain stages of {DRAWN.label} at tt, {BASE_FREQUENCY / 1e6:g} MHz and "
        f"VDC {library_vdc():g} V, at the ends of their quarters, in volts:",
        "",
        trace_table(trace_rows),
        "",
        decision(rows),
        "",
        f"The study made {len(rows)} runs and one traced rerun.",
        "",
    ])


def read_levels(path):
    """The level table of a written report, as {(size label, corner, mode, VDC): (highest 0, lowest 1, verdict)}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no study table {path}")
    lines = path.read_text().splitlines()
    for index in range(len(lines) - 2):
        rule = lines[index]
        if not re.fullmatch(r"=+( +=+)*", rule) or lines[index + 2] != rule:
            continue
        columns = table_columns(rule)
        if len(columns) != len(LEVEL_HEADER) or table_cells(lines[index + 1], columns) != LEVEL_HEADER:
            continue
        found = {}
        for line in lines[index + 3:]:
            if line == rule:
                return found
            label, corner, mode, *cells = table_cells(line, columns)
            for vdc, text in zip(VDCS, cells):
                match = CELL_TEXT.fullmatch(text)
                if not match:
                    raise ValueError(f"{path.name}: {label} {corner} {mode} at VDC {vdc:g} V reads {text!r}")
                entry = (label, corner, mode, vdc)
                if entry in found:
                    raise ValueError(f"{path.name} gives {label} {corner} {mode} twice")
                found[entry] = (float(match[1]), float(match[2]), match[3])
        raise ValueError(f"{path.name}: the level table has no closing rule")
    raise ValueError(f"{path.name} has no level table")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--jobs", type=int, default=WORKERS, help="parallel runs, one ngspice thread each")
    args = parser.parse_args(argv)
    try:
        rows = study(workers=args.jobs)
        BUILD.mkdir(parents=True, exist_ok=True)
        (BUILD / "rows.json").write_text(json.dumps([asdict(row) for row in rows], indent=1) + "\n")
        trace_rows = trace(DRAWN, BUILD / DRAWN.name / "extracted" / f"{CELL}.spice")
        text = report(rows, trace_rows)
    except (StudyError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    TABLE.write_text(text)
    print(text)
    failed = [row for row in rows if row.verdict == "error"]
    for row in failed:
        print(f"error: {row.size.label} {row.mode} {row.corner} {row.frequency / 1e6:g} MHz VDC {row.vdc:g} V: {row.error}",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
