"""PFAL gates: the latch of two cross-coupled inverters on PCK and VSS, and NMOS trees from PCK."""

from herecov.cells.draw import RowCell
from herecov.cells.gate import Gate, Output, Widths, draw, parallel, series

PFAL_BUF = Gate("pfal_buf", ("A",), (Output("Y", lambda a: a, true="A", complement="A_b"),))

# The drawer shares the first level, A into n1 and A_b into n2, between both trees.
PFAL_XOR2 = Gate("pfal_xor2", ("A", "B"), (
    Output("Y", lambda a, b: a ^ b,
           true=parallel(series("A", "B_b"), series("A_b", "B")),
           complement=parallel(series("A", "B"), series("A_b", "B_b"))),
))

PFAL_MAJ3 = Gate("pfal_maj3", ("A", "B", "C"), (
    Output("Y", lambda a, b, c: a & b | b & c | c & a,
           true=parallel(series(parallel("A", "B"), "C"), series("A", "B")),
           complement=parallel(series(parallel("A_b", "B_b"), "C_b"), series("A_b", "B_b"))),
))


# Sizes from the energy sizing of doc/sizing.rst: the least net energy that keeps each cell's
# stated frequency at tt and ss, as a gate and as a chain, with 4 fF of wire per rail.

def pfal_buf(tree_width: float = 0.50, first_width: float | None = None, nmos_width: float = 0.30,
             pmos_width: float = 0.80) -> RowCell:
    # The latch PMOS is wider than its first 0.50 um, because a pfal_buf chain at ss lost data at
    # 500 MHz with 4 fF per rail until the high rail got its 0.80 um pull-up.
    return draw(PFAL_BUF, Widths(tree_width, first_width, nmos_width, pmos_width))


def pfal_xor2(tree_width: float = 0.30, first_width: float | None = 0.50, nmos_width: float = 0.30,
              pmos_width: float = 0.50) -> RowCell:
    return draw(PFAL_XOR2, Widths(tree_width, first_width, nmos_width, pmos_width))


def pfal_maj3(tree_width: float = 0.30, first_width: float | None = 0.50, nmos_width: float = 0.30,
              pmos_width: float = 0.30) -> RowCell:
    return draw(PFAL_MAJ3, Widths(tree_width, first_width, nmos_width, pmos_width))


DESCRIPTIONS = {gate.name: gate for gate in (PFAL_BUF, PFAL_XOR2, PFAL_MAJ3)}
GENERATORS = {"pfal_buf": pfal_buf, "pfal_xor2": pfal_xor2, "pfal_maj3": pfal_maj3}
