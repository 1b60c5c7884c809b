"""Timing of the Verilog models from the Liberty files.

    python -m herecov.sim.verilog_timing --lib build/lib --out build/verilog

The models are written by hand. This script fills in the numbers of each logic cell's specify block
and its SETUP and HOLD windows, and copies the other models as they are.
"""

import argparse
import re
import sys
from pathlib import Path

from herecov.sim import liberty

ROOT = Path(__file__).resolve().parents[2]
MODELS = ROOT / "verilog"
CORNERS = ("tt", "ss")

NOTE = "// SETUP, HOLD and the specify block are written from lib/herecov_tt.lib and lib/herecov_ss.lib by herecov/sim/verilog_timing.py; run make lib-views."


class TimingError(ValueError):
    pass


def arcs(cell):
    """The delay and constraint tables of a logic cell, by name."""
    found = {}
    for pin in cell.find("pin"):
        name = pin.arguments[0]
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if name in ("Y", "Y_b"):
                for group in timing.groups:
                    if group.kind in ("cell_rise", "cell_fall"):
                        found[name, kind, group.kind] = liberty.table(group)
            elif kind in ("setup_rising", "hold_rising"):
                for group in timing.groups:
                    found[name, kind, group.kind] = liberty.table(group)
    return found


def span(tables):
    values = [value for table in tables for row in table for value in row]
    return min(values), max(values)


def shared_largest(ranges):
    """The largest value that lies within every (low, high) range."""
    low, high = max(low for low, _ in ranges), min(high for _, high in ranges)
    if low > high:
        raise TimingError(f"the ranges {', '.join(f'{a:.4f} to {b:.4f} ns' for a, b in ranges)} share no value")
    return high


def limits(libraries, name):
    """Delays of Y and Y_b and the setup and hold of each pin, for the specify block."""
    cells = {corner: library.one("cell", name) for corner, library in libraries.items()}
    tables = {corner: arcs(cell) for corner, cell in cells.items()}

    # signoff wants each number within the range of its tables at every corner, so each is the
    # largest value that lies within the ranges of all corners.
    def pick(*keys):
        ranges = []
        for corner, found in tables.items():
            missing = [key for key in keys if key not in found]
            if missing:
                raise TimingError(f"{name} at {corner} lacks {', '.join(map(str, missing))}")
            ranges.append(span(found[key] for key in keys))
        try:
            return shared_largest(ranges)
        except TimingError as error:
            raise TimingError(f"{name}, {keys[0][0]} {keys[0][1]} at {' and '.join(tables)}: {error}") from None

    delays = {
        "Y": (pick(("Y", "rising_edge", "cell_rise")), pick(("Y", "clear", "cell_fall"))),
        "Y_b": (pick(("Y_b", "combinational", "cell_rise")), pick(("Y_b", "combinational", "cell_fall"))),
    }
    pins = sorted({key[0] for table in tables.values() for key in table if key[1] == "setup_rising"})
    if not pins:
        raise TimingError(f"{name} has no setup table")
    checks = {}
    for pin in pins:
        checks[pin] = tuple(
            pick((pin, f"{kind}_rising", "rise_constraint"), (pin, f"{kind}_rising", "fall_constraint"))
            for kind in ("setup", "hold"))
    return delays, checks


def specify(delays, checks):
    lines = ["  specify"]
    for output, (rise, fall) in delays.items():
        lines.append(f"    (PCK => {output}) = ({rise:.4f}, {fall:.4f});")
    for pin, (setup, hold) in checks.items():
        lines.append(f"    $setuphold(posedge PCK, {pin}, {setup:.4f}, {hold:.4f}, notifier);")
    lines.append("  endspecify")
    return "\n".join(lines)


def rewrite(text, name, delays, checks):
    """The model with its note, SETUP, HOLD and specify block set from the numbers."""
    lines = text.split("\n")
    if not lines[0].startswith(f"// {name}:"):
        raise TimingError(f"{name}.v does not start with its description")
    body = "\n".join(line for line in lines[1:] if not line.startswith("// SETUP, HOLD and the specify block"))
    setup = max(value for value, _ in checks.values())
    hold = max(value for _, value in checks.values())
    for parameter, value in (("SETUP", setup), ("HOLD", hold)):
        body, count = re.subn(rf"parameter real {parameter} = [^;]*;", f"parameter real {parameter} = {value:.4f};", body)
        if count != 1:
            raise TimingError(f"{name}.v has {count} parameters {parameter}, expected one")
    block = specify(delays, checks)
    body, count = re.subn(r"  specify\n.*?\n  endspecify", lambda _: block, body, flags=re.S)
    if count == 0:
        body, count = re.subn(r"\nendmodule", lambda _: f"\n\n{block}\nendmodule", body)
    if count != 1:
        raise TimingError(f"{name}.v has no single place for its specify block")
    return "\n".join([lines[0], NOTE, body])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m herecov.sim.verilog_timing")
    parser.add_argument("--lib", type=Path, required=True, help="folder with herecov_tt.lib and herecov_ss.lib")
    parser.add_argument("--models", type=Path, default=MODELS, help="the hand-written models")
    parser.add_argument("--out", type=Path, required=True, help="folder for the models with their timing")
    args = parser.parse_args(argv)

    try:
        libraries = {corner: liberty.read(args.lib / f"herecov_{corner}.lib") for corner in CORNERS}
        written = {}
        for path in sorted(args.models.glob("*.v")):
            name = path.stem
            text = path.read_text()
            cells = libraries["tt"].find("cell", name)
            if cells and cells[0].find("ff"):
                written[name] = rewrite(text, name, *limits(libraries, name))
            else:
                written[name] = text
    except (liberty.LibertyError, TimingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if not written:
        print(f"error: no model in {args.models}", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in written.items():
        (args.out / f"{name}.v").write_text(text)
    print(f"wrote {len(written)} models to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
