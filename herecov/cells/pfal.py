"""PFAL gates: the latch of two cross-coupled inverters on PCK and VSS, and NMOS trees from PCK."""

import math

from herecov.cells import template as t
from herecov.cells.draw import CONTACT, M1_END, M1_WIDTH, PIN_WIDTH, POLY_PAD, RowCell, snap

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
        raise ValueError(f"{cell}: {name} = {value} um is below the least contacted width of {t.MIN_WIDTH} um "
                         "(Cnt.a with Cnt.c on both sides)")
    if value > largest:
        raise ValueError(f"{cell}: {name} = {value} um does not fit the template band (at most {largest} um)")


def pfal_buf(tree_width: float = 0.50, nmos_width: float = 0.30, pmos_width: float = 0.50) -> RowCell:
    largest_tree = round(INPUT_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    check_width("pfal_buf", "tree_width", tree_width, largest_tree)
    check_width("pfal_buf", "nmos_width", nmos_width, largest_tree)
    # The PMOS drain strips keep M1.b below the PCK rail.
    largest_pmos = t.PCK_RAIL[0] - t.RULES["M1.b"] + t.RULES["Cnt.c"] - M1_END - t.PMOS_BOTTOM
    check_width("pfal_buf", "pmos_width", pmos_width, round(largest_pmos, 3))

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


# Column pitches that the exclusive OR adds to the buffer's.
BARE_PITCH = 0.255      # S/D column to a gate with no pad beside it, Cnt.f
BRANCH_PITCH = 0.395    # column under a branch's end to the next gate, Gat.b from the end's poly pad
BREAK_PITCH = 0.51      # S/D columns on either side of a break in the diffusion, Act.b

# Heights of the exclusive OR. Both branches run at the upper bar's height, the B_b pad sits just
# under the Y branch, and the n1 and n2 links and the pads above them clear the branch ends.
BRANCH_Y = Y_BAR_Y
B_B_PAD_Y = 1.915
LINK_Y = 2.70
RAISED_PAD_Y = 3.185


def pfal_xor2(tree_width: float = 1.05, nmos_width: float = 0.30, pmos_width: float = 0.50) -> RowCell:
    """Y = A ^ B, with the first tree level shared: A feeds n1 and A_b feeds n2 from PCK."""
    # The tree is 1.05 um wide because, with two devices in series, 0.90 um lost a data change in
    # signoff's logic check at ss, where n1 or n2, still charged from the cycle before, lifts the
    # output that has to go low.
    return exclusive_or("pfal_xor2", tree_width, nmos_width, pmos_width)


def exclusive_or(name: str, tree_width: float, nmos_width: float, pmos_width: float,
                 foot_width: float | None = None) -> RowCell:
    """The exclusive OR of pfal_xor2, or with foot_width the DCDB one, whose latch NMOS pair
    returns to VDC through two diode-connected fingers MD."""
    # Keep the poly straps half of Gat.b inside the upper and lower cell edges, so that they clear the
    # straps of the rows above and below.
    strap = t.RULES["Gat.b"] / 2
    top_strap = (round(t.HEIGHT - strap - t.GATE_LENGTH, 3), round(t.HEIGHT - strap, 3))
    bottom_strap = (strap, round(strap + t.GATE_LENGTH, 3))

    # widths, with the latch NMOS held to pfal_buf's band
    largest_tree = round(B_B_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    largest_nmos = round(INPUT_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    largest_pmos = round(top_strap[0] - t.RULES["Gat.b"] - t.RULES["Gat.c"] - t.PMOS_BOTTOM, 3)
    if foot_width is not None:
        largest_nmos = min(largest_nmos, round(FOOT_LINK_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3))
    check_width(name, "tree_width", tree_width, largest_tree)
    check_width(name, "nmos_width", nmos_width, largest_nmos)
    check_width(name, "pmos_width", pmos_width, largest_pmos)
    # Keep the foot no wider than the latch NMOS, whose gates pass beside its Activ (Gat.d), and
    # both under the FOOT link.
    if foot_width is not None:
        check_width(name, "foot_width", foot_width, nmos_width)

    # The latch sits in the middle as in pfal_buf, and no Metal1 can cross it. So n1 keeps its three
    # devices on the left and n2 its three on the right, each latch gate has a poly branch that takes
    # its net past the column beside it, and B and B_b cross in poly straps along the upper and lower
    # cell edges.

    # columns, with the foot's FOOT | MD | VDC | MD | FOOT between the latch gates of a DCDB cell
    middle = [("rails", LATCH_INNER)]
    if foot_width is not None:
        middle = [("foot_left", LATCH_INNER), ("diode_left", BARE_PITCH), ("rails", BARE_PITCH),
                  ("diode_right", BARE_PITCH), ("foot_right", BARE_PITCH)]
    x = {}
    position = 0.30
    for column, pitch in (("pck_left", 0), ("a", INPUT_PITCH), ("n1", BARE_PITCH), ("b", BARE_PITCH),
                          ("y_b_end", BRANCH_PITCH), ("n1_link", BREAK_PITCH), ("b_b_left", BARE_PITCH),
                          ("y", BARE_PITCH), ("y_b_gate", LATCH_OUTER), *middle,
                          ("y_gate", LATCH_INNER), ("y_b", LATCH_OUTER), ("b_b", INPUT_PITCH),
                          ("n2_link", INPUT_PITCH), ("y_end", BREAK_PITCH), ("b_right", BRANCH_PITCH),
                          ("n2", BARE_PITCH), ("a_b", BARE_PITCH), ("pck_right", INPUT_PITCH)):
        position = round(position + pitch, 3)
        x[column] = position

    edge = CONTACT / 2 + t.RULES["Cnt.c"]
    cell = RowCell(name, sites=math.ceil((x["pck_right"] + 2 * edge - 1e-9) / t.SITE_WIDTH))
    cell.frame()

    # NMOS strips: PCK | A | n1 | B | Y_b, then n1 | B_b | Y | Y_b | VSS | Y | Y_b | B_b | n2,
    # then Y | B | n2 | A_b | PCK
    bottom = t.NMOS_BOTTOM
    latch = [("y", "rails", nmos_width), ("rails", "y_b", nmos_width)]
    if foot_width is not None:
        latch = [("y", "foot_left", nmos_width), ("foot_left", "foot_right", foot_width),
                 ("foot_right", "y_b", nmos_width)]
    strips = [("pck_left", "y_b_end", tree_width), ("n1_link", "y", tree_width), *latch,
              ("y_b", "n2_link", tree_width), ("y_end", "pck_right", tree_width)]
    for left, right, width in strips:
        cell.rect("Activ", x[left] - edge, bottom, x[right] + edge, bottom + width)
    tree_columns = ("pck_left", "n1", "y_b_end", "n1_link", "n2_link", "y_end", "n2", "pck_right")
    column_width = {name: tree_width for name in tree_columns}
    column_width |= {"y": max(tree_width, nmos_width), "rails": nmos_width, "y_b": max(tree_width, nmos_width)}
    if foot_width is not None:
        column_width |= {"rails": foot_width, "foot_left": max(nmos_width, foot_width),
                         "foot_right": max(nmos_width, foot_width)}
    nmos_contacts = {name: cell.contacts(x[name], bottom, bottom + width) for name, width in column_width.items()}

    # PMOS strip: Y | Y_b | PCK | Y | Y_b
    pmos_bottom = t.PMOS_BOTTOM
    pmos_top = pmos_bottom + pmos_width
    cell.rect("Activ", x["y"] - edge, pmos_bottom, x["y_b"] + edge, pmos_top)
    pmos_contacts = {name: cell.contacts(x[name], pmos_bottom, pmos_top) for name in ("y", "rails", "y_b")}
    cell.rect("pSD", 0, pmos_bottom - t.RULES["pSD.i"], cell.width, pmos_top + t.RULES["pSD.i"])

    # input gates and straps
    poly_bottom = bottom - t.RULES["Gat.c"]
    tree_end = bottom + tree_width + t.RULES["Gat.c"]
    half = t.GATE_LENGTH / 2
    for name, net, y0, y1 in (("a", "A", poly_bottom, RAISED_PAD_Y), ("a_b", "A_b", poly_bottom, RAISED_PAD_Y),
                              ("b", "B", poly_bottom, top_strap[1]), ("b_right", "B", poly_bottom, top_strap[1]),
                              ("b_b", "B_b", bottom_strap[0], B_B_PAD_Y),
                              ("b_b_left", "B_b", bottom_strap[0], tree_end)):
        cell.rect("GatPoly", x[name] - half, y0, x[name] + half, y1, net)
    cell.rect("GatPoly", x["b"] - half, top_strap[0], x["b_right"] + half, top_strap[1], "B")
    cell.rect("GatPoly", x["b_b_left"] - half, bottom_strap[0], x["b_b"] + half, bottom_strap[1], "B_b")
    for name, net, y in (("a", "A", RAISED_PAD_Y), ("a_b", "A_b", RAISED_PAD_Y),
                         ("b", "B", RAISED_PAD_Y), ("b_b", "B_b", B_B_PAD_Y)):
        cell.gate_contact(x[name], y, net)

    # latch gates and their branches
    poly_top = pmos_top + t.RULES["Gat.c"]
    for gate, end, net, bar_y in (("y_b_gate", "y_b_end", "Y_b", Y_B_BAR_Y), ("y_gate", "y_end", "Y", Y_BAR_Y)):
        cell.rect("GatPoly", x[gate] - half, poly_bottom, x[gate] + half, poly_top, net)
        cell.rect("GatPoly", x[gate], BRANCH_Y - half, x[end], BRANCH_Y + half, net)
        cell.gate_contact(x[gate], bar_y, net)
        cell.gate_contact(x[end], BRANCH_Y, net)

    # source and drain strips
    def low(ys):
        return min(ys) - CONTACT / 2 - M1_END

    def high(ys):
        return max(ys) + CONTACT / 2 + M1_END

    reach = CONTACT / 2 + M1_END
    link_top = LINK_Y + M1_WIDTH / 2
    for name in ("pck_left", "pck_right"):
        cell.column(x[name], low(nmos_contacts[name]), t.PCK_RAIL[1], "PCK")
    for name, net in (("n1", "n1"), ("n1_link", "n1"), ("n2_link", "n2"), ("n2", "n2")):
        cell.column(x[name], low(nmos_contacts[name]), link_top, net)
    for name, net in (("y_b_end", "Y_b"), ("y_end", "Y")):
        cell.column(x[name], low(nmos_contacts[name]), BRANCH_Y + reach, net)
    cell.column(x["y"], low(nmos_contacts["y"]), high(pmos_contacts["y"]), "Y")
    cell.column(x["y_b"], low(nmos_contacts["y_b"]), high(pmos_contacts["y_b"]), "Y_b")
    cell.column(x["rails"], low(pmos_contacts["rails"]), t.PCK_RAIL[1], "PCK")
    if foot_width is None:
        cell.column(x["rails"], t.VSS_RAIL[0], high(nmos_contacts["rails"]), "VSS")
    else:
        draw_foot(cell, x, nmos_contacts, bottom, high)

    # n1 and n2 links over the branch ends
    for first, last, net in (("n1", "n1_link", "n1"), ("n2_link", "n2", "n2")):
        cell.metal1(x[first] - M1_WIDTH / 2, LINK_Y - M1_WIDTH / 2, x[last] + M1_WIDTH / 2, link_top, net)

    # cross-coupling bars, which are also the output pins
    cell.pin("Y", "Metal1", x["y"] - M1_WIDTH / 2, Y_BAR_Y - BAR_HEIGHT / 2,
             x["y_gate"] + reach, Y_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")
    cell.pin("Y_b", "Metal1", x["y_b_gate"] - reach, Y_B_BAR_Y - BAR_HEIGHT / 2,
             x["y_b"] + M1_WIDTH / 2, Y_B_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")

    # input pins
    for name, net, y in (("a", "A", RAISED_PAD_Y), ("a_b", "A_b", RAISED_PAD_Y),
                         ("b", "B", RAISED_PAD_Y), ("b_b", "B_b", B_B_PAD_Y)):
        cell.pin(net, "Metal1", x[name] - PIN_WIDTH / 2, y - INPUT_PAD_HEIGHT / 2,
                 x[name] + PIN_WIDTH / 2, y + INPUT_PAD_HEIGHT / 2, "INPUT")
    return cell


# The FOOT link runs between the latch NMOS pair and the Y_b bar above it.
FOOT_LINK_Y = 1.44
# The Via1 pad reaches past V1.c1 sideways so that, with the short strip above it, it meets M1.d.
VIA_PAD_END = 0.185


def draw_foot(cell: RowCell, x: dict, contacts: dict, bottom: float, high) -> None:
    """MD in two fingers from FOOT to VDC, each gate tied to FOOT over the link."""
    vdc_y = sum(t.VDC_RAIL) / 2
    half = t.GATE_LENGTH / 2

    # source to the VDC rail through one Via1
    cell.centred("Via1", x["rails"], vdc_y, t.RULES["V1.a"], t.RULES["V1.a"])
    cell.metal1(x["rails"] - VIA_PAD_END, vdc_y - t.RULES["V1.a"] / 2 - t.RULES["V1.c"],
                x["rails"] + VIA_PAD_END, vdc_y + t.RULES["V1.a"] / 2 + t.RULES["V1.c"], "VDC")
    cell.column(x["rails"], vdc_y, high(contacts["rails"]), "VDC")

    # diode gates and the FOOT link
    for gate in ("diode_left", "diode_right"):
        cell.rect("GatPoly", x[gate] - half, bottom - t.RULES["Gat.c"], x[gate] + half, FOOT_LINK_Y, "FOOT")
        cell.gate_contact(x[gate], FOOT_LINK_Y, "FOOT")
    for column in ("foot_left", "foot_right"):
        cell.column(x[column], min(contacts[column]) - CONTACT / 2 - M1_END, FOOT_LINK_Y, "FOOT")
    cell.metal1(x["foot_left"] - M1_WIDTH / 2, FOOT_LINK_Y - M1_WIDTH / 2,
                x["foot_right"] + M1_WIDTH / 2, FOOT_LINK_Y + M1_WIDTH / 2, "FOOT")


# Heights of the majority. Each tree's inner PCK column reaches the rail through a poly leg whose
# lower pad sits just above the widest tree, and the n1 link clears that pad.
LEG_PAD_Y = 1.97
N1_LINK_Y = 2.36


def pfal_maj3(tree_width: float = 1.15, nmos_width: float = 0.30, pmos_width: float = 0.30) -> RowCell:
    """Y = AB + BC + CA. The true tree C (A + B) + A B sits left of the latch, and the complement
    tree, its mirror image on A_b, B_b and C_b, right of it."""
    # With A low and B and C high, Y rises through B, n1 and C, and B also hangs n2 on Y. Y_b does
    # the same with A high and B and C low. In signoff's logic check at ss that output lost to the
    # residue on the other one with 1.00 um trees and a 0.30 um latch PMOS, and with 1.15 um trees
    # and a 0.50 um one. So the latch PMOS keeps the least width that takes a contact, and the trees
    # take the widest that the leg pad allows.
    strap = t.RULES["Gat.b"] / 2
    top_strap = (round(t.HEIGHT - strap - t.GATE_LENGTH, 3), round(t.HEIGHT - strap, 3))
    bottom_strap = (strap, round(strap + t.GATE_LENGTH, 3))

    # widths, with the latch NMOS held to pfal_buf's band and the PMOS drains clear of the PCK rail
    largest_tree = round(LEG_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    largest_nmos = round(INPUT_PAD_Y - CONTACT / 2 - t.RULES["Cnt.e"] - t.NMOS_BOTTOM, 3)
    largest_pmos = round(t.PCK_RAIL[0] - t.RULES["M1.b"] - M1_END + t.RULES["Cnt.c"] - t.PMOS_BOTTOM, 3)
    check_width("pfal_maj3", "tree_width", tree_width, largest_tree)
    check_width("pfal_maj3", "nmos_width", nmos_width, largest_nmos)
    check_width("pfal_maj3", "pmos_width", pmos_width, largest_pmos)

    # Each tree is one strip, PCK | A | n2 | B | Y | C | n1 | A | PCK | B | n1, so its inner PCK column
    # lies under both the n1 link and the link to the latch's output column. The inner PCK column
    # therefore reaches the rail through a poly leg, which both links cross in Metal1. The two A gates
    # of a tree meet in a strap along the upper cell edge, the two B gates in one along the lower
    # edge, and no input crosses the latch.

    # columns of the left half, from its outer PCK column; the right half is its mirror image
    x = {}
    position = 0.0
    for column, pitch in (("pck_outer", 0), ("a_outer", INPUT_PITCH), ("n2", BARE_PITCH), ("b_outer", BARE_PITCH),
                          ("out_link", BARE_PITCH), ("c", BARE_PITCH), ("n1_outer", BARE_PITCH),
                          ("a_inner", BARE_PITCH), ("pck_inner", BRANCH_PITCH), ("b_inner", BRANCH_PITCH),
                          ("n1_inner", BARE_PITCH), ("out", BREAK_PITCH), ("latch_gate", LATCH_OUTER),
                          ("rails", LATCH_INNER)):
        position = round(position + pitch, 3)
        x[column] = position

    # Centre the columns in the cell, which is then its own mirror image.
    edge = CONTACT / 2 + t.RULES["Cnt.c"]
    cell = RowCell("pfal_maj3", sites=math.ceil((2 * x["rails"] + 4 * edge - 1e-9) / t.SITE_WIDTH))
    cell.frame()
    shift = snap(cell.width / 2 - x["rails"])
    x = {column: round(value + shift, 3) for column, value in x.items()}

    def left(column: str) -> float:
        return x[column]

    def right(column: str) -> float:
        return round(2 * x["rails"] - x[column], 3)

    def low(ys):
        return min(ys) - CONTACT / 2 - M1_END

    def high(ys):
        return max(ys) + CONTACT / 2 + M1_END

    bottom = t.NMOS_BOTTOM
    poly_bottom = bottom - t.RULES["Gat.c"]
    tree_end = bottom + tree_width + t.RULES["Gat.c"]
    half = t.GATE_LENGTH / 2
    reach = CONTACT / 2 + M1_END
    leg_top = round(top_strap[1] - POLY_PAD / 2, 3)

    # On a narrow tree n2's strip holds one contact, so it is drawn long enough for M1.d.
    shortest = round(math.ceil(t.RULES["M1.d"] / M1_WIDTH / t.GRID - 1e-9) * t.GRID, 3)
    pads = {}

    # trees
    for at, out, a, b, c, n1, n2 in ((left, "Y", "A", "B", "C", "n1", "n2"),
                                     (right, "Y_b", "A_b", "B_b", "C_b", "n3", "n4")):
        first, last = sorted((at("pck_outer"), at("n1_inner")))
        cell.rect("Activ", first - edge, bottom, last + edge, bottom + tree_width)
        contacts = {column: cell.contacts(at(column), bottom, bottom + tree_width)
                    for column in ("pck_outer", "n2", "out_link", "n1_outer", "pck_inner", "n1_inner")}

        # source and drain strips, and the links over the inner PCK column
        cell.column(at("pck_outer"), low(contacts["pck_outer"]), t.PCK_RAIL[1], "PCK")
        n2_top = max(high(contacts["n2"]), low(contacts["n2"]) + shortest)
        cell.column(at("n2"), low(contacts["n2"]), n2_top, n2)
        cell.column(at("out_link"), low(contacts["out_link"]), LINK_Y + M1_WIDTH / 2, out)
        cell.column(at("pck_inner"), low(contacts["pck_inner"]), LEG_PAD_Y + reach, "PCK")
        for column in ("n1_outer", "n1_inner"):
            cell.column(at(column), low(contacts[column]), N1_LINK_Y + M1_WIDTH / 2, n1)
        cell.metal1(at("n1_outer"), N1_LINK_Y - M1_WIDTH / 2, at("n1_inner"), N1_LINK_Y + M1_WIDTH / 2, n1)
        cell.metal1(at("out_link"), LINK_Y - M1_WIDTH / 2, at("out"), LINK_Y + M1_WIDTH / 2, out)

        # poly leg from the inner PCK column to a contact under the rail
        cell.gate_contact(at("pck_inner"), LEG_PAD_Y, "PCK")
        cell.gate_contact(at("pck_inner"), leg_top, "PCK")
        cell.rect("GatPoly", at("pck_inner") - POLY_PAD / 2, LEG_PAD_Y, at("pck_inner") + POLY_PAD / 2, leg_top, "PCK")

        # input gates and straps
        for column, net, y0, y1 in (("a_outer", a, poly_bottom, top_strap[1]), ("a_inner", a, poly_bottom, top_strap[1]),
                                    ("b_outer", b, bottom_strap[0], RAISED_PAD_Y), ("b_inner", b, bottom_strap[0], tree_end),
                                    ("c", c, poly_bottom, RAISED_PAD_Y)):
            cell.rect("GatPoly", at(column) - half, y0, at(column) + half, y1, net)
        cell.rect("GatPoly", at("a_outer") - half, top_strap[0], at("a_inner") + half, top_strap[1], a)
        cell.rect("GatPoly", at("b_outer") - half, bottom_strap[0], at("b_inner") + half, bottom_strap[1], b)
        for column, net in (("a_outer", a), ("b_outer", b), ("c", c)):
            cell.gate_contact(at(column), RAISED_PAD_Y, net)
            pads[net] = at(column)

    # latch NMOS strip: Y | Y_b | VSS | Y | Y_b
    y, y_b, y_b_gate, y_gate = left("out"), right("out"), left("latch_gate"), right("latch_gate")
    cell.rect("Activ", y - edge, bottom, y_b + edge, bottom + nmos_width)
    nmos_contacts = {column: cell.contacts(column, bottom, bottom + nmos_width) for column in (y, x["rails"], y_b)}

    # PMOS strip: Y | Y_b | PCK | Y | Y_b
    pmos_bottom = t.PMOS_BOTTOM
    pmos_top = pmos_bottom + pmos_width
    cell.rect("Activ", y - edge, pmos_bottom, y_b + edge, pmos_top)
    pmos_contacts = {column: cell.contacts(column, pmos_bottom, pmos_top) for column in (y, x["rails"], y_b)}
    cell.rect("pSD", 0, pmos_bottom - t.RULES["pSD.i"], cell.width, pmos_top + t.RULES["pSD.i"])

    # latch gates, each tied to the bar of its net
    poly_top = pmos_top + t.RULES["Gat.c"]
    for gate, net, bar_y in ((y_b_gate, "Y_b", Y_B_BAR_Y), (y_gate, "Y", Y_BAR_Y)):
        cell.rect("GatPoly", gate - half, poly_bottom, gate + half, poly_top, net)
        cell.gate_contact(gate, bar_y, net)

    # latch source and drain strips
    cell.column(y, low(nmos_contacts[y]), high(pmos_contacts[y]), "Y")
    cell.column(y_b, low(nmos_contacts[y_b]), high(pmos_contacts[y_b]), "Y_b")
    cell.column(x["rails"], t.VSS_RAIL[0], high(nmos_contacts[x["rails"]]), "VSS")
    cell.column(x["rails"], low(pmos_contacts[x["rails"]]), t.PCK_RAIL[1], "PCK")

    # input pins, in port order
    for net in ("A", "A_b", "B", "B_b", "C", "C_b"):
        cell.pin(net, "Metal1", pads[net] - PIN_WIDTH / 2, RAISED_PAD_Y - INPUT_PAD_HEIGHT / 2,
                 pads[net] + PIN_WIDTH / 2, RAISED_PAD_Y + INPUT_PAD_HEIGHT / 2, "INPUT")

    # cross-coupling bars, which are also the output pins
    cell.pin("Y", "Metal1", y - M1_WIDTH / 2, Y_BAR_Y - BAR_HEIGHT / 2, y_gate + reach, Y_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")
    cell.pin("Y_b", "Metal1", y_b_gate - reach, Y_B_BAR_Y - BAR_HEIGHT / 2, y_b + M1_WIDTH / 2, Y_B_BAR_Y + BAR_HEIGHT / 2, "OUTPUT")
    return cell


GENERATORS = {"pfal_buf": pfal_buf, "pfal_xor2": pfal_xor2, "pfal_maj3": pfal_maj3}
