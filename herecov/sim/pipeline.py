"""Four-phase pipeline bench on the extracted cells.

A gate sits on phase 2 between driver stages on phase 1 and load stages on phase 3, with ideal
dual-rail data on phase 0. In chain mode a run of the same cell, used as a buffer, follows the
data through the phases. Every judged output is compared in every hold quarter with what the
cell's Verilog model gives for the same inputs.
"""

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from herecov.sim import nwell, runs, swing

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
VERILOG = ROOT / "verilog"
CONFIG = ROOT / "signoff" / "herecov.toml"

CORNERS = swing.CORNERS
SETTLING_CYCLES = 2
STEPS_PER_PERIOD = 400

# Every stage output carries the stated wire load of the library beside the next stage's inputs,
# about the 3.5 fF per rail of the first routed block. The energy grid keeps the 1 fF of an
# abutted chain.
WIRE_LOAD = 4e-15
ENERGY_WIRE_LOAD = 1e-15

# Judge the second half of each hold quarter, as the sizing study and the swing run do.
JUDGED_FROM = 0.5

# A full-swing output must reach 90% of the PCK peak, and its low rail may keep the residue
# allowance of the sizing study above 10% of the peak.
HIGH_FRACTION = 0.90
LOW_FRACTION = 0.10
RESIDUE_ALLOWANCE = 0.10

# A good run takes one time step per 400th of a period. End one that goes astray at
# twenty times that.
STEP_MARGIN = 20


@dataclass(frozen=True)
class Cell:
    inputs: tuple
    family: str
    function: object

    @property
    def dcdb(self):
        return self.family == "dcdb"


CELLS = {
    "pfal_buf": Cell(("A",), "pfal", lambda a: a),
    "pfal_xor2": Cell(("A", "B"), "pfal", lambda a, b: a ^ b),
    "pfal_maj3": Cell(("A", "B", "C"), "pfal", lambda a, b, c: a & b | b & c | c & a),
    "dcdb_xor2": Cell(("A", "B"), "dcdb", lambda a, b: a ^ b),
}

# The buffer of each family. A DCDB buffer is not drawn yet, so dcdb_xor2 with B at 0 stands in.
BUFFERS = {"pfal": ("pfal_buf", {}), "dcdb": ("dcdb_xor2", {"B": 0})}

# The other inputs under which each cell passes A on, so that it can form a chain.
CHAIN_CONSTANTS = {
    "pfal_buf": {},
    "pfal_xor2": {"B": 0},
    "pfal_maj3": {"B": 0, "C": 1},
    "dcdb_xor2": {"B": 0},
}


def buffer_constants(cell, constants=None):
    """The cell's chain constants, refused unless they make it pass A on."""
    spec = CELLS[cell]
    constants = CHAIN_CONSTANTS.get(cell) if constants is None else constants
    if constants is None:
        raise ValueError(f"{cell} names no chain constants")
    if spec.inputs[0] != "A" or set(constants) != set(spec.inputs[1:]) or set(constants.values()) - {0, 1}:
        raise ValueError(f"{cell}: chain constants {constants} do not hold every input but A at 0 or 1")
    values = [constants[pin] for pin in spec.inputs[1:]]
    if any(spec.function(bit, *values) != bit for bit in (0, 1)):
        raise ValueError(f"{cell} does not pass A on with {constants}, so it cannot form a chain")
    return dict(constants)


@dataclass
class Point:
    cell: str
    corner: str
    frequency: float
    vdc: float = swing.VDC
    mode: str = "gate"
    stages: int = 6
    load: str | None = None
    step_fraction: float = 1.0

    # A file with the models and temperature of the corner, as signoff writes one for its benches
    header: str | None = None

    # Each stage's n-well junction on its PCK, which the extraction leaves out (doc/nwell.rst)
    well: bool = False

    # wire on every stage output, in F
    wire: float = WIRE_LOAD

    # whether a DCDB gate's drivers are judged beside it
    drivers: bool = True

    @property
    def name(self):
        mode = f"chain{self.stages}" if self.mode == "chain" else self.mode
        parts = [self.cell, mode, self.corner, f"{self.frequency / 1e6:g}MHz"]
        if CELLS[self.cell].dcdb:
            parts.append(f"vdc{self.vdc:g}")
        if self.load:
            parts.append(f"into_{self.load}")
        if self.step_fraction != 1.0:
            parts.append(f"step{self.step_fraction:g}")
        if self.well:
            parts.append("well")
        if self.wire != WIRE_LOAD:
            parts.append(f"wire{self.wire * 1e15:g}fF")
        return "_".join(parts)


@dataclass
class Result:
    point: Point
    holds: int = 0
    misses: list = field(default_factory=list)

    # lowest 1 and highest 0 of each judged cell
    levels: dict = field(default_factory=dict)
    error: str | None = None

    @property
    def follows(self):
        return self.error is None and not self.misses

    @property
    def lowest_high(self):
        return self.levels.get(self.point.cell, (np.inf, -np.inf))[0]

    @property
    def highest_low(self):
        return self.levels.get(self.point.cell, (np.inf, -np.inf))[1]


# stimulus

def sequence(cell):
    """Input vectors in which every vector comes right after two cycles of the opposite output.

    Each vector of the truth table is a target once. The two vectors before it are taken in turn
    from those with the opposite output, so that every target meets more than one of them.
    """
    spec = CELLS[cell]
    vectors = list(itertools.product((0, 1), repeat=len(spec.inputs)))
    order = []
    for index, target in enumerate(vectors):
        opposite = [vector for vector in vectors if spec.function(*vector) != spec.function(*target)]
        order += [opposite[index % len(opposite)], opposite[(index + 1) % len(opposite)], target]
    return order


def settle(order):
    """The sequence with its last two vectors repeated in front, for the settling cycles."""
    return order[-SETTLING_CYCLES:] + order


# expected values from the Verilog model

def model_outputs(cell, vectors, folder, model=None):
    """Y of the cell's Verilog model in the hold quarter of each vector, in four-phase order."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise runs.RunError(ROOT, f"{tool} is not on the PATH")
    model = Path(model) if model else VERILOG / f"{cell}.v"
    if not model.is_file():
        raise runs.RunError(ROOT, f"no Verilog model {model}")
    inputs = CELLS[cell].inputs
    rails = [name for pin in inputs for name in (pin, f"{pin}_b")]
    lines = [
        "`timescale 1ns / 1ps",
        "module pipeline_tb;",
        f"  reg PCK = 0, {', '.join(f'{name} = 0' for name in rails)};",
        "  wire Y, Y_b;",
        f"  {cell} dut ({', '.join(f'.{name}({name})' for name in rails)}, .PCK(PCK), .Y(Y), .Y_b(Y_b));",
        "  initial begin",
    ]
    # Keep every step well past the models' setup and hold windows, which reach 0.9 ns.
    for vector in vectors:
        values = ", ".join(f"{pin} = {bit}, {pin}_b = {1 - bit}" for pin, bit in zip(inputs, vector))
        lines += [
            f"    {values.replace(', ', '; ')};",
            "    #5 PCK = 1;",
            "    #5 $display(\"hold %b %b\", Y, Y_b);",
            f"    {'; '.join(f'{name} = 0' for name in rails)};",
            "    #5 PCK = 0;",
            "    #5;",
        ]
    lines += ["    $finish;", "  end", "endmodule", ""]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.v").write_text("\n".join(lines))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "bench.vvp"), str(folder / "bench.v"), str(model)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise runs.RunError(folder, f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(folder / "bench.vvp")], capture_output=True, text=True)
    if ran.returncode != 0:
        raise runs.RunError(folder, f"vvp failed: {ran.stderr.strip()}")

    values = []
    for line in ran.stdout.splitlines():
        match = re.fullmatch(r"hold (\S) (\S)", line.strip())
        if not match:
            continue
        pair = match[1] + match[2]
        if pair not in ("10", "01"):
            raise runs.RunError(folder, f"the model gives Y, Y_b = {pair} for vector {vectors[len(values)]}")
        values.append(int(pair == "10"))
    if len(values) != len(vectors):
        raise runs.RunError(folder, f"the model gave {len(values)} holds for {len(vectors)} vectors")
    return values


# decks

BUILD = ROOT / "build" / "pipeline"


def runs_folder(*parts):
    return BUILD.joinpath(*parts)


def ports(cell, netlist):
    """Port order of the cell's subcircuit in its extracted netlist."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, flags=re.M | re.I)
    if not match:
        raise runs.RunError(Path(netlist).parent, f"{Path(netlist).name} has no subcircuit {cell}")
    return match[1].split()


class Deck:
    """An ngspice deck of stages on trapezoid power clocks, one source per stage's phase."""

    def __init__(self, point, period, vdd, netlists, cycles, own_vdc=()):
        self.point = point
        self.own_vdc = own_vdc
        self.cycles = cycles
        self.period = period
        self.vdd = vdd
        self.netlists = netlists
        self.lines = []
        self.clocks = {}
        self.loads = []

    def clock(self, phase):
        """Node of a PCK on this phase, with its own source."""
        name = f"pck{phase}"
        if name not in self.clocks:
            bits = [1] * (self.cycles + 1)
            self.clocks[name] = f"V{name} {name} 0 pwl({swing.trapezoid(bits, self.vdd, self.period, phase * self.period / 4)})"
        return name

    def stage(self, name, cell, phase, inputs, output):
        """A stage whose input pairs come from the nodes in inputs, by pin; a number is a constant rail pair."""
        pins = {}
        for pin, source in inputs.items():
            if isinstance(source, int):
                pins[pin], pins[f"{pin}_b"] = self.constant(name, pin, source, phase - 1)
            else:
                pins[pin], pins[f"{pin}_b"] = source, f"{source}_b"
        vdc = f"vdc_{name}" if name in self.own_vdc else "vdc"
        pins |= {"Y": output, "Y_b": f"{output}_b", "PCK": self.clock(phase), "VSS": "vss", "VDC": vdc}
        order = ports(cell, self.netlists[cell])
        self.lines.append(f"X{name} {' '.join(pins[port] for port in order)} {cell}")
        if self.point.well:
            self.lines += nwell.junction_lines(name, cell, pins["PCK"], "vss")
        self.loads += [output, f"{output}_b"]

    def constant(self, name, pin, bit, phase):
        """A constant input pair: the rail of the value follows the phase before, the other stays at 0."""
        high, low = f"{name}_{pin.lower()}_{bit}", f"{name}_{pin.lower()}_{1 - bit}"
        bits = [1] * (self.cycles + 1)
        self.lines.append(f"V{high} {high} 0 pwl({swing.trapezoid(bits, self.vdd, self.period, phase * self.period / 4)})")
        self.lines.append(f"V{low} {low} 0 0")
        return (high, low) if bit else (low, high)

    def data(self, name, bits):
        """An ideal dual-rail source on phase 0."""
        self.lines.append(f"V{name} {name} 0 pwl({swing.trapezoid(bits, self.vdd, self.period, 0.0)})")
        self.lines.append(f"V{name}_b {name}_b 0 pwl({swing.trapezoid([1 - bit for bit in bits], self.vdd, self.period, 0.0)})")

    def text(self, corner, probes, stop, control=(), extra=()):
        settings = CORNERS[corner]
        step = self.period / STEPS_PER_PERIOD * self.point.step_fraction
        limit = int(STEP_MARGIN * stop / step)
        head = [
            f"* {self.point.name}",
            *([f".include {self.point.header}"] if self.point.header else
              [f".lib cornerMOSlv.lib {settings['library']}", f".temp {settings['temperature']}"]),
            *[f".include {path}" for path in sorted(set(map(str, self.netlists.values())))],
            *(nwell.model_lines(corner) if self.point.well else []),
            "Vvss vss 0 0",
            f"Vvdc vdc 0 {self.point.vdc}",
            *[f"Vvdc_{name} vdc_{name} 0 {self.point.vdc}" for name in self.own_vdc],
            *self.clocks.values(),
            *self.lines,
            *[f"Cwire_{node} {node} 0 {self.point.wire:g}" for node in self.loads],
            *extra,
            *runs.control_head(limit),
            f"tran {step:.12g} {stop:.12g} 0 {step:.12g}",
            f"wrdata pipeline.txt {' '.join(f'v({node})' for node in probes)}",
            *control,
            ".endc",
            ".end",
        ]
        return "\n".join(head) + "\n"


@dataclass(frozen=True)
class Judged:
    """A stage whose output is judged: its output node, phase, cell and the stage it follows."""

    output: str
    phase: int
    cell: str
    label: str
    source: str | None

    # the input whose data a first stage follows, and whether it is judged on the whole vector
    input: int = 0
    whole: bool = False


def build(point, vectors, netlists, vdd, own_vdc=(), control=(), extra=()):
    """The deck of a point, the stages to judge, the stop time, the period and the whole cycles.

    The stages named in own_vdc get a VDC source each, extra lines join the circuit and control
    lines follow the transient.
    """
    period = 1 / point.frequency
    cycles = len(vectors) + 1
    deck = Deck(point, period, vdd, netlists, cycles, own_vdc)
    spec = CELLS[point.cell]
    judged = []

    if point.mode == "gate":
        buffer, constants = BUFFERS[spec.family]
        for index, pin in enumerate(spec.inputs):
            source = f"d{pin.lower()}"
            deck.data(source, [vector[index] for vector in vectors])
            deck.stage(f"drive_{pin.lower()}", buffer, 1, {"A": source, **constants}, f"x{pin.lower()}")

            # Judge a DCDB driver too, because it sits where a chain's foot is high and the cell
            # under test where it is low.
            if spec.dcdb and point.drivers:
                judged.append(Judged(f"x{pin.lower()}", 1, buffer, f"{buffer} driving {pin}", None, input=index))
        deck.stage("dut", point.cell, 2, {pin: f"x{pin.lower()}" for pin in spec.inputs}, "y")
        judged.append(Judged("y", 2, point.cell, point.cell, None, whole=True))
        load = point.load or buffer
        deck.stage("load", load, 3, {"A": "y", **BUFFERS[CELLS[load].family][1]}, "z")
        if point.load:
            judged.append(Judged("z", 3, load, f"{load} after {point.cell}", "y"))
    elif point.mode == "chain":
        constants = buffer_constants(point.cell)
        deck.data("d", [vector[0] for vector in vectors])
        previous = None
        for index in range(1, point.stages + 1):
            output = f"s{index}"
            deck.stage(f"stage{index}", point.cell, index, {"A": previous or "d", **constants}, output)
            judged.append(Judged(output, index, point.cell, f"stage {index}", previous))
            previous = output

        # One more stage, not judged, so that the last judged stage has a real load too.
        deck.stage("load", point.cell, point.stages + 1, {"A": previous, **constants}, "z")
    else:
        raise ValueError(f"unknown mode {point.mode}")

    last_phase = max(stage.phase for stage in judged) + 1
    stop = cycles * period + last_phase * period / 4
    probes = [node for stage in judged for node in (stage.output, f"{stage.output}_b")]
    return deck.text(point.corner, probes, stop, control, extra), judged, stop, period, cycles + last_phase // 4


# judging

def hold_window(cycle, phase, period):
    """The judged part of the hold quarter in which a stage on this phase holds vector cycle."""
    quarter = period / 4
    start = cycle * period + (phase + 2) * quarter
    return start + JUDGED_FROM * quarter, start + quarter


def thresholds(cell, vdd, vdc):
    """Highest 0 and lowest 1 that an output of the cell may show in hold."""
    if CELLS[cell].dcdb:
        levels = stated_levels(cell)

        # At the library's VDC levels that cross are a garbled statement. At another VDC the
        # stated expressions may cross, and then the cell has no stated swing there.
        highest_zero, lowest_one = (swing.evaluate(level, vdd, swing.VDC) for level in levels)
        if not highest_zero < lowest_one:
            raise ValueError(f"{cell} states a highest 0 of {highest_zero:.3f} V, not below its lowest 1 of "
                             f"{lowest_one:.3f} V, at VDC {swing.VDC} V")
        return tuple(swing.evaluate(level, vdd, vdc) for level in levels)
    return LOW_FRACTION * vdd + RESIDUE_ALLOWANCE, HIGH_FRACTION * vdd


def stated_levels(cell, config=None):
    """The cell's [highest 0, lowest 1] from signoff/herecov.toml, the same for Y and Y_b."""
    path = Path(config or CONFIG)
    try:
        entries = [entry for entry in tomllib.loads(path.read_text()).get("cell", []) if entry.get("name") == cell]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if len(entries) != 1 or not isinstance(entries[0].get("levels"), dict):
        raise ValueError(f"{path.name} states no levels for {cell}")
    levels = entries[0]["levels"]
    if set(levels) != {"Y", "Y_b"}:
        raise ValueError(f"{cell} states levels for {', '.join(sorted(levels))}, not for Y and Y_b")
    if levels["Y"] != levels["Y_b"]:
        raise ValueError(f"{cell} states different levels for Y and Y_b")
    if not isinstance(levels["Y"], list) or len(levels["Y"]) != 2:
        raise ValueError(f"{cell} states {levels['Y']!r}, not a highest 0 and a lowest 1")
    return levels["Y"]


def judge(result, data, judged, expected, period, vdd):
    """Compare every judged output in the judged part of every hold quarter with the model."""
    time = data["time"]
    for stage in judged:
        highest_zero, lowest_one = thresholds(stage.cell, vdd, result.point.vdc)
        crossed = highest_zero >= lowest_one
        if crossed:
            result.misses.append(f"{stage.label}: the stated levels cross at VDC {result.point.vdc:g} V, a highest 0 "
                                 f"of {highest_zero:.3f} V against a lowest 1 of {lowest_one:.3f} V")
        for cycle, bit in enumerate(expected[stage.output]):
            if cycle < SETTLING_CYCLES:
                continue
            start, stop = hold_window(cycle, stage.phase, period)
            inside = (time >= start) & (time <= stop)
            if inside.sum() < 2:
                raise runs.RunError(BUILD, f"{stage.label} cycle {cycle}: fewer than two time points in hold")
            high_node, low_node = (stage.output, f"{stage.output}_b") if bit else (f"{stage.output}_b", stage.output)
            high = data[f"v({high_node})"][inside]
            low = data[f"v({low_node})"][inside]
            lowest_high, highest_low = result.levels.get(stage.cell, (np.inf, -np.inf))
            result.levels[stage.cell] = (min(lowest_high, float(high.min())), max(highest_low, float(low.max())))
            result.holds += 1
            if not crossed and (high.min() < lowest_one or low.max() > highest_zero):
                result.misses.append(f"{stage.label} cycle {cycle} should hold {bit}: high rail down to "
                                     f"{high.min():.3f} V, low rail up to {low.max():.3f} V")
    if result.holds == 0:
        raise runs.RunError(BUILD, "no hold was judged")
    return result


def expected_values(point, vectors, judged, folder, model=None):
    """The value each judged output should hold in each cycle, from the cells' Verilog models.

    model replaces the Verilog model of the point's own cell, for the planted wrong model.
    """
    def model_of(cell):
        return model if cell == point.cell else None

    expected = {}
    for stage in judged:
        if stage.whole:
            expected[stage.output] = model_outputs(stage.cell, vectors, folder / stage.output, model_of(stage.cell))
            continue

        # A stage used as a buffer: its model's answer to a 0 and a 1, applied to what it follows.
        constants = buffer_constants(stage.cell)
        rest = tuple(constants[pin] for pin in CELLS[stage.cell].inputs[1:])
        answers = model_outputs(stage.cell, [(0, *rest), (1, *rest)], folder / stage.output, model_of(stage.cell))
        before = expected[stage.source] if stage.source else [vector[stage.input] for vector in vectors]
        expected[stage.output] = [answers[bit] for bit in before]
    return expected


def chain_sequence():
    """Data bits for a chain, with every bit right after two of the opposite value."""
    return [(bit,) for bit in (0, 0, 1, 1, 1, 0, 1, 1, 0, 0, 0, 1)]


def simulate(point, netlists=None, model=None, own_vdc=(), control=(), folder=None, vectors=None, extra=()):
    """Run one point and judge it. A run that cannot be judged is an error, never a pass.

    own_vdc, control and extra go to build, for benches that measure more in the same run.
    vectors, settling cycles included, replace the point's own sequence.
    """
    result = Result(point)
    vdd = CORNERS[point.corner]["vdd"]
    netlists = netlists or {name: EXTRACTED / f"{name}.spice" for name in CELLS}
    missing = [str(path) for path in netlists.values() if not Path(path).is_file()]
    if missing:
        result.error = f"no extracted netlist {', '.join(missing)}; run make extracted"
        return result
    folder = Path(folder) if folder else runs_folder(point.name)
    try:
        if vectors is None:
            vectors = settle(sequence(point.cell) if point.mode == "gate" else chain_sequence())
        text, judged, stop, period, cycles = build(point, vectors, netlists, vdd, own_vdc, control, extra)
        runs.run(text, folder)
        expected = expected_values(point, vectors, judged, folder / "model", model)
        columns = [f"v({node})" for stage in judged for node in (stage.output, f"{stage.output}_b")]
        data = runs.read_wrdata(folder / "pipeline.txt", columns, stop=stop, period=period, cycles=cycles)
        judge(result, data, judged, expected, period, vdd)
    except (runs.RunError, ValueError, nwell.NwellError) as error:
        result.error = str(error)
    return result


# signoff's [[bench]] of each logic cell

# Each cell is judged at its stated frequency as a gate and as a six-stage chain at tt and ss, with
# the stated wire load and VDC at the corner's value. A DCDB chain is judged at tt only, because no
# DCDB size holds one at ss (doc/dcdb_study.rst), and a DCDB gate also into a pfal_buf.
STATED_FREQUENCY = {"pfal_buf": 500e6, "pfal_xor2": 200e6, "pfal_maj3": 200e6, "dcdb_xor2": 100e6}


def stated_points(cell, corner, vdc, header=None):
    frequency = STATED_FREQUENCY[cell]
    points = [Point(cell, corner, frequency, vdc=vdc, header=header)]
    if not CELLS[cell].dcdb or corner == "tt":
        points.append(Point(cell, corner, frequency, vdc=vdc, mode="chain", header=header))
    if CELLS[cell].dcdb:
        points.append(Point(cell, corner, frequency, vdc=vdc, load="pfal_buf", header=header))
    return points


def signoff_figures(cell, results, vdd, vdc):
    """The figures that signoff judges, as name and value."""
    figures = {"mismatches": sum(len(result.misses) for result in results),
               "holds": sum(result.holds for result in results)}
    if CELLS[cell].dcdb:
        highest_zero, lowest_one = thresholds(cell, vdd, vdc)
        levels = [result.levels[cell] for result in results if cell in result.levels]
        if not levels:
            raise ValueError(f"no hold of {cell} was judged")
        figures["highest_zero_margin"] = highest_zero - max(level[1] for level in levels)
        figures["lowest_one_margin"] = min(level[0] for level in levels) - lowest_one
    return figures


def signoff_bench(cell, environment=os.environ):
    """Run the cell's stated points at signoff's corner and print its figures."""
    global BUILD
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDC", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not environment.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; this mode runs under signoff", file=sys.stderr)
        return 2
    corner, vdd, vdc = environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_VDC"])
    if corner not in CORNERS or abs(CORNERS[corner]["vdd"] - vdd) > 1e-9:
        print(f"error: corner {corner} at {vdd} V is not one the bench knows", file=sys.stderr)
        return 2
    BUILD = Path(environment["SIGNOFF_DIR"])
    netlists = {name: EXTRACTED / f"{name}.spice" for name in CELLS} | {cell: Path(environment["SIGNOFF_NETLIST"])}
    results = [simulate(point, netlists) for point in stated_points(cell, corner, vdc, environment["SIGNOFF_HEADER"])]
    failed = [result for result in results if result.error is not None]
    for result in failed:
        print(f"error: {result.point.name}: {result.error}", file=sys.stderr)
    if failed:
        return 1
    for result in results:
        for miss in result.misses:
            print(f"{result.point.name}: {miss}")
    for name, value in signoff_figures(cell, results, vdd, vdc).items():
        print(f"{name} = {value:.6g}")
    return 0


def describe(result, netlist=None):
    """What one point gave, for the command line."""
    where = f" on {netlist}" if netlist else ""
    verdict = "run failed, " + result.error if result.error else ("follows" if result.follows else "loses data")
    return [f"{result.point.name}{where}: {verdict}",
            f"holds {result.holds}, misses {len(result.misses)}, levels {result.levels}",
            *[f"  {miss}" for miss in result.misses]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.pipeline")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("point", help="run one point and print what it gave")
    one.add_argument("cell", choices=sorted(CELLS))
    one.add_argument("--corner", choices=sorted(CORNERS), default="tt")
    one.add_argument("--frequency", type=runs.megahertz, default=100e6, help="in MHz, from 1")
    one.add_argument("--vdc", type=float, default=swing.VDC)
    one.add_argument("--mode", choices=["gate", "chain"], default="gate")
    one.add_argument("--load", choices=sorted(CELLS))
    bench = commands.add_parser("signoff", help="the cell's [[bench]] under signoff run")
    bench.add_argument("cell", choices=sorted(CELLS))
    args = parser.parse_args(argv)

    if args.command == "signoff":
        return signoff_bench(args.cell)
    result = simulate(Point(args.cell, args.corner, args.frequency, vdc=args.vdc, mode=args.mode, load=args.load))
    print("\n".join(describe(result)))
    return 0 if result.follows else 1


if __name__ == "__main__":
    sys.exit(main())
