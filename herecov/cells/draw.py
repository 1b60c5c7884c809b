"""Drawing primitives shared by every cell generator.

Shapes are kept as grid boxes tagged with their net, so that the same record gives the GDS
and the LEF abstract.
"""

from dataclasses import dataclass, field

from herecov.cells import template as t

# kit layer names and their GDS numbers (ihp-gdsfactory's LayerMapIHP)
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "NWell.pin": (31, 2),
    "prBoundary": (189, 4),
}

CONTACT = t.RULES["Cnt.a"]
POLY_PAD = CONTACT + 2 * t.RULES["Cnt.d"]
M1_WIDTH = t.RULES["M1.a"]
M1_END = t.RULES["M1.c1"]
PIN_WIDTH = t.RULES["V1.a"] + 2 * t.RULES["V1.c"]


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str | None = None

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0


@dataclass
class RowCell:
    """A cell on the row template: the shapes, the labels and the size."""

    name: str
    sites: int
    boxes: list[Box] = field(default_factory=list)
    labels: list[tuple[str, str, int, int]] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)

    lef_class = "CORE"
    height = t.HEIGHT

    @property
    def width(self) -> float:
        return t.cell_width(self.sites)

    def rect(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str | None = None) -> Box:
        if layer not in LAYERS:
            raise ValueError(f"{self.name}: unknown layer {layer}")
        box = Box(layer, t.nm(min(x0, x1)), t.nm(min(y0, y1)), t.nm(max(x0, x1)), t.nm(max(y0, y1)), net)
        if box.width <= 0 or box.height <= 0:
            raise ValueError(f"{self.name}: empty {layer} box at ({x0}, {y0})")
        self.boxes.append(box)
        return box

    def centred(self, layer: str, x: float, y: float, width: float, height: float, net: str | None = None) -> Box:
        return self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def pin(self, net: str, layer: str, x0: float, y0: float, x1: float, y1: float, use: str) -> None:
        """A labelled pin shape on metal; use is the LEF direction and use of the port."""
        self.rect(layer, x0, y0, x1, y1, net)
        self.rect(layer + ".pin", x0, y0, x1, y1, net)
        self.labels.append((layer + ".text", net, t.nm((x0 + x1) / 2), t.nm((y0 + y1) / 2)))
        self.pins[net] = use

    # template

    def frame(self, tapless: bool = True) -> None:
        """Boundary, rails and n-well that every row cell carries."""
        width = self.width
        self.rect("prBoundary", 0, 0, width, t.HEIGHT)
        self.pin("VSS", "Metal1", 0, t.VSS_RAIL[0], width, t.VSS_RAIL[1], "GROUND")
        self.pin("PCK", "Metal1", 0, t.PCK_RAIL[0], width, t.PCK_RAIL[1], "POWER")
        self.pin("VDC", "Metal2", 0, t.VDC_RAIL[0], width, t.VDC_RAIL[1], "POWER")
        self.rect("NWell", 0, t.NWELL[0], width, t.NWELL[1])

        # Label a tapless cell's well as PCK, because pfal_tap joins it to the rail in the row.
        if not tapless:
            return
        self.rect("NWell.pin", 0, t.NWELL[0], width, t.NWELL[1], "PCK")
        self.labels.append(("NWell.pin", "PCK", t.nm(width / 2), t.nm((t.NWELL[0] + t.NWELL[1]) / 2)))

    # devices

    def contacts(self, x: float, y0: float, y1: float) -> list[float]:
        """Cont squares in a column of Activ from y0 to y1; gives the centres."""
        room = (y1 - y0) - 2 * t.RULES["Cnt.c"]
        pitch = CONTACT + t.RULES["Cnt.b"]
        count = max(1, int((room - CONTACT) // pitch + 1 + 1e-9))
        span = CONTACT + (count - 1) * pitch
        first = snap((y0 + y1) / 2 - span / 2 + CONTACT / 2)
        centres = [round(first + k * pitch, 3) for k in range(count)]
        for y in centres:
            self.centred("Cont", x, y, CONTACT, CONTACT)
        return centres

    def gate_contact(self, x: float, y: float, net: str) -> None:
        """Poly pad with one Cont, outside Activ."""
        self.centred("GatPoly", x, y, POLY_PAD, POLY_PAD, net)
        self.centred("Cont", x, y, CONTACT, CONTACT)

    def metal1(self, x0: float, y0: float, x1: float, y1: float, net: str) -> Box:
        return self.rect("Metal1", x0, y0, x1, y1, net)

    def column(self, x: float, y0: float, y1: float, net: str) -> None:
        """Vertical Metal1 strip over a column of contacts or between two points."""
        self.metal1(x - M1_WIDTH / 2, y0, x + M1_WIDTH / 2, y1, net)

    # views

    def net_boxes(self, layer: str) -> dict[str, list[Box]]:
        nets: dict[str, list[Box]] = {}
        for box in self.boxes:
            if box.layer == layer:
                if box.net is None:
                    raise ValueError(f"{self.name}: {layer} box without a net at {box}")
                nets.setdefault(box.net, []).append(box)
        return nets

    def insert(self, layout):
        """Draw this cell into a klayout.db Layout and give back its cell."""
        import klayout.db as db

        top = layout.create_cell(self.name)
        for box in self.boxes:
            index = layout.layer(*LAYERS[box.layer])
            top.shapes(index).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        for layer, text, x, y in self.labels:
            index = layout.layer(*LAYERS[layer])
            top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        merge(layout, top)
        return top

    def write_gds(self, path: str) -> None:
        import klayout.db as db

        layout = db.Layout()
        layout.dbu = 0.001
        self.insert(layout)
        layout.write(path)


def merge(layout, top) -> None:
    """Merge the boxes of each drawn layer into polygons, as a layout editor would."""
    import klayout.db as db

    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        region = db.Region(top.shapes(index))
        region.merge()
        top.shapes(index).clear()
        top.shapes(index).insert(region)


def snap(value: float) -> float:
    return round(round(value / t.GRID) * t.GRID, 3)
