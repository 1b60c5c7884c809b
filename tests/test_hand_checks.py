import dataclasses
from pathlib import Path

import pytest

from herecov.sim import hand_checks, runs, swing

CASES = Path(__file__).parent / "cases" / "hand_checks"


# energy

def hand_estimate():
    return hand_checks.energy(hand_checks.tally())


# pytest.approx has an absolute tolerance of 1e-12 unless told, so compare in units of 1e-15.
def femto(value):
    return value * 1e15


def test_documented_energy_reads():
    assert femto(hand_checks.documented_energy()) == pytest.approx(4.79, rel=1e-9)
    assert femto(hand_checks.documented_energy(CASES / "sizing_good.rst")) == pytest.approx(4.79, rel=1e-9)


def test_delivered_energy_agrees_with_the_hand_tally():
    comparison = hand_checks.compare_energy(hand_checks.documented_energy(), hand_estimate())
    assert comparison.passed, comparison


def test_tally_rows_by_hand():
    # Cox of the NMOS is 15.41 fF/um2 and its overlap 0.4535 fF per um of width and edge.
    rows = {row.item: femto(row.farads) for row in hand_checks.tally()}
    assert rows["next stage's MF gate on Y, 0.50 um"] == pytest.approx(1.0018, rel=1e-3)
    assert rows["next stage's MF overlap, two edges"] == pytest.approx(0.4535, rel=1e-3)
    assert rows["next stage's MF fringe, two edges"] == pytest.approx(0.2, rel=1e-9)

    # 0.976 fF/um2 on 0.17 um2, 0.0253 fF/um on 1.18 um and 0.03 fF/um on 0.5 um
    assert rows["MF drain, PCK to VSS"] == pytest.approx(0.2108, rel=1e-3)


@pytest.mark.parametrize(
    "factor, passes",
    [(0.69, False), (0.71, True), (1.39, True), (1.41, False), (0.5, False), (2.0, False)],
    ids=["below the band", "inside the low edge", "inside the high edge", "above the band", "halved", "doubled"],
)
def test_energy_band_edges(factor, passes):
    estimate = hand_estimate()
    assert hand_checks.compare_energy(factor * estimate, estimate).passed is passes


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["doubled load", "halved load"])
def test_scaled_tally_fails(factor):
    rows = [dataclasses.replace(row, farads=factor * row.farads) for row in hand_checks.tally()]
    comparison = hand_checks.compare_energy(hand_checks.documented_energy(), hand_checks.energy(rows))
    assert not comparison.passed, comparison


@pytest.mark.parametrize("figure", [0.0, -4.79e-15, float("nan"), float("inf")])
def test_figure_that_is_no_energy_fails(figure):
    with pytest.raises(ValueError):
        hand_checks.compare_energy(figure, hand_estimate())


@pytest.mark.parametrize(
    "name, message",
    [
        ("sizing_no_row.rst", "0 rows"),
        ("sizing_garbled.rst", "delivered energy"),
        ("sizing_miss.rst", "as a miss"),
        ("absent.rst", "no sizing document"),
    ],
)
def test_bad_energy_figure_fails(name, message):
    with pytest.raises(ValueError, match=message):
        hand_checks.documented_energy(CASES / name)


# swing

@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("foot")
    return {corner: hand_checks.threshold(corner, folder / corner) for corner in swing.CORNERS}


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_highest_zero_agrees_with_the_foot(thresholds, corner):
    estimate = hand_checks.swing_estimate(thresholds[corner])
    comparison = hand_checks.compare_swing(hand_checks.documented_highest_zero(corner), estimate)
    assert comparison.passed, comparison


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("vdc", [0.0, 2 * swing.VDC], ids=["VDC left out", "VDC doubled"])
def test_wrong_vdc_fails(thresholds, corner, vdc):
    estimate = hand_checks.swing_estimate(thresholds[corner], vdc)
    assert not hand_checks.compare_swing(hand_checks.documented_highest_zero(corner), estimate).passed


def test_high_rail_as_the_low_one_fails_at_tt(thresholds):
    # At ss the lowest 1 lies 65 mV above the estimate, inside the band, so only tt can show this.
    estimate = hand_checks.swing_estimate(thresholds["tt"])
    high = swing.read_report(hand_checks.SWING_DOC)["tt"].lowest_high
    assert not hand_checks.compare_swing(high, estimate).passed


@pytest.mark.parametrize(
    "offset, passes",
    [(-0.101, False), (-0.099, True), (0.099, True), (0.101, False)],
    ids=["below the band", "inside the low edge", "inside the high edge", "above the band"],
)
def test_swing_band_edges(offset, passes):
    estimate = 0.703
    assert hand_checks.compare_swing(estimate + offset, estimate).passed is passes


@pytest.mark.parametrize(
    "name, message",
    [("swing_garbled.rst", "garbled number"), ("swing_no_tt.rst", "no row for tt"), ("absent.rst", "no swing report")],
)
def test_bad_swing_figure_fails(name, message):
    with pytest.raises(ValueError, match=message):
        hand_checks.documented_highest_zero("tt", CASES / name)


def test_threshold_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(runs.RunError, match="ngspice is not on the PATH"):
        hand_checks.threshold("tt", tmp_path / "foot")


@pytest.mark.parametrize(
    "log, message",
    [
        ("No. of Data Rows : 1\n", "0 times"),
        ("gate_source = 4.5e-01\ngate_source = 4.5e-01\n", "2 times"),
        ("gate_source = 4.5e-0l\n", "not a number"),
        ("gate_source = nan\n", "outside"),
        ("gate_source = -4.5e-01\n", "outside"),
    ],
    ids=["missing", "twice", "garbled", "not a number", "negative"],
)
def test_bad_threshold_log_fails(tmp_path, monkeypatch, log, message):
    def fake_run(deck, folder):
        folder.mkdir(parents=True)
        (folder / runs.LOG_NAME).write_text(log)
        return folder

    monkeypatch.setattr(runs, "run", fake_run)
    with pytest.raises(runs.RunError, match=message):
        hand_checks.threshold("tt", tmp_path / "foot")
