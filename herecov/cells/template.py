"""Row template of the Herecov library, in micrometres on the 5 nm grid.

doc/template.rst gives the reasoning for each number and the kit rule it meets.
"""

GRID = 0.005

# site and row
SITE_NAME = "herecov_site"
SITE_WIDTH = 0.48
TRACK_PITCH = 0.42
TRACKS = 10
HEIGHT = TRACKS * TRACK_PITCH

# supply rails
VSS_RAIL = (0.09, 0.33)
PCK_RAIL = (3.87, 4.11)
VDC_RAIL = (0.52, 0.72)

# wells and bands
NWELL = (2.40, HEIGHT)
NMOS_BOTTOM = 0.60
PMOS_BOTTOM = 2.71

# routing
VERTICAL_TRACK_OFFSET = 0.24
PIN_TRACKS = (1.47, 1.89, 2.31, 2.73, 3.15)
NARROW_VIA_TRACK = 1.05

# taps
TAP_SPACING = 36.0
TAP_CHECKERBOARD = 18.0

# kit rules the template and the generators rely on (SG13G2 layout rules)
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # Activ extension past a gate
    "Act.d": 0.122,  # Activ area, um2
    "Gat.a": 0.13,   # GatPoly width
    "Gat.b": 0.18,   # GatPoly space
    "Gat.c": 0.18,   # GatPoly end cap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Gat.e": 0.09,   # GatPoly area, um2
    "Cnt.a": 0.16,   # Cont size
    "Cnt.b": 0.18,   # Cont space
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly space to Activ
    "Cnt.f": 0.11,   # Cont on Activ space to GatPoly
    "M1.a": 0.16,    # Metal1 width
    "M1.b": 0.18,    # Metal1 space
    "M1.c1": 0.05,   # Metal1 end cap over Cont
    "M1.d": 0.09,    # Metal1 area, um2
    "M1.e": 0.22,    # Metal1 space next to a line wider than 0.3
    "V1.a": 0.19,    # Via1 size
    "V1.c": 0.01,    # Metal1 enclosure of Via1
    "V1.c1": 0.05,   # Metal1 end cap over Via1
    "Mn.a": 0.20,    # Metal2 width
    "Mn.b": 0.21,    # Metal2 space
    "Mn.c": 0.005,   # Metal2 enclosure of Via1
    "Mn.c1": 0.05,   # Metal2 end cap over Via1
    "NW.a": 0.62,    # NWell width
    "NW.b1": 1.80,   # PWell between NWells of different nets
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "NW.e": 0.24,    # NWell enclosure of an NWell tie
    "NW.f": 0.24,    # NWell space to a substrate tie
    "pSD.a": 0.31,   # pSD width
    "pSD.b": 0.31,   # pSD space
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to N+Activ in PWell
    "pSD.i": 0.30,   # pSD enclosure of a PFET gate
    "pSD.j": 0.30,   # pSD space to an NFET gate
    "pSD.k": 0.25,   # pSD area, um2
    "LU.a": 20.0,    # P+Activ in NWell to an NWell tie
    "LU.b": 20.0,    # N+Activ in PWell to a substrate tie
}

# device limits of sg13_lv_nmos and sg13_lv_pmos as the generators draw them
GATE_LENGTH = 0.13

# Every source and drain column carries a contact, so a device is at least as wide as a Cont
# with its Activ enclosure, which is more than the kit's Act.a.
MIN_WIDTH = round(RULES["Cnt.a"] + 2 * RULES["Cnt.c"], 3)


def on_grid(value: float) -> bool:
    """True when value lies on the 5 nm manufacturing grid."""
    return abs(value / GRID - round(value / GRID)) < 1e-6


def nm(value: float) -> int:
    """A grid value in database units (1 nm), refusing anything off the grid."""
    if not on_grid(value):
        raise ValueError(f"{value} um is off the {GRID * 1000:.0f} nm grid")
    return int(round(value * 1000))


def cell_width(sites: int) -> float:
    return round(sites * SITE_WIDTH, 3)


def vertical_tracks(width: float) -> list[float]:
    """x of every vertical Metal2 track that crosses a cell of this width."""
    count = int(round(width / SITE_WIDTH))
    return [round(VERTICAL_TRACK_OFFSET + k * SITE_WIDTH, 3) for k in range(count)]


def values() -> dict:
    """The template as a dictionary, for violations() and its tests."""
    return {
        "SITE_WIDTH": SITE_WIDTH,
        "TRACK_PITCH": TRACK_PITCH,
        "HEIGHT": HEIGHT,
        "VSS_RAIL": VSS_RAIL,
        "PCK_RAIL": PCK_RAIL,
        "VDC_RAIL": VDC_RAIL,
        "NWELL": NWELL,
        "NMOS_BOTTOM": NMOS_BOTTOM,
        "PMOS_BOTTOM": PMOS_BOTTOM,
        "PIN_TRACKS": PIN_TRACKS,
        "NARROW_VIA_TRACK": NARROW_VIA_TRACK,
        "TAP_SPACING": TAP_SPACING,
    }


def checked(changes: dict) -> dict:
    """The changes to the template, refused when a name is unknown or a span is not a pair."""
    unknown = sorted(set(changes) - set(values()))
    if unknown:
        raise KeyError(f"unknown template values: {', '.join(unknown)}")
    for key in ("VSS_RAIL", "PCK_RAIL", "VDC_RAIL", "NWELL"):
        if key in changes and len(changes[key]) != 2:
            raise ValueError(f"{key} needs a lower and an upper edge, got {changes[key]}")
    if "PIN_TRACKS" in changes and not changes["PIN_TRACKS"]:
        raise ValueError("PIN_TRACKS is empty")
    return changes


def violations(v: dict | None = None) -> list[str]:
    """Each kit rule that the template breaks, as one line; empty when it is clean.

    Rows are stacked in R0, so the PCK rail and n-well of one row meet the VSS rail and NMOS band
    of the row above at the cell's upper edge.
    """
    v = values() | checked(v or {})
    found = []

    def need(rule: str, got: float, least: float, what: str) -> None:
        if got < least - 1e-9:
            found.append(f"{rule}: {what} is {got:.3f} um, needs {least:.3f}")

    numbers = [v["SITE_WIDTH"], v["TRACK_PITCH"], v["HEIGHT"], v["NMOS_BOTTOM"], v["PMOS_BOTTOM"],
               v["NARROW_VIA_TRACK"], *v["VSS_RAIL"], *v["PCK_RAIL"], *v["VDC_RAIL"], *v["NWELL"], *v["PIN_TRACKS"]]
    for number in numbers:
        if not on_grid(number):
            found.append(f"grid: {number} um is off the 5 nm grid")
    tracks = v["HEIGHT"] / v["TRACK_PITCH"]
    if abs(tracks - round(tracks)) > 1e-6:
        found.append(f"height: {v['HEIGHT']} um is not a whole number of {v['TRACK_PITCH']} um tracks")

    # rails
    vss, pck, vdc = v["VSS_RAIL"], v["PCK_RAIL"], v["VDC_RAIL"]
    need("M1.a", vss[1] - vss[0], RULES["M1.a"], "VSS rail width")
    need("M1.a", pck[1] - pck[0], RULES["M1.a"], "PCK rail width")
    need("M1.b", vss[0] + v["HEIGHT"] - pck[1], RULES["M1.b"], "PCK rail to the VSS rail of the row above")
    need("inside", vss[0], 0, "VSS rail to the lower cell edge")
    need("inside", v["HEIGHT"] - pck[1], 0, "PCK rail to the upper cell edge")
    need("Mn.a", vdc[1] - vdc[0], RULES["Mn.a"], "VDC rail width")
    strap_pad_top = (vss[0] + vss[1]) / 2 + RULES["V1.a"] / 2 + RULES["Mn.c"]
    need("Mn.b", vdc[0] - strap_pad_top, RULES["Mn.b"], "Metal2 pad of a Via1 on the VSS rail to VDC")
    narrow_pad_bottom = v["NARROW_VIA_TRACK"] - RULES["V1.a"] / 2 - RULES["Mn.c"]
    need("Mn.b", narrow_pad_bottom - vdc[1], RULES["Mn.b"], f"narrow Via1 pad on the {v['NARROW_VIA_TRACK']:.3f} um track to VDC")
    pin_pad_bottom = min(v["PIN_TRACKS"]) - RULES["V1.a"] / 2 - RULES["Mn.c1"]
    need("Mn.b", pin_pad_bottom - vdc[1], RULES["Mn.b"], "Via1 pad on the lowest pin track to VDC")
    for y in v["PIN_TRACKS"] + (v["NARROW_VIA_TRACK"],):
        offset = (y - v["TRACK_PITCH"] / 2) / v["TRACK_PITCH"]
        if abs(offset - round(offset)) > 1e-6:
            found.append(f"tracks: pin track {y} um is not on a horizontal Metal1 track")

    # wells and bands
    well = v["NWELL"]
    need("NW.a", well[1] - well[0], RULES["NW.a"], "n-well height")
    need("NW.b1", well[0] + v["HEIGHT"] - well[1], RULES["NW.b1"], "p-well between the n-wells of two rows")
    need("NW.c", v["PMOS_BOTTOM"] - well[0], RULES["NW.c"], "n-well enclosure of the PMOS band")
    below = max(0.0, well[1] - v["HEIGHT"])
    need("NW.d", v["NMOS_BOTTOM"] - below, RULES["NW.d"], "NMOS band to the n-well of the row below")
    nmos_strip_bottom = v["NMOS_BOTTOM"] + RULES["Cnt.c"] - RULES["M1.c1"]
    need("M1.b", nmos_strip_bottom - vss[1], RULES["M1.b"], "NMOS contact strip to the VSS rail")

    # taps
    need("LU.a", RULES["LU.a"] - v["TAP_SPACING"] / 2, 0, "room left under the latch-up distance")
    return found
