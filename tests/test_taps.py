import re
from pathlib import Path

import pytest

from block import taps

ROOT = Path(__file__).parents[1]
LEFS = [ROOT / "lef" / f"{name}.lef" for name in ("herecov_site", "pfal_tap", "pfal_buf", "pfal_maj3")]

# A one-site filler with no devices, standing in for the view of pfal_fill.
FILL_LEF = """VERSION 5.8 ;
MACRO pfal_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 4.20 ;
  SITE herecov_site ;
END pfal_fill

END LIBRARY
"""


def layout(rows: dict, units: int = 1000) -> str:
    """A placed DEF in the form OpenROAD writes, from {row: [(instance, cell, x in um), ...]}.

    Rows are 60 um long and stacked from y = 0.
    """
    lines = ["VERSION 5.8 ;", 'DIVIDERCHAR "/" ;', 'BUSBITCHARS "[]" ;', "DESIGN herecov_block ;",
             f"UNITS DISTANCE MICRONS {units} ;", f"DIEAREA ( 0 0 ) ( {60 * units} {len(rows) * 42 * units // 10} ) ;"]
    for k, name in enumerate(rows):
        lines.append(f"ROW {name} herecov_site 0 {k * 42 * units // 10} N DO 125 BY 1 STEP {48 * units // 100} 0 ;")
    lines.append(f"TRACKS X {42 * units // 100} DO 142 STEP {42 * units // 100} LAYER Metal1 ;")
    components = [(name, cell, x, k) for k, row in enumerate(rows.values()) for name, cell, x in row]
    lines.append(f"COMPONENTS {len(components)} ;")
    for name, cell, x, k in components:
        status = "+ SOURCE DIST + FIXED" if cell == taps.TAP else "+ PLACED"
        lines.append(f"    - {name} {cell} {status} ( {round(x * units)} {k * 42 * units // 10} ) N ;")
    lines += ["END COMPONENTS", "PINS 1 ;", "    - D + NET D + DIRECTION INPUT + USE SIGNAL", "      + PORT",
              "        + LAYER Metal2 ( -100 -360 ) ( 100 360 )", "        + PLACED ( 22560 29640 ) N ;",
              "END PINS", "NETS 1 ;", "    - D ( PIN D ) ( buf A ) + USE SIGNAL ;", "END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def judge(folder, capsys, text, lefs=None):
    """Exit code, rows printed and errors printed by the tap check on this DEF."""
    (folder / "placed.def").write_text(text)
    (folder / "pfal_fill.lef").write_text(FILL_LEF)
    lefs = LEFS + [folder / "pfal_fill.lef"] if lefs is None else lefs
    code = taps.main([str(folder / "placed.def"), *map(str, lefs)])
    printed = capsys.readouterr()
    return code, printed.out.splitlines(), printed.err.splitlines()


def tap(x, name="tap"):
    return (name, taps.TAP, x)


def buf(x, name="buf"):
    return (name, "pfal_buf", x)


# the limit, with the device on either side of the tap and midway between two taps

LIMITS = [
    ("right of the tap", [tap(0), buf(17.12)], [tap(0), buf(17.125)], "buf (pfal_buf)"),
    ("left of the tap", [buf(1.0), tap(20.52)], [buf(1.0), tap(20.525)], "buf (pfal_buf)"),
    ("midway between taps", [tap(0), ("maj", "pfal_maj3", 15.92), tap(40.0, "right")],
     [tap(0), ("maj", "pfal_maj3", 15.925), tap(40.01, "right")], "maj (pfal_maj3)"),
]


@pytest.mark.parametrize("at, past, cell", [case[1:] for case in LIMITS], ids=[case[0] for case in LIMITS])
def test_twenty_um_passes(tmp_path, capsys, at, past, cell):
    code, out, err = judge(tmp_path, capsys, layout({"ROW_0": at}))
    assert (code, out, err) == (0, [f"ROW_0: 20.000 um at {cell}, {sum(c[1] == taps.TAP for c in at)} taps"], [])


@pytest.mark.parametrize("at, past, cell", [case[1:] for case in LIMITS], ids=[case[0] for case in LIMITS])
def test_just_past_twenty_um_fails(tmp_path, capsys, at, past, cell):
    code, out, err = judge(tmp_path, capsys, layout({"ROW_0": past}))
    assert code == 1
    assert err == [f"error: ROW_0: {cell} is 20.005 um from the nearest pfal_tap, "
                   "past the 20 um of LU.a and LU.b"]


def test_units_of_the_def_are_read(tmp_path, capsys):
    code, out, _ = judge(tmp_path, capsys, layout({"ROW_0": [tap(0), buf(17.125)]}, units=2000))
    assert code == 1
    code, out, _ = judge(tmp_path, capsys, layout({"ROW_0": [tap(0), buf(17.12)]}, units=2000))
    assert (code, out) == (0, ["ROW_0: 20.000 um at buf (pfal_buf), 1 taps"])


# the worst cell, whichever end of the row and of the list it is at

ORDERS = {
    "far cell first in the row": ([buf(2.0, "far"), buf(10.0, "near"), tap(20.0)], "18.480"),
    "far cell last in the row": ([tap(0), buf(2.0, "near"), buf(12.0, "far")], "14.880"),
}


@pytest.mark.parametrize("listed", ["as placed", "reversed"])
@pytest.mark.parametrize("order", ORDERS)
def test_worst_cell_is_named(tmp_path, capsys, order, listed):
    row, distance = ORDERS[order]
    row = row if listed == "as placed" else row[::-1]
    code, out, err = judge(tmp_path, capsys, layout({"ROW_0": row}))
    assert (code, out, err) == (0, [f"ROW_0: {distance} um at far (pfal_buf), 1 taps"], [])


def test_rows_are_judged_apart(tmp_path, capsys):
    code, out, err = judge(tmp_path, capsys, layout({
        "ROW_0": [tap(0), buf(2.0, "near")],
        "ROW_1": [buf(2.0, "far"), tap(30.0, "far_tap")],
    }))
    assert code == 1
    assert out == ["ROW_0: 4.880 um at near (pfal_buf), 1 taps"]
    assert err == ["error: ROW_1: far (pfal_buf) is 28.480 um from the nearest pfal_tap, past the 20 um of LU.a and LU.b"]


# taps of other rows

def test_tap_in_another_row_does_not_count(tmp_path, capsys):
    code, out, err = judge(tmp_path, capsys, layout({"ROW_0": [buf(2.0)], "ROW_1": [tap(2.0, "above")]}))
    assert code == 1
    assert out == ["ROW_1: no devices, 1 taps"]
    assert err == ["error: ROW_0 has cells (buf, pfal_buf) and no pfal_tap"]


def test_nearer_tap_in_another_row_does_not_count(tmp_path, capsys):
    code, _, err = judge(tmp_path, capsys, layout({"ROW_0": [buf(2.0), tap(30.0)], "ROW_1": [tap(4.0, "above")]}))
    assert code == 1
    assert err == ["error: ROW_0: buf (pfal_buf) is 28.480 um from the nearest pfal_tap, past the 20 um of LU.a and LU.b"]


# fillers

def test_fillers_have_no_devices(tmp_path, capsys):
    fills = [[(f"fill_{row}_{k}", taps.FILL, 40.0 + 0.48 * k) for k in range(20)] for row in (0, 1)]
    code, out, err = judge(tmp_path, capsys, layout({"ROW_0": [tap(0), buf(2.0)] + fills[0], "ROW_1": fills[1]}))
    assert (code, out, err) == (0, ["ROW_0: 4.880 um at buf (pfal_buf), 1 taps", "ROW_1: no devices, 0 taps"], [])


# missing and garbled input

GOOD = layout({"ROW_0": [tap(0), buf(2.0)]})
GARBLED = [
    ("cut short", GOOD[:GOOD.index("END COMPONENTS")], "COMPONENTS section has no END"),
    ("no END DESIGN", GOOD.replace("END DESIGN\n", ""), "no END DESIGN"),
    ("count", GOOD.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"), "COMPONENTS says 3 and lists 2"),
    ("no units", GOOD.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS"),
    ("no rows", GOOD.replace("ROW ROW_0 herecov_site 0 0 N DO 125 BY 1 STEP 480 0 ;\n", ""), "no ROW$"),
    ("garbled row", GOOD.replace("DO 125 BY 1", "DO many BY 1"), "'many' is not a whole number"),
    ("garbled placement", GOOD.replace("( 2000 0 )", "( 2000 )"), "buf .pfal_buf. has no readable placement"),
    ("unplaced", GOOD.replace("+ PLACED ( 2000 0 ) N", "+ UNPLACED"), "buf .pfal_buf. is not placed"),
    ("turned", GOOD.replace("( 2000 0 ) N", "( 2000 0 ) E"), "turned .E."),
    ("outside the rows", GOOD.replace("( 2000 0 ) N", "( 2000 2100 ) N"), "is in no row"),
    ("cell without LEF", GOOD.replace("buf pfal_buf", "buf nokit_buf"), "cell nokit_buf has no LEF"),
    ("component twice", GOOD.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;").replace(
        "END COMPONENTS", "    - buf pfal_buf + PLACED ( 9000 0 ) N ;\nEND COMPONENTS"), "component buf appears twice"),
    ("stray semicolon", GOOD.replace("END COMPONENTS", ";\nEND COMPONENTS"), "a stray ;"),
    ("second components", GOOD.replace("PINS 1 ;", "COMPONENTS 0 ;\nEND COMPONENTS\nPINS 1 ;"),
     "second COMPONENTS section"),
    ("garbled component", GOOD.replace("    - buf pfal_buf", "    buf pfal_buf"), "unreadable component"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_def_fails(tmp_path, capsys, text, message):
    code, out, err = judge(tmp_path, capsys, text)
    assert code == 2 and out == []
    assert len(err) == 1
    assert re.search(message, err[0]), err[0]


def test_missing_def_fails(tmp_path, capsys):
    code = taps.main([str(tmp_path / "placed.def"), *map(str, LEFS)])
    assert code == 2
    assert "placed.def" in capsys.readouterr().err


def test_missing_lef_fails(tmp_path, capsys):
    code, _, err = judge(tmp_path, capsys, GOOD, lefs=LEFS + [tmp_path / "nokit.lef"])
    assert code == 2 and "nokit.lef" in err[0]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("SIZE 3.36 BY 4.20 ;", ""), "MACRO pfal_buf has no readable SIZE"),
    (lambda text: text.replace("END pfal_buf", "END"), "has no matching END"),
], ids=["no size", "no end"])
def test_garbled_lef_fails(tmp_path, capsys, edit, message):
    garbled = tmp_path / "pfal_buf.lef"
    garbled.write_text(edit((ROOT / "lef" / "pfal_buf.lef").read_text()))
    code, _, err = judge(tmp_path, capsys, GOOD, lefs=[lef for lef in LEFS if lef.name != "pfal_buf.lef"] + [garbled])
    assert code == 2 and message in err[0]
