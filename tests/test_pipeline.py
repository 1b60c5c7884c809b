import argparse
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from herecov.sim import energy, pipeline, runs, second_opinion, swing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "pipeline"
XNOR_MODEL = Path(__file__).parent / "faults" / "pfal_xor2_xnor_model.patch"

PERIOD = 10e-9
QUARTER = PERIOD / 4
VDD = 1.2
STEPS = 400

TRUTH_TABLES = {
    "pfal_buf": {(0,): 0, (1,): 1},
    "pfal_xor2": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
    "pfal_maj3": {
        (0, 0, 0): 0, (0, 0, 1): 0, (0, 1, 0): 0, (0, 1, 1): 1,
        (1, 0, 0): 0, (1, 0, 1): 1, (1, 1, 0): 1, (1, 1, 1): 1,
    },
    "dcdb_xor2": {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0},
}


# stimulus

@pytest.mark.parametrize("cell", list(pipeline.CELLS))
def test_every_vector_is_a_target_after_two_of_the_opposite_output(cell):
    table = TRUTH_TABLES[cell]
    order = pipeline.sequence(cell)
    assert len(order) == 3 * len(table)
    assert sorted(order[2::3]) == sorted(table)
    for index in range(2, len(order), 3):
        target, before = order[index], order[index - 2:index]
        assert all(table[vector] != table[target] for vector in before), (index, before, target)

        # Where the truth table has more than one vector of the opposite output, the two differ.
        if sum(table[vector] != table[target] for vector in table) > 1:
            assert before[0] != before[1], (index, before, target)


@pytest.mark.parametrize("cell", list(pipeline.CELLS))
def test_settling_cycles_come_before_the_sequence(cell):
    order = pipeline.sequence(cell)
    settled = pipeline.settle(order)
    assert settled[pipeline.SETTLING_CYCLES:] == order
    assert settled[:pipeline.SETTLING_CYCLES] == order[-pipeline.SETTLING_CYCLES:]


@pytest.mark.parametrize("bit", [0, 1])
def test_chain_gives_each_bit_after_two_of_the_opposite_value(bit):
    bits = [vector[0] for vector in pipeline.chain_sequence()]
    assert set(bits) == {0, 1}
    assert any(bits[index] == bit and bits[index - 1] == bits[index - 2] == 1 - bit for index in range(2, len(bits)))


# hold windows

# A stage on phase k holds vector c from c T + (k + 2) T / 4 for a quarter, and we judge the
# second half of that quarter.
@pytest.mark.parametrize(
    "cycle, phase, window",
    [
        (2, 0, (26.25e-9, 27.5e-9)),
        (0, 1, (8.75e-9, 10.0e-9)),
        (3, 2, (41.25e-9, 42.5e-9)),
        (5, 6, (71.25e-9, 72.5e-9)),
    ],
)
def test_hold_window_by_hand(cycle, phase, window):
    assert pipeline.hold_window(cycle, phase, PERIOD) == pytest.approx(window, abs=1e-15)


@pytest.mark.parametrize("cycle, phase", [(2, 0), (0, 1), (3, 2), (5, 6)])
def test_hold_window_lies_on_the_top_of_its_power_clock(cycle, phase):
    points = np.array(swing.trapezoid([1] * (cycle + 3), VDD, PERIOD, phase * QUARTER).split(), dtype=float)
    start, stop = pipeline.hold_window(cycle, phase, PERIOD)
    clock = np.interp(np.linspace(start, stop, 11), points[0::2], points[1::2])
    assert clock == pytest.approx(np.full(11, VDD))


# judging

VECTORS = pipeline.settle(pipeline.sequence("pfal_xor2"))
BITS = [TRUTH_TABLES["pfal_xor2"][vector] for vector in VECTORS]
JUDGED_HOLDS = len(BITS) - pipeline.SETTLING_CYCLES
FIRST, LAST = pipeline.SETTLING_CYCLES, len(BITS) - 1
ONE_CYCLE, ZERO_CYCLE = BITS.index(1, FIRST), BITS.index(0, FIRST)


def stated_levels(cell):
    config = tomllib.loads((ROOT / "signoff" / "herecov.toml").read_text())
    (entry,) = [entry for entry in config["cell"] if entry["name"] == cell]
    return [swing.evaluate(text, VDD, swing.VDC) for text in entry["levels"]["Y"]]


DCDB_HIGHEST_ZERO, DCDB_LOWEST_ONE = stated_levels("dcdb_xor2")

# high and low rail in hold, well inside the limits
GOOD = {"pfal_xor2": (1.20, 0.00), "dcdb_xor2": (1.15, 0.60)}

# Levels at the start of hold, before the latch has resolved. They are out of bounds for either
# family, so that judging the first half of the hold quarter shows as a miss.
START_HIGH, START_LOW = 0.60, 0.75


def rails(bits, phase, good, levels=None, dip=None, stop=None):
    """Rails y and y_b of a stage on this phase that holds bits, one per cycle.

    Each hold ramps in over the evaluate quarter to the start levels, settles by the judged half
    of the hold quarter and ramps out over the recover quarter. levels maps a cycle to its own
    (high, low). dip = (cycle, rail, level) takes that rail to level in the middle of the cycle's
    judged half, while the half's ends keep the cycle's own level.
    """
    levels = levels or {}
    y, y_b = [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle, bit in enumerate(bits):
        start = cycle * PERIOD + (phase + 2) * QUARTER
        high, low = levels.get(cycle, good)
        held = {}
        for rail, at_start, level in (("high", START_HIGH, high), ("low", START_LOW, low)):
            held[rail] = [(start - QUARTER, 0.0), (start, at_start), (start + 0.5 * QUARTER, level)]
            if dip and dip[:2] == (cycle, rail):
                middle, width = start + 0.75 * QUARTER, QUARTER / 20
                held[rail] += [(middle - 2 * width, level), (middle - width, dip[2]),
                               (middle + width, dip[2]), (middle + 2 * width, level)]
            held[rail] += [(start + QUARTER, level), (start + 2 * QUARTER, 0.0)]
        y += held["high"] if bit else held["low"]
        y_b += held["low"] if bit else held["high"]

    stop = stop or (len(bits) + 2) * PERIOD
    time = np.linspace(0, stop, round(stop / PERIOD * STEPS) + 1)
    return {
        "time": time,
        "v(y)": np.interp(time, *np.array(y).T),
        "v(y_b)": np.interp(time, *np.array(y_b).T),
    }


def judged(cell, data, bits=BITS):
    stage = pipeline.Judged("y", 2, cell, cell, None)
    result = pipeline.Result(pipeline.Point(cell, "tt", 1 / PERIOD))
    return pipeline.judge(result, data, [stage], {"y": bits}, PERIOD, VDD)


@pytest.mark.parametrize("cell", list(GOOD))
def test_good_rails_follow(cell):
    result = judged(cell, rails(BITS, 2, GOOD[cell]))
    assert result.follows
    assert result.holds == JUDGED_HOLDS
    assert (result.lowest_high, result.highest_low) == pytest.approx(GOOD[cell])


@pytest.mark.parametrize("worse, better", [(FIRST, LAST), (LAST, FIRST)], ids=["worse hold first", "worse hold last"])
def test_lowest_one_is_the_worst_hold(worse, better):
    levels = {worse: (1.10, 0.0), better: (1.15, 0.0)}
    result = judged("pfal_xor2", rails(BITS, 2, GOOD["pfal_xor2"], levels))
    assert result.misses == []
    assert result.lowest_high == pytest.approx(1.10)
    assert result.highest_low == pytest.approx(0.0)


@pytest.mark.parametrize("worse, better", [(FIRST, LAST), (LAST, FIRST)], ids=["worse hold first", "worse hold last"])
def test_highest_zero_is_the_worst_hold(worse, better):
    levels = {worse: (1.2, 0.15), better: (1.2, 0.08)}
    result = judged("pfal_xor2", rails(BITS, 2, GOOD["pfal_xor2"], levels))
    assert result.misses == []
    assert result.highest_low == pytest.approx(0.15)
    assert result.lowest_high == pytest.approx(1.2)


# The full-swing limits by hand, and those of dcdb_xor2 as signoff/herecov.toml states them
LIMITS = [
    ("pfal_xor2", "high", 0.90 * VDD),
    ("pfal_xor2", "low", 0.10 * VDD + 0.10),
    ("dcdb_xor2", "high", DCDB_LOWEST_ONE),
    ("dcdb_xor2", "low", DCDB_HIGHEST_ZERO),
]


@pytest.mark.parametrize("past", [False, True], ids=["at the limit", "just past"])
@pytest.mark.parametrize("cell, rail, limit", LIMITS, ids=[f"{cell} {rail}" for cell, rail, _ in LIMITS])
@pytest.mark.parametrize("cycle", [ONE_CYCLE, ZERO_CYCLE], ids=["bit 1", "bit 0"])
def test_dip_inside_one_judged_window(cell, rail, limit, past, cycle):
    level = limit + (0.001 if rail == "low" else -0.001) * past
    result = judged(cell, rails(BITS, 2, GOOD[cell], dip=(cycle, rail, level)))
    assert result.holds == JUDGED_HOLDS
    if past:
        assert len(result.misses) == 1
        assert result.misses[0].startswith(f"{cell} cycle {cycle} should hold {BITS[cycle]}:")
    else:
        assert result.misses == []
    figure = result.lowest_high if rail == "high" else result.highest_low
    assert figure == pytest.approx(level, abs=1e-9)


def test_wrong_value_in_hold_is_a_miss():
    result = judged("pfal_xor2", rails(BITS, 2, GOOD["pfal_xor2"], {7: (0.0, 1.2)}))
    assert result.holds == JUDGED_HOLDS
    assert len(result.misses) == 1
    assert result.misses[0].startswith(f"pfal_xor2 cycle 7 should hold {BITS[7]}:")


def test_settling_cycles_are_not_judged():
    wrong = {cycle: (0.0, 1.2) for cycle in range(pipeline.SETTLING_CYCLES)}
    result = judged("pfal_xor2", rails(BITS, 2, GOOD["pfal_xor2"], wrong))
    assert result.follows
    assert result.holds == JUDGED_HOLDS
    assert (result.lowest_high, result.highest_low) == pytest.approx(GOOD["pfal_xor2"])


def test_no_judged_hold_fails():
    bits = BITS[:pipeline.SETTLING_CYCLES]
    with pytest.raises(runs.RunError):
        judged("pfal_xor2", rails(bits, 2, GOOD["pfal_xor2"]), bits)


def test_result_with_an_error_never_follows():
    result = pipeline.Result(pipeline.Point("pfal_xor2", "tt", 100e6), holds=JUDGED_HOLDS, error="transient aborted")
    assert result.misses == []
    assert not result.follows


# thresholds and stated levels

@pytest.mark.parametrize("vdd, limits", [(1.2, (0.22, 1.08)), (1.08, (0.208, 0.972))], ids=["tt", "ss"])
def test_full_swing_thresholds(vdd, limits):
    assert pipeline.thresholds("pfal_xor2", vdd, swing.VDC) == pytest.approx(limits)


def test_dcdb_thresholds_are_the_stated_levels():
    assert pipeline.thresholds("dcdb_xor2", VDD, swing.VDC) == pytest.approx((DCDB_HIGHEST_ZERO, DCDB_LOWEST_ONE))


def thresholds_from(monkeypatch, name):
    stated = pipeline.stated_levels
    monkeypatch.setattr(pipeline, "stated_levels", lambda cell: stated(cell, CASES / name))
    return pipeline.thresholds("dcdb_xor2", VDD, swing.VDC)


def bad_levels(name, message=None):
    return pytest.param(name, message, id=name.removesuffix(".toml"))


@pytest.mark.parametrize(
    "name, message",
    [
        bad_levels("no_levels.toml", "states no levels for dcdb_xor2"),
        bad_levels("no_cell.toml", "states no levels for dcdb_xor2"),
        bad_levels("twice.toml", "states no levels for dcdb_xor2"),
        bad_levels("unequal.toml", "different levels for Y and Y_b"),
        bad_levels("garbled_level.toml", "not a sum of vdd, vdc and numbers"),
        bad_levels("garbled_toml.toml"),
        bad_levels("one_level.toml", "not a highest 0 and a lowest 1"),
        bad_levels("three_levels.toml", "not a highest 0 and a lowest 1"),
        bad_levels("lowercase_pins.toml", "not for Y and Y_b"),
        bad_levels("crossed.toml", "not below its lowest 1"),
    ],
)
def test_bad_levels_entry_fails(monkeypatch, name, message):
    with pytest.raises(ValueError, match=message):
        thresholds_from(monkeypatch, name)


# the Verilog model

@pytest.mark.parametrize("cell", list(TRUTH_TABLES))
def test_model_gives_its_truth_table(tmp_path, cell):
    vectors = pipeline.settle(pipeline.sequence(cell))
    assert pipeline.model_outputs(cell, vectors, tmp_path) == [TRUTH_TABLES[cell][vector] for vector in vectors]


def weakened(folder, cell, term, replacement):
    source = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert source.count(term) == 1, term
    model = folder / f"{cell}.v"
    model.write_text(source.replace(term, replacement))
    return model


@pytest.mark.parametrize("held", ["x1", "00"], ids=["x", "null"])
def test_model_without_a_value_in_hold_fails(tmp_path, held):
    model = weakened(tmp_path, "pfal_xor2", "(A ^ B) ? 2'b10 : 2'b01", f"(A ^ B) ? 2'b10 : 2'b{held}")
    with pytest.raises(runs.RunError, match=f"gives Y, Y_b = {held} for vector \\(0, 0\\)"):
        pipeline.model_outputs("pfal_xor2", list(TRUTH_TABLES["pfal_xor2"]), tmp_path / "run", model)


def test_missing_model_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no Verilog model"):
        pipeline.model_outputs("pfal_xor2", [(0, 1)], tmp_path, tmp_path / "pfal_xor2.v")


@pytest.mark.parametrize("missing", ["iverilog", "vvp"])
def test_missing_icarus_tool_fails(tmp_path, monkeypatch, missing):
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in {"iverilog", "vvp"} - {missing}:
        (tools / tool).symlink_to(shutil.which(tool))
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(runs.RunError, match=f"{missing} is not on the PATH"):
        pipeline.model_outputs("pfal_xor2", [(0, 1)], tmp_path / "run")


# garbled or short data, read and judged, and through simulate

POINT = pipeline.Point("pfal_xor2", "tt", 100e6)
COLUMNS = ["v(y)", "v(y_b)"]

PORTS = {
    "pfal_buf": "A A_b Y Y_b PCK VSS VDC",
    "pfal_xor2": "A A_b B B_b Y Y_b PCK VSS VDC",
    "pfal_maj3": "A A_b B B_b C C_b Y Y_b PCK VSS VDC",
    "dcdb_xor2": "A A_b B B_b Y Y_b PCK VSS VDC",
}


def stand_in_netlists(folder):
    """Empty subcircuits with the ports of the extracted netlists, for decks that ngspice never runs."""
    folder.mkdir(parents=True, exist_ok=True)
    netlists = {}
    for cell, ports in PORTS.items():
        netlists[cell] = folder / f"{cell}.spice"
        netlists[cell].write_text(f"* {cell}\n.subckt {cell} {ports}\n.ends\n")
    return netlists


class Bench:
    """The deck of POINT and the data file that a good run of it would write."""

    def __init__(self, folder):
        self.netlists = stand_in_netlists(folder / "netlists")
        vectors = pipeline.settle(pipeline.sequence(POINT.cell))
        self.deck, self.judged, self.stop, self.period, self.cycles = pipeline.build(POINT, vectors, self.netlists, VDD)
        assert [(stage.output, stage.phase) for stage in self.judged] == [("y", 2)]
        assert self.period == PERIOD
        self.bits = [TRUTH_TABLES[POINT.cell][vector] for vector in vectors]
        data = rails(self.bits, 2, GOOD[POINT.cell], stop=self.stop)
        rows = zip(*(data[name] for name in ["time", *COLUMNS]))
        self.lines = ["time  v(y)  v(y_b)", *("  ".join(f"{value:.15e}" for value in row) for row in rows)]

    def read(self, path):
        return runs.read_wrdata(path, COLUMNS, stop=self.stop, period=self.period, cycles=self.cycles)

    def judge(self, data):
        return pipeline.judge(pipeline.Result(POINT), data, self.judged, {"y": self.bits}, PERIOD, VDD)


def cut_one_step_short(lines):
    return lines[:-1]


def garble_a_number(lines):
    fields = lines[500].split()
    fields[1] = fields[1].replace("e", "x")
    return [*lines[:500], "  ".join(fields), *lines[501:]]


def drop_a_rail(lines):
    return [" ".join(line.split()[:2]) for line in lines]


# Keep one time point in the judged window of cycle 5, and none within half a step of it.
def thin_one_hold(lines):
    start, stop = pipeline.hold_window(5, 2, PERIOD)
    middle, margin = (start + stop) / 2, PERIOD / STEPS / 2
    kept = [lines[0]]
    for line in lines[1:]:
        time = float(line.split()[0])
        if not start - margin <= time <= stop + margin or abs(time - middle) < margin:
            kept.append(line)
    return kept


UNREADABLE = [
    (cut_one_step_short, "short of the stop time"),
    (garble_a_number, "line 501 does not parse"),
    (drop_a_rail, r"no column v\(y_b\)"),
]
BAD_DATA = [*UNREADABLE, (thin_one_hold, "cycle 5: fewer than two time points in hold")]


def test_good_data_follows(tmp_path):
    bench = Bench(tmp_path)
    path = tmp_path / "pipeline.txt"
    path.write_text("\n".join(bench.lines) + "\n")
    result = bench.judge(bench.read(path))
    assert result.follows
    assert result.holds == JUDGED_HOLDS


@pytest.mark.parametrize("corrupt, message", UNREADABLE, ids=[corrupt.__name__ for corrupt, _ in UNREADABLE])
def test_unreadable_data_fails(tmp_path, corrupt, message):
    bench = Bench(tmp_path)
    path = tmp_path / "pipeline.txt"
    path.write_text("\n".join(corrupt(bench.lines)) + "\n")
    with pytest.raises(runs.RunError, match=message):
        bench.read(path)


def test_hold_with_one_time_point_fails(tmp_path):
    bench = Bench(tmp_path)
    path = tmp_path / "pipeline.txt"
    path.write_text("\n".join(thin_one_hold(bench.lines)) + "\n")
    data = bench.read(path)
    start, stop = pipeline.hold_window(5, 2, PERIOD)
    assert np.count_nonzero((data["time"] >= start) & (data["time"] <= stop)) == 1
    with pytest.raises(runs.RunError, match="cycle 5: fewer than two time points in hold"):
        bench.judge(data)


def simulate_on(tmp_path, monkeypatch, corrupt=None):
    """simulate POINT with runs.run replaced by one that checks the deck and writes the good data, corrupted."""
    bench = Bench(tmp_path)
    decks = []

    def run(text, folder):
        runs.check_step_limit(text, folder)
        decks.append(text)
        folder.mkdir(parents=True)
        lines = corrupt(bench.lines) if corrupt else bench.lines
        (folder / "pipeline.txt").write_text("\n".join(lines) + "\n")
        return folder

    monkeypatch.setattr(pipeline, "BUILD", tmp_path / "runs")
    monkeypatch.setattr(runs, "run", run)
    result = pipeline.simulate(POINT, netlists=bench.netlists)
    assert decks == [bench.deck]
    return result


def test_simulate_on_good_data_follows(tmp_path, monkeypatch):
    result = simulate_on(tmp_path, monkeypatch)
    assert result.error is None
    assert result.follows
    assert result.holds == JUDGED_HOLDS


@pytest.mark.parametrize("corrupt, message", BAD_DATA, ids=[corrupt.__name__ for corrupt, _ in BAD_DATA])
def test_simulate_turns_bad_data_into_an_error(tmp_path, monkeypatch, corrupt, message):
    result = simulate_on(tmp_path, monkeypatch, corrupt)
    assert result.error is not None
    assert re.search(message, result.error), result.error
    assert not result.follows


def test_simulate_without_iverilog_is_an_error(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "vvp").symlink_to(shutil.which("vvp"))
    monkeypatch.setenv("PATH", str(tools))
    result = simulate_on(tmp_path, monkeypatch)
    assert "iverilog is not on the PATH" in result.error
    assert not result.follows


def test_simulate_without_netlists_is_an_error(tmp_path):
    result = pipeline.simulate(POINT, netlists={cell: tmp_path / f"{cell}.spice" for cell in pipeline.CELLS})
    assert "no extracted netlist" in result.error
    assert not result.follows


def test_chains_of_different_length_run_in_their_own_folders():
    six = pipeline.Point("pfal_buf", "tt", 100e6, mode="chain", stages=6)
    eight = pipeline.Point("pfal_buf", "tt", 100e6, mode="chain", stages=8)
    assert pipeline.runs_folder(six.name) != pipeline.runs_folder(eight.name)


# the planted wrong model

def xnor_model(folder):
    assert XNOR_MODEL.read_text().startswith("Deliberate test bug")
    original = ROOT / "verilog" / "pfal_xor2.v"
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "pfal_xor2.v"
    shutil.copy(original, copy)
    applied = subprocess.run(["patch", "--fuzz=0", "--batch", "--no-backup-if-mismatch", str(copy), str(XNOR_MODEL)],
                             capture_output=True, text=True)
    assert applied.returncode == 0, f"the planted fault did not apply:\n{applied.stdout}{applied.stderr}"
    assert copy.read_text() != original.read_text()
    return copy


def test_planted_model_is_an_xnor(tmp_path):
    table = TRUTH_TABLES["pfal_xor2"]
    outputs = pipeline.model_outputs("pfal_xor2", list(table), tmp_path / "run", xnor_model(tmp_path / "model"))
    assert outputs == [1 - bit for bit in table.values()]


# real runs on the extracted netlists

def simulated(folder, point, model=None):
    """simulate with its run folders under folder. It fails, never skips, without ngspice, the kit or the netlists."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    missing = [cell for cell in pipeline.CELLS if not (pipeline.EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; make extracted writes them")
    build, pipeline.BUILD = pipeline.BUILD, folder
    try:
        return pipeline.simulate(point, model=model)
    finally:
        pipeline.BUILD = build


@pytest.fixture(scope="module")
def gate_run(tmp_path_factory):
    return simulated(tmp_path_factory.mktemp("gate"), POINT)


def test_gate_follows(gate_run):
    assert gate_run.error is None
    assert gate_run.follows
    assert gate_run.holds == len(pipeline.sequence(POINT.cell))
    assert list(gate_run.levels) == [POINT.cell]


def test_chain_follows(tmp_path):
    point = pipeline.Point("pfal_buf", "tt", 100e6, mode="chain")
    result = simulated(tmp_path, point)
    assert result.error is None
    assert result.follows
    assert result.holds == point.stages * len(pipeline.chain_sequence())


def test_planted_model_misses_every_hold(tmp_path, gate_run):
    result = simulated(tmp_path / "runs", POINT, model=xnor_model(tmp_path / "model"))
    assert result.error is None
    assert result.holds == len(pipeline.sequence(POINT.cell))
    assert len(result.misses) == result.holds
    assert gate_run.follows


# stated levels away from the library's VDC

def test_levels_that_cross_at_another_vdc_are_a_miss_in_every_stage():
    # At ss, vdc + 0.44 reaches vdd - 0.386 a little above VDC 0.25 V.
    highest_zero, lowest_one = pipeline.thresholds("dcdb_xor2", 1.08, 0.3)
    assert highest_zero > lowest_one
    stage = pipeline.Judged("y", 2, "dcdb_xor2", "dcdb_xor2", None)
    result = pipeline.Result(pipeline.Point("dcdb_xor2", "ss", 1 / PERIOD, vdc=0.3))
    pipeline.judge(result, rails(BITS, 2, (1.08, 0.0)), [stage], {"y": BITS}, PERIOD, 1.08)
    assert not result.follows
    assert result.misses == ["dcdb_xor2: the stated levels cross at VDC 0.3 V, a highest 0 of 0.740 V "
                             "against a lowest 1 of 0.694 V"]

    # The levels are still measured in every hold, for the tables.
    assert result.holds == JUDGED_HOLDS
    assert (result.lowest_high, result.highest_low) == pytest.approx((1.08, 0.0))


def test_levels_that_hold_at_another_vdc_are_judged():
    assert pipeline.thresholds("dcdb_xor2", 1.2, 0.1) == pytest.approx((0.54, 0.814))


# signoff's figures

def result_with(cell, levels, misses=0):
    found = pipeline.Result(pipeline.Point(cell, "ss", 100e6), holds=12, levels={cell: levels})
    found.misses = ["miss"] * misses
    return found


@pytest.mark.parametrize("order", [1, -1], ids=["worse first", "worse last"])
def test_signoff_margins_take_the_worst_run(order):
    highest_zero, lowest_one = pipeline.thresholds("dcdb_xor2", 1.08, 0.25)
    results = [result_with("dcdb_xor2", (0.80, 0.70), misses=2), result_with("dcdb_xor2", (1.00, 0.50))][::order]
    figures = pipeline.signoff_figures("dcdb_xor2", results, 1.08, 0.25)
    assert figures["mismatches"] == 2
    assert figures["holds"] == 24
    assert figures["highest_zero_margin"] == pytest.approx(highest_zero - 0.70)
    assert figures["lowest_one_margin"] == pytest.approx(0.80 - lowest_one)


def test_signoff_margins_need_a_judged_hold():
    with pytest.raises(ValueError, match="no hold of dcdb_xor2"):
        pipeline.signoff_figures("dcdb_xor2", [result_with("pfal_buf", (1.08, 0.0))], 1.08, 0.25)


def test_full_swing_cells_give_no_margins():
    assert set(pipeline.signoff_figures("pfal_buf", [result_with("pfal_buf", (1.08, 0.0))], 1.08, 0.25)) == {
        "mismatches", "holds"}


SIGNOFF_ENVIRONMENT = {"SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "1.08", "SIGNOFF_VDC": "0.25",
                       "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": "run"}


@pytest.mark.parametrize("change", [{"SIGNOFF_NETLIST": ""}, {"SIGNOFF_CORNER": "nokit"}, {"SIGNOFF_VDD": "1.2"}],
                         ids=["missing netlist", "unknown corner", "supply of another corner"])
def test_signoff_mode_refuses_an_environment_it_cannot_serve(capsys, change):
    assert pipeline.signoff_bench("pfal_buf", SIGNOFF_ENVIRONMENT | change) == 2
    assert "error" in capsys.readouterr().err


def test_signoff_mode_fails_a_run_that_cannot_be_judged(tmp_path, monkeypatch, capsys):
    build = pipeline.BUILD
    failed = pipeline.Result(pipeline.Point("pfal_buf", "ss", 500e6), error="transient aborted")
    monkeypatch.setattr(pipeline, "simulate", lambda point, netlists: failed)
    try:
        assert pipeline.signoff_bench("pfal_buf", SIGNOFF_ENVIRONMENT | {"SIGNOFF_DIR": str(tmp_path)}) == 1
    finally:
        pipeline.BUILD = build
    assert "transient aborted" in capsys.readouterr().err


# stated points, wire load and judged drivers

@pytest.mark.parametrize("cell", ["pfal_buf", "pfal_xor2", "pfal_maj3"])
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_pfal_cell_is_judged_as_a_gate_and_as_a_chain(cell, corner):
    points = pipeline.stated_points(cell, corner, 0.25)
    assert sorted(point.mode for point in points) == ["chain", "gate"]
    assert all(point.wire == 4e-15 and point.frequency == pipeline.STATED_FREQUENCY[cell] for point in points)


@pytest.mark.parametrize("corner, modes", [("tt", ["chain", "gate", "gate"]), ("ss", ["gate", "gate"])])
def test_a_dcdb_chain_is_judged_at_tt_only(corner, modes):
    points = pipeline.stated_points("dcdb_xor2", corner, 0.25)
    assert sorted(point.mode for point in points) == modes
    assert [point.load for point in points if point.mode == "gate"] == [None, "pfal_buf"]


def _netlists(folder):
    """Stand-in netlists that give each cell its port order, enough to build a deck."""
    found = {}
    for cell, spec in pipeline.CELLS.items():
        pins = [name for pin in spec.inputs for name in (pin, f"{pin}_b")]
        path = folder / f"{cell}.spice"
        path.write_text(f".subckt {cell} {' '.join(pins)} Y Y_b PCK VSS VDC\n.ends\n")
        found[cell] = path
    return found


@pytest.mark.parametrize("wire", [1e-15, 4e-15])
def test_every_stage_output_carries_the_point_s_wire(tmp_path, wire):
    point = pipeline.Point("pfal_xor2", "tt", 100e6, wire=wire)
    vectors = pipeline.settle(pipeline.sequence("pfal_xor2"))
    text, *_ = pipeline.build(point, vectors, _netlists(tmp_path), 1.2)
    loads = [line for line in text.splitlines() if line.startswith("Cwire_")]
    assert len(loads) == 2 * 4 and all(line.split()[-1] == f"{wire:g}" for line in loads)


def test_only_the_energy_wire_names_itself():
    assert pipeline.Point("pfal_buf", "tt", 100e6).name == "pfal_buf_gate_tt_100MHz"
    assert pipeline.Point("pfal_buf", "tt", 100e6, wire=1e-15).name.endswith("_wire1fF")


@pytest.mark.parametrize("cell, judged", [("dcdb_xor2", ["xa", "xb", "y"]), ("pfal_xor2", ["y"])])
def test_a_dcdb_gate_judges_its_drivers_too(tmp_path, cell, judged):
    point = pipeline.Point(cell, "tt", 100e6)
    vectors = pipeline.settle(pipeline.sequence(cell))
    _, stages, *_ = pipeline.build(point, vectors, _netlists(tmp_path), 1.2)
    assert [stage.output for stage in stages] == judged
    assert [stage.input for stage in stages if stage.output != "y"] == list(range(len(judged) - 1))


def test_a_driver_is_expected_to_follow_its_own_input(tmp_path):
    point = pipeline.Point("dcdb_xor2", "tt", 100e6)
    vectors = pipeline.settle(pipeline.sequence("dcdb_xor2"))
    _, stages, *_ = pipeline.build(point, vectors, _netlists(tmp_path), 1.2)
    expected = pipeline.expected_values(point, vectors, stages, tmp_path / "model")
    assert expected["xa"] == [vector[0] for vector in vectors]
    assert expected["xb"] == [vector[1] for vector in vectors]
    assert expected["y"] == [a ^ b for a, b in vectors]


# frequencies on the command line

@pytest.mark.parametrize("text, hertz", [("1", 1e6), ("100", 100e6), ("10000", 1e10)])
def test_a_frequency_is_read_in_megahertz(text, hertz):
    assert runs.megahertz(text) == pytest.approx(hertz)


@pytest.mark.parametrize("text", ["0.99", "10001", "100e6", "fast", ""])
def test_a_frequency_outside_the_span_or_garbled_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError, match="MHz"):
        runs.megahertz(text)


@pytest.mark.parametrize("command", [
    lambda: pipeline.main(["point", "pfal_buf", "--frequency", "100e6"]),
    lambda: energy.main(["grid", "--frequency", "0.5"]),
    lambda: second_opinion.main(["point", "pfal_buf", "--frequency", "100e6"]),
], ids=["pipeline point", "energy grid", "second_opinion point"])
def test_every_command_refuses_a_frequency_outside_the_span(capsys, command):
    with pytest.raises(SystemExit) as ended:
        command()
    assert ended.value.code == 2
    assert "frequencies are given in MHz" in capsys.readouterr().err


def test_a_dcdb_gate_judges_only_itself_when_its_drivers_are_left_out(tmp_path):
    point = pipeline.Point("dcdb_xor2", "tt", 100e6, drivers=False)
    vectors = pipeline.settle(pipeline.sequence("dcdb_xor2"))
    _, stages, *_ = pipeline.build(point, vectors, _netlists(tmp_path), 1.2)
    assert [stage.output for stage in stages] == ["y"]


def test_the_energy_grid_judges_the_cell_under_test_only():
    assert not any(point.drivers for point in energy.grid())
