import pathlib
import subprocess
import sys
from collections import Counter

import pytest

from herecov.cells import build, dcdb, fill, lef, pfal, stack, tap
from herecov.cells import template as t
from herecov.cells.draw import Box, RowCell


def run_build(tmp_path, *cells):
    return subprocess.run(
        [sys.executable, "-m", "herecov.cells.build", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), *cells],
        capture_output=True, text=True,
    )


@pytest.mark.parametrize("request_text, message", [
    ("pfal_buf:tree_width=0.502", "off the 5 nm grid"),
    ("pfal_buf:nmos_width=0.295", "below the least contacted width"),
    ("pfal_buf:pmos_width=1.005", "does not fit"),
    ("pfal_buf:tree_width=abc", "not a number"),
    ("pfal_buf:gate_length=0.2", "unknown parameter"),
    ("pfal_xor2:tree_width=1.052", "off the 5 nm grid"),
    ("pfal_xor2:pmos_width=0.295", "below the least contacted width"),
    ("pfal_xor2:tree_width=1.155", "does not fit"),
    ("pfal_xor2:nmos_width=1.025", "does not fit"),
    ("pfal_xor2:pmos_width=0.915", "does not fit"),
    ("pfal_xor2:gate_length=0.2", "unknown parameter"),
    ("pfal_maj3:tree_width=1.147", "off the 5 nm grid"),
    ("pfal_maj3:nmos_width=0.295", "below the least contacted width"),
    ("pfal_maj3:tree_width=1.155", "does not fit"),
    ("pfal_maj3:nmos_width=1.025", "does not fit"),
    ("pfal_maj3:pmos_width=0.915", "does not fit"),
    ("pfal_maj3:gate_length=0.2", "unknown parameter"),
    ("dcdb_xor2:foot_width=0.305", "does not fit"),
    ("dcdb_xor2:nmos_width=0.625", "does not fit"),
    ("dcdb_xor2:foot_width=0.295", "below the least contacted width"),
    ("pfal_tap:tree_width=0.5", "unknown parameter"),
    ("nokit_inv", "unknown cell"),
])
def test_bad_request_writes_nothing(tmp_path, request_text, message):
    result = run_build(tmp_path, "pfal_tap", request_text)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


def test_limits_are_accepted_exactly():
    pfal.pfal_buf(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_buf(tree_width=1.15, nmos_width=1.02, pmos_width=0.91)
    pfal.pfal_xor2(tree_width=t.MIN_WIDTH, first_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_xor2(tree_width=1.15, first_width=1.15, nmos_width=1.02, pmos_width=0.91)
    pfal.pfal_maj3(tree_width=t.MIN_WIDTH, first_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_maj3(tree_width=1.15, first_width=1.15, nmos_width=1.02, pmos_width=0.91)
    dcdb.dcdb_xor2(tree_width=1.15, nmos_width=0.62, pmos_width=0.91, foot_width=0.62)
    dcdb.dcdb_xor2(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH, foot_width=t.MIN_WIDTH)


def test_build_writes_every_view(tmp_path):
    result = run_build(tmp_path, "pfal_tap", "pfal_buf:tree_width=0.6")
    assert result.returncode == 0, result.stderr
    for name in ("pfal_tap", "pfal_buf"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "lef" / f"{name}.lef").read_text().startswith("# Written by herecov/cells/build.py")
    assert (tmp_path / "lef" / "herecov_site.lef").exists()


def test_every_row_cell_is_on_the_template():
    for generator in stack.ROW_CELLS.values():
        cell = generator()
        assert abs(cell.width / t.SITE_WIDTH - cell.sites) < 1e-9
        rails = {(box.layer, box.net, box.y0, box.y1) for box in cell.boxes if box.x0 == 0 and box.x1 == round(cell.width * 1000)}
        assert ("Metal1", "VSS", 90, 330) in rails
        assert ("Metal1", "PCK", 3870, 4110) in rails
        assert ("Metal2", "VDC", 520, 720) in rails
        inside = [box for box in cell.boxes if box.layer != "NWell"]
        assert all(0 <= box.x0 and box.x1 <= cell.width * 1000 + 1e-6 for box in inside)
        assert all(0 <= box.y0 and box.y1 <= t.HEIGHT * 1000 + 1e-6 for box in inside)


DEVICE_LAYERS = {"Activ", "GatPoly", "Cont", "pSD"}


def test_filler_has_no_device_layers():
    assert not {box.layer for box in fill.pfal_fill().boxes} & DEVICE_LAYERS


def test_filler_is_the_frame_alone():
    cell = fill.pfal_fill()
    frame = RowCell("pfal_fill", sites=1)
    frame.frame()
    assert cell.sites == 1
    assert Counter(cell.boxes) == Counter(frame.boxes)
    assert cell.labels == frame.labels
    assert cell.pins == {"VSS": "GROUND", "PCK": "POWER", "VDC": "POWER"}


@pytest.mark.parametrize("generator, kind", [(fill.pfal_fill, "CORE SPACER"), (tap.pfal_tap, "CORE")])
def test_row_cells_stand_on_the_site_in_lef(generator, kind):
    lines = lef.macro(generator()).splitlines()
    assert f"  CLASS {kind} ;" in lines
    assert "  SYMMETRY Y ;" in lines and f"  SITE {t.SITE_NAME} ;" in lines


def pin_lines(text, net):
    lines = text.splitlines()
    start = lines.index(f"  PIN {net}")
    return lines[start:lines.index(f"  END {net}")]


# A logic cell's PCK is its clock input in Liberty, so LEF gives it as an input too; it stays a rail.
@pytest.mark.parametrize("generator, direction", [
    (pfal.pfal_buf, "INPUT"),
    (pfal.pfal_xor2, "INPUT"),
    (pfal.pfal_maj3, "INPUT"),
    (dcdb.dcdb_xor2, "INPUT"),
    (tap.pfal_tap, "INOUT"),
    (fill.pfal_fill, "INOUT"),
])
def test_pck_direction_follows_the_liberty_view(generator, direction):
    lines = pin_lines(lef.macro(generator()), "PCK")
    assert f"    DIRECTION {direction} ;" in lines
    assert "    USE POWER ;" in lines and "    SHAPE ABUTMENT ;" in lines


def test_slice_lef_is_a_block_off_the_site():
    text = lef.macro(stack.herecov_stack())
    assert "  CLASS BLOCK ;" in text.splitlines()
    assert "SITE" not in text and "SYMMETRY" not in text


@pytest.mark.parametrize("generator, signals", [
    (pfal.pfal_buf, {"A", "A_b", "Y", "Y_b"}),
    (pfal.pfal_xor2, {"A", "A_b", "B", "B_b", "Y", "Y_b"}),
    (pfal.pfal_maj3, {"A", "A_b", "B", "B_b", "C", "C_b", "Y", "Y_b"}),
])
def test_pins_are_reachable_by_a_via(generator, signals):
    cell = generator()
    pads = [box for box in cell.boxes if box.layer == "Metal1.pin" and box.net in signals]
    assert {box.net for box in pads} == signals
    via = round((t.RULES["V1.a"] + 2 * t.RULES["V1.c"]) * 1000)
    assert all(min(box.width, box.height) >= via for box in pads)


def test_stack_holds_every_row_cell_on_two_phases():
    assert set(stack.ROW_CELLS) == set(build.GENERATORS) - {"herecov_stack"}
    slice_ = stack.herecov_stack()
    rows = {placed.y for placed in slice_.placed}
    assert rows == {0, round(2 * 2100)}
    for y in rows:
        assert {placed.cell.name for placed in slice_.placed if placed.y == y} == set(stack.ROW_CELLS)
    assert {"PCK1", "PCK2"} <= set(slice_.pins) and "PCK" not in slice_.pins


def schematic_ports(path) -> list[str]:
    """Ports of the .SUBCKT line in a CDL file, with its continuation lines."""
    text = path.read_text().replace("\n+", " ")
    header = next((line.split() for line in text.splitlines() if line.upper().startswith(".SUBCKT")), None)
    assert header, f"no .SUBCKT line in {path}"
    return header[2:]


def test_stack_ports_match_its_schematic():
    path = pathlib.Path(__file__).parents[1] / "cells" / "herecov_stack.cdl"
    assert sorted(stack.herecov_stack().pins) == sorted(schematic_ports(path))


def has_devices(cell) -> bool:
    return any(box.layer in DEVICE_LAYERS for box in cell.boxes)


def stack_rows(slice_):
    """The placed cells of each row from left to right, the lower row first."""
    return [sorted((p for p in slice_.placed if p.y == y), key=lambda p: p.x) for y in sorted({p.y for p in slice_.placed})]


def filler_problems(slice_) -> list[str]:
    """Each way in which the slice's fillers miss a cell with devices beside them, across the joint or at a row end."""
    problems = []
    rows = stack_rows(slice_)
    for number, (row, other) in enumerate(zip(rows, rows[::-1])):
        between = [k for k in range(1, len(row) - 1) if row[k].cell.name == "pfal_fill"
                   and has_devices(row[k - 1].cell) and has_devices(row[k + 1].cell)]
        if not between:
            problems.append(f"row {number}: no filler between two cells with devices")
        for placed in row:
            if placed.cell.name != "pfal_fill":
                continue
            right = placed.x + round(placed.cell.width * 1000)
            facing = [p for p in other if has_devices(p.cell) and p.x < right and placed.x < p.x + round(p.cell.width * 1000)]
            if not facing:
                problems.append(f"row {number}: the filler at x = {placed.x} nm faces no cell with devices across the joint")
    if not any(row[-1].cell.name == "pfal_fill" for row in rows):
        problems.append("no row ends in a filler")
    return problems


def test_stack_puts_fillers_beside_cells_with_devices():
    assert filler_problems(stack.herecov_stack()) == []


@pytest.mark.parametrize("lower, upper, problem", [
    (stack.LOWER_ROW, [cell for cell in stack.UPPER_ROW if cell[0] != "pfal_fill"] + [("pfal_fill", False)],
     "row 1: no filler between two cells with devices"),
    (stack.LOWER_ROW[:-1], stack.UPPER_ROW, "no row ends in a filler"),
    (stack.LOWER_ROW, stack.UPPER_ROW[:-2], "row 0: the filler at x = 31680 nm faces no cell with devices across the joint"),
])
def test_filler_check_finds_each_missing_neighbour(monkeypatch, lower, upper, problem):
    monkeypatch.setattr(stack, "LOWER_ROW", lower)
    monkeypatch.setattr(stack, "UPPER_ROW", upper)
    assert problem in filler_problems(stack.herecov_stack())


# Signal pins that hold no Via1 on a vertical Metal2 track, with the distance in um from the pin's
# centre to the nearest track.
OFF_TRACK = {
    ("pfal_buf", "A"): 0.05,
    ("pfal_buf", "A_b"): 0.05,
    ("pfal_xor2", "A"): 0.045,
    ("pfal_xor2", "B"): 0.205,
    ("pfal_xor2", "B_b"): 0.12,
    ("pfal_maj3", "A_b"): 0.015,
    ("pfal_maj3", "B_b"): 0.185,
    ("pfal_maj3", "C_b"): 0.1,
    ("dcdb_xor2", "A"): 0.035,
    ("dcdb_xor2", "A_b"): 0.04,
    ("dcdb_xor2", "B"): 0.215,
    ("dcdb_xor2", "B_b"): 0.13,
}
SUPPLIES = ("PCK", "VSS", "VDC")


def via_fits(box, x: int) -> bool:
    """True when a Via1 centred on x fits in the box with V1.c on two opposite sides and V1.c1 on the others."""
    via, side, end = (round(t.RULES[rule] * 1000) for rule in ("V1.a", "V1.c", "V1.c1"))
    across = min(x - via / 2 - box.x0, box.x1 - x - via / 2)
    along = (box.height - via) / 2
    return (across >= side and along >= end) or (across >= end and along >= side)


def pin_problems(cell, listed: dict[str, float]) -> list[str]:
    """Each signal pin whose place against the vertical Metal2 tracks differs from the listed offsets."""
    tracks = [round(x * 1000) for x in t.vertical_tracks(cell.width)]
    shapes = cell.net_boxes("Metal1.pin")
    problems = [f"{cell.name} {net}: listed, but not a pin of the cell" for net in listed if net not in cell.pins]
    for net in cell.pins:
        if net in SUPPLIES:
            continue
        boxes = shapes.get(net)
        if not boxes:
            problems.append(f"{cell.name} {net}: no Metal1 pin shape")
            continue
        on_track = any(via_fits(box, x) for box in boxes for x in tracks)
        offset = min(abs((box.x0 + box.x1) / 2 - x) for box in boxes for x in tracks) / 1000
        if on_track and net in listed:
            problems.append(f"{cell.name} {net}: listed as off the tracks, but holds a via on one")
        elif not on_track and net not in listed:
            problems.append(f"{cell.name} {net}: {offset:.3f} um off the tracks and not listed")
        elif not on_track and abs(listed[net] - offset) > 1e-9:
            problems.append(f"{cell.name} {net}: {offset:.3f} um off the tracks, listed as {listed[net]:.3f} um")
    return problems


@pytest.mark.parametrize("name", sorted(stack.ROW_CELLS))
def test_pins_against_the_vertical_tracks(name):
    listed = {net: offset for (cell, net), offset in OFF_TRACK.items() if cell == name}
    assert pin_problems(stack.ROW_CELLS[name](), listed) == []


def test_off_track_table_names_row_cells():
    assert {cell for cell, _ in OFF_TRACK} <= set(stack.ROW_CELLS)


# pads of 0.21 um by 0.45 um, on the first track, 5 nm right of the second and 5 nm left of the third
def probe_cell():
    cell = RowCell("pin_probe", sites=3)
    for net, x in (("A", 0.24), ("B", 0.725), ("C", 1.195)):
        cell.pin(net, "Metal1", x - 0.105, 1.455, x + 0.105, 1.905, "INPUT")
    return cell


@pytest.mark.parametrize("listed, problems", [
    ({}, ["pin_probe B: 0.005 um off the tracks and not listed", "pin_probe C: 0.005 um off the tracks and not listed"]),
    ({"B": 0.005, "C": 0.005}, []),
    ({"A": 0.0, "B": 0.005, "C": 0.005}, ["pin_probe A: listed as off the tracks, but holds a via on one"]),
    ({"B": 0.01, "C": 0.005}, ["pin_probe B: 0.005 um off the tracks, listed as 0.010 um"]),
    ({"B": 0.005, "C": 0.005, "D": 0.1}, ["pin_probe D: listed, but not a pin of the cell"]),
])
def test_pin_check_finds_each_difference_from_the_table(listed, problems):
    assert pin_problems(probe_cell(), listed) == problems


def test_pin_check_fails_a_pin_without_a_shape():
    cell = probe_cell()
    cell.pins["D"] = "INPUT"
    assert pin_problems(cell, {"B": 0.005, "C": 0.005}) == ["pin_probe D: no Metal1 pin shape"]


# boxes in nm around a track at x = 240: pads with V1.c across, bars with V1.c1 across
@pytest.mark.parametrize("x0, y0, x1, y1, fits", [
    (135, 1455, 345, 1905, True),
    (140, 1455, 350, 1905, False),
    (130, 1455, 340, 1905, False),
    (135, 1455, 345, 1745, True),
    (135, 1455, 345, 1740, False),
    (95, 2200, 600, 2410, True),
    (100, 2200, 600, 2410, False),
    (95, 2200, 600, 2405, False),
])
def test_via_fits_just_to_its_limits(x0, y0, x1, y1, fits):
    assert via_fits(Box("Metal1.pin", x0, y0, x1, y1, "A"), 240) is fits
