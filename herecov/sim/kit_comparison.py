"""Energy per evaluation of pfal_xor2 and of the kit's sg13g2_xor2_1 on the same random data, in one run.

    python -m herecov.sim.kit_comparison [--write doc/kit_comparison_table.rst]

pfal_xor2 sits in the pipeline bench between pfal_buf stages. Beside it in the same deck,
sg13g2_xor2_1 takes the same vectors through two sg13g2_buf_1 drivers and drives one input of a
second sg13g2_xor2_1 and the same 1 fF of wire. Each cell under test has a source of its own, PCK2
for pfal_xor2 and VDD for the kit cell.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from herecov.sim import energy, pipeline, recompute, runs
from herecov.sim.netlist import read_printed
from herecov.sim.sizing import rst_table

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "kit_comparison"
TABLE = ROOT / "doc" / "kit_comparison_table.rst"
HEADER = ".. Written by herecov/sim/kit_comparison.py (make energy-table); rerun it instead of editing.\n"

KIT_CELL = "sg13g2_xor2_1"
KIT_DRIVER = "sg13g2_buf_1"
CELL = "pfal_xor2"
FREQUENCY = 100e6
COUNT = 40
SEED = 2

# The driver's own input takes a 50 ps ramp, and its output gives the kit cell a realistic edge.
RAMP = 50e-12

# Inputs of the kit cell change a quarter period into each cycle, well inside its window.
EDGE = 0.25

# The kit cell's output is judged an eighth of a period before each cycle ends.
SAMPLE = 0.875
HIGH_FRACTION, LOW_FRACTION = 0.9, 0.1

KIT_VECTORS = ["v(vdd_kit)", "i(vvdd_kit)", "v(kit_x)"]


@dataclass
class Comparison:
    corner: str
    pfal: float | None = None
    kit: float | None = None
    pfal_again: float | None = None
    kit_again: float | None = None
    misses: list | None = None
    error: str | None = None

    @property
    def ratio(self):
        return self.pfal / self.kit


def random_vectors(count, seed):
    rng = np.random.default_rng(seed)
    return [tuple(int(bit) for bit in row) for row in rng.integers(0, 2, size=(count, 2))]


def level_source(name, bits, vdd, period):
    """A PWL source that holds each bit for one cycle and ramps at EDGE into the cycle."""
    points = [(0.0, vdd * bits[0])]
    for cycle, (before, after) in enumerate(zip(bits, bits[1:]), start=1):
        if before != after:
            start = (cycle + EDGE) * period
            points += [(start, vdd * before), (start + RAMP, vdd * after)]
    return f"V{name} {name} 0 pwl({' '.join(f'{time:.6g} {value:.6g}' for time, value in points)})"


def connect(cell, netlist, nodes, name):
    order = pipeline.ports(cell, netlist)
    missing = [port for port in order if port not in nodes]
    if missing:
        raise runs.RunError(Path(netlist).parent, f"{cell} has ports {missing} that the bench does not drive")
    return f"X{name} {' '.join(nodes[port] for port in order)} {cell}"


def kit_lines(vectors, vdd, period, netlists):
    lines = [f"Vvdd vdd 0 {vdd}", f"Vvdd_kit vdd_kit 0 {vdd}", "Vkit_zero kit_zero 0 0"]
    for index, pin in enumerate("AB"):
        source = f"kit_s{pin.lower()}"
        lines.append(level_source(source, [vector[index] for vector in vectors], vdd, period))
        lines.append(connect(KIT_DRIVER, netlists[KIT_DRIVER], {"A": source, "X": f"kit_{pin.lower()}", "VDD": "vdd",
                                                                "VSS": "vss"}, f"kit_drive_{pin.lower()}"))
    lines.append(connect(KIT_CELL, netlists[KIT_CELL], {"A": "kit_a", "B": "kit_b", "X": "kit_x", "VDD": "vdd_kit",
                                                        "VSS": "vss"}, "kit_dut"))
    lines.append(f"Ckit_wire kit_x 0 {pipeline.ENERGY_WIRE_LOAD:g}")
    lines.append(connect(KIT_CELL, netlists[KIT_CELL], {"A": "kit_x", "B": "kit_zero", "X": "kit_z", "VDD": "vdd",
                                                        "VSS": "vss"}, "kit_load"))
    return lines


def kit_window(cycle, period):
    return cycle * period, (cycle + 1) * period


def control_lines(cycles, period):
    """Running integrals of both cells' power, read at the first and last edge, and the raw vectors."""
    first, last = cycles[0], cycles[-1]
    lines = [
        f"let p_pfal = -v(pck{energy.DUT_PHASE}) * i(vpck{energy.DUT_PHASE})",
        "let p_kit = -v(vdd_kit) * i(vvdd_kit)",
        "let running_pfal = integ(p_pfal)",
        "let running_kit = integ(p_kit)",
        f"meas tran pfal_start find running_pfal at={energy.window(first, period)[0]:.12g}",
        f"meas tran pfal_stop find running_pfal at={energy.window(last, period)[1]:.12g}",
        f"meas tran kit_start find running_kit at={kit_window(first, period)[0]:.12g}",
        f"meas tran kit_stop find running_kit at={kit_window(last, period)[1]:.12g}",
        "let e_pfal = pfal_stop - pfal_start",
        "let e_kit = kit_stop - kit_start",
        "print e_pfal e_kit",
        "set filetype=binary",
        f"write {energy.RAW_NAME} {' '.join(energy.VECTORS[:2] + KIT_VECTORS)}",
    ]
    return lines


def kit_misses(vectors, cycles, data, vdd, period):
    """Cycles in which the kit cell's output is not A ^ B near the end of the cycle."""
    misses = []
    for cycle in cycles:
        a, b = vectors[cycle]
        value = float(np.interp((cycle + SAMPLE) * period, data["time"], data["v(kit_x)"]))
        if (a ^ b and value < HIGH_FRACTION * vdd) or (not a ^ b and value > LOW_FRACTION * vdd):
            misses.append(f"{KIT_CELL} cycle {cycle} should hold {a ^ b}: {value:.3f} V")
    return misses


def compare(corner, netlists=None, folder=None):
    """Run both cells on the same random vectors and give each one's energy per evaluation."""
    comparison = Comparison(corner)
    period = 1 / FREQUENCY
    vdd = pipeline.CORNERS[corner]["vdd"]
    vectors = random_vectors(COUNT + pipeline.SETTLING_CYCLES, SEED)
    cycles = list(range(pipeline.SETTLING_CYCLES, len(vectors)))
    folder = Path(folder) if folder else BUILD / corner
    netlists = netlists or {name: pipeline.EXTRACTED / f"{name}.spice" for name in (*pipeline.CELLS, KIT_CELL, KIT_DRIVER)}
    missing = [str(path) for path in netlists.values() if not Path(path).is_file()]
    if missing:
        comparison.error = f"no extracted netlist {', '.join(missing)}; run make extracted"
        return comparison

    try:
        extra = kit_lines(vectors, vdd, period, netlists)
    except runs.RunError as error:
        comparison.error = str(error)
        return comparison
    point = pipeline.Point(CELL, corner, FREQUENCY, wire=pipeline.ENERGY_WIRE_LOAD)
    result = pipeline.simulate(point, netlists, control=control_lines(cycles, period), folder=folder, vectors=vectors,
                               extra=extra)
    if result.error:
        comparison.error = result.error
        return comparison
    try:
        printed = read_printed(folder / runs.LOG_NAME, ["e_pfal", "e_kit"])
        data = recompute.read_raw(folder / energy.RAW_NAME)
    except (runs.RunError, recompute.Disagreement) as error:
        comparison.error = str(error)
        return comparison
    comparison.misses = result.misses + kit_misses(vectors, cycles, data, vdd, period)
    if comparison.misses:
        return comparison
    comparison.pfal = printed["e_pfal"] / len(cycles)
    comparison.kit = printed["e_kit"] / len(cycles)

    # the same figures again, by numpy
    pfal = -data[energy.VECTORS[0]] * data[energy.VECTORS[1]]
    kit = -data["v(vdd_kit)"] * data["i(vvdd_kit)"]
    start, stop = energy.window(cycles[0], period)[0], energy.window(cycles[-1], period)[1]
    comparison.pfal_again = sum(recompute.parts(data["time"], pfal, start, stop)) / len(cycles)
    start, stop = kit_window(cycles[0], period)[0], kit_window(cycles[-1], period)[1]
    comparison.kit_again = sum(recompute.parts(data["time"], kit, start, stop)) / len(cycles)
    return comparison


def agree(comparison):
    return all(abs(mine - again) <= recompute.TOLERANCE * min(abs(mine), abs(again))
               for mine, again in ((comparison.pfal, comparison.pfal_again), (comparison.kit, comparison.kit_again)))


def table(comparisons):
    rows = [[comparison.corner, f"{comparison.kit * 1e15:.3f}", f"{comparison.pfal * 1e15:.3f}", f"{comparison.ratio:.2f}"]
            for comparison in comparisons]
    return HEADER + "\n" + rst_table(["corner", f"{KIT_CELL} (fJ)", f"{CELL} (fJ)", "PFAL / kit"], rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.kit_comparison")
    parser.add_argument("--write", type=Path, help="write the table here")
    args = parser.parse_args(argv)

    with ThreadPoolExecutor(max_workers=2) as pool:
        comparisons = list(pool.map(compare, ("tt", "ss")))
    failed = False
    for comparison in comparisons:
        if comparison.error or comparison.misses:
            print(f"{comparison.corner}: {comparison.error or '; '.join(comparison.misses)}")
            failed = True
            continue
        print(f"{comparison.corner}: {KIT_CELL} {comparison.kit * 1e15:.3f} fJ, {CELL} {comparison.pfal * 1e15:.3f} fJ "
              f"per evaluation, ratio {comparison.ratio:.3f}; numpy gives {comparison.kit_again * 1e15:.3f} fJ and "
              f"{comparison.pfal_again * 1e15:.3f} fJ")
        if not agree(comparison):
            print(f"{comparison.corner}: numpy disagrees by more than {recompute.TOLERANCE:.0%}")
            failed = True
    if failed:
        return 1
    text = table(comparisons)
    print(text, end="")
    if args.write:
        args.write.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
