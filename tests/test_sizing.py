from pathlib import Path

import numpy as np
import pytest

from herecov.sim import runs, sizing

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
    assert delivered == pytest.approx(2.625e-12, rel=1e-12)
    assert recovered == pytest.approx(0.625e-12, rel=1e-12)


def test_opposite_current_swaps_delivered_and_recovered():
    delivered, recovered = sizing.clock_energy(TIME, VOLTAGE, -CURRENT, 0.0, 3e-9)
    assert delivered == pytest.approx(0.625e-12, rel=1e-12)
    assert recovered == pytest.approx(2.625e-12, rel=1e-12)


def test_window_starting_between_time_points():
    # From 0.5 ns the first segment runs from 1.5 to 3 mW and gives 1.125 pJ.
    delivered, recovered = sizing.clock_energy(TIME, VOLTAGE, CURRENT, 0.5e-9, 3e-9)
    assert delivered == pytest.approx(2.25e-12, rel=1e-12)
    assert recovered == pytest.approx(0.625e-12, rel=1e-12)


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
