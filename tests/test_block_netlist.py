import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from block import netlist

ROOT = Path(__file__).parents[1]
BENCH = Path(__file__).parent / "cases" / "block" / "block_tb.v"
ROUTED = ROOT / "build" / "block" / "6_final.v"
WRONG_PHASE = Path(__file__).parent / "faults" / "block_wrong_phase.patch"
PERIOD = 40

# Runs of equal bits, every change after a run of the opposite value, and every three-bit run.
DATA = "11001110001011010011"

# Enough cycles for the last bit to reach the end of the chain, eight quarters after D.
CYCLES = len(DATA) + 3


class Unknown(Exception):
    """A bit from before or after the pattern, which reaches the output as x."""


def majority(a, b, c):
    return int(a + b + c >= 2)


# output port, quarters after D, and its value from bit(k), the bit that D held k cycles earlier.
# maj_1 takes D through maj_0, D ^ bit(1) from xor_2 and bit(1) from maj_1_c_5, which makes it an OR.
OUTPUTS = {
    "CHAIN": (8, lambda bit: bit(0)),
    "XOR": (1, lambda bit: bit(0) ^ bit(1)),
    "MAJ": (2, lambda bit: majority(bit(0), bit(0) ^ bit(1), bit(1))),
    "DCDB1": (2, lambda bit: bit(0) ^ bit(1)),
    "DCDB2": (3, lambda bit: (bit(0) ^ bit(1)) ^ bit(0)),
}


def expected(port, cycle):
    """The rail pair that an output holds for the bit D held in this cycle."""

    def bit(back):
        if not 0 <= cycle - back < len(DATA):
            raise Unknown
        return int(DATA[cycle - back])

    try:
        return "10" if OUTPUTS[port][1](bit) else "01"
    except Unknown:
        return "xx"


def run(*command):
    if shutil.which(str(command[0])) is None:
        pytest.fail(f"{command[0]} is not on PATH")
    return subprocess.run([str(part) for part in command], capture_output=True, text=True)


def simulate(folder, verilog):
    """Every output pair at the middle of every quarter, by quarter number from P/8."""
    program = folder / "block.vvp"
    parameters = {"PERIOD": PERIOD, "CYCLES": CYCLES, "DATA": f'"{DATA}"'}
    compiled = run("iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", program,
                   *[f"-Pblock_tb.{name}={value}" for name, value in parameters.items()],
                   BENCH, verilog, *sorted((ROOT / "verilog").glob("*.v")))
    assert compiled.returncode == 0, f"iverilog failed:\n{compiled.stdout}{compiled.stderr}"
    ran = run("vvp", "-n", program)
    assert ran.returncode == 0, f"vvp failed:\n{ran.stdout}{ran.stderr}"

    samples = {}
    for line in ran.stdout.splitlines():
        if not line.startswith("sample "):
            continue
        fields = line.split()
        quarter, rest = divmod(int(fields[1]) - PERIOD // 8, PERIOD // 4)
        assert rest == 0, f"sample off the middle of a quarter: {line}"
        pairs = dict(zip(fields[2::2], fields[3::2]))
        assert sorted(pairs) == sorted(OUTPUTS) and len(fields) == 2 + 2 * len(OUTPUTS), f"garbled sample: {line}"
        samples[quarter] = pairs
    assert sorted(samples) == list(range(1, 4 * CYCLES)), "the bench did not sample every quarter"
    return samples


def mismatches(samples):
    """Each hold and wait sample that differs from the pattern, one line each."""
    found = []
    for port, (latency, _) in OUTPUTS.items():
        phase = (latency - 1) % 4 + 1
        held = []
        for quarter, pairs in sorted(samples.items()):
            # hold of the bit that D held latency quarters earlier, once PCK of its phase has risen
            if (quarter - latency - 1) % 4 == 0 and quarter > phase:
                cycle = (quarter - latency - 1) // 4
                held.append(cycle)
                if pairs[port] != expected(port, cycle):
                    found.append(f"{port}, bit {cycle}: holds {pairs[port]}, expected {expected(port, cycle)}")

            # wait, once PCK of its phase has fallen
            if (quarter - latency - 3) % 4 == 0 and quarter > phase + 2 and pairs[port] != "00":
                found.append(f"{port}: {pairs[port]} in the wait quarter at {quarter}")
        missing = set(range(len(DATA))) - set(held)
        if missing:
            found.append(f"{port}: bits {sorted(missing)} never held")
    return found


def generated(folder):
    out = folder / "herecov_block.v"
    made = subprocess.run([sys.executable, "-m", "block.netlist", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return out


def routed():
    if not ROUTED.is_file():
        pytest.fail(f"no routed netlist {ROUTED.relative_to(ROOT)}; run make block")
    return ROUTED


# the generated netlist

def test_first_line_names_the_generator(tmp_path):
    assert generated(tmp_path).read_text().splitlines()[0].startswith("// Written by block/netlist.py")


def test_generated_netlist_keeps_the_rules():
    assert netlist.check(*netlist.read(netlist.verilog())) == []


def test_every_instance_has_its_phase_and_supplies(tmp_path):
    _, instances = netlist.read(generated(tmp_path).read_text())
    phases = {name: pins["PCK"] for name, (_, pins) in instances.items()}
    assert [phases[f"chain_{k}"] for k in range(1, 9)] == ["PCK1", "PCK2", "PCK3", "PCK4"] * 2
    assert all(pins["VSS"] == "VSS" and pins["VDC"] == "VDC" for _, pins in instances.values())
    assert {cell for cell, _ in instances.values()} == set(netlist.INPUTS)


def test_generated_netlist_follows_the_pattern(tmp_path):
    assert mismatches(simulate(tmp_path, generated(tmp_path))) == []


# the bench against wrong netlists

WRONG = [
    ("chain_5 on PCK2", ".PCK(PCK1), .VSS(VSS), .VDC(VDC), .Y(chain_5_Y)", ".PCK(PCK2), .VSS(VSS), .VDC(VDC), .Y(chain_5_Y)"),
    ("DCDB2 inverted", ".Y(DCDB2), .Y_b(DCDB2_b)", ".Y(DCDB2_b), .Y_b(DCDB2)"),
    ("maj_1 C from chain_1", ".C(maj_1_c_5_Y), .C_b(maj_1_c_5_Y_b)", ".C(chain_1_Y), .C_b(chain_1_Y_b)"),
    ("dcdb_3 A from chain_5", ".A(dcdb_3_a_1_Y), .A_b(dcdb_3_a_1_Y_b)", ".A(chain_5_Y), .A_b(chain_5_Y_b)"),
]


@pytest.mark.parametrize("old, new", [case[1:] for case in WRONG], ids=[case[0] for case in WRONG])
def test_bench_catches_a_wrong_netlist(tmp_path, old, new):
    text = netlist.verilog()
    assert text.count(old) == 1, old
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text.replace(old, new))
    assert mismatches(simulate(tmp_path, wrong))


def test_bench_stops_on_a_missing_output(tmp_path):
    wrong = tmp_path / "wrong.v"
    wrong.write_text(re.sub(r"\bXOR_b, ", "", netlist.verilog(), count=2))
    with pytest.raises(AssertionError, match="iverilog failed"):
        simulate(tmp_path, wrong)


def test_reader_names_a_bit_never_held():
    perfect = {}
    for quarter in range(1, 4 * CYCLES):
        perfect[quarter] = {port: expected(port, (quarter - latency - 1) // 4)
                            if (quarter - latency - 1) % 4 == 0 else "00"
                            for port, (latency, _) in OUTPUTS.items()}
    assert mismatches(perfect) == []
    cut = {quarter: pairs for quarter, pairs in perfect.items() if quarter < 4 * len(DATA)}
    assert mismatches(cut) == ["CHAIN: bits [18, 19] never held", "DCDB2: bits [19] never held"]


# power pins of the models

MODELS = sorted((ROOT / "verilog").glob("*.v"))


def model_ports(folder, model, *defines):
    """Port names of a model after the preprocessor, in header order."""
    expanded = folder / model.name
    done = run("iverilog", "-E", *[f"-D{name}" for name in defines], "-o", expanded, model)
    assert done.returncode == 0, done.stderr
    header = re.search(rf"\bmodule\s+{model.stem}\s*\((.*?)\)\s*;", expanded.read_text(), flags=re.S)
    assert header, f"no module {model.stem} in {model.name}"
    return re.findall(r"\w+", header[1])


def lef_pins(cell):
    return re.findall(r"^\s*PIN\s+(\S+)", (ROOT / "lef" / f"{cell}.lef").read_text(), flags=re.M)


@pytest.mark.parametrize("model", MODELS, ids=[model.stem for model in MODELS])
def test_models_take_their_power_pins_only_with_the_define(tmp_path, model):
    pins = lef_pins(model.stem)
    assert sorted(model_ports(tmp_path, model, "USE_POWER_PINS")) == sorted(pins)
    logic = [pin for pin in pins if pin not in ("PCK", "VSS", "VDC")]
    assert sorted(model_ports(tmp_path, model)) == sorted(logic + ["PCK"] * bool(logic))


# the rules of the netlist

def replaced(old, new):
    text = netlist.verilog()
    assert text.count(old) == 1, old
    return netlist.check(*netlist.read(text.replace(old, new)))


RULES = [
    ("gate two phases after its input", ".C_b(maj_1_c_5_Y_b), .PCK(PCK2)", ".C_b(maj_1_c_5_Y_b), .PCK(PCK3)",
     "not from PCK"),
    ("rails from two drivers", ".A(chain_1_Y), .A_b(chain_1_Y_b), .PCK", ".A(chain_1_Y), .A_b(chain_5_Y_b), .PCK",
     "not the two rails of one driver"),
    ("DCDB output into pfal_xor2", "pfal_xor2 xor_1 (.A(xor_1_a_4_Y), .A_b(xor_1_a_4_Y_b)",
     "pfal_xor2 xor_1 (.A(dcdb_2_Y), .A_b(dcdb_2_Y_b)", "drives pfal_xor2 xor_1"),
    ("VSS on another net", ".C_b(maj_1_c_5_Y_b), .PCK(PCK2), .VSS(VSS)", ".C_b(maj_1_c_5_Y_b), .PCK(PCK2), .VSS(VDC)",
     "VSS is on VDC"),
    ("PCK on no phase", ".PCK(PCK4), .VSS(VSS), .VDC(VDC), .Y(chain_4_Y)", ".PCK(PCK5), .VSS(VSS), .VDC(VDC), .Y(chain_4_Y)",
     "PCK is on PCK5"),
    ("unknown cell", "pfal_buf restore_2", "nokit_buf restore_2", "unknown cell nokit_buf"),
    ("output into two inputs", "pfal_xor2 xor_1 (.A(xor_1_a_4_Y), .A_b(xor_1_a_4_Y_b)",
     "pfal_xor2 xor_1 (.A(chain_4_Y), .A_b(chain_4_Y_b)", "chain_4_Y drives 2 loads"),
]


@pytest.mark.parametrize("old, new, message", [case[1:] for case in RULES], ids=[case[0] for case in RULES])
def test_check_names_a_broken_rule(old, new, message):
    assert any(message in line for line in replaced(old, new))


def test_check_names_an_unused_output():
    stages = netlist.STAGES + [("spare_1", "pfal_buf", 1, [netlist.DATA])]
    problems = netlist.check(*netlist.read(netlist.verilog(stages)))
    assert problems == ["spare_1: spare_1_Y drives nothing", "spare_1: spare_1_Y_b drives nothing"]


def test_check_names_an_output_that_drives_two_inputs():
    stages = [stage if stage[0] != "xor_1" else ("xor_1", "pfal_xor2", 1, ["chain_4", netlist.DATA])
              for stage in netlist.STAGES if not stage[0].startswith("xor_1_a_")]
    problems = netlist.check(*netlist.read(netlist.verilog(stages)))
    assert problems == [
        "chain_4: chain_4_Y drives 2 loads, pfal_buf chain_5, pfal_xor2 xor_1, where one is proven",
        "chain_4: chain_4_Y_b drives 2 loads, pfal_buf chain_5, pfal_xor2 xor_1, where one is proven",
    ]


def test_check_names_an_output_that_drives_an_input_and_a_port():
    stages = [stage if stage[0] != "maj_1" else ("maj_1", "pfal_maj3", 2, ["maj_0", "xor_2", "xor_1"])
              for stage in netlist.STAGES if not stage[0].startswith("maj_1_c_")]
    problems = netlist.check(*netlist.read(netlist.verilog(stages)))
    assert problems == [
        "xor_1: XOR drives 2 loads, pfal_maj3 maj_1, port XOR, where one is proven",
        "xor_1: XOR_b drives 2 loads, pfal_maj3 maj_1, port XOR_b, where one is proven",
    ]


def test_check_names_a_dcdb_output_that_leaves_the_block():
    stages = [stage for stage in netlist.STAGES if stage[0] != "restore_1"]
    outputs = netlist.OUTPUTS | {"DCDB1": "dcdb_1"}
    problems = netlist.check(*netlist.read(netlist.verilog(stages, outputs)))
    assert problems == ["dcdb_1: DCDB output DCDB1 leaves the block", "dcdb_1: DCDB output DCDB1_b leaves the block"]


@pytest.mark.parametrize("xor_1", [
    ("xor_1", "pfal_xor2", 2, ["xor_1_a_4", netlist.DATA]),
    ("xor_1", "pfal_xor2", 1, ["chain_4", netlist.DATA]),
], ids=["wrong phase", "output into two inputs"])
def test_generator_refuses_a_table_that_breaks_a_rule(tmp_path, monkeypatch, xor_1):
    stages = [stage if stage[0] != "xor_1" else xor_1 for stage in netlist.STAGES]
    monkeypatch.setattr(netlist, "STAGES", stages)
    out = tmp_path / "herecov_block.v"
    assert netlist.main([str(out)]) == 1
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    ("", "no single module"),
    ("module herecov_block (D);\n input D;\n", "no single module"),
    ("module other (D);\n input D;\nendmodule\n", "module other"),
    ("module herecov_block (D);\n input D;\n assign D = 1'b0;\nendmodule\n", "unreadable statement"),
    ("module herecov_block (D);\n input [1:0] D;\nendmodule\n", "bus declarations"),
    ("module herecov_block (D, Q);\n input D;\nendmodule\n", "different ports"),
    ("module herecov_block (D);\n input D;\n pfal_buf a (.A(D) .A_b(D));\nendmodule\n", "unreadable connection"),
], ids=["empty", "no endmodule", "other module", "assign", "bus", "undeclared port", "garbled connection"])
def test_reader_refuses_a_garbled_netlist(text, message):
    with pytest.raises(ValueError, match=message):
        netlist.read(text)


# the routed netlist

def test_routed_netlist_keeps_the_rules():
    assert netlist.check(*netlist.read(routed().read_text())) == []


def test_routed_netlist_follows_the_pattern(tmp_path):
    assert mismatches(simulate(tmp_path, routed())) == []


def test_wrong_phase_in_the_routed_netlist_is_caught(tmp_path):
    copy = tmp_path / "6_final.v"
    shutil.copy(routed(), copy)
    applied = run("patch", "--fuzz=0", "--batch", "--no-backup-if-mismatch", copy, WRONG_PHASE)
    assert applied.returncode == 0, f"the planted fault did not apply:\n{applied.stdout}{applied.stderr}"
    assert copy.read_text() != routed().read_text()
    assert mismatches(simulate(tmp_path, copy))
