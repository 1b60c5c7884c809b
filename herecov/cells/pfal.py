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


def pfal_buf(tree_width: float = 0.50, first_width: float | None = None, nmos_width: float = 0.30,
             pmos_width: float = 0.50) -> RowCell:
    return draw(PFAL_BUF, Widths(tree_width, first_width, nmos_width, pmos_width))


def pfal_xor2(tree_width: float = 1.05, first_width: float | None = None, nmos_width: float = 0.30,
              pmos_width: float = 0.50) -> RowCell:
    # The tree is 1.05 um wide because, with two devices in series, 0.90 um lost a data change in
    # signoff's logic check at ss, where n1 or n2, still charged from the cycle before, lifts the
    # output that has to go low.
    return draw(PFAL_XOR2, Widths(tree_width, first_width, nmos_width, pmos_width))


def pfal_maj3(tree_width: float = 1.15, first_width: float | None = None, nmos_width: float = 0.30,
              pmos_width: float = 0.30) -> RowCell:
    # With A low and B and C high, Y rises through B, n1 and C, and B also hangs n2 on Y. Y_b does
    # the same with A high and B and C low. In signoff's logic check at ss that output lost to the
    # residue on the other one with 1.00 um trees and a 0.30 um latch PMOS, and with 1.15 um trees
    # and a 0.50 um one. So the latch PMOS keeps the least width that takes a contact.
    return draw(PFAL_MAJ3, Widths(tree_width, first_width, nmos_width, pmos_width))


DESCRIPTIONS = {gate.name: gate for gate in (PFAL_BUF, PFAL_XOR2, PFAL_MAJ3)}
GENERATORS = {"pfal_buf": pfal_buf, "pfal_xor2": pfal_xor2, "pfal_maj3": pfal_maj3}
