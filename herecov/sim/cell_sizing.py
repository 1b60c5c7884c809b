"""Tree and latch widths of the PFAL cells for the least energy that keeps their stated frequency,
run as ``python -m herecov.sim.cell_sizing``."""

import argparse
import inspect
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

from herecov.cells import build as cell_build
from herecov.sim import energy, pipeline, variant
from herecov.sim.sizing import rst_table, table_cells, table_columns

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "cell_sizing"
RESULTS = BUILD / "results.json"
TABLE = ROOT / "doc" / "cell_sizing_table.rst"
PARTIAL_TABLE = BUILD / "cell_sizing_table.rst"
SCHEMATICS = ROOT / "cells"
ENERGY_TABLE = ROOT / "doc" / "energy_table.rst"
COMMAND = "make cell-sizing"
WORKERS = 4

CELLS = ("pfal_buf", "pfal_xor2", "pfal_maj3")
CORNERS = ("tt", "ss")
MODES = ("gate", "chain")

# A series climbs this ladder until its first miss. It holds every cell's stated frequency.
LADDER = (100e6, 200e6, 300e6, 400e6, 500e6, 625e6, 750e6, 1000e6)

ENERGY_CORNER = "tt"
ENERGY_FREQUENCY = 100e6
ENERGY_VDC = 0.25

# The expected net energy per evaluation in the energy grid at tt and 100 MHz, in J.
TARGETS = {"pfal_buf": 0.45e-15, "pfal_xor2": 2.4e-15, "pfal_maj3": 5.0e-15}

# The library's sizes, drawn and extracted again, must give the energy grid's own figures within this share.
GRID_AGREEMENT = 0.01


class SizingError(Exception):
    """A size that could not be drawn, extracted or run, or results that cannot be judged."""


@dataclass(frozen=True)
class Size:
    cell: str
    tree_width: float
    nmos_width: float
    pmos_width: float

    # the tree level at PCK, when it differs from the rest of the tree
    first_width: float | None = None

    @property
    def first(self):
        return self.tree_width if self.first_width is None else self.first_width

    @property
    def tapered(self):
        return self.first != self.tree_width

    @property
    def name(self):
        first = f"_first{self.first:g}" if self.tapered else ""
        return f"{self.cell}_tree{self.tree_width:g}{first}_n{self.nmos_width:g}_p{self.pmos_width:g}"

    @property
    def tree_label(self):
        return f"{self.first:.2f}, {self.tree_width:.2f}" if self.tapered else f"{self.tree_width:.2f}"

    @property
    def label(self):
        return f"{self.tree_label} / {self.nmos_width:.2f} / {self.pmos_width:.2f}"

    def request(self):
        """The generator call, naming every width so that no default of the generator fills one in."""
        widths = {"tree_width": self.tree_width, "first_width": self.first, "nmos_width": self.nmos_width,
                  "pmos_width": self.pmos_width}
        return f"{self.cell}:" + ",".join(f"{key}={value:g}" for key, value in widths.items())


# sizes

FIRST = {
    "pfal_buf": Size("pfal_buf", 0.50, 0.30, 0.50),
    "pfal_xor2": Size("pfal_xor2", 1.05, 0.30, 0.50),
    "pfal_maj3": Size("pfal_maj3", 1.15, 0.30, 0.30),
}


def library_size(cell):
    """The size that the cell's generator draws by default, which is the library's."""
    defaults = {name: parameter.default for name, parameter in inspect.signature(cell_build.GENERATORS[cell]).parameters.items()}
    if defaults.get("first_width") not in (None, defaults["tree_width"]):
        return Size(cell, defaults["tree_width"], defaults["nmos_width"], defaults["pmos_width"], defaults["first_width"])
    return Size(cell, defaults["tree_width"], defaults["nmos_width"], defaults["pmos_width"])


def uniform(cell, trees, nmos, pmos):
    return [Size(cell, tree, nmos, pmos) for tree in trees]


def tapered(cell, pairs, nmos, pmos):
    return [Size(cell, tree, nmos, pmos, first_width=first) for first, tree in pairs]


# Pairs of (level at PCK, rest of the tree), wider at PCK and narrower at PCK.
TAPERS = ((0.70, 0.40), (0.50, 0.30), (0.40, 0.70), (0.30, 0.50))

# Trees from the least contacted width up to the first-drawn ones, the latch PMOS at 0.30 and 0.50 um and the
# latch NMOS at 0.40 um on a few of them.
SIZES = {
    "pfal_buf": (
        *uniform("pfal_buf", (0.30, 0.40, 0.50), 0.30, 0.50),
        *uniform("pfal_buf", (0.30, 0.40, 0.50), 0.30, 0.30),
        Size("pfal_buf", 0.50, 0.40, 0.50),
    ),
    "pfal_xor2": (
        *uniform("pfal_xor2", (0.30, 0.40, 0.50, 0.70, 0.90, 1.05), 0.30, 0.50),
        *uniform("pfal_xor2", (0.50, 0.70), 0.30, 0.30),
        Size("pfal_xor2", 0.50, 0.40, 0.50),
        *tapered("pfal_xor2", TAPERS, 0.30, 0.50),
    ),
    "pfal_maj3": (
        *uniform("pfal_maj3", (0.30, 0.40, 0.50, 0.70, 0.90, 1.15), 0.30, 0.30),
        *uniform("pfal_maj3", (0.50, 0.70), 0.30, 0.50),
        Size("pfal_maj3", 0.50, 0.40, 0.30),
        *tapered("pfal_maj3", TAPERS, 0.30, 0.30),
    ),
}

# Sizes wider than the first-drawn ones in the tree or the latch PMOS, which run only for a cell that no size
# above keeps at its stated frequency. pfal_maj3's trees already take the widest that its leg pad
# allows, and a wider latch PMOS lost its logic check at ss.
WIDER = {
    "pfal_buf": (
        *uniform("pfal_buf", (0.30, 0.40, 0.50, 0.70), 0.30, 0.80),
        *uniform("pfal_buf", (0.40, 0.50), 0.30, 0.90),
        *uniform("pfal_buf", (0.60, 0.70, 0.90, 1.15), 0.30, 0.50),
    ),
    "pfal_xor2": (Size("pfal_xor2", 1.15, 0.30, 0.50), Size("pfal_xor2", 1.05, 0.30, 0.80)),
    "pfal_maj3": (),
}


def chosen_sizes(cells=CELLS, uniform_only=False, sizes=SIZES):
    return [size for cell in cells for size in sizes[cell] if not (uniform_only and size.tapered)]


# schematic of a size

def device_roles(cell, template=None):
    """Which width each device of the cell's schematic takes: pmos for the latch PMOS, nmos for the
    latch NMOS to VSS, first for a tree device on PCK and tree for the others."""
    template = Path(template) if template else SCHEMATICS / f"{cell}.cdl"
    roles = {}
    for number, device, drain, gate, source, bulk, model in variant.device_lines(template):
        if model == "sg13_lv_pmos":
            roles[device] = "pmos"
        elif model != "sg13_lv_nmos":
            raise SizingError(f"{template.name} line {number}: {device} is a {model}, which the sweep does not size")
        elif "VSS" in (drain, source):
            roles[device] = "nmos"
        elif "PCK" in (drain, source):
            roles[device] = "first"
        else:
            roles[device] = "tree"
    return roles


def schematic(size, template=None):
    """The cell's schematic with the widths of the size."""
    template = Path(template) if template else SCHEMATICS / f"{size.cell}.cdl"
    roles = device_roles(size.cell, template)
    if size.tapered and "tree" not in roles.values():
        raise SizingError(f"{size.cell} has one tree level, so {size.label} cannot taper it")
    widths = {"pmos": size.pmos_width, "nmos": size.nmos_width, "first": size.first, "tree": size.tree_width}
    return variant.schematic({device: widths[role] for device, role in roles.items()}, template)


# drawing and extraction

def draw_all(sizes):
    """Draw every size, after checking that the generators take every request.

    A generator that refuses a parameter, such as first_width before the tree drawer lands, fails the
    whole run here, before anything is extracted.
    """
    refused = []
    for size in sizes:
        try:
            cell_build.request(size.request())
        except ValueError as error:
            refused.append(f"{size.request()}: {error}")
    if refused:
        raise SizingError("the generators refuse " + "; ".join(refused))
    for size in sizes:
        folder = BUILD / size.name
        folder.mkdir(parents=True, exist_ok=True)
        variant.draw(size.request(), folder)


def extract(size):
    return variant.extract(size.cell, BUILD / size.name, schematic(size), f"{size.cell} {size.label}")


# runs

def netlists_with(size, netlist):
    """The library's netlists with the size's own in place of its cell's.

    The bench names cells by subcircuit, so a sized pfal_buf also stands in for the drivers and the
    load of its own gate bench.
    """
    return {cell: pipeline.EXTRACTED / f"{cell}.spice" for cell in pipeline.CELLS} | {size.cell: Path(netlist)}


def energy_point(size, wire):
    return pipeline.Point(size.cell, ENERGY_CORNER, ENERGY_FREQUENCY, vdc=ENERGY_VDC, well=True,
                          step_fraction=energy.STEP_FRACTION, wire=wire)


def measure_energy(size, netlist, wire):
    point = energy_point(size, wire)
    folder = BUILD / size.name / f"energy_wire{wire * 1e15:g}fF"
    found = energy.measure(point, netlists_with(size, netlist), folder=folder)
    return {"wire": wire, "delivered": found.delivered, "recovered": found.recovered, "net": found.net,
            "holds": found.holds, "misses": len(found.misses), "error": found.error}


def climb(size, netlist, corner, mode, ladder=LADDER):
    """One series up the ladder, ending at its first miss or failed run."""
    runs = []
    for frequency in ladder:
        point = pipeline.Point(size.cell, corner, frequency, mode=mode, wire=pipeline.WIRE_LOAD)
        result = pipeline.simulate(point, netlists_with(size, netlist), folder=BUILD / size.name / "runs" / point.name)
        runs.append({"corner": corner, "mode": mode, "frequency": frequency, "holds": result.holds,
                     "misses": len(result.misses), "first_miss": result.misses[0] if result.misses else None,
                     "error": result.error})
        if result.error or result.misses:
            break
    return runs


def sweep_sizes(sizes, workers, wider=False, kept=None):
    """Draw, extract and run every size, as one record each. A size in kept keeps its record."""
    kept = kept or {}
    records = [kept[size] for size in sizes if size in kept]
    sizes = [size for size in sizes if size not in kept]
    if not sizes:
        return records
    draw_all(sizes)
    fresh = {size: {"size": asdict(size), "wider": wider, "error": None, "energy": [], "runs": []} for size in sizes}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        extracted = {}
        for size, job in [(size, pool.submit(extract, size)) for size in sizes]:
            try:
                extracted[size] = job.result()
            except (variant.VariantError, SizingError) as error:
                fresh[size]["error"] = str(error)
        jobs = []
        for size, netlist in extracted.items():
            jobs.append((size, "energy", pool.submit(measure_energy, size, netlist, pipeline.ENERGY_WIRE_LOAD)))
            jobs += [(size, "runs", pool.submit(climb, size, netlist, corner, mode)) for corner in CORNERS for mode in MODES]
        for size, kind, job in jobs:
            found = job.result()
            fresh[size][kind] += [found] if kind == "energy" else found
    return records + list(fresh.values())


def stated_energy(records, workers):
    """Energy at the stated wire load for each cell's pick and first-drawn size, added to their records."""
    results = read_records(records)
    wanted = []
    for cell in dict.fromkeys(result.size.cell for result in results):
        picked = pick(results, cell, pipeline.STATED_FREQUENCY[cell])
        wanted += [size for size in (picked.size if picked else None, FIRST[cell]) if size and size not in wanted]
    by_size = {Size(**record["size"]): record for record in records}
    wanted = [size for size in wanted if size in by_size
              and not any(figure["wire"] == pipeline.WIRE_LOAD for figure in by_size[size]["energy"])]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [(size, pool.submit(measure_energy, size, BUILD / size.name / "extracted" / f"{size.cell}.spice",
                                   pipeline.WIRE_LOAD)) for size in wanted]
        for size, job in jobs:
            by_size[size]["energy"].append(job.result())


def kept_records(path=RESULTS):
    """The records of a sweep that stopped, by size, for --resume."""
    report, _ = read_results(path)
    return {Size(**record["size"]): record for record in report["sizes"]
            if record["error"] is None and not any(run["error"] for run in record["runs"])}


def sweep(cells=CELLS, uniform_only=False, workers=WORKERS, kept=None):
    """Every chosen size, then the wider ones of a cell that none keeps at its stated frequency."""
    sizes = chosen_sizes(cells, uniform_only)
    records = sweep_sizes(sizes, workers, kept=kept)
    write(records, cells, uniform_only)
    results = read_records(records)
    for cell in cells:
        if WIDER[cell] and pick(results, cell, pipeline.STATED_FREQUENCY[cell]) is None:
            records += sweep_sizes(list(WIDER[cell]), workers, wider=True, kept=kept)
            write(records, cells, uniform_only)
    stated_energy(records, workers)
    write(records, cells, uniform_only)
    return records


def write(records, cells, uniform_only, path=RESULTS):
    path.parent.mkdir(parents=True, exist_ok=True)
    whole = tuple(cells) == CELLS and not uniform_only
    report = {"command": COMMAND, "cells": list(cells), "uniform_only": uniform_only, "whole": whole,
              "ladder": list(LADDER), "sizes": records}
    path.write_text(json.dumps(report, indent=1) + "\n")


# reading the results

@dataclass(frozen=True)
class Run:
    corner: str
    mode: str
    frequency: float
    holds: int
    misses: int
    first_miss: str | None
    error: str | None

    @property
    def follows(self):
        return self.error is None and self.misses == 0


@dataclass(frozen=True)
class EnergyFigure:
    wire: float
    delivered: float | None
    recovered: float | None
    net: float | None
    holds: int
    misses: int
    error: str | None

    @property
    def measured(self):
        return self.error is None and self.misses == 0


@dataclass
class Result:
    size: Size
    wider: bool = False
    error: str | None = None
    energies: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)

    def energy(self, wire=pipeline.ENERGY_WIRE_LOAD):
        return self.energies.get(wire)

    @property
    def net(self):
        figure = self.energy()
        return figure.net if figure and figure.measured else None


def need(condition, message):
    if not condition:
        raise SizingError(message)


def number(value, where, positive=False):
    need(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value),
         f"{where} is {value!r}, not a number")
    need(not positive or value > 0, f"{where} is {value}, not above 0")
    return float(value)


def text_or_none(value, where):
    need(value is None or isinstance(value, str), f"{where} is {value!r}, not a text")
    return value


def read_energy(entry, where):
    need(isinstance(entry, dict), f"{where} is no record")
    keys = {"wire", "delivered", "recovered", "net", "holds", "misses", "error"}
    need(set(entry) == keys, f"{where} has keys {sorted(entry)}, expected {sorted(keys)}")
    figure = EnergyFigure(number(entry["wire"], f"{where} wire", positive=True),
                          *[None if entry[name] is None else number(entry[name], f"{where} {name}")
                            for name in ("delivered", "recovered", "net")],
                          int(number(entry["holds"], f"{where} holds")), int(number(entry["misses"], f"{where} misses")),
                          text_or_none(entry["error"], f"{where} error"))
    if figure.measured:
        need(None not in (figure.delivered, figure.recovered, figure.net), f"{where} has no energy and no error")
        need(figure.holds > 0, f"{where} judged no hold")
    return figure


def read_run(entry, where):
    need(isinstance(entry, dict), f"{where} is no record")
    keys = {"corner", "mode", "frequency", "holds", "misses", "first_miss", "error"}
    need(set(entry) == keys, f"{where} has keys {sorted(entry)}, expected {sorted(keys)}")
    need(entry["corner"] in CORNERS and entry["mode"] in MODES, f"{where} is at {entry['corner']} {entry['mode']}")
    run = Run(entry["corner"], entry["mode"], number(entry["frequency"], f"{where} frequency", positive=True),
              int(number(entry["holds"], f"{where} holds")), int(number(entry["misses"], f"{where} misses")),
              text_or_none(entry["first_miss"], f"{where} first_miss"), text_or_none(entry["error"], f"{where} error"))
    if run.error is None:
        need(run.holds > 0, f"{where} judged no hold")
    return run


def check_series(runs, size, corner, mode):
    """A series must climb the ladder from its foot, without a gap, and stop only at its first miss,
    its first failed run or the ladder's top."""
    where = f"{size.cell} {size.label} {mode} at {corner}"
    need(runs, f"{where} has no run")
    frequencies = [run.frequency for run in runs]
    need(frequencies == list(LADDER[:len(runs)]), f"{where} ran at {[f / 1e6 for f in frequencies]} MHz, "
                                                  f"not up the ladder from {LADDER[0] / 1e6:g} MHz")
    need(all(run.follows for run in runs[:-1]), f"{where} went on past a miss or a failed run")
    need(not runs[-1].follows or len(runs) == len(LADDER), f"{where} stops at {runs[-1].frequency / 1e6:g} MHz, "
                                                             "which it follows")
    return runs


def read_records(records):
    """Results from the sweep's records, refusing any that are garbled or incomplete."""
    need(isinstance(records, list) and records, "the results hold no size")
    results = []
    for index, record in enumerate(records):
        where = f"size {index + 1}"
        need(isinstance(record, dict) and set(record) == {"size", "wider", "error", "energy", "runs"},
             f"{where} is not a size record")
        try:
            size = Size(**record["size"])
        except TypeError:
            raise SizingError(f"{where} names no size: {record['size']!r}") from None
        need(size.cell in CELLS, f"{where} is of {size.cell}, which the sweep does not size")
        for name in ("tree_width", "nmos_width", "pmos_width", "first"):
            number(getattr(size, name), f"{where} {name}", positive=True)
        need(all(result.size != size for result in results), f"{size.cell} {size.label} appears twice")
        result = Result(size, bool(record["wider"]), text_or_none(record["error"], f"{where} error"))
        need(isinstance(record["energy"], list) and isinstance(record["runs"], list), f"{where} is garbled")
        for position, entry in enumerate(record["energy"], start=1):
            figure = read_energy(entry, f"{size.cell} {size.label} energy {position}")
            need(figure.wire not in result.energies, f"{size.cell} {size.label} has two energies at "
                                                     f"{figure.wire * 1e15:g} fF")
            result.energies[figure.wire] = figure
        runs = [read_run(entry, f"{size.cell} {size.label} run {position}")
                for position, entry in enumerate(record["runs"], start=1)]
        if result.error is None:
            for corner in CORNERS:
                for mode in MODES:
                    series = sorted((run for run in runs if (run.corner, run.mode) == (corner, mode)),
                                    key=lambda run: run.frequency)
                    result.runs[(corner, mode)] = check_series(series, size, corner, mode)
            need(result.energy() is not None, f"{size.cell} {size.label} has no energy at "
                                              f"{pipeline.ENERGY_WIRE_LOAD * 1e15:g} fF")
        results.append(result)
    return results


def read_results(path=RESULTS):
    path = Path(path)
    need(path.is_file(), f"no sizing results {path}; run {COMMAND}")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} does not parse: {error}") from None
    need(isinstance(report, dict) and "sizes" in report, f"{path} holds no sizes")
    need(report.get("ladder") == list(LADDER), f"{path} was run on another ladder")
    return report, read_records(report["sizes"])


# judging

def highest(runs):
    """The highest frequency below the series' first miss, or None, and the frequency of a failed run."""
    best = None
    for run in runs:
        if run.error is not None:
            return best, run.frequency
        if run.misses:
            return best, None
        best = run.frequency
    return best, None


def series_holds(runs, frequency):
    """Whether a series follows its data at frequency. A run that failed at or below it leaves that undecided."""
    best, failed = highest(runs)
    if best is not None and best >= frequency:
        return True
    if failed is not None:
        return None
    return False


def holds(result, frequency):
    """Whether the size follows its data at frequency at tt and ss, as a gate and as a chain, and has an
    energy figure. A failed run or extraction that could change the answer raises."""
    where = f"{result.size.cell} {result.size.label}"
    if result.error:
        raise SizingError(f"{where} is undecided: {result.error}")
    figure = result.energy()
    if figure.error:
        raise SizingError(f"{where} is undecided, its energy run failed: {figure.error}")
    verdicts = {key: series_holds(runs, frequency) for key, runs in result.runs.items()}
    if False in verdicts.values():
        return False
    undecided = [f"{mode} at {corner}" for (corner, mode), verdict in verdicts.items() if verdict is None]
    if undecided:
        raise SizingError(f"{where} is undecided at {frequency / 1e6:g} MHz: its {', '.join(undecided)} failed to run")
    return figure.measured


def pick(results, cell, frequency):
    """The size of least net energy that holds frequency, or None where no size does."""
    mine = [result for result in results if result.size.cell == cell]
    need(mine, f"the results hold no size of {cell}")
    holding = [result for result in mine if holds(result, frequency)]
    return min(holding, key=lambda result: result.net) if holding else None


def shortfall(result, frequency):
    """Where a size that does not hold frequency first loses data, in words."""
    if result.error:
        return f"fails to build, {result.error}"
    for corner in CORNERS:
        for mode in MODES:
            if series_holds(result.runs[(corner, mode)], frequency) is False:
                best, _ = highest(result.runs[(corner, mode)])
                upto = f"works up to {best / 1e6:g} MHz" if best else "loses data at every frequency"
                return f"the {mode} at {corner} {upto}"
    return "loses data in the energy bench"


def limit(results, picked, cell, frequency):
    """What keeps the pick's energy where it is: the least-energy size that takes less and misses."""
    lower = [result for result in results if result.size.cell == cell and result.net is not None
             and (picked is None or result.net < picked.net)]
    if not lower:
        return "no size of the sweep takes less"
    least = min(lower, key=lambda result: result.net)
    return (f"{least.size.label} takes {femtojoules(least.net)} fJ but {shortfall(least, frequency)}")


# tables

def femtojoules(value):
    return f"{value * 1e15:.3f}"


def megahertz(frequency):
    return f"{frequency / 1e6:g}"


def series_text(runs):
    best, failed = highest(runs)
    if failed is not None:
        return f"{megahertz(best)}, failed at {megahertz(failed)}" if best else f"failed at {megahertz(failed)}"
    if best is None:
        return "none"
    return f"{megahertz(best)} or more" if best == LADDER[-1] else megahertz(best)


def energy_text(result, wire=pipeline.ENERGY_WIRE_LOAD):
    figure = result.energy(wire)
    if figure is None:
        return "not run"
    if figure.error:
        return "run failed"
    if figure.misses:
        return f"loses data in {figure.misses} of {figure.holds} holds"
    return femtojoules(figure.net)


def share_text(result):
    figure = result.energy()
    return f"{figure.recovered / figure.delivered:.0%}" if figure.measured else ""


SWEEP_HEADER = ["tree (um)", "at PCK (um)", "latch NMOS (um)", "latch PMOS (um)", "net (fJ)",
                "recovered", *[f"{mode} {corner} (MHz)" for corner in CORNERS for mode in MODES]]


def sweep_table(results, cell):
    rows = []
    for result in results:
        if result.size.cell != cell:
            continue
        size = result.size
        widths = [f"{size.tree_width:.2f}", f"{size.first:.2f}" if size.tapered else "",
                  f"{size.nmos_width:.2f}", f"{size.pmos_width:.2f}"]
        if result.error:
            rows.append(widths + ["failed to build", "", "", "", "", ""])
            continue
        rows.append(widths + [energy_text(result), share_text(result),
                              *[series_text(result.runs[(corner, mode)]) for corner in CORNERS for mode in MODES]])
    return rst_table(SWEEP_HEADER, rows)


def stated_energy_text(result):
    figure = result.energy(pipeline.WIRE_LOAD)
    need(figure is not None, f"{result.size.cell} {result.size.label} has no energy at "
                             f"{pipeline.WIRE_LOAD * 1e15:g} fF; the sweep runs it for each pick and first-drawn size")
    return energy_text(result, pipeline.WIRE_LOAD)


def size_result(results, size, what):
    found = [result for result in results if result.size == size]
    need(found, f"the results hold no run of the {what} {size.cell}, {size.label}")
    return found[0]


def choice_table(results, cells):
    rows = []
    for cell in cells:
        frequency = pipeline.STATED_FREQUENCY[cell]
        picked, first = pick(results, cell, frequency), size_result(results, FIRST[cell], "first-drawn")
        chosen = [picked.size.label + (" (wider than the first)" if picked.wider else ""), energy_text(picked),
                  stated_energy_text(picked)] if picked else ["no size holds it", "", ""]
        rows.append([cell, megahertz(frequency), *chosen, first.size.label, energy_text(first),
                     stated_energy_text(first)])
    header = ["cell", "stated f (MHz)", "picked size (um)", "net at 1 fF (fJ)", "net at 4 fF (fJ)",
              "first-drawn size (um)", "first at 1 fF (fJ)", "first at 4 fF (fJ)"]
    return rst_table(header, rows)


def target_table(results, cells):
    rows = []
    for cell in cells:
        frequency = pipeline.STATED_FREQUENCY[cell]
        picked = pick(results, cell, frequency)
        target = TARGETS[cell]
        if picked is None:
            rows.append([cell, femtojoules(target), "", "not reached, no size holds the stated frequency",
                         limit(results, None, cell, frequency)])
        elif picked.net <= target:
            rows.append([cell, femtojoules(target), femtojoules(picked.net), "reached", ""])
        else:
            rows.append([cell, femtojoules(target), femtojoules(picked.net),
                         f"over by {femtojoules(picked.net - target)}", limit(results, picked, cell, frequency)])
    return rst_table(["cell", "expected at most (fJ)", "picked (fJ)", "result", "what limits it"], rows)


def lower_table(results, cells):
    """The least-energy size at each ladder frequency below the stated one, and what it saves against the pick."""
    rows = []
    for cell in cells:
        stated = pipeline.STATED_FREQUENCY[cell]
        picked = pick(results, cell, stated)
        for frequency in [step for step in LADDER if step < stated]:
            found = pick(results, cell, frequency)
            if found is None:
                rows.append([cell, megahertz(frequency), "no size holds it", "", ""])
                continue
            saving = ""
            if picked is not None:
                saving = f"{femtojoules(picked.net - found.net)} ({(picked.net - found.net) / picked.net:.0%})"
            rows.append([cell, megahertz(frequency), found.size.label, femtojoules(found.net), saving])
    return rst_table(["cell", "f (MHz)", "least-energy size (um)", "net at 1 fF (fJ)", "saves against the pick (fJ)"],
                     rows)


def grid_energy(cell, path=ENERGY_TABLE):
    """The energy grid's net energy of the cell at the sweep's energy point, from doc/energy_table.rst, in J."""
    path = Path(path)
    need(path.is_file(), f"no energy table {path}")
    lines = path.read_text().splitlines()
    starts = [index for index in range(len(lines) - 1) if lines[index] == cell and set(lines[index + 1]) == {"~"}]
    need(len(starts) == 1, f"{path.name} has {len(starts)} sections for {cell}, expected one")
    rules = [index for index in range(starts[0] + 2, len(lines)) if lines[index].startswith("=")]
    need(len(rules) >= 3, f"{path.name} has no whole table for {cell}")
    columns = table_columns(lines[rules[0]])
    try:
        header = table_cells(lines[rules[0] + 1], columns)
        body = [table_cells(line, columns) for line in lines[rules[1] + 1:rules[2]]]
    except ValueError as error:
        raise SizingError(f"{path.name}: {error}") from None
    need("net (fJ)" in header and header[:3] == ["corner", "f (MHz)", "VDC (V)"], f"{path.name}: the {cell} table has "
                                                                                  f"columns {header}")
    wanted = [ENERGY_CORNER, megahertz(ENERGY_FREQUENCY), f"{ENERGY_VDC:g}"]
    found = [cells for cells in body if cells[:3] == wanted]
    need(len(found) == 1, f"{path.name} has {len(found)} rows of {cell} at {', '.join(wanted)}, expected one")
    text = found[0][header.index("net (fJ)")]
    try:
        return float(text) * 1e-15
    except ValueError:
        raise SizingError(f"{path.name} gives {cell}'s net energy as {text!r}") from None


def grid_table(results, cells, path=ENERGY_TABLE):
    """The library's size of each cell in the sweep against the energy grid, which must agree."""
    rows = []
    for cell in cells:
        drawn = size_result(results, library_size(cell), "library's")
        need(drawn.net is not None, f"the library's {cell} has no energy figure in the sweep")
        grid = grid_energy(cell, path)
        difference = (drawn.net - grid) / grid
        need(abs(difference) <= GRID_AGREEMENT, f"the library's {cell} takes {femtojoules(drawn.net)} fJ in the sweep and "
                                                f"{femtojoules(grid)} fJ in the energy grid, {difference:+.1%} apart")
        rows.append([cell, drawn.size.label, femtojoules(drawn.net), femtojoules(grid),
                     f"{round(difference, 3) + 0.0:+.1%}"])
    return rst_table(["cell", "library's size (um)", "sweep (fJ)", "energy grid (fJ)", "difference"], rows)


def sweep_command(report):
    if report.get("whole"):
        return COMMAND
    cells = "".join(f" --cell {cell}" for cell in report.get("cells", [])) if report.get("cells") != list(CELLS) else ""
    return f"python -m herecov.sim.cell_sizing sweep{cells}{' --uniform' if report.get('uniform_only') else ''}"


def tables(report, results, energy_table=ENERGY_TABLE):
    cells = [cell for cell in CELLS if any(result.size.cell == cell for result in results)]
    text = [f".. Written by herecov/sim/cell_sizing.py from the results of ``{sweep_command(report)}``; rerun it "
            "instead of editing.", ""]
    if not report.get("whole"):
        text += ["These tables hold part of the size list only.", ""]
    for cell in cells:
        text += [cell, "^" * len(cell), "", sweep_table(results, cell), ""]
    for title, table in (("Choice", choice_table(results, cells)), ("Expected energy", target_table(results, cells)),
                         ("Lower frequencies", lower_table(results, cells)),
                         ("Against the energy grid", grid_table(results, cells, energy_table))):
        text += [title, "^" * len(title), "", table, ""]
    return "\n".join(text)


def failures(results):
    """Every failed build or run, as lines for the command line."""
    lines = []
    for result in results:
        where = f"{result.size.cell} {result.size.label}"
        if result.error:
            lines.append(f"{where}: {result.error}")
        for figure in result.energies.values():
            if figure.error:
                lines.append(f"{where} energy at {figure.wire * 1e15:g} fF: {figure.error}")
        for runs in result.runs.values():
            lines += [f"{where} {run.mode} at {run.corner}, {megahertz(run.frequency)} MHz: {run.error}"
                      for run in runs if run.error]
    return lines


def write_tables(path=RESULTS, out=None, energy_table=ENERGY_TABLE):
    report, results = read_results(path)
    out = Path(out) if out else (TABLE if report.get("whole") else PARTIAL_TABLE)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tables(report, results, energy_table))
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.cell_sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("sweep", help="draw, extract and run every size, and write build/cell_sizing/results.json")
    run.add_argument("--cell", action="append", choices=CELLS, help="only this cell; may be given more than once")
    run.add_argument("--uniform", action="store_true", help="only the sizes whose tree is one width throughout")
    run.add_argument("--workers", type=int, default=WORKERS, help="extractions and ngspice runs at a time")
    run.add_argument("--resume", action="store_true", help="keep the records of sizes that results.json already holds")
    table = commands.add_parser("table", help="write the tables from the results")
    table.add_argument("results", type=Path, nargs="?", default=RESULTS)
    table.add_argument("--out", type=Path, help="default: doc/cell_sizing_table.rst after a whole sweep, "
                                                "build/cell_sizing/cell_sizing_table.rst after part of one")
    args = parser.parse_args(argv)

    try:
        if args.command == "table":
            print(f"wrote {write_tables(args.results, args.out)}")
            return 0
        cells = tuple(cell for cell in CELLS if not args.cell or cell in args.cell)
        records = sweep(cells, args.uniform, args.workers, kept_records() if args.resume else None)
        failed = failures(read_records(records))
    except (SizingError, variant.VariantError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in failed:
        print(f"error: {line}", file=sys.stderr)
    print(f"wrote {RESULTS}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
