"""Hand calculations against a reported energy and a reported swing, run as ``python -m herecov.sim.hand_checks``."""

import math
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from herecov.sim import runs, sizing, swing

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "hand_checks"
SIZING_DOC = ROOT / "doc" / "sizing.rst"
SWING_DOC = ROOT / "doc" / "dcdb_xor2_swing.rst"


# energy

# The recommended pfal_buf at tt and 100 MHz, as the point table of doc/sizing.rst names it.
WIDTHS = "0.50 / 0.30 / 0.50"
CORNER = "tt"
FREQUENCY = 100e6
TREE_WIDTH = 0.50e-6
LATCH_NMOS_WIDTH = 0.30e-6
LATCH_PMOS_WIDTH = 0.50e-6
LENGTH = 0.13e-6
PEAK = sizing.CORNERS[CORNER]["vdd"]

# cload of herecov/sim/benches/pfal_buf_chain.sp, on every output rail
RAIL_LOAD = 2e-15

# epsroxo times the permittivity of vacuum
EPSILON_OXIDE = 3.9 * 8.8541878128e-12

# z1 of sg13_lv_nmos and sg13_lv_pmos, the drain and source length for ng=1
Z1 = 0.34e-6

# sg13g2_lv_nmos_psp in sg13g2_moslv_parm.lib, with the tt factors of cornerMOSlv.lib (all 1.0)
NMOS_OXIDE = 2.2404e-9          # toxo
NMOS_OVERLAP_OXIDE = 2.2404e-9  # toxovo
NMOS_OVERLAP = 2.9423e-8        # lov, with pre_layout=1 as in the schematic bench
NMOS_BOTTOM = 9.7636e-4         # cjorbot, F/m2
NMOS_STI_EDGE = 2.5279e-11      # cjorsti, F/m
NMOS_GATE_EDGE = 3e-11          # cjorgat, F/m
NMOS_FRINGE = 2e-16             # cfrw for ng=1, F per um of width

# sg13g2_lv_pmos_psp, likewise
PMOS_OXIDE = 1.9704e-9          # toxo
PMOS_OVERLAP_OXIDE = 1.9704e-9  # toxovo
PMOS_OVERLAP = 2.5254e-8        # lov, with pre_layout=1
PMOS_BOTTOM = 8.6306e-4         # cjorbot, F/m2
PMOS_STI_EDGE = 3.1915e-11      # cjorsti, F/m
PMOS_GATE_EDGE = 2.7474e-11     # cjorgat, F/m
PMOS_FRINGE = 1e-16             # cfrw for ng=1, F per um of width

NMOS = {"oxide": NMOS_OXIDE, "overlap_oxide": NMOS_OVERLAP_OXIDE, "overlap": NMOS_OVERLAP,
        "bottom": NMOS_BOTTOM, "sti_edge": NMOS_STI_EDGE, "gate_edge": NMOS_GATE_EDGE, "fringe": NMOS_FRINGE}
PMOS = {"oxide": PMOS_OXIDE, "overlap_oxide": PMOS_OVERLAP_OXIDE, "overlap": PMOS_OVERLAP,
        "bottom": PMOS_BOTTOM, "sti_edge": PMOS_STI_EDGE, "gate_edge": PMOS_GATE_EDGE, "fringe": PMOS_FRINGE}

# The documented figure must lie within these factors of the hand estimate.
ENERGY_BAND = (0.7, 1.4)


@dataclass(frozen=True)
class Capacitance:
    item: str
    source: str
    farads: float


@dataclass(frozen=True)
class Comparison:
    figure: float
    estimate: float
    measure: float
    passed: bool


def gate(kind, width):
    """Full oxide capacitance of the drawn gate, two overlap edges and two fringe edges."""
    area = EPSILON_OXIDE / kind["oxide"] * width * LENGTH
    overlap = 2 * EPSILON_OXIDE / kind["overlap_oxide"] * width * kind["overlap"]
    fringe = 2 * kind["fringe"] * width / 1e-6
    return area, overlap, fringe


def junction(kind, width):
    """Zero-bias capacitance of one drain or source with the area and perimeter the model card gives for ng=1.

    The card takes as = w * z1 and ps = 2 * (w + z1). With swjuncap=3 PSP puts
    w of that perimeter on the gate edge and the rest on the STI edge.
    """
    area = width * Z1
    perimeter = 2 * (width + Z1)
    return kind["bottom"] * area + kind["sti_edge"] * (perimeter - width) + kind["gate_edge"] * width


def tally():
    """What PCK charges in one evaluate quarter of a pfal_buf stage, taking Y as the rail that rises."""
    rows = [Capacitance("rail load on Y", "cload of the bench", RAIL_LOAD)]

    # MP2's gate hangs on Y but rises with its source and well. MP1's gate, held at 0 under a
    # channel at PCK, takes the charge instead, and it has the same size.
    gates = [
        ("MN2", "MN2 gate on Y", NMOS, LATCH_NMOS_WIDTH),
        ("latch PMOS", "latch PMOS gate", PMOS, LATCH_PMOS_WIDTH),
        ("next stage's MF", "next stage's MF gate on Y", NMOS, TREE_WIDTH),
    ]
    for name, area_name, kind, width in gates:
        area, overlap, fringe = gate(kind, width)
        rows.append(Capacitance(f"{area_name}, {width * 1e6:.2f} um", "toxo, W L", area))
        rows.append(Capacitance(f"{name} overlap, two edges", "toxovo, lov", overlap))
        rows.append(Capacitance(f"{name} fringe, two edges", "cfrw", fringe))

    junctions = [
        ("MN1 drain, Y to VSS", NMOS, LATCH_NMOS_WIDTH),
        ("MF source, Y to VSS", NMOS, TREE_WIDTH),
        ("MF drain, PCK to VSS", NMOS, TREE_WIDTH),
        ("MFB drain, PCK to VSS", NMOS, TREE_WIDTH),
        ("MP2 drain, Y_b to the well on PCK", PMOS, LATCH_PMOS_WIDTH),
    ]
    for name, kind, width in junctions:
        rows.append(Capacitance(name, "cjorbot, cjorsti, cjorgat", junction(kind, width)))
    return rows


def energy(rows, peak=PEAK):
    """C V^2 / 2 over every capacitance of the tally."""
    total = sum(row.farads for row in rows)
    return total * peak**2 / 2


def documented_energy(path=SIZING_DOC):
    """Delivered PCK energy per stage and cycle of the recommended widths at tt and 100 MHz, in J."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sizing document {path}")
    point = sizing.read_point(path, WIDTHS, CORNER, FREQUENCY)
    if not point["follows"]:
        raise ValueError(f"{path.name} gives {WIDTHS} at {CORNER} and {FREQUENCY / 1e6:g} MHz as a miss")
    return point["delivered"]


def compare_energy(figure, estimate):
    if not (math.isfinite(figure) and figure > 0 and math.isfinite(estimate) and estimate > 0):
        raise ValueError(f"energy figure {figure!r} J or estimate {estimate!r} J is not a positive number")
    ratio = figure / estimate
    low, high = ENERGY_BAND
    return Comparison(figure, estimate, ratio, low <= ratio <= high)


# swing

FOOT_WIDTH = 0.60e-6
FOOT_FINGERS = 2
FOOT_CURRENT = 100e-9 * FOOT_WIDTH / LENGTH

# The documented highest 0 must lie within this many volts of the hand estimate.
SWING_BAND = 0.10

GATE_SOURCE = re.compile(r"^\s*gate_source\s*=\s*(\S+)\s*$", re.M)


def foot_deck(corner, vdc=swing.VDC):
    settings = swing.CORNERS[corner]
    return "\n".join([
        f"* diode-connected foot of dcdb_xor2 at {corner}, source at VDC",
        f".lib cornerMOSlv.lib {settings['library']}",
        f".temp {settings['temperature']}",
        f"XMD foot foot vdc 0 sg13_lv_nmos w={FOOT_WIDTH * 1e6:.2f}u l={LENGTH * 1e6:.2f}u ng={FOOT_FINGERS} m=1",
        f"Vvdc vdc 0 {vdc}",
        f"Ifoot 0 foot {FOOT_CURRENT:.6g}",
        ".control",
        "set num_threads=1",
        "op",
        "let gate_source = v(foot) - v(vdc)",
        "print gate_source",
        ".endc",
        ".end",
    ]) + "\n"


def threshold(corner, folder):
    """Gate-source voltage of the foot at 100 nA times W / L, from a one-device operating point."""
    folder = Path(folder)
    if shutil.which("ngspice") is None:
        raise runs.RunError(folder, "ngspice is not on the PATH")
    runs.run(foot_deck(corner), folder)
    text = (folder / runs.LOG_NAME).read_text(errors="replace")
    values = GATE_SOURCE.findall(text)
    if len(values) != 1:
        raise runs.RunError(folder, f"{runs.LOG_NAME} prints gate_source {len(values)} times, expected once")
    try:
        value = float(values[0])
    except ValueError:
        raise runs.RunError(folder, f"{runs.LOG_NAME} gives gate_source as {values[0]!r}, not a number") from None
    if not 0 < value < swing.CORNERS[corner]["vdd"]:
        raise runs.RunError(folder, f"gate_source of {value} V is outside 0 to the corner supply")
    return value


def swing_estimate(vth, vdc=swing.VDC):
    return vdc + vth


def documented_highest_zero(corner, path=SWING_DOC):
    return swing.read_report(path)[corner].highest_low


def compare_swing(figure, estimate):
    if not (math.isfinite(figure) and math.isfinite(estimate)):
        raise ValueError(f"level {figure!r} V or estimate {estimate!r} V is not a number")
    difference = figure - estimate
    return Comparison(figure, estimate, difference, abs(difference) <= SWING_BAND)


# report

def verdict(comparison):
    return "pass" if comparison.passed else "miss"


def main():
    rows = tally()
    print(sizing.rst_table(
        ["capacitance", "from", "fF"],
        [[row.item, row.source, f"{row.farads * 1e15:.3f}"] for row in rows]
        + [["total", "", f"{sum(row.farads for row in rows) * 1e15:.3f}"]],
    ))
    print()

    results = []
    estimate = energy(rows)
    comparison = compare_energy(documented_energy(), estimate)
    low, high = ENERGY_BAND
    results.append([
        f"delivered energy, {CORNER}, {FREQUENCY / 1e6:.0f} MHz", f"{comparison.figure * 1e15:.2f} fJ",
        f"{estimate * 1e15:.2f} fJ", f"ratio {comparison.measure:.2f}", f"{low} to {high}", verdict(comparison),
    ])
    comparisons = [comparison]

    for corner in swing.CORNERS:
        vth = threshold(corner, BUILD / f"foot_{corner}")
        estimate = swing_estimate(vth)
        comparison = compare_swing(documented_highest_zero(corner), estimate)
        results.append([
            f"highest 0, {corner}", f"{comparison.figure:.3f} V", f"{swing.VDC} + {vth:.3f} = {estimate:.3f} V",
            f"{comparison.measure:+.3f} V", f"within {SWING_BAND:.2f} V", verdict(comparison),
        ])
        comparisons.append(comparison)

    print(sizing.rst_table(["figure", "documented", "hand estimate", "ratio or difference", "band", "result"], results))
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
