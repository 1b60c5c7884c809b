import dataclasses
import math
from pathlib import Path

import klayout.db as db
import pytest

from herecov.sim import nwell, runs, swing

CASES = Path(__file__).parent / "cases" / "nwell"
MODELS = CASES / "models"

CELL = "test_cell"
BOUNDARY = (0, 0, 4000, 4200)
STRIP = (0, 2400, 4000, 4200)


def draw(path, nwell_boxes=(STRIP,), boundary=BOUNDARY, cell=CELL, child_boxes=(), other_cell_boxes=()):
    """A GDS at 1 nm units with the cell's NWell, its prBoundary and, if asked, a child and a second top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    if nwell_boxes or child_boxes or other_cell_boxes:
        well_layer = layout.layer(*nwell.NWELL)
    if boundary:
        top.shapes(layout.layer(*nwell.BOUNDARY)).insert(db.Box(*boundary))
    for box in nwell_boxes:
        top.shapes(well_layer).insert(db.Box(*box))
    if child_boxes:
        child = layout.create_cell(f"{cell}_child")
        for box in child_boxes:
            child.shapes(well_layer).insert(db.Box(*box))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    if other_cell_boxes:
        other = layout.create_cell("other_cell")
        for box in other_cell_boxes:
            other.shapes(well_layer).insert(db.Box(*box))
    layout.write(str(path))
    return path


# drawn well

def test_drawn_shape(tmp_path):
    # A 4.0 x 1.8 um strip with a 1.0 x 0.6 um tab below it, overlapping it by 0.2 um.
    path = draw(tmp_path / "shape.gds", [STRIP, (1000, 1800, 2000, 2600)])
    drawn = nwell.well(CELL, path)
    assert drawn.area == pytest.approx(4.0 * 1.8 + 1.0 * 0.6, rel=1e-9)
    assert drawn.perimeter == pytest.approx(2 * (4.0 + 1.8) + 2 * 0.6, rel=1e-9)
    assert drawn.shared == pytest.approx(2 * 1.8, rel=1e-9)
    assert drawn.edge() == pytest.approx(2 * 4.0 + 2 * 0.6, rel=1e-9)
    assert drawn.edge(abutted=False) == pytest.approx(drawn.perimeter, rel=1e-9)


def test_well_in_a_child_cell_counts(tmp_path):
    path = draw(tmp_path / "child.gds", [], child_boxes=[STRIP])
    assert nwell.well(CELL, path).area == pytest.approx(7.2, rel=1e-9)


def test_well_short_of_one_side_shares_one_edge(tmp_path):
    path = draw(tmp_path / "short.gds", [(0, 2400, 3000, 4200)])
    drawn = nwell.well(CELL, path)
    assert drawn.shared == pytest.approx(1.8, rel=1e-9)
    assert drawn.edge() == pytest.approx(2 * 3.0 + 1.8, rel=1e-9)


@pytest.mark.parametrize("right, passes", [(4000, True), (4001, False)], ids=["at the boundary", "1 nm past it"])
def test_well_past_the_cell_boundary_fails(tmp_path, right, passes):
    path = draw(tmp_path / "edge.gds", [(0, 2400, right, 4200)])
    if passes:
        assert nwell.well(CELL, path).shared == pytest.approx(3.6, rel=1e-9)
    else:
        with pytest.raises(nwell.NwellError, match="outside the cell boundary"):
            nwell.well(CELL, path)


def test_cell_with_no_nwell_fails(tmp_path):
    # The layer is in the file, but only in another cell.
    path = draw(tmp_path / "empty.gds", [], other_cell_boxes=[STRIP])
    with pytest.raises(nwell.NwellError, match="has no NWell shape"):
        nwell.well(CELL, path)


def test_missing_nwell_layer_fails(tmp_path):
    path = draw(tmp_path / "no_layer.gds", [])
    with pytest.raises(nwell.NwellError, match="has no layer NWell"):
        nwell.well(CELL, path)


def test_missing_boundary_fails(tmp_path):
    path = draw(tmp_path / "no_boundary.gds", boundary=None)
    with pytest.raises(nwell.NwellError, match="prBoundary"):
        nwell.well(CELL, path)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(nwell.NwellError, match="no layout"):
        nwell.well(CELL, tmp_path / "absent.gds")


def test_gds_without_the_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", cell="nokit_cell")
    with pytest.raises(nwell.NwellError, match="holds no cell test_cell"):
        nwell.well(CELL, path)


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file")
    with pytest.raises(nwell.NwellError, match="does not read"):
        nwell.well(CELL, path)


def test_drawn_pfal_buf():
    # The row template's well runs from y 2.40 to 4.20 um over the cell's 3.36 um.
    drawn = nwell.well("pfal_buf")
    assert drawn.area == pytest.approx(3.36 * 1.8, rel=1e-9)
    assert drawn.perimeter == pytest.approx(2 * (3.36 + 1.8), rel=1e-9)
    assert drawn.edge() == pytest.approx(2 * 3.36, rel=1e-9)


# model cards

def test_cards_read():
    cards = nwell.cards("tt", MODELS)
    capacitance = cards[nwell.CAPACITANCE]
    assert capacitance["cj"] == pytest.approx(100e-18, rel=1e-12)
    assert capacitance["cjsw"] == pytest.approx(400e-18, rel=1e-12)
    assert capacitance["php"] == pytest.approx(0.6, rel=1e-12)
    edge = cards[nwell.EDGE_LEAKAGE]
    assert edge["jsw"] == pytest.approx(1e-17, rel=1e-12)
    assert "ikp" not in edge
    assert set(cards) == {nwell.CAPACITANCE, nwell.BOTTOM_LEAKAGE, nwell.EDGE_LEAKAGE}


def test_kit_cards():
    cards = nwell.cards("tt")
    capacitance = cards[nwell.CAPACITANCE]
    assert capacitance["cj"] == pytest.approx(70.13e-18, rel=1e-9)
    assert capacitance["cjsw"] == pytest.approx(471.3008e-18, rel=1e-9)
    assert capacitance["php"] == pytest.approx(0.6372219, rel=1e-9)
    assert cards == nwell.cards("ss")


def test_model_lines():
    lines = nwell.model_lines("ss", MODELS)
    assert lines[0].startswith("*")
    assert lines[1:] == [
        ".model nwell_junction d (tnom=27 level=1 tlevc=0 tlev=2 is=1e-25 cj=1e-16 mj=0.5 vj=0.5 cjsw=4e-16 "
        "mjsw=0.25 php=0.6 bv=150 nbv=200)",
        ".model nwell_bottom d (tnom=27 level=1 tlevc=0 tlev=2 is=2e-18 n=1 xti=2 bv=90 nbv=5)",
        ".model nwell_edge d (tnom=27 level=1 tlevc=0 tlev=2 is=1e-18 jsw=1e-17 n=1 xti=2 bv=12 nbv=0.5)",
    ]


@pytest.mark.parametrize(
    "name, message",
    [
        ("garbled_value.lib", "card doutcaparea_mod, cj"),
        ("no_card.lib", "has no card doutcaparea_mod"),
        ("no_subckt.lib", "has no subcircuit ddnwpsub"),
        ("absent.lib", "no diode library"),
    ],
)
def test_bad_diode_library_fails(name, message):
    with pytest.raises(nwell.NwellError, match=message):
        nwell.read_cards(CASES / name)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("+mj=0.5", "+mj=1", "mj = 1.0, not between 0 and 1"),
        ("+mj=0.5", "+mj=0", "mj = 0.0, not between 0 and 1"),
        ("+vj=0.5", "+vj=0", "vj = 0.0, not above 0"),
        ("+jsw=1e-17", "", "card dsubedge0_mod has no jsw"),
        ("+php='0.6-0.1*xds'", "+php='0.6-0.1*xd'", "does not evaluate"),
        ("+cj=100e-18", "+cj=100a", "does not evaluate"),
        ("+cj=100e-18", "+cj=100e-18 garbage", "no parameter"),
        ("+cj=100e-18", "+cj=1e999", "not a finite number"),
    ],
)
def test_garbled_card_fails(tmp_path, old, new, message):
    text = (MODELS / "diodes.lib").read_text()
    assert old in text
    path = tmp_path / "diodes.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(nwell.NwellError, match=message):
        nwell.read_cards(path)


@pytest.mark.parametrize("mj", ["0.001", "0.999"])
def test_grading_just_inside_its_limits_reads(tmp_path, mj):
    path = tmp_path / "diodes.lib"
    path.write_text((MODELS / "diodes.lib").read_text().replace("+mj=0.5", f"+mj={mj}"))
    assert nwell.read_cards(path)[nwell.CAPACITANCE]["mj"] == pytest.approx(float(mj))


@pytest.mark.parametrize("corner", ["ff", "nokit"])
def test_corner_we_do_not_run_fails(corner):
    with pytest.raises(nwell.NwellError, match="is not one of tt, ss"):
        nwell.model_lines(corner, MODELS)


def test_corner_library_without_the_section_fails(tmp_path):
    text = (MODELS / "cornerDIO.lib").read_text()
    (tmp_path / "cornerDIO.lib").write_text(text.replace("dio_ss", "dio_slow"))
    (tmp_path / "diodes.lib").write_text((MODELS / "diodes.lib").read_text())
    with pytest.raises(nwell.NwellError, match="no section dio_ss"):
        nwell.cards("ss", tmp_path)


def test_corner_library_without_the_subcircuit_fails(tmp_path):
    (tmp_path / "cornerDIO.lib").write_text((MODELS / "cornerDIO.lib").read_text())
    (tmp_path / "diodes.lib").write_text((CASES / "no_subckt.lib").read_text())
    with pytest.raises(nwell.NwellError, match="includes no file with the subcircuit ddnwpsub"):
        nwell.cards("tt", tmp_path)


def test_missing_corner_library_fails(tmp_path):
    with pytest.raises(nwell.NwellError, match="no diode corner library"):
        nwell.cards("tt", tmp_path)


# junction lines

def test_junction_lines(tmp_path):
    path = draw(tmp_path / "shape.gds")
    assert nwell.junction_lines("x3", CELL, "pck2", "vss", path=path) == [
        "Dnwell_x3 vss pck2 nwell_junction area=7.2 pj=8",
        "Dnwell_x3_bottom vss pck2 nwell_bottom area=7.2 pj=0",
        "Dnwell_x3_edge vss pck2 nwell_edge area=8 pj=8",
    ]
    alone = nwell.junction_lines("x3", CELL, "pck2", "vss", abutted=False, path=path)
    assert alone[0] == "Dnwell_x3 vss pck2 nwell_junction area=7.2 pj=11.6"


@pytest.mark.parametrize("name", ["x.3", "x 3", ""])
def test_instance_name_that_is_no_spice_name_fails(tmp_path, name):
    path = draw(tmp_path / "shape.gds")
    with pytest.raises(nwell.NwellError, match="instance name"):
        nwell.junction_lines(name, CELL, "pck2", "vss", path=path)


# hand calculation

CARD = {"cj": 100e-18, "mj": 0.5, "vj": 0.5, "cjsw": 400e-18, "mjsw": 0.25, "php": 0.6}


def test_capacitance_by_hand():
    # 10 um2 and 20 um: 1 fF of bottom and 8 fF of edge at 0 V
    assert nwell.capacitance(CARD, 10, 20) * 1e15 == pytest.approx(9.0, rel=1e-12)

    # At 1.5 V the bottom falls by (1 + 3)^-0.5 and the edge by (1 + 2.5)^-0.25.
    expected = 1.0 / 2 + 8.0 * 3.5**-0.25
    assert nwell.capacitance(CARD, 10, 20, 1.5) * 1e15 == pytest.approx(expected, rel=1e-12)


def test_charge_and_energy_by_hand():
    # With mj = 0.5 the bottom's charge is 2 C0 vj (sqrt(1 + V / vj) - 1), 1 fC over 0 to 1.5 V.
    assert nwell.charge(CARD, 10, 0, 1.5) * 1e15 == pytest.approx(1.0, rel=1e-12)

    # Its energy is C0 vj^2 [(u^1.5 - 1) / 1.5 - 2 (u^0.5 - 1)] with u = 4, 0.25 (14 / 3 - 2) fJ.
    assert nwell.energy(CARD, 10, 0, 1.5) * 1e15 == pytest.approx(0.25 * (14 / 3 - 2), rel=1e-12)


def test_mean_lies_between_the_ends():
    mean = nwell.mean_capacitance(CARD, 10, 20, 1.2)
    assert nwell.capacitance(CARD, 10, 20, 1.2) < mean < nwell.capacitance(CARD, 10, 20)


def test_charge_agrees_with_summed_capacitance():
    steps = 20000
    width = 1.2 / steps
    summed = sum(nwell.capacitance(CARD, 10, 20, (step + 0.5) * width) * width for step in range(steps))
    assert nwell.charge(CARD, 10, 20, 1.2) == pytest.approx(summed, rel=1e-6)
    energy = sum((step + 0.5) * width * nwell.capacitance(CARD, 10, 20, (step + 0.5) * width) * width
                 for step in range(steps))
    assert nwell.energy(CARD, 10, 20, 1.2) == pytest.approx(energy, rel=1e-6)


@pytest.mark.parametrize("voltage, passes", [(0.0, True), (-1e-3, False), (float("nan"), False)])
def test_forward_bias_is_refused(voltage, passes):
    if passes:
        assert nwell.capacitance(CARD, 10, 20, voltage) > 0
    else:
        with pytest.raises(ValueError, match="no reverse bias"):
            nwell.capacitance(CARD, 10, 20, voltage)


@pytest.mark.parametrize("voltage, passes", [(1e-6, True), (0.0, False)])
def test_mean_needs_a_swing(voltage, passes):
    if passes:
        assert nwell.mean_capacitance(CARD, 10, 20, voltage) == pytest.approx(9e-15, rel=1e-5)
    else:
        with pytest.raises(ValueError, match="no mean capacitance"):
            nwell.mean_capacitance(CARD, 10, 20, voltage)


def test_leakage_grows_with_temperature_and_edge():
    cards = nwell.cards("tt", MODELS)
    cool = nwell.leakage(cards, 10, 20, 25)
    hot = nwell.leakage(cards, 10, 20, 125)
    assert hot > 1000 * cool
    assert nwell.leakage(cards, 10, 40, 125) > hot


def test_leakage_at_the_nominal_temperature_by_hand():
    # At tnom the saturation currents stand as written: 2e-18 * 10 + (1e-18 + 1e-17) * 20, and the
    # capacitance card's soft breakdown adds 1e-3 exp(-(150 - 1.2) / (200 vt)).
    cards = nwell.cards("tt", MODELS)
    thermal = nwell.BOLTZMANN * 300.15 / nwell.CHARGE
    expected = 2e-18 * 10 + 1.1e-17 * 20 + 1e-25 * 10 + 1e-3 * math.exp(-148.8 / (200 * thermal))
    assert nwell.leakage(cards, 10, 20, 27) == pytest.approx(expected, rel=1e-6)


def test_hand_leakage_refuses_a_card_it_does_not_cover():
    cards = nwell.cards("tt", MODELS)
    cards[nwell.BOTTOM_LEAKAGE] = dict(cards[nwell.BOTTOM_LEAKAGE], eg=1.12)
    with pytest.raises(nwell.NwellError, match="band gap"):
        nwell.leakage(cards, 10, 20, 125)


@pytest.mark.parametrize(
    "ratio, passes",
    [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False), (0.5, False)],
    ids=["inside high", "past high", "inside low", "past low", "doubled", "halved"],
)
def test_agreement_band(ratio, passes):
    assert nwell.compare(1e-15, ratio * 1e-15).passed is passes


@pytest.mark.parametrize("hand, simulated", [(0.0, 1e-15), (1e-15, -1e-15), (1e-15, float("nan")), (float("inf"), 1e-15)])
def test_figure_that_is_no_positive_number_fails(hand, simulated):
    with pytest.raises(ValueError):
        nwell.compare(hand, simulated)


# extracted wiring

def test_pck_wiring_of_an_rc_netlist():
    # Cw0, Cw1 and Cw2 touch the PCK net. Cw3 lies within it and Cw4 is off it.
    assert nwell.pck_wiring("rc_cell", CASES / "rc.spice") == pytest.approx(1e-16 + 2e-16 + 3e-15, rel=1e-12)


@pytest.mark.parametrize(
    "name, message",
    [
        ("rc_garbled.spice", "line 9 does not parse"),
        ("rc_no_pck.spice", "has no port PCK"),
        ("rc_no_pck_capacitor.spice", "no capacitor on PCK"),
        ("rc_short_line.spice", "line 12 does not parse as a two-terminal element"),
        ("rc_negative.spice", "Cw4 in rc_cell has no positive value"),
        ("absent.spice", "no extracted netlist"),
    ],
)
def test_bad_netlist_fails(name, message):
    with pytest.raises(nwell.NwellError, match=message):
        nwell.pck_wiring("rc_cell", CASES / name)


def test_netlist_without_the_cell_fails():
    with pytest.raises(nwell.NwellError, match="has no subcircuit nokit_cell"):
        nwell.pck_wiring("nokit_cell", CASES / "rc.spice")


# ngspice check

NAMES = ["zero_pfal_buf", "charge_pfal_buf", "leakage_pfal_buf"]


def test_printed_values_read():
    values = nwell.read_printed(CASES / "printed.out", NAMES)
    assert values == {"zero_pfal_buf": 3.58e-15, "charge_pfal_buf": 3.551e-15, "leakage_pfal_buf": 2.31e-16}


@pytest.mark.parametrize(
    "name, message",
    [
        ("printed_missing.out", "does not print leakage_pfal_buf"),
        ("printed_twice.out", "prints zero_pfal_buf twice"),
        ("printed_nan.out", "gives leakage_pfal_buf as nan"),
        ("absent.out", "no log"),
    ],
)
def test_bad_printout_fails(name, message):
    with pytest.raises(runs.RunError, match=message):
        nwell.read_printed(CASES / name, NAMES)


def test_check_deck_is_bounded():
    deck = nwell.check_deck("tt", [nwell.well("pfal_buf")])
    assert runs.check_step_limit(deck, Path(".")) == nwell.STEP_LIMIT
    assert "Dnwell_pfal_buf 0 pfal_buf nwell_junction" in deck


def test_ngspice_agrees_with_the_hand_figures(ngspice, tmp_path):
    drawn = nwell.well("pfal_buf")
    card_set = nwell.cards("tt")
    capacitance_card = card_set[nwell.CAPACITANCE]
    result = nwell.simulate("tt", [drawn], tmp_path / "run")["pfal_buf"]

    area, edge = drawn.area, drawn.edge()
    assert nwell.compare(nwell.capacitance(capacitance_card, area, edge), result.zero).passed
    assert nwell.compare(nwell.charge(capacitance_card, area, edge, 1.2), result.charge).passed
    assert nwell.compare(nwell.leakage(card_set, area, edge, 25), result.leakage).passed


def test_doubled_well_in_the_deck_is_caught(ngspice, tmp_path):
    drawn = nwell.well("pfal_buf")
    doubled = dataclasses.replace(drawn, area=2 * drawn.area, perimeter=2 * drawn.perimeter, shared=2 * drawn.shared)
    result = nwell.simulate("tt", [doubled], tmp_path / "run")["pfal_buf"]
    capacitance_card = nwell.cards("tt")[nwell.CAPACITANCE]
    assert not nwell.compare(nwell.capacitance(capacitance_card, drawn.area, drawn.edge()), result.zero).passed


def exact_results(drawn, card_set, factor=1.0):
    """What ngspice would give if it matched the hand figures, with the tt capacitance scaled."""
    card = card_set[nwell.CAPACITANCE]
    area, edge = drawn.area, drawn.edge()
    results = {}
    for corner, settings in swing.CORNERS.items():
        scale = factor if corner == "tt" else 1.0
        results[corner] = {drawn.cell: nwell.Simulated(
            scale * nwell.capacitance(card, area, edge),
            scale * nwell.charge(card, area, edge, settings["vdd"]),
            nwell.leakage(card_set, area, edge, settings["temperature"]),
        )}
    return results


@pytest.mark.parametrize("factor, passes", [(1.0, True), (2.0, False), (0.5, False)])
def test_report_marks_a_miss(tmp_path, factor, passes):
    drawn = dataclasses.replace(nwell.well(CELL, draw(tmp_path / "shape.gds")), cell="pfal_tap")
    card_set = nwell.cards("tt", MODELS)
    tables, passed = nwell.report([drawn], {"pfal_tap": 1e-16}, card_set, exact_results(drawn, card_set, factor))
    assert passed is passes
    assert ("miss" in tables[1]) is not passes
    assert len(tables) == 4 and "pfal_tap" in tables[3]
