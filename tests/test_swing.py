from pathlib import Path

import numpy as np
import pytest

from herecov.sim import swing

CASES = Path(__file__).parent / "cases" / "swing"


def test_report_reads():
    found = swing.read_report(CASES / "good.rst")
    assert found["tt"] == swing.Swing("tt", 1.2, 0.612, 1.18, 7)
    assert found["ss"].highest_low == 0.655 and found["ss"].lowest_high == 1.05


@pytest.mark.parametrize(
    "name, message",
    [
        ("missing_corner.rst", "no row for ss"),
        ("garbled.rst", "garbled number"),
        ("short_row.rst", "does not parse"),
        ("twice.rst", "corner tt twice"),
        ("absent.rst", "no swing report"),
    ],
)
def test_bad_report_fails(name, message):
    with pytest.raises(ValueError, match=message):
        swing.read_report(CASES / name)


def test_written_report_reads_back(tmp_path):
    swings = [swing.Swing("tt", 1.2, 0.5, 1.1, 7), swing.Swing("ss", 1.08, 0.6, 1.0, 7)]
    path = tmp_path / "report.rst"
    path.write_text(swing.report("dcdb_xor2", swings, "python -m herecov.sim.swing dcdb_xor2"))
    assert swing.read_report(path) == {s.corner: s for s in swings}


MEASURED = swing.Swing("tt", 1.2, 0.612, 1.180, 7)


@pytest.mark.parametrize(
    "levels, holds",
    [
        (["0.612", "1.180"], True),
        (["0.611", "1.180"], False),
        (["0.612", "1.181"], False),
        (["vdc + 0.365", "vdd - 0.02"], True),
        (["vdc + 0.36", "vdd - 0.02"], False),
    ],
    ids=["at both limits", "highest 0 just below", "lowest 1 just above", "as expressions", "expression just below"],
)
def test_stated_levels_must_cover_the_swing(levels, holds):
    assert swing.covers(levels, MEASURED, vdd=1.2, vdc=0.25) is holds


@pytest.mark.parametrize(
    "levels, holds",
    [
        (["0.622", "1.170"], True),
        (["0.6219", "1.170"], False),
        (["0.622", "1.1701"], False),
    ],
    ids=["margin at both limits", "highest 0 inside the margin", "lowest 1 inside the margin"],
)
def test_stated_levels_keep_their_margin(levels, holds):
    assert swing.covers(levels, MEASURED, vdd=1.2, vdc=0.25, margin=0.01) is holds


def test_negative_margin_fails():
    with pytest.raises(ValueError, match="negative"):
        swing.covers(["0.7", "1.1"], MEASURED, vdd=1.2, vdc=0.25, margin=-0.001)


@pytest.mark.parametrize("text", ["vdd * 0.9", "vcc - 0.1", "", "vdd -"])
def test_garbled_level_fails(text):
    with pytest.raises(ValueError):
        swing.evaluate(text, 1.2, 0.25)


PERIOD = 10e-9


def hold_data(highs, lows, dip=None):
    """Rails that follow dcdb_xor2's sequence, with each cycle's high and low level given.

    dip = (cycle, rail, level) sets that rail to level for a tenth of the cycle's judged window,
    in its middle, while the window's ends keep the cycle's own level.
    """
    sequence = swing.SEQUENCES["dcdb_xor2"]
    time = np.linspace(0, (len(sequence) + 1) * PERIOD, 40001)
    cycle = np.minimum((time // PERIOD).astype(int), len(sequence) - 1)
    truth = np.array([swing.FUNCTIONS["dcdb_xor2"](*vector) for vector in sequence])[cycle]
    high = np.asarray(highs, dtype=float)[cycle]
    low = np.asarray(lows, dtype=float)[cycle]
    rails = {"high": high, "low": low}
    if dip is not None:
        dipped, rail, level = dip
        start, stop = swing.judged_window(dipped, PERIOD)
        middle, width = (start + stop) / 2, (stop - start) / 20
        rails[rail] = np.where(np.abs(time - middle) < width, level, rails[rail])
    y = np.where(truth == 1, rails["high"], rails["low"])
    y_b = np.where(truth == 1, rails["low"], rails["high"])
    return {"time": time, "v(pck)": np.zeros_like(time), "v(y)": y, "v(y_b)": y_b}


def measured(data):
    return swing.measure("dcdb_xor2", data, 1.2, PERIOD, "tt")


CYCLES = len(swing.SEQUENCES["dcdb_xor2"])


@pytest.mark.parametrize("worse_first", [True, False], ids=["worse hold first", "worse hold last"])
def test_the_least_high_is_kept_in_either_order(worse_first):
    highs = np.full(CYCLES, 1.15)
    highs[3 if worse_first else CYCLES - 2] = 0.95
    highs[CYCLES - 1 if worse_first else 3] = 1.10
    result = measured(hold_data(highs, np.full(CYCLES, 0.3)))
    assert result.lowest_high == pytest.approx(0.95)
    assert result.highest_low == pytest.approx(0.3)


@pytest.mark.parametrize("worse_first", [True, False], ids=["worse hold first", "worse hold last"])
def test_the_greatest_low_is_kept_in_either_order(worse_first):
    lows = np.full(CYCLES, 0.3)
    lows[3 if worse_first else CYCLES - 2] = 0.7
    lows[CYCLES - 1 if worse_first else 3] = 0.4
    result = measured(hold_data(np.full(CYCLES, 1.15), lows))
    assert result.highest_low == pytest.approx(0.7)
    assert result.lowest_high == pytest.approx(1.15)


@pytest.mark.parametrize("rail, level, figure", [("high", 0.9, "lowest_high"), ("low", 0.8, "highest_low")])
def test_a_dip_inside_one_window_counts(rail, level, figure):
    data = hold_data(np.full(CYCLES, 1.15), np.full(CYCLES, 0.3), dip=(4, rail, level))
    assert getattr(measured(data), figure) == pytest.approx(level)


def test_settling_cycles_are_not_judged():
    lows = np.full(CYCLES, 0.3)
    lows[swing.SETTLING_CYCLES - 1] = 0.9
    result = measured(hold_data(np.full(CYCLES, 1.15), lows))
    assert result.highest_low == pytest.approx(0.3)
    assert result.holds == CYCLES - swing.SETTLING_CYCLES


def test_a_wrong_value_in_hold_closes_the_swing():
    # Swap the rails of one cycle, so that the rail that should be low is high.
    data = hold_data(np.full(CYCLES, 1.15), np.full(CYCLES, 0.3))
    start, stop = 5 * PERIOD, 6 * PERIOD
    inside = (data["time"] >= start) & (data["time"] < stop)
    data["v(y)"][inside], data["v(y_b)"][inside] = data["v(y_b)"][inside].copy(), data["v(y)"][inside].copy()
    result = measured(data)
    assert result.highest_low == pytest.approx(1.15)
    assert result.lowest_high == pytest.approx(0.3)


# cross-check with ngspice's own measures

def window_data(period=10e-9):
    time = np.linspace(0, 10 * period, 20001)
    return {"time": time, "v(y)": 0.6 + 0.1 * np.sin(time / period), "v(y_b)": 1.1 - 0.1 * np.cos(time / period)}


def spice_log(path, data, period, shift=0.0, drop=None, garble=None):
    lines = []
    for cycle in range(swing.SETTLING_CYCLES, 9):
        start, stop = swing.judged_window(cycle, period)
        inside = (data["time"] >= start) & (data["time"] <= stop)
        for rail, node in (("y", "v(y)"), ("y_b", "v(y_b)")):
            for kind, value in (("max", data[node][inside].max()), ("min", data[node][inside].min())):
                name = f"{rail}_{kind}_{cycle}"
                if name == drop:
                    continue
                text = "1.2x" if name == garble else f"{value + (shift if name == 'y_b_min_4' else 0):.6e}"
                lines.append(f"{name:<20}=  {text} at=  {stop:.6e}")
    path.write_text("\n".join(lines) + "\n")
    return swing.spice_extremes(path)


@pytest.mark.parametrize("shift, passes", [(0.0019, True), (-0.0019, True), (0.0021, False), (-0.0021, False)])
def test_extremes_agree_within_two_millivolts(tmp_path, shift, passes):
    data = window_data()
    extremes = spice_log(tmp_path / "run.log", data, 10e-9, shift=shift)
    if passes:
        swing.cross_check(data, extremes, 10e-9, 9, tmp_path)
    else:
        with pytest.raises(swing.runs.RunError, match="y_b_min_4"):
            swing.cross_check(data, extremes, 10e-9, 9, tmp_path)


def test_missing_measure_fails(tmp_path):
    data = window_data()
    extremes = spice_log(tmp_path / "run.log", data, 10e-9, drop="y_max_6")
    with pytest.raises(swing.runs.RunError, match="no y_max_6"):
        swing.cross_check(data, extremes, 10e-9, 9, tmp_path)


def test_garbled_measure_fails(tmp_path):
    with pytest.raises(swing.runs.RunError, match="does not parse"):
        spice_log(tmp_path / "run.log", window_data(), 10e-9, garble="y_min_3")


def test_missing_log_fails(tmp_path):
    with pytest.raises(swing.runs.RunError, match="no log"):
        swing.spice_extremes(tmp_path / "run.log")
