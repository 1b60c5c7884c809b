"""pfal_fill: one site of rails and n-well that closes a gap in a row."""

from herecov.cells.draw import RowCell


def pfal_fill() -> RowCell:
    cell = RowCell("pfal_fill", sites=1)
    cell.lef_class = "CORE SPACER"
    cell.frame()
    return cell


GENERATORS = {"pfal_fill": pfal_fill}
