"""PFAL and DCDB-PFAL gates drawn from a short description of their NMOS trees.

The section Logic cells of doc/template.rst describes the method.
"""

import itertools
import math
from dataclasses import dataclass, field
from typing import Callable

from herecov.cells import template as t
from herecov.cells.draw import CONTACT, M1_END, M1_WIDTH, POLY_PAD, RowCell, snap


# description

@dataclass(frozen=True)
class Series:
    """Parts in series, the first at PCK and the last at the output."""
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def series(*parts) -> Series:
    return Series(tuple(parts))


def parallel(*parts) -> Parallel:
    return Parallel(tuple(parts))


# A tree that always conducts (an output that follows PCK) and one that never does (an output
# that stays at VSS), for a tie cell, which has no inputs in its trees.
ALWAYS = "ALWAYS"
NEVER = "NEVER"


@dataclass(frozen=True)
class Output:
    """One dual-rail output with its latch: the tree from PCK to name and the one to its complement."""
    name: str
    function: Callable
    true: object = None
    complement: object = None
    complement_name: str = ""
    shared: tuple | None = None

    @property
    def rails(self) -> tuple[str, str]:
        return self.name, self.complement_name or f"{self.name}_b"


@dataclass(frozen=True)
class Gate:
    """A cell: its true inputs (each with a complement NAME_b), its outputs and, for DCDB-PFAL, the foot."""
    name: str
    inputs: tuple
    outputs: tuple
    foot: bool = False

    @property
    def input_rails(self) -> list[str]:
        return [rail for name in self.inputs for rail in (name, f"{name}_b")]


@dataclass(frozen=True)
class Widths:
    tree: float
    first: float | None
    nmos: float
    pmos: float
    foot: float | None = None


class DescriptionError(ValueError):
    pass


# trees as devices

@dataclass
class Device:
    gate: str
    source: str
    drain: str
    first: bool
    trees: frozenset


def leaves(tree) -> list[str]:
    if isinstance(tree, str):
        return [tree]
    if isinstance(tree, (Series, Parallel)):
        return [leaf for part in tree.parts for leaf in leaves(part)]
    raise DescriptionError(f"{tree!r} is not an input, a series group or a parallel group")


def conducts(tree, values: dict) -> bool:
    if tree == ALWAYS:
        return True
    if tree == NEVER:
        return False
    if isinstance(tree, str):
        return bool(values[tree])
    if isinstance(tree, Series):
        return all(conducts(part, values) for part in tree.parts)
    return any(conducts(part, values) for part in tree.parts)


def expand(tree, source: str, drain: str, first: bool, label: str, counter: itertools.count) -> list[Device]:
    if isinstance(tree, str):
        return [Device(tree, source, drain, first, frozenset([label]))]
    if isinstance(tree, Parallel):
        return [device for part in tree.parts for device in expand(part, source, drain, first, label, counter)]
    nodes = [source] + [f"{label}{next(counter)}" for _ in tree.parts[1:]] + [drain]
    devices = []
    for k, part in enumerate(tree.parts):
        devices += expand(part, nodes[k], nodes[k + 1], first and k == 0, label, counter)
    return devices


def vectors(gate: Gate):
    """Every valid dual-rail input vector as {rail: value}, and the null vector last if there are inputs."""
    for bits in itertools.product((0, 1), repeat=len(gate.inputs)):
        values = {}
        for name, bit in zip(gate.inputs, bits):
            values[name], values[f"{name}_b"] = bit, 1 - bit
        yield bits, values
    if gate.inputs:
        yield None, {rail: 0 for rail in gate.input_rails}


def connected(devices: list[Device], values: dict, start: str) -> set[str]:
    reached, changed = {start}, True
    while changed:
        changed = False
        for device in devices:
            if values[device.gate] and (device.source in reached) != (device.drain in reached):
                reached |= {device.source, device.drain}
                changed = True
    return reached


def sneak(gate: Gate, devices: list[Device], y: str, y_b: str, function) -> str | None:
    """The first vector under which the devices between PCK, y and y_b do not give the function."""
    for bits, values in vectors(gate):
        from_pck = connected(devices, values, "PCK")
        from_y = connected(devices, values, y)
        want = (None, None) if bits is None else (bool(function(*bits)), not function(*bits))
        got = (y in from_pck, y_b in from_pck)
        if y_b in from_y:
            return f"{y} and {y_b} are joined for {describe(gate, bits)}"
        if bits is None and any(got):
            return f"{y if got[0] else y_b} conducts to PCK with every input at 0"
        if bits is not None and got != want:
            return f"{y} {'conducts' if got[0] else 'does not conduct'} and {y_b} " \
                   f"{'conducts' if got[1] else 'does not conduct'} for {describe(gate, bits)}"
    return None


def describe(gate: Gate, bits) -> str:
    if bits is None:
        return "every input at 0"
    return ", ".join(f"{name} = {bit}" for name, bit in zip(gate.inputs, bits))


def tree_devices(gate: Gate, output: Output) -> list[Device]:
    """The devices of both trees, with the devices they can share merged.

    A first-level device on one input serves both trees only where no valid vector and not the
    null vector joins its inner node to both outputs. Below a shared device the same test decides
    for the next level. An output that names its shared inputs gets exactly those at the first level.
    """
    y, y_b = output.rails
    counter = itertools.count(1)
    devices = expand(output.true, "PCK", y, True, "t", counter) + expand(output.complement, "PCK", y_b, True, "c", counter)
    wanted = output.shared
    done = set()
    sources, kept_apart = ["PCK"], set()
    while sources:
        source = sources.pop(0)
        while True:
            pairs = [(true, other) for true in devices for other in devices
                     if true.source == other.source == source and true.gate == other.gate
                     and true.trees == frozenset("t") and other.trees == frozenset("c")
                     and true.drain not in (y, y_b) and other.drain not in (y, y_b)
                     and (true.drain, other.drain) not in kept_apart
                     and (wanted is None or (source == "PCK" and true.gate in wanted and true.gate not in done))]
            if not pairs:
                break
            true, other = pairs[0]
            rename = {other.drain: true.drain}
            trial = [Device(d.gate, rename.get(d.source, d.source), rename.get(d.drain, d.drain), d.first,
                            d.trees | (other.trees if d is true else frozenset())) for d in devices if d is not other]
            problem = sneak(gate, trial, y, y_b, output.function)
            if problem is None:
                devices = trial
                done.add(true.gate)
                sources.append(true.drain)
            elif wanted is not None:
                raise DescriptionError(f"{gate.name}: sharing the first-level {true.gate} device between {y} and "
                                       f"{y_b} makes a sneak path: {problem}")
            else:
                kept_apart.add((true.drain, other.drain))
    missing = sorted(set(wanted or ()) - done)
    if missing:
        raise DescriptionError(f"{gate.name}: {', '.join(missing)} has no first-level device in both trees to share")
    names = {}
    for device in devices:
        for node in (device.source, device.drain):
            if node not in ("PCK", y, y_b) and node not in names:
                names[node] = f"n{len(names) + 1}"
    for device in devices:
        device.source, device.drain = names.get(device.source, device.source), names.get(device.drain, device.drain)
    return devices


def check(gate: Gate) -> None:
    """Refuse a description that names an unknown input, leaves an output without a tree, or whose
    trees do not give the output's function."""
    rails = set(gate.input_rails)
    if not gate.outputs:
        raise DescriptionError(f"{gate.name}: no output")
    for output in gate.outputs:
        for side, tree in (("true", output.true), ("complement", output.complement)):
            if tree is None:
                raise DescriptionError(f"{gate.name}: output {output.name} has no {side} tree")
            if tree in (ALWAYS, NEVER):
                continue
            unknown = sorted(set(leaves(tree)) - rails)
            if unknown:
                raise DescriptionError(f"{gate.name}: the {side} tree of {output.name} names unknown input "
                                       f"{', '.join(unknown)} (inputs: {', '.join(gate.input_rails)})")
        for bits, values in vectors(gate):
            want = (False, False) if bits is None else (bool(output.function(*bits)), not output.function(*bits))
            got = (conducts(output.true, values), conducts(output.complement, values))
            if got != want:
                raise DescriptionError(f"{gate.name}: the trees of {output.name} do not give its function for "
                                       f"{describe(gate, bits)} (true tree {'on' if got[0] else 'off'}, "
                                       f"complement tree {'on' if got[1] else 'off'})")


# widths

# Metal1 and poly tracks above the tree diffusion, by centre. Metal1 runs 0.21 um wide on the lower
# four, which takes a Via1, and poly 0.13 um wide on the upper four. The pitch keeps a 0.30 um poly
# pad on one track Gat.b from poly on the next.
TRACKS = (2.015, 2.415, 2.815, 3.215, 3.615)
METAL_TRACKS = (0, 1, 2, 3)
POLY_TRACKS = (1, 2, 3, 4)
BRANCH_TRACK = 1
TOP, RAIL, BOTTOM = 5, 6, -1
TRACK_METAL = t.RULES["V1.a"] + 2 * t.RULES["V1.c"]

# Poly channels along the lower and upper cell edges, each half of Gat.b inside the cell.
BOTTOM_CHANNEL = (t.RULES["Gat.b"] / 2, round(t.RULES["Gat.b"] / 2 + t.GATE_LENGTH, 3))
TOP_CHANNEL = (round(t.HEIGHT - t.RULES["Gat.b"] / 2 - t.GATE_LENGTH, 3), round(t.HEIGHT - t.RULES["Gat.b"] / 2, 3))
LEG_TOP = round(TOP_CHANNEL[1] - POLY_PAD / 2, 3)

# latch heights, as in the first generators
Y_B_BAR_Y = 1.89
Y_BAR_Y = 2.31
BAR_HEIGHT = 0.22
FOOT_LINK_Y = 1.44
VIA_PAD_END = 0.185

# An input pin is a bar as wide as a Via1 with V1.c, which keeps it narrow beside the diffusion
# columns. On the lowest track it hangs down from its contact, long enough for M1.d, and on the
# next it runs up over the track above. Its contact sits M1.c1 inside the bar's end, so the bar
# alone encloses it, and on track 1 its poly pad then keeps poly on track 2 from passing.
PIN_TRACKS = (0, 1)
PIN_HEIGHT = round(math.ceil(t.RULES["M1.d"] / TRACK_METAL / t.GRID - 1e-9) * t.GRID, 3)
PIN_REACH = {0: 0, 1: 2}

EDGE = CONTACT / 2 + t.RULES["Cnt.c"]

# diffusion orders tried on each side of the latch, and routes tried for each pair of orders
ORDERS = 6
ALONE = 24
ORDER_LIMIT = 50000
SOLUTIONS = 6
BUDGET = 1000


def largest_widths(foot: bool) -> dict:
    """The widest device of each kind that the template band and the tracks allow."""
    below_tracks = TRACKS[0] - TRACK_METAL / 2 - t.RULES["M1.b"] - M1_END + t.RULES["Cnt.c"] - t.NMOS_BOTTOM
    # The latch NMOS keeps Cnt.e from the contact of the Y_b bar, or of the FOOT link, and its VSS
    # column keeps M1.b from the Y_b bar.
    if foot:
        latch_nmos = FOOT_LINK_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM
    else:
        latch_nmos = min(Y_B_BAR_Y - CONTACT / 2 - t.RULES["Cnt.e"],
                         Y_B_BAR_Y - BAR_HEIGHT / 2 - t.RULES["M1.b"] - M1_END + t.RULES["Cnt.c"]) - t.NMOS_BOTTOM
    pmos = TOP_CHANNEL[0] - t.RULES["Gat.b"] - t.RULES["Gat.c"] - t.PMOS_BOTTOM
    return {"tree": round(below_tracks, 3), "nmos": round(latch_nmos, 3), "pmos": round(pmos, 3),
            "foot": round(latch_nmos, 3)}


def check_width(cell: str, name: str, value: float, largest: float) -> None:
    if not t.on_grid(value):
        raise DescriptionError(f"{cell}: {name} = {value} um is off the 5 nm grid")
    if value < t.MIN_WIDTH - 1e-9:
        raise DescriptionError(f"{cell}: {name} = {value} um is below the least contacted width of {t.MIN_WIDTH} um "
                               "(Cnt.a with Cnt.c on both sides)")
    if value > largest + 1e-9:
        raise DescriptionError(f"{cell}: {name} = {value} um does not fit the template band (at most {largest} um)")


def check_widths(gate: Gate, widths: Widths, devices: list[Device]) -> Widths:
    largest = largest_widths(gate.foot)
    first = widths.tree if widths.first is None else widths.first
    if widths.first is not None and abs(widths.first - widths.tree) > 1e-9 and all(d.first for d in devices):
        raise DescriptionError(f"{gate.name}: every tree device is at the first level, so first_width = "
                               f"{widths.first} um and tree_width = {widths.tree} um name the same devices")
    check_width(gate.name, "tree_width", widths.tree, largest["tree"])
    check_width(gate.name, "first_width", first, largest["tree"])
    check_width(gate.name, "nmos_width", widths.nmos, largest["nmos"])
    check_width(gate.name, "pmos_width", widths.pmos, largest["pmos"])
    if gate.foot:
        if widths.foot is None:
            raise DescriptionError(f"{gate.name}: a DCDB cell needs foot_width")
        # The latch gates pass beside the foot's Activ (Gat.d), so keep the foot no wider than the latch NMOS.
        check_width(gate.name, "foot_width", widths.foot, min(largest["foot"], widths.nmos))
    elif widths.foot is not None:
        raise DescriptionError(f"{gate.name}: a PFAL cell has no foot")
    return Widths(widths.tree, first, widths.nmos, widths.pmos, widths.foot)


# columns and the shapes that set their spacing

@dataclass
class Item:
    """A shape of one column, in um relative to the column's x."""
    layer: str
    net: str
    y0: float
    y1: float
    left: float
    right: float


@dataclass
class Column:
    kind: str                   # "sd" or "gate"
    net: str                    # diffusion net or gate input
    strip: str                  # diffusion strip
    width: float = 0.0          # device width of a gate, Activ height of a diffusion column
    latch: bool = False
    fixed: float | None = None  # pitch from the column before, inside the latch
    items: list = field(default_factory=list)
    contacted: bool = True
    narrow: float = 0.0         # the narrower of the two devices beside a diffusion column


SPACE = {
    ("Activ", "Activ"): t.RULES["Act.b"],
    ("GatPoly", "GatPoly"): t.RULES["Gat.b"],
    ("Metal1", "Metal1"): t.RULES["M1.b"],
    ("GatPoly", "Activ"): t.RULES["Gat.d"],
    ("Cont", "GatPoly"): t.RULES["Cnt.f"],
}
SAME_STRIP = ({"Activ"}, {"GatPoly", "Activ"}, {"Cont", "GatPoly"})
MARGIN = {"Activ": 0.15, "GatPoly": t.RULES["Gat.b"] / 2, "Metal1": t.RULES["M1.b"] / 2, "Cont": 0.0}


def space(a: Item, b: Item, same_strip: bool) -> float | None:
    """The rule that holds a and b apart in x, or None when they cannot meet."""
    rule = SPACE.get((a.layer, b.layer)) or SPACE.get((b.layer, a.layer))
    if rule is None or (a.net == b.net and a.layer == b.layer):
        return None
    if same_strip and {a.layer, b.layer} in SAME_STRIP:
        return None
    if a.y0 < b.y1 + rule - 1e-9 and b.y0 < a.y1 + rule - 1e-9:
        return rule
    return None


def place(columns: list[Column]) -> tuple[list[float], float]:
    """x of every column, each as far left as the spacing rules let it go, and the width used."""
    xs = []
    for j, column in enumerate(columns):
        least = max((item.left + MARGIN[item.layer] for item in column.items), default=0.0)
        if column.fixed is not None:
            least = max(least, xs[-1] + column.fixed)
        for i in range(j):
            other = columns[i]
            if other.latch and column.latch:
                continue
            same = other.strip == column.strip
            if same and j == i + 1:
                sd, gate = (other, column) if other.kind == "sd" else (column, other)
                if sd.contacted:
                    pitch = CONTACT / 2 + t.RULES["Cnt.f"] + t.GATE_LENGTH / 2
                    # A taller column's Activ reaches EDGE past it, beside the poly of a narrower gate.
                    if sd.width > gate.width + 1e-9:
                        pitch = max(pitch, EDGE + t.RULES["Gat.d"] + t.GATE_LENGTH / 2)
                else:
                    pitch = (t.RULES["Gat.b"] + t.GATE_LENGTH) / 2
                    # Without contacts the wider device's Activ ends at the column, Act.c past its gate.
                    if gate.width > sd.narrow + 1e-9:
                        pitch = max(pitch, t.GATE_LENGTH / 2 + t.RULES["Act.c"])
                least = max(least, xs[i] + pitch)
            for a in other.items:
                for b in column.items:
                    rule = space(a, b, same)
                    if rule is not None:
                        least = max(least, xs[i] + a.right + rule + b.left)
        xs.append(snap(math.ceil(least / t.GRID - 1e-9) * t.GRID))
    used = max(xs[j] + item.right + MARGIN[item.layer] for j, column in enumerate(columns) for item in column.items)
    return xs, used


# placement: diffusion strips either side of the latch

def strips(devices: list[Device], own: str, other: str, keep: int) -> list[tuple]:
    """The most promising orders of the region's devices as (device, reversed) from the latch
    outwards: few breaks in the diffusion, the outputs near the latch and PCK far from it."""
    scored = []
    every = itertools.product(itertools.permutations(devices), itertools.product((False, True), repeat=len(devices)))
    for order, flips in itertools.islice(every, ORDER_LIMIT):
        placed = tuple(zip(order, flips))
        nets, breaks, end = [], 0, own
        for device, flipped in placed:
            near, far = (device.drain, device.source) if flipped else (device.source, device.drain)
            if near != end:
                breaks += 1
                nets.append(near)
            nets.append(far)
            end = far
        score = 4 * breaks
        for k, net in enumerate(nets):
            score += k if net in (own, other) else -k if net == "PCK" else 0
        for net in set(nets) - {own, other, "PCK"}:
            ks = [k for k, n in enumerate(nets) if n == net]
            score += max(ks) - min(ks)
        scored.append((score, len(scored), placed))
    scored.sort(key=lambda item: item[:2])
    return [placed for _, _, placed in scored[:keep]]


def columns_of(order: tuple, side: str, own: str, widths: Widths) -> list[Column]:
    """Diffusion and gate columns of one region, from the latch outwards. A region that starts on
    the latch's output shares the latch's diffusion column."""
    columns = []
    strip, end = "latch", own
    for device, flipped in order:
        near, far = (device.drain, device.source) if flipped else (device.source, device.drain)
        width = widths.first if device.first else widths.tree
        if near != end:
            strip = f"{side}{len(columns)}"
            columns.append(Column("sd", near, strip, width, narrow=width))
        elif columns:
            columns[-1].width = max(columns[-1].width, width)
            columns[-1].narrow = min(columns[-1].narrow, width)
        columns.append(Column("gate", device.gate, strip, width))
        columns.append(Column("sd", far, strip, width, narrow=width))
        end = far
    return columns


# routing: a track for every net and input

@dataclass(frozen=True)
class Segment:
    net: str
    layer: str      # "Metal1", "GatPoly", "pad" for a contact between the two, "pin" for a pin bar's upper track
    track: int
    low: int
    high: int


@dataclass
class Option:
    segments: list
    reach: dict                                 # (column, layer) -> highest track reached
    legs: tuple = ()                            # PCK columns that climb to the rail in poly
    pins: dict = field(default_factory=dict)    # input -> (column, track)
    down: tuple = ()                            # gate columns that reach the lower poly channel
    cost: int = 0


@dataclass
class Route:
    segments: list
    reach: dict
    legs: set
    pins: dict
    down: set
    cost: int


class Router:
    """Depth-first search over the track of every connection, refusing crossings as it goes."""

    def __init__(self, columns: list[Column], latch: dict):
        self.columns = columns
        self.latch = latch
        self.connections = self.connections_of()
        self.choices = {connection[:2] + (tuple(connection[2]),): list(self.options(*connection))
                        for connection in self.connections}

    def side(self, k: int) -> str:
        return "left" if k < self.latch["first"] else "right"

    def connections_of(self):
        by_net = {}
        for k, column in enumerate(self.columns):
            if not column.latch:
                by_net.setdefault((column.kind, column.net), []).append(k)
        found = []
        for (kind, net), ks in by_net.items():
            if kind == "gate":
                found.append(("input", net, ks))
            elif net == "PCK":
                found += [("pck", net, [k]) for k in ks]
            elif net in self.latch["outputs"]:
                for side in ("left", "right"):
                    mine = [k for k in ks if self.side(k) == side]
                    if mine:
                        found.append(("own" if self.latch["own"][side] == net else "other", net, mine))
            elif len(ks) > 1:
                found.append(("inner", net, ks))
        order = {"own": 0, "other": 1, "pck": 2, "inner": 3, "input": 4}
        return sorted(found, key=lambda c: (order[c[0]], c[1], c[2]))

    def options(self, kind, net, ks):
        if kind == "own":
            end = self.latch["own_column"][self.side(ks[0])]
            for track in METAL_TRACKS:
                yield Option([Segment(net, "Metal1", track, min(ks + [end]), max(ks + [end]))],
                             {(k, "Metal1"): track for k in ks + [end]})
        elif kind == "other":
            gate = self.latch["other_gate"][self.side(ks[0])]
            pads = [Segment(net, "pad", BRANCH_TRACK, k, k) for k in ks]
            yield Option([Segment(net, "GatPoly", BRANCH_TRACK, min(ks + [gate]), max(ks + [gate]))] + pads,
                         {(k, "Metal1"): BRANCH_TRACK for k in ks}, cost=2)
        elif kind == "inner":
            for track in METAL_TRACKS:
                yield Option([Segment(net, "Metal1", track, min(ks), max(ks))], {(k, "Metal1"): track for k in ks})
            for track in POLY_TRACKS:
                pads = [Segment(net, "pad", track, k, k) for k in ks]
                yield Option([Segment(net, "GatPoly", track, min(ks), max(ks))] + pads,
                             {(k, "Metal1"): track for k in ks}, cost=4)
        elif kind == "pck":
            (k,) = ks
            yield Option([], {(k, "Metal1"): RAIL})
            for track in METAL_TRACKS:
                yield Option([Segment(net, "pad", track, k, k)], {(k, "Metal1"): track, (k, "GatPoly"): RAIL},
                             legs=(k,), cost=3)
        else:
            yield from self.input_options(net, ks)

    def pin(self, net, k, track):
        return [Segment(net, "pin", track, k, k)] + ([Segment(net, "pin", track + 1, k, k)] if track else [])

    def input_options(self, net, ks):
        low, high = min(ks), max(ks)
        if len(ks) == 1:
            for track in PIN_TRACKS:
                yield Option(self.pin(net, low, track), {(low, "GatPoly"): PIN_REACH[track]}, pins={net: (low, track)})
            return
        if len({self.side(k) for k in ks}) == 1:
            for track in PIN_TRACKS:
                pads = [Segment(net, "pad", track, k, k) for k in ks if k != low]
                reach = {(k, "GatPoly"): track for k in ks} | {(low, "GatPoly"): PIN_REACH[track]}
                yield Option([Segment(net, "Metal1", track, low, high)] + pads + self.pin(net, low, track),
                             reach, pins={net: (low, track)}, cost=1)
            for track in POLY_TRACKS:
                for k in ks:
                    for pin in PIN_TRACKS:
                        if PIN_REACH[pin] < track and pin + 1 < track:
                            yield Option([Segment(net, "GatPoly", track, low, high)] + self.pin(net, k, pin),
                                         {(j, "GatPoly"): track for j in ks}, pins={net: (k, pin)}, cost=1)
        for k in ks:
            for pin in PIN_TRACKS:
                yield Option([Segment(net, "GatPoly", BOTTOM, low, high)] + self.pin(net, k, pin),
                             {(k, "GatPoly"): PIN_REACH[pin]}, pins={net: (k, pin)}, down=tuple(ks), cost=2)
        for k in ks:
            for pin in PIN_TRACKS:
                yield Option([Segment(net, "GatPoly", TOP, low, high)] + self.pin(net, k, pin),
                             {(j, "GatPoly"): TOP for j in ks}, pins={net: (k, pin)}, cost=2)

    def crosses(self, segment: Segment, reach: dict) -> bool:
        """True when the segment passes over a column of another net that climbs to its track."""
        if segment.track == BOTTOM or segment.layer in ("pad", "pin"):
            return False
        for k in range(segment.low + 1, segment.high):
            if self.columns[k].net != segment.net and reach.get((k, segment.layer), -1) >= segment.track:
                return True
        return False

    def span(self, connection) -> tuple[int, int]:
        kind, net, ks = connection
        ends = list(ks)
        if kind in ("own", "other"):
            side = self.side(ks[0])
            ends.append(self.latch["own_column" if kind == "own" else "other_gate"][side])
        return min(ends), max(ends)

    def groups(self) -> list[list]:
        """The connections in groups whose column spans do not overlap, which can be routed apart."""
        groups = []
        for connection in self.connections:
            low, high = self.span(connection)
            joined = [g for g in groups if g[0] <= high and low <= g[1]]
            merged = [min([low] + [g[0] for g in joined]), max([high] + [g[1] for g in joined]), [connection]]
            for group in joined:
                merged[2] = group[2] + merged[2]
                groups.remove(group)
            groups.append(merged)
        return [group[2] for group in sorted(groups, key=lambda g: g[0])]

    def solve(self, solutions: int = SOLUTIONS, budget: int = BUDGET) -> list[Route]:
        parts = []
        for group in self.groups():
            found = self.search(sorted(group, key=self.connections.index), solutions, budget)
            if not found:
                return []
            parts.append(found)
        routes = []
        for combination in itertools.islice(itertools.product(*parts), solutions):
            route = Route([], {}, set(), {}, set(), 0)
            for key, layers in self.latch["reach"].items():
                for layer, track in layers.items():
                    route.reach[(key, layer)] = track
            for option in (option for options in combination for option in options):
                route.segments += option.segments
                for key, track in option.reach.items():
                    route.reach[key] = max(route.reach.get(key, -1), track)
                route.legs.update(option.legs)
                route.pins.update(option.pins)
                route.down.update(option.down)
                route.cost += option.cost
            routes.append(route)
        return routes

    def search(self, connections: list, solutions: int, budget: int) -> list[list[Option]]:
        reach = {}
        for k, layers in self.latch["reach"].items():
            for layer, track in layers.items():
                reach[(k, layer)] = track
        segments, chosen, found = [], [], []
        nodes = [0]

        def fits(option: Option) -> bool:
            raised = {key: track for key, track in option.reach.items() if track > reach.get(key, -1)}
            trial = {**reach, **raised}
            if any(self.crosses(s, trial) for s in option.segments):
                return False
            for s in segments:
                if s.track == BOTTOM or s.layer in ("pad", "pin"):
                    continue
                for (k, layer), track in raised.items():
                    if layer == s.layer and s.low < k < s.high and self.columns[k].net != s.net and track >= s.track:
                        return False
            for new in option.segments:
                for old in segments:
                    if new.track == old.track and new.net != old.net and new.low <= old.high and old.low <= new.high:
                        return False
            return True

        def step(index: int) -> None:
            nodes[0] += 1
            if nodes[0] > budget or len(found) >= solutions:
                return
            if index == len(connections):
                found.append(list(chosen))
                return
            kind, net, ks = connections[index]
            for option in self.choices[(kind, net, tuple(ks))]:
                if not fits(option):
                    continue
                saved = {key: reach.get(key) for key in option.reach}
                for key, track in option.reach.items():
                    reach[key] = max(reach.get(key, -1), track)
                segments.extend(option.segments)
                chosen.append(option)
                step(index + 1)
                chosen.pop()
                del segments[len(segments) - len(option.segments):]
                for key, value in saved.items():
                    if value is None:
                        del reach[key]
                    else:
                        reach[key] = value

        step(0)
        return found


# drawing

def draw(gate: Gate, widths: Widths) -> RowCell:
    check(gate)
    if len(gate.outputs) != 1:
        raise DescriptionError(f"{gate.name}: the drawer places one latch per cell, and this cell has "
                               f"{len(gate.outputs)} outputs")
    (output,) = gate.outputs
    if output.true in (ALWAYS, NEVER) or output.complement in (ALWAYS, NEVER):
        raise DescriptionError(f"{gate.name}: the drawer draws trees of inputs, not a tie to PCK or VSS")
    devices = tree_devices(gate, output)
    problem = sneak(gate, devices, *output.rails, output.function)
    if problem:
        raise DescriptionError(f"{gate.name}: the shared devices make a sneak path: {problem}")
    widths = check_widths(gate, widths, devices)
    return render(gate, output, widths, *layout(gate, widths))


_layouts = {}


def layout(gate: Gate, widths: Widths):
    """The narrowest arrangement found, kept for the next call with the same widths."""
    key = (gate, widths)
    if key not in _layouts:
        (output,) = gate.outputs
        y, y_b = output.rails
        devices = tree_devices(gate, output)
        best = None
        for left, right in sides(devices, output):
            left_orders = strips(left, y, y_b, ALONE)
            right_orders = strips(right, y_b, y, ALONE)
            crossing = {d.gate for d in left} & {d.gate for d in right}
            if crossing:
                pairs = itertools.product(left_orders[:ORDERS], right_orders[:ORDERS])
            else:
                # With no input on both sides, each side routes on its own.
                pairs = [(alone(gate, output, widths, left_orders, "left"), alone(gate, output, widths, right_orders, "right"))]
            for left_order, right_order in pairs:
                if left_order is None or right_order is None:
                    continue
                found = arrange(gate, output, widths, left_order, right_order)
                if found is not None and (best is None or found[0] < best[0]):
                    best = found
        if best is None:
            raise DescriptionError(f"{gate.name}: no arrangement of the trees could be routed on the tracks")
        _layouts[key] = best[1:]
    return _layouts[key]


def alone(gate: Gate, output: Output, widths: Widths, orders: list, side: str):
    """The order of one side that routes narrowest with nothing on the other side."""
    best = None
    for order in orders:
        found = arrange(gate, output, widths, *((order, ()) if side == "left" else ((), order)))
        if found is not None and (best is None or found[0][2] < best[0]):
            best = (found[0][2], order)
    return best and best[1]


def sides(devices: list[Device], output: Output) -> list[tuple]:
    """Ways to split the devices between the two sides of the latch with each inner node on one side,
    the most even first, and among those the one that puts every group beside the output it feeds most."""
    y, y_b = output.rails
    groups = []
    for device in devices:
        nodes = {device.source, device.drain} - {"PCK", y, y_b}
        merged = (set(nodes), [device])
        for group in [g for g in groups if g[0] & nodes]:
            merged[0].update(group[0])
            merged[1].extend(group[1])
            groups.remove(group)
        groups.append(merged)
    choices = []
    for flips in itertools.product((False, True), repeat=len(groups)):
        left, right = [], []
        for (_, members), flip in zip(groups, flips):
            lean = sum((y in (d.source, d.drain)) - (y_b in (d.source, d.drain)) for d in members)
            (left if (lean >= 0) != flip else right).extend(members)
        choices.append((abs(len(left) - len(right)), sum(flips), left, right))
    choices.sort(key=lambda choice: choice[:2])
    return [(left, right) for _, _, left, right in choices[:2]]


LATCH_NAMES = ("y", "y_b_gate", "rails", "y_gate", "y_b")
FOOT_NAMES = ("y", "y_b_gate", "foot_left", "diode_left", "rails", "diode_right", "foot_right", "y_gate", "y_b")


def latch_columns(gate: Gate, output: Output, widths: Widths, merged: dict) -> list[Column]:
    """The latch, and for a DCDB cell its foot, as columns at the first generators' pitches."""
    y, y_b = output.rails
    outer, inner = 0.39, 0.255
    nets = {"y": y, "y_b_gate": y_b, "rails": "rails", "y_gate": y, "y_b": y_b, "foot_left": "FOOT",
            "diode_left": "FOOT", "diode_right": "FOOT", "foot_right": "FOOT"}
    pitches = {"y_b_gate": outer, "y_b": outer}
    names = FOOT_NAMES if gate.foot else LATCH_NAMES
    columns = []
    for name in names:
        kind = "gate" if name in ("y_b_gate", "y_gate", "diode_left", "diode_right") else "sd"
        column = Column(kind, nets[name], "latch", latch=True, fixed=None if name == "y" else pitches.get(name, inner))
        columns.append(column)
    pmos_top = t.PMOS_BOTTOM + widths.pmos
    gate_top = pmos_top + t.RULES["Gat.c"]
    gate_bottom = t.NMOS_BOTTOM - t.RULES["Gat.c"]
    for column, net, side in ((columns[0], y, "left"), (columns[-1], y_b, "right")):
        column.width = max(widths.nmos, merged[side])
        nmos_top = t.NMOS_BOTTOM + column.width
        column.items = [Item("Activ", "latch", t.NMOS_BOTTOM, nmos_top, EDGE, EDGE),
                        Item("Activ", "latch pmos", t.PMOS_BOTTOM, pmos_top, EDGE, EDGE),
                        Item("Cont", "latch", *contact_span(t.NMOS_BOTTOM, nmos_top, metal=False), CONTACT / 2, CONTACT / 2),
                        Item("Metal1", net, contact_span(t.NMOS_BOTTOM, nmos_top)[0],
                             max(contact_span(t.PMOS_BOTTOM, pmos_top)[1], TRACKS[METAL_TRACKS[-1]] + TRACK_METAL / 2),
                             M1_WIDTH / 2, M1_WIDTH / 2)]
    for column, net, bar in ((columns[1], y_b, Y_B_BAR_Y), (columns[-2], y, Y_BAR_Y)):
        column.width = widths.nmos
        column.items = [Item("GatPoly", net, gate_bottom, gate_top, t.GATE_LENGTH / 2, t.GATE_LENGTH / 2),
                        Item("GatPoly", net, bar - POLY_PAD / 2, bar + POLY_PAD / 2, POLY_PAD / 2, POLY_PAD / 2),
                        Item("Metal1", net, bar - BAR_HEIGHT / 2, bar + BAR_HEIGHT / 2, CONTACT / 2 + M1_END,
                             CONTACT / 2 + M1_END)]
    return columns


def contact_span(y0: float, y1: float, metal: bool = True) -> tuple[float, float]:
    """Lower and upper end of a column of contacts in Activ from y0 to y1, with its Metal1 end caps."""
    room = (y1 - y0) - 2 * t.RULES["Cnt.c"]
    pitch = CONTACT + t.RULES["Cnt.b"]
    count = max(1, int((room - CONTACT) // pitch + 1 + 1e-9))
    span = CONTACT + (count - 1) * pitch
    first = snap((y0 + y1) / 2 - span / 2 + CONTACT / 2)
    cap = M1_END if metal else 0.0
    return round(first - CONTACT / 2 - cap, 3), round(first + (count - 1) * pitch + CONTACT / 2 + cap, 3)


def arrange(gate: Gate, output: Output, widths: Widths, left_order: tuple, right_order: tuple):
    """The narrowest of the routes found for one pair of orders, or None."""
    y, y_b = output.rails
    left = columns_of(left_order, "left", y, widths)
    right = columns_of(right_order, "right", y_b, widths)
    merged = {side: max([c.width for c in columns if c.strip == "latch"], default=0.0)
              for side, columns in (("left", left), ("right", right))}
    latch = latch_columns(gate, output, widths, merged)
    for column in left:
        if column.strip == "latch":
            column.strip = "latch left"
    latch[0].strip = "latch left"
    for column in right:
        if column.strip == "latch":
            column.strip = "latch right"
    latch[-1].strip = "latch right"
    columns = left[::-1] + latch + right
    first, last = len(left), len(left) + len(latch) - 1
    info = {"outputs": (y, y_b), "own": {"left": y, "right": y_b}, "first": first, "last": last,
            "own_column": {"left": first, "right": last}, "other_gate": {"left": first + 1, "right": last - 1},
            "merged": merged, "reach": {}}
    for k in range(first, last + 1):
        info["reach"][k] = {"GatPoly": TOP - 1} if columns[k].kind == "gate" else {"Metal1": RAIL}

    # A diffusion column inside a strip whose net nothing else needs takes no contact.
    counts = {}
    for column in left + right:
        if column.kind == "sd":
            counts[column.net] = counts.get(column.net, 0) + 1
    for k, column in enumerate(columns):
        if column.latch or column.kind != "sd" or column.net in ("PCK", y, y_b) or counts[column.net] > 1:
            continue
        if 0 < k < len(columns) - 1 and columns[k - 1].strip == columns[k + 1].strip == column.strip:
            column.contacted = False

    best = None
    for route in Router(columns, info).solve():
        trial = [Column(c.kind, c.net, c.strip, c.width, c.latch, c.fixed, list(c.items), c.contacted, c.narrow)
                 for c in columns]
        add_items(trial, route)
        xs, used = place(trial)
        sites = math.ceil((used - 1e-9) / t.SITE_WIDTH)
        key = (sites, route.cost, round(used, 3))
        if best is None or key < best[0]:
            best = (key, trial, xs, sites, route, dict(info, used=used))
    return best


def gate_span(route: Route, k: int, column: Column) -> tuple[float, float]:
    """Lower and upper end of a tree gate's poly."""
    bottom = BOTTOM_CHANNEL[0] if k in route.down else t.NMOS_BOTTOM - t.RULES["Gat.c"]
    top = route.reach.get((k, "GatPoly"), -1)
    pin = next((track for gate, track in route.pins.values() if gate == k), None)
    if top == TOP:
        return bottom, TOP_CHANNEL[1]
    if pin is not None and top == PIN_REACH[pin]:
        return bottom, pin_contact(pin)
    if top >= 0:
        return bottom, TRACKS[top] + t.GATE_LENGTH / 2
    return bottom, t.NMOS_BOTTOM + column.width + t.RULES["Gat.c"]


def column_top(route: Route, k: int) -> float:
    """Upper end of a diffusion column's Metal1."""
    top = route.reach.get((k, "Metal1"), -1)
    return t.PCK_RAIL[1] if top == RAIL else TRACKS[top] + TRACK_METAL / 2


def pin_contact(track: int) -> float:
    """Centre of a pin's contact, M1.c1 inside the end of its bar."""
    low, high = pin_bar(track)
    return round(high - M1_END - CONTACT / 2, 3) if track == 0 else round(low + M1_END + CONTACT / 2, 3)


def pin_bar(track: int) -> tuple[float, float]:
    if track == 0:
        return round(TRACKS[0] + TRACK_METAL / 2 - PIN_HEIGHT, 3), TRACKS[0] + TRACK_METAL / 2
    return TRACKS[track] - TRACK_METAL / 2, TRACKS[track + 1] + TRACK_METAL / 2


def add_items(columns: list[Column], route: Route) -> None:
    """The shapes of every tree column, for the spacing rules between columns."""
    half = TRACK_METAL / 2
    for k, column in enumerate(columns):
        if column.latch:
            continue
        if column.kind == "sd":
            column.items.append(Item("Activ", column.strip, t.NMOS_BOTTOM, t.NMOS_BOTTOM + column.width, EDGE, EDGE))
            if column.contacted:
                low, high = contact_span(t.NMOS_BOTTOM, t.NMOS_BOTTOM + column.width)
                column.items.append(Item("Cont", column.strip, low + M1_END, high - M1_END, CONTACT / 2, CONTACT / 2))
                column.items.append(Item("Metal1", column.net, low, column_top(route, k), M1_WIDTH / 2, M1_WIDTH / 2))
        else:
            column.items.append(Item("GatPoly", column.net, *gate_span(route, k, column), t.GATE_LENGTH / 2, t.GATE_LENGTH / 2))
    for s in route.segments:
        column = columns[s.low]
        if s.layer == "pad":
            y = TRACKS[s.track]
            column.items.append(Item("GatPoly", s.net, y - POLY_PAD / 2, y + POLY_PAD / 2, POLY_PAD / 2, POLY_PAD / 2))
            column.items.append(Item("Metal1", s.net, y - half, y + half, CONTACT / 2 + M1_END, CONTACT / 2 + M1_END))
        elif s.layer == "pin":
            continue
        elif s.track not in (TOP, BOTTOM):
            y = TRACKS[s.track]
            for k in (s.low, s.high):
                if columns[k].latch:
                    continue
                if s.layer == "Metal1":
                    end = M1_WIDTH / 2 if columns[k].kind == "sd" else CONTACT / 2 + M1_END
                    columns[k].items.append(Item("Metal1", s.net, y - half, y + half, end, end))
                else:
                    columns[k].items.append(Item("GatPoly", s.net, y - t.GATE_LENGTH / 2, y + t.GATE_LENGTH / 2,
                                                 t.GATE_LENGTH / 2, t.GATE_LENGTH / 2))
    for net, (k, track) in route.pins.items():
        y = pin_contact(track)
        columns[k].items.append(Item("Metal1", net, *pin_bar(track), half, half))
        columns[k].items.append(Item("GatPoly", net, y - POLY_PAD / 2, y + POLY_PAD / 2, POLY_PAD / 2, POLY_PAD / 2))
    for k in route.legs:
        y0 = TRACKS[route.reach[(k, "Metal1")]]
        columns[k].items.append(Item("GatPoly", "PCK", y0, LEG_TOP, t.GATE_LENGTH / 2, t.GATE_LENGTH / 2))
        columns[k].items.append(Item("GatPoly", "PCK", LEG_TOP - POLY_PAD / 2, LEG_TOP + POLY_PAD / 2,
                                     POLY_PAD / 2, POLY_PAD / 2))


def render(gate: Gate, output: Output, widths: Widths, columns, xs, sites, route, info) -> RowCell:
    cell = RowCell(gate.name, sites=sites)
    cell.frame()
    half = t.GATE_LENGTH / 2
    half_metal = TRACK_METAL / 2
    # Within the slack that the whole sites leave, shift the columns so that as many input pins as
    # can sit centred on vertical Metal2 tracks, and otherwise keep the columns central.
    slack = cell.width - info["used"]
    pins = [xs[k] for k, _ in route.pins.values()]

    def on_tracks(shift: float) -> int:
        return sum(abs((x + shift - t.VERTICAL_TRACK_OFFSET) / t.SITE_WIDTH
                       - round((x + shift - t.VERTICAL_TRACK_OFFSET) / t.SITE_WIDTH)) < 1e-6 for x in pins)

    shifts = [snap(k * t.GRID) for k in range(int(round(slack / t.GRID)) + 1)]
    shift = max(shifts, key=lambda shift: (on_tracks(shift), -abs(shift - slack / 2)))
    xs = [round(x + shift, 3) for x in xs]

    # tree diffusion, gates and contacts
    contacts = {}
    for k, column in enumerate(columns):
        if column.latch:
            continue
        if column.kind == "gate":
            left = xs[k - 1] - (EDGE if columns[k - 1].contacted else 0)
            right = xs[k + 1] + (EDGE if columns[k + 1].contacted else 0)
            cell.rect("Activ", left, t.NMOS_BOTTOM, right, t.NMOS_BOTTOM + column.width)
            cell.rect("GatPoly", xs[k] - half, *gate_span(route, k, column)[:1], xs[k] + half,
                      gate_span(route, k, column)[1], column.net)
        elif column.contacted:
            contacts[k] = cell.contacts(xs[k], t.NMOS_BOTTOM, t.NMOS_BOTTOM + column.width)
            cell.column(xs[k], min(contacts[k]) - CONTACT / 2 - M1_END, column_top(route, k), column.net)

    # PCK legs from a contact on their track to one under the rail
    for k in sorted(route.legs):
        cell.rect("GatPoly", xs[k] - half, TRACKS[route.reach[(k, "Metal1")]], xs[k] + half, LEG_TOP, "PCK")
        cell.gate_contact(xs[k], LEG_TOP, "PCK")

    # tracks
    heights = {}
    for s in route.segments:
        if s.layer == "pad":
            y = TRACKS[s.track]
            cell.gate_contact(xs[s.low], y, s.net)
            cell.metal1(xs[s.low] - CONTACT / 2 - M1_END, y - half_metal, xs[s.low] + CONTACT / 2 + M1_END, y + half_metal, s.net)
        elif s.layer == "pin":
            continue
        elif s.layer == "Metal1":
            y = TRACKS[s.track]
            ends = [M1_WIDTH / 2 if columns[k].kind == "sd" else CONTACT / 2 + M1_END for k in (s.low, s.high)]
            cell.metal1(xs[s.low] - ends[0], y - half_metal, xs[s.high] + ends[1], y + half_metal, s.net)
            for k in (s.low, s.high):
                heights[k] = max(heights.get(k, 0.0), y + half_metal)
        else:
            y = sum(TOP_CHANNEL) / 2 if s.track == TOP else sum(BOTTOM_CHANNEL) / 2 if s.track == BOTTOM else TRACKS[s.track]
            cell.rect("GatPoly", xs[s.low] - half, y - half, xs[s.high] + half, y + half, s.net)

    # input pins, in port order
    for net in gate.input_rails:
        k, track = route.pins[net]
        y0, y1 = pin_bar(track)
        cell.gate_contact(xs[k], pin_contact(track), net)
        cell.pin(net, "Metal1", xs[k] - half_metal, y0, xs[k] + half_metal, y1, "INPUT")

    draw_latch(cell, gate, output, widths, columns, xs, info, heights)
    return cell


def draw_latch(cell: RowCell, gate: Gate, output: Output, widths: Widths, columns, xs, info, heights) -> None:
    y, y_b = output.rails
    first, last = info["first"], info["last"]
    names = FOOT_NAMES if gate.foot else LATCH_NAMES
    x = {name: xs[first + k] for k, name in enumerate(names)}
    half = t.GATE_LENGTH / 2
    bottom = t.NMOS_BOTTOM
    nmos_top = bottom + widths.nmos
    pmos_top = t.PMOS_BOTTOM + widths.pmos

    # NMOS strip: Y | Y_b | VSS | Y | Y_b, or with the foot FOOT | MD | VDC | MD | FOOT in the middle.
    # A tree that shares an outer column makes it as tall as the tree.
    outer = {"y": bottom + max(widths.nmos, info["merged"]["left"]),
             "y_b": bottom + max(widths.nmos, info["merged"]["right"])}
    nmos = {name: cell.contacts(x[name], bottom, outer[name]) for name in ("y", "y_b")}
    if gate.foot:
        foot_top = bottom + widths.foot
        left_end, right_start = x["foot_left"] + EDGE, x["foot_right"] - EDGE
        contact_top = nmos_top
        # Where the latch NMOS is wider than the foot, end its Activ Act.c past its gate, which keeps
        # Gat.d from the diode gates, and give the FOOT columns contacts in the foot's height only.
        if widths.nmos > widths.foot:
            left_end = x["y_b_gate"] + half + t.RULES["Act.c"]
            right_start = x["y_gate"] - half - t.RULES["Act.c"]
            contact_top = foot_top
        cell.rect("Activ", x["y"] - EDGE, bottom, left_end, nmos_top)
        cell.rect("Activ", x["foot_left"] - EDGE, bottom, x["foot_right"] + EDGE, foot_top)
        cell.rect("Activ", right_start, bottom, x["y_b"] + EDGE, nmos_top)
        for name in ("foot_left", "foot_right"):
            nmos[name] = cell.contacts(x[name], bottom, contact_top)
        nmos["rails"] = cell.contacts(x["rails"], bottom, foot_top)
    else:
        cell.rect("Activ", x["y"] - EDGE, bottom, x["y_b"] + EDGE, nmos_top)
        nmos["rails"] = cell.contacts(x["rails"], bottom, nmos_top)
    for name in ("y", "y_b"):
        if outer[name] > nmos_top:
            cell.rect("Activ", x[name] - EDGE, bottom, x[name] + EDGE, outer[name])

    # PMOS strip: Y | Y_b | PCK | Y | Y_b
    cell.rect("Activ", x["y"] - EDGE, t.PMOS_BOTTOM, x["y_b"] + EDGE, pmos_top)
    pmos = {name: cell.contacts(x[name], t.PMOS_BOTTOM, pmos_top) for name in ("y", "rails", "y_b")}
    cell.rect("pSD", 0, t.PMOS_BOTTOM - t.RULES["pSD.i"], cell.width, pmos_top + t.RULES["pSD.i"])

    # latch gates, and the bars that cross-couple them, which are also the output pins
    reach = CONTACT / 2 + M1_END
    for name, net, bar in (("y_b_gate", y_b, Y_B_BAR_Y), ("y_gate", y, Y_BAR_Y)):
        cell.rect("GatPoly", x[name] - half, bottom - t.RULES["Gat.c"], x[name] + half, pmos_top + t.RULES["Gat.c"], net)
        cell.gate_contact(x[name], bar, net)
    cell.pin(y, "Metal1", x["y"] - M1_WIDTH / 2, Y_BAR_Y - BAR_HEIGHT / 2, x["y_gate"] + reach, Y_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")
    cell.pin(y_b, "Metal1", x["y_b_gate"] - reach, Y_B_BAR_Y - BAR_HEIGHT / 2, x["y_b"] + M1_WIDTH / 2,
             Y_B_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")

    # source and drain columns, the outer ones up to the highest track that a tree takes them to
    for name, net, k in (("y", y, first), ("y_b", y_b, last)):
        top = max(max(pmos[name]) + CONTACT / 2 + M1_END, heights.get(k, 0.0))
        cell.column(x[name], min(nmos[name]) - CONTACT / 2 - M1_END, top, net)
    cell.column(x["rails"], min(pmos["rails"]) - CONTACT / 2 - M1_END, t.PCK_RAIL[1], "PCK")
    if gate.foot:
        draw_foot(cell, x, nmos)
    else:
        cell.column(x["rails"], t.VSS_RAIL[0], max(nmos["rails"]) + CONTACT / 2 + M1_END, "VSS")


def draw_foot(cell: RowCell, x: dict, contacts: dict) -> None:
    """MD in two fingers from FOOT to VDC, each gate tied to FOOT over the link."""
    vdc_y = sum(t.VDC_RAIL) / 2
    half = t.GATE_LENGTH / 2

    # source to the VDC rail through one Via1
    cell.centred("Via1", x["rails"], vdc_y, t.RULES["V1.a"], t.RULES["V1.a"])
    cell.metal1(x["rails"] - VIA_PAD_END, vdc_y - t.RULES["V1.a"] / 2 - t.RULES["V1.c"],
                x["rails"] + VIA_PAD_END, vdc_y + t.RULES["V1.a"] / 2 + t.RULES["V1.c"], "VDC")
    cell.column(x["rails"], vdc_y, max(contacts["rails"]) + CONTACT / 2 + M1_END, "VDC")

    # diode gates and the FOOT link
    for name in ("diode_left", "diode_right"):
        cell.rect("GatPoly", x[name] - half, t.NMOS_BOTTOM - t.RULES["Gat.c"], x[name] + half, FOOT_LINK_Y, "FOOT")
        cell.gate_contact(x[name], FOOT_LINK_Y, "FOOT")
    for name in ("foot_left", "foot_right"):
        cell.column(x[name], min(contacts[name]) - CONTACT / 2 - M1_END, FOOT_LINK_Y, "FOOT")
    cell.metal1(x["foot_left"] - M1_WIDTH / 2, FOOT_LINK_Y - M1_WIDTH / 2,
                x["foot_right"] + M1_WIDTH / 2, FOOT_LINK_Y + M1_WIDTH / 2, "FOOT")
