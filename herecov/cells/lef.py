"""LEF abstracts written from the drawn shapes."""

import klayout.db as db

from herecov.cells import template as t
from herecov.cells.draw import RowCell

HEADER = "# Written by herecov/cells/build.py from the drawn layout. Do not edit; run make lef.\n"
METALS = ("Metal1", "Metal2")


def um(value: int) -> str:
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def rectangles(boxes) -> list[db.Box]:
    region = db.Region()
    for box in boxes:
        region.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    region.merge()
    return sorted(
        (piece.bbox() for piece in region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()),
        key=lambda b: (b.bottom, b.left),
    )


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
    if cell.lef_class == "CORE":
        lines += ["  SYMMETRY Y ;", f"  SITE {t.SITE_NAME} ;"]
    by_layer = {layer: cell.net_boxes(layer) for layer in METALS}
    order = [n for n, u in cell.pins.items() if u == "INPUT"] + [n for n, u in cell.pins.items() if u == "OUTPUT"]
    order += [n for n in cell.pins if n.startswith("PCK")] + [n for n in ("VSS", "VDC") if n in cell.pins]
    for net in order:
        use = cell.pins[net]
        direction = {"INPUT": "INPUT", "OUTPUT": "OUTPUT"}.get(use, "INOUT")
        kind = use if use in ("POWER", "GROUND") else "SIGNAL"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {kind} ;"]
        if kind != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in METALS:
            boxes = by_layer[layer].get(net, [])
            if boxes:
                lines.append(f"      LAYER {layer} ;")
                lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(boxes)]
        lines += ["    END", f"  END {net}"]
    hidden = {layer: [b for net, boxes in by_layer[layer].items() if net not in cell.pins for b in boxes] for layer in METALS}
    if any(hidden.values()):
        lines.append("  OBS")
        for layer in METALS:
            if hidden[layer]:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in rectangles(hidden[layer])]
        lines.append("  END")
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
