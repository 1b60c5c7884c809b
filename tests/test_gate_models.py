import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
BENCH = Path(__file__).parent / "cases" / "verilog" / "gate_tb.v"

# cell, macro, input count, function of the input vector (bit 0 is A)
GATES = [
    ("pfal_xor2", "XOR2", 2, lambda v: (v & 1) ^ (v >> 1 & 1)),
    ("dcdb_xor2", "DCDB_XOR2", 2, lambda v: (v & 1) ^ (v >> 1 & 1)),
    ("pfal_maj3", "MAJ3", 3, lambda v: int(bin(v).count("1") >= 2)),
]


def simulate(folder, cell, macro, inputs, error="none", model=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    program = folder / "bench.vvp"
    model = model or ROOT / "verilog" / f"{cell}.v"
    compiled = subprocess.run(
        ["iverilog", "-g2012", f"-D{macro}", f"-Pgate_tb.INPUTS={inputs}", f'-Pgate_tb.ERROR="{error}"',
         "-o", str(program), str(BENCH), str(model)],
        capture_output=True, text=True,
    )
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    samples = {}
    for line in ran.stdout.splitlines():
        if not line.startswith(("hold ", "held ", "wait ")):
            continue
        kind, vector, y, y_b = line.split()
        samples[kind, int(vector)] = y + y_b
    assert len(samples) == 3 << inputs, ran.stdout
    return samples


@pytest.mark.parametrize("cell, macro, inputs, function", GATES, ids=[gate[0] for gate in GATES])
def test_every_vector_in_hold_and_null_in_wait(tmp_path, cell, macro, inputs, function):
    samples = simulate(tmp_path, cell, macro, inputs)
    for vector in range(1 << inputs):
        expected = "10" if function(vector) else "01"
        assert samples["hold", vector] == expected, vector
        assert samples["held", vector] == expected, vector
        assert samples["wait", vector] == "00", vector


@pytest.mark.parametrize("error", ["flip", "early", "both"])
@pytest.mark.parametrize("cell, macro, inputs, function", GATES, ids=[gate[0] for gate in GATES])
def test_planted_input_error_gives_x(tmp_path, cell, macro, inputs, function, error):
    samples = simulate(tmp_path, cell, macro, inputs, error)
    assert samples["held", 1] == "xx"
    assert samples["held", 2] == ("10" if function(2) else "01")


@pytest.mark.parametrize("cell, macro, inputs, function", GATES, ids=[gate[0] for gate in GATES])
def test_null_just_after_the_hold_window_is_kept(tmp_path, cell, macro, inputs, function):
    samples = simulate(tmp_path, cell, macro, inputs, "late")
    assert samples["held", 1] == ("10" if function(1) else "01")


def test_bench_catches_a_model_without_the_fight_rule(tmp_path):
    source = (ROOT / "verilog" / "pfal_xor2.v").read_text()
    wrong = source.replace("{A, A_b} !== 2'b00 && {A, A_b} !== a_seen ||", "")
    assert wrong != source
    model = tmp_path / "pfal_xor2.v"
    model.write_text(wrong)
    samples = simulate(tmp_path, "pfal_xor2", "XOR2", 2, "flip", model=model)
    assert samples["held", 1] != "xx"
