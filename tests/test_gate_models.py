import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BENCH = Path(__file__).parent / "cases" / "verilog" / "gate_tb.v"
PAIRS = "ABC"

# cell, macro, input count, function of the input vector (bit 0 is A)
GATES = [
    ("pfal_xor2", "XOR2", 2, lambda v: (v & 1) ^ (v >> 1 & 1)),
    ("dcdb_xor2", "DCDB_XOR2", 2, lambda v: (v & 1) ^ (v >> 1 & 1)),
    ("pfal_maj3", "MAJ3", 3, lambda v: int(bin(v).count("1") >= 2)),
]
GATE_PAIRS = [(*gate, pair) for gate in GATES for pair in PAIRS[:gate[2]]]
GATE_PAIR_IDS = [f"{gate[0]}-{gate[4]}" for gate in GATE_PAIRS]


def simulate(folder, cell, macro, inputs, error="none", pair="A", model=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "bench.vvp"
    model = model or ROOT / "verilog" / f"{cell}.v"
    parameters = {"INPUTS": inputs, "ERROR": f'"{error}"', "PAIR": PAIRS.index(pair)}
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-D{macro}", *[f"-Pgate_tb.{name}={value}" for name, value in parameters.items()],
         "-o", str(program), str(BENCH), str(model)],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    samples = {}
    for line in ran.stdout.splitlines():
        if not line.startswith(("hold ", "held ", "wait ")):
            continue
        kind, vector, y, y_b = line.split()
        samples[kind, int(vector)] = y + y_b
    assert len(samples) == 3 << inputs, ran.stdout
    return samples


def weaken(folder, cell, term, replacement):
    source = (ROOT / "verilog" / f"{cell}.v").read_text()
    assert source.count(term) == 1, term
    model = folder / f"{cell}.v"
    model.write_text(source.replace(term, replacement))
    return model


@pytest.mark.parametrize("cell, macro, inputs, function", GATES, ids=[gate[0] for gate in GATES])
def test_every_vector_in_hold_and_null_in_wait(tmp_path, cell, macro, inputs, function):
    samples = simulate(tmp_path, cell, macro, inputs)
    for vector in range(1 << inputs):
        expected = "10" if function(vector) else "01"
        assert samples["hold", vector] == expected, vector
        assert samples["held", vector] == expected, vector
        assert samples["wait", vector] == "00", vector


@pytest.mark.parametrize("error", ["flip", "early", "both", "null"])
@pytest.mark.parametrize("cell, macro, inputs, function, pair", GATE_PAIRS, ids=GATE_PAIR_IDS)
def test_planted_input_error_gives_x(tmp_path, cell, macro, inputs, function, pair, error):
    samples = simulate(tmp_path, cell, macro, inputs, error, pair)
    assert samples["hold", 1] == "xx"
    assert samples["held", 1] == "xx"
    assert samples["held", 2] == ("10" if function(2) else "01")


@pytest.mark.parametrize("cell, macro, inputs, function, pair", GATE_PAIRS, ids=GATE_PAIR_IDS)
def test_null_just_after_the_hold_window_is_kept(tmp_path, cell, macro, inputs, function, pair):
    samples = simulate(tmp_path, cell, macro, inputs, "late", pair)
    assert samples["hold", 1] == ("10" if function(1) else "01")
    assert samples["held", 1] == ("10" if function(1) else "01")


# The setup and hold windows come from the Liberty tables, so the bench plants its changes just
# inside and just outside them.
WINDOW_CELLS = [*GATES, ("pfal_buf", "BUF", 1, lambda v: v & 1)]


@pytest.mark.parametrize("cell, macro, inputs, function", WINDOW_CELLS, ids=[gate[0] for gate in WINDOW_CELLS])
def test_change_inside_the_setup_window_gives_x(tmp_path, cell, macro, inputs, function):
    assert simulate(tmp_path, cell, macro, inputs, "setup")["hold", 1] == "xx"


@pytest.mark.parametrize("cell, macro, inputs, function", WINDOW_CELLS, ids=[gate[0] for gate in WINDOW_CELLS])
def test_change_just_before_the_setup_window_is_taken(tmp_path, cell, macro, inputs, function):
    assert simulate(tmp_path, cell, macro, inputs, "ready")["hold", 1] == ("10" if function(1) else "01")


@pytest.mark.parametrize("cell, macro, inputs, function", WINDOW_CELLS, ids=[gate[0] for gate in WINDOW_CELLS])
@pytest.mark.parametrize("error, kept", [("early", False), ("late", True)])
def test_return_to_null_either_side_of_the_hold_window(tmp_path, cell, macro, inputs, function, error, kept):
    expected = ("10" if function(1) else "01") if kept else "xx"
    assert simulate(tmp_path, cell, macro, inputs, error)["held", 1] == expected


def test_buffer_bench_without_the_setup_rule_misses_the_window(tmp_path):
    model = weaken(tmp_path, "pfal_buf", "$realtime - change < SETUP", "1'b0")
    assert simulate(tmp_path, "pfal_buf", "BUF", 1, "setup", model=model)["hold", 1] == "10"


@pytest.mark.parametrize("error, pair", [("flop", "A"), ("flip", "C")], ids=["unknown-error", "missing-pair"])
def test_bench_stops_on_an_error_it_cannot_plant(tmp_path, error, pair):
    with pytest.raises(AssertionError, match="no error"):
        simulate(tmp_path, "pfal_xor2", "XOR2", 2, error, pair)


@pytest.mark.parametrize("pair, rule", [
    ("A", "{A, A_b} !== 2'b00 && {A, A_b} !== a_seen"),
    ("B", "{B, B_b} !== 2'b00 && {B, B_b} !== b_seen"),
], ids=["A", "B"])
def test_bench_catches_a_model_without_the_fight_rule(tmp_path, pair, rule):
    model = weaken(tmp_path, "pfal_xor2", rule, "1'b0")
    samples = simulate(tmp_path, "pfal_xor2", "XOR2", 2, "flip", pair, model)
    assert samples["held", 1] != "xx"


def test_bench_catches_a_model_without_the_b_validity_check(tmp_path):
    model = weaken(tmp_path, "pfal_xor2", "(b_seen === 2'b10 || b_seen === 2'b01)", "1'b1")
    samples = simulate(tmp_path, "pfal_xor2", "XOR2", 2, "both", "B", model)
    assert samples["held", 1] != "xx"
