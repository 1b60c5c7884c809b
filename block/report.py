"""Figures of the routed block, from the flow's log and DEF, as the table of doc/block_figures.rst.

    python -m block.report LOG DEF LEF... [--write doc/block_figures.rst]
"""

import argparse
import re
import sys
from pathlib import Path

from block import taps

HEADER = ".. Written by block/report.py from a run of make block; rerun it instead of editing.\n"
ROUTING_LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5"]
PHASES = 4
ROWS_PER_PHASE = 2
ROW_HEIGHT = 4.2

STEP = re.compile(r"^=== block: (\w+) at ([\d.]+) s$", re.M)
WIRE = re.compile(r"^Total wire length on LAYER (\w+) = (\d+) um\.$", re.M)
VIAS = re.compile(r"^Total number of vias = (\d+)\.$", re.M)
RESOURCES = re.compile(r"^(Metal\d)\s+(Horizontal|Vertical)\s+(\d+)\s+(\d+)\s+[\d.]+%$", re.M)
TAPS = re.compile(r"\[INFO TAP-000([45])\] Inserted (\d+) (endcaps|tapcells)\.")
DIE = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;$", re.M)
UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;$", re.M)


def last(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise ValueError(f"the flow log has no {what}")
    return found


def figures(log_text, def_text, lef_paths):
    """Every figure of the table, as (name, value) pairs in table order."""
    rows = []

    # area and utilisation
    (units,) = last(UNITS, def_text, "DEF units")
    x0, y0, x1, y1 = (int(value) / int(units) for value in last(DIE, def_text, "die area")[0])
    rows.append(("die", f"{x1 - x0:.2f} um by {y1 - y0:.2f} um"))
    macros, sites = taps.sizes(lef_paths)
    placed_rows, cells = taps.placed(def_text, macros, sites)
    if len(placed_rows) != PHASES * ROWS_PER_PHASE:
        raise ValueError(f"the DEF has {len(placed_rows)} rows, expected {PHASES * ROWS_PER_PHASE}")
    # The phases repeat up the block, PCK1 in the lowest row (block/rows.tcl).
    ordered = sorted(placed_rows, key=lambda row: row.y)
    for phase in range(1, PHASES + 1):
        region = ordered[phase - 1::PHASES]
        width = sum(float(row.right - row.left) for row in region)
        used = sum(float(cell.right - cell.left) for row in region for cell in cells[row.name]
                   if cell.master != taps.FILL)
        rows.append((f"utilisation of PHASE{phase}", f"{used / width:.2f}"))
    counts = {}
    for row in placed_rows:
        for cell in cells[row.name]:
            kind = {taps.TAP: "taps", taps.FILL: "fillers"}.get(cell.master, "logic cells")
            counts[kind] = counts.get(kind, 0) + 1
    for kind in ("logic cells", "taps", "fillers"):
        rows.append((kind, str(counts.get(kind, 0))))

    # taps as inserted, and the worst distance
    inserted = dict((kind, count) for _, count, kind in last(TAPS, log_text, "tap count"))
    rows.append(("taps inserted by tapcell", f"{inserted.get('tapcells', '0')} and {inserted.get('endcaps', '0')} endcaps"))
    worst = max(taps.judge(placed_rows, cells), key=lambda result: result.distance or 0)
    rows.append(("largest device-to-tap distance", f"{float(worst.distance):.2f} um ({worst.row})"))

    # routing
    # The detailed router prints this table after every pass, and the dictionary keeps the last.
    wires = dict(last(WIRE, log_text, "wire length per layer"))
    for layer in ROUTING_LAYERS:
        if layer not in wires:
            raise ValueError(f"the flow log gives no wire length on {layer}")
        rows.append((f"wire on {layer}", f"{wires[layer]} um"))
    rows.append(("vias", last(VIAS, log_text, "via count")[-1]))
    resources = {layer: int(original) for layer, _, original, _ in RESOURCES.findall(log_text)}
    if "Metal2" not in resources:
        raise ValueError("the flow log has no global-route resources of Metal2")
    rows.append(("Metal2 global-route capacity with the VDC rail", str(resources["Metal2"])))
    return rows


def stage_times(log_text):
    """Seconds spent in each step of the flow, from the times its step lines print."""
    steps = [(name, float(seconds)) for name, seconds in last(STEP, log_text, "step lines")]
    if steps[-1][0] != "done":
        raise ValueError("the flow log ends before its last step")
    return [(name, end - start) for (name, start), (_, end) in zip(steps, steps[1:])]


def table(rows):
    width = max(len(name) for name, _ in rows)
    value_width = max(len(value) for _, value in rows)
    rule = f"{'=' * width}  {'=' * value_width}"
    lines = [rule, f"{'figure':<{width}}  value", rule]
    lines += [f"{name:<{width}}  {value}" for name, value in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def report(log_text, def_text, lef_paths):
    times = [(f"{name} step", f"{seconds:.1f} s") for name, seconds in stage_times(log_text)]
    return HEADER + "\n" + table(figures(log_text, def_text, lef_paths) + times)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m block.report")
    parser.add_argument("log", type=Path)
    parser.add_argument("def_path", type=Path, metavar="DEF")
    parser.add_argument("lef", type=Path, nargs="+")
    parser.add_argument("--write", type=Path)
    args = parser.parse_args(argv)
    try:
        missing = [str(path) for path in [args.log, args.def_path, *args.lef] if not path.is_file()]
        if missing:
            raise ValueError(f"missing input: {', '.join(missing)}")
        text = report(args.log.read_text(), args.def_path.read_text(), args.lef)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if args.write:
        args.write.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
