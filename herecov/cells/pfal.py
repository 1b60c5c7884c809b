"""PFAL gates: the latch of two cross-coupled inverters on PCK and VSS, and NMOS trees from PCK."""

from herecov.cells import template as t
from herecov.cells.draw import CONTACT, M1_END, M1_WIDTH, PIN_WIDTH, RowCell

# Column pitches of the buffer, from the contact and Metal1 rules.
INPUT_PITCH = 0.365     # S/D column to an input gate with its 0.21 um pin pad between two strips
LATCH_OUTER = 0.39      # S/D column to a latch gate whose pad ends in a Metal1 end cap
LATCH_INNER = 0.255     # latch gate to the shared VSS / PCK column, Cnt.f

# mid-region heights of the buffer's pads and bars
INPUT_PAD_Y = 1.68
Y_B_BAR_Y = 1.89
Y_BAR_Y = 2.31
INPUT_PAD_HEIGHT = 0.45
BAR_HEIGHT = 0.22


def check_width(cell: str, name: str, value: float, largest: float) -> None:
    if not t.on_grid(value):
        raise ValueError(f"{cell}: {name} = {value} um is off the 5 nm grid")
    if value < t.MIN_WIDTH:
        raise ValueError(f"{cell}: {name} = {value} um is below the kit minimum of {t.MIN_WIDTH} um (Act.a)")
    if value > largest:
        raise ValueError(f"{cell}: {name} = {value} um does not fit the template band (at most {largest} um)")


def pfal_buf(tree_width: float = 0.50, nmos_width: float = 0.30, pmos_width: float = 0.50) -> RowCell:
    largest_tree = round(INPUT_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    check_width("pfal_buf", "tree_width", tree_width, largest_tree)
    check_width("pfal_buf", "nmos_width", nmos_width, largest_tree)
    check_width("pfal_buf", "pmos_width", pmos_width, round(t.NWELL[1] - t.RULES["NW.c"] - t.PMOS_BOTTOM, 3))

    cell = RowCell("pfal_buf", sites=7)
    cell.frame()

    # columns
    c0 = 0.30
    g1 = c0 + INPUT_PITCH
    c1 = g1 + INPUT_PITCH
    g2 = c1 + LATCH_OUTER
    c2 = g2 + LATCH_INNER
    g3 = c2 + LATCH_INNER
    c3 = g3 + LATCH_OUTER
    g4 = c3 + INPUT_PITCH
    c4 = g4 + INPUT_PITCH
    c0, g1, c1, g2, c2, g3, c3, g4, c4 = (round(x, 3) for x in (c0, g1, c1, g2, c2, g3, c3, g4, c4))

    # NMOS strip: PCK | A | Y | Y_b | VSS | Y | Y_b | A_b | PCK
    edge = CONTACT / 2 + t.RULES["Cnt.c"]
    bottom = t.NMOS_BOTTOM
    nmos = [(c0, c1, tree_width), (c1, c2, nmos_width), (c2, c3, nmos_width), (c3, c4, tree_width)]
    for left, right, width in nmos:
        cell.rect("Activ", left - edge, bottom, right + edge, bottom + width)
    column_width = {c0: tree_width, c1: max(tree_width, nmos_width), c2: nmos_width,
                    c3: max(tree_width, nmos_width), c4: tree_width}
    nmos_contacts = {x: cell.contacts(x, bottom, bottom + w) for x, w in column_width.items()}

    # PMOS strip: Y | Y_b | PCK | Y | Y_b
    pmos_bottom = t.PMOS_BOTTOM
    pmos_top = pmos_bottom + pmos_width
    cell.rect("Activ", c1 - edge, pmos_bottom, c3 + edge, pmos_top)
    pmos_contacts = {x: cell.contacts(x, pmos_bottom, pmos_top) for x in (c1, c2, c3)}
    cell.rect("pSD", 0, pmos_bottom - t.RULES["pSD.i"], cell.width, pmos_top + t.RULES["pSD.i"])

    # gates
    poly_bottom = bottom - t.RULES["Gat.c"]
    poly_top = pmos_top + t.RULES["Gat.c"]
    half = t.GATE_LENGTH / 2
    for x, net in ((g1, "A"), (g4, "A_b")):
        cell.rect("GatPoly", x - half, poly_bottom, x + half, INPUT_PAD_Y, net)
        cell.gate_contact(x, INPUT_PAD_Y, net)
    for x, net, pad_y in ((g2, "Y_b", Y_B_BAR_Y), (g3, "Y", Y_BAR_Y)):
        cell.rect("GatPoly", x - half, poly_bottom, x + half, poly_top, net)
        cell.gate_contact(x, pad_y, net)

    # source and drain strips
    def low(ys):
        return min(ys) - CONTACT / 2 - M1_END

    def high(ys):
        return max(ys) + CONTACT / 2 + M1_END

    for x in (c0, c4):
        cell.column(x, low(nmos_contacts[x]), t.PCK_RAIL[1], "PCK")
    cell.column(c1, low(nmos_contacts[c1]), high(pmos_contacts[c1]), "Y")
    cell.column(c3, low(nmos_contacts[c3]), high(pmos_contacts[c3]), "Y_b")
    cell.column(c2, t.VSS_RAIL[0], high(nmos_contacts[c2]), "VSS")
    cell.column(c2, low(pmos_contacts[c2]), t.PCK_RAIL[1], "PCK")

    # cross-coupling bars, which are also the output pins
    reach = CONTACT / 2 + M1_END
    cell.pin("Y", "Metal1", c1 - M1_WIDTH / 2, Y_BAR_Y - BAR_HEIGHT / 2, g3 + reach, Y_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")
    cell.pin("Y_b", "Metal1", g2 - reach, Y_B_BAR_Y - BAR_HEIGHT / 2, c3 + M1_WIDTH / 2, Y_B_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")

    # input pins
    for x, net in ((g1, "A"), (g4, "A_b")):
        cell.pin(net, "Metal1", x - PIN_WIDTH / 2, INPUT_PAD_Y - INPUT_PAD_HEIGHT / 2,
                 x + PIN_WIDTH / 2, INPUT_PAD_Y + INPUT_PAD_HEIGHT / 2, "INPUT")
    return cell


GENERATORS = {"pfal_buf": pfal_buf}
