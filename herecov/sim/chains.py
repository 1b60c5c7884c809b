"""Six-stage chains of pfal_xor2 and dcdb_xor2, each used as a buffer with B at 0, at every VDC.

    python -m herecov.sim.chains

Each stage has a PCK and a VDC source of its own. ngspice integrates each source over the cycles
of the data, and numpy integrates the raw vectors again.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from herecov.sim import energy, pipeline, recompute, runs
from herecov.sim.netlist import read_printed

CHAIN_CELLS = ("pfal_xor2", "dcdb_xor2")
CHAIN_FREQUENCY = 100e6
CHAIN_CYCLES = list(range(pipeline.SETTLING_CYCLES, pipeline.SETTLING_CYCLES + len(pipeline.chain_sequence())))


@dataclass
class Chain:
    point: pipeline.Point
    pck: dict = field(default_factory=dict)
    vdc: dict = field(default_factory=dict)
    again: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    error: str | None = None

    # a DCDB stage's mean foot voltage in the judged part of its hold quarters
    feet: dict = field(default_factory=dict)

    @property
    def per_stage(self):
        """PCK's net energy and the VDC energy, lost in either sense, per stage and cycle."""
        return sum(self.pck[stage] + abs(self.vdc[stage]) for stage in self.pck) / len(self.pck) / len(CHAIN_CYCLES)


def chain_window(stage, period):
    return CHAIN_CYCLES[0] * period + stage * period / 4, (CHAIN_CYCLES[-1] + 1) * period + stage * period / 4


FEET = "feet.txt"


def chain_lines(stages, period, dcdb=False):
    lines, printed, vectors = [], [], []
    for stage in range(1, stages + 1):
        start, stop = chain_window(stage, period)
        for name, voltage, current in (("pck", f"v(pck{stage})", f"i(vpck{stage})"),
                                       ("vdc", f"v(vdc_stage{stage})", f"i(vvdc_stage{stage})")):
            lines += [f"let p_{name}_{stage} = -{voltage} * {current}",
                      f"let running_{name}_{stage} = integ(p_{name}_{stage})",
                      f"meas tran start_{name}_{stage} find running_{name}_{stage} at={start:.12g}",
                      f"meas tran stop_{name}_{stage} find running_{name}_{stage} at={stop:.12g}",
                      f"let e_{name}_{stage} = stop_{name}_{stage} - start_{name}_{stage}"]
            printed.append(f"e_{name}_{stage}")
            vectors += [voltage, current]
    lines += [f"print {' '.join(printed)}", "set filetype=binary", f"write {energy.RAW_NAME} {' '.join(vectors)}"]
    if dcdb:
        lines.append(f"wrdata {FEET} {' '.join(f'v(xstage{stage}.foot)' for stage in range(1, stages + 1))}")
    return lines


def hold_feet(path, stages, period):
    """Each stage's foot voltage, averaged over the judged part of its hold quarters."""
    columns = [f"v(xstage{stage}.foot)" for stage in range(1, stages + 1)]
    # the stop time and whole cycles of pipeline.build in chain mode, whose last stage is the load
    cycles = len(pipeline.settle(pipeline.chain_sequence())) + 1
    stop = cycles * period + (stages + 1) * period / 4
    data = runs.read_wrdata(path, columns, stop=stop, period=period, cycles=cycles + (stages + 1) // 4)
    feet = {}
    for stage, column in enumerate(columns, start=1):
        values = []
        for cycle in CHAIN_CYCLES:
            start, end = pipeline.hold_window(cycle, stage, period)
            inside = (data["time"] >= start) & (data["time"] <= end)
            values += list(data[column][inside])
        feet[stage] = sum(values) / len(values)
    return feet


def measure_chain(cell, corner, vdc, stages=6):
    """Energy of every stage of a chain, from ngspice and again from the raw vectors by numpy."""
    point = pipeline.Point(cell, corner, CHAIN_FREQUENCY, vdc=vdc, mode="chain", stages=stages, well=True,
                           step_fraction=energy.STEP_FRACTION, wire=pipeline.ENERGY_WIRE_LOAD)
    chain = Chain(point)
    folder = energy.BUILD / "chains" / f"{point.name}_vdc{vdc:g}"
    period = 1 / point.frequency
    result = pipeline.simulate(point, own_vdc=tuple(f"stage{stage}" for stage in range(1, stages + 1)),
                               control=chain_lines(stages, period, pipeline.CELLS[cell].dcdb), folder=folder)
    chain.misses, chain.error = result.misses, result.error
    if result.error or result.misses:
        return chain
    try:
        printed = read_printed(folder / runs.LOG_NAME,
                               [f"e_{name}_{stage}" for stage in range(1, stages + 1) for name in ("pck", "vdc")])
        data = recompute.read_raw(folder / energy.RAW_NAME)
        for stage in range(1, stages + 1):
            for name, store, voltage, current in (("pck", chain.pck, f"v(pck{stage})", f"i(vpck{stage})"),
                                                  ("vdc", chain.vdc, f"v(vdc_stage{stage})", f"i(vvdc_stage{stage})")):
                store[stage] = printed[f"e_{name}_{stage}"]
                power = -data[voltage] * data[current]
                chain.again[name, stage] = sum(recompute.parts(data["time"], power, *chain_window(stage, period)))
        if pipeline.CELLS[cell].dcdb:
            chain.feet = hold_feet(folder / FEET, stages, period)
    except (runs.RunError, recompute.Disagreement, KeyError, ValueError) as error:
        chain.error = str(error)
    return chain


def chain_disagreements(chain):
    found = []
    for (name, stage), again in chain.again.items():
        mine = (chain.pck if name == "pck" else chain.vdc)[stage]
        if not recompute.agrees(mine, again, chain.pck[stage]):
            found.append(f"stage {stage} {name}: ngspice {mine:.6g} J, numpy {again:.6g} J")
    return found


def main():
    jobs = [(cell, corner, vdc) for corner in energy.CORNERS for vdc in energy.VDCS for cell in CHAIN_CELLS]
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        chains = list(pool.map(lambda job: measure_chain(*job), jobs))
    failed = False
    for chain in chains:
        label = f"{chain.point.cell} chain at {chain.point.corner}, VDC {chain.point.vdc:g} V"
        if chain.error or chain.misses:
            print(f"{label}: {chain.error or f'loses data in {len(chain.misses)} holds'}")
            failed |= bool(chain.error)
            continue
        disagreements = chain_disagreements(chain)
        failed |= bool(disagreements)
        stages = ", ".join(f"{(chain.pck[stage] + abs(chain.vdc[stage])) / len(CHAIN_CYCLES) * 1e15:.2f}"
                           for stage in chain.pck)
        print(f"{label}: {chain.per_stage * 1e15:.3f} fJ per stage and cycle ({stages} fJ by stage)"
              + "".join(f"; {line}" for line in disagreements))
        if chain.feet:
            print(f"  foot in hold by stage: {', '.join(f'{chain.feet[stage]:.2f}' for stage in chain.feet)} V")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
