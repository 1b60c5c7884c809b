import os
import re
from pathlib import Path

import pytest

from block import rails

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "rails"
BUILD = ROOT / "build" / "block"
DOCUMENT = ROOT / "doc" / "block_rails.rst"
LIBS = [ROOT / "lib" / "herecov_tt.lib", ROOT / "lib" / "herecov_ss.lib"]

# The case libraries give pfal_buf 1.00 fF on A and 5.00 fF of max_capacitance at tt, and 0.90 fF
# and 4.90 fF at ss, so a pfal_buf into a pfal_buf has 4 fF of wire at both corners. pfal_xor2's
# B takes 4.00 fF at tt and 4.20 fF at ss.
COMPONENTS = {"first": "pfal_buf", "second": "pfal_buf", "gate": "pfal_xor2", "tap": "pfal_tap"}


def layout(nets, components=COMPONENTS):
    """A routed DEF as OpenROAD writes it, with connections only, from {net: (wire in fF, pins)}."""
    lines = ["VERSION 5.8 ;", "DESIGN rails ;", "UNITS DISTANCE MICRONS 1000 ;", "DIEAREA ( 0 0 ) ( 20000 20000 ) ;",
             f"COMPONENTS {len(components)} ;"]
    lines += [f"    - {name} {cell} + PLACED ( 0 0 ) N ;" for name, cell in components.items()]
    lines += ["END COMPONENTS", f"NETS {len(nets) + 1} ;"]
    for name, (_, pins) in nets.items():
        lines.append(f"    - {name} {' '.join(f'( {instance} {pin} )' for instance, pin in pins)} + USE SIGNAL")
        lines.append("      + ROUTED Metal2 ( 240 210 ) ( * 2310 ) ;")
    lines += ["    - PCK1 ( first PCK ) ( second PCK ) ( gate PCK ) ( tap PCK ) + USE POWER ;", "END NETS", "END DESIGN"]
    return "\n".join(lines) + "\n"


def wiring(nets, unit="PF"):
    """A SPEF as OpenRCX writes it, with each net's wire split between a ground and a coupling capacitance."""
    scale = {"PF": 1e-3, "FF": 1.0}[unit]
    names = {}
    for name, (_, pins) in nets.items():
        names.setdefault(name, f"*{len(names) + 1}")
        for instance, _ in pins:
            if instance != "PIN":
                names.setdefault(instance, f"*{len(names) + 1}")
    lines = ['*SPEF "ieee 1481-1999"', '*DESIGN "rails"', f"*C_UNIT 1 {unit}", "*R_UNIT 1 OHM", "", "*NAME_MAP"]
    lines += [f"{index} {name}" for name, index in names.items()]
    for name, (wire, pins) in nets.items():
        net = names[name]
        lines += ["", f"*D_NET {net} {wire * scale:.6g}", "*CONN"]
        for instance, pin in pins:
            if instance == "PIN":
                lines.append(f"*P {pin} O")
            else:
                direction = "O" if pin.startswith("Y") else "I"
                lines.append(f"*I {names[instance]}:{pin} {direction} *D {COMPONENTS.get(instance, 'pfal_buf')}")
        lines += ["*CAP", f"1 {net}:1 {0.4 * wire * scale:.6g}", f"2 {net}:1 PCK1 {0.6 * wire * scale:.6g}",
                  "*RES", f"1 {net}:1 {net}:2 20", "*END"]
    return "\n".join(lines) + "\n"


def check(folder, capsys, nets, spef=None, libs=None, pending=None, components=COMPONENTS, write=False):
    """Exit code, standard output and standard error of the check on these nets."""
    (folder / "block.def").write_text(layout(nets, components))
    (folder / "block.spef").write_text(wiring(nets) if spef is None else spef)
    libs = libs or [CASES / "tt.lib", CASES / "ss.lib"]
    argv = [str(folder / "block.def"), str(folder / "block.spef"), *map(str, libs)]
    if pending is not None:
        (folder / "pending").write_text(pending)
        argv += ["--pending", str(folder / "pending")]
    if write:
        argv += ["--write", str(folder / "rails.rst")]
    code = rails.main(argv)
    printed = capsys.readouterr()
    return code, printed.out, printed.err


def buffer_net(wire):
    return {"first_Y": (wire, [("first", "Y"), ("second", "A")])}


# the limit

@pytest.mark.parametrize("wire", [3.999, 4.0])
def test_rail_at_or_just_under_its_limit_passes(tmp_path, capsys, wire):
    code, out, err = check(tmp_path, capsys, buffer_net(wire))
    assert (code, err) == (0, "")
    assert f"first_Y  first (pfal_buf)  {wire:.2f}" in out


def test_rail_just_past_its_limit_fails_at_both_corners(tmp_path, capsys):
    code, _, err = check(tmp_path, capsys, buffer_net(4.001))
    assert code == 1
    assert ("error: first_Y (first pfal_buf Y): 5.00 fF at tt (4.00 fF of wire, 1.00 fF on second A), "
            "over its max_capacitance of 5.00 fF") in err
    assert "error: first_Y (first pfal_buf Y): 4.90 fF at ss" in err


def test_heavier_corner_alone_fails(tmp_path, capsys):
    # pfal_xor2's B is heavier at ss, so 0.95 fF of wire is over at ss and under at tt.
    code, _, err = check(tmp_path, capsys, {"second_Y": (0.95, [("second", "Y"), ("gate", "B")])})
    assert code == 1
    assert "at ss" in err and "at tt" not in err


def test_every_sink_counts(tmp_path, capsys):
    nets = {"first_Y": (1.0, [("first", "Y"), ("second", "A"), ("gate", "A")])}
    code, _, err = check(tmp_path, capsys, nets)
    assert code == 0
    nets = {"first_Y": (2.001, [("first", "Y"), ("second", "A"), ("gate", "A")])}
    code, _, err = check(tmp_path, capsys, nets)
    assert code == 1 and "3.00 fF on second A, gate A" in err


def test_port_adds_no_pin_capacitance(tmp_path, capsys):
    code, out, err = check(tmp_path, capsys, {"OUT": (4.899, [("first", "Y"), ("PIN", "OUT")])})
    assert (code, err) == (0, "")
    code, _, err = check(tmp_path, capsys, {"OUT": (4.901, [("first", "Y"), ("PIN", "OUT")])})
    assert code == 1 and "4.90 fF at ss (4.90 fF of wire, port OUT)" in err


def test_spef_in_femtofarads_reads_the_same(tmp_path, capsys):
    code, _, _ = check(tmp_path, capsys, buffer_net(4.001), spef=wiring(buffer_net(4.001), unit="FF"))
    assert code == 1
    code, _, _ = check(tmp_path, capsys, buffer_net(3.999), spef=wiring(buffer_net(3.999), unit="FF"))
    assert code == 0


# the largest rails, whichever order the files list them in

NETS = {
    "first_Y": (2.0, [("first", "Y"), ("second", "A")]),
    "second_Y": (0.5, [("second", "Y"), ("gate", "B")]),
}


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_largest_share_comes_first_with_its_worst_corner(tmp_path, capsys, order):
    nets = NETS if order == "as listed" else dict(reversed(NETS.items()))
    code, out, _ = check(tmp_path, capsys, nets)
    assert code == 0
    rows = [line for line in out.splitlines() if line.startswith(("first_Y", "second_Y"))]

    # second_Y: 4.50 / 5.00 at tt and 4.70 / 4.90 at ss; first_Y: 3.00 / 5.00 and 2.90 / 4.90.
    assert rows[0].split()[0] == "second_Y" and rows[0].endswith("96% at ss")
    assert rows[1].split()[0] == "first_Y" and rows[1].endswith("60% at tt")
    assert out.startswith("2 rails, 0 of them over their limit (0 at tt, 0 at ss). They carry 2.50 fF of wire, 1.25 fF a rail.")


@pytest.mark.parametrize("order", ["as listed", "reversed"])
def test_each_rail_over_is_named(tmp_path, capsys, order):
    nets = {"first_Y": (4.5, [("first", "Y"), ("second", "A")]), "second_Y": (0.2, [("second", "Y"), ("gate", "B")]),
            "gate_Y": (1.0, [("gate", "Y"), ("first", "A")])}
    nets = nets if order == "as listed" else dict(reversed(nets.items()))
    code, out, err = check(tmp_path, capsys, nets)
    assert code == 1
    assert "error: first_Y " in err and "error: gate_Y " not in err and "error: second_Y " not in err
    assert "3 rails, 1 of them over their limit (1 at tt, 1 at ss)" in out


def test_written_page_says_how_it_was_made(tmp_path, capsys):
    check(tmp_path, capsys, NETS, write=True)
    text = (tmp_path / "rails.rst").read_text()
    assert text.startswith(rails.HEADER)
    assert "second_Y  second (pfal_buf)  0.50" in text


# open items

OVER = {"first_Y": (4.5, [("first", "Y"), ("second", "A")]), "second_Y": (0.5, [("second", "Y"), ("gate", "B")])}


def test_rail_over_and_listed_is_open(tmp_path, capsys):
    code, out, err = check(tmp_path, capsys, OVER, pending="herecov-brief:rail:first_Y  over, see the doc\n")
    assert (code, err) == (0, "")
    assert "open: first_Y (first pfal_buf Y): 5.50 fF at tt" in out


def test_rail_over_and_not_listed_fails_and_gives_its_row(tmp_path, capsys):
    code, _, err = check(tmp_path, capsys, OVER, pending="herecov-brief:rail:second_Y  over, see the doc\n")
    assert code == 1
    assert "error: first_Y " in err
    assert "pending: herecov-brief:rail:first_Y over the max_capacitance of pfal_buf Y at tt and ss" in err
    assert "error: " + str(tmp_path / "pending") + " lists herecov-brief:rail:second_Y, under which nothing fails" in err


def test_row_for_a_rail_that_does_not_exist_fails(tmp_path, capsys):
    pending = "herecov-brief:rail:first_Y  over\nherecov-brief:rail:gone_Y  over\n"
    code, _, err = check(tmp_path, capsys, OVER, pending=pending)
    assert code == 1 and "herecov-brief:rail:gone_Y, under which nothing fails" in err


# inputs that the check cannot read

def garble(path, folder, old, new):
    text = path.read_text()
    assert old in text
    (folder / path.name).write_text(text.replace(old, new, 1))
    return folder / path.name


def spef_with(old, new, nets=None):
    text = wiring(nets or buffer_net(3.0))
    assert old in text
    return text.replace(old, new, 1)


def case_lib(corner, old, new):
    return lambda folder: {"libs": [garble(CASES / f"{name}.lib", folder, old, new) if name == corner else CASES / f"{name}.lib"
                                    for name in ("tt", "ss")]}


# case: (what the error says, the inputs that differ from a good case)
UNREADABLE = {
    "garbled capacitance line": ("'0.00x12' is not a number",
                                 lambda folder: {"spef": spef_with("1 *1:1 0.0012", "1 *1:1 0.00x12")}),
    "capacitance line cut": ("*CAP lines add up to", lambda folder: {"spef": spef_with("1 *1:1 0.0012\n", "")}),
    "total that is no number": ("'three' is not a number",
                                lambda folder: {"spef": spef_with("*D_NET *1 0.003", "*D_NET *1 three")}),
    "no *END": ("without its *END", lambda folder: {"spef": spef_with("*END\n", "")}),
    "no *C_UNIT": ("no readable *C_UNIT", lambda folder: {"spef": spef_with("*C_UNIT 1 PF\n", "")}),
    "unknown capacitance unit": ("no readable *C_UNIT", lambda folder: {"spef": spef_with("*C_UNIT 1 PF", "*C_UNIT 1 NF")}),
    "empty SPEF": ("no readable *C_UNIT", lambda folder: {"spef": ""}),
    "net missing from the SPEF": ("net first_Y has no D_NET",
                                  lambda folder: {"spef": wiring({"other": (3.0, [("second", "Y"), ("gate", "A")])})}),
    "SPEF with another sink": ("the SPEF connects",
                               lambda folder: {"spef": wiring({"first_Y": (3.0, [("first", "Y"), ("gate", "A")])})}),
    "driver with no Liberty cell": ("a pfal_maj3, which tt's Liberty file lacks",
                                    lambda folder: {"components": {**COMPONENTS, "first": "pfal_maj3"}}),
    "sink with no Liberty pin": ("pfal_buf has no pin C",
                                 lambda folder: {"nets": {"first_Y": (3.0, [("first", "Y"), ("second", "C")])}}),
    "two drivers": ("has 2 drivers",
                    lambda folder: {"nets": {"first_Y": (3.0, [("first", "Y"), ("second", "Y"), ("gate", "A")])}}),
    "no max_capacitance": ("pin Y has no max_capacitance at tt",
                           case_lib("tt", "pin (Y) { direction : output; max_capacitance : 0.00500; }",
                                    "pin (Y) { direction : output; }")),
    "garbled max_capacitance": ("has max_capacitance '0.0o490'",
                                case_lib("ss", "max_capacitance : 0.00490", "max_capacitance : 0.0o490")),
    "garbled pin capacitance": ("has capacitance '0.001.0'",
                                case_lib("tt", "pin (A) { direction : input; capacitance : 0.00100",
                                         "pin (A) { direction : input; capacitance : 0.001.0")),
    "no pin capacitance": ("pin A has no capacitance at tt",
                           case_lib("tt", "pin (A) { direction : input; capacitance : 0.00100; }",
                                    "pin (A) { direction : input; }")),
    "Liberty cut short": ("is not closed", case_lib("ss", "  }\n}\n", "  }\n")),
    "missing Liberty file": ("missing input", lambda folder: {"libs": [CASES / "tt.lib", folder / "absent.lib"]}),
    "one corner twice": ("share a corner", lambda folder: {"libs": [CASES / "tt.lib", CASES / "tt.lib"]}),
    "missing pending file": ("cannot read", lambda folder: {"pending_path": folder / "absent"}),
}


@pytest.mark.parametrize("case", UNREADABLE)
def test_input_that_cannot_be_read_fails(tmp_path, capsys, case):
    reason, make = UNREADABLE[case]
    options = make(tmp_path)
    nets = options.get("nets", buffer_net(3.0))
    if "pending_path" in options:
        (tmp_path / "block.def").write_text(layout(nets))
        (tmp_path / "block.spef").write_text(wiring(nets))
        code = rails.main([str(tmp_path / "block.def"), str(tmp_path / "block.spef"), str(CASES / "tt.lib"),
                           str(CASES / "ss.lib"), "--pending", str(options["pending_path"])])
        err = capsys.readouterr().err
    else:
        code, _, err = check(tmp_path, capsys, nets, spef=options.get("spef"), libs=options.get("libs"),
                             components=options.get("components", COMPONENTS))
    assert code == 2
    assert err.startswith("error: ") and reason in err


def test_garbled_def_connection_fails(tmp_path, capsys):
    (tmp_path / "block.def").write_text(layout(buffer_net(3.0)).replace("( second A )", "( second A"))
    (tmp_path / "block.spef").write_text(wiring(buffer_net(3.0)))
    code = rails.main([str(tmp_path / "block.def"), str(tmp_path / "block.spef"), str(CASES / "tt.lib"), str(CASES / "ss.lib")])
    assert code == 2


def test_missing_spef_fails(tmp_path, capsys):
    (tmp_path / "block.def").write_text(layout(buffer_net(3.0)))
    code = rails.main([str(tmp_path / "block.def"), str(tmp_path / "absent.spef"), str(CASES / "tt.lib")])
    assert code == 2
    assert "missing input" in capsys.readouterr().err


# the routed block

@pytest.fixture(scope="module")
def block():
    for name in ("6_final.def", "6_final.spef"):
        assert (BUILD / name).is_file(), f"no {BUILD / name}; run make block"
    corners = [rails.corner(path) for path in LIBS]
    cells, nets = rails.connections((BUILD / "6_final.def").read_text())
    found = rails.rails(cells, nets, rails.spef_wires((BUILD / "6_final.spef").read_text()), corners)
    return found, [each.name for each in corners]


def test_every_rail_over_its_limit_stands_in_pending(capsys):
    argv = [str(BUILD / "6_final.def"), str(BUILD / "6_final.spef"), *map(str, LIBS), "--pending", str(ROOT / "signoff" / "pending")]
    assert rails.main(argv) == 0, capsys.readouterr().err


def test_document_holds_the_rails_of_a_fresh_run(block):
    summary, lines = rails.table(*block)
    assert DOCUMENT.read_text() == f"{rails.HEADER}\n{summary}\n\n" + "\n".join(lines) + "\n"


def platform_capacitance():
    """Wire capacitance per um of each routing layer in pF, from the ORFS platform's setRC.tcl."""
    path = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "setRC.tcl"
    assert path.is_file(), f"no {path}"
    found = re.findall(r"^set_layer_rc -layer (Metal\d) -resistance \S+ -capacitance (\S+)$", path.read_text(), re.M)
    assert found, f"{path} gives no layer capacitance"
    return {layer: float(value) for layer, value in found}


def routed_length(def_text, net):
    """Length of the net's routed segments on each layer in um, from the DEF."""
    units = int(re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", def_text, re.M)[1])
    nets = def_text[def_text.index("\nNETS "):def_text.index("\nEND NETS")]
    entry = re.search(rf"^    - {re.escape(net)} (.*?);$", nets, re.M | re.S)[1]
    point = r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)"
    lengths = {}
    for layer, x0, y0, x1, y1 in re.findall(rf"(?:ROUTED|NEW)\s+(\w+)\s+{point}\s*{point}", entry):
        x1, y1 = (x0 if x1 == "*" else x1), (y0 if y1 == "*" else y1)
        lengths[layer] = lengths.get(layer, 0) + (abs(int(x1) - int(x0)) + abs(int(y1) - int(y0))) / units
    return lengths


def test_wire_capacitance_of_the_rails_agrees_with_their_length(block):
    # The platform's per-layer figures are fitted to whole extracted designs with their usual share
    # of coupling, so single rails scatter by about 30% around them and the sum over all rails is
    # what we compare. A factor of 2 either way falls outside the bounds.
    found, _ = block
    def_text = (BUILD / "6_final.def").read_text()
    per_um = platform_capacitance()
    by_hand = sum(length * per_um[layer] for rail in found for layer, length in routed_length(def_text, rail.net).items())
    extracted = sum(rail.wire for rail in found)
    assert 0.7 < extracted / (by_hand * 1e-12) < 1.4, (extracted, by_hand)
