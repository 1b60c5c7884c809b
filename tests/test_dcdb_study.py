import inspect
import tomllib
from pathlib import Path

import numpy as np
import pytest

from herecov.cells import dcdb
from herecov.sim import dcdb_study as study
from herecov.sim import pipeline

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "dcdb_study"
DRAWN = study.Size()
WIDE = study.Size(nmos_width=0.62, foot_width=0.62)

# A rerun may move a level by a few millivolts with the solver's time steps.
RERUN_TOLERANCE = 0.005


# sizes and schematics

def test_default_size_is_the_generators():
    defaults = {name: parameter.default for name, parameter in inspect.signature(dcdb.dcdb_xor2).parameters.items()}
    # The study draws uniform trees, which the default first_width of None gives.
    assert defaults.pop("first_width") is None
    assert study.Size().__dict__ == defaults


def test_schematic_of_the_drawn_size_is_the_committed_one():
    assert study.schematic(DRAWN) == (ROOT / "cells" / "dcdb_xor2.cdl").read_text()


def test_schematic_takes_every_width():
    size = study.Size(tree_width=0.5, nmos_width=0.62, foot_width=0.45, pmos_width=0.4)
    widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in study.schematic(size).splitlines()
              if line.startswith("M")}
    assert widths == {"MP1": "0.40u", "MP2": "0.40u", "MN1": "0.62u", "MN2": "0.62u", "MD": "0.90u",
                      "MA": "0.50u", "MAB": "0.50u", "MF1": "0.50u", "MF2": "0.50u", "MFB1": "0.50u", "MFB2": "0.50u"}


def committed_lines():
    return (ROOT / "cells" / "dcdb_xor2.cdl").read_text().splitlines()


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda lines: lines + ["MX Y Y_b VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1"], "no width for MX"),
        (lambda lines: [line for line in lines if not line.startswith("MD ")], "has no MD"),
        (lambda lines: [line.replace(" w=0.60u", "") for line in lines], "MD has no single w="),
        (lambda lines: lines + [line for line in lines if line.startswith("MA ")], "MA appears twice"),
    ],
    ids=["unknown device", "missing device", "no width", "device twice"],
)
def test_garbled_schematic_fails(tmp_path, change, message):
    template = tmp_path / "dcdb_xor2.cdl"
    template.write_text("\n".join(change(committed_lines())) + "\n")
    with pytest.raises(study.StudyError, match=message):
        study.schematic(DRAWN, template)


# configuration and extraction

def test_configuration_extracts_the_variant_as_the_library_does(tmp_path):
    folder = study.BUILD / WIDE.name
    config = tomllib.loads(study.configuration(WIDE, folder))
    library = tomllib.loads((ROOT / "signoff" / "herecov.toml").read_text())["library"]
    assert config["include"] == "signoff/herecov.limits.toml"
    assert config["library"]["layout"] == f"build/dcdb_study/{WIDE.name}/{{cell}}.gds"
    assert config["cell"] == [{"name": "dcdb_xor2", "schematic": f"build/dcdb_study/{WIDE.name}/dcdb_xor2.cdl"}]
    for key in ("tap", "bias", "joined"):
        assert config["library"][key] == library[key]
    assert library["tap"] in config["library"]["cells"]


def test_configuration_needs_the_cell(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('[library]\ncells = ["pfal_tap"]\ntap = "pfal_tap"\nschematic = "cells/{cell}.cdl"\n')
    with pytest.raises(study.StudyError, match="0 entries for dcdb_xor2"):
        study.configuration(DRAWN, study.BUILD / DRAWN.name, config)


def test_extracted_netlist_of_the_drawn_size_passes():
    study.check_netlist(CASES / "extracted.spice", DRAWN)


def test_extracted_netlist_of_another_size_fails():
    with pytest.raises(study.StudyError, match="not the devices of"):
        study.check_netlist(CASES / "extracted.spice", WIDE)


def test_extracted_netlist_with_one_foot_finger_fails(tmp_path):
    lines = (CASES / "extracted.spice").read_text().splitlines()
    netlist = tmp_path / "dcdb_xor2.spice"
    netlist.write_text("\n".join(line for line in lines if not line.startswith("X2 ")) + "\n")
    with pytest.raises(study.StudyError, match="not the devices of"):
        study.check_netlist(netlist, DRAWN)


def test_extracted_netlist_with_another_device_fails(tmp_path):
    text = (CASES / "extracted.spice").read_text()
    netlist = tmp_path / "dcdb_xor2.spice"
    netlist.write_text(text.replace("X2 foot foot VDC VSS sg13_lv_nmos", "X2 foot foot VDC VSS sg13_hv_nmos"))
    with pytest.raises(study.StudyError, match="no sg13_lv_nmos or sg13_lv_pmos"):
        study.check_netlist(netlist, DRAWN)


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no extracted netlist"):
        study.check_netlist(tmp_path / "dcdb_xor2.spice", DRAWN)


# judging a run

@pytest.mark.parametrize(
    "highest_low, lowest_high, expected",
    [
        (0.5999, 0.6001, "holds"),
        (0.6, 1.2, "apart"),
        (0.4, 0.6, "apart"),
        (0.7, 0.71, "apart"),
        (0.7, 0.7, "lost"),
        (0.71, 0.7, "lost"),
    ],
    ids=["just inside both", "low at PCK/2", "high at PCK/2", "apart above PCK/2", "equal", "crossed"],
)
def test_verdict_against_half_the_peak(highest_low, lowest_high, expected):
    assert study.verdict(highest_low, lowest_high, 1.2) == expected


def chain_row(levels, size=DRAWN, corner="tt", frequency=100e6, vdc=0.25, mode="chain", error=None):
    stages = tuple(study.Stage(f"stage {index}", low, high) for index, (low, high) in enumerate(levels, start=1))
    return study.Row(size, mode, corner, frequency, vdc, stages, error)


@pytest.mark.parametrize("order", [1, -1], ids=["worst last", "worst first"])
def test_row_takes_the_worst_stage(order):
    row = chain_row([(0.40, 1.20), (0.65, 1.10), (0.45, 1.15)][::order])
    assert (row.highest_low, row.lowest_high) == (0.65, 1.10)
    assert row.verdict == "apart"


def test_row_with_an_error_or_no_stage_is_no_result():
    assert chain_row([(0.4, 1.2)], error="transient aborted").verdict == "error"
    assert chain_row([]).verdict == "error"


def grid(size, chain, gate, vdc=0.25):
    return [chain_row([chain], size=size, vdc=vdc), chain_row([gate], size=size, vdc=vdc, mode="gate")]


@pytest.mark.parametrize("order", [1, -1])
def test_holding_sizes_need_both_modes_to_hold(order):
    rows = (grid(DRAWN, (0.55, 1.2), (0.62, 1.2)) + grid(WIDE, (0.55, 1.2), (0.50, 1.2)))[::order]
    assert study.holding_sizes(rows, vdc=0.25) == [WIDE]


def test_holding_sizes_judge_only_the_asked_vdc():
    rows = grid(DRAWN, (0.55, 1.2), (0.50, 1.2), vdc=0.1) + grid(DRAWN, (0.66, 1.2), (0.50, 1.2))
    assert study.holding_sizes(rows, vdc=0.25) == []
    assert study.holding_sizes(rows, vdc=0.1) == [DRAWN]


def test_holding_sizes_refuse_a_failed_run():
    rows = grid(DRAWN, (0.55, 1.2), (0.50, 1.2))
    rows[1] = study.Row(DRAWN, "gate", "tt", 100e6, 0.25, error="transient aborted")
    with pytest.raises(study.StudyError, match="undecided"):
        study.holding_sizes(rows, vdc=0.25)


def test_holding_sizes_refuse_a_missing_mode():
    with pytest.raises(study.StudyError, match="expected one of each"):
        study.holding_sizes(grid(DRAWN, (0.55, 1.2), (0.50, 1.2))[:1], vdc=0.25)


def frequencies(*levels):
    return [chain_row([level], frequency=frequency) if level else
            chain_row([(0.5, 1.2)], frequency=frequency, error="transient aborted")
            for level, frequency in zip(levels, (100e6, 150e6, 200e6))]


@pytest.mark.parametrize(
    "levels, text",
    [
        (((0.6, 1.1), (0.7, 0.9), (0.8, 0.7)), "150"),
        (((0.6, 1.1), (0.8, 0.7), (0.7, 0.9)), "100"),
        (((0.8, 0.7),), "below 100"),
        (((0.6, 1.1), (0.6, 1.1), (0.6, 1.1)), "200 or more"),
        (((0.6, 1.1), None), "unknown, 150 MHz failed"),
    ],
    ids=["lost at 200", "lost at 150 before a pass", "lost at 100", "follows throughout", "failed run"],
)
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_highest_frequency(levels, text, order):
    rows = frequencies(*levels)[::order]
    assert study.highest_frequency(rows, DRAWN, "tt", 0.25)[1] == text


def test_highest_frequency_needs_the_base_run():
    rows = frequencies((0.6, 1.1), (0.6, 1.1))[1:]
    with pytest.raises(study.StudyError, match="no chain run"):
        study.highest_frequency(rows, DRAWN, "tt", 0.25)


POINT = pipeline.Point(study.CELL, "tt", 100e6, vdc=0.25, mode="chain")


def fake_bench(monkeypatch, result, stages):
    """Stand in for the bench and the stage reader, and note the folder the bench would run in."""
    folders = []

    def simulate(point, netlists):
        folders.append(pipeline.BUILD)
        return result

    monkeypatch.setattr(study.pipeline, "simulate", simulate)
    monkeypatch.setattr(study, "stage_levels", lambda point, netlists: stages)
    return folders


def test_run_takes_the_stages_in_the_sizes_own_folders(monkeypatch):
    before = pipeline.BUILD
    result = pipeline.Result(POINT, holds=2, levels={study.CELL: (1.1, 0.6)})
    stages = (study.Stage("stage 1", 0.6, 1.2), study.Stage("stage 2", 0.4, 1.1))
    folders = fake_bench(monkeypatch, result, stages)
    row = study.run(WIDE, CASES / "extracted.spice", POINT)
    assert (row.error, row.stages) == (None, stages)
    assert folders == [study.BUILD / WIDE.name / "runs"]
    assert pipeline.BUILD == before


def test_run_keeps_the_benchs_error(monkeypatch):
    before = pipeline.BUILD
    fake_bench(monkeypatch, pipeline.Result(POINT, error="transient aborted"), (study.Stage("stage 1", 0.4, 1.2),))
    row = study.run(DRAWN, CASES / "extracted.spice", POINT)
    assert (row.error, row.verdict) == ("transient aborted", "error")
    assert pipeline.BUILD == before


def test_run_refuses_stages_that_differ_from_the_bench(monkeypatch):
    result = pipeline.Result(POINT, holds=1, levels={study.CELL: (1.2, 0.6)})
    fake_bench(monkeypatch, result, (study.Stage("stage 1", 0.5, 1.2),))
    row = study.run(DRAWN, CASES / "extracted.spice", POINT)
    assert "differ from the bench" in row.error


def test_library_vdc_is_the_limits():
    assert study.library_vdc() == 0.25


@pytest.mark.parametrize(
    "corners, message",
    [
        ('[[corner]]\nname = "tt"\nparams = {vdc = 0.25}\n[[corner]]\nname = "ss"\nparams = {vdc = 0.2}\n', "expected one value"),
        ('[[corner]]\nname = "tt"\n', "expected one value"),
        ("", "expected one value"),
    ],
    ids=["two values", "no vdc", "no corner"],
)
def test_library_vdc_refuses_unclear_limits(tmp_path, corners, message):
    limits = tmp_path / "nokit.limits.toml"
    limits.write_text(corners)
    with pytest.raises(study.StudyError, match=message):
        study.library_vdc(limits)


# waveforms of one chain

def test_trace_reads_the_low_rail_of_its_value():
    period = 10e-9
    time = np.linspace(0, 12 * period, 1201)
    data = {"time": time}
    for node in ("d", "d_b", "s1", "s1_b", "xstage1.foot"):
        data[f"v({node})"] = np.zeros_like(time)
    data["v(s1)"] = time / period
    data["v(s1_b)"] = -time / period
    data["v(d_b)"] = np.full_like(time, 0.7)
    vectors = [(1,), (0,), (1,)]
    row = study.traced(data, vectors, 1, 2, period)
    assert row["low, wait starts"] == pytest.approx(-2.25)
    assert row["low, hold ends"] == pytest.approx(-3.0)
    assert row["input low"] == pytest.approx(0.7)
    assert (row["bit"], row["before"]) == (1, [1, 0])


def test_trace_that_ends_early_fails():
    period = 10e-9
    time = np.linspace(0, 2.5 * period, 251)
    data = {"time": time, **{f"v({node})": np.zeros_like(time) for node in ("d", "d_b", "s1", "s1_b", "xstage1.foot")}}
    with pytest.raises(study.StudyError, match="ends before"):
        study.traced(data, [(0,), (1,), (1,)], 1, 2, period)


# tables

def sample_rows():
    rows = []
    for size in (DRAWN, WIDE):
        for corner in study.CORNERS:
            for mode in study.MODES:
                for vdc in study.VDCS:
                    low = 0.5 + vdc / 2 if size == DRAWN else 0.45 + vdc / 5
                    rows.append(chain_row([(0.4, 1.2), (low, 1.05)], size=size, corner=corner, vdc=vdc, mode=mode))
    rows.append(chain_row([(0.8, 0.7)], frequency=150e6))
    return rows


TRACED = [{"stage": stage, "bit": 0, "before": [1, 1, 1], **dict.fromkeys(study.TRACE_COLUMNS, 0.4)}
          for stage in study.TRACE_STAGES]


def test_report_reads_back(tmp_path):
    rows = sample_rows()
    path = tmp_path / "table.rst"
    path.write_text(study.report(rows, TRACED))
    found = study.read_levels(path)
    assert len(found) == 2 * len(study.CORNERS) * len(study.MODES) * len(study.VDCS)
    assert found[(DRAWN.label, "tt", "chain", 0.25)] == (0.625, 1.05, "apart")
    assert found[(WIDE.label, "tt", "gate", 0.25)] == (0.5, 1.05, "holds")


def test_report_decides_at_the_library_vdc(tmp_path):
    text = study.report(sample_rows(), TRACED)
    assert "with 1.05 / 0.62 / 0.62." in text
    assert "At VDC 0.1 V, 1.05 / 0.30 / 0.30 and 1.05 / 0.62 / 0.62 do." in text
    assert text.splitlines()[0].startswith(".. Written by herecov/sim/dcdb_study.py")


def drawn_grid(chain, gate, gate_error=None):
    """Every run of the drawn size at 100 MHz, with chain and gate levels at tt and VDC 0.25 V."""
    rows = []
    for corner in study.CORNERS:
        for vdc in study.VDCS:
            asked = (corner, vdc) == ("tt", 0.25)
            rows.append(chain_row([chain if asked else (0.4, 1.2)], corner=corner, vdc=vdc))
            rows.append(chain_row([gate if asked else (0.4, 1.2)], corner=corner, vdc=vdc, mode="gate",
                                  error=gate_error if asked else None))
    return rows


def swing_line(rows):
    (line,) = [line for line in study.swing_table(rows).splitlines() if line.startswith("tt      0.25")]
    return line.split()


@pytest.mark.parametrize("order", [1, -1], ids=["chain first", "gate first"])
def test_swing_takes_the_worse_mode(order):
    rows = drawn_grid((0.66, 1.10), (0.50, 1.20))[::order] + [chain_row([(0.8, 0.7)], frequency=150e6)]
    assert swing_line(rows) == ["tt", "0.25", "0.660", "1.100", "100"]


@pytest.mark.parametrize("order", [1, -1], ids=["chain first", "gate first"])
def test_swing_takes_the_worse_mode_each_way(order):
    rows = drawn_grid((0.50, 1.10), (0.66, 1.20))[::order] + [chain_row([(0.8, 0.7)], frequency=150e6)]
    assert swing_line(rows) == ["tt", "0.25", "0.660", "1.100", "100"]


def test_swing_of_a_failed_run_is_no_result():
    rows = drawn_grid((0.66, 1.10), (0.50, 1.20), gate_error="transient aborted")
    assert swing_line(rows)[2:6] == ["no", "result", "no", "result"]


def test_report_with_a_failed_run_is_undecided():
    rows = sample_rows()
    rows[0] = study.Row(DRAWN, rows[0].mode, rows[0].corner, 100e6, rows[0].vdc, error="transient aborted")
    with pytest.raises(study.StudyError, match="undecided"):
        study.report(rows, TRACED)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("0.625 / 1.050 apart", "0.625 / 1.0x0 apart"), "reads"),
        (lambda text: text.replace("0.625 / 1.050 apart", "0.625 / 1.050      "), "reads"),
        (lambda text: text.replace("0.625 / 1.050 apart", "error              "), "reads 'error'"),
        (lambda text: text.replace("foot (um)", "fool (um)", 1), "has no level table"),
    ],
    ids=["garbled number", "no verdict", "failed run", "no header"],
)
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "table.rst"
    path.write_text(change(study.report(sample_rows(), TRACED)))
    with pytest.raises(ValueError, match=message):
        study.read_levels(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="no study table"):
        study.read_levels(tmp_path / "table.rst")


def test_committed_table_is_whole_and_its_verdicts_follow_its_levels():
    found = study.read_levels(study.TABLE)
    sizes = {label for label, *_ in found}
    assert sizes == {size.label for size in study.SIZES}
    assert len(found) == len(study.SIZES) * len(study.CORNERS) * len(study.MODES) * len(study.VDCS)
    for (label, corner, mode, vdc), (highest_low, lowest_high, word) in found.items():
        assert study.verdict(highest_low, lowest_high, study.CORNERS[corner]["vdd"]) == word, (label, corner, mode, vdc)


def test_drawn_size_extracts_as_the_library_and_one_point_reruns(ngspice, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "BUILD", ROOT / "build" / "test_dcdb_study")
    netlist = study.prepare(DRAWN)
    library = ROOT / "build" / "extracted" / "dcdb_xor2.spice"
    assert library.is_file(), f"no extracted netlist {library}; make extracted writes it"
    assert netlist.read_text() == library.read_text()
    point = pipeline.Point(study.CELL, "tt", study.BASE_FREQUENCY, vdc=0.25, mode="chain", wire=study.WIRE)
    row = study.run(DRAWN, netlist, point)
    assert row.error is None
    highest_low, lowest_high, word = study.read_levels(study.TABLE)[(DRAWN.label, "tt", "chain", 0.25)]
    assert row.highest_low == pytest.approx(highest_low, abs=RERUN_TOLERANCE)
    assert row.lowest_high == pytest.approx(lowest_high, abs=RERUN_TOLERANCE)
    assert row.verdict == word
