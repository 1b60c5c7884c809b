import os
import shutil
import subprocess
from pathlib import Path

import pytest

from block import stream

ROOT = Path(__file__).resolve().parents[1]
TECH_LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
ROW_CELLS = ["pfal_tap", "pfal_fill", "pfal_buf", "pfal_xor2", "pfal_maj3", "dcdb_xor2"]
LEFS = [TECH_LEF, ROOT / "lef" / "herecov_site.lef"] + [ROOT / "lef" / f"{cell}.lef" for cell in ROW_CELLS]
BUILD = ROOT / "build"

# One pfal_buf in two rows of a small floorplan, with one row and the cell turned as asked.
SCRIPT = """
foreach lef {{{lefs}}} {{ read_lef $lef }}
read_verilog {netlist}
link_design one
initialize_floorplan -site herecov_site -die_area {{0 0 20 12.6}} -core_area {{2.4 0 17.76 8.4}}
source {rows}
set block [ord::get_db_block]
set site [[lindex [$block getRows] 0] getSite]
foreach row [$block getRows] {{ odb::dbRow_destroy $row }}
foreach index {{0 1}} {{
  set orient [expr {{$index == {row} ? "{row_orient}" : "R0"}}]
  odb::dbRow_create $block ROW_$index $site 2400 [expr {{$index * 4200}}] $orient HORIZONTAL 32 480
}}
set inst [$block findInst buffer]
$inst setOrient {cell_orient}
$inst setLocation 2400 0
$inst setPlacementStatus PLACED
foreach line [herecov::flipped $block] {{ puts "flipped: $line" }}
"""

NETLIST = """module one (A, A_b, Y, Y_b);
  input A, A_b;
  output Y, Y_b;
  pfal_buf buffer (.A(A), .A_b(A_b), .Y(Y), .Y_b(Y_b));
endmodule
"""


def flipped(tmp_path, row=1, row_orient="R0", cell_orient="R0"):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    (tmp_path / "one.v").write_text(NETLIST)
    script = SCRIPT.format(lefs=" ".join(map(str, LEFS)), netlist=tmp_path / "one.v", rows=ROOT / "block" / "rows.tcl",
                           row=row, row_orient=row_orient, cell_orient=cell_orient)
    (tmp_path / "check.tcl").write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", str(tmp_path / "check.tcl")],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line.split(": ", 1)[1] for line in result.stdout.splitlines() if line.startswith("flipped: ")]


def test_rows_in_r0_with_an_upright_cell_pass(tmp_path):
    assert flipped(tmp_path) == []


@pytest.mark.parametrize("orient", ["MX", "R180"])
def test_a_cell_upside_down_fails(tmp_path, orient):
    assert f"buffer is placed {orient} in an R0 row" in flipped(tmp_path, row=1, cell_orient=orient)


def test_a_cell_mirrored_left_to_right_passes(tmp_path):
    assert flipped(tmp_path, row=1, cell_orient="MY") == []


def test_a_row_flipped_fails(tmp_path):
    assert flipped(tmp_path, row=1, row_orient="MX") == ["row ROW_1 is MX, not R0"]


# stream

def test_stream_fails_on_a_missing_input(tmp_path):
    with pytest.raises(RuntimeError, match="missing input"):
        stream.stream(tmp_path / "6_final.def", tmp_path / "6_final.gds", LEFS, [])


def test_stream_fails_when_a_cell_has_no_gds(tmp_path):
    final = BUILD / "block" / "6_final.def"
    assert final.is_file(), f"no {final}; run make block"
    cells = [BUILD / "gds" / f"{cell}.gds" for cell in ROW_CELLS if cell != "pfal_maj3"]
    with pytest.raises(RuntimeError, match="pfal_maj3 has no layout"):
        stream.stream(final, tmp_path / "6_final.gds", LEFS, cells)


def test_stream_takes_every_cell_from_its_gds(tmp_path):
    import klayout.db as db

    final = BUILD / "block" / "6_final.def"
    assert final.is_file(), f"no {final}; run make block"
    cells = [BUILD / "gds" / f"{cell}.gds" for cell in ROW_CELLS]
    assert stream.stream(final, tmp_path / "6_final.gds", LEFS, cells) == "herecov_block"
    layout = db.Layout()
    layout.read(str(tmp_path / "6_final.gds"))
    for name in ROW_CELLS:
        drawn = db.Layout()
        drawn.read(str(BUILD / "gds" / f"{name}.gds"))
        streamed = layout.cell(name)
        assert streamed is not None, name
        assert streamed.bbox() == drawn.top_cell().bbox(), name


# rows of the stages

ROWS_SCRIPT = """
foreach lef {{{lefs}}} {{ read_lef $lef }}
read_verilog {netlist}
link_design stages
source {rows}
if {{[catch {{herecov::stage_rows [ord::get_db_block] 8}} rows]}} {{
  puts "error: $rows"
}} else {{
  dict for {{name row}} $rows {{ puts "row: $name $row" }}
}}
"""


def stage_rows(tmp_path, body):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not on the PATH")
    netlist = ("module stages (D, D_b, Y, Y_b, PCK1, PCK2, PCK3, PCK4);\n  input D, D_b;\n  output Y, Y_b;\n"
               "  inout PCK1, PCK2, PCK3, PCK4;\n" + body + "endmodule\n")
    (tmp_path / "stages.v").write_text(netlist)
    script = ROWS_SCRIPT.format(lefs=" ".join(map(str, LEFS)), netlist=tmp_path / "stages.v", rows=ROOT / "block" / "rows.tcl")
    (tmp_path / "rows.tcl").write_text(script)
    result = subprocess.run(["openroad", "-exit", "-no_init", str(tmp_path / "rows.tcl")],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    errors = [line[len("error: "):] for line in result.stdout.splitlines() if line.startswith("error: ")]
    rows = dict(line.split()[1:] for line in result.stdout.splitlines() if line.startswith("row: "))
    return errors, {name: int(row) for name, row in rows.items()}


def buffer(name, source, out, phase):
    return f"  pfal_buf {name} (.A({source}), .A_b({source}_b), .Y({out}), .Y_b({out}_b), .PCK(PCK{phase}));\n"


def test_each_stage_sits_under_the_one_it_drives(tmp_path):
    # a branch of four from D into A of a gate on PCK1, whose B takes D itself
    body = (buffer("late_1", "D", "n1", 1) + buffer("late_2", "n1", "n2", 2) + buffer("late_3", "n2", "n3", 3)
            + buffer("late_4", "n3", "n4", 4)
            + "  pfal_xor2 gate (.A(n4), .A_b(n4_b), .B(D), .B_b(D_b), .Y(Y), .Y_b(Y_b), .PCK(PCK1));\n")
    assert stage_rows(tmp_path, body) == ([], {"late_1": 0, "late_2": 1, "late_3": 2, "late_4": 3, "gate": 4})


def test_an_output_into_two_inputs_has_no_row(tmp_path):
    body = (buffer("first", "D", "n1", 1) + buffer("second", "n1", "Y", 2)
            + "  pfal_buf spare (.A(n1), .A_b(n1_b), .PCK(PCK2));\n")
    errors, _ = stage_rows(tmp_path, body)
    assert errors == ["first drives second, spare; the rows need one load an output"]
