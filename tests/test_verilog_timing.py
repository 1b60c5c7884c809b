import re
import subprocess
import sys
from pathlib import Path

import pytest

from herecov.sim import characterise, liberty, verilog_timing

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def buffer(scale, setup_shift=0.0):
    """A pfal_buf Liberty cell whose delays are the row index plus the column, times scale, in ns."""
    slews, loads = (0.15e-9, 1.5e-9), (2e-15, 5e-15)
    table = [[(row + 1 + column) * scale * NS for column in range(2)] for row in range(2)]
    constraint = {}
    for kind, base in (("setup", -0.02), ("hold", 0.03)):
        for edge in ("rise", "fall"):
            constraint[kind, "A", edge] = [[(base + setup_shift * (kind == "setup")) * NS] * 2] * 2
    return liberty.Cell(
        "pfal_buf", 14.112, function="A", inputs=("A",), capacitance={"PCK": 6e-15, "A": 1e-15, "A_b": 1e-15},
        max_capacitance={"Y": 5e-15, "Y_b": 5e-15}, slews=slews, loads=loads, pck_slews=slews, data_slews=slews,
        delay={key: table for key in (("Y", "rise"), ("Y", "fall"), ("Y_b", "rise"), ("Y_b", "fall"))},
        transition={key: table for key in (("Y", "rise"), ("Y", "fall"), ("Y_b", "rise"), ("Y_b", "fall"))},
        constraint=constraint,
    )


def libraries(tt, ss):
    corners = characterise.corners()
    return {name: liberty.parse(liberty.library_text(f"herecov_{name}", corners[name], [cell]))
            for name, cell in (("tt", tt), ("ss", ss))}


# picking a number

@pytest.mark.parametrize("ranges", [[(0.1, 0.3), (0.2, 0.5)], [(0.2, 0.5), (0.1, 0.3)]], ids=["tt lower", "ss lower"])
def test_number_is_the_largest_shared_by_both_corners(ranges):
    assert verilog_timing.shared_largest(ranges) == 0.3


def test_ranges_that_share_nothing_fail():
    with pytest.raises(verilog_timing.TimingError, match="share no value"):
        verilog_timing.shared_largest([(0.1, 0.2), (0.2001, 0.5)])


def test_ranges_that_touch_share_their_end():
    assert verilog_timing.shared_largest([(0.1, 0.2), (0.2, 0.5)]) == 0.2


def test_limits_of_a_written_and_read_library():
    # tt delays run from 0.1 to 0.3 ns, ss from 0.2 to 0.6 ns
    delays, checks = verilog_timing.limits(libraries(buffer(0.1), buffer(0.2)), "pfal_buf")
    assert delays == {"Y": (0.3, 0.3), "Y_b": (0.3, 0.3)}
    assert checks == {"A": (-0.02, 0.03)}


def test_limits_fail_when_the_corners_share_no_setup():
    with pytest.raises(verilog_timing.TimingError, match="share no value"):
        verilog_timing.limits(libraries(buffer(0.1), buffer(0.1, setup_shift=-0.05)), "pfal_buf")


def test_limits_fail_on_a_missing_arc():
    text = liberty.library_text("herecov_tt", characterise.corners()["tt"], [buffer(0.1)])
    text = re.sub(r"      timing \(\) \{\n        related_pin : \"PCK\";\n        timing_type : clear;.*?\n      \}\n", "", text, flags=re.S)
    library = liberty.parse(text)
    with pytest.raises(verilog_timing.TimingError, match="lacks"):
        verilog_timing.limits({"tt": library, "ss": library}, "pfal_buf")


# writing the model

MODEL = ROOT / "verilog" / "pfal_buf.v"


def test_rewrite_sets_the_windows_and_the_specify_block():
    text = verilog_timing.rewrite(MODEL.read_text(), "pfal_buf", {"Y": (0.5, 0.25), "Y_b": (0.5, 0.25)}, {"A": (-0.01, 0.02)})
    assert "  parameter real SETUP = -0.0100;" in text and "  parameter real HOLD = 0.0200;" in text
    assert "    (PCK => Y) = (0.5000, 0.2500);" in text
    assert "    $setuphold(posedge PCK, A, -0.0100, 0.0200, notifier);" in text
    assert text.count("\n  specify\n") == 1 and text.count("\n  endspecify\n") == 1
    assert text.splitlines()[1] == verilog_timing.NOTE
    again = verilog_timing.rewrite(text, "pfal_buf", {"Y": (0.5, 0.25), "Y_b": (0.5, 0.25)}, {"A": (-0.01, 0.02)})
    assert again == text


def test_model_windows_take_the_largest_over_the_pins():
    text = verilog_timing.rewrite(MODEL.read_text(), "pfal_buf", {"Y": (0.5, 0.25)}, {"A": (-0.01, 0.02), "B": (0.03, -0.04)})
    assert "parameter real SETUP = 0.0300;" in text and "parameter real HOLD = 0.0200;" in text


def test_rewrite_refuses_a_model_without_its_hold_parameter():
    text = MODEL.read_text().replace("parameter real HOLD", "parameter real HOLDING")
    with pytest.raises(verilog_timing.TimingError, match="HOLD"):
        verilog_timing.rewrite(text, "pfal_buf", {"Y": (0.5, 0.25)}, {"A": (-0.01, 0.02)})


# The committed models carry the numbers of the committed Liberty files; [[rebuilt]] in signoff
# compares them with the freshly built ones.
def test_committed_models_carry_the_committed_timing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "herecov.sim.verilog_timing", "--lib", str(ROOT / "lib"), "--out", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    for path in sorted((ROOT / "verilog").glob("*.v")):
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


def test_script_fails_without_a_library(tmp_path):
    done = subprocess.run([sys.executable, "-m", "herecov.sim.verilog_timing", "--lib", str(tmp_path), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1 and "no Liberty file" in done.stderr
    assert not (tmp_path / "out").exists()
