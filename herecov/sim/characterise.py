"""Liberty views of the library at tt and ss, from ngspice runs on the extracted netlists.

    python -m herecov.sim.characterise [--jobs N] [--out build/lib] [--recharacterise CELL]

doc/characterisation.rst describes the method. The files go to build/lib; `make lib-views`
copies them over the committed ones in lib.
"""

import argparse
import itertools
import math
import os
import re
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from herecov.sim import liberty, pipeline, runs, swing

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
LIMITS = ROOT / "signoff" / "herecov.limits.toml"
LEF = ROOT / "lef"

LIBRARY_CELLS = ["pfal_tap", "pfal_fill", "pfal_buf", "pfal_xor2", "pfal_maj3", "dcdb_xor2"]

# Liberty functions of the logic cells, in the inputs of pipeline.CELLS
FUNCTIONS = {
    "pfal_buf": "A",
    "pfal_xor2": "A ^ B",
    "pfal_maj3": "(A & B) | (B & C) | (C & A)",
    "dcdb_xor2": "A ^ B",
}

# PCK slews from 20% to 80%, those of ramps of T/4 at 1 GHz, 500, 333, 200 and 100 MHz.
SLEWS = (0.15e-9, 0.3e-9, 0.45e-9, 0.75e-9, 1.5e-9)
RAMP_PER_SLEW = 1 / 0.6

# Loads of one to four fanouts of the cell's largest input capacitance, each with this much wire.
FANOUTS = (1, 2, 3, 4)
WIRE = 1e-15

# setup and hold grid
CONSTRAINT_PCK_SLEWS = (0.15e-9, 1.5e-9)
CONSTRAINT_DATA_SLEWS = (0.15e-9, 1.5e-9)

# thresholds, as shares of the PCK peak
DELAY_LEVEL = 0.5
SLEW_LEVELS = (0.2, 0.8)

# A setup or hold is met when the winning rail ends within a tenth of the PCK peak and the losing
# rail, until the winning one gets there, stays under half way from where it started to the peak.
STAND = 0.5
SETTLED = 0.9

# The data edge of a setup or hold run moves over the PCK and data ramps and this much beyond,
# and the search ends when the interval is 1/1024 of that span.
CONSTRAINT_MARGIN = 0.1e-9
SEARCH_STEPS = 10

# the time the outputs get to settle after each PCK edge
SETTLE = 1e-9

# Time steps per ramp, and the step limit as a multiple of a good run's steps. Once the waveforms
# are still, ngspice takes the largest step over and over, and where that lands a rounding error
# short of the stop time, it aborts with "timestep too small". A step that does not divide our
# round times keeps it off the stop time. Setup and hold move by less than their search step
# between 50 and 30 steps per ramp, so their runs take the coarser step.
STEPS_PER_RAMP = 50.37
CONSTRAINT_STEPS_PER_RAMP = 30.37
STEP_MARGIN = 20


class MeasureError(ValueError):
    """A waveform that does not give the figure asked for."""


@dataclass(frozen=True)
class Corner:
    name: str
    library: str
    vdd: float
    temperature: float
    vdc: float


def corners(limits=LIMITS):
    """The corners of the locked limits, with the model section that pipeline.py uses for each."""
    path = Path(limits)
    try:
        entries = tomllib.loads(path.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for entry in entries:
        name = entry.get("name")
        model = pipeline.CORNERS.get(name)
        if model is None:
            raise ValueError(f"{path.name} has corner {name}, which pipeline.py has no models for")
        try:
            vdd, temperature, vdc = float(entry["vdd"]), float(entry["temp"]), float(entry["params"]["vdc"])
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path.name}: corner {name} lacks vdd, temp or params.vdc") from None
        if abs(vdd - model["vdd"]) > 1e-9 or abs(temperature - model["temperature"]) > 1e-9:
            raise ValueError(f"{path.name}: corner {name} is {vdd} V and {temperature} C, pipeline.py has "
                             f"{model['vdd']} V and {model['temperature']} C")
        found[name] = Corner(name, model["library"], vdd, temperature, vdc)
    if not found:
        raise ValueError(f"{path.name} has no corner")
    return found


def area(cell, folder=LEF):
    """Width times height from the cell's LEF."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise ValueError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", path.read_text(), flags=re.M)
    if not match:
        raise ValueError(f"{path.name} has no SIZE")
    return float(match[1]) * float(match[2])


def ramp(slew):
    return slew * RAMP_PER_SLEW


def vectors(cell):
    return list(itertools.product((0, 1), repeat=len(pipeline.CELLS[cell].inputs)))


def output(cell, vector):
    return int(pipeline.CELLS[cell].function(*vector))


# measurements

def crossing(time, values, level, rising, after=None):
    """Time of the first crossing of level in the given direction after the time given, interpolated.

    The waveform must be on the near side of the level before it crosses, so a waveform that is
    already past the level at that time has no crossing.
    """
    time, values = np.asarray(time), np.asarray(values)
    if time.size < 2 or time.size != values.size:
        raise MeasureError("the waveform has fewer than two points or unequal columns")
    start = 0 if after is None else int(np.searchsorted(time, after))
    past = values[start:] >= level if rising else values[start:] <= level
    hits = np.flatnonzero(past[1:] & ~past[:-1])
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:.4g} V after {0 if after is None else after:.4g} s")
    index = start + int(hits[0]) + 1
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float


def edge(time, pck, out, vdd, rising, after):
    """Delay from PCK to the output at half of vdd, and the output's 20% to 80% slew."""
    reference = crossing(time, pck, DELAY_LEVEL * vdd, rising, after)
    half = crossing(time, out, DELAY_LEVEL * vdd, rising, after)
    near, far = (SLEW_LEVELS[0] * vdd, SLEW_LEVELS[1] * vdd) if rising else (SLEW_LEVELS[1] * vdd, SLEW_LEVELS[0] * vdd)
    first = crossing(time, out, near, rising, after)
    second = crossing(time, out, far, rising, first)
    if not first <= half <= second:
        raise MeasureError("the output crosses its thresholds out of order")
    return Edge(half - reference, second - first)


def charge(time, current, start, stop):
    """Charge that a source delivers between two times, from ngspice's branch current."""
    time, current = np.asarray(time), np.asarray(current)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:.4g} s and {stop:.4g} s")
    return float(-np.trapezoid(current[inside], time[inside]))


def takes(time, winner, loser, vdd, start):
    """Whether the cell settles on the winning rail without the losing rail getting half way first.

    A data edge that fights the latch after it has decided keeps the losing rail up for as long as
    PCK is high, at a level that does not depend on when the edge came, so the losing rail is
    judged only until the winning rail has settled.
    """
    time, winner, loser = np.asarray(time), np.asarray(winner), np.asarray(loser)
    inside = time >= start
    if inside.sum() < 2 or not (winner.size == loser.size == time.size):
        raise MeasureError("the waveform has fewer than two points after the start, or unequal columns")
    below = np.flatnonzero(inside & (winner < SETTLED * vdd))
    if below.size and below[-1] == time.size - 1:
        return False
    settled = below[-1] + 1 if below.size else int(np.argmax(inside))
    first = float(np.interp(start, time, loser))
    limit = first + STAND * (vdd - first)
    return bool(loser[inside & (np.arange(time.size) <= settled)].max() <= limit)


class Search:
    """Bisection for the least value at which a run works, given that it fails below it."""

    def __init__(self, low, high, step):
        if not low < high or step <= 0:
            raise ValueError(f"no search from {low} to {high} in steps of {step}")
        self.low, self.high, self.step = low, high, step
        self.works = None
        self.fails = None
        self.waiting = [high, low]

    def probes(self):
        if self.waiting:
            return list(self.waiting)
        if self.done():
            return []
        return [(self.works + self.fails) / 2]

    def record(self, value, works):
        if value in self.waiting:
            self.waiting.remove(value)
        if works:
            self.works = value if self.works is None else min(self.works, value)
        else:
            self.fails = value if self.fails is None else max(self.fails, value)
        if self.works is not None and self.fails is not None and self.fails >= self.works:
            raise MeasureError(f"the run fails at {self.fails:.4g} but works at {self.works:.4g}, below it")

    def done(self):
        if self.waiting:
            return False
        if self.works is None:
            raise MeasureError(f"the run does not work even at {self.high:.4g}")
        if self.fails is None:
            raise MeasureError(f"the run works even at {self.low:.4g}")
        return self.works - self.fails <= self.step

    def result(self):
        if not self.done():
            raise MeasureError("the search is not finished")
        return self.works


# decks

def pwl(points):
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def steady(level):
    return [(0.0, level), (1.0, level)]


@dataclass
class Transient:
    name: str
    pck: list
    rails: dict
    loads: tuple
    stop: float
    step: float

    # ngspice writes the stop time with 12 digits, and the run reader compares with it.
    def __post_init__(self):
        self.stop = float(f"{self.stop:.12g}")


class Deck:
    """Transients of one cell in one ngspice run, each from its own operating point and to its own file."""

    def __init__(self, cell, corner, netlist, title, currents=()):
        self.cell = cell
        self.corner = corner
        self.netlist = Path(netlist)
        self.title = title
        self.rails = [rail for pin in pipeline.CELLS[cell].inputs for rail in (pin, f"{pin}_b")]
        self.currents = list(currents)
        self.transients = []

    def add(self, transient):
        missing = set(self.rails) - set(transient.rails)
        if missing:
            raise ValueError(f"{transient.name} drives no {', '.join(sorted(missing))}")
        self.transients.append(transient)

    # Only the currents that a deck measures are written, since reading the data files takes time.
    def columns(self):
        return ["v(pck)", "v(y)", "v(y_b)"] + [f"i(v{source.lower()})" for source in self.currents]

    def text(self):
        if not self.transients:
            raise ValueError(f"{self.title} has no transient")
        ports = pipeline.ports(self.cell, self.netlist)
        nodes = {port: port.lower() for port in ports}
        first = self.transients[0]
        limit = max(int(STEP_MARGIN * transient.stop / transient.step) for transient in self.transients)
        lines = [
            f"* {self.title}",
            f".lib cornerMOSlv.lib {self.corner.library}",
            f".temp {self.corner.temperature:g}",
            f".include {self.netlist}",
            f"Xdut {' '.join(nodes[port] for port in ports)} {self.cell}",
            "Vvss vss 0 0",
            f"Vvdc vdc 0 {self.corner.vdc:g}",
            f"Vpck pck 0 pwl({pwl(first.pck)})",
            *[f"V{rail.lower()} {rail.lower()} 0 pwl({pwl(first.rails[rail])})" for rail in self.rails],
            "Cy y 0 1f",
            "Cy_b y_b 0 1f",
            ".option reltol=1e-4 seed=1",
            *runs.control_head(limit),
        ]
        for transient in self.transients:
            lines.append(f"alter @vpck[pwl] = [ {pwl(transient.pck)} ]")
            lines += [f"alter @v{rail.lower()}[pwl] = [ {pwl(transient.rails[rail])} ]" for rail in self.rails]
            lines += [f"alter cy = {transient.loads[0]:.6g}", f"alter cy_b = {transient.loads[1]:.6g}"]
            lines.append(f"tran {transient.step:.12g} {transient.stop:.12g} 0 {transient.step:.12g}")
            lines.append(f"wrdata {transient.name}.txt {' '.join(self.columns())}")
            lines.append("destroy all")
        lines += [".endc", ".end"]
        return "\n".join(lines) + "\n"


class Runner:
    """Runs decks in their own folders, at most jobs ngspice processes at a time."""

    def __init__(self, jobs, build=BUILD):
        self.slots = threading.Semaphore(jobs)
        self.build = Path(build)

    def run(self, deck, *folder):
        path = self.build.joinpath(deck.corner.name, deck.cell, *folder)
        with self.slots:
            runs.run(deck.text(), path)
        data = {}
        for transient in deck.transients:
            data[transient.name] = runs.read_wrdata(path / f"{transient.name}.txt", deck.columns(),
                                                    stop=transient.stop, period=transient.stop, cycles=1)
        return data


def levels(pins, bits, vdd):
    """Steady rail levels of the pins for an input vector."""
    rails = {}
    for pin, bit in zip(pins, bits):
        rails[pin] = steady(vdd if bit else 0.0)
        rails[f"{pin}_b"] = steady(0.0 if bit else vdd)
    return rails


# input capacitance

def capacitance_deck(cell, corner, netlist):
    """Each input pair swings both ways with PCK low, from every state of the other inputs."""
    inputs = pipeline.CELLS[cell].inputs
    deck = Deck(cell, corner, netlist, f"{cell} input capacitance at {corner.name}",
                currents=[rail for pin in inputs for rail in (pin, f"{pin}_b")])
    edge_ramp = ramp(SLEWS[0])
    rise, fall = 0.2e-9, 0.2e-9 + edge_ramp + SETTLE
    stop = fall + edge_ramp + SETTLE
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for state in itertools.product((0, 1), repeat=len(others)):
            rails = levels(others, state, corner.vdd)
            up = [(0.0, 0.0), (rise, 0.0), (rise + edge_ramp, corner.vdd), (fall, corner.vdd), (fall + edge_ramp, 0.0), (1.0, 0.0)]
            rails[pin] = up
            rails[f"{pin}_b"] = [(t, corner.vdd - v) for t, v in up]
            name = f"{pin.lower()}_{''.join(map(str, state)) or 'none'}"
            deck.add(Transient(name, steady(0.0), rails, (WIRE, WIRE), stop, edge_ramp / STEPS_PER_RAMP))
    return deck, (rise, fall, stop)


def input_capacitance(cell, deck, data, windows, vdd):
    """Largest charge over swing of each input rail, over both edges and every state of the others."""
    _, fall, stop = windows
    found = {}
    for transient in deck.transients:
        wave = data[transient.name]
        pin = transient.name.split("_")[0].upper()
        for rail in (pin, f"{pin}_b"):
            current = wave[f"i(v{rail.lower()})"]
            for start, end in ((0.0, fall - SETTLE / 2), (fall - SETTLE / 2, stop)):
                value = abs(charge(wave["time"], current, start, end)) / vdd
                found[rail] = max(found.get(rail, 0.0), value)
    return found


def measure_capacitance(cell, corner, runner, netlist):
    deck, windows = capacitance_deck(cell, corner, netlist)
    return input_capacitance(cell, deck, runner.run(deck, "capacitance"), windows, corner.vdd)


# max_capacitance

def fanouts(cell, corner):
    """The input pins that the output pair of a judged stage of the cell drives in the pipeline
    bench's stated points, as (cell, pin), where Y drives the pin and Y_b its complement.

    A gate's load stage is its family's buffer, or the pfal_buf that a DCDB gate also runs into,
    and a chain's next stage is the same cell. The bench also judges the drivers of a DCDB gate,
    which are the family's buffer, so where the cell is that buffer, each input it drives counts.
    """
    spec = pipeline.CELLS[cell]
    buffer = pipeline.BUFFERS[spec.family][0]
    found = set()
    for point in pipeline.stated_points(cell, corner, swing.VDC):
        if point.mode == "chain":
            found.add((cell, "A"))
            continue
        found.add((point.load or buffer, "A"))
        if spec.dcdb and buffer == cell:
            found |= {(cell, pin) for pin in spec.inputs}
    return sorted(found)


def written(capacitance):
    """A capacitance in F as the Liberty file holds it, to 0.01 fF."""
    return float(liberty.number(capacitance * 1e12, 5)) / 1e12


def max_capacitance(cell, corner, capacitances):
    """max_capacitance of Y and Y_b in F, from the input rail capacitances of every cell by name.

    Each output gets the stated wire load and the largest of its fanouts. The capacitances are
    rounded as the file holds them, so the rule gives the same value from a Liberty file as from
    the runs.
    """
    limits = {}
    for output, suffix in (("Y", ""), ("Y_b", "_b")):
        largest = max(written(capacitances[fanout][pin + suffix]) for fanout, pin in fanouts(cell, corner))
        limits[output] = written(pipeline.WIRE_LOAD + largest)
    return limits


def load_index(capacitance, limits):
    """Loads of one to four fanouts of the largest input rail, each with its wire, in F.

    The last load stretches to the largest max_capacitance where four fanouts fall short of it, so
    that no tool extrapolates the tables within the limit.
    """
    largest = max(capacitance.values())
    loads = [round((fanout * largest + WIRE) * 1e17) / 1e17 for fanout in FANOUTS]
    loads[-1] = max(loads[-1], *limits.values())
    return tuple(loads)


def library_capacitances(library, cells=None):
    """Input rail capacitances in F of the logic cells of a parsed Liberty file, by cell and rail."""
    unit = library.attributes.get("capacitive_load_unit")
    if unit != [["1", "pf"]]:
        raise liberty.LibertyError(f"capacitive_load_unit is {unit}, not (1, pf)")
    found = {}
    for cell in cells or FUNCTIONS:
        group = library.one("cell", cell)
        found[cell] = {}
        for rail in [rail for pin in pipeline.CELLS[cell].inputs for rail in (pin, f"{pin}_b")]:
            text = group.one("pin", rail).attributes.get("capacitance")
            if text is None:
                raise liberty.LibertyError(f"{cell} pin {rail} has no capacitance")
            try:
                value = float(text)
            except ValueError:
                raise liberty.LibertyError(f"{cell} pin {rail} has capacitance {text!r}, not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise liberty.LibertyError(f"{cell} pin {rail} has capacitance {text} pF")
            found[cell][rail] = value * 1e-12
    return found


# delays and slews

@dataclass
class Timing:
    """PCK to output delay and slew of each edge, from one run."""

    vector: tuple
    side: str
    rise: Edge | None
    fall: Edge | None
    pck_charge: tuple
    miss: str | None = None


def delay_deck(cell, corner, netlist, slew, load):
    """From the operating point with PCK low, PCK rises, holds and falls, with each vector held.

    Each run has the load on the output that rises, and on the other output the same load or
    none, which slows the rising output most.
    """
    deck = Deck(cell, corner, netlist, f"{cell} delays at {corner.name}, PCK slew {slew * 1e12:.0f} ps, "
                f"load {load * 1e15:.2f} fF", currents=["PCK"])
    edge_ramp = ramp(slew)
    start = 0.1e-9
    high = start + edge_ramp + edge_ramp + SETTLE
    stop = high + edge_ramp + SETTLE
    pck = [(0.0, 0.0), (start, 0.0), (start + edge_ramp, corner.vdd), (high, corner.vdd), (high + edge_ramp, 0.0), (1.0, 0.0)]
    inputs = pipeline.CELLS[cell].inputs
    for vector in vectors(cell):
        for side in ("equal", "none"):
            other = load if side == "equal" else 0.0
            pair = (load, other) if output(cell, vector) else (other, load)
            name = f"{''.join(map(str, vector))}_{side}"
            deck.add(Transient(name, pck, levels(inputs, vector, corner.vdd), pair, stop, edge_ramp / STEPS_PER_RAMP))
    return deck, (start, high, stop)


def timings(cell, deck, data, windows, vdd):
    """Each run's edges."""
    start, high, stop = windows
    found = []
    for transient in deck.transients:
        wave = data[transient.name]
        bits, side = transient.name.split("_")
        vector = tuple(int(bit) for bit in bits)
        node = "v(y)" if output(cell, vector) else "v(y_b)"
        pck_charge = (charge(wave["time"], wave["i(vpck)"], 0.0, high), charge(wave["time"], wave["i(vpck)"], high, stop))
        try:
            rise = edge(wave["time"], wave["v(pck)"], wave[node], vdd, True, start)
            fall = edge(wave["time"], wave["v(pck)"], wave[node], vdd, False, high)
        except MeasureError as error:
            # With equal loads the cell must work at every point of its tables.
            if side == "equal":
                raise MeasureError(f"{deck.title}, {transient.name}: {error}") from None
            found.append(Timing(vector, side, None, None, pck_charge, f"{deck.title}, inputs {bits}, other output unloaded: {error}"))
            continue
        found.append(Timing(vector, side, rise, fall, pck_charge))
    return found


def settled(runs_of_load):
    """The runs of one grid point that the tables take.

    Where the cell does not settle for some vector with the other output unloaded, no run with an
    unloaded output counts at that point, so that the tables hold equal loads there throughout.
    """
    if any(run.miss for run in runs_of_load):
        return [run for run in runs_of_load if run.side == "equal"]
    return runs_of_load


def slowest(runs_of_load, cell, output_value, direction):
    """The edge of the slowest run whose rising output is the given one, and its slew with it."""
    chosen = [run for run in runs_of_load if output(cell, run.vector) == output_value and run.miss is None]
    if not chosen:
        raise MeasureError(f"no settled run of {cell} gives output {output_value}")
    edges = [getattr(run, direction) for run in chosen]
    return max(edges, key=lambda item: item.delay)


# setup and hold

@dataclass(frozen=True)
class Case:
    """A data edge on one pin, with the other inputs held in a state that lets the pin decide."""

    pin: str
    direction: str
    side: tuple


def cases(cell):
    spec = pipeline.CELLS[cell]
    found = []
    for position, pin in enumerate(spec.inputs):
        for side in itertools.product((0, 1), repeat=len(spec.inputs) - 1):
            low = side[:position] + (0,) + side[position:]
            high = side[:position] + (1,) + side[position:]
            if spec.function(*low) == spec.function(*high):
                continue
            found += [Case(pin, direction, side) for direction in ("rise", "fall")]
    return found


# Setup counts data before the PCK edge as positive, hold data after it. One run with the data edge
# at an offset from PCK serves both searches: setup must take the new value, hold keep the old one.
OFFSET_SIGN = {"setup": -1, "hold": 1}


@dataclass
class Group:
    """The setup and hold searches of one cell at one grid point."""

    cell: str
    corner: Corner
    pck_slew: float
    data_slew: float
    load: float
    searches: dict = field(default_factory=dict)

    @property
    def span(self):
        return (ramp(self.pck_slew) + ramp(self.data_slew)) / 2 + CONSTRAINT_MARGIN

    @property
    def pck_half(self):
        return 0.2e-9 + ramp(self.data_slew) / 2 + self.span

    @property
    def stop(self):
        return self.pck_half + self.span + ramp(self.data_slew) / 2 + ramp(self.pck_slew) / 2 + SETTLE

    def transient(self, name, case, offset):
        """A run with the data edge's middle at the offset from PCK's middle."""
        vdd = self.corner.vdd
        inputs = pipeline.CELLS[self.cell].inputs
        rails = levels([pin for pin in inputs if pin != case.pin], case.side, vdd)
        old, new = (0, 1) if case.direction == "rise" else (1, 0)
        data_ramp, pck_ramp = ramp(self.data_slew), ramp(self.pck_slew)
        first, last = self.pck_half + offset - data_ramp / 2, self.pck_half + offset + data_ramp / 2
        rails[case.pin] = [(0.0, old * vdd), (first, old * vdd), (last, new * vdd), (1.0, new * vdd)]
        rails[f"{case.pin}_b"] = [(t, vdd - v) for t, v in rails[case.pin]]
        pck = [(0.0, 0.0), (self.pck_half - pck_ramp / 2, 0.0), (self.pck_half + pck_ramp / 2, vdd), (1.0, vdd)]
        step = min(pck_ramp, data_ramp) / CONSTRAINT_STEPS_PER_RAMP
        return Transient(name, pck, rails, (self.load, self.load), self.stop, step)

    def judge(self, kind, case, wave):
        """Whether the run holds the value the kind asks for: the new one for setup, the old one for hold."""
        position = pipeline.CELLS[self.cell].inputs.index(case.pin)
        old, new = (0, 1) if case.direction == "rise" else (1, 0)
        bit = new if kind == "setup" else old
        vector = case.side[:position] + (bit,) + case.side[position:]
        winner, loser = ("v(y)", "v(y_b)") if output(self.cell, vector) else ("v(y_b)", "v(y)")
        start = self.pck_half - ramp(self.pck_slew) / 2
        return takes(wave["time"], wave[winner], wave[loser], self.corner.vdd, start)


def search_constraints(group, runner, netlist):
    """Bisect every setup and hold of the group together, one deck a round."""
    for case in cases(group.cell):
        for kind in OFFSET_SIGN:
            group.searches[kind, case] = Search(-group.span, group.span, 2 * group.span / 2 ** SEARCH_STEPS)
    label = f"pck{group.pck_slew * 1e12:.0f}_data{group.data_slew * 1e12:.0f}"
    for round_number in itertools.count():
        deck = Deck(group.cell, group.corner, netlist,
                    f"{group.cell} setup and hold at {group.corner.name}, {label}, round {round_number}")
        asked = {}
        for (kind, case), search in group.searches.items():
            for value in search.probes():
                offset = OFFSET_SIGN[kind] * value
                if (case, offset) not in asked:
                    asked[case, offset] = f"run{len(asked)}"
                    deck.add(group.transient(asked[case, offset], case, offset))
        if not asked:
            break
        data = runner.run(deck, f"constraint_{label}", f"round{round_number:02d}")
        for (case, offset), name in asked.items():
            for kind, sign in OFFSET_SIGN.items():
                group.searches[kind, case].record(sign * offset, group.judge(kind, case, data[name]))
    return {key: search.result() for key, search in group.searches.items()}


def worst_constraints(results):
    """The largest value over side states, by (kind, pin, direction)."""
    found = {}
    for (kind, case), value in results.items():
        key = (kind, case.pin, case.direction)
        found[key] = max(found.get(key, -np.inf), value)
    return found


# a cell at a corner

@dataclass
class Characterised:
    cell: str
    corner: Corner
    capacitance: dict = field(default_factory=dict)
    max_capacitance: dict = field(default_factory=dict)
    loads: tuple = ()
    timings: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)

    def misses(self):
        """Runs in which the rising output did not settle, each in a line."""
        return [run.miss for slew in SLEWS for runs_of_load in self.timings[slew].values()
                for run in runs_of_load if run.miss]

    def liberty_cell(self):
        delay, transition = {}, {}
        for name, value in (("Y", 1), ("Y_b", 0)):
            for direction in ("rise", "fall"):
                rows_delay, rows_slew = [], []
                for slew in SLEWS:
                    edges = [slowest(settled(self.timings[slew][index]), self.cell, value, direction)
                             for index in range(len(self.loads))]
                    rows_delay.append([item.delay for item in edges])
                    rows_slew.append([item.slew for item in edges])
                delay[name, direction] = rows_delay
                transition[name, direction] = rows_slew
        constraint = {}
        for kind in ("setup", "hold"):
            for pin in pipeline.CELLS[self.cell].inputs:
                for direction in ("rise", "fall"):
                    constraint[kind, pin, direction] = [
                        [self.constraints[pck, data][kind, pin, direction] for data in CONSTRAINT_DATA_SLEWS]
                        for pck in CONSTRAINT_PCK_SLEWS
                    ]
        return liberty.Cell(
            self.cell, area(self.cell), function=FUNCTIONS[self.cell], inputs=pipeline.CELLS[self.cell].inputs,
            capacitance=self.capacitance, max_capacitance=self.max_capacitance, slews=SLEWS, loads=self.loads,
            pck_slews=CONSTRAINT_PCK_SLEWS, data_slews=CONSTRAINT_DATA_SLEWS,
            delay=delay, transition=transition, constraint=constraint,
        )


def pck_capacitance(cell, runs_of_load, vdd):
    """Largest PCK charge over swing on either edge, over the vectors with equal loads."""
    equal = [run for run in runs_of_load if run.side == "equal"]
    if not equal:
        raise MeasureError(f"no run of {cell} with equal loads")
    return max(abs(value) / vdd for run in equal for value in run.pck_charge)


def characterise(cell, corner, runner, pool, netlist, capacitances):
    """The cell at the corner, given the input rail capacitances of it and of its fanouts."""
    result = Characterised(cell, corner)
    result.capacitance = dict(capacitances[cell])
    result.max_capacitance = max_capacitance(cell, corner.name, capacitances)
    result.loads = load_index(result.capacitance, result.max_capacitance)

    def delays(slew, load):
        deck, windows = delay_deck(cell, corner, netlist, slew, load)
        data = runner.run(deck, f"delay_{slew * 1e12:.0f}ps_{load * 1e15:.2f}fF")
        return timings(cell, deck, data, windows, corner.vdd)

    def constraints(pck_slew, data_slew):
        group = Group(cell, corner, pck_slew, data_slew, result.loads[0])
        return worst_constraints(search_constraints(group, runner, netlist))

    delay_jobs = {(slew, index): pool.submit(delays, slew, load) for slew in SLEWS for index, load in enumerate(result.loads)}
    constraint_jobs = {(pck, data): pool.submit(constraints, pck, data)
                       for pck in CONSTRAINT_PCK_SLEWS for data in CONSTRAINT_DATA_SLEWS}
    for (slew, index), job in delay_jobs.items():
        result.timings.setdefault(slew, {})[index] = job.result()
    for point, job in constraint_jobs.items():
        result.constraints[point] = job.result()
    result.capacitance["PCK"] = pck_capacitance(cell, result.timings[SLEWS[0]][0], corner.vdd)
    return result


def write(corner, results, out, committed=None):
    """The Liberty file of a corner. With a committed file, each logic cell that was not characterised
    comes from it unchanged."""
    if committed is None and set(results) != set(FUNCTIONS):
        raise ValueError(f"no committed Liberty to take {', '.join(sorted(set(FUNCTIONS) - set(results)))} from")
    cells = []
    for name in LIBRARY_CELLS:
        if name in results:
            cells.append(results[name].liberty_cell())
        elif name not in FUNCTIONS:
            cells.append(liberty.Cell(name, area(name), power=("PCK", "VSS", "VDC")))
    misses = [line for name in FUNCTIONS if name in results for line in results[name].misses()]
    text = liberty.library_text(f"herecov_{corner.name}", corner, cells, misses)
    if committed is not None:
        text = merge(text, committed, list(results))
    path = Path(out) / f"herecov_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, misses


def committed_layout(path):
    """A committed Liberty file that holds every logic cell and its delay template."""
    path = Path(path)
    if not path.is_file():
        raise liberty.LibertyError(f"no committed Liberty file {path}")
    found = liberty.layout(path.read_text(), path.name)
    keys = {key for key, _ in found.statements}
    lacking = [cell for cell in FUNCTIONS if not {("cell", cell), ("template", f"delay_{cell}")} <= keys]
    if lacking:
        raise liberty.LibertyError(f"{path.name} lacks the group or the delay template of {', '.join(lacking)}")
    return found


def owner(key):
    """The logic cell that a statement belongs to, if any."""
    kind, name = key
    if kind == "cell" and name in FUNCTIONS:
        return name
    if kind == "template" and name.startswith("delay_") and name[len("delay_"):] in FUNCTIONS:
        return name[len("delay_"):]
    return None


def merge(fresh, committed, cells):
    """The fresh text's groups and templates of the named cells, with every other logic cell's from the
    committed file, in its order.

    Everything that belongs to no logic cell must be equal in both, so that a committed file of
    another corner or grid fails instead of being mixed in.
    """
    name = Path(committed).name
    new = liberty.layout(fresh, "the fresh Liberty text")
    old = committed_layout(committed)
    unknown = [line for line in old.misses if line.split(" ", 1)[0] not in FUNCTIONS]
    if unknown:
        raise liberty.LibertyError(f"{name} lists a missed run of no logic cell: {unknown[0]!r}")

    shared = [[[found.opening]] + [block for key, block in found.statements if owner(key) is None] for found in (new, old)]
    for fresh_block, old_block in itertools.zip_longest(*shared, fillvalue=["nothing"]):
        if fresh_block != old_block:
            raise liberty.LibertyError(f"{name} differs from a fresh run outside the logic cells: "
                                       f"{old_block[0].strip()!r} where the fresh run has {fresh_block[0].strip()!r}")

    fresh_blocks = dict(new.statements)
    statements = []
    for key, block in old.statements:
        if owner(key) in cells:
            if key not in fresh_blocks:
                raise liberty.LibertyError(f"the fresh Liberty text lacks {key[0]} {key[1]}")
            block = fresh_blocks[key]
        statements.append((key, block))

    misses = []
    for cell in FUNCTIONS:
        source = new.misses if cell in cells else old.misses
        misses += [line for line in source if line.startswith(f"{cell} ")]
    return liberty.layout_text(liberty.Layout(misses, old.opening, statements))


# the figures of doc/characterisation.rst, from the Liberty files

REPORT_HEADER = ".. Written by python -m herecov.sim.characterise --report from lib/*.lib; rerun it instead of editing.\n"


def rst_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def report(libraries):
    """One table per logic cell and corner of the main figures, from the Liberty files by corner."""
    from herecov.sim import verilog_timing

    lines = [REPORT_HEADER]
    for cell in FUNCTIONS:
        for corner, library in libraries.items():
            group = library.one("cell", cell)
            template = library.one("lu_table_template", f"delay_{cell}")
            slews, loads = liberty.index(template, "index_1"), liberty.index(template, "index_2")
            pck_slews = liberty.index(library.one("lu_table_template", "constraint"), "index_1")
            tables = verilog_timing.arcs(group)
            pins = {pin.arguments[0]: pin for pin in group.find("pin")}
            ps = lambda value: f"{value * 1000:.1f}"

            def arc(key, load):
                table = tables[key]
                return [ps(table[0][load]), ps(table[-1][load])]

            title = f"{cell} at {corner}"
            lines += [title, "~" * len(title), ""]
            capacitances = ", ".join(f"{name} {float(pins[name].attributes['capacitance']) * 1000:.2f}"
                                     for name in ["PCK", *[rail for pin in pipeline.CELLS[cell].inputs for rail in (pin, f"{pin}_b")]])
            limits = ", ".join(f"{name} {float(pins[name].attributes['max_capacitance']) * 1000:.2f}" for name in ("Y", "Y_b"))
            lines.append(f"Pin capacitances in fF: {capacitances}. max_capacitance in fF: {limits}. "
                         f"Loads from {loads[0] * 1000:.2f} fF to {loads[-1] * 1000:.2f} fF.")
            lines.append("")
            header = ["figure (ps)", f"PCK slew {slews[0] * 1000:.0f} ps", f"PCK slew {slews[-1] * 1000:.0f} ps"]
            rows = [
                ["PCK to Y rise, one fanout", *arc(("Y", "rising_edge", "cell_rise"), 0)],
                ["PCK to Y rise, largest load", *arc(("Y", "rising_edge", "cell_rise"), -1)],
                ["PCK to Y fall (clear), largest load", *arc(("Y", "clear", "cell_fall"), -1)],
                ["PCK to Y_b rise, largest load", *arc(("Y_b", "combinational", "cell_rise"), -1)],
                ["PCK to Y_b fall, largest load", *arc(("Y_b", "combinational", "cell_fall"), -1)],
            ]
            slew_rows = {}
            for pin_group in pins.values():
                for timing in pin_group.find("timing"):
                    if timing.attributes.get("timing_type") == "rising_edge":
                        slew_rows["Y rise slew, largest load"] = liberty.table(timing.one("rise_transition"))
            for name, table in slew_rows.items():
                rows.append([name, ps(table[0][-1]), ps(table[-1][-1])])
            for pin in pipeline.CELLS[cell].inputs:
                for kind in ("setup", "hold"):
                    for data in (0, -1):
                        values = [max(tables[pin, f"{kind}_rising", f"{edge}_constraint"][row][data] for edge in ("rise", "fall"))
                                  for row in (0, -1)]
                        data_slew = liberty.index(library.one("lu_table_template", "constraint"), "index_2")[data]
                        rows.append([f"{kind} of {pin}, data slew {data_slew * 1000:.0f} ps", ps(values[0]), ps(values[1])])
            if [pck_slews[0], pck_slews[-1]] != [slews[0], slews[-1]]:
                raise liberty.LibertyError(f"{cell} at {corner}: the constraint grid does not share the ends of the PCK slews")
            lines += rst_table(header, rows)
            lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.characterise")
    parser.add_argument("--jobs", type=int, default=os.cpu_count(), help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for herecov_CORNER.lib")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--cell", action="append", choices=sorted(FUNCTIONS), help="only this cell, for trials; writes no lib")
    parser.add_argument("--recharacterise", action="append", choices=sorted(FUNCTIONS),
                        help="characterise only this cell (repeatable) and take every other logic cell from the committed files")
    parser.add_argument("--committed", type=Path, default=ROOT / "lib", help="folder of the committed herecov_CORNER.lib")
    parser.add_argument("--report", type=Path, help="run nothing; write the figures of lib/*.lib to this file")
    args = parser.parse_args(argv)
    if args.cell and args.recharacterise:
        parser.error("--cell and --recharacterise exclude each other")

    if args.report:
        try:
            libraries = {corner: liberty.read(ROOT / "lib" / f"herecov_{corner}.lib") for corner in corners()}
            args.report.write_text(report(libraries))
        except (ValueError, KeyError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.report}")
        return 0

    started = time.monotonic()
    try:
        chosen = corners()
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.corner:
        unknown = set(args.corner) - set(chosen)
        if unknown:
            print(f"error: no corner {', '.join(sorted(unknown))} in {LIMITS.name}", file=sys.stderr)
            return 2
        chosen = {name: chosen[name] for name in args.corner}

    # Read the committed files before any run, so that a fault build fails at once.
    committed = {}
    if args.recharacterise:
        try:
            for name in chosen:
                committed[name] = args.committed / f"herecov_{name}.lib"
                committed_layout(committed[name])
        except liberty.LibertyError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2

    cells = args.cell or list(dict.fromkeys(args.recharacterise or [])) or sorted(FUNCTIONS, key=lambda name: -len(vectors(name)))
    measured = sorted(set(cells) | {fanout for cell in cells for name in chosen for fanout, _ in fanouts(cell, name)})
    missing = [str(EXTRACTED / f"{cell}.spice") for cell in measured if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        print(f"error: no extracted netlist {', '.join(missing)}; run make extracted", file=sys.stderr)
        return 2

    def gather(jobs):
        results, failed = {}, []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except (runs.RunError, MeasureError, ValueError) as error:
                failed.append(f"{key[0]} at {key[1]}: {error}")
        for line in failed:
            print(f"error: {line}", file=sys.stderr)
        return results, failed

    runner = Runner(max(1, args.jobs))
    # Every cell's searches wait on ngspice slots, so the pool holds enough threads for all of them.
    with ThreadPoolExecutor(max_workers=len(cells) * len(chosen) * 16) as pool:

        # Input capacitances come first, because max_capacitance and the loads need the fanouts' too.
        jobs = {(cell, name): pool.submit(measure_capacitance, cell, corner, runner, EXTRACTED / f"{cell}.spice")
                for cell in measured for name, corner in chosen.items()}
        found, failed = gather(jobs)
        if failed:
            return 1
        capacitances = {name: {cell: found[cell, name] for cell in measured} for name in chosen}

        jobs = {(cell, name): pool.submit(characterise, cell, corner, runner, pool, EXTRACTED / f"{cell}.spice",
                                          capacitances[name])
                for cell in cells for name, corner in chosen.items()}
        results, failed = gather(jobs)
    if failed:
        return 1

    if not args.cell:
        for name, corner in chosen.items():
            try:
                path, misses = write(corner, {cell: results[cell, name] for cell in cells}, args.out, committed.get(name))
            except ValueError as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print(f"wrote {path}" + (f", with every other logic cell from {committed[name]}" if committed else ""))
            for line in misses:
                print(f"  equal loads only, the rising output did not settle with the other one unloaded: {line}")
    else:
        for (cell, name), result in results.items():
            print(f"{cell} at {name}: loads {[f'{load * 1e15:.2f}' for load in result.loads]} fF, "
                  f"capacitance {({pin: round(value * 1e15, 3) for pin, value in result.capacitance.items()})} fF, "
                  f"max_capacitance {({pin: round(value * 1e15, 3) for pin, value in result.max_capacitance.items()})} fF")
            print(f"  {result.constraints}")
    print(f"characterised {len(cells)} cells at {', '.join(chosen)} in {time.monotonic() - started:.0f} s "
          f"with {args.jobs} ngspice runs at a time")
    return 0


if __name__ == "__main__":
    sys.exit(main())
