"""Sized variants of a drawn cell: the layout from its generator, the hand-written schematic with the
same widths, and the netlist that ``signoff extract`` matches and extracts from both."""

import json
import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

from herecov.cells import build as cell_build
from herecov.sim import netlist as netlists

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "herecov.toml"
LIMITS = ROOT / "signoff" / "herecov.limits.toml"
SCHEMATICS = ROOT / "cells"
EXTRACT_TIMEOUT = 600

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


class VariantError(Exception):
    """A variant that could not be drawn, written or extracted, or whose netlist is not the variant."""


# schematic

def microns(value):
    """A width as the schematics write it, with at least two decimals."""
    text = f"{value:.3f}".rstrip("0")
    return (text if len(text.split(".")[1]) >= 2 else f"{value:.2f}") + "u"


def device_lines(template):
    """Each device line of a schematic as (line number, name, drain, gate, source, bulk, model)."""
    found = []
    for number, line in enumerate(Path(template).read_text().splitlines(), start=1):
        if line[:1].upper() == "M":
            words = line.split()
            if len(words) < 6:
                raise VariantError(f"{Path(template).name} line {number}: {words[0]} has fewer than four terminals and a model")
            found.append((number, *words[:6]))
    return found


def schematic(widths, template):
    """The schematic with each device at the width that widths gives it. Every device must be known and
    appear once."""
    template = Path(template)
    seen = set()
    lines = []
    for number, line in enumerate(template.read_text().splitlines(), start=1):
        if line[:1].upper() == "M":
            device = line.split()[0]
            if device not in widths:
                raise VariantError(f"{template.name} line {number}: no width for {device}")
            if device in seen:
                raise VariantError(f"{template.name} line {number}: {device} appears twice")
            line, count = re.subn(r"\bw=\S+", f"w={microns(widths[device])}", line)
            if count != 1:
                raise VariantError(f"{template.name} line {number}: {device} has no single w=")
            seen.add(device)
        lines.append(line)
    missing = sorted(set(widths) - seen)
    if missing:
        raise VariantError(f"{template.name} has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# configuration

def project_path(path):
    """A path as signoff reads it, relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise VariantError(f"cannot write {value!r} into a configuration")


def configuration(cell, folder, config=CONFIG):
    """A signoff configuration that extracts the variant in folder against its schematic there.

    It takes the tap, the bias, the joined ports and the cell's own extraction settings from the
    library's configuration, so that the variant is matched as the real cell is.
    """
    real = tomllib.loads(Path(config).read_text())
    library = real["library"]
    cells = [entry for entry in real.get("cell", []) if entry.get("name") == cell]
    if len(cells) != 1:
        raise VariantError(f"{Path(config).name} has {len(cells)} entries for {cell}, expected one")
    folder = project_path(folder)
    lines = [
        f"include = {toml_value(project_path(LIMITS))}",
        "",
        "[library]",
        f"cells = {toml_value([library['tap'], cell])}",
        f"layout = {toml_value(f'{folder}/{{cell}}.gds')}",
        f"schematic = {toml_value(library['schematic'])}",
        *[f"{key} = {toml_value(library[key])}" for key in ("tap", "bias", "joined") if key in library],
        "",
        "[[cell]]",
        f"name = {toml_value(cell)}",
        f"schematic = {toml_value(f'{folder}/{cell}.cdl')}",
        *[f"{key} = {toml_value(cells[0][key])}" for key in ("parasitics", "joined") if key in cells[0]],
        "",
    ]
    return "\n".join(lines)


# the extracted netlist

def joined_nets(netlist):
    """Each net of a parsed netlist mapped to one name for all the nets that its resistors join."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for resistor in netlist.resistors:
        first, second = root(resistor.first), root(resistor.second)
        if first != second:
            parent[second] = first

    # A port names its group, so that a net split by the resistance extraction reads as the port.
    groups = {}
    for net in netlist.nets:
        groups.setdefault(root(net), []).append(net)
    names = {}
    for group, nets in groups.items():
        ports = [net for net in nets if net in netlist.ports]
        if len(ports) > 1:
            raise VariantError(f"the extracted {netlist.cell} joins ports {', '.join(ports)} through resistors")
        names[group] = ports[0] if ports else group
    return {net: names[root(net)] for net in netlist.nets}


def merged(devices):
    """Devices as (model, gate, drain and source, width in um), with parallel fingers summed."""
    widths = Counter()
    for model, gate, ends, width in devices:
        widths[(model, gate, ends)] += width
    return widths


def roles(devices, ports):
    """A count of (model, gate, drain and source, width) with every net that is no port read as "inner"."""
    def role(net):
        return net if net in ports else "inner"

    return Counter((model, role(gate), tuple(sorted(role(end) for end in ends)), round(width, 3))
                   for (model, gate, ends), width in merged(devices).items())


def schematic_devices(text, cell):
    """The devices of a written schematic, as merged() takes them."""
    try:
        parsed = netlists.parse_netlist(re.sub(r"^M", "X", text, flags=re.M | re.I), cell, f"the schematic of {cell}")
        return parsed.ports, [(device.model, device.gate, frozenset((device.drain, device.source)),
                               netlists.spice_number(device.parameters["w"]) * 1e6) for device in parsed.devices]
    except (netlists.NetlistError, KeyError) as error:
        raise VariantError(f"the schematic of {cell} does not parse: {error}") from None


def extracted_devices(path, cell):
    """The devices of an extracted netlist, with the nets its resistors join read as one."""
    try:
        parsed = netlists.read_netlist(path, cell)
    except netlists.NetlistError as error:
        raise VariantError(str(error)) from None
    names = joined_nets(parsed)
    devices = []
    for device in parsed.devices:
        if device.model not in MODELS or "w" not in device.parameters:
            raise VariantError(f"{path} holds a device that is no sg13_lv_nmos or sg13_lv_pmos with a width: "
                               f"{device.line()}")
        try:
            width = netlists.spice_number(device.parameters["w"]) * 1e6
        except netlists.NetlistError as error:
            raise VariantError(f"{path}: {device.name} {error}") from None
        devices.append((device.model, names[device.gate], frozenset((names[device.drain], names[device.source])),
                        width))
    return parsed.ports, devices


def check_netlist(path, text, cell, label):
    """The extracted netlist must hold the devices of the schematic text, each between the same ports and
    at the same width, with parallel fingers summed."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"no extracted netlist {path}")
    ports, extracted = extracted_devices(path, cell)
    schematic_ports, drawn = schematic_devices(text, cell)
    if ports != schematic_ports:
        raise VariantError(f"{path} has ports {' '.join(ports)}, the schematic {' '.join(schematic_ports)}")
    found, expected = roles(extracted, ports), roles(drawn, ports)
    if found != expected:
        extra = sorted((found - expected).elements())
        short = sorted((expected - found).elements())
        raise VariantError(f"{path} holds not the devices of {label}: it has {extra} where the schematic has {short}")


# drawing and extraction

def draw(request, folder, config=CONFIG):
    """Draw the tap and the requested cell into folder. A parameter the generator refuses fails here."""
    try:
        cell_build.request(request)
    except ValueError as error:
        raise VariantError(f"the generator refuses {request}: {error}") from None
    tap = tomllib.loads(Path(config).read_text())["library"]["tap"]
    folder = Path(folder)
    if cell_build.main(["--gds", str(folder), "--lef", str(folder / "lef"), tap, request]):
        raise VariantError(f"the generator refused {request}")


def extract(cell, folder, text, label, config=CONFIG):
    """Write the schematic text and a configuration into folder, extract the variant drawn there and
    return its checked netlist."""
    folder = Path(folder)
    (folder / f"{cell}.cdl").write_text(text)
    settings = folder / "variant.toml"
    settings.write_text(configuration(cell, folder, config))

    extracted = folder / "extracted"
    command = ["signoff", "extract", project_path(settings), cell, "-j", "1",
               "--to", project_path(extracted), "--out", project_path(folder / "signoff")]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_TIMEOUT)
    except FileNotFoundError:
        raise VariantError("signoff is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise VariantError(f"signoff extract of {label} took over {EXTRACT_TIMEOUT} s") from None
    (folder / "extract.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise VariantError(f"signoff extract of {label} failed: {(done.stdout + done.stderr).strip()}")
    netlist = extracted / f"{cell}.spice"
    check_netlist(netlist, text, cell, label)
    return netlist
