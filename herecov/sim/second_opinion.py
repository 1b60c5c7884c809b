"""klayout-pex netlists of the logic cells beside the Magic ones, run as ``python -m herecov.sim.second_opinion``."""

import argparse
import collections
import gzip
import importlib.metadata
import re
import shutil
import subprocess
import sys
import time
import tomllib
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from herecov.sim import energy, pipeline, recompute, runs
from herecov.sim.netlist import Device, Element, Netlist, NetlistError, read_netlist, spice_number
from herecov.sim.sizing import rst_table

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds"
EXTRACTED = pipeline.EXTRACTED
BUILD = ROOT / "build" / "kpex"
CONFIG = ROOT / "signoff" / "herecov.toml"
TABLE = ROOT / "doc" / "second_opinion_table.rst"
COMMAND = "python -m herecov.sim.second_opinion"

CELLS = tuple(pipeline.CELLS)
KIT = "ihp-sg13g2"
JOBS = 3
EXTRACT_TIMEOUT = 600

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PARAMETERS = ("w", "l", "as", "ad", "ps", "pd")
GROUND = "0"


class ExtractionError(Exception):
    """A klayout-pex run that did not give a netlist we can use."""


# nets and their capacitance

def net_names(netlist):
    """The net of every node. Nodes joined by resistors form one net, named by its port or else by its shortest node."""
    parent = {}

    def root(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    for name in netlist.ports:
        root(name)
    for device in netlist.devices:
        for name in device.nodes:
            root(name)
    for element in netlist.capacitors + netlist.resistors:
        root(element.first)
        root(element.second)
    for resistor in netlist.resistors:
        parent[root(resistor.first)] = root(resistor.second)

    groups = collections.defaultdict(list)
    for name in parent:
        groups[root(name)].append(name)
    names = {}
    for members in groups.values():
        ports = [name for name in members if name in netlist.ports]
        if len(ports) > 1:
            raise NetlistError(f"{netlist.cell}: resistors join the ports {', '.join(sorted(ports))}")
        if GROUND in members and len(members) > 1:
            raise NetlistError(f"{netlist.cell}: resistors join {', '.join(sorted(members))} to ground")
        label = ports[0] if ports else min(members, key=lambda name: (len(name), name))
        names |= {name: label for name in members}
    return names


def capacitance(netlist):
    """Total capacitance on each net, every capacitor counted once on each of its nets, and the
    sum of the capacitors whose ends lie on one net."""
    nets = net_names(netlist)
    totals = {name: 0.0 for name in set(nets.values()) - {GROUND}}
    within = 0.0
    for capacitor in netlist.capacitors:
        first, second = nets[capacitor.first], nets[capacitor.second]
        if first == second:
            within += capacitor.value
            continue
        for name in (first, second):
            if name != GROUND:
                totals[name] += capacitor.value
    return totals, within


# klayout-pex netlist in the Magic netlist's names

def nanometres(device, name):
    if name not in device.parameters:
        raise NetlistError(f"device {device.name} has no {name}")
    return round(spice_number(device.parameters[name]) * 1e9, 3)


def bulk_net(netlist, nets, model):
    found = {nets[device.nodes[3]] for device in netlist.devices if device.model == model}
    if len(found) != 1:
        raise NetlistError(f"{netlist.cell}: the {model} bulks lie on {', '.join(sorted(found)) or 'no net'}, not on one net")
    return found.pop()


def signature(netlist, nets, net, names):
    """The devices on a net as the nets' final names around them, with '?' for a net not named yet."""
    def name(node):
        return names.get(nets[node], "?")

    parts = []
    for device in netlist.devices:
        drain, gate, source, bulk = device.nodes
        terminals = [("gate", gate), ("channel", drain), ("channel", source), ("bulk", bulk)]
        for role, terminal in terminals:
            if nets[terminal] != net:
                continue
            channel = tuple(sorted(name(other) for other in (drain, source)))
            parts.append((device.model, role, name(gate), channel, name(bulk), nanometres(device, "w"), nanometres(device, "l")))
    return tuple(sorted(parts))


def device_keys(netlist, nets, names):
    return collections.Counter(
        (device.model, names[nets[gate]], tuple(sorted((names[nets[drain]], names[nets[source]]))), names[nets[bulk]],
         nanometres(device, "w"), nanometres(device, "l"))
        for device in netlist.devices
        for drain, gate, source, bulk in [device.nodes]
    )


def rename(kpex, magic):
    """The Magic name of every klayout-pex net.

    The n-well and the substrate have no label in a tapless cell, so klayout-pex gives them names
    of its own. They take the nets that the Magic netlist gives the PMOS and NMOS bulks, which are
    PCK and VSS, as the taps will tie them. The other unnamed nets are matched by the devices
    around them, and the devices of both netlists must then be the same.
    """
    kpex_nets, magic_nets = net_names(kpex), net_names(magic)
    names = {port: port for port in kpex.ports if port in magic.ports}
    for model in MODELS:
        if not any(device.model == model for device in magic.devices):
            continue
        theirs, ours = bulk_net(kpex, kpex_nets, model), bulk_net(magic, magic_nets, model)
        if theirs != ours and theirs in magic.ports:
            raise NetlistError(f"{kpex.cell}: the {model} bulks lie on {theirs} in the klayout-pex netlist and on {ours} in Magic's")
        names[theirs] = ours

    ports = {names.get(port, port) for port in kpex.ports}
    if ports != set(magic.ports):
        missing, extra = set(magic.ports) - ports, ports - set(magic.ports)
        raise NetlistError(f"{kpex.cell}: the klayout-pex ports differ from Magic's"
                           + (f", missing {', '.join(sorted(missing))}" if missing else "")
                           + (f", extra {', '.join(sorted(extra))}" if extra else ""))

    theirs = set(kpex_nets.values()) - set(names) - {GROUND}
    ours = set(magic_nets.values()) - set(magic.ports) - {GROUND}
    known = {name: name for name in set(names.values())}
    while theirs:
        kpex_signatures = {net: signature(kpex, kpex_nets, net, names) for net in theirs}
        magic_signatures = {net: signature(magic, magic_nets, net, known) for net in ours}
        found = 0
        for net, key in kpex_signatures.items():
            same = [other for other, other_key in magic_signatures.items() if other_key == key]
            if len(same) == 1 and list(kpex_signatures.values()).count(key) == 1:
                names[net] = known[same[0]] = same[0]
                ours.discard(same[0])
                found += 1
        theirs -= set(names)
        if not found:
            break
    if theirs or ours:
        raise NetlistError(f"{kpex.cell}: no one-to-one match for the nets {', '.join(sorted(theirs | ours))}")

    ours_devices = device_keys(magic, magic_nets, {name: name for name in magic_nets.values()})
    theirs_devices = device_keys(kpex, kpex_nets, names)
    if ours_devices != theirs_devices:
        only_magic = ours_devices - theirs_devices
        only_kpex = theirs_devices - ours_devices
        raise NetlistError(f"{kpex.cell}: the devices differ, {sum(only_magic.values())} only in Magic's netlist "
                           f"({sorted(only_magic)[:2]}) and {sum(only_kpex.values())} only in klayout-pex's ({sorted(only_kpex)[:2]})")
    return names


def convert(kpex, magic):
    """The klayout-pex netlist with Magic's port order and net names, and its nodes renamed."""
    names = rename(kpex, magic)
    nets = net_names(kpex)

    # A node inside a net of a resistor network keeps the net's name with a number.
    nodes = {}
    taken = set(names.values())
    counts = collections.Counter()
    every = [*kpex.ports, *(name for device in kpex.devices for name in device.nodes),
             *(name for element in kpex.capacitors + kpex.resistors for name in (element.first, element.second))]
    for name in every:
        if name in nodes:
            continue
        net = nets[name]
        if net == GROUND or name == net:
            nodes[name] = GROUND if net == GROUND else names[net]
            continue
        label = names[net]
        while True:
            counts[label] += 1
            candidate = f"{label}__{counts[label]}"
            if candidate not in taken:
                break
        taken.add(candidate)
        nodes[name] = candidate

    result = Netlist(kpex.cell, list(magic.ports))
    for index, device in enumerate(kpex.devices):
        if device.model not in MODELS:
            raise NetlistError(f"{kpex.cell}: device {device.name} is a {device.model}, not one of {', '.join(MODELS)}")
        missing = [name for name in PARAMETERS if name not in device.parameters]
        if missing:
            raise NetlistError(f"{kpex.cell}: device {device.name} has no {', '.join(missing)}")

        # pre_layout=0 selects the kit model's post-layout overlap and length values, as in the
        # Magic netlist, so that the two netlists differ only in what the extractors found.
        parameters = {name: device.parameters[name] for name in PARAMETERS} | {"pre_layout": "0"}
        result.devices.append(Device(f"X{index}", *(nodes[name] for name in device.nodes), device.model, parameters))
    for kind, elements, into in (("C", kpex.capacitors, result.capacitors), ("R", kpex.resistors, result.resistors)):
        for element in elements:
            first, second = nodes[element.first], nodes[element.second]
            if first != second:
                into.append(Element(f"{kind}{len(into)}", first, second, element.value))
    return result


def spice(netlist, title):
    lines = [f"* {title}", f".subckt {netlist.cell} {' '.join(netlist.ports)}"]
    lines += [device.line() for device in netlist.devices]
    lines += [element.line() for element in netlist.resistors + netlist.capacitors]
    lines.append(f".ends {netlist.cell}")
    return "\n".join(lines) + "\n"


# extraction

def kpex_executable():
    beside = Path(sys.executable).with_name("kpex")
    found = beside if beside.is_file() else shutil.which("kpex")
    if not found:
        raise ExtractionError("kpex is not installed beside this Python or on the PATH")
    return str(found)


def mode(cell, config=CONFIG):
    """CC, or RC where signoff extracts the cell with wire resistance too, so that both netlists hold the same kinds of parasitics."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ExtractionError(f"cannot read {config}: {error}") from None
    entries = [entry for entry in settings.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise ExtractionError(f"{Path(config).name} has {len(entries)} entries for {cell}, not one")
    parasitics = entries[0].get("parasitics", settings.get("library", {}).get("parasitics", "c"))
    if parasitics not in ("c", "rc"):
        raise ExtractionError(f"{cell} has parasitics = {parasitics!r}, neither 'c' nor 'rc'")
    return "RC" if parasitics == "rc" else "CC"


def run_folder(cell, folder=BUILD):
    return Path(folder) / "run" / cell / f"{cell}__{cell}"


def kpex_version():
    return importlib.metadata.version("klayout-pex")


def extract(cell, folder=BUILD, gds=None, magic=None):
    """Extract the cell with klayout-pex's 2.5D engine and write folder/CELL.spice. Returns the seconds it took."""
    folder = Path(folder)
    gds = Path(gds or GDS / f"{cell}.gds")
    magic = Path(magic or EXTRACTED / f"{cell}.spice")
    if not gds.is_file():
        raise ExtractionError(f"no layout {gds}; run make cells")
    if not magic.is_file():
        raise ExtractionError(f"no Magic netlist {magic}; run make extracted")
    reference = read_netlist(magic, cell)

    run = folder / "run" / cell
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    cell_mode = mode(cell)
    command = [kpex_executable(), "extract", "--pdk", KIT, "--gds", str(gds), "--cell", cell, "--2.5D",
               "--mode", cell_mode, "--report-caps", "true", "--threads", "1", "--out-dir", str(run)]
    log = folder / f"{cell}.log"
    start = time.monotonic()
    with log.open("w") as stream:
        try:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    timeout=EXTRACT_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise ExtractionError(f"{cell}: kpex ran past {EXTRACT_TIMEOUT} s; see {log}") from None
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise ExtractionError(f"{cell}: kpex exited with {result.returncode}; see {log}")

    raw = run_folder(cell, folder) / f"{cell}_k25d_pex_netlist.spice"
    converted = convert(read_netlist(raw, cell), reference)
    title = (f"{cell}, extracted by klayout-pex {kpex_version()} (2.5D engine, mode {cell_mode}) from {gds.name} "
             f"and written by herecov/sim/second_opinion.py")
    (folder / f"{cell}.spice").write_text(spice(converted, title))
    return seconds


# sidewall part of klayout-pex's figures

SIDEWALL = "[C] Sidewall"
DECIMAL = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
SIDEWALL_ITEM = re.compile(rf"#\d+: len {DECIMAL} µm, distance {DECIMAL} µm, ({DECIMAL}) fF")


def sidewall(report, names):
    """Sidewall capacitance on each net in a klayout-pex report, in farads, with its nets renamed by names.

    Each item is the part of a net pair's coupling seen from one side, so it counts on both nets.
    The report gives each to 1 aF.
    """
    report = Path(report)
    if not report.is_file():
        raise NetlistError(f"no klayout-pex report {report}")
    opener = gzip.open if report.suffix == ".gz" else open
    try:
        with opener(report, "rb") as stream:
            root = ElementTree.parse(stream).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise NetlistError(f"cannot read {report.name}: {error}") from None

    def children(category):
        below = category.find("categories")
        return [] if below is None else below.findall("category")

    def name(category):
        return category.findtext("name") or ""

    top = root.find("categories")
    sections = [category for category in (top.findall("category") if top is not None else []) if name(category) == SIDEWALL]
    if len(sections) != 1:
        raise NetlistError(f"{report.name} has {len(sections)} sidewall sections, not one")

    totals = collections.Counter()
    for layer in children(sections[0]):
        for inside in children(layer):
            for outside in children(inside):
                pair = []
                for category, key in ((inside, "inside="), (outside, "outside=")):
                    if not name(category).startswith(key):
                        raise NetlistError(f"{report.name}: {name(category)!r} under {name(layer)!r} is not {key}NET")
                    net = name(category).removeprefix(key)
                    if net not in names:
                        raise NetlistError(f"{report.name}: net {net} is not in the netlist")
                    pair.append(names[net])
                for item in children(outside):
                    match = SIDEWALL_ITEM.fullmatch(name(item))
                    if not match:
                        raise NetlistError(f"{report.name}: sidewall item {name(item)!r} does not parse")
                    value = float(match[1]) * 1e-15
                    if pair[0] != pair[1]:
                        for net in pair:
                            totals[net] += value
    return dict(totals)


# comparison

@dataclass(frozen=True)
class Row:
    net: str
    magic: float
    kpex: float
    sidewall: float = 0.0

    @property
    def difference(self):
        return self.kpex - self.magic


def largest_difference(rows):
    """The row whose klayout-pex figure lies furthest from Magic's, either way."""
    if not rows:
        raise ValueError("no rows to compare")
    return max(rows, key=lambda row: abs(row.difference))


def rows(magic, kpex, sidewalls=None):
    """One row per net, the ports in Magic's order and then the internal nets."""
    sidewalls = sidewalls or {}
    ours, _ = capacitance(magic)
    theirs, _ = capacitance(kpex)
    if set(ours) != set(theirs):
        raise NetlistError(f"{magic.cell}: nets only in one netlist, {', '.join(sorted(set(ours) ^ set(theirs)))}")
    order = [net for net in magic.ports if net in ours] + sorted(set(ours) - set(magic.ports))
    return [Row(net, ours[net], theirs[net], sidewalls.get(net, 0.0)) for net in order]


def compare(cell, folder=BUILD, magic=None):
    """The rows of a cell, from its Magic netlist, its written klayout-pex netlist and klayout-pex's report."""
    folder = Path(folder)
    reference = read_netlist(magic or EXTRACTED / f"{cell}.spice", cell)
    written = read_netlist(folder / f"{cell}.spice", cell)
    raw = read_netlist(run_folder(cell, folder) / f"{cell}_k25d_pex_netlist.spice", cell)
    names = rename(raw, reference)
    raw_nets = net_names(raw)
    report = run_folder(cell, folder) / f"{cell}_k25d_pex_report.rdb.gz"
    return rows(reference, written, sidewall(report, {net: names[net] for net in set(raw_nets.values()) - {GROUND}}))


def femtofarads(value):
    return f"{value * 1e15:.3f}"


HEADER = ["net", "Magic (fF)", "klayout-pex (fF)", "ratio", "sidewall (fF)", "ratio, sidewall twice"]


def ratio(value, reference):
    return f"{value / reference:.2f}" if reference else "-"


def table(cell, table_rows):
    body = [[row.net, femtofarads(row.magic), femtofarads(row.kpex), ratio(row.kpex, row.magic),
             femtofarads(row.sidewall), ratio(row.kpex + row.sidewall, row.magic)] for row in table_rows]
    largest = largest_difference(table_rows)
    return (f"{cell}:\n\n{rst_table(HEADER, body)}\n\n"
            f"Largest difference on {largest.net}, {largest.difference * 1e15:+.3f} fF from Magic's figure.\n")


# pipeline bench on the klayout-pex netlist

def point(cell, corner, frequency, folder=BUILD):
    """Run the pipeline bench at one point with the cell's klayout-pex netlist and the other cells' Magic ones."""
    netlists = {name: EXTRACTED / f"{name}.spice" for name in pipeline.CELLS} | {cell: Path(folder) / f"{cell}.spice"}
    saved = pipeline.BUILD
    pipeline.BUILD = Path(folder) / "pipeline"
    try:
        return pipeline.simulate(pipeline.Point(cell, corner, frequency), netlists)
    finally:
        pipeline.BUILD = saved


def energy_point(cell, folder=BUILD):
    """One energy point of the grid on the Magic netlist and on the cell's klayout-pex netlist."""
    point = replace(energy.STEP_POINT, cell=cell)
    magic = energy.measure(point)
    netlists = {name: EXTRACTED / f"{name}.spice" for name in pipeline.CELLS} | {cell: Path(folder) / f"{cell}.spice"}
    kpex = energy.measure(point, netlists, folder=Path(folder) / "energy" / energy.folder_of(point).name)
    return magic, kpex


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("extract", help="extract cells with klayout-pex into build/kpex")
    run.add_argument("cells", nargs="+", choices=CELLS)
    run.add_argument("--jobs", type=int, default=JOBS)
    show = commands.add_parser("compare", help="print the capacitance per net of both netlists")
    show.add_argument("cells", nargs="+", choices=CELLS)
    show.add_argument("--write", type=Path, help=f"also write the tables there, e.g. {TABLE.relative_to(ROOT)}")
    bench = commands.add_parser("point", help="run the pipeline bench on a cell's klayout-pex netlist")
    bench.add_argument("cell", choices=CELLS)
    bench.add_argument("--corner", choices=sorted(pipeline.CORNERS), default="tt")
    bench.add_argument("--frequency", type=runs.megahertz, default=100e6, help="in MHz, from 1")
    opinion = commands.add_parser("energy", help="one energy point on both netlists, each integrated again by numpy")
    opinion.add_argument("cell", choices=CELLS, nargs="?", default="pfal_xor2")
    args = parser.parse_args(argv)

    if args.command == "energy":
        failed = False
        results = energy_point(args.cell)
        for name, result in zip(("Magic", "klayout-pex"), results):
            print(f"{name}: {energy.summary(result)}")
            if not result.measured:
                failed = True
                continue
            for line in recompute.compare(energy.record(result)):
                print(f"  numpy disagrees: {line}")
                failed = True
        if failed:
            return 1
        magic, kpex = results
        print("klayout-pex against Magic: " + ", ".join(
            f"{name} {(getattr(kpex, name) - getattr(magic, name)) * 1e15:+.3f} fJ "
            f"({getattr(kpex, name) / getattr(magic, name) - 1:+.1%})" for name in ("delivered", "recovered", "net")))
        return 0

    if args.command == "extract":
        BUILD.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {cell: pool.submit(extract, cell) for cell in args.cells}
        failed = False
        for cell, future in futures.items():
            try:
                print(f"{cell}: {future.result():.1f} s, build/kpex/{cell}.spice")
            except (ExtractionError, NetlistError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
        return 1 if failed else 0

    if args.command == "compare":
        try:
            tables = [table(cell, compare(cell)) for cell in args.cells]
        except NetlistError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(tables))
        if args.write:
            command = f"{COMMAND} compare {' '.join(args.cells)}"
            args.write.write_text(f".. Written by herecov/sim/second_opinion.py; rerun ``{command}`` instead of editing.\n\n"
                                  + "\n".join(tables))
        return 0

    result = point(args.cell, args.corner, args.frequency)
    print("\n".join(pipeline.describe(result, f"build/kpex/{args.cell}.spice")))
    return 0 if result.follows else 1


if __name__ == "__main__":
    sys.exit(main())
