import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
MODEL = ROOT / "verilog" / "pfal_buf.v"
BENCH = Path(__file__).parent / "cases" / "verilog" / "pfal_chain_tb.v"
PERIOD = 40
DATA = "110010"
LOST = "x" * len(DATA)

def run(*command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{command[0]} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


class Bench:
    def __init__(self, output, phases, cycles):
        self.phases = [int(phase) for phase in phases]
        self.cycles = cycles
        self.samples = defaultdict(list)
        for line in output.splitlines():
            match = re.fullmatch(r"(hold|wait) (\d+) (\d+) ([01xz]) ([01xz])", line.strip())
            if match:
                kind, time, stage, y, y_b = match.groups()
                self.samples[kind, int(stage)].append((int(time), y + y_b))

    def hold(self, stage):
        """Values held by a stage in cycle order, as 1, 0, x or the raw rail pair."""
        # The stage on phase p holds item i in the middle of its hold quarter, (p + 1) / 4 + 1 / 8
        # of a period after the driver's cycle i starts.
        phase = self.phases[stage - 1]
        samples = self.samples["hold", stage]
        cycles = [(time - PERIOD // 8 - (phase + 1) * PERIOD // 4) / PERIOD for time, _ in samples]
        assert cycles == list(range(self.cycles)), f"stage {stage} sampled at the wrong times"
        return "".join({"10": "1", "01": "0", "xx": "x"}.get(pair, f"({pair})") for _, pair in samples)

    def wait(self, stage):
        return [pair for _, pair in self.samples["wait", stage]]


def simulate(folder, phases="1234", rise=DATA, hold=None, model=MODEL):
    hold = hold or "n" * len(rise)
    program = folder / "bench.vvp"
    parameters = {"PERIOD": PERIOD, "PHASES": f'"{phases}"', "RISE": f'"{rise}"', "HOLD": f'"{hold}"'}
    overrides = [f"-Ppfal_chain_tb.{name}={value}" for name, value in parameters.items()]
    run("iverilog", "-g2012", "-o", program, *overrides, BENCH, model)
    return Bench(run("vvp", "-n", program), phases, len(rise))


# four-phase chain

@pytest.mark.parametrize("stage", [1, 2, 3, 4])
def test_chain_delays_data_by_one_quarter_per_stage(tmp_path, stage):
    assert simulate(tmp_path).hold(stage) == DATA


# phase errors

@pytest.mark.parametrize("phases", ["13", "14"])
def test_gate_fed_from_two_or_three_phases_back_is_lost(tmp_path, phases):
    assert simulate(tmp_path, phases).hold(2) == LOST


@pytest.mark.parametrize("phases", ["123", "1234"])
def test_delay_buffers_restore_the_phase(tmp_path, phases):
    assert simulate(tmp_path, phases).hold(len(phases)) == DATA


# input errors on one gate

@pytest.mark.parametrize(
    "hold, expected",
    [("n0", "0x"), ("nn", "01")],
    ids=["flipped", "returned to null"],
)
def test_input_flipped_while_pck_is_high(tmp_path, hold, expected):
    assert simulate(tmp_path, "1", rise="01", hold=hold).hold(1) == expected


@pytest.mark.parametrize(
    "rise, expected",
    [("0b", "0x"), ("01", "01")],
    ids=["both rails high", "valid pair"],
)
def test_both_rails_high_at_the_rise(tmp_path, rise, expected):
    assert simulate(tmp_path, "1", rise=rise).hold(1) == expected


def test_outputs_are_null_while_pck_is_low(tmp_path):
    bench = simulate(tmp_path, "1")
    assert bench.hold(1) == DATA
    assert len(bench.wait(1)) == len(DATA)
    assert set(bench.wait(1)) == {"00"}


# the benches against a wrong model

@pytest.mark.parametrize(
    "pattern",
    [r"\$realtime - rise < HOLD \|\|", r"always @\(negedge PCK\)[^;]*;"],
    ids=["no hold window", "no recovery on the fall"],
)
def test_phase_error_bench_catches_a_wrong_model(tmp_path, pattern):
    source, count = re.subn(pattern, "", MODEL.read_text())
    assert count == 1
    wrong = tmp_path / "pfal_buf.v"
    wrong.write_text(source)
    assert simulate(tmp_path, "13", model=wrong).hold(2) == DATA


# a cell with no logic

def ports_of(folder, path, *defines):
    program = folder / "ports.vvp"
    run("iverilog", *defines, "-s", path.stem, "-o", program, path)
    scope = re.search(rf'\.scope module, "{path.stem}" "{path.stem}".*?(?=\.scope|\Z)', program.read_text(), re.S)
    assert scope, f"no module {path.stem} in {path.name}"
    return re.findall(r'\.port_info \d+ /(\w+) (\d+) "(\w+)"', scope[0])


@pytest.mark.parametrize("defines, ports", [
    ((), []),
    (("-DUSE_POWER_PINS",), [("INOUT", "1", "PCK"), ("INOUT", "1", "VSS"), ("INOUT", "1", "VDC")]),
], ids=["plain", "power pins"])
def test_filler_has_power_pins_only_under_the_define(tmp_path, defines, ports):
    assert ports_of(tmp_path, ROOT / "verilog" / "pfal_fill.v", *defines) == ports
