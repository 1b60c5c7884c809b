import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from herecov.sim import characterise as ch
from herecov.sim import liberty, runs, verilog_timing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "characterise"
LIB = ROOT / "lib" / "herecov_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "pfal_buf.spice"

VDD = 1.2
PS = 1e-12


def ramp_wave(start, length, rising, stop=2e-9, points=2001, low=0.0, high=VDD):
    """A straight ramp between two levels, on a fine time grid."""
    time = np.linspace(0, stop, points)
    share = np.clip((time - start) / length, 0, 1)
    wave = low + (high - low) * share
    return time, wave if rising else high + low - wave


# crossings, delays and slews

@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_delay_and_slew_of_straight_ramps(rising):
    time, pck = ramp_wave(0.2e-9, 250 * PS, rising)
    _, out = ramp_wave(0.25e-9, 500 * PS, rising)
    found = ch.edge(time, pck, out, VDD, rising, 0.1e-9)

    # PCK is half way at 325 ps and the output at 500 ps, which takes 60% of 500 ps from 20% to 80%.
    assert found.delay == pytest.approx(175 * PS, abs=0.01 * PS)
    assert found.slew == pytest.approx(300 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
def test_output_that_stops_just_short_of_a_threshold_has_no_edge(rising, level):
    time, pck = ramp_wave(0.2e-9, 250 * PS, rising)
    reach = level * VDD - 0.001 if rising else level * VDD + 0.001
    low, high = (0.0, reach) if rising else (reach, VDD)
    _, out = ramp_wave(0.25e-9, 500 * PS, rising, low=low, high=high)
    with pytest.raises(ch.MeasureError, match="no (rising|falling) crossing"):
        ch.edge(time, pck, out, VDD, rising, 0.1e-9)


@pytest.mark.parametrize("rising", [True, False], ids=["rise", "fall"])
def test_output_just_past_its_last_threshold_has_its_edge(rising):
    time, pck = ramp_wave(0.2e-9, 250 * PS, rising)
    reach = 0.8 * VDD + 0.001 if rising else 0.2 * VDD - 0.001
    low, high = (0.0, reach) if rising else (reach, VDD)
    _, out = ramp_wave(0.25e-9, 500 * PS, rising, low=low, high=high)
    found = ch.edge(time, pck, out, VDD, rising, 0.1e-9)
    assert 0 < found.slew < 500 * PS and 0 < found.delay < 500 * PS


def test_crossing_interpolates_between_points():
    time = np.array([0.0, 1.0, 2.0])
    assert ch.crossing(time, np.array([0.0, 0.2, 1.0]), 0.6, True) == pytest.approx(1.5)
    assert ch.crossing(time, np.array([1.0, 0.8, 0.0]), 0.4, False) == pytest.approx(1.5)


def test_waveform_already_past_the_level_has_no_crossing():
    time, out = ramp_wave(0.0, 100 * PS, True)
    with pytest.raises(ch.MeasureError):
        ch.crossing(time, out, 0.6 * VDD, True, after=0.5e-9)


def test_crossing_in_the_wrong_direction_is_not_taken():
    time, out = ramp_wave(0.5e-9, 100 * PS, False)
    with pytest.raises(ch.MeasureError, match="rising"):
        ch.crossing(time, out, 0.6, True)


def test_crossing_counts_only_after_the_time_given():
    time = np.linspace(0, 4, 401)
    wave = np.where((time > 1) & (time < 2), 1.0, 0.0)
    wave = np.where(time > 3, 1.0, wave)
    assert ch.crossing(time, wave, 0.5, True, after=2.5) == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("time, values", [
    (np.array([0.0]), np.array([0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
], ids=["one point", "unequal columns"])
def test_short_or_unequal_waveform_fails(time, values):
    with pytest.raises(ch.MeasureError):
        ch.crossing(time, values, 0.5, True)


def test_output_cut_before_its_upper_threshold_fails():
    time, pck = ramp_wave(0.2e-9, 250 * PS, True)
    _, out = ramp_wave(0.25e-9, 500 * PS, True)
    cut = time < 0.25e-9 + 0.75 * 500 * PS
    with pytest.raises(ch.MeasureError):
        ch.edge(time[cut], pck[cut], out[cut], VDD, True, 0.1e-9)


def test_charge_of_a_constant_current():
    time = np.linspace(0, 1e-9, 11)
    # samples every 0.1 ns, so the window from 0.15 ns to 0.75 ns holds 0.5 ns of them
    assert ch.charge(time, np.full(11, -2e-6), 0.15e-9, 0.75e-9) / 1e-15 == pytest.approx(1.0)


def test_charge_needs_points_in_its_window():
    with pytest.raises(ch.MeasureError):
        ch.charge(np.array([0.0, 1e-9]), np.array([0.0, 0.0]), 0.2e-9, 0.7e-9)


# the constraint rule

def hold_run(loser_peak, winner_end=VDD):
    time = np.linspace(0, 2e-9, 201)
    loser = np.where((time > 0.5e-9) & (time < 0.7e-9), loser_peak, 0.0)
    winner = np.clip((time - 0.5e-9) / 0.5e-9, 0, 1) * winner_end
    return time, winner, loser


@pytest.mark.parametrize("peak, works", [(0.5 * VDD - 0.001, True), (0.5 * VDD + 0.001, False)])
def test_losing_rail_just_either_side_of_half_way(peak, works):
    time, winner, loser = hold_run(peak)
    assert ch.takes(time, winner, loser, VDD, 0.1e-9) is works


def test_half_way_counts_from_where_the_losing_rail_starts():
    time, winner, loser = hold_run(0.0)
    loser = loser + 0.3
    loser[(time > 0.5e-9) & (time < 0.7e-9)] = 0.3 + 0.5 * (VDD - 0.3) + 0.001
    assert not ch.takes(time, winner, loser, VDD, 0.1e-9)
    loser[(time > 0.5e-9) & (time < 0.7e-9)] = 0.3 + 0.5 * (VDD - 0.3) - 0.001
    assert ch.takes(time, winner, loser, VDD, 0.1e-9)


@pytest.mark.parametrize("end, works", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_winning_rail_must_end_within_a_tenth_of_the_peak(end, works):
    time, winner, loser = hold_run(0.1, winner_end=end)
    assert ch.takes(time, winner, loser, VDD, 0.1e-9) is works


def test_fight_after_the_winner_settles_does_not_count():
    time = np.linspace(0, 2e-9, 201)
    winner = np.clip((time - 0.5e-9) / 0.3e-9, 0, 1) * VDD
    fight = np.where(time > 1.0e-9, 0.7, 0.1)
    assert ch.takes(time, winner, fight, VDD, 0.1e-9)
    early = np.where((time > 0.6e-9) & (time < 0.7e-9), 0.7, 0.1)
    assert not ch.takes(time, winner, early, VDD, 0.1e-9)


def test_rule_needs_points_after_its_start():
    time, winner, loser = hold_run(0.1)
    with pytest.raises(ch.MeasureError):
        ch.takes(time, winner, loser, VDD, 3e-9)


# the search

def search(boundary, low=-100.0, high=100.0, step=0.5):
    found = ch.Search(low, high, step)
    probes = 0
    while True:
        asked = found.probes()
        if not asked:
            return found.result(), probes
        for value in asked:
            probes += 1
            found.record(value, value >= boundary)


@pytest.mark.parametrize("boundary", [-37.3, 12.6, 0.0, 99.9, -99.9])
def test_search_finds_the_boundary_within_its_step_on_the_safe_side(boundary):
    result, probes = search(boundary)
    assert boundary <= result <= boundary + 0.5
    assert probes <= 2 + 9


def test_search_fails_when_the_run_never_works():
    with pytest.raises(ch.MeasureError, match="does not work"):
        search(150.0)


def test_search_fails_when_the_run_always_works():
    with pytest.raises(ch.MeasureError, match="works even"):
        search(-150.0)


def test_search_fails_on_a_run_that_works_below_a_failure():
    found = ch.Search(-10.0, 10.0, 0.5)
    found.record(10.0, True)
    found.record(-10.0, False)
    found.record(0.0, False)
    with pytest.raises(ch.MeasureError, match="fails at"):
        found.record(-5.0, True)


def test_search_refuses_an_empty_interval():
    with pytest.raises(ValueError):
        ch.Search(1.0, 1.0, 0.1)


# picking the worst

def timing(vector, side, rise_delay, rise_slew=100 * PS):
    return ch.Timing(vector, side, ch.Edge(rise_delay, rise_slew), ch.Edge(40 * PS, 140 * PS), (6e-15, -5e-15))


@pytest.mark.parametrize("order", [1, -1], ids=["slow last", "slow first"])
def test_slowest_run_gives_the_delay_and_its_slew(order):
    found = [timing((1, 0), "equal", 42 * PS, 176 * PS), timing((0, 1), "none", 83 * PS, 249 * PS),
             timing((0, 0), "none", 90 * PS, 300 * PS)][::order]
    edge = ch.slowest(found, "pfal_xor2", 1, "rise")
    assert (edge.delay, edge.slew) == (83 * PS, 249 * PS)


def test_a_point_with_an_unsettled_run_takes_equal_loads_only():
    found = [timing((1, 0), "equal", 42 * PS), timing((0, 1), "none", 83 * PS),
             ch.Timing((1, 1), "none", None, None, (0.0, 0.0), "no rising crossing")]
    assert [run.side for run in ch.settled(found)] == ["equal"]
    assert ch.settled(found[:2]) == found[:2]


def test_slowest_needs_a_run_of_the_output():
    with pytest.raises(ch.MeasureError):
        ch.slowest([timing((0, 0), "equal", 42 * PS)], "pfal_xor2", 1, "rise")


@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_worst_constraint_over_side_states(order):
    results = {("setup", ch.Case("A", "rise", (0,))): -12 * PS, ("setup", ch.Case("A", "rise", (1,))): -9 * PS,
               ("hold", ch.Case("A", "rise", (0,))): 16 * PS, ("hold", ch.Case("A", "rise", (1,))): 19 * PS}
    found = ch.worst_constraints(dict(list(results.items())[::order]))
    assert found == {("setup", "A", "rise"): -9 * PS, ("hold", "A", "rise"): 19 * PS}


@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_pck_capacitance_is_the_largest_equal_load_edge(order):
    runs_of_load = [ch.Timing((1,), "equal", None, None, (6.0e-15, -5.5e-15)),
                    ch.Timing((0,), "equal", None, None, (6.6e-15, -6.1e-15)),
                    ch.Timing((0,), "none", None, None, (9.0e-15, -9.0e-15))][::order]
    assert ch.pck_capacitance("pfal_buf", runs_of_load, 1.0) / 1e-15 == pytest.approx(6.6)


@pytest.mark.parametrize("order", [1, -1], ids=["larger last", "larger first"])
def test_input_capacitance_is_the_largest_over_states_and_edges(order):
    corner = ch.corners()["tt"]
    deck, windows = ch.capacitance_deck("pfal_xor2", corner, "unused.spice")
    _, fall, stop = windows
    time = np.linspace(0, stop, 2001)

    def pulse(start, charge):
        return np.where((time > start) & (time < start + 0.1e-9), -charge / 0.1e-9, 0.0)

    # A's two runs move 1.0 fF and 1.5 fF on the rise and 1.2 fF on the fall, in either order.
    rises = {"a_0": 1.0e-15, "a_1": 1.5e-15} if order == 1 else {"a_0": 1.5e-15, "a_1": 1.0e-15}
    data = {}
    for transient in deck.transients:
        current = pulse(0.25e-9, rises.get(transient.name, 1.0e-15)) + pulse(fall + 0.05e-9, 1.2e-15)
        data[transient.name] = {"time": time, **{f"i(v{rail.lower()})": current for rail in deck.rails}}
    found = ch.input_capacitance("pfal_xor2", deck, data, windows, VDD)
    assert found["A"] / 1e-15 == pytest.approx(1.5 / VDD, rel=0.02)
    assert found["B"] / 1e-15 == pytest.approx(1.2 / VDD, rel=0.02)


# cases

def test_every_pin_of_the_majority_is_sensitised_by_two_side_states():
    found = ch.cases("pfal_maj3")
    assert {(case.pin, case.side) for case in found} == {
        ("A", (0, 1)), ("A", (1, 0)), ("B", (0, 1)), ("B", (1, 0)), ("C", (0, 1)), ("C", (1, 0))}
    assert len(found) == 12


def test_liberty_functions_agree_with_the_pipeline_models():
    for cell, text in ch.FUNCTIONS.items():
        inputs = ch.pipeline.CELLS[cell].inputs
        expression = text.replace("&", " and ").replace("|", " or ").replace("^", " != ")
        for vector in ch.vectors(cell):
            assert int(eval(expression, dict(zip(inputs, map(bool, vector))))) == ch.output(cell, vector), (cell, vector)


# max_capacitance

def test_fanouts_are_the_stages_that_the_pipeline_bench_hangs_on_an_output():
    assert ch.fanouts("pfal_buf", "tt") == [("pfal_buf", "A")]
    assert ch.fanouts("pfal_maj3", "ss") == [("pfal_buf", "A"), ("pfal_maj3", "A")]

    # A DCDB gate drives dcdb_xor2, its family's buffer, and pfal_buf, and its judged drivers are
    # dcdb_xor2 too, one on each input. Its chain runs at tt only and adds nothing new.
    assert ch.fanouts("dcdb_xor2", "tt") == ch.fanouts("dcdb_xor2", "ss") == [
        ("dcdb_xor2", "A"), ("dcdb_xor2", "B"), ("pfal_buf", "A")]


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", sorted(ch.FUNCTIONS))
def test_fanouts_agree_with_the_decks_of_the_pipeline_bench(cell, corner):
    netlists = {name: ROOT / "build" / "extracted" / f"{name}.spice" for name in ch.pipeline.CELLS}
    found = set()
    for point in ch.pipeline.stated_points(cell, corner, 0.25):
        sequence = ch.pipeline.sequence(cell) if point.mode == "gate" else ch.pipeline.chain_sequence()
        text, judged, *_ = ch.pipeline.build(point, ch.pipeline.settle(sequence), netlists, VDD)
        instances = [line.split() for line in text.splitlines() if line.startswith("X")]
        for stage in [stage for stage in judged if stage.cell == cell]:
            for words in instances:
                ports = ch.pipeline.ports(words[-1], netlists[words[-1]])
                nodes = dict(zip(ports, words[1:-1]))
                for port, node in nodes.items():
                    if node == stage.output and port != "Y":
                        assert nodes[f"{port}_b"] == f"{stage.output}_b", (words[0], port)
                        found.add((words[-1], port))
    assert found == set(ch.fanouts(cell, corner))


FANOUT_CAPACITANCES = {"pfal_buf": {"A": 1.01e-15, "A_b": 0.99e-15},
                       "pfal_xor2": {"A": 1.82e-15, "A_b": 0.95e-15, "B": 4.05e-15, "B_b": 3.41e-15},
                       "dcdb_xor2": {"A": 1.82e-15, "A_b": 0.95e-15, "B": 4.17e-15, "B_b": 3.53e-15}}


@pytest.mark.parametrize("order", [1, -1], ids=["buffer first", "buffer last"])
def test_max_capacitance_is_the_wire_load_and_the_largest_fanout(order):
    capacitances = dict(list(FANOUT_CAPACITANCES.items())[::order])

    # pfal_xor2's Y takes its own A and Y_b pfal_buf's A_b, and its B is no fanout's pin.
    assert ch.max_capacitance("pfal_xor2", "tt", capacitances) == {
        "Y": pytest.approx(5.82e-15, abs=1e-21), "Y_b": pytest.approx(4.99e-15, abs=1e-21)}
    assert ch.max_capacitance("pfal_buf", "tt", capacitances) == {
        "Y": pytest.approx(5.01e-15, abs=1e-21), "Y_b": pytest.approx(4.99e-15, abs=1e-21)}

    # dcdb_xor2's judged drivers put its own B on its outputs.
    assert ch.max_capacitance("dcdb_xor2", "ss", capacitances) == {
        "Y": pytest.approx(8.17e-15, abs=1e-21), "Y_b": pytest.approx(7.53e-15, abs=1e-21)}


def test_max_capacitance_takes_the_capacitance_as_written():
    # 1.014 fF is written as 0.00101 pF, so the limit is 5.01 fF and not 5.014 fF.
    capacitances = {"pfal_buf": {"A": 1.014e-15, "A_b": 0.986e-15}}
    found = ch.max_capacitance("pfal_buf", "tt", capacitances)
    assert liberty.number(found["Y"] * 1e12, 5) == "0.00501"
    assert liberty.number(found["Y_b"] * 1e12, 5) == "0.00499"


@pytest.mark.parametrize("limits, last", [
    ({"Y": 4.87e-15, "Y_b": 4.0e-15}, 4.88e-15),
    ({"Y": 4.89e-15, "Y_b": 4.0e-15}, 4.89e-15),
    ({"Y": 4.0e-15, "Y_b": 4.89e-15}, 4.89e-15),
], ids=["under", "Y past", "Y_b past"])
def test_last_load_reaches_max_capacitance(limits, last):
    # Four fanouts of 0.97 fF with 1 fF of wire give 4.88 fF, which a larger limit replaces.
    loads = ch.load_index({"A": 0.97e-15, "A_b": 0.95e-15}, limits)
    assert loads[:3] == pytest.approx((1.97e-15, 2.94e-15, 3.91e-15), abs=1e-21)
    assert loads[-1] == pytest.approx(last, abs=1e-21)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_output_of_the_committed_library_carries_its_max_capacitance(corner):
    library = liberty.read(ROOT / "lib" / f"herecov_{corner}.lib")
    capacitances = ch.library_capacitances(library)
    for cell in ch.FUNCTIONS:
        rule = ch.max_capacitance(cell, corner, capacitances)
        group = library.one("cell", cell)
        loads = liberty.index(library.one("lu_table_template", f"delay_{cell}"), "index_2")
        for pin in ("Y", "Y_b"):
            written = group.one("pin", pin).attributes.get("max_capacitance")
            assert written == liberty.number(rule[pin] * 1e12, 5), (cell, pin)
            assert loads[-1] >= float(written), (cell, pin)


@pytest.mark.parametrize("value, message", [
    ("0.00l01", "not a number"),
    ("nan", "has capacitance nan"),
    (None, "has no capacitance"),
], ids=["garbled", "not a number", "missing"])
def test_pin_capacitance_that_cannot_be_read_fails(value, message):
    # pfal_buf's A is the first input rail of a logic cell in the file.
    line = r"\n      capacitance : [\d.]+;"
    text = LIB.read_text()
    assert re.search(r"pin \(A\) \{\n      direction : input;" + line, text)
    replacement = "" if value is None else f"\n      capacitance : {value};"
    changed = re.sub(r"(pin \(A\) \{\n      direction : input;)" + line, lambda match: match[1] + replacement, text, count=1)
    with pytest.raises(liberty.LibertyError, match=message):
        ch.library_capacitances(liberty.parse(changed))


# a data file through the run reader

def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(pck) v(y)\n 0 0 0\n 1e-9 0.6 nan-ish\n 2e-9 1.2 1.2\n")
    with pytest.raises(runs.RunError, match="does not parse"):
        runs.read_wrdata(path, ["v(pck)", "v(y)"], stop=2e-9, period=2e-9, cycles=1)


def test_data_file_cut_short_fails(tmp_path):
    path = tmp_path / "run0.txt"
    path.write_text(" time v(pck) v(y)\n 0 0 0\n 1e-9 0.6 0.3\n 1.99e-9 1.2 1.2\n")
    with pytest.raises(runs.RunError, match="short of the stop time"):
        runs.read_wrdata(path, ["v(pck)", "v(y)"], stop=2e-9, period=2e-9, cycles=1)


# characterising some cells again

LIB_SS = ROOT / "lib" / "herecov_ss.lib"


def fresh_text(path, cells, change=None, misses=None):
    """What a run of the named cells writes: the committed file without the other logic cells, their
    templates and their missed runs, with one line of the named cells' groups changed."""
    found = liberty.layout(path.read_text())
    found.statements = [(key, list(block)) for key, block in found.statements if ch.owner(key) in (None, *cells)]
    found.misses = [line for line in found.misses if line.split(" ", 1)[0] in cells] if misses is None else misses
    if change:
        old, new = change
        for _, block in found.statements:
            for index, line in enumerate(block):
                block[index] = line.replace(old, new)
    return liberty.layout_text(found)


def statements_of(text):
    return liberty.layout(text).statements


@pytest.mark.parametrize("path", [LIB, LIB_SS], ids=["tt", "ss"])
def test_a_fresh_run_equal_to_the_committed_file_gives_it_back(path):
    for cell in ch.FUNCTIONS:
        assert ch.merge(fresh_text(path, [cell]), path, [cell]) == path.read_text()


def test_only_the_named_cell_comes_from_the_fresh_run():
    setup = [line for line in LIB.read_text().splitlines() if "rise_constraint" in line][0]
    first = re.search(r'"([-0-9.]+),', setup)[1]
    merged = ch.merge(fresh_text(LIB, ["pfal_buf"], (f'"{first},', '"9.9999,')), LIB, ["pfal_buf"])
    changed = [(key, block) for (key, block), (_, old) in zip(statements_of(merged), statements_of(LIB.read_text()))
               if block != old]
    assert [key for key, _ in changed] == [("cell", "pfal_buf")]
    assert '"9.9999,' in "\n".join(changed[0][1])


def test_missed_runs_of_the_other_cells_stay_and_the_named_cell_takes_its_own():
    committed = liberty.layout(LIB_SS.read_text()).misses
    cells = [line.split()[0] for line in committed]
    assert "pfal_maj3" in cells and set(cells) - {"pfal_maj3"}
    before = [line for line in committed if line.split()[0] in ("pfal_buf", "pfal_xor2")]
    after = [line for line in committed if line.split()[0] == "dcdb_xor2"]
    for fresh in ([], ["pfal_maj3 delays at ss, a run of the fresh characterisation"]):
        merged = ch.merge(fresh_text(LIB_SS, ["pfal_maj3"], misses=fresh), LIB_SS, ["pfal_maj3"])
        assert liberty.layout(merged).misses == before + fresh + after


def test_a_missing_committed_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no committed Liberty file"):
        ch.merge(LIB.read_text(), tmp_path / "herecov_tt.lib", ["pfal_buf"])
    assert ch.main(["--recharacterise", "pfal_buf", "--committed", str(tmp_path)]) == 2


@pytest.mark.parametrize("key", [("cell", "pfal_maj3"), ("template", "delay_dcdb_xor2")])
def test_a_committed_file_that_lacks_a_cell_fails(tmp_path, key):
    found = liberty.layout(LIB.read_text())
    found.statements = [(other, block) for other, block in found.statements if other != key]
    committed = tmp_path / "herecov_tt.lib"
    committed.write_text(liberty.layout_text(found))
    with pytest.raises(liberty.LibertyError, match=f"lacks the group or the delay template of {key[1].removeprefix('delay_')}"):
        ch.merge(fresh_text(LIB, ["pfal_buf"]), committed, ["pfal_buf"])


def test_a_committed_file_of_another_corner_fails(tmp_path):
    committed = tmp_path / "herecov_tt.lib"
    committed.write_text(LIB.read_text().replace("voltage_map (VDC, 0.25);", "voltage_map (VDC, 0.3);"))
    with pytest.raises(liberty.LibertyError, match="voltage_map \\(VDC, 0.3\\)"):
        ch.merge(fresh_text(LIB, ["pfal_buf"]), committed, ["pfal_buf"])


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(liberty.HEADER, "/* a file of another writer */"),
    lambda text: text.replace("  cell (pfal_xor2) {", "  cell (pfal_xor2) {\n  }\n garbled"),
    lambda text: text.replace("  cell (pfal_xor2) {", "  cell (pfal_buf) {"),
], ids=["header", "stray_line", "cell_twice"])
def test_a_garbled_committed_file_fails(tmp_path, garble):
    committed = tmp_path / "herecov_tt.lib"
    committed.write_text(garble(LIB.read_text()))
    with pytest.raises(liberty.LibertyError):
        ch.merge(fresh_text(LIB, ["pfal_buf"]), committed, ["pfal_buf"])


def test_an_unknown_cell_is_refused():
    with pytest.raises(SystemExit):
        ch.main(["--recharacterise", "pfal_nocell"])


def test_a_library_without_every_logic_cell_needs_a_committed_file(tmp_path):
    with pytest.raises(ValueError, match="no committed Liberty to take"):
        ch.write(ch.corners()["tt"], {}, tmp_path)


def test_the_make_variable_names_the_cells_to_characterise_again():
    result = subprocess.run(["make", "-n", "-o", ".venv/installed", "-o", "extracted", "lib", "LIB_CELLS=pfal_buf"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "--recharacterise pfal_buf" in result.stdout


# the committed tt library against hand-written decks

def hand_run(tmp_path, name):
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make extracted")
    text = (CASES / f"{name}.sp").read_text()
    assert text.count(".include pfal_buf.spice") == 1
    folder = runs.run(text.replace(".include pfal_buf.spice", f".include {NETLIST}"), tmp_path / name)
    return (folder / runs.LOG_NAME).read_text()


def committed_buffer():
    library = liberty.read(LIB)
    template = library.one("lu_table_template", "delay_pfal_buf")
    return library.one("cell", "pfal_buf"), liberty.index(template, "index_1"), liberty.index(template, "index_2")


# The decks hold the grid point that they check, so a new grid must come with new decks.
def test_hand_decks_sit_on_the_grid_of_the_library():
    _, slews, loads = committed_buffer()
    assert slews[0] == pytest.approx(0.15) and loads[0] == pytest.approx(0.00204) and loads[-1] == pytest.approx(0.00514)


def test_pck_to_y_rise_agrees_with_a_hand_deck(tmp_path, ngspice):
    log = hand_run(tmp_path, "pfal_buf_delay")
    delay = float(re.search(r"^delay\s*=\s*(\S+)", log, re.M)[1])
    cell, _, _ = committed_buffer()
    table = verilog_timing.arcs(cell)["Y", "rising_edge", "cell_rise"]
    assert table[0][-1] * 1000 == pytest.approx(delay / PS, rel=0.02)


def test_setup_of_a_rises_agrees_with_a_hand_deck(tmp_path, ngspice):
    log = hand_run(tmp_path, "pfal_buf_setup")
    sweep = []
    for setup, low, high in re.findall(r"^run (\S+)p (\S+) (\S+)$", log, re.M):
        sweep.append((float(setup) * PS, float(low) <= 0.5 * VDD and float(high) >= 0.9 * VDD))
    assert len(sweep) == 18, log
    sweep.sort(reverse=True)
    works = [setup for setup, ok in sweep if ok]
    fails = [setup for setup, ok in sweep if not ok]
    assert works and fails and min(works) > max(fails), sweep

    cell, _, _ = committed_buffer()
    table = verilog_timing.arcs(cell)["A", "setup_rising", "rise_constraint"]
    assert max(fails) < table[0][0] * 1e-9 <= min(works) + 1 * PS


# The tables start every run from both rails at 0 V. In four-phase operation the old high rail keeps
# a residue through the wait quarter, and the next edge of the other rail is slower than the table
# says; doc/characterisation.rst gives these figures.
def test_residue_of_the_cycle_before_slows_the_rise_beyond_the_table(tmp_path, ngspice):
    log = hand_run(tmp_path, "pfal_buf_residue")
    residue = float(re.search(r"^residue\s*=\s*(\S+)", log, re.M)[1])
    delay = float(re.search(r"^delay\s*=\s*(\S+)", log, re.M)[1])
    cell, _, _ = committed_buffer()
    table = verilog_timing.arcs(cell)["Y", "rising_edge", "cell_rise"]
    assert residue == pytest.approx(0.27, abs=0.02)
    assert delay / PS == pytest.approx(96.1, rel=0.02)
    assert delay > 1.04 * table[0][-1] * 1e-9


def test_figures_of_the_document_come_from_the_committed_libraries():
    libraries = {corner: liberty.read(ROOT / "lib" / f"herecov_{corner}.lib") for corner in ch.corners()}
    assert (ROOT / "doc" / "characterisation_figures.rst").read_text() == ch.report(libraries)
