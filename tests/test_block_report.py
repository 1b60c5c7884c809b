import re
from pathlib import Path

import pytest

from block import netlist, report

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "block"
DOCUMENT = ROOT / "doc" / "block_figures.rst"
ROW_CELLS = ["pfal_tap", "pfal_fill", "pfal_buf", "pfal_xor2", "pfal_maj3", "dcdb_xor2"]
LEFS = [ROOT / "lef" / "herecov_site.lef"] + [ROOT / "lef" / f"{cell}.lef" for cell in ROW_CELLS]


@pytest.fixture(scope="module")
def run():
    for name in ("flow.log", "6_final.def"):
        assert (BUILD / name).is_file(), f"no {BUILD / name}; run make block"
    return (BUILD / "flow.log").read_text(), (BUILD / "6_final.def").read_text()


def rows_of(text):
    """Figure and value of each row of a report table."""
    found = {}
    for line in text.splitlines():
        if line.startswith((".. ", "=", "figure ")) or not line.strip():
            continue
        name, value = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        found[name] = value
    return found


def test_document_holds_the_figures_of_a_fresh_run(run):
    fresh = rows_of(report.report(*run, LEFS))
    committed = rows_of(DOCUMENT.read_text())

    # Step times change from run to run, so only their names are compared.
    assert committed.keys() == fresh.keys()
    for name, value in fresh.items():
        if not name.endswith(" step"):
            assert committed[name] == value, name


def test_document_says_how_it_was_made():
    assert DOCUMENT.read_text().startswith(report.HEADER)


# second calculations

def routed_lengths(def_text):
    """Signal wire length per layer in um, summed from the DEF's routed segments."""
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", def_text, re.M)[1])
    nets = def_text[def_text.index("\nNETS "):def_text.index("\nEND NETS")]
    lengths = {}
    point = r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)"
    for layer, x0, y0, x1, y1 in re.findall(rf"(?:ROUTED|NEW)\s+(\w+)\s+{point}\s*{point}", nets):
        x1, y1 = (x0 if x1 == "*" else x1), (y0 if y1 == "*" else y1)
        length = abs(int(x1) - int(x0)) + abs(int(y1) - int(y0))
        lengths[layer] = lengths.get(layer, 0) + length / units
    return lengths


def test_wire_length_per_layer_agrees_with_the_def(run):
    figures = dict(report.figures(*run, LEFS))
    summed = routed_lengths(run[1])
    for layer in report.ROUTING_LAYERS:
        reported = float(figures[f"wire on {layer}"].split()[0])
        assert reported == pytest.approx(summed.get(layer, 0.0), rel=0.05, abs=2.0), layer


def taps_per_phase(def_text):
    """Taps in the two rows of each phase, counted from the DEF's rows and components."""
    rows = sorted({int(y) for y in re.findall(r"^ROW \S+ \S+ -?\d+ (-?\d+) ", def_text, re.M)})
    ys = [int(y) for y in re.findall(r"^\s*- \S+ pfal_tap\b[^;]*?\(\s*-?\d+\s+(-?\d+)\s*\)", def_text, re.M)]
    per_row = [ys.count(y) for y in rows]
    return [sum(per_row[k:k + report.ROWS_PER_PHASE]) for k in range(0, len(rows), report.ROWS_PER_PHASE)]


def test_utilisation_agrees_with_the_netlist(run):
    # Logic cells of each phase from the netlist's own table, plus the taps of its two rows from
    # the DEF, the endcaps and those that tapcell put in, over the two rows of the phase.
    figures = dict(report.figures(*run, LEFS))
    width = {cell: float(re.search(r"SIZE ([\d.]+) BY", (ROOT / "lef" / f"{cell}.lef").read_text())[1])
             for cell in ROW_CELLS}
    row_width = float(figures["die"].split()[0]) - 2 * 4.80
    counted = taps_per_phase(run[1])
    assert sum(counted) == int(figures["taps"])
    for phase in range(1, report.PHASES + 1):
        logic = sum(width[cell] for _, cell, stage_phase, _ in netlist.STAGES if stage_phase == phase)
        taps = counted[phase - 1] * width["pfal_tap"]
        expected = (logic + taps) / (report.ROWS_PER_PHASE * row_width)
        assert float(figures[f"utilisation of PHASE{phase}"]) == pytest.approx(expected, abs=0.005), phase


# garbled or short logs

@pytest.mark.parametrize("pattern, message", [
    (r"^Total wire length on LAYER Metal3 .*$", "wire length on Metal3"),
    (r"^Total wire length on LAYER .*$", "wire length per layer"),
    (r"^Metal2\s+Vertical.*$", "resources of Metal2"),
    (r"^=== block: done .*$", "before its last step"),
    (r"^=== block: .*$", "step lines"),
    (r"^.*TAP-000[45].*$", "tap count"),
    (r"^Total number of vias.*$", "via count"),
])
def test_log_without_a_section_fails(run, pattern, message):
    log = re.sub(pattern, "", run[0], flags=re.M)
    with pytest.raises(ValueError, match=message):
        report.report(log, run[1], LEFS)


def test_def_without_its_die_fails(run):
    with pytest.raises(ValueError, match="die area"):
        report.report(run[0], re.sub(r"^DIEAREA.*$", "", run[1], flags=re.M), LEFS)


def test_def_with_a_row_missing_fails(run):
    text = re.sub(r"^ROW ROW_7 .*$", "", run[1], count=1, flags=re.M)
    with pytest.raises(ValueError):
        report.report(run[0], text, LEFS)


def test_command_fails_on_a_missing_input(tmp_path, capsys):
    assert report.main([str(tmp_path / "flow.log"), str(tmp_path / "6_final.def"), *map(str, LEFS)]) == 2
    assert "missing input" in capsys.readouterr().err
