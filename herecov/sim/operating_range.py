"""Operating range of the central cells in the pipeline bench, run as ``python -m herecov.sim.operating_range``.

It writes doc/operating_range_table.rst and prints a pending row for every point at which a cell
loses data.
"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from herecov.sim import pipeline
from herecov.sim.sizing import rst_table

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "doc" / "operating_range_table.rst"
HEADER = ".. Written by herecov/sim/operating_range.py (make bench); rerun it instead of editing.\n"

FREQUENCIES = [100e6, 200e6, 500e6, 1e9]
VDCS = [0.1, 0.2, 0.25, 0.3]

# Points added evenly between the last frequency that works and the first that fails.
FINER_STEPS = 3

# the cell and mode of each series, and the corners it runs at
SERIES = [
    ("pfal_buf", "gate", None, ("tt", "ss")),
    ("pfal_buf", "chain", None, ("tt", "ss")),
    ("pfal_xor2", "gate", None, ("tt", "ss")),
    ("pfal_xor2", "chain", None, ("tt", "ss")),
    ("pfal_maj3", "gate", None, ("tt", "ss")),
    ("pfal_maj3", "chain", None, ("tt", "ss")),
    ("dcdb_xor2", "gate", None, ("tt", "ss")),
    ("dcdb_xor2", "chain", None, ("tt", "ss")),

    # every DCDB path ends in a pfal_buf (design review finding 3)
    ("dcdb_xor2", "gate", "pfal_buf", ("ss",)),
]

# The half-step check reruns the highest working point and the first failing one of this series.
HALF_STEP_SERIES = ("pfal_xor2", "gate", None, "ss", pipeline.swing.VDC)


@dataclass(frozen=True)
class Series:
    cell: str
    mode: str
    load: str | None
    corner: str
    vdc: float

    def point(self, frequency, **changes):
        return pipeline.Point(self.cell, self.corner, frequency, vdc=self.vdc, mode=self.mode, load=self.load,
                              **changes)

    @property
    def label(self):
        mode = f"{self.mode} into {self.load}" if self.load else self.mode
        return f"{self.cell} {mode}"


def every_series():
    found = []
    for cell, mode, load, corners in SERIES:
        vdcs = VDCS if pipeline.CELLS[cell].dcdb and load is None else [pipeline.swing.VDC]
        found += [Series(cell, mode, load, corner, vdc) for corner in corners for vdc in vdcs]
    return found


def highest(results):
    """Highest frequency below the first miss, or None, with the frequency of a run that failed below it."""
    best = None
    for result in sorted(results, key=lambda result: result.point.frequency):
        if result.error is not None:
            return best, result.point.frequency
        if result.misses:
            return best, None
        best = result.point.frequency
    return best, None


def finer(results):
    """Frequencies between the last that works and the first that fails, when both are known."""
    ordered = sorted(results, key=lambda result: result.point.frequency)
    for below, above in zip(ordered, ordered[1:]):
        if below.follows and above.error is None and above.misses:
            low, high = below.point.frequency, above.point.frequency
            return [low + (high - low) * step / (FINER_STEPS + 1) for step in range(1, FINER_STEPS + 1)]
        if not below.follows:
            return []
    return []


def megahertz(frequency):
    return f"{frequency / 1e6:g}"


def verdict(result):
    if result.error is not None:
        return "run failed"
    if result.misses:
        return f"loses data, {len(result.misses)} of {result.holds}"
    return "follows"


def volts(value):
    return f"{round(value, 3) + 0.0:.3f}"


def vdc_text(series):
    return f"{series.vdc:g}" if pipeline.CELLS[series.cell].dcdb else ""


def report(by_series, half_step):
    summary, points = [], []
    for series, results in by_series.items():
        best, failed = highest(results)
        if failed is not None:
            text = f"unknown, run failed at {megahertz(failed)}"
        else:
            text = megahertz(best) if best else "none"
        summary.append([series.label, series.corner, vdc_text(series), text])
        for result in sorted(results, key=lambda result: result.point.frequency):
            levels = [volts(result.lowest_high), volts(result.highest_low)] if result.holds else ["", ""]
            points.append([series.label, series.corner, vdc_text(series), megahertz(result.point.frequency),
                           verdict(result), *levels])
    text = HEADER + "\n"
    text += rst_table(["cell and mode", "corner", "VDC (V)", "highest working f (MHz)"], summary) + "\n\n"
    text += rst_table(["cell and mode", "corner", "VDC (V)", "f (MHz)", "result", "lowest 1 (V)", "highest 0 (V)"],
                      points) + "\n\n"
    text += half_step + "\n"
    return text


def pending_rows(by_series):
    rows = []
    for series, results in by_series.items():
        missed = [result for result in sorted(results, key=lambda result: result.point.frequency) if result.misses]
        if not missed:
            continue
        vdc = f" VDC {series.vdc:g} V" if pipeline.CELLS[series.cell].dcdb else ""
        key = f"herecov-brief:range:{series.cell}_{series.mode}{'_into_' + series.load if series.load else ''}"
        key += f"_{series.corner}" + (f"_vdc{series.vdc:g}" if vdc else "")
        frequencies = ", ".join(megahertz(result.point.frequency) for result in missed)
        rows.append(f"{key:<52} {series.label} at {series.corner}{vdc} loses data at {frequencies} MHz. "
                    f"At {megahertz(missed[0].point.frequency)} MHz, first {missed[0].misses[0]}")
    return rows


def run_all(points, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(pipeline.simulate, points))


def half_step_check(by_series, workers):
    """Rerun the highest working point and the first failing one of one series at half the time step."""
    cell, mode, load, corner, vdc = HALF_STEP_SERIES
    series = Series(cell, mode, load, corner, vdc)
    results = sorted(by_series[series], key=lambda result: result.point.frequency)
    best, failed = highest(results)
    if failed is not None or best is None:
        return f"The half-step check of {series.label} at {corner} had no working point to rerun.", False
    first_miss = next((result for result in results if result.point.frequency > best and result.misses), None)
    chosen = [result for result in results if result.point.frequency == best] + ([first_miss] if first_miss else [])
    halves = run_all([replace(result.point, step_fraction=0.5) for result in chosen], workers)
    agree = all(half.error is None and half.follows == whole.follows for half, whole in zip(halves, chosen))
    words = [f"{megahertz(whole.point.frequency)} MHz {'follows' if whole.follows else 'loses data'} "
             f"at the normal step and {verdict(half)} at half of it" for whole, half in zip(chosen, halves)]
    text = (f"At half the time step, {series.label} at {corner}: " + "; ".join(words) + ". "
            + ("The highest working frequency stands." if agree else "The highest working frequency moves with the step."))
    return text, agree


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.operating_range")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    every = every_series()
    first = run_all([series.point(frequency) for series in every for frequency in FREQUENCIES], args.workers)
    by_series = {series: [result for result in first if series.point(result.point.frequency) == result.point]
                 for series in every}
    extra = [series.point(frequency) for series in every for frequency in finer(by_series[series])]
    for result in run_all(extra, args.workers):
        for series in every:
            if series.point(result.point.frequency) == result.point:
                by_series[series].append(result)

    half_step, agree = half_step_check(by_series, args.workers)
    text = report(by_series, half_step)
    TABLE.write_text(text)
    print(text, end="")
    for row in pending_rows(by_series):
        print(f"pending: {row}")

    failed = [result for results in by_series.values() for result in results if result.error is not None]
    for result in failed:
        print(f"{result.point.name}: run failed, {result.error}", file=sys.stderr)
    return 1 if failed or not agree else 0


if __name__ == "__main__":
    sys.exit(main())
