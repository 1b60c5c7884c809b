"""Capacitance of every routed output rail of the block against its driver's max_capacitance.

    python -m block.rails DEF SPEF LIB... [--pending signoff/pending] [--write doc/block_rails.rst]

A rail carries the wire capacitance that OpenRCX writes into the SPEF, coupling included, and the
input capacitance of every cell pin on it from each Liberty file. A block port on a rail adds
nothing, since what hangs beyond the block is not known here.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from block import taps
from herecov.sim import liberty

HEADER = ".. Written by block/rails.py from a run of make block; rerun make block-report instead of editing.\n"
PENDING_KIND = "herecov-brief:rail:"
UNITS = {"PF": 1e-12, "FF": 1e-15}

# The table holds every rail over its limit and this many more, the largest shares first.
WITHIN = 5

# A rail exactly at its limit passes. Sums of figures in pF pick up float rounding far below the
# 0.01 fF that Liberty resolves, which this margin absorbs.
ROUNDING = 1e-21


class RailError(ValueError):
    """An input that the check cannot read, which fails it."""


# routed netlist

@dataclass
class Net:
    name: str
    pins: list = field(default_factory=list)
    ports: list = field(default_factory=list)


def connections(def_text):
    """The cell of every component and the pins and ports of every net in the NETS section."""
    cells, nets, section = {}, {}, None
    for statement in taps.statements(def_text):
        if statement[0] == "END":
            section = None if statement[1] == section else section
            continue
        if section is None and statement[0] in ("COMPONENTS", "NETS") and len(statement) == 2:
            section = statement[0]
            continue
        if section is None or statement[0] != "-":
            continue
        if len(statement) < 3:
            raise RailError(f"unreadable {section.lower()} entry: {' '.join(statement)}")
        if section == "COMPONENTS":
            cells[statement[1]] = statement[2]
            continue
        net = Net(statement[1])
        rest = statement[2:]
        while rest and rest[0] == "(":
            if len(rest) < 4 or rest[3] != ")":
                raise RailError(f"net {net.name}: unreadable connection {' '.join(rest[:4])}")
            instance, pin = rest[1], rest[2]
            if instance == "PIN":
                net.ports.append(pin)
            else:
                net.pins.append((instance, pin))
            rest = rest[4:]
        if rest and rest[0] != "+":
            raise RailError(f"net {net.name}: unreadable text after its connections: {' '.join(rest[:4])}")
        if net.name in nets:
            raise RailError(f"net {net.name} appears twice")
        nets[net.name] = net
    if not cells:
        raise RailError("the DEF has no components")
    if not nets:
        raise RailError("the DEF has no nets")
    for net in nets.values():
        unknown = [instance for instance, _ in net.pins if instance not in cells]
        if unknown:
            raise RailError(f"net {net.name} connects {', '.join(unknown)}, which is no component")
    return cells, nets


# wire capacitance

@dataclass
class Wire:
    capacitance: float
    pins: set


def spef_wires(text):
    """Total wire capacitance in F of every net of the SPEF, and the instance pins it lists."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.M)
    if not unit or unit[2].upper() not in UNITS:
        raise RailError("the SPEF has no readable *C_UNIT")
    try:
        scale = float(unit[1]) * UNITS[unit[2].upper()]
    except ValueError:
        raise RailError(f"the SPEF has *C_UNIT {unit[1]} {unit[2]}") from None
    names = {}
    mapping = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET)\b", text, re.M | re.S)
    if mapping:
        for line in filter(str.strip, mapping[1].splitlines()):
            entry = re.fullmatch(r"\s*(\*\d+)\s+(\S+)\s*", line)
            if not entry:
                raise RailError(f"unreadable name map line: {line.strip()}")
            names[entry[1]] = entry[2]

    def name(token):
        return names.get(token, token) if token.startswith("*") else token

    blocks = re.findall(r"^\*D_NET\s+(.*?)^\*END\s*$", text, re.M | re.S)
    if not blocks or len(blocks) != len(re.findall(r"^\*D_NET\b", text, re.M)):
        raise RailError("the SPEF has no D_NET, or one without its *END")
    wires = {}
    for block in blocks:
        lines = block.splitlines()
        head = lines[0].split()
        if len(head) != 2:
            raise RailError(f"unreadable D_NET line: *D_NET {lines[0]}")
        net = name(head[0])
        total = number(head[1], net)
        pins, summed, part = set(), 0.0, None
        for line in lines[1:]:
            words = line.split()
            if not words:
                continue
            if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                part = words[0]
                continue
            if part == "*CONN":
                if words[0] == "*I" and len(words) >= 3:
                    instance, _, pin = words[1].rpartition(":")
                    pins.add((name(instance), pin))
                elif words[0] != "*P":
                    raise RailError(f"net {net}: unreadable connection {line.strip()}")
            elif part == "*CAP":
                if len(words) not in (3, 4):
                    raise RailError(f"net {net}: unreadable capacitance {line.strip()}")
                summed += number(words[-1], net)
            elif part is None:
                raise RailError(f"net {net}: unreadable line {line.strip()}")

        # The total must be the sum of its parts, so that a cut or garbled section shows.
        if not math.isclose(total, summed, rel_tol=1e-4, abs_tol=1e-6):
            raise RailError(f"net {net}: *D_NET gives {total:g} and its *CAP lines add up to {summed:g}")
        if net in wires:
            raise RailError(f"net {net} has two D_NET sections")
        wires[net] = Wire(total * scale, pins)
    return wires


def number(text, net):
    try:
        value = float(text)
    except ValueError:
        raise RailError(f"net {net}: {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise RailError(f"net {net}: capacitance {text}")
    return value


# Liberty

@dataclass
class Corner:
    name: str
    inputs: dict
    limits: dict
    power: dict


def corner(path):
    """Input pin capacitances, output max_capacitance and power pins in F of one Liberty file, by cell."""
    library = liberty.read(path)
    if library.attributes.get("capacitive_load_unit") != [["1", "pf"]]:
        raise RailError(f"{Path(path).name}: capacitive_load_unit is not (1, pf)")
    conditions = library.find("operating_conditions")
    if len(conditions) != 1:
        raise RailError(f"{Path(path).name} has {len(conditions)} operating_conditions, expected one")
    found = Corner(conditions[0].arguments[0], {}, {}, {})
    for cell in library.find("cell"):
        name = cell.arguments[0]
        found.power[name] = {pin.arguments[0] for pin in cell.find("pg_pin")}
        found.inputs[name], found.limits[name] = {}, {}
        for pin in cell.find("pin"):
            direction = pin.attributes.get("direction")
            key = "capacitance" if direction == "input" else "max_capacitance" if direction == "output" else None
            if key is None:
                raise RailError(f"{Path(path).name}: {name} pin {pin.arguments[0]} has direction {direction}")
            text = pin.attributes.get(key)
            value = None
            if text is not None:
                try:
                    value = float(text) * 1e-12
                except ValueError:
                    raise RailError(f"{Path(path).name}: {name} pin {pin.arguments[0]} has {key} {text!r}") from None
                if not (math.isfinite(value) and value > 0):
                    raise RailError(f"{Path(path).name}: {name} pin {pin.arguments[0]} has {key} {text}")
            (found.inputs if direction == "input" else found.limits)[name][pin.arguments[0]] = value
    return found


# the check

@dataclass
class Rail:
    net: str
    driver: tuple
    cell: str
    wire: float
    sinks: list
    ports: list

    # corner to (pin capacitance, total, limit)
    corners: dict = field(default_factory=dict)

    def share(self, name):
        _, total, limit = self.corners[name]
        return total / limit

    @property
    def worst(self):
        return max(self.corners, key=self.share)

    def over(self):
        return [name for name in self.corners if self.corners[name][1] - self.corners[name][2] > ROUNDING]


def rails(cells, nets, wires, corners):
    """Every net that a cell output drives, with its capacitance and limit at each corner."""
    found = []
    for net in nets.values():
        drivers, sinks = [], []
        for instance, pin in net.pins:
            cell = cells[instance]
            for each in corners:
                if cell not in each.power:
                    raise RailError(f"net {net.name}: {instance} is a {cell}, which {each.name}'s Liberty file lacks")
                if pin not in each.power[cell] | set(each.inputs[cell]) | set(each.limits[cell]):
                    raise RailError(f"net {net.name}: {cell} has no pin {pin} in {each.name}'s Liberty file")
            if pin in corners[0].limits[cell]:
                drivers.append((instance, pin))
            elif pin in corners[0].inputs[cell]:
                sinks.append((instance, pin))
        if not drivers:
            continue
        if len(drivers) > 1:
            raise RailError(f"net {net.name} has {len(drivers)} drivers: "
                            f"{', '.join(f'{instance} {pin}' for instance, pin in drivers)}")
        if net.name not in wires:
            raise RailError(f"net {net.name} has no D_NET in the SPEF")
        wire = wires[net.name]
        listed = {(instance, pin) for instance, pin in net.pins}
        if wire.pins != listed:
            raise RailError(f"net {net.name}: the SPEF connects {sorted(wire.pins)} and the DEF {sorted(listed)}")
        instance, pin = drivers[0]
        rail = Rail(net.name, drivers[0], cells[instance], wire.capacitance, sinks, net.ports)
        for each in corners:
            limit = each.limits[rail.cell][pin]
            if limit is None:
                raise RailError(f"net {net.name}: {rail.cell} pin {pin} has no max_capacitance at {each.name}")
            loads = []
            for sink, sink_pin in sinks:
                value = each.inputs[cells[sink]][sink_pin]
                if value is None:
                    raise RailError(f"net {net.name}: {cells[sink]} pin {sink_pin} has no capacitance at {each.name}")
                loads.append(value)
            rail.corners[each.name] = (sum(loads), wire.capacitance + sum(loads), limit)
        found.append(rail)
    if not found:
        raise RailError("no net is driven by a cell output")
    return sorted(found, key=lambda rail: (-rail.share(rail.worst), rail.net))


def pending_rows(path):
    """The nets that the pending file lists as rails over their limit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RailError(f"cannot read {path}: {error}") from None
    return {line.split()[0][len(PENDING_KIND):] for line in text.splitlines() if line.startswith(PENDING_KIND)}


def femtofarads(value):
    return f"{value * 1e15:.2f}"


def describe(rail, name):
    pins, total, limit = rail.corners[name]
    parts = [f"{femtofarads(rail.wire)} fF of wire"]
    if rail.sinks:
        parts.append(f"{femtofarads(pins)} fF on {', '.join(f'{instance} {pin}' for instance, pin in rail.sinks)}")
    parts += [f"port {port}" for port in rail.ports]
    return (f"{rail.net} ({rail.driver[0]} {rail.cell} {rail.driver[1]}): {femtofarads(total)} fF at {name} "
            f"({', '.join(parts)}), over its max_capacitance of {femtofarads(limit)} fF")


def table(found, corner_names):
    """The largest rails as an RST table, with a line that counts the rails over their limit."""
    over = [rail for rail in found if rail.over()]
    header = ["rail", "driver", "wire (fF)", *[f"{name} total / limit (fF)" for name in corner_names], "share"]
    rows = []
    for rail in found[:len(over) + WITHIN]:
        totals = [f"{femtofarads(rail.corners[name][1])} / {femtofarads(rail.corners[name][2])}" for name in corner_names]
        rows.append([rail.net, f"{rail.driver[0]} ({rail.cell})", femtofarads(rail.wire), *totals,
                     f"{rail.share(rail.worst):.0%} at {rail.worst}"])
    widths = [max(len(row[index]) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    counts = ", ".join(f"{sum(name in rail.over() for rail in found)} at {name}" for name in corner_names)
    wire = sum(rail.wire for rail in found)
    summary = (f"{len(found)} rails, {len(over)} of them over their limit ({counts}). They carry "
               f"{femtofarads(wire)} fF of wire, {femtofarads(wire / len(found))} fF a rail.")
    return summary, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.rails")
    parser.add_argument("def_path", type=Path, metavar="DEF", help="the routed block")
    parser.add_argument("spef", type=Path, metavar="SPEF", help="its extracted wiring")
    parser.add_argument("libs", type=Path, nargs="+", metavar="LIB", help="a Liberty file per corner")
    parser.add_argument("--pending", type=Path, help=f"the open items, whose {PENDING_KIND}NET rows list rails known to be over")
    parser.add_argument("--write", type=Path, help="write the table as an RST page")
    args = parser.parse_args(argv)

    try:
        missing = [str(path) for path in [args.def_path, args.spef, *args.libs] if not path.is_file()]
        if missing:
            raise RailError(f"missing input: {', '.join(missing)}")
        corners = [corner(path) for path in args.libs]
        names = [each.name for each in corners]
        if len(set(names)) != len(names):
            raise RailError(f"the Liberty files share a corner: {', '.join(names)}")
        cells, nets = connections(args.def_path.read_text())
        found = rails(cells, nets, spef_wires(args.spef.read_text()), corners)
        listed = pending_rows(args.pending) if args.pending else set()
    except (OSError, UnicodeDecodeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    summary, lines = table(found, names)
    print(summary)
    print("\n".join(lines))
    if args.write:
        args.write.write_text(f"{HEADER}\n{summary}\n\n" + "\n".join(lines) + "\n")

    failed = False
    for rail in found:
        for name in rail.over():
            if rail.net in listed:
                print(f"open: {describe(rail, name)}")
            else:
                print(f"error: {describe(rail, name)}", file=sys.stderr)
                failed = True
        if rail.over() and rail.net not in listed:
            print(f"pending: {PENDING_KIND}{rail.net} over the max_capacitance of {rail.cell} {rail.driver[1]} "
                  f"at {' and '.join(rail.over())} (doc/block.rst)", file=sys.stderr)
    judged = {rail.net: rail for rail in found}
    for net in sorted(listed):
        if net not in judged or not judged[net].over():
            print(f"error: {args.pending} lists {PENDING_KIND}{net}, under which nothing fails", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
