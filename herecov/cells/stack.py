"""herecov_stack: two R0 rows on different PCK phases, one on top of the other.

The slice is a verification cell, not a library cell. Its DRC covers the joint where the PCK rail
and n-well of one row meet the VSS rail and NMOS band of the row above, which rows that share
rails never show.
"""

from dataclasses import dataclass, field

from herecov.cells import dcdb, fill, pfal, tap
from herecov.cells import template as t
from herecov.cells.draw import Box, RowCell

# Cells of each row from left to right, True for a cell mirrored about its vertical axis. The rows
# are offset so that taps, buffers and both of them face each other across the joint. Each row
# has a filler between two gates, and the lower row ends in one, so that every filler stands
# beside a gate in its own row and under or over a gate of the other.
LOWER_ROW = [("pfal_tap", False), ("pfal_buf", False), ("pfal_tap", False), ("pfal_xor2", False),
             ("pfal_fill", False), ("dcdb_xor2", True), ("pfal_tap", False), ("pfal_maj3", False),
             ("pfal_fill", False)]
UPPER_ROW = [("pfal_tap", False), ("dcdb_xor2", False), ("pfal_fill", False), ("pfal_buf", True),
             ("pfal_tap", False), ("pfal_xor2", True), ("pfal_buf", False), ("pfal_maj3", True),
             ("pfal_tap", False)]
ROW_CELLS = {"pfal_tap": tap.pfal_tap, "pfal_fill": fill.pfal_fill, "pfal_buf": pfal.pfal_buf,
             "pfal_xor2": pfal.pfal_xor2, "pfal_maj3": pfal.pfal_maj3, "dcdb_xor2": dcdb.dcdb_xor2}
SHARED = ("VSS", "VDC")

# cells with no signal pins, which take no number
UNNUMBERED = ("pfal_tap", "pfal_fill")


@dataclass
class Placed:
    cell: RowCell
    x: int
    y: int
    mirrored: bool

    def moved(self, box: Box, net: str | None) -> Box:
        width = round(self.cell.width * 1000)
        x0, x1 = (self.x + width - box.x1, self.x + width - box.x0) if self.mirrored else (self.x + box.x0, self.x + box.x1)
        return Box(box.layer, x0, self.y + box.y0, x1, self.y + box.y1, net)


@dataclass
class Slice:
    name: str
    width: float
    height: float
    placed: list[Placed] = field(default_factory=list)
    boxes: list[Box] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)
    lef_class = "BLOCK"

    def net_boxes(self, layer: str) -> dict[str, list[Box]]:
        nets: dict[str, list[Box]] = {}
        for box in self.boxes:
            if box.layer == layer:
                nets.setdefault(box.net, []).append(box)
        return nets

    def write_gds(self, path: str) -> None:
        import klayout.db as db

        from herecov.cells.draw import LAYERS

        layout = db.Layout()
        layout.dbu = 0.001
        cells = {}
        for placed in self.placed:
            if placed.cell.name not in cells:
                cells[placed.cell.name] = placed.cell.insert(layout)
        top = layout.create_cell(self.name)
        for placed in self.placed:
            width = round(placed.cell.width * 1000)
            if placed.mirrored:
                trans = db.Trans(db.Trans.M90, placed.x + width, placed.y)
            else:
                trans = db.Trans(placed.x, placed.y)
            top.insert(db.CellInstArray(cells[placed.cell.name].cell_index(), trans))
        for box in self.boxes:
            if box.layer.endswith(".pin"):
                top.shapes(layout.layer(*LAYERS[box.layer])).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        for layer, text, x, y in self.labels:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.Text(text, db.Trans(x, y)))
        layout.write(path)


def herecov_stack() -> Slice:
    rows = [(LOWER_ROW, 0, "PCK1"), (UPPER_ROW, round(t.HEIGHT * 1000), "PCK2")]
    drawn = {name: generator() for name, generator in ROW_CELLS.items()}
    width = max(sum(drawn[name].sites for name, _ in row) for row, _, _ in rows) * t.SITE_WIDTH
    stack = Slice("herecov_stack", round(width, 3), round(2 * t.HEIGHT, 3))

    # place and rename
    gates = 0
    for row, y, clock in rows:
        x = 0
        for name, mirrored in row:
            placed = Placed(drawn[name], x, y, mirrored)
            stack.placed.append(placed)
            suffix = None if name in UNNUMBERED else str(gates)
            gates += name not in UNNUMBERED
            for box in placed.cell.boxes:
                if box.layer.startswith(("Metal1", "Metal2")):
                    stack.boxes.append(placed.moved(box, rename(box.net, clock, suffix)))
            for net, use in placed.cell.pins.items():
                stack.pins.setdefault(rename(net, clock, suffix), use)
            x += round(placed.cell.width * 1000)

    # top-level labels, one on every pin shape of the slice
    for box in stack.boxes:
        if box.layer.endswith(".pin"):
            text_layer = box.layer.replace(".pin", ".text")
            stack.labels.append((text_layer, box.net, (box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2))
    return stack


def rename(net: str | None, clock: str, suffix: str | None) -> str | None:
    if net is None or net in SHARED:
        return net
    if net == "PCK":
        return clock
    base, underscore, rest = net.partition("_")
    return f"{base}{suffix}{underscore}{rest}"


GENERATORS = {"herecov_stack": herecov_stack}
