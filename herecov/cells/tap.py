"""pfal_tap: the n-well tie to PCK and the substrate tie to VSS for a row of tapless cells."""

from herecov.cells import template as t
from herecov.cells.draw import CONTACT, M1_END, RowCell

TIE_HEIGHT = CONTACT + 2 * t.RULES["Cnt.c"]


def pfal_tap() -> RowCell:
    cell = RowCell("pfal_tap", sites=2)
    cell.frame(tapless=False)
    middle = cell.width / 2

    # n-well tie, drawn without nBuLay, NW.e inside the well on every side
    top = t.NWELL[1] - t.RULES["NW.e"] - 0.02
    cell.rect("Activ", t.RULES["NW.e"], top - TIE_HEIGHT, cell.width - t.RULES["NW.e"], top)
    (y,) = cell.contacts(middle, top - TIE_HEIGHT, top)
    cell.metal1(middle - CONTACT / 2 - M1_END, y - CONTACT / 2 - M1_END,
                middle + CONTACT / 2 + M1_END, t.PCK_RAIL[1], "PCK")

    # Keep the substrate tie NW.f above the cell's lower edge, where the n-well of the row below ends.
    bottom = t.RULES["NW.f"]
    inset = 0.19
    cell.rect("Activ", inset, bottom, cell.width - inset, bottom + TIE_HEIGHT)

    # Inset pSD by half of pSD.b so that two taps side by side keep their space, and make it
    # tall enough for pSD.k.
    side = t.RULES["pSD.b"] / 2
    cell.rect("pSD", side, 0.20, cell.width - side, t.NMOS_BOTTOM)
    (y,) = cell.contacts(middle, bottom, bottom + TIE_HEIGHT)
    cell.metal1(middle - CONTACT / 2 - M1_END, t.VSS_RAIL[0],
                middle + CONTACT / 2 + M1_END, y + CONTACT / 2, "VSS")
    return cell


GENERATORS = {"pfal_tap": pfal_tap}
