"""Structural netlist of herecov_block, written from a table of stages and never synthesised.

    python -m block.netlist OUT.v
"""

import argparse
import re
import sys
from pathlib import Path

MODULE = "herecov_block"
PHASES = 4
CLOCKS = [f"PCK{phase}" for phase in range(1, PHASES + 1)]
SUPPLIES = ["VSS", "VDC"]

# dual-rail inputs of each logic cell, whose outputs are all Y and Y_b
INPUTS = {
    "pfal_buf": ["A"],
    "pfal_xor2": ["A", "B"],
    "pfal_maj3": ["A", "B", "C"],
    "dcdb_xor2": ["A", "B"],
}
OUTPUT = "Y"
PHYSICAL = ["pfal_tap", "pfal_fill"]

# The 0 of a DCDB output sits well above VSS, so it drives only DCDB inputs or a pfal_buf, which
# restores the full swing.
DCDB_LOADS = [cell for cell in INPUTS if cell.startswith("dcdb_")] + ["pfal_buf"]

# The bench drives D in the phase before PCK1.
DATA = "D"
DATA_PHASE = PHASES


def delay(name: str, stages: int) -> list:
    """A branch of pfal_bufs from D, one a phase, named after the input it ends at."""
    return [(f"{name}_{k}", "pfal_buf", (k - 1) % PHASES + 1, [f"{name}_{k - 1}" if k > 1 else DATA])
            for k in range(1, stages + 1)]


# instance, cell, phase, and for each dual-rail input pin the instance or port that drives it.
# Every output drives one input or one port, since the bench proves each output with one fanout
# (doc/characterisation.rst).
#
# B of pfal_xor2 and dcdb_xor2 and A and B of pfal_maj3 take about 4 fF, which leaves less than
# 1.3 fF of wire to a pfal_buf. So these inputs hang on D, which the bench drives, on a pfal_maj3 or
# dcdb_xor2, whose limit takes them with the whole wire load, or, for B of maj_1, on a pfal_xor2.
# maj_0 repeats D with the drive of a pfal_maj3.
STAGES = [
    *delay("chain", 8),
    *delay("xor_1_a", 4),
    ("xor_1", "pfal_xor2", 1, ["xor_1_a_4", DATA]),
    ("maj_0", "pfal_maj3", 1, [DATA, DATA, DATA]),
    *delay("xor_2_a", 4),
    ("xor_2", "pfal_xor2", 1, ["xor_2_a_4", DATA]),
    *delay("maj_1_c", 5),
    ("maj_1", "pfal_maj3", 2, ["maj_0", "xor_2", "maj_1_c_5"]),
    *delay("dcdb_1_a", 4),
    ("dcdb_1", "dcdb_xor2", 1, ["dcdb_1_a_4", DATA]),
    ("restore_1", "pfal_buf", 2, ["dcdb_1"]),
    *delay("dcdb_2_a", 4),
    ("dcdb_2", "dcdb_xor2", 1, ["dcdb_2_a_4", DATA]),
    *delay("dcdb_3_a", 1),
    ("dcdb_3", "dcdb_xor2", 2, ["dcdb_3_a_1", "dcdb_2"]),
    ("restore_2", "pfal_buf", 3, ["dcdb_3"]),
]

# dual-rail output ports and the instance that drives each
OUTPUTS = {"CHAIN": "chain_8", "XOR": "xor_1", "MAJ": "maj_1", "DCDB1": "restore_1", "DCDB2": "restore_2"}

IDENTIFIER = r"\\\S+|[A-Za-z_][\w$]*"


def complement(net: str) -> str:
    return f"{net}_b"


def phase_before(phase: int) -> int:
    return (phase - 2) % PHASES + 1


def ports(outputs: dict = OUTPUTS) -> dict:
    """Port name and direction, in the order of the module header."""
    found = {DATA: "input", complement(DATA): "input"}
    for port in outputs:
        found |= {port: "output", complement(port): "output"}
    return found | {name: "inout" for name in CLOCKS + SUPPLIES}


def instances(stages: list = STAGES, outputs: dict = OUTPUTS) -> dict:
    """Each instance's cell and its pin-to-net connections."""
    exported = {driver: port for port, driver in outputs.items()}
    net = {name: exported.get(name, f"{name}_{OUTPUT}") for name, *_ in stages}
    net[DATA] = DATA
    built = {}
    for name, cell, phase, sources in stages:
        pins = {}
        for pin, source in zip(INPUTS[cell], sources, strict=True):
            pins[pin] = net[source]
            pins[complement(pin)] = complement(net[source])
        pins |= {"PCK": f"PCK{phase}", "VSS": "VSS", "VDC": "VDC"}
        pins |= {OUTPUT: net[name], complement(OUTPUT): complement(net[name])}
        built[name] = (cell, pins)
    return built


def verilog(stages: list = STAGES, outputs: dict = OUTPUTS) -> str:
    header = ports(outputs)
    built = instances(stages, outputs)
    wires = [pins[pin] for _, pins in built.values() for pin in (OUTPUT, complement(OUTPUT))
             if pins[pin] not in header]

    def names(direction):
        return ", ".join(name for name, kind in header.items() if kind == direction)

    lines = [
        "// Written by block/netlist.py from its table of stages. Generated, never synthesised; do not edit.",
        f"module {MODULE} ({', '.join(header)});",
        f"  input {names('input')};",
        f"  output {names('output')};",
        f"  inout {names('inout')};",
        "",
        *[f"  wire {wires[k]}, {wires[k + 1]};" for k in range(0, len(wires), 2)],
        "",
    ]
    for name, (cell, pins) in built.items():
        connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {cell} {name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def read(text: str) -> tuple[dict, dict]:
    """Ports and instances of a flat structural netlist, as we write it or as OpenROAD writes it.

    Anything that is not a port, wire or instance statement is refused, so that a garbled netlist
    cannot pass as an empty one.
    """
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    body = re.fullmatch(rf"\s*module\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*)\bendmodule\s*", text, flags=re.S)
    if not body:
        raise ValueError("no single module ... endmodule")
    module, header, statements = body.groups()
    if module != MODULE:
        raise ValueError(f"module {module}, expected {MODULE}")

    order = re.findall(IDENTIFIER, header)
    directions, found = {}, {}
    for statement in filter(str.strip, statements.split(";")):
        words = statement.split(None, 1)
        if words[0] in ("input", "output", "inout", "wire"):
            if "[" in words[1] and not words[1].lstrip().startswith("\\"):
                raise ValueError(f"bus declarations are not used in {MODULE}: {statement.strip()}")
            names = [name.strip() for name in words[1].split(",")]
            if not all(re.fullmatch(IDENTIFIER, name) for name in names):
                raise ValueError(f"unreadable declaration: {statement.strip()}")
            if words[0] != "wire":
                directions |= {name: words[0] for name in names}
            continue
        match = re.fullmatch(rf"\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)\s*", statement, flags=re.S)
        if not match:
            raise ValueError(f"unreadable statement: {' '.join(statement.split())}")
        cell, name, connections = match.groups()
        pins = {}
        for item in filter(str.strip, connections.split(",")):
            pin = re.fullmatch(rf"\s*\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)\s*", item)
            if not pin:
                raise ValueError(f"{name}: unreadable connection {item.strip()}")
            if pin[2] is not None:
                pins[pin[1]] = pin[2]
        if name in found:
            raise ValueError(f"instance {name} appears twice")
        found[name] = (cell, pins)
    if sorted(order) != sorted(directions):
        raise ValueError("the module header and the port declarations name different ports")
    return {name: directions[name] for name in order}, found


def phase(pins: dict) -> int | None:
    match = re.fullmatch(r"PCK([1-9]\d*)", pins.get("PCK", ""))
    return int(match[1]) if match and int(match[1]) <= PHASES else None


def check(ports: dict, instances: dict) -> list[str]:
    """Every rule of the block's netlist that these ports and instances break, one line each."""
    found = []
    expected = {DATA: "input", complement(DATA): "input"} | {name: "inout" for name in CLOCKS + SUPPLIES}
    for name, direction in expected.items():
        if ports.get(name) != direction:
            found.append(f"port {name} should be an {direction}")
    outputs = [name for name, kind in ports.items() if kind == "output"]
    for name in outputs:
        if not name.endswith("_b") and complement(name) not in outputs:
            found.append(f"output {name} has no complement {complement(name)}")

    # supplies and phases
    for name, (cell, pins) in instances.items():
        if cell not in INPUTS and cell not in PHYSICAL:
            found.append(f"{name}: unknown cell {cell}")
            continue
        if phase(pins) is None:
            found.append(f"{name}: PCK is on {pins.get('PCK', 'nothing')}, not one of {', '.join(CLOCKS)}")
        for supply in SUPPLIES:
            if pins.get(supply) != supply:
                found.append(f"{name}: {supply} is on {pins.get(supply, 'nothing')}")
        if cell in INPUTS:
            wanted = {rail for pin in INPUTS[cell] + [OUTPUT] for rail in (pin, complement(pin))}
            wanted |= {"PCK", *SUPPLIES}
            if set(pins) != wanted:
                found.append(f"{name}: pins {', '.join(sorted(pins))}, expected {', '.join(sorted(wanted))}")

    # drivers and loads
    drivers = {DATA: (DATA, DATA_PHASE, "input"), complement(DATA): (DATA, DATA_PHASE, "input")}
    loads = {}
    for name, (cell, pins) in instances.items():
        if cell not in INPUTS:
            continue
        for rail in (OUTPUT, complement(OUTPUT)):
            if rail not in pins:
                continue
            if pins[rail] in drivers:
                found.append(f"{name}: {rail} drives {pins[rail]}, which {drivers[pins[rail]][0]} drives too")
            drivers[pins[rail]] = (name, phase(pins), cell)
        for pin in INPUTS[cell]:
            for rail in (pin, complement(pin)):
                loads.setdefault(pins.get(rail), []).append((name, cell))

    # every input pair from the two rails of one driver in the phase before
    for name, (cell, pins) in instances.items():
        if cell not in INPUTS or phase(pins) is None:
            continue
        for pin in INPUTS[cell]:
            sources = [drivers.get(pins.get(rail)) for rail in (pin, complement(pin))]
            if None in sources:
                found.append(f"{name}: {pin} or {complement(pin)} has no driver")
                continue
            (first, first_phase, _), (second, _, _) = sources
            if first != second or pins[pin] == pins[complement(pin)]:
                found.append(f"{name}: {pin} and {complement(pin)} are not the two rails of one driver")
            elif first_phase != phase_before(phase(pins)):
                found.append(f"{name}: {pin} comes from {first} on PCK{first_phase}, "
                             f"not from PCK{phase_before(phase(pins))}")

    # every output into one input or one port, and DCDB outputs only into DCDB inputs or a pfal_buf
    for net, (name, _, cell) in drivers.items():
        if name == DATA:
            continue
        fanout = [f"{load_cell} {load}" for load, load_cell in loads.get(net, [])]
        fanout += [f"port {net}"] * (net in outputs)
        if not fanout:
            found.append(f"{name}: {net} drives nothing")
        elif len(fanout) > 1:
            found.append(f"{name}: {net} drives {len(fanout)} loads, {', '.join(fanout)}, where one is proven")
        if cell.startswith("dcdb_"):
            if net in outputs:
                found.append(f"{name}: DCDB output {net} leaves the block")
            for load, load_cell in loads.get(net, []):
                if load_cell not in DCDB_LOADS:
                    found.append(f"{name}: DCDB output {net} drives {load_cell} {load}")

    # every output port from the two rails of one instance
    for port in outputs:
        if port.endswith("_b"):
            continue
        sources = [drivers.get(net) for net in (port, complement(port))]
        if None in sources or sources[0][0] != sources[1][0] or sources[0][0] == DATA:
            found.append(f"output {port} and {complement(port)} are not the two rails of one instance")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m block.netlist")
    parser.add_argument("out", type=Path, help="the Verilog file to write")
    args = parser.parse_args(argv)

    # Read back what we are about to write, so the written form is what gets checked.
    text = verilog(STAGES, OUTPUTS)
    problems = check(*read(text))
    if problems:
        print("\n".join(f"error: {problem}" for problem in problems), file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
