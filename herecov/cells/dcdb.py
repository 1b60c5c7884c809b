"""DCDB-PFAL gates: PFAL gates whose latch NMOS pair returns to VDC through a diode-connected foot."""

from herecov.cells.draw import RowCell
from herecov.cells.pfal import exclusive_or


def dcdb_xor2(tree_width: float = 1.05, nmos_width: float = 0.30, pmos_width: float = 0.50,
              foot_width: float = 0.30) -> RowCell:
    """Y = A ^ B as pfal_xor2, with MD in two fingers of foot_width each."""
    return exclusive_or("dcdb_xor2", tree_width, nmos_width, pmos_width, foot_width)


GENERATORS = {"dcdb_xor2": dcdb_xor2}
