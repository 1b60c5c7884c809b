import copy
import inspect
import json
from pathlib import Path

import pytest

from herecov.cells import build as cell_build
from herecov.sim import cell_sizing as sizing
from herecov.sim import pipeline

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "cell_sizing"
GRID = CASES / "energy_table.rst"

# The case holds four pfal_xor2 sizes. At ss the 0.30 um chain works at 100 MHz and loses data at
# the stated 200 MHz, the 0.50 um one works at 200 MHz, and 0.70 um takes more than 0.50 um.
NARROW = sizing.Size("pfal_xor2", 0.30, 0.30, 0.50)
HOLDING = sizing.Size("pfal_xor2", 0.50, 0.30, 0.50)
WIDER = sizing.Size("pfal_xor2", 0.70, 0.30, 0.50)


def case():
    return json.loads((CASES / "results.json").read_text())


def record(report, size):
    (found,) = [entry for entry in report["sizes"] if sizing.Size(**entry["size"]) == size]
    return found


def results(report=None):
    return sizing.read_records((report or case())["sizes"])


# sizes

@pytest.mark.parametrize("cell", sizing.CELLS)
def test_the_library_size_is_the_generators_default(cell):
    defaults = {name: parameter.default for name, parameter in inspect.signature(cell_build.GENERATORS[cell]).parameters.items()}
    drawn = sizing.library_size(cell)
    assert (drawn.tree_width, drawn.first, drawn.nmos_width, drawn.pmos_width) == (
        defaults["tree_width"], defaults["first_width"] or defaults["tree_width"], defaults["nmos_width"], defaults["pmos_width"])


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_size_list_runs_from_the_least_contacted_tree_to_the_first_drawn(cell):
    sizes = sizing.SIZES[cell]
    trees = [size.tree_width for size in sizes if not size.tapered]
    assert min(trees) == 0.30
    assert sizing.FIRST[cell] in sizes
    assert {size.pmos_width for size in sizes} == {0.30, 0.50}
    assert {size.nmos_width for size in sizes} == {0.30, 0.40}
    assert len(set(sizes)) == len(sizes)


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_every_uniform_size_fits_its_generators_band(cell):
    for size in sizing.SIZES[cell] + sizing.WIDER[cell]:
        if not size.tapered:
            generator, parameters = cell_build.request(size.request())
            generator(**parameters)


@pytest.mark.parametrize("cell", ["pfal_xor2", "pfal_maj3"])
def test_tapered_trees_run_both_ways(cell):
    tapers = [size for size in sizing.SIZES[cell] if size.tapered]
    assert any(size.first > size.tree_width for size in tapers)
    assert any(size.first < size.tree_width for size in tapers)


def test_request_names_every_width_so_that_no_default_fills_one_in():
    # The library's pfal_xor2 draws a tapered tree by default, so a uniform size must name its first level.
    assert HOLDING.request() == "pfal_xor2:tree_width=0.5,first_width=0.5,nmos_width=0.3,pmos_width=0.5"
    tapered = sizing.Size("pfal_xor2", 0.40, 0.30, 0.50, first_width=0.70)
    assert tapered.request() == "pfal_xor2:tree_width=0.4,first_width=0.7,nmos_width=0.3,pmos_width=0.5"
    generator, parameters = cell_build.request(sizing.Size("pfal_xor2", 0.30, 0.30, 0.50).request())
    assert parameters["first_width"] == 0.30


def test_wider_sizes_are_apart_from_the_list():
    for cell in sizing.CELLS:
        assert not set(sizing.WIDER[cell]) & set(sizing.SIZES[cell])


def test_uniform_filter_leaves_out_every_tapered_size():
    chosen = sizing.chosen_sizes(uniform_only=True)
    assert chosen and not any(size.tapered for size in chosen)
    assert len(sizing.chosen_sizes()) > len(chosen)


# schematics

def test_first_tree_level_is_the_devices_on_pck():
    first = {cell: {device for device, role in sizing.device_roles(cell).items() if role == "first"}
             for cell in sizing.CELLS}
    assert first == {"pfal_buf": {"MF", "MFB"}, "pfal_xor2": {"MA", "MAB"},
                     "pfal_maj3": {"MF1", "MF2", "MF4", "MFB1", "MFB2", "MFB4"}}


@pytest.mark.parametrize("cell", sizing.CELLS)
def test_schematic_of_the_library_size_is_the_committed_one(cell):
    assert sizing.schematic(sizing.library_size(cell)) == (ROOT / "cells" / f"{cell}.cdl").read_text()


def test_tapered_schematic_widens_the_level_at_pck():
    text = sizing.schematic(sizing.Size("pfal_maj3", 0.40, 0.30, 0.30, first_width=0.70))
    widths = {line.split()[0]: line.split("w=")[1].split()[0] for line in text.splitlines() if line.startswith("M")}
    assert {device for device, width in widths.items() if width == "0.70u"} == {"MF1", "MF2", "MF4", "MFB1", "MFB2", "MFB4"}
    assert {device for device, width in widths.items() if width == "0.40u"} == {"MF3", "MF5", "MFB3", "MFB5"}


def test_a_one_level_tree_cannot_taper():
    with pytest.raises(sizing.SizingError, match="one tree level"):
        sizing.schematic(sizing.Size("pfal_buf", 0.40, 0.30, 0.50, first_width=0.70))


# drawing

def test_a_generator_that_refuses_a_parameter_fails_the_run(monkeypatch, tmp_path):
    def older(tree_width=1.05, nmos_width=0.30, pmos_width=0.50):
        raise AssertionError("drawn despite a refused parameter")

    monkeypatch.setitem(cell_build.GENERATORS, "pfal_xor2", older)
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    tapered = sizing.Size("pfal_xor2", 0.40, 0.30, 0.50, first_width=0.70)
    with pytest.raises(sizing.SizingError, match="refuse pfal_xor2:.*first_width"):
        sizing.draw_all([HOLDING, tapered])
    assert not list(tmp_path.iterdir())


# a series up the ladder

def fake_bench(monkeypatch, outcome):
    """pipeline.simulate answering from outcome(frequency): "follows", "misses" or "fails"."""
    asked = []

    def simulate(point, netlists=None, folder=None, **_):
        asked.append(point)
        result = pipeline.Result(point, holds=12)
        kind = outcome(point.frequency)
        if kind == "misses":
            result.misses.append("pfal_xor2 cycle 4 should hold 0")
        elif kind == "fails":
            result.error = "transient aborted"
        return result

    monkeypatch.setattr(sizing.pipeline, "simulate", simulate)
    return asked


def test_climb_stops_at_the_first_miss(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    asked = fake_bench(monkeypatch, lambda frequency: "follows" if frequency < 400e6 else "misses")
    runs = sizing.climb(HOLDING, tmp_path / "pfal_xor2.spice", "ss", "chain")
    assert [run["frequency"] for run in runs] == [100e6, 200e6, 300e6, 400e6]
    assert runs[-1]["misses"] == 1 and runs[-1]["first_miss"] == "pfal_xor2 cycle 4 should hold 0"
    assert all(point.wire == pipeline.WIRE_LOAD and point.mode == "chain" for point in asked)


def test_climb_stops_at_a_failed_run(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing, "BUILD", tmp_path)
    fake_bench(monkeypatch, lambda frequency: "follows" if frequency < 200e6 else "fails")
    runs = sizing.climb(HOLDING, tmp_path / "pfal_xor2.spice", "tt", "gate")
    assert [run["error"] for run in runs] == [None, "transient aborted"]


def test_energy_points_are_the_grids():
    point = sizing.energy_point(HOLDING, pipeline.ENERGY_WIRE_LOAD)
    assert point == pipeline.Point("pfal_xor2", "tt", 100e6, vdc=0.25, well=True,
                                   step_fraction=sizing.energy.STEP_FRACTION, wire=1e-15)


def test_a_sized_cell_replaces_only_its_own_netlist(tmp_path):
    netlists = sizing.netlists_with(HOLDING, tmp_path / "pfal_xor2.spice")
    assert netlists["pfal_xor2"] == tmp_path / "pfal_xor2.spice"
    assert netlists["pfal_buf"] == pipeline.EXTRACTED / "pfal_buf.spice"


# the pick

def test_a_size_that_holds_one_step_below_the_stated_frequency_is_refused():
    found = {result.size: result for result in results()}
    assert sizing.holds(found[NARROW], 100e6)
    assert not sizing.holds(found[NARROW], 200e6)
    assert sizing.holds(found[HOLDING], 200e6)
    assert not sizing.holds(found[HOLDING], 300e6)
    assert sizing.pick(results(), "pfal_xor2", 200e6).size == HOLDING


def test_the_pick_is_the_least_energy_at_a_lower_frequency():
    assert sizing.pick(results(), "pfal_xor2", 100e6).size == NARROW


@pytest.mark.parametrize("swap, expected", [(False, HOLDING), (True, WIDER)], ids=["narrower least", "wider least"])
def test_pick_takes_the_least_net_energy(swap, expected):
    report = case()
    if swap:
        first, second = record(report, HOLDING)["energy"][0], record(report, WIDER)["energy"][0]
        first["net"], second["net"] = second["net"], first["net"]
    assert sizing.pick(results(report), "pfal_xor2", 200e6).size == expected


def test_no_holding_size_is_no_pick():
    assert sizing.pick(results(), "pfal_xor2", 400e6) is None


def set_run(report, size, corner, mode, frequency, **changes):
    (run,) = [run for run in record(report, size)["runs"]
              if (run["corner"], run["mode"], run["frequency"]) == (corner, mode, frequency)]
    run.update(changes)


def test_a_failed_run_at_the_stated_frequency_leaves_the_pick_undecided():
    report = case()
    set_run(report, NARROW, "ss", "chain", 200e6, misses=0, first_miss=None, error="transient aborted")
    with pytest.raises(sizing.SizingError, match="undecided at 200 MHz: its chain at ss failed"):
        sizing.pick(results(report), "pfal_xor2", 200e6)


def test_a_failed_run_above_the_stated_frequency_decides_nothing_there_but_is_listed():
    report = case()
    set_run(report, HOLDING, "ss", "chain", 300e6, misses=0, first_miss=None, error="transient aborted")
    found = results(report)
    assert sizing.pick(found, "pfal_xor2", 200e6).size == HOLDING
    assert sizing.failures(found) == ["pfal_xor2 0.50 / 0.30 / 0.50 chain at ss, 300 MHz: transient aborted"]


def test_a_failed_energy_run_leaves_the_pick_undecided():
    report = case()
    record(report, WIDER)["energy"][0].update(delivered=None, recovered=None, net=None, error="transient aborted")
    with pytest.raises(sizing.SizingError, match="energy run failed"):
        sizing.pick(results(report), "pfal_xor2", 200e6)


def test_a_size_that_failed_to_build_leaves_the_pick_undecided():
    report = case()
    record(report, WIDER).update(error="signoff extract failed", energy=[], runs=[])
    with pytest.raises(sizing.SizingError, match="undecided: signoff extract failed"):
        sizing.pick(results(report), "pfal_xor2", 200e6)


# reading the results

def without_run(report, size, corner, mode, frequency):
    entry = record(report, size)
    entry["runs"] = [run for run in entry["runs"]
                     if (run["corner"], run["mode"], run["frequency"]) != (corner, mode, frequency)]
    return report


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda report: without_run(report, HOLDING, "ss", "chain", 300e6), "stops at 200 MHz, which it follows"),
        (lambda report: without_run(report, HOLDING, "ss", "chain", 100e6), "not up the ladder"),
        (lambda report: [without_run(report, HOLDING, "tt", "gate", frequency) for frequency in sizing.LADDER][0],
         "gate at tt has no run"),
        (lambda report: record(report, HOLDING)["energy"].pop(0) and report, "no energy at 1 fF"),
        (lambda report: record(report, HOLDING)["runs"][0].pop("holds") and report, "has keys"),
        (lambda report: record(report, HOLDING)["runs"][0].update(frequency="100 MHz") or report, "not a number"),
        (lambda report: record(report, HOLDING)["energy"][0].update(net=float("nan")) or report, "not a number"),
        (lambda report: record(report, HOLDING)["runs"][0].update(misses=2) or report, "went on past a miss"),
        (lambda report: report["sizes"].append(copy.deepcopy(record(report, HOLDING))) or report, "appears twice"),
        (lambda report: report.update(sizes=[]) or report, "hold no size"),
    ],
    ids=["last run missing", "first run missing", "series missing", "energy missing", "key missing",
         "frequency garbled", "energy garbled", "run after a miss", "size twice", "no size"],
)
def test_incomplete_or_garbled_results_fail(change, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_records(change(case())["sizes"])


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing results"):
        sizing.read_results(tmp_path / "results.json")


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results.json"
    path.write_text((CASES / "results.json").read_text()[:-40])
    with pytest.raises(sizing.SizingError, match="does not parse"):
        sizing.read_results(path)


def test_results_on_another_ladder_fail(tmp_path):
    report = case()
    report["ladder"] = report["ladder"][:-1]
    path = tmp_path / "results.json"
    path.write_text(json.dumps(report))
    with pytest.raises(sizing.SizingError, match="another ladder"):
        sizing.read_results(path)


# resuming a sweep

def test_resume_keeps_only_records_that_ran_whole(tmp_path):
    report = case()
    record(report, NARROW)["error"] = "signoff extract failed"
    runs = record(report, WIDER)["runs"]
    last = max(index for index, run in enumerate(runs) if (run["corner"], run["mode"]) == ("tt", "gate"))
    runs[last]["error"] = "transient aborted"
    path = tmp_path / "results.json"
    path.write_text(json.dumps(report))
    kept = sizing.kept_records(path)
    assert HOLDING in kept and NARROW not in kept and WIDER not in kept


def test_resume_runs_only_the_sizes_it_does_not_hold(monkeypatch):
    drawn = []
    monkeypatch.setattr(sizing, "draw_all", lambda sizes: drawn.extend(sizes) or (_ for _ in ()).throw(RuntimeError("drawn")))
    kept = {HOLDING: record(case(), HOLDING)}
    assert sizing.sweep_sizes([HOLDING], 1, kept=kept) == [kept[HOLDING]]
    assert drawn == []
    with pytest.raises(RuntimeError, match="drawn"):
        sizing.sweep_sizes([HOLDING, NARROW], 1, kept=kept)
    assert drawn == [NARROW]


def test_resume_without_results_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no sizing results"):
        sizing.kept_records(tmp_path / "results.json")


# tables

@pytest.fixture
def first_drawn_library(monkeypatch):
    """The library as first drawn, whose pfal_xor2 the grid case holds."""
    monkeypatch.setattr(sizing, "library_size", lambda cell: sizing.FIRST[cell])


def test_highest_frequency_in_words():
    found = {result.size: result for result in results()}
    assert sizing.series_text(found[NARROW].runs[("ss", "chain")]) == "100"
    assert sizing.series_text(found[HOLDING].runs[("tt", "gate")]) == "625"


def test_tables_give_the_choice_the_shortfall_and_the_saving(first_drawn_library):
    text = sizing.tables(case(), results(), GRID)
    assert text.splitlines()[0].startswith(".. Written by herecov/sim/cell_sizing.py")
    (choice,) = [line for line in text.splitlines() if line.startswith("pfal_xor2  200 ")]
    assert choice.split()[2:] == ["0.50", "/", "0.30", "/", "0.50", "2.330", "2.900", "1.05", "/", "0.30", "/", "0.50",
                                  "3.839", "4.500"]
    (target,) = [line for line in text.splitlines() if line.startswith("pfal_xor2  2.400")]
    assert "reached" in target
    (lower,) = [line for line in text.splitlines() if line.startswith("pfal_xor2  100 ")]
    assert lower.split()[2:] == ["0.30", "/", "0.30", "/", "0.50", "1.810", "0.520", "(22%)"]


def test_a_pick_over_its_target_says_by_how_much_and_what_limits_it(monkeypatch):
    monkeypatch.setitem(sizing.TARGETS, "pfal_xor2", 2.0e-15)
    text = sizing.target_table(results(), ["pfal_xor2"])
    assert "over by 0.330" in text
    assert "0.30 / 0.30 / 0.50 takes 1.810 fJ but the chain at ss works up to 100 MHz" in text


def test_tables_need_the_stated_load_for_the_pick(first_drawn_library):
    report = case()
    record(report, HOLDING)["energy"].pop(1)
    with pytest.raises(sizing.SizingError, match="no energy at 4 fF"):
        sizing.tables(report, results(report), GRID)


def test_a_partial_sweep_does_not_write_the_committed_table(first_drawn_library, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "PARTIAL_TABLE", tmp_path / "partial.rst")
    assert sizing.write_tables(CASES / "results.json", energy_table=GRID) == tmp_path / "partial.rst"
    assert "part of the size list" in (tmp_path / "partial.rst").read_text()


# against the energy grid

def test_library_size_agrees_with_the_energy_grid(first_drawn_library):
    assert sizing.grid_energy("pfal_xor2", GRID) == pytest.approx(3.839e-15)
    (row,) = [line for line in sizing.grid_table(results(), ["pfal_xor2"], GRID).splitlines()
              if line.startswith("pfal_xor2")]
    assert row.split()[-3:] == ["3.839", "3.839", "+0.0%"]


@pytest.mark.parametrize("factor, agrees", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)],
                         ids=["just under 1% above", "just over 1% above", "just under 1% below", "just over 1% below"])
def test_sweep_and_grid_must_agree_within_one_percent(first_drawn_library, factor, agrees):
    report = case()
    record(report, sizing.FIRST["pfal_xor2"])["energy"][0]["net"] *= factor
    if agrees:
        sizing.grid_table(results(report), ["pfal_xor2"], GRID)
    else:
        with pytest.raises(sizing.SizingError, match="apart"):
            sizing.grid_table(results(report), ["pfal_xor2"], GRID)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("pfal_xor2\n~", "pfal_xor3\n~"), "0 sections for pfal_xor2"),
        (lambda text: text.replace("tt      100      0.25     14.508          10.669          74%        3.839",
                                   "tt      100      0.25     14.508          10.669          74%        3.8x9"),
         "net energy as '3.8x9'"),
        (lambda text: text.replace("tt      100      0.25 ", "tt      100      0.26 "), "0 rows of pfal_xor2"),
        (lambda text: text.replace("net (fJ)", "sum (fJ)"), "columns"),
        (lambda text: text.replace("net (fJ)", "nett (fJ)"), "text between columns"),
    ],
    ids=["no section", "garbled figure", "no row", "no net column", "garbled layout"],
)
def test_garbled_energy_grid_fails(tmp_path, change, message):
    path = tmp_path / "energy_table.rst"
    path.write_text(change(GRID.read_text()))
    with pytest.raises(sizing.SizingError, match=message):
        sizing.grid_energy("pfal_xor2", path)


def test_missing_energy_grid_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="no energy table"):
        sizing.grid_energy("pfal_xor2", tmp_path / "energy_table.rst")
