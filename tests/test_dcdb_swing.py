import tomllib
from pathlib import Path

import pytest

from herecov.sim import swing

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "doc" / "dcdb_xor2_swing.rst"
NETLIST = ROOT / "build" / "extracted" / "dcdb_xor2.spice"

# A rerun may move a level by a few millivolts with the solver's time steps, so the stated levels
# keep twice that from every level measured.
RERUN_TOLERANCE = 0.005
MARGIN = 2 * RERUN_TOLERANCE


def stated_levels():
    config = tomllib.loads((ROOT / "signoff" / "herecov.toml").read_text())
    (cell,) = [entry for entry in config["cell"] if entry["name"] == "dcdb_xor2"]
    return cell["levels"]


def corner_parameters():
    limits = tomllib.loads((ROOT / "signoff" / "herecov.limits.toml").read_text())
    return {corner["name"]: (corner["vdd"], corner["params"]["vdc"]) for corner in limits["corner"]}


@pytest.fixture(scope="module")
def rerun(tmp_path_factory):
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}; make extracted writes it"
    build, swing.BUILD = swing.BUILD, tmp_path_factory.mktemp("swing")
    yield {corner: swing.simulate("dcdb_xor2", NETLIST, corner) for corner in swing.CORNERS}
    swing.BUILD = build


def test_report_matches_a_fresh_run(rerun):
    reported = swing.read_report(REPORT)
    for corner, measured in rerun.items():
        assert reported[corner].highest_low == pytest.approx(measured.highest_low, abs=RERUN_TOLERANCE)
        assert reported[corner].lowest_high == pytest.approx(measured.lowest_high, abs=RERUN_TOLERANCE)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_every_hold_tells_0_from_1(rerun, corner):
    assert rerun[corner].highest_low < rerun[corner].lowest_high


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_stated_levels_hold_the_fresh_run_with_margin(rerun, corner):
    vdd, vdc = corner_parameters()[corner]
    assert vdc == swing.VDC
    for pin, levels in stated_levels().items():
        assert swing.covers(levels, rerun[corner], vdd, vdc, margin=MARGIN), f"{pin} at {corner}: {rerun[corner]}"


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_stated_levels_hold_the_reported_swing_with_margin(corner):
    vdd, vdc = corner_parameters()[corner]
    reported = swing.read_report(REPORT)[corner]
    for pin, levels in stated_levels().items():
        assert swing.covers(levels, reported, vdd, vdc, margin=MARGIN), f"{pin} at {corner}: {reported}"
