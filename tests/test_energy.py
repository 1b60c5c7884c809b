import json
import math
from pathlib import Path

import numpy as np
import pytest

from herecov.sim import energy, pipeline, recompute, runs, swing

CASES = Path(__file__).parent / "cases" / "energy"
PERIOD = 10e-9


# reading the integrals

def test_integrals_read_from_the_log():
    figures = energy.read_measures(CASES / "good.out", [2, 3])
    assert [cycle["cycle"] for cycle in figures] == [2, 3]
    assert figures[0]["delivered"] == pytest.approx(4.81337e-15, rel=1e-6, abs=0)
    assert figures[1]["vdc"] == pytest.approx(-4.355625e-19, rel=1e-6, abs=0)


def test_recovered_energy_is_the_negative_part_given_positive():
    figures = energy.read_measures(CASES / "good.out", [2, 3])
    assert figures[0]["recovered"] == pytest.approx(4.433036e-15, rel=1e-6, abs=0)
    assert figures[0]["net"] == pytest.approx(figures[0]["delivered"] - figures[0]["recovered"], rel=1e-3, abs=0)


@pytest.mark.parametrize("name, reason", [
    ("missing_cycle.out", "cycle 3 has no e_vdc"),
    ("garbled.out", "does not parse"),
    ("twice.out", "printed twice"),
    ("extra_cycle.out", "not asked for"),
])
def test_a_bad_log_fails(name, reason):
    with pytest.raises(runs.RunError, match=reason):
        energy.read_measures(CASES / name, [2, 3])


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no log"):
        energy.read_measures(tmp_path / "run.log", [2, 3])


def test_a_cycle_asked_for_but_not_run_fails():
    with pytest.raises(runs.RunError, match="cycle 4 has no"):
        energy.read_measures(CASES / "good.out", [2, 3, 4])


# windows and deck lines

def test_each_window_is_one_whole_cycle_of_the_clock_under_test():
    start, stop = energy.window(3, PERIOD)
    assert start == pytest.approx(3 * PERIOD + PERIOD / 2, rel=1e-12, abs=0)
    assert stop - start == pytest.approx(PERIOD, rel=1e-12, abs=0)

    # PCK2 is at 0 V at both edges, in its wait quarter.
    points = [float(word) for word in swing.trapezoid([1] * 6, 1.2, PERIOD, energy.DUT_PHASE * PERIOD / 4).split()]
    times, values = points[0::2], points[1::2]
    for edge in (start, stop):
        assert math.isclose(float(_interpolate(times, values, edge)), 0.0, abs_tol=1e-12)
    assert max(_interpolate(times, values, start + PERIOD * step / 100) for step in range(100)) == pytest.approx(1.2)


def _interpolate(times, values, time):
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0) if t1 > t0 else v1
    raise ValueError(time)


def test_pattern_cycles_follow_the_settling_cycles():
    for cell, inputs in (("pfal_buf", 1), ("pfal_xor2", 2), ("pfal_maj3", 3), ("dcdb_xor2", 2)):
        cycles = energy.pattern_cycles(cell)
        assert cycles == list(range(pipeline.SETTLING_CYCLES, pipeline.SETTLING_CYCLES + 3 * 2 ** inputs))


def test_every_cycle_edge_is_read_for_every_integral():
    lines = energy.control_lines([2, 3, 4], PERIOD)
    assert sum(line.startswith("meas tran edge_") for line in lines) == 4 * 4
    assert sum(line.startswith("let e_") for line in lines) == 4 * 3
    assert lines[-1].startswith(f"write {energy.RAW_NAME} ")


def test_a_chain_point_is_refused():
    result = energy.measure(pipeline.Point("pfal_buf", "tt", 100e6, mode="chain"))
    assert result.error and result.delivered is None


def test_pfal_cells_run_at_the_library_vdc_and_the_coupling_cell_at_two():
    points = energy.grid()
    assert len({energy.folder_of(point) for point in points}) == len(points) == 2 * 3 * (4 + 1 + 2 + 1)
    for cell in ("pfal_buf", "pfal_maj3"):
        assert {point.vdc for point in points if point.cell == cell} == {swing.VDC}
    assert {point.vdc for point in points if point.cell == "pfal_xor2"} == {swing.VDC, energy.COUPLING_VDC}
    assert {point.vdc for point in points if point.cell == "dcdb_xor2"} == set(energy.VDCS)


# time-step test

def _figures(delivered, recovered, net):
    point = pipeline.Point("pfal_buf", "tt", 100e6)
    return energy.Energy(point, delivered=delivered, recovered=recovered, net=net, vdc=0.0)


def test_the_step_test_picks_the_largest_change_in_either_order():
    whole = _figures(5e-15, 4.5e-15, 0.5e-15)
    assert energy.step_change(whole, _figures(5e-15, 4.5e-15, 0.503e-15)) == pytest.approx((0.006, "net"))
    assert energy.step_change(whole, _figures(5.03e-15, 4.5e-15, 0.5e-15)) == pytest.approx((0.006, "delivered"))


def test_the_step_test_fails_a_point_with_no_figure():
    lost = _figures(None, None, None)
    lost.misses = ["stage cycle 3"]
    with pytest.raises(ValueError, match="no energy figure"):
        energy.step_change(_figures(5e-15, 4.5e-15, 0.5e-15), lost)


# hand check on an RC load and two DC loads

def rc_deck(cycles, stop, resistance, capacitance, vdd, vdc_current):
    lines = [
        "* energy hand check",
        f"Vpck2 pck2 0 pwl({swing.trapezoid([1] * (cycles[-1] + 2), vdd, PERIOD, energy.DUT_PHASE * PERIOD / 4)})",
        f"R1 pck2 node {resistance}",
        f"C1 node 0 {capacitance}",
        "Vvdc_dut vdc_dut 0 0.25",
        f"I1 0 vdc_dut {vdc_current}",
        *runs.control_head(200000),
        f"tran {PERIOD / 400:.6g} {stop:.6g} 0 {PERIOD / 400:.6g}",
        *energy.control_lines(cycles, PERIOD),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_an_rc_load_on_a_trapezoid_matches_the_hand_figures(tmp_path, ngspice):
    resistance, capacitance, vdd, current = 1e3, 100e-15, 1.2, 1e-6
    cycles = energy.pattern_cycles("pfal_buf")
    folder = runs.run(rc_deck(cycles, (cycles[-1] + 2) * PERIOD, resistance, capacitance, vdd, current), tmp_path / "rc")
    figures = energy.read_measures(folder / runs.LOG_NAME, cycles)
    again = recompute.recompute(folder / energy.RAW_NAME, "pfal_buf", 1 / PERIOD)

    # Each ramp of time T/4 loses C V^2 (RC / T) (1 - (RC / T)(1 - e^(-T / RC))), T the ramp time.
    ramp = PERIOD / 4
    tau = resistance * capacitance
    loss = capacitance * vdd ** 2 * tau / ramp * (1 - tau / ramp * (1 - math.exp(-ramp / tau)))
    stored = capacitance * vdd ** 2 / 2
    for cycle in figures + again:
        assert cycle["delivered"] == pytest.approx(stored + loss, rel=0.01, abs=0)
        assert cycle["recovered"] == pytest.approx(stored - loss, rel=0.01, abs=0)
        assert cycle["net"] == pytest.approx(2 * loss, rel=0.01, abs=0)

        # Current pushed into the VDC source is energy the source takes in, so it is negative.
        assert cycle["vdc"] == pytest.approx(-0.25 * current * PERIOD, rel=0.01, abs=0)
    assert [cycle["cycle"] for cycle in again] == cycles


# the project's energy test: one grid point, measured and integrated again

def test_one_grid_point_agrees_with_its_recomputation(ngspice):
    point = energy.STEP_POINT
    result = energy.measure(point)
    assert result.measured, result.error or result.misses
    assert result.recovered > 0
    assert 0 < result.net < result.delivered
    assert result.net == pytest.approx(result.delivered - result.recovered, rel=1e-3, abs=0)
    assert abs(result.vdc) < 1e-4 * result.delivered
    assert recompute.compare(energy.record(result)) == []


def test_the_report_is_json_with_every_figure(tmp_path, ngspice):
    result = energy.measure(energy.STEP_POINT)
    written = json.loads(json.dumps(energy.record(result)))
    assert written["folder"].startswith("build/energy/")
    assert {"delivered", "recovered", "net", "vdc", "cycles", "misses", "error"} <= set(written)


# tables

def _record(cell, corner, frequency, vdc, net=None, misses=(), error=None, delivered=10e-15, vdc_energy=0.0):
    return {"point": {"cell": cell, "corner": corner, "frequency": frequency, "vdc": vdc},
            "delivered": delivered, "recovered": delivered - net if net is not None else None, "net": net,
            "vdc": vdc_energy, "holds": 12, "misses": list(misses), "error": error, "cycles": []}


def test_a_point_that_loses_data_is_listed_without_figures():
    records = [_record("pfal_xor2", "tt", 1e9, 0.25, misses=["cycle 3", "cycle 4"])]
    text = energy.cell_table(records, "pfal_xor2")
    assert "loses data in 2 of 12 holds" in text
    assert "fJ" not in text.splitlines()[3]


def test_the_fixed_part_comes_from_two_frequencies():
    low = _record("pfal_xor2", "tt", 100e6, 0.25, net=3e-15)
    high = _record("pfal_xor2", "tt", 500e6, 0.25, net=5e-15)
    fixed, slope = energy.split(low, high)
    assert fixed == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert slope * 100e6 == pytest.approx(0.5e-15, rel=1e-9, abs=0)


def test_vdc_energy_counts_as_lost_in_either_sense():
    into = _record("dcdb_xor2", "tt", 100e6, 0.25, net=4e-15, vdc_energy=-0.5e-15)
    out_of = _record("dcdb_xor2", "tt", 100e6, 0.25, net=4e-15, vdc_energy=0.5e-15)
    assert energy.lost(into) == energy.lost(out_of) == pytest.approx(4.5e-15, rel=1e-12, abs=0)


def test_the_family_table_gives_dcdb_over_pfal():
    records = [_record("pfal_xor2", "tt", 100e6, 0.25, net=4e-15),
               _record("dcdb_xor2", "tt", 100e6, 0.25, net=5e-15, vdc_energy=-1e-15)]
    row = [line for line in energy.family_table(records).splitlines() if line.startswith("tt")][0]
    assert row.split()[3:6] == ["4.000", "6.000", "1.50"]


def test_pfal_tables_and_pending_rows_show_the_library_vdc_only():
    records = [_record("pfal_xor2", "tt", frequency, vdc, net=4e-15) for frequency in (100e6, 500e6)
               for vdc in (0.1, 0.25)]
    records += [_record("pfal_xor2", "tt", 1e9, vdc, misses=["cycle 2"]) for vdc in (0.1, 0.25)]
    rows = [line.split()[:3] for line in energy.cell_table(records, "pfal_xor2").splitlines() if line.startswith("tt")]
    assert rows == [["tt", "100", "0.25"], ["tt", "500", "0.25"], ["tt", "1000", "0.25"]]
    pending = energy.pending_rows(records)
    assert len(pending) == 1
    assert "no energy figure at 1000 MHz, where pfal_xor2 loses data in the energy bench at VDC 0.25 V" in pending[0]


def test_pending_rows_list_every_point_without_a_figure():
    records = [_record("dcdb_xor2", "ss", 100e6, vdc, net=4e-15) for vdc in (0.1, 0.2, 0.25)]
    records += [_record("dcdb_xor2", "ss", 100e6, 0.3, misses=["cycle 2"])]
    records += [_record("dcdb_xor2", "ss", 1e9, vdc, misses=["cycle 2"]) for vdc in energy.VDCS]
    rows = energy.pending_rows(records)
    assert len(rows) == 1
    assert "100 MHz with VDC 0.3 V; 1000 MHz with every VDC" in rows[0]
    assert energy.pending_rows(records[:3]) == []
    failed = records[:3] + [_record("dcdb_xor2", "ss", 100e6, 0.3, error="transient aborted")]
    assert energy.pending_rows(failed) == []


def test_node_levels_follow_the_evaluating_side():
    period = 10e-9
    time = [0.0, 100 * period]
    data = {"time": np.array(time)}
    for node, level in (("v(xa)", 1.2), ("v(xa_b)", 0.0), ("v(xdut.n1)", 0.8), ("v(xdut.n2)", 0.1),
                        ("v(y)", 0.3), ("v(y_b)", 0.9)):
        data[node] = np.array([level, level])
    levels = energy.node_levels(data, [(1, 1), (1, 1), (1, 1)], [2], period)
    assert levels["inner node at the peak"] == pytest.approx(0.8)
    assert levels["input at the peak"] == pytest.approx(1.2)
    assert levels["high rail after the fall"] == pytest.approx(0.9)
    levels = energy.node_levels(data, [(0, 1), (0, 1), (0, 1)], [2], period)
    assert levels["inner node at the peak"] == pytest.approx(0.1)
    assert levels["high rail at the peak"] == pytest.approx(0.3)


# coupling of the VDC rail

def _coupling_records(changes=None):
    """pfal_xor2 at every corner and frequency at both VDC values, equal but for the changes given by
    (corner, frequency, vdc)."""
    records = []
    for corner in energy.CORNERS:
        for frequency in energy.FREQUENCIES:
            for vdc in (swing.VDC, energy.COUPLING_VDC):
                record = _record("pfal_xor2", corner, frequency, vdc, net=4e-15, vdc_energy=1e-19)
                record.update((changes or {}).get((corner, frequency, vdc), {}))
                records.append(record)
    return records


def _failures(records):
    return energy.coupling_failures(energy.coupling(records))


def test_equal_figures_at_both_vdc_values_pass():
    pairs = energy.coupling(_coupling_records())
    assert all(pair.compared and pair.share == 0 for pair in pairs)
    assert energy.coupling_failures(pairs) == []


@pytest.mark.parametrize("name", ["delivered", "recovered", "net", "vdc"])
@pytest.mark.parametrize("vdc", [0.25, 0.1], ids=["larger_at_0.25", "larger_at_0.1"])
def test_a_figure_just_past_the_limit_fails_in_either_order(name, vdc):
    # delivered is 10 fJ at both points, or at the smaller one where delivered itself moves
    base = _record("pfal_xor2", "ss", 500e6, vdc, net=4e-15, vdc_energy=1e-19)[name]
    past = {("ss", 500e6, vdc): {name: base + 1.01e-4 * 10e-15}}
    failures = _failures(_coupling_records(past))
    assert len(failures) == 1
    assert failures[0].startswith("pfal_xor2 at ss, 500 MHz:") and f"{name} energy differs by 0.0101%" in failures[0]

    within = {("ss", 500e6, vdc): {name: base + 0.99e-4 * 10e-15}}
    assert _failures(_coupling_records(within)) == []


@pytest.mark.parametrize("vdc", [0.25, 0.1])
def test_the_smaller_delivered_energy_sets_the_limit_in_either_order(vdc):
    # A net difference of 0.999995e-4 of 10 fJ is within the limit of 10 fJ and just past that of
    # 10 fJ less 0.1 aJ, whichever point has the smaller delivered energy.
    changes = {("tt", 100e6, vdc): {"delivered": 10e-15 - 1e-19, "net": 4e-15 + 0.999995e-4 * 10e-15}}
    pairs = energy.coupling(_coupling_records(changes))
    assert pairs[0].figure == "net"
    assert pairs[0].share == pytest.approx(1.000005e-4, rel=1e-7)
    assert len(energy.coupling_failures(pairs)) == 1


@pytest.mark.parametrize("vdc", [0.25, 0.1])
def test_a_missing_point_fails(vdc):
    records = [record for record in _coupling_records()
               if (record["point"]["corner"], record["point"]["frequency"], record["point"]["vdc"]) != ("ss", 1e9, vdc)]
    assert _failures(records) == [f"pfal_xor2 at ss, 1000 MHz: no point at VDC {vdc:g} V"]


@pytest.mark.parametrize("vdc", [0.25, 0.1])
def test_a_point_that_loses_data_at_one_vdc_only_fails(vdc):
    records = _coupling_records({("tt", 1e9, vdc): {"misses": ["cycle 3"]}})
    assert _failures(records) == [f"pfal_xor2 at tt, 1000 MHz: loses data at VDC {vdc:g} V only"]


def test_a_failed_run_fails():
    records = _coupling_records({("tt", 500e6, 0.1): {"error": "transient aborted"}})
    assert "failed: transient aborted" in _failures(records)[0]


def test_a_point_that_loses_data_at_both_values_is_listed_without_a_figure():
    lost = {("ss", 1e9, vdc): {"misses": ["cycle 3"]} for vdc in (0.25, 0.1)}
    pairs = energy.coupling(_coupling_records(lost))
    assert [pair.compared for pair in pairs] == [True] * 5 + [False]
    assert energy.coupling_failures(pairs) == []
    assert "loses data at both VDC values" in energy.coupling_table(pairs)


def test_no_point_with_figures_at_both_values_fails():
    lost = {(corner, frequency, vdc): {"misses": ["cycle 3"]} for corner in energy.CORNERS
            for frequency in energy.FREQUENCIES for vdc in (0.25, 0.1)}
    assert _failures(_coupling_records(lost)) == ["pfal_xor2 has no corner and frequency with figures at both VDC values"]


@pytest.mark.parametrize("garble", [
    lambda records: records.append({"name": "pfal_xor2_gate_tt_100MHz"}),
    lambda records: records[0].pop("misses"),
    lambda records: records[1].update(net="3.9e-15"),
    lambda records: records.append(dict(records[0])),
], ids=["no_point", "no_misses", "figure_not_a_number", "point_twice"])
def test_a_garbled_report_fails(garble):
    records = _coupling_records()
    garble(records)
    with pytest.raises(energy.CouplingError):
        energy.coupling(records)


@pytest.mark.parametrize("text", ["", "[]", "{\"point\": 1}", "[{\"point\": "])
def test_a_report_that_does_not_read_fails(tmp_path, text):
    report = tmp_path / "energy.json"
    report.write_text(text)
    assert energy.main(["coupling", str(report)]) == 1


def test_a_missing_report_fails(tmp_path, capsys):
    assert energy.main(["coupling", str(tmp_path / "energy.json")]) == 1
    assert "cannot read" in capsys.readouterr().out


def test_the_check_passes_a_good_report_and_fails_a_bad_one(tmp_path, capsys):
    report = tmp_path / "energy.json"
    report.write_text(json.dumps(_coupling_records()))
    assert energy.main(["coupling", str(report)]) == 0
    assert "coupling check passes: 6 of 6 points" in capsys.readouterr().out
    report.write_text(json.dumps(_coupling_records({("tt", 100e6, 0.1): {"vdc": 1e-19 + 2e-18}})))
    assert energy.main(["coupling", str(report)]) == 1
    assert "vdc energy differs by 0.0200%" in capsys.readouterr().out
