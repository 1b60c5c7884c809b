import subprocess
import sys

import pytest

from herecov.cells import build, dcdb, pfal, stack
from herecov.cells import template as t


def run_build(tmp_path, *cells):
    return subprocess.run(
        [sys.executable, "-m", "herecov.cells.build", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), *cells],
        capture_output=True, text=True,
    )


@pytest.mark.parametrize("request_text, message", [
    ("pfal_buf:tree_width=0.502", "off the 5 nm grid"),
    ("pfal_buf:nmos_width=0.295", "below the least contacted width"),
    ("pfal_buf:pmos_width=1.005", "does not fit"),
    ("pfal_buf:tree_width=abc", "not a number"),
    ("pfal_buf:gate_length=0.2", "unknown parameter"),
    ("pfal_xor2:tree_width=1.052", "off the 5 nm grid"),
    ("pfal_xor2:pmos_width=0.295", "below the least contacted width"),
    ("pfal_xor2:tree_width=1.1", "does not fit"),
    ("pfal_xor2:nmos_width=0.865", "does not fit"),
    ("pfal_xor2:pmos_width=0.915", "does not fit"),
    ("pfal_xor2:gate_length=0.2", "unknown parameter"),
    ("pfal_maj3:tree_width=1.147", "off the 5 nm grid"),
    ("pfal_maj3:nmos_width=0.295", "below the least contacted width"),
    ("pfal_maj3:tree_width=1.155", "does not fit"),
    ("pfal_maj3:nmos_width=0.865", "does not fit"),
    ("pfal_maj3:pmos_width=1.005", "does not fit"),
    ("pfal_maj3:gate_length=0.2", "unknown parameter"),
    ("dcdb_xor2:foot_width=0.305", "does not fit"),
    ("dcdb_xor2:nmos_width=0.625", "does not fit"),
    ("dcdb_xor2:foot_width=0.295", "below the least contacted width"),
    ("pfal_tap:tree_width=0.5", "unknown parameter"),
    ("nokit_inv", "unknown cell"),
])
def test_bad_request_writes_nothing(tmp_path, request_text, message):
    result = run_build(tmp_path, "pfal_tap", request_text)
    assert result.returncode == 2
    assert message in result.stderr
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


def test_limits_are_accepted_exactly():
    pfal.pfal_buf(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_buf(tree_width=0.86, nmos_width=0.86, pmos_width=1.0)
    pfal.pfal_xor2(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_xor2(tree_width=1.095, nmos_width=0.86, pmos_width=0.91)
    pfal.pfal_maj3(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH)
    pfal.pfal_maj3(tree_width=1.15, nmos_width=0.86, pmos_width=1.0)
    dcdb.dcdb_xor2(tree_width=1.095, nmos_width=0.62, pmos_width=0.91, foot_width=0.62)
    dcdb.dcdb_xor2(tree_width=t.MIN_WIDTH, nmos_width=t.MIN_WIDTH, pmos_width=t.MIN_WIDTH, foot_width=t.MIN_WIDTH)


def test_build_writes_every_view(tmp_path):
    result = run_build(tmp_path, "pfal_tap", "pfal_buf:tree_width=0.6")
    assert result.returncode == 0, result.stderr
    for name in ("pfal_tap", "pfal_buf"):
        assert (tmp_path / "gds" / f"{name}.gds").stat().st_size > 0
        assert (tmp_path / "lef" / f"{name}.lef").read_text().startswith("# Written by herecov/cells/build.py")
    assert (tmp_path / "lef" / "herecov_site.lef").exists()


def test_every_row_cell_is_on_the_template():
    for generator in stack.ROW_CELLS.values():
        cell = generator()
        assert abs(cell.width / t.SITE_WIDTH - cell.sites) < 1e-9
        rails = {(box.layer, box.net, box.y0, box.y1) for box in cell.boxes if box.x0 == 0 and box.x1 == round(cell.width * 1000)}
        assert ("Metal1", "VSS", 90, 330) in rails
        assert ("Metal1", "PCK", 3870, 4110) in rails
        assert ("Metal2", "VDC", 520, 720) in rails
        inside = [box for box in cell.boxes if box.layer != "NWell"]
        assert all(0 <= box.x0 and box.x1 <= cell.width * 1000 + 1e-6 for box in inside)
        assert all(0 <= box.y0 and box.y1 <= t.HEIGHT * 1000 + 1e-6 for box in inside)


@pytest.mark.parametrize("generator, signals", [
    (pfal.pfal_buf, {"A", "A_b", "Y", "Y_b"}),
    (pfal.pfal_xor2, {"A", "A_b", "B", "B_b", "Y", "Y_b"}),
    (pfal.pfal_maj3, {"A", "A_b", "B", "B_b", "C", "C_b", "Y", "Y_b"}),
])
def test_pins_are_reachable_by_a_via(generator, signals):
    cell = generator()
    pads = [box for box in cell.boxes if box.layer == "Metal1.pin" and box.net in signals]
    assert {box.net for box in pads} == signals
    via = round((t.RULES["V1.a"] + 2 * t.RULES["V1.c"]) * 1000)
    assert all(min(box.width, box.height) >= via for box in pads)


def test_stack_holds_every_row_cell_on_two_phases():
    assert set(stack.ROW_CELLS) == set(build.GENERATORS) - {"herecov_stack"}
    slice_ = stack.herecov_stack()
    rows = {placed.y for placed in slice_.placed}
    assert rows == {0, round(2 * 2100)}
    for y in rows:
        assert {placed.cell.name for placed in slice_.placed if placed.y == y} == set(stack.ROW_CELLS)
    assert {"PCK1", "PCK2"} <= set(slice_.pins) and "PCK" not in slice_.pins

