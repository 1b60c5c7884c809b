import re
from pathlib import Path

import pytest

from herecov.sim import cell_sizing, variant

CASES = Path(__file__).parent / "cases" / "variant"
XOR2 = cell_sizing.FIRST["pfal_xor2"]
MAJ3 = cell_sizing.FIRST["pfal_maj3"]


@pytest.mark.parametrize("value, text", [(0.3, "0.30u"), (1.24, "1.24u"), (0.305, "0.305u"), (2.0, "2.00u")])
def test_widths_keep_two_decimals(value, text):
    assert variant.microns(value) == text


def check(netlist, size):
    variant.check_netlist(netlist, cell_sizing.schematic(size), size.cell, size.label)


def test_netlist_split_by_wire_resistance_reads_as_its_ports():
    check(CASES / "pfal_maj3.spice", MAJ3)


def test_netlist_of_another_width_fails():
    with pytest.raises(variant.VariantError, match="not the devices of"):
        check(CASES / "pfal_maj3.spice", cell_sizing.Size("pfal_maj3", 1.15, 0.30, 0.50))


def tapered_xor2(tmp_path, first, rest):
    """The extracted pfal_xor2 with MA and MAB (X1, X6) at first and the rest of the tree at rest."""
    lines = []
    for line in (CASES / "pfal_xor2.spice").read_text().splitlines():
        if "w=1.05u" in line:
            line = line.replace("w=1.05u", f"w={first}u" if line.split()[0] in ("X1", "X6") else f"w={rest}u")
        lines.append(line)
    path = tmp_path / "pfal_xor2.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tapered_netlist_matches_its_size(tmp_path):
    check(tapered_xor2(tmp_path, 0.7, 0.4), cell_sizing.Size("pfal_xor2", 0.40, 0.30, 0.50, first_width=0.70))


def test_taper_the_other_way_round_fails(tmp_path):
    with pytest.raises(variant.VariantError, match="not the devices of"):
        check(tapered_xor2(tmp_path, 0.4, 0.7), cell_sizing.Size("pfal_xor2", 0.40, 0.30, 0.50, first_width=0.70))


def test_netlist_with_a_missing_device_fails(tmp_path):
    path = tmp_path / "pfal_xor2.spice"
    path.write_text(re.sub(r"^X9 .*\n", "", (CASES / "pfal_xor2.spice").read_text(), flags=re.M))
    with pytest.raises(variant.VariantError, match="not the devices of"):
        check(path, XOR2)


def test_netlist_with_a_device_on_another_port_fails(tmp_path):
    path = tmp_path / "pfal_xor2.spice"
    path.write_text((CASES / "pfal_xor2.spice").read_text().replace("X1 n1 A PCK", "X1 n1 B PCK"))
    with pytest.raises(variant.VariantError, match="not the devices of"):
        check(path, XOR2)


def test_netlist_with_a_resistor_between_ports_fails(tmp_path):
    path = tmp_path / "pfal_maj3.spice"
    path.write_text((CASES / "pfal_maj3.spice").read_text().replace(".ends", "Rshort Y Y_b 1\n.ends"))
    with pytest.raises(variant.VariantError, match="joins ports Y, Y_b"):
        check(path, MAJ3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(variant.VariantError, match="no extracted netlist"):
        check(tmp_path / "pfal_xor2.spice", XOR2)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "pfal_xor2.spice"
    path.write_text((CASES / "pfal_xor2.spice").read_text().replace("w=0.3u", "w=0.3q", 1))
    with pytest.raises(variant.VariantError):
        check(path, XOR2)
