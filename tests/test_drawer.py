import itertools
import json
import pathlib
import re
import subprocess

import pytest

from herecov.cells import build, dcdb, gate, lef, pfal
from herecov.cells import template as t
from herecov.cells.gate import ALWAYS, NEVER, Gate, Output, parallel, series
from herecov.sim import pipeline

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESCRIPTIONS = {**pfal.DESCRIPTIONS, **dcdb.DESCRIPTIONS}


# descriptions

@pytest.mark.parametrize("name", sorted(DESCRIPTIONS))
def test_description_has_the_function_of_the_pipeline_bench(name):
    (output,) = DESCRIPTIONS[name].outputs
    spec = pipeline.CELLS[name]
    assert DESCRIPTIONS[name].inputs == spec.inputs
    for bits in itertools.product((0, 1), repeat=len(spec.inputs)):
        assert bool(output.function(*bits)) == bool(spec.function(*bits)), bits


@pytest.mark.parametrize("name", sorted(DESCRIPTIONS))
def test_description_gives_its_function(name):
    gate.check(DESCRIPTIONS[name])


@pytest.mark.parametrize("name, devices, shared", [
    ("pfal_buf", 2, set()),
    ("pfal_xor2", 6, {"A", "A_b"}),
    ("pfal_maj3", 10, set()),
    ("dcdb_xor2", 6, {"A", "A_b"}),
])
def test_first_level_devices_shared_as_the_schematics_have_them(name, devices, shared):
    found = gate.tree_devices(DESCRIPTIONS[name], DESCRIPTIONS[name].outputs[0])
    assert len(found) == devices
    assert {d.gate for d in found if d.trees == frozenset("tc")} == shared


# f = A B + A_b C, written so that each tree alone gives it, but with the A device shared its inner
# node reaches Y through A_b and Y_b through A_b as well.
SNEAKY = Output("Y", lambda a, b, c: a & b | (1 - a) & c,
                true=parallel(series("A", parallel("B", "A_b")), series("A_b", "C")),
                complement=parallel(series("A", parallel("B_b", "A_b")), series("A_b", "C_b")))


def test_drawer_keeps_a_sneaky_first_level_device_apart():
    described = Gate("sneaky", ("A", "B", "C"), (SNEAKY,))
    devices = gate.tree_devices(described, SNEAKY)
    a_devices = [d for d in devices if d.gate == "A"]
    assert len(a_devices) == 2 and all(len(d.trees) == 1 for d in a_devices)
    assert [d.trees for d in devices if d.gate == "A_b" and d.first] == [frozenset("tc")]


def test_sneak_check_finds_the_joined_outputs():
    described = Gate("sneaky", ("A", "B", "C"), (SNEAKY,))
    forced = gate.tree_devices(described, Output(**{**SNEAKY.__dict__, "shared": ()}))
    a, other = [d for d in forced if d.gate == "A" and d.first]
    merged = [gate.Device(d.gate, other.drain if d.source == a.drain else d.source,
                          other.drain if d.drain == a.drain else d.drain, d.first, d.trees) for d in forced if d is not a]
    assert gate.sneak(described, merged, "Y", "Y_b", SNEAKY.function) == "Y and Y_b are joined for A = 0, B = 0, C = 0"
    assert gate.sneak(described, forced, "Y", "Y_b", SNEAKY.function) is None


# Shapes of the next six cells, which the description has to take; only the four above are drawn.
def xor3(name, a, b, c):
    true = parallel(series(a, parallel(series(b, c), series(f"{b}_b", f"{c}_b"))),
                    series(f"{a}_b", parallel(series(b, f"{c}_b"), series(f"{b}_b", c))))
    complement = parallel(series(a, parallel(series(b, f"{c}_b"), series(f"{b}_b", c))),
                          series(f"{a}_b", parallel(series(b, c), series(f"{b}_b", f"{c}_b"))))
    return Output(name, lambda x, y, z: x ^ y ^ z, true, complement)


def maj3(name, a, b, c):
    return Output(name, lambda x, y, z: x & y | y & z | z & x,
                  parallel(series(parallel(a, b), c), series(a, b)),
                  parallel(series(parallel(f"{a}_b", f"{b}_b"), f"{c}_b"), series(f"{a}_b", f"{b}_b")))


XOR3 = xor3("Y", "A", "B", "C")
NEXT = {
    "pfal_xor3": Gate("pfal_xor3", ("A", "B", "C"), (XOR3,)),
    "pfal_fa": Gate("pfal_fa", ("A", "B", "CI"), (xor3("S", "A", "B", "CI"), maj3("CO", "A", "B", "CI"))),
    "pfal_tie": Gate("pfal_tie", (), (Output("HI", lambda: 1, ALWAYS, NEVER, complement_name="LO"),)),
    "dcdb_buf": Gate("dcdb_buf", ("A",), pfal.PFAL_BUF.outputs, foot=True),
    "dcdb_maj3": Gate("dcdb_maj3", ("A", "B", "C"), (maj3("Y", "A", "B", "C"),), foot=True),
    "dcdb_xor3": Gate("dcdb_xor3", ("A", "B", "C"), (XOR3,), foot=True),
}


def test_maj3_of_the_next_cells_is_the_library_one():
    library = pfal.PFAL_MAJ3.outputs[0]
    ours = maj3("Y", "A", "B", "C")
    assert (ours.true, ours.complement) == (library.true, library.complement)


@pytest.mark.parametrize("name", sorted(NEXT))
def test_next_cells_fit_the_description(name):
    gate.check(NEXT[name])


def test_xor3_shares_its_first_two_levels():
    devices = gate.tree_devices(NEXT["pfal_xor3"], XOR3)
    assert len(devices) == 14
    assert sorted(d.gate for d in devices if d.trees == frozenset("tc")) == ["A", "A_b", "B", "B", "B_b", "B_b"]
    assert gate.sneak(NEXT["pfal_xor3"], devices, "Y", "Y_b", XOR3.function) is None


@pytest.mark.parametrize("name, message", [
    ("pfal_fa", "one latch per cell, and this cell has 2 outputs"),
    ("pfal_tie", "not a tie to PCK or VSS"),
])
def test_drawer_says_what_it_does_not_draw_yet(name, message):
    with pytest.raises(gate.DescriptionError, match=message):
        gate.draw(NEXT[name], gate.Widths(0.5, None, 0.3, 0.5))


# refused descriptions and widths, before any file is written

def described(output, name="probe", inputs=("A", "B")):
    def generator(tree_width: float = 0.5, first_width: float | None = None, nmos_width: float = 0.3,
                  pmos_width: float = 0.5):
        return gate.draw(Gate(name, inputs, (output,)), gate.Widths(tree_width, first_width, nmos_width, pmos_width))
    return generator


XOR = pfal.PFAL_XOR2.outputs[0]
REFUSED = {
    "unknown input": (Output("Y", XOR.function, parallel(series("A", "C_b"), series("A_b", "B")), XOR.complement),
                      "names unknown input C_b"),
    "no tree": (Output("Y", XOR.function, XOR.true, None), "output Y has no complement tree"),
    "wrong function": (Output("Y", XOR.function, parallel(series("A", "B"), series("A_b", "B")), XOR.complement),
                       "do not give its function for A = 1, B = 0"),
    "sneak path": (Output(**{**SNEAKY.__dict__, "shared": ("A",)}),
                   "sharing the first-level A device between Y and Y_b makes a sneak path: Y and Y_b are joined for "
                   "A = 0, B = 0, C = 0"),
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_refused_description_writes_nothing(tmp_path, monkeypatch, capsys, case):
    output, message = REFUSED[case]
    inputs = ("A", "B", "C") if case == "sneak path" else ("A", "B")
    monkeypatch.setitem(build.GENERATORS, "probe", described(output, inputs=inputs))
    code = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "pfal_tap", "probe"])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


@pytest.mark.parametrize("request_text, message", [
    ("pfal_xor2:tree_width=0.502", "tree_width = 0.502 um is off the 5 nm grid"),
    ("pfal_xor2:first_width=0.512", "first_width = 0.512 um is off the 5 nm grid"),
    ("pfal_xor2:first_width=1.155", "first_width = 1.155 um does not fit the template band (at most 1.15 um)"),
    ("pfal_maj3:tree_width=1.155", "tree_width = 1.155 um does not fit the template band (at most 1.15 um)"),
    ("pfal_maj3:nmos_width=1.025", "nmos_width = 1.025 um does not fit the template band (at most 1.02 um)"),
    ("pfal_buf:pmos_width=0.915", "pmos_width = 0.915 um does not fit the template band (at most 0.91 um)"),
    ("pfal_xor2:first_width=0.295", "first_width = 0.295 um is below the least contacted width"),
    ("pfal_buf:first_width=0.4", "name the same devices"),
    ("pfal_buf:tree_width=0.6,first_width=0.5", "name the same devices"),
    ("dcdb_xor2:foot_width=0.35", "foot_width = 0.35 um does not fit the template band (at most 0.3 um)"),
    ("dcdb_xor2:nmos_width=0.625,foot_width=0.3", "nmos_width = 0.625 um does not fit the template band (at most 0.62 um)"),
])
def test_refused_width_writes_nothing(tmp_path, capsys, request_text, message):
    code = build.main(["--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef"), "pfal_tap", request_text])
    assert code == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "gds").exists() and not (tmp_path / "lef").exists()


def test_buffer_takes_equal_first_and_tree_widths():
    assert pfal.pfal_buf(tree_width=0.4, first_width=0.4).boxes == pfal.pfal_buf(tree_width=0.4).boxes


# every width drawn and checked by signoff's drc and lvs

SIZES = {
    "pfal_buf": [dict(tree_width=t.MIN_WIDTH), dict(tree_width=0.4, nmos_width=0.5, pmos_width=0.3),
                 dict(tree_width=1.15, nmos_width=1.02, pmos_width=0.91)],
    "pfal_xor2": [dict(tree_width=t.MIN_WIDTH, nmos_width=0.4, pmos_width=0.3), dict(tree_width=0.7),
                  dict(tree_width=1.15, nmos_width=0.5), dict(first_width=0.3, tree_width=1.05),
                  dict(first_width=1.05, tree_width=0.3), dict(first_width=0.5, tree_width=0.7, pmos_width=0.91)],
    "pfal_maj3": [dict(tree_width=t.MIN_WIDTH, pmos_width=0.5), dict(tree_width=0.5, nmos_width=0.45),
                  dict(tree_width=0.9), dict(first_width=0.3, tree_width=1.15), dict(first_width=1.15, tree_width=0.3),
                  dict(first_width=0.7, tree_width=0.5, nmos_width=0.5, pmos_width=0.5)],
    "dcdb_xor2": [dict(tree_width=t.MIN_WIDTH), dict(tree_width=1.15, nmos_width=0.62, foot_width=0.62),
                  dict(first_width=0.5, tree_width=1.05, nmos_width=0.4, foot_width=0.35)],
}


def widths_of(name: str, size: dict) -> dict:
    """The widths of a size, with the generator's defaults for the rest."""
    import inspect
    defaults = {key: p.default for key, p in inspect.signature(build.GENERATORS[name]).parameters.items()}
    widths = {**defaults, **size}
    if widths["first_width"] is None:
        widths["first_width"] = widths["tree_width"]
    return widths


def schematic(name: str, renamed: str, widths: dict) -> str:
    """The committed schematic with the size's widths: first-level tree devices touch PCK, the latch
    NMOS pair has Y or Y_b on its gate and MD has FOOT on its gate."""
    lines = []
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            line = line.replace(name, renamed, 1)
        elif line[:1].upper() == "M":
            _, drain, gate_net, source, _, model = line.split()[:6]
            if model == "sg13_lv_pmos":
                width = widths["pmos_width"]
            elif gate_net == "FOOT":
                width = 2 * widths["foot_width"]
            elif gate_net in ("Y", "Y_b"):
                width = widths["nmos_width"]
            elif "PCK" in (drain, source):
                width = widths["first_width"]
            else:
                width = widths["tree_width"]
            line, count = re.subn(r"\bw=\S+", f"w={width:.3f}u", line)
            assert count == 1, line
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_schematic_of_a_size_sets_each_level():
    text = schematic("pfal_maj3", "maj3_probe", widths_of("pfal_maj3", dict(first_width=0.3, tree_width=1.15)))
    widths = dict(re.findall(r"^(M\w+) .* w=(\S+)", text, flags=re.M))
    assert {widths[d] for d in ("MF1", "MF2", "MF4", "MFB1", "MFB2", "MFB4")} == {"0.300u"}
    assert {widths[d] for d in ("MF3", "MF5", "MFB3", "MFB5")} == {"1.150u"}
    assert {widths[d] for d in ("MP1", "MP2", "MN1", "MN2")} == {"0.300u"}
    assert ".SUBCKT maj3_probe " in text


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """Every size drawn under its own name, with its schematic and LEF, and signoff's drc and lvs on them."""
    folder = tmp_path_factory.mktemp("sweep")
    names = ["pfal_tap"]
    blocks = []
    tap = build.GENERATORS["pfal_tap"]()
    tap.write_gds(str(folder / "pfal_tap.gds"))
    (folder / "pfal_tap.lef").write_text(lef.macro(tap))
    (folder / "pfal_tap.cdl").write_text((ROOT / "cells" / "pfal_tap.cdl").read_text())
    for name, sizes in SIZES.items():
        for number, size in enumerate(sizes):
            renamed = f"{name}_s{number}"
            cell = build.GENERATORS[name](**size)
            cell.name = renamed
            cell.write_gds(str(folder / f"{renamed}.gds"))
            (folder / f"{renamed}.lef").write_text(lef.macro(cell))
            (folder / f"{renamed}.cdl").write_text(schematic(name, renamed, widths_of(name, size)))
            names.append(renamed)
            blocks.append(f'[[cell]]\nname = "{renamed}"\n' + ('parasitics = "rc"\n' if name == "pfal_maj3" else ""))
    config = folder / "sweep.toml"
    config.write_text("\n".join([
        f'include = "{ROOT / "signoff" / "herecov.limits.toml"}"',
        "",
        "[library]",
        f"cells = {json.dumps(names)}",
        f'layout = "{folder}/{{cell}}.gds"',
        f'schematic = "{folder}/{{cell}}.cdl"',
        f'lef = ["{folder}/{{cell}}.lef", "{ROOT / "lef" / "herecov_site.lef"}"]',
        'tap = "pfal_tap"',
        'bias = {VDC = "vdc"}',
        'joined = ["PCK"]',
        "",
        *blocks,
    ]))
    result = subprocess.run(["signoff", "run", str(config), "--only", "drc,lvs", "-j", "3", "--out", str(folder / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=1800)
    return names, result


@pytest.mark.parametrize("check", ["drc", "lvs"])
def test_every_size_is_clean(sweep, check):
    names, result = sweep
    lines = result.stdout.splitlines()
    verdict = [line for line in lines if line.startswith(("PASS", "FAIL")) and line.split()[1] == check]
    assert verdict, result.stdout + result.stderr
    assert verdict[0].startswith("PASS"), result.stdout
    passed, total = map(int, re.search(r"(\d+) of (\d+) items passed", verdict[0]).groups())
    assert passed == total >= len(names)
