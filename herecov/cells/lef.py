"""LEF abstracts written from the drawn shapes."""

import klayout.db as db

from herecov.cells import template as t
from herecov.cells.draw import RowCell

HEADER = "# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.\n"
METALS = ("Metal1", "Metal2")


def um(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def region(boxes) -> db.Region:
    shapes = db.Region()
    for box in boxes:
        shapes.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    shapes.merge()
    return shapes


def rectangles(shapes: db.Region) -> list[db.Box]:
    pieces = shapes.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()
    return sorted((piece.bbox() for piece in pieces), key=lambda b: (b.bottom, b.left))


def site() -> str:
    return (
        HEADER
        + "VERSION 5.8 ;\n"
        + f"SITE {t.SITE_NAME}\n"
        + "  CLASS CORE ;\n"
        + "  SYMMETRY Y ;\n"
        + f"  SIZE {t.SITE_WIDTH} BY {t.HEIGHT:.2f} ;\n"
        + f"END {t.SITE_NAME}\n\n"
        + "END LIBRARY\n"
    )


def macro(cell: RowCell) -> str:
    lines = [HEADER.rstrip("\n"), "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    lines += [
        f"MACRO {cell.name}",
        f"  CLASS {cell.lef_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {cell.width:.2f} BY {cell.height:.2f} ;",
    ]
    # A filler (CORE SPACER) stands on the site like any other row cell.
    if cell.lef_class.split()[0] == "CORE":
        lines += ["  SYMMETRY Y ;", f"  SITE {t.SITE_NAME} ;"]
    # Ports are the drawn pin shapes. The rest of the metal, of pin nets too, goes under OBS, so
    # that a router reaches a net only where the cell means it to.
    pins = {layer: cell.net_boxes(layer + ".pin") for layer in METALS}
    order = [n for n, u in cell.pins.items() if u == "INPUT"] + [n for n, u in cell.pins.items() if u == "OUTPUT"]
    order += [n for n in cell.pins if n.startswith("PCK")] + [n for n in ("VSS", "VDC") if n in cell.pins]
    for net in order:
        use = cell.pins[net]
        direction = {"INPUT": "INPUT", "OUTPUT": "OUTPUT"}.get(use, "INOUT")

        # A logic cell takes PCK as its clock, as its Liberty view has it, though it stays a rail.
        if net == "PCK" and "INPUT" in cell.pins.values():
            direction = "INPUT"
        kind = use if use in ("POWER", "GROUND") else "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {kind} ;"]
        if kind != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            boxes = pins[layer].get(net, [])
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(region(boxes))]
        lines += ["    END", f"  END {net}"]
    hidden = {}
    for layer in METALS:
        metal = region(box for boxes in cell.net_boxes(layer).values() for box in boxes)
        ports = region(box for boxes in pins[layer].values() for box in boxes)
        hidden[layer] = rectangles(metal - ports)
    if any(hidden.values()):
        lines.append("  OBS")
        for layer in METALS:
            if hidden[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in hidden[layer]]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
