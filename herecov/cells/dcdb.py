"""DCDB-PFAL gates: PFAL gates whose latch NMOS pair returns to VDC through a diode-connected foot."""

from herecov.cells.draw import RowCell
from herecov.cells.gate import Gate, Widths, draw
from herecov.cells.pfal import PFAL_XOR2

DCDB_XOR2 = Gate("dcdb_xor2", PFAL_XOR2.inputs, PFAL_XOR2.outputs, foot=True)


def dcdb_xor2(tree_width: float = 1.05, first_width: float | None = None, nmos_width: float = 0.30,
              pmos_width: float = 0.50, foot_width: float = 0.30) -> RowCell:
    """Y = A ^ B as pfal_xor2, with MD in two fingers of foot_width each."""
    return draw(DCDB_XOR2, Widths(tree_width, first_width, nmos_width, pmos_width, foot_width))


DESCRIPTIONS = {DCDB_XOR2.name: DCDB_XOR2}
GENERATORS = {"dcdb_xor2": dcdb_xor2}
