import re
from pathlib import Path

import pytest

from herecov.sim import operating_range as sweep
from herecov.sim import pipeline

ROOT = Path(__file__).resolve().parents[1]
SERIES = sweep.Series("pfal_xor2", "gate", None, "tt", 0.25)


def result(frequency, outcome):
    """A Result that follows, loses data or failed to run."""
    found = pipeline.Result(SERIES.point(frequency), holds=12)
    if outcome == "miss":
        found.misses = ["pfal_xor2 cycle 4 should hold 0: high rail down to 0.500 V, low rail up to 0.900 V"]
    elif outcome == "error":
        found.error = "transient aborted"
    return found


def ordered(results, order):
    return results if order == "rising" else results[::-1]


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_highest_is_below_the_first_miss(order):
    results = [result(100e6, "pass"), result(200e6, "pass"), result(500e6, "miss"), result(1e9, "pass")]
    assert sweep.highest(ordered(results, order)) == (200e6, None)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_failed_run_below_the_first_miss_leaves_it_unknown(order):
    results = [result(100e6, "pass"), result(200e6, "error"), result(500e6, "miss")]
    assert sweep.highest(ordered(results, order)) == (100e6, 200e6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_failed_run_above_the_first_miss_does_not_matter(order):
    results = [result(100e6, "pass"), result(200e6, "miss"), result(500e6, "error")]
    assert sweep.highest(ordered(results, order)) == (100e6, None)


def test_a_miss_at_the_lowest_frequency_gives_none():
    assert sweep.highest([result(100e6, "miss"), result(200e6, "pass")]) == (None, None)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_finer_steps_lie_between_the_last_pass_and_the_first_miss(order):
    results = [result(100e6, "pass"), result(200e6, "pass"), result(500e6, "miss"), result(1e9, "miss")]
    assert sweep.finer(ordered(results, order)) == pytest.approx([275e6, 350e6, 425e6])


@pytest.mark.parametrize("outcomes", [("pass", "pass"), ("miss", "miss"), ("pass", "error"), ("error", "miss")])
def test_no_finer_steps_without_a_pass_then_a_miss(outcomes):
    assert sweep.finer([result(100e6, outcomes[0]), result(200e6, outcomes[1])]) == []


def test_report_names_every_point_and_the_highest():
    by_series = {SERIES: [result(100e6, "pass"), result(200e6, "miss"), result(500e6, "error")]}
    text = sweep.report(by_series, "half step")
    assert text.startswith(sweep.HEADER)
    assert re.search(r"^pfal_xor2 gate\s+tt\s+100\s*$", text, re.M)
    assert re.search(r"^pfal_xor2 gate\s+tt\s+200\s+loses data, 1 of 12", text, re.M)
    assert re.search(r"^pfal_xor2 gate\s+tt\s+500\s+run failed", text, re.M)


def test_pending_rows_name_each_series_that_loses_data():
    miss = result(200e6, "miss")
    rows = sweep.pending_rows({SERIES: [result(100e6, "pass"), miss]})
    assert len(rows) == 1
    assert rows[0].startswith("herecov-brief:range:pfal_xor2_gate_tt ")
    assert "loses data at 200 MHz" in rows[0] and miss.misses[0] in rows[0]


# the committed document

TABLE = ROOT / "doc" / "operating_range_table.rst"


def documented_points():
    rows = set()
    for line in TABLE.read_text().splitlines():
        match = re.match(r"^(\w+ (?:gate|chain)(?: into \w+)?)\s+(tt|ss)\s+(?:([\d.]+)\s+)?(\d+)\s+(follows|loses data|run failed)", line)
        if match:
            label, corner, vdc, frequency, _ = match.groups()
            rows.add((label, corner, float(vdc) if vdc else None, float(frequency) * 1e6))
    return rows


@pytest.mark.parametrize("series", sweep.every_series(), ids=lambda series: f"{series.label}-{series.corner}-{series.vdc}")
def test_document_holds_every_point_of_the_sweep(series):
    vdc = series.vdc if pipeline.CELLS[series.cell].dcdb else None
    for frequency in sweep.FREQUENCIES:
        assert (series.label, series.corner, vdc, frequency) in documented_points(), frequency


def test_document_has_no_failed_run():
    assert "run failed" not in TABLE.read_text()


def test_every_documented_miss_stands_in_pending():
    pending = (ROOT / "signoff" / "pending").read_text()
    for label, corner, vdc, frequency in documented_points():
        line = next(line for line in TABLE.read_text().splitlines()
                    if line.startswith(label + " ") and f" {frequency / 1e6:g} " in line and f" {corner} " in line
                    and (vdc is None or f" {vdc:g} " in line))
        if "loses data" not in line:
            continue
        cell, mode = label.split()[:2]
        key = f"herecov-brief:range:{cell}_{mode}" + ("_into_pfal_buf" if "into" in label else "") + f"_{corner}"
        key += f"_vdc{vdc:g}" if vdc is not None else ""
        row = next((row for row in pending.splitlines() if row.startswith(key + " ")), None)
        assert row is not None, key
        assert f"{frequency / 1e6:g}" in row.split("MHz")[0], (key, frequency)
