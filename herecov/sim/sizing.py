"""Size pfal_buf on a five-stage chain, run as ``python -m herecov.sim.sizing``."""

import itertools
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from herecov.sim import runs

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).resolve().parent / "benches" / "pfal_buf_chain.sp"
BUILD = ROOT / "build" / "sizing"
DATA_NAME = "chain.txt"
WORKERS = 6

CORNERS = {
    "tt": {"library": "mos_tt", "vdd": 1.2, "temperature": 25},
    "ss": {"library": "mos_ss", "vdd": 1.08, "temperature": 125},
}
FREQUENCIES = [100e6, 500e6, 1e9]
TREE_WIDTHS = [0.30, 0.50, 0.80]
LATCH_NMOS_WIDTHS = [0.30]
LATCH_PMOS_WIDTHS = [0.30, 0.50]

STAGES = 5
CYCLES = 16
SETTLING_CYCLES = 2

# One full data pattern of the bench, so every stage sees each bit once.
ENERGY_CYCLES = 12

# Stages 2 to 4 have a real driver and a real load.
ENERGY_STAGES = [2, 3, 4]

# The bench integrates this stage's clock energy again with its own measures.
CHECK_STAGE = 3

ENERGY_KINDS = ["delivered", "recovered", "net"]
AGREEMENT = 0.01
NEGLIGIBLE = 1e-4

HIGH_FRACTION = 0.90
LOW_FRACTION = 0.10

# The residue allowance keeps the low limit below the threshold of the next
# stage's tree.
RESIDUE_ALLOWANCE = 0.10

# Judge only the second half of each hold quarter. An adiabatic output trails
# PCK by the time constant of its charging path, and after a data change it
# also has to overcome the old rail's residue, so it gets the first half of
# hold to settle. A stage that settles too late makes the next stage miss.
JUDGED_FROM = 0.5

POINT_HEADER = [
    "widths (um)", "corner", "f (MHz)", "follows", "high / low judged (V)",
    "high / low at hold start (V)", "delivered (fJ)", "recovered (fJ)", "net (fJ)",
]

# The document gives volts and femtojoules to two decimals.
TWO_DECIMALS = r"-?\d+\.\d\d"


@dataclass(frozen=True)
class Point:
    corner: str
    frequency: float
    tree: float
    latch_nmos: float
    latch_pmos: float

    @property
    def name(self):
        return (
            f"{self.corner}_{self.frequency / 1e6:.0f}MHz"
            f"_tree{self.tree:.2f}_latn{self.latch_nmos:.2f}_latp{self.latch_pmos:.2f}"
        )

    @property
    def widths(self):
        return f"{self.tree:.2f} / {self.latch_nmos:.2f} / {self.latch_pmos:.2f}"


def grid():
    for tree, latch_nmos, latch_pmos, corner, frequency in itertools.product(
        TREE_WIDTHS, LATCH_NMOS_WIDTHS, LATCH_PMOS_WIDTHS, CORNERS, FREQUENCIES
    ):
        yield Point(corner, frequency, tree, latch_nmos, latch_pmos)


def set_line(text, pattern, line):
    text, count = re.subn(pattern, line, text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"bench has no line matching {pattern!r}")
    return text


def deck(point):
    corner = CORNERS[point.corner]
    text = BENCH.read_text()
    values = {
        "vdd": f"{corner['vdd']}",
        "freq": f"{point.frequency:.6g}",
        "wtree": f"{point.tree}u",
        "wlatn": f"{point.latch_nmos}u",
        "wlatp": f"{point.latch_pmos}u",
        "cycles": f"{CYCLES}",
        "settling": f"{SETTLING_CYCLES}",
        "energy_cycles": f"{ENERGY_CYCLES}",
    }
    for name, value in values.items():
        text = set_line(text, rf"^\.param {name}=.*$", f".param {name}={value}")
    text = set_line(text, r"^\.lib cornerMOSlv\.lib .*$", f".lib cornerMOSlv.lib {corner['library']}")
    text = set_line(text, r"^\.temp .*$", f".temp {corner['temperature']}")
    return text


def columns():
    names = ["v(d)", "v(d_b)"]
    names += [f"v(pck{stage})" for stage in range(1, STAGES + 1)]
    names += [f"i(vpck{stage})" for stage in range(1, STAGES + 1)]
    for stage in range(1, STAGES + 1):
        names += [f"v(y{stage})", f"v(y{stage}_b)"]
    return names


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return values[inside]


def check_stages(data, vdd, period):
    """Compare every stage with the input data in every hold quarter it completes."""
    time = data["time"]
    quarter = period / 4
    high_limit = HIGH_FRACTION * vdd
    low_limit = LOW_FRACTION * vdd + RESIDUE_ALLOWANCE
    levels = {"lowest_high": np.inf, "highest_low": -np.inf, "start_high": np.inf, "start_low": -np.inf}
    holds = 0
    misses = []

    for stage in range(1, STAGES + 1):
        cycle = 0
        while True:
            start = (stage + 2) * quarter + cycle * period
            stop = start + quarter
            if stop > time[-1]:
                break

            # input bit of this cycle, read in the input's own hold quarter
            probe = 2.5 * quarter + cycle * period
            bit = np.interp(probe, time, data["v(d)"]) > np.interp(probe, time, data["v(d_b)"])

            true_rail = data[f"v(y{stage})"]
            false_rail = data[f"v(y{stage}_b)"]
            high_rail, low_rail = (true_rail, false_rail) if bit else (false_rail, true_rail)
            judged = start + JUDGED_FROM * quarter
            high = window(time, high_rail, judged, stop)
            low = window(time, low_rail, judged, stop)
            levels["lowest_high"] = min(levels["lowest_high"], high.min())
            levels["highest_low"] = max(levels["highest_low"], low.max())
            levels["start_high"] = min(levels["start_high"], np.interp(start, time, high_rail))
            levels["start_low"] = max(levels["start_low"], np.interp(start, time, low_rail))
            holds += 1
            if high.min() < high_limit or low.max() > low_limit:
                misses.append(
                    f"stage {stage} cycle {cycle} bit {int(bit)}: high rail down to {high.min():.2f} V, "
                    f"low rail up to {low.max():.2f} V"
                )
            cycle += 1

    return {"holds": holds, "misses": misses, **levels}


def clock_energy(time, voltage, current, start, stop):
    """Delivered and recovered energy of one clock source between start and stop.

    The power is taken as linear between ngspice's own time points, and a
    segment that changes sign is split where it crosses zero.
    """
    power = -voltage * current
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    p = np.concatenate(([np.interp(start, time, power)], power[inside], [np.interp(stop, time, power)]))

    step = np.diff(t)
    first, second = p[:-1], p[1:]
    net = 0.5 * (first + second) * step
    crossing = first * second < 0
    spread = np.where(crossing, np.abs(first - second), 1.0)
    delivered = np.where(
        crossing,
        step * np.maximum(first, second) ** 2 / (2 * spread),
        0.5 * (np.maximum(first, 0) + np.maximum(second, 0)) * step,
    )
    delivered = delivered.sum()
    return delivered, delivered - net.sum()


def spice_energies(log, stage):
    """Read the clock energies of one stage that the bench's own measures printed."""
    log = Path(log)
    if not log.is_file():
        raise runs.RunError(log.parent, f"no log {log.name}")
    text = log.read_text(errors="replace")
    energies = {}
    for kind in ENERGY_KINDS:
        name = f"pck{stage}_{kind}"

        # Take only the bare print line, not the measure's own line with from= and to=.
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, flags=re.M)
        if len(values) != 1:
            raise runs.RunError(log.parent, f"{log.name} prints {name} {len(values)} times, expected once")
        try:
            value = float(values[0])
        except ValueError:
            raise runs.RunError(log.parent, f"{log.name} gives {name} as {values[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise runs.RunError(log.parent, f"{log.name} gives {name} as {values[0]!r}, not a finite number")
        energies[kind] = value
    return energies


def compare_energies(folder, ours, theirs):
    """Raise RunError unless numpy's and ngspice's energies of one stage agree.

    Each figure must lie within AGREEMENT of numpy's value. A figure below
    NEGLIGIBLE times the delivered energy must be that small in both. Returns
    the largest relative difference among the figures compared that way.
    """
    floor = NEGLIGIBLE * abs(ours["delivered"])
    largest = 0.0
    for kind in ENERGY_KINDS:
        mine, other = ours[kind], theirs[kind]
        figures = f"{kind} energy {mine:.6e} J from numpy and {other:.6e} J from ngspice"
        small = [abs(mine) <= floor, abs(other) <= floor]
        if all(small):
            continue
        if any(small):
            raise runs.RunError(folder, f"{figures}, only one at most {floor:.3e} J")
        difference = abs(mine - other) / abs(mine)
        if difference > AGREEMENT:
            raise runs.RunError(folder, f"{figures} differ by {difference:.2%}")
        largest = max(largest, difference)
    return largest


def stage_energies(data, period):
    """Delivered and recovered clock energy of each energy stage over the energy window."""
    start = SETTLING_CYCLES * period
    stop = start + ENERGY_CYCLES * period
    return {
        stage: clock_energy(data["time"], data[f"v(pck{stage})"], data[f"i(vpck{stage})"], start, stop)
        for stage in ENERGY_STAGES
    }


def simulate(point):
    folder = BUILD / point.name
    vdd = CORNERS[point.corner]["vdd"]
    period = 1 / point.frequency
    shown = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    result = {"point": asdict(point), "name": point.name, "folder": str(shown)}
    try:
        runs.run(deck(point), folder)
        data = runs.read_wrdata(folder / DATA_NAME, columns(), stop=CYCLES * period, period=period, cycles=CYCLES)
        energies = stage_energies(data, period)

        delivered, recovered = energies[CHECK_STAGE]
        ours = {"delivered": delivered, "recovered": recovered, "net": delivered - recovered}
        theirs = spice_energies(folder / runs.LOG_NAME, CHECK_STAGE)
        difference = compare_energies(folder, ours, theirs)
        result["check"] = {"stage": CHECK_STAGE, "numpy": ours, "ngspice": theirs, "difference": difference}
    except runs.RunError as error:
        result["error"] = error.reason
        return result

    result.update(check_stages(data, vdd, period))

    delivered, recovered = np.mean(list(energies.values()), axis=0) / ENERGY_CYCLES
    result["delivered"] = delivered
    result["recovered"] = recovered
    result["net"] = delivered - recovered
    return result


def follows(result):
    return "error" not in result and not result["misses"]


def femtojoules(value):
    return f"{value * 1e15:.2f}"


def volts(value):
    # Adding 0.0 turns a rounded -0.0 into 0.0.
    return f"{round(value, 2) + 0.0:.2f}"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def point_table(results):
    rows = []
    for result in results:
        point = Point(**result["point"])
        row = [point.widths, point.corner, f"{point.frequency / 1e6:.0f}"]
        if "error" in result:
            rows.append(row + ["run failed", "", "", "", "", ""])
            continue
        levels = [
            f"{volts(result['lowest_high'])} / {volts(result['highest_low'])}",
            f"{volts(result['start_high'])} / {volts(result['start_low'])}",
        ]
        if follows(result):
            energy = [femtojoules(result[key]) for key in ("delivered", "recovered", "net")]
            rows.append(row + ["yes"] + levels + energy)
        else:
            missed = f"no, {len(result['misses'])} of {result['holds']}"
            rows.append(row + [missed] + levels + ["miss", "", ""])
    return rst_table(POINT_HEADER, rows)


def highest_table(results):
    header = ["widths (um)", "corner", "highest f (MHz)", "net energy there (fJ)"]
    rows = []
    def key(result):
        return Point(**result["point"]).widths, result["point"]["corner"]

    def frequency(result):
        return result["point"]["frequency"]

    for (widths, corner), group in itertools.groupby(sorted(results, key=key), key=key):
        group = sorted(group, key=frequency)
        passing = [result for result in group if follows(result)]
        best = passing[-1] if passing else None

        # A failed run above the highest pass could have passed too.
        failed = [
            f"{frequency(result) / 1e6:.0f}"
            for result in group
            if "error" in result and (best is None or frequency(result) > frequency(best))
        ]
        if failed:
            rows.append([widths, corner, f"unknown, {', '.join(failed)} failed", ""])
        elif best is not None:
            rows.append([widths, corner, f"{frequency(best) / 1e6:.0f}", femtojoules(best["net"])])
        else:
            rows.append([widths, corner, "none", ""])
    return rst_table(header, rows)


def table_columns(rule):
    return [(match.start(), match.end()) for match in re.finditer(r"=+", rule)]


def table_cells(line, columns):
    """Split a row of a simple reST table at the columns of its rule, refusing text between columns."""
    cells = []
    for index, (start, end) in enumerate(columns):
        if index + 1 == len(columns):
            cells.append(line[start:].strip())
            break
        following = columns[index + 1][0]
        if line[end:following].strip():
            raise ValueError(f"text between columns in {line.strip()!r}")
        cells.append(line[start:end].strip())
    return cells


def point_rows(lines):
    """Body rows of the point table, the simple table whose header is POINT_HEADER."""
    tables = []
    for index in range(len(lines) - 2):
        rule = lines[index]
        if not re.fullmatch(r"=+( +=+)*", rule) or lines[index + 2] != rule:
            continue
        columns = table_columns(rule)
        if len(columns) != len(POINT_HEADER) or table_cells(lines[index + 1], columns) != POINT_HEADER:
            continue
        body = []
        for line in lines[index + 3:]:
            if line == rule:
                break
            body.append(table_cells(line, columns))
        else:
            raise ValueError("point table has no closing rule")
        tables.append(body)
    if len(tables) != 1:
        raise ValueError(f"found {len(tables)} point tables, expected one")
    return tables[0]


def read_point(path, widths, corner, frequency):
    """Read one row of the point table in the sizing document.

    Returns follows, the judged lowest_high and highest_low in V, and the
    delivered, recovered and net energy in J, which are None where the row
    is a miss. Raises ValueError on a missing row or a garbled cell.
    """
    lines = Path(path).read_text().splitlines()
    rows = [
        row for row in point_rows(lines)
        if row[0] == widths and row[1] == corner and re.fullmatch(r"\d+", row[2])
        and math.isclose(int(row[2]) * 1e6, frequency, rel_tol=1e-9)
    ]
    where = f"{widths} at {corner} and {frequency / 1e6:g} MHz"
    if len(rows) != 1:
        raise ValueError(f"{path}: {len(rows)} rows for {where}, expected one")
    row = rows[0]

    if row[3] == "yes":
        follows = True
    elif re.fullmatch(r"no, \d+ of \d+", row[3]):
        follows = False
    else:
        raise ValueError(f"{path}: follows of {where} reads {row[3]!r}")

    levels = re.fullmatch(rf"({TWO_DECIMALS}) / ({TWO_DECIMALS})", row[4])
    if not levels:
        raise ValueError(f"{path}: judged levels of {where} read {row[4]!r}")
    point = {"follows": follows, "lowest_high": float(levels.group(1)), "highest_low": float(levels.group(2))}

    energies = row[6:]
    if follows:
        for kind, cell in zip(ENERGY_KINDS, energies):
            if not re.fullmatch(TWO_DECIMALS, cell):
                raise ValueError(f"{path}: {kind} energy of {where} reads {cell!r}")
            point[kind] = float(cell) * 1e-15
    elif energies == ["miss", "", ""]:
        point.update(dict.fromkeys(ENERGY_KINDS))
    else:
        raise ValueError(f"{path}: {where} misses but gives energy {energies}")
    return point


def main():
    points = list(grid())
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(simulate, points))

    (BUILD / "results.json").write_text(json.dumps(results, indent=1, default=float) + "\n")
    report = [
        f"Residue allowance {RESIDUE_ALLOWANCE:.2f} V, widths are tree / latch NMOS / latch PMOS.",
        "",
        highest_table(results),
        "",
        point_table(results),
        "",
    ]
    checked = [result for result in results if "check" in result]
    if checked:
        worst = max(checked, key=lambda result: result["check"]["difference"])
        report.append(
            f"numpy and ngspice agree on the stage {CHECK_STAGE} clock energy at {len(checked)} of {len(results)} "
            f"points, at worst by {worst['check']['difference']:.4%} in {worst['folder']}."
        )
    for result in results:
        if "error" in result:
            report.append(f"{result['folder']}: run failed, {result['error']}")
        elif result["misses"]:
            report.append(f"{result['folder']}: first miss {result['misses'][0]}")
    text = "\n".join(report) + "\n"
    (BUILD / "results.rst").write_text(text)
    print(text, end="")

    failed = [result for result in results if "error" in result]
    if failed:
        print(f"{len(failed)} of {len(results)} runs failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
