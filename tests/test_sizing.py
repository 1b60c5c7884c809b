from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from herecov.sim import runs, sizing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizing"

# numpy's figures for stage 3 of tt_500MHz_tree0.50_latn0.30_latp0.50, in J
OURS = {"delivered": 6.365718e-14, "recovered": 4.676033e-14, "net": 1.689685e-14}


def cross_check(name, ours=OURS):
    theirs = sizing.spice_energies(CASES / name, 3)
    return sizing.compare_energies(CASES, ours, theirs)


# numpy's energy split

# Power -v*i is 0, 3, -1 and 0 mW at 0, 1, 2 and 3 ns. The middle segment
# crosses zero at 1.75 ns, so delivered energy is 1.5 + 1.125 pJ and recovered
# energy is 0.125 + 0.5 pJ.
TIME = np.array([0.0, 1.0, 2.0, 3.0]) * 1e-9
VOLTAGE = np.array([1.0, 1.5, 0.5, 1.0])
CURRENT = np.array([0.0, -2.0, 2.0, 0.0]) * 1e-3


def test_split_of_a_known_waveform():
    delivered, recovered = sizing.clock_energy(TIME, VOLTAGE, CURRENT, 0.0, 3e-9)
    assert delivered == pytest.approx(2.625e-12, rel=1e-12, abs=0)
    assert recovered == pytest.approx(0.625e-12, rel=1e-12, abs=0)


def test_opposite_current_swaps_delivered_and_recovered():
    delivered, recovered = sizing.clock_energy(TIME, VOLTAGE, -CURRENT, 0.0, 3e-9)
    assert delivered == pytest.approx(0.625e-12, rel=1e-12, abs=0)
    assert recovered == pytest.approx(2.625e-12, rel=1e-12, abs=0)


def test_window_starting_between_time_points():
    # From 0.5 ns the first segment runs from 1.5 to 3 mW and gives 1.125 pJ.
    delivered, recovered = sizing.clock_energy(TIME, VOLTAGE, CURRENT, 0.5e-9, 3e-9)
    assert delivered == pytest.approx(2.25e-12, rel=1e-12, abs=0)
    assert recovered == pytest.approx(0.625e-12, rel=1e-12, abs=0)


# ngspice's figures

def test_printed_figures_read():
    theirs = sizing.spice_energies(CASES / "agree.out", 3)
    assert theirs == {"delivered": 6.365485e-14, "recovered": 4.676236e-14, "net": 1.689249e-14}


def test_missing_figure_fails():
    # The measure's own line with from= and to= does not count.
    with pytest.raises(runs.RunError, match="prints pck3_net 0 times"):
        cross_check("missing.out")


def test_garbled_figure_fails():
    with pytest.raises(runs.RunError, match="pck3_recovered as '4.6762b6000000000e-14', not a number"):
        cross_check("garbled.out")


def test_figure_of_another_stage_is_missing():
    with pytest.raises(runs.RunError, match="prints pck2_delivered 0 times"):
        sizing.spice_energies(CASES / "agree.out", 2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no log"):
        sizing.spice_energies(tmp_path / "run.log", 3)


# comparison

def test_agreeing_figures_pass():
    assert cross_check("agree.out") < 1e-3


def test_factor_of_two_fails():
    with pytest.raises(runs.RunError, match="delivered energy .* differ by 99.99%"):
        cross_check("doubled.out")


def test_swapped_delivered_and_recovered_fail():
    with pytest.raises(runs.RunError, match="delivered energy .* differ by"):
        cross_check("swapped.out")


def test_just_past_one_percent_fails():
    with pytest.raises(runs.RunError, match="recovered energy .* differ by 1.01%"):
        cross_check("past.out")


def test_just_inside_one_percent_passes():
    assert cross_check("inside.out") == pytest.approx(0.0099, abs=1e-5)


def test_negligible_figures_need_not_agree():
    ours = dict(OURS, net=2e-19)
    theirs = dict(OURS, net=-5e-19)
    assert sizing.compare_energies(CASES, ours, theirs) == 0.0


@pytest.mark.parametrize("ours_net, theirs_net", [(2e-19, 1e-17), (1e-17, 2e-19)])
def test_negligible_figure_in_only_one_fails(ours_net, theirs_net):
    # The floor is 0.01% of 6.37e-14 J, about 6.4e-18 J.
    with pytest.raises(runs.RunError, match="net energy .* only one at most"):
        sizing.compare_energies(CASES, dict(OURS, net=ours_net), dict(OURS, net=theirs_net))


# levels in hold

PERIOD = 1.0


def chain_data(high, low):
    time = np.linspace(0, sizing.CYCLES * PERIOD, 16001)
    data = {"time": time, "v(d)": np.full_like(time, 1.2), "v(d_b)": np.zeros_like(time)}
    for stage in range(1, sizing.STAGES + 1):
        data[f"v(y{stage})"] = np.full_like(time, high)
        data[f"v(y{stage}_b)"] = np.full_like(time, low)
    return data


@pytest.mark.parametrize(
    "high, low, misses",
    [
        (0.90 * 1.2, 0.0, False),
        (0.90 * 1.2 - 0.001, 0.0, True),
        (1.2, 0.10 * 1.2 + sizing.RESIDUE_ALLOWANCE, False),
        (1.2, 0.10 * 1.2 + sizing.RESIDUE_ALLOWANCE + 0.001, True),
    ],
    ids=["high at its limit", "high just below", "low at its limit", "low just above"],
)
def test_hold_levels_at_their_limits(high, low, misses):
    result = sizing.check_stages(chain_data(high, low), 1.2, PERIOD)
    assert result["holds"] > 0
    assert bool(result["misses"]) == misses


def test_wrong_value_in_hold_is_a_miss():
    result = sizing.check_stages(chain_data(0.0, 1.2), 1.2, PERIOD)
    assert len(result["misses"]) == result["holds"]


# levels of a changing bit

VDD = 1.2
QUARTER = PERIOD / 4
BITS = [1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0]
GOOD = {"lowest_high": 1.20, "highest_low": 0.00, "start_high": 1.00, "start_low": 0.10}
WORSE = {"lowest_high": 1.10, "highest_low": 0.15, "start_high": 0.60, "start_low": 0.50}
BETTER = {level: (GOOD[level] + WORSE[level]) / 2 for level in GOOD}

# Five stages, each in every cycle whose hold quarter ends by the end of the run.
HOLDS = 16 + 4 * 15


def bit(cycle):
    return BITS[cycle % len(BITS)]


def rail(stage, levels, high):
    """Breakpoints of one stage's rail as it would be if it held the high or the low value in every cycle.

    In each hold the rail starts at its start level, settles to the good
    level by the judged half and, in the middle of that half, dips to its
    judged level and comes back.
    """
    judged, at_start = ("lowest_high", "start_high") if high else ("highest_low", "start_low")
    good = GOOD[judged]
    points = [(0.0, 0.0)]
    for cycle in range(sizing.CYCLES):
        start = (stage + 2) * QUARTER + cycle * PERIOD
        hold = levels(stage, cycle)
        points += [
            (start - QUARTER, 0.0),
            (start, hold[at_start]),
            (start + 0.50 * QUARTER, good),
            (start + 0.65 * QUARTER, good),
            (start + 0.75 * QUARTER, hold[judged]),
            (start + 0.85 * QUARTER, good),
            (start + QUARTER, good),
            (start + 2 * QUARTER, 0.0),
        ]
    return np.array(points).T


def hold_data(changes=None):
    """Chain data in which every stage follows BITS, with the levels of some holds changed.

    changes maps (stage, cycle) to the levels of that hold that differ from GOOD.
    """
    changes = changes or {}

    def levels(stage, cycle):
        return {**GOOD, **changes.get((stage, cycle), {})}

    # The grid holds every breakpoint, so each dip is sampled at its bottom.
    time = np.linspace(0, sizing.CYCLES * PERIOD, 800 * sizing.CYCLES + 1)
    bits = np.array([bit(cycle) for cycle in range(sizing.CYCLES)])

    # Outside its hold quarter the input reads as the opposite bit, so a
    # bit read in any other quarter or cycle picks the wrong rails.
    cycle = np.minimum(np.floor(time / PERIOD).astype(int), sizing.CYCLES - 1)
    phase = time - cycle * PERIOD
    shown = np.where((phase >= 2 * QUARTER) & (phase <= 3 * QUARTER), bits[cycle], 1 - bits[cycle])
    data = {"time": time, "v(d)": VDD * shown, "v(d_b)": VDD * (1 - shown)}

    for stage in range(1, sizing.STAGES + 1):
        high = np.interp(time, *rail(stage, levels, True))
        low = np.interp(time, *rail(stage, levels, False))

        # Switch the rails in the wait quarter before each hold, where both are at 0 V.
        cycle = np.clip(np.floor((time - (stage + 1) * QUARTER) / PERIOD).astype(int), 0, sizing.CYCLES - 1)
        data[f"v(y{stage})"] = np.where(bits[cycle] == 1, high, low)
        data[f"v(y{stage}_b)"] = np.where(bits[cycle] == 1, low, high)
    return data


def test_every_stage_follows_a_changing_bit():
    result = sizing.check_stages(hold_data(), VDD, PERIOD)
    assert result["holds"] == HOLDS
    assert result["misses"] == []
    for level, value in GOOD.items():
        assert result[level] == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("level", list(GOOD))
@pytest.mark.parametrize(
    "worse, better",
    [((2, 4), (4, 9)), ((4, 9), (2, 4))],
    ids=["worse hold first", "worse hold last"],
)
def test_worst_hold_is_kept(level, worse, better):
    changes = {worse: {level: WORSE[level]}, better: {level: BETTER[level]}}
    result = sizing.check_stages(hold_data(changes), VDD, PERIOD)
    assert result["misses"] == []
    assert result[level] == pytest.approx(WORSE[level], abs=1e-9)
    for other in GOOD.keys() - {level}:
        assert result[other] == pytest.approx(GOOD[other], abs=1e-9)


@pytest.mark.parametrize(
    "level, value, missed",
    [
        ("lowest_high", 0.90 * VDD, False),
        ("lowest_high", 0.90 * VDD - 0.001, True),
        ("highest_low", 0.10 * VDD + sizing.RESIDUE_ALLOWANCE, False),
        ("highest_low", 0.10 * VDD + sizing.RESIDUE_ALLOWANCE + 0.001, True),
    ],
    ids=["high dip to its limit", "high dip just below", "low bump to its limit", "low bump just above"],
)
@pytest.mark.parametrize("stage, cycle", [(3, 6), (3, 9)], ids=["bit 1", "bit 0"])
def test_dip_inside_one_judged_window(level, value, missed, stage, cycle):
    result = sizing.check_stages(hold_data({(stage, cycle): {level: value}}), VDD, PERIOD)
    if missed:
        assert len(result["misses"]) == 1
        assert result["misses"][0].startswith(f"stage {stage} cycle {cycle} bit {bit(cycle)}:")
    else:
        assert result["misses"] == []
    assert result[level] == pytest.approx(value, abs=1e-9)


# highest working frequency

def result(frequency, passes):
    point = {"corner": "tt", "frequency": frequency, "tree": 0.5, "latch_nmos": 0.3, "latch_pmos": 0.5}
    return {"point": point, "holds": 10, "misses": [] if passes else ["stage 1"], "net": frequency * 1e-24}


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_highest_passing_frequency_in_either_order(order):
    results = [result(100e6, True), result(500e6, True), result(1e9, False)][::order]
    row = next(line for line in sizing.highest_table(results).splitlines() if line.startswith("0.50"))
    assert row.split()[6] == "500"


def test_groups_need_not_be_next_to_each_other():
    other = result(1e9, True)
    other["point"]["corner"] = "ss"
    results = [result(100e6, True), other, result(500e6, True)]
    rows = [line.split() for line in sizing.highest_table(results).splitlines() if line.startswith("0.50")]
    assert sorted((row[5], row[6]) for row in rows) == [("ss", "1000"), ("tt", "500")]


def test_no_passing_frequency_is_none():
    row = next(line for line in sizing.highest_table([result(100e6, False)]).splitlines() if line.startswith("0.50"))
    assert row.split()[6] == "none"


def failed_result(frequency):
    point = {"corner": "tt", "frequency": frequency, "tree": 0.5, "latch_nmos": 0.3, "latch_pmos": 0.5}
    return {"point": point, "error": "transient aborted, timestep too small"}


def highest(results):
    lines = sizing.highest_table(results).splitlines()
    columns = sizing.table_columns(lines[0])
    return {row[1]: row[2:] for row in (sizing.table_cells(line, columns) for line in lines[3:-1])}


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
@pytest.mark.parametrize(
    "results, expected",
    [
        ([result(100e6, True), result(500e6, True), failed_result(1e9)], "unknown, 1000 failed"),
        ([result(100e6, True), failed_result(500e6), result(1e9, False)], "unknown, 500 failed"),
        ([result(100e6, True), failed_result(500e6), failed_result(1e9)], "unknown, 500, 1000 failed"),
        ([result(100e6, False), failed_result(500e6)], "unknown, 500 failed"),
        ([failed_result(100e6), result(500e6, False)], "unknown, 100 failed"),
    ],
    ids=["above the highest pass", "between a pass and a miss", "two above", "above a miss", "below a miss"],
)
def test_failed_run_that_may_hide_a_pass_is_unknown(results, expected, order):
    assert highest(results[::order])["tt"] == [expected, ""]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_failed_run_below_the_highest_pass_is_known(order):
    results = [failed_result(100e6), result(500e6, True), result(1e9, False)][::order]
    assert highest(results)["tt"] == ["500", "0.50"]


# exit status

def full_result(point):
    return {
        "point": asdict(point), "name": point.name, "folder": f"build/sizing/{point.name}",
        "holds": 76, "misses": [], "lowest_high": 1.2, "highest_low": 0.0, "start_high": 1.19, "start_low": 0.0,
        "delivered": 4.79e-15, "recovered": 4.26e-15, "net": 0.53e-15,
    }


def test_main_fails_after_writing_its_tables_when_a_run_failed(tmp_path, monkeypatch, capsys):
    broken = sizing.Point("tt", 1e9, 0.5, 0.3, 0.5)

    def simulate(point):
        if point == broken:
            return dict(full_result(point), error="transient aborted, timestep too small")
        return full_result(point)

    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    monkeypatch.setattr(sizing, "simulate", simulate)
    with pytest.raises(SystemExit) as exit:
        sizing.main()
    assert exit.value.code == 1
    assert f"1 of {len(list(sizing.grid()))} runs failed" in capsys.readouterr().err
    written = (tmp_path / "results.rst").read_text()
    assert "0.50 / 0.30 / 0.50  tt      unknown, 1000 failed" in written
    assert f"build/sizing/{broken.name}: run failed, transient aborted" in written
    assert (tmp_path / "results.json").is_file()


def test_main_passes_when_every_run_ran(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    monkeypatch.setattr(sizing, "simulate", full_result)
    sizing.main()
    assert "unknown" not in (tmp_path / "results.rst").read_text()


# points stated in the document

POINTS = CASES / "points.rst"
RECOMMENDED = "0.50 / 0.30 / 0.50"
ROW = "0.50 / 0.30 / 0.50  tt      100      yes           1.20 / 0.00            1.19 / 0.00                   4.79            4.26            0.52"
MISS_ROW = "0.50 / 0.30 / 0.50  ss      1000     no, 53 of 76  0.00 / 1.09            0.04 / 0.89                   miss"


def test_point_reads():
    point = sizing.read_point(POINTS, RECOMMENDED, "tt", 1e9)
    assert point["follows"] is True
    assert point["lowest_high"] == pytest.approx(1.17)
    assert point["highest_low"] == pytest.approx(0.01)
    assert point["delivered"] == pytest.approx(5.58e-15, rel=1e-9, abs=0)
    assert point["recovered"] == pytest.approx(3.49e-15, rel=1e-9, abs=0)
    assert point["net"] == pytest.approx(2.08e-15, rel=1e-9, abs=0)


def test_point_that_misses_has_no_energy():
    point = sizing.read_point(POINTS, RECOMMENDED, "ss", 1e9)
    assert point == {"follows": False, "lowest_high": 0.0, "highest_low": 1.09,
                     "delivered": None, "recovered": None, "net": None}


@pytest.mark.parametrize(
    "widths, corner, frequency",
    [(RECOMMENDED, "ss", 100e6), (RECOMMENDED, "tt", 500e6), ("0.50 / 0.30 / 0.30", "tt", 100e6), (RECOMMENDED, "tt", 100.5e6)],
    ids=["corner", "frequency", "widths", "frequency between rows"],
)
def test_missing_point_fails(widths, corner, frequency):
    with pytest.raises(ValueError, match="0 rows for"):
        sizing.read_point(POINTS, widths, corner, frequency)


def edited(tmp_path, old, new):
    text = POINTS.read_text()
    assert text.count(old) == 1
    path = tmp_path / "points.rst"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize(
    "new, message",
    [
        (ROW.replace("4.79", "4.7g"), "delivered energy .* reads '4.7g'"),
        (ROW.replace("0.52", "0.5 "), "net energy .* reads '0.5'"),
        (ROW.replace("4.26", "nan "), "recovered energy .* reads 'nan'"),
        (ROW.replace("1.20 / 0.00 ", "1.20 / O.00 "), "judged levels .* read '1.20 / O.00'"),
        (ROW.replace("1.20 / 0.00 ", "1.20 0.00   "), "judged levels .* read '1.20 0.00'"),
        (ROW.replace("yes", "yex"), "follows .* reads 'yex'"),
        (ROW.replace("4.79            4.26            0.52", "miss"), "delivered energy .* reads 'miss'"),
        (ROW.replace("100      yes  ", "100    yes    "), "text between columns"),
    ],
    ids=["delivered", "one decimal", "not a number", "level", "level separator", "follows",
         "miss that follows", "shifted column"],
)
def test_garbled_point_fails(tmp_path, new, message):
    with pytest.raises(ValueError, match=message):
        sizing.read_point(edited(tmp_path, ROW, new), RECOMMENDED, "tt", 100e6)


def test_energy_of_a_miss_fails(tmp_path):
    path = edited(tmp_path, MISS_ROW, MISS_ROW.replace("miss", "4.44"))
    with pytest.raises(ValueError, match=r"misses but gives energy \['4.44', '', ''\]"):
        sizing.read_point(path, RECOMMENDED, "ss", 1e9)


def test_repeated_point_fails(tmp_path):
    with pytest.raises(ValueError, match="2 rows for"):
        sizing.read_point(edited(tmp_path, ROW, f"{ROW}\n{ROW}"), RECOMMENDED, "tt", 100e6)


def test_document_without_point_table_fails(tmp_path):
    text = POINTS.read_text()
    path = tmp_path / "points.rst"
    path.write_text(text[: text.index("Every point")])
    with pytest.raises(ValueError, match="found 0 point tables"):
        sizing.read_point(path, RECOMMENDED, "tt", 100e6)


def test_point_table_reads_back(tmp_path):
    point = sizing.Point("tt", 1e9, 0.5, 0.3, 0.5)
    written = dict(full_result(point), lowest_high=1.1649, highest_low=0.0051, delivered=5.5849e-15)
    path = tmp_path / "points.rst"
    path.write_text(sizing.point_table([written]) + "\n")
    read = sizing.read_point(path, point.widths, point.corner, point.frequency)
    assert read["follows"] is True
    assert read["lowest_high"] == pytest.approx(1.16)
    assert read["highest_low"] == pytest.approx(0.01)
    assert read["delivered"] == pytest.approx(5.58e-15, rel=1e-9, abs=0)


# rerun of a documented point

DOC = ROOT / "doc" / "sizing.rst"

# The document gives volts and femtojoules to two decimals.
ROUNDING = 0.005


@pytest.mark.usefixtures("ngspice")
def test_recommended_point_matches_the_document(tmp_path, monkeypatch):
    point = sizing.Point("tt", 100e6, 0.50, 0.30, 0.50)
    stated = sizing.read_point(DOC, point.widths, point.corner, point.frequency)
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    rerun = sizing.simulate(point)
    assert "error" not in rerun, rerun.get("error")
    assert sizing.follows(rerun) == stated["follows"]
    for level in ("lowest_high", "highest_low"):
        assert rerun[level] == pytest.approx(stated[level], abs=ROUNDING), level
    for kind in sizing.ENERGY_KINDS:
        assert rerun[kind] == pytest.approx(stated[kind], abs=ROUNDING * 1e-15), kind
