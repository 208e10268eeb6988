# ------------------------------------------------------------------------------
# node_cases.py : small drawn cells and netlists of storage nodes
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from bulqa import kit

# Device sizes in um
WIDTH     = 0.30
LENGTH    = 0.13
DRAIN     = 0.47
SOURCE    = 0.40
OVERHANG  = 0.18
CONTACT   = 0.16
VIA       = 0.19
PAD       = 0.30


class Drawing:
    """One top cell drawn on the kit's layers in um."""

    def __init__(self, name: str):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer: str, left: float, bottom: float, right: float, top: float) -> None:
        self.top.shapes(self.layout.layer(*kit.layer(layer))).insert(db.DBox(left, bottom, right, top))

    def square(self, layer: str, x: float, y: float, side: float) -> None:
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, text: str, x: float, y: float) -> None:
        self.top.shapes(self.layout.layer(*kit.layer("Metal1.text"))).insert(db.DText(text, x, y))

    def device(self, left: float, bottom: float, gate: str) -> tuple[float, float]:
        """A device whose drain spans left to left + DRAIN, gate to one side; the drain contact."""
        if gate == "right":
            start, end = left, left + DRAIN + LENGTH + SOURCE
            poly = left + DRAIN
        else:
            start, end = left - SOURCE - LENGTH, left + DRAIN
            poly = left - LENGTH
        self.box("Activ.drawing", start, bottom, end, bottom + WIDTH)
        self.box("GatPoly.drawing", poly, bottom - OVERHANG, poly + LENGTH, bottom + WIDTH + OVERHANG)
        x, y = left + DRAIN / 2, bottom + WIDTH / 2
        self.square("Cont.drawing", x, y, CONTACT)
        self.square("Metal1.drawing", x, y, PAD)
        return x, y

    def lift(self, x: float, y: float, upper: str) -> None:
        """Vias from a Metal1 pad up to a Metal2 or Metal3 pad."""
        self.square("Via1.drawing", x, y, VIA)
        self.square("Metal2.drawing", x, y, PAD)
        if upper == "Metal3":
            self.square("Via2.drawing", x, y, VIA)
            self.square("Metal3.drawing", x, y, PAD)

    def write(self, folder: Path, name: str = "") -> Path:
        path = folder / f"{name or self.top.name}.gds"
        self.layout.write(str(path))
        return path


# ------------------------------------------------------------------------------
# Drawn cells
# ------------------------------------------------------------------------------

def facing(cell: str, gap: float, offset: float = 0.0, labels: tuple[str, str] = ("MA", "MC")) -> Drawing:
    """Two drains, the second gap to the right of the first and raised by offset."""
    drawing = Drawing(cell)
    add_facing(drawing, gap, offset, labels, 0.0)
    return drawing


def add_facing(drawing: Drawing, gap: float, offset: float, labels: tuple[str, str], bottom: float) -> None:
    for name, left, base, gate in ((labels[0], 0.0, bottom, "left"),
                                   (labels[1], DRAIN + gap, bottom + offset, "right")):
        x, y = drawing.device(left, base, gate)
        if name:
            drawing.label(name, x, y)


def two_pieces(cell: str, gaps: tuple[float, float]) -> Drawing:
    """MC with MA drawn as two drains, the first gaps[0] to its right, the second gaps[1] above."""
    drawing = Drawing(cell)
    x, y = drawing.device(0.0, 0.0, "left")
    drawing.label("MC", x, y)

    pads = []
    for index, gap in enumerate(gaps):
        if index == 0:
            pads.append(drawing.device(DRAIN + gap, 0.0, "right"))
        else:
            pads.append(drawing.device(0.0, WIDTH + gap, "left"))
    (right_x, right_y), (top_x, top_y) = pads
    drawing.box("Metal1.drawing", right_x - 0.08, right_y, right_x + 0.08, top_y + 0.08)
    drawing.box("Metal1.drawing", top_x, top_y - 0.08, right_x + 0.08, top_y + 0.08)
    drawing.label("MA", right_x, right_y)
    return drawing


def lifted(cell: str, gap: float, upper: str) -> Drawing:
    """MA labelled on a Metal1 pad that reaches its drain only through the upper metal."""
    drawing = facing(cell, gap, labels=("", "MC"))
    x, y = DRAIN / 2, WIDTH / 2
    far = y + 2.0
    drawing.square("Metal1.drawing", x, far, PAD)
    drawing.label("MA", x, far)
    drawing.lift(x, y, upper)
    drawing.lift(x, far, upper)
    drawing.box(f"{upper}.drawing", x - 0.1, y, x + 0.1, far)
    return drawing


def typed(cell: str, gaps: tuple[float, float], rise: float = 3.0) -> Drawing:
    """MA and MC with NMOS drains gaps[0] apart and, rise above them in NWell, PMOS drains gaps[1] apart."""
    drawing = Drawing(cell)
    for kind, gap in enumerate(gaps):
        for left, gate in ((0.0, "left"), (DRAIN + gap, "right")):
            drawing.device(left, kind * rise, gate)
    drawing.box("NWell.drawing", -2.0, rise - 0.5, DRAIN + max(gaps) + 2.0, rise + WIDTH + 0.5)
    low, high, middle = WIDTH / 2, rise + WIDTH / 2, rise / 2
    ma = DRAIN / 2
    mc_low, mc_high = DRAIN + gaps[0] + DRAIN / 2, DRAIN + gaps[1] + DRAIN / 2
    drawing.box("Metal1.drawing", ma - 0.08, low, ma + 0.08, high)
    drawing.box("Metal1.drawing", mc_low - 0.08, low, mc_low + 0.08, middle + 0.08)
    drawing.box("Metal1.drawing", min(mc_low, mc_high) - 0.08, middle - 0.08,
                max(mc_low, mc_high) + 0.08, middle + 0.08)
    drawing.box("Metal1.drawing", mc_high - 0.08, middle - 0.08, mc_high + 0.08, high)
    drawing.label("MA", ma, low)
    drawing.label("MC", mc_low, low)
    return drawing


def crossed(cell: str, gap: float, rise: float) -> Drawing:
    """MA's NMOS drain; MC's NMOS drain gap to its right and MC's PMOS drain, in NWell, rise above it."""
    drawing = Drawing(cell)
    ma_x, low = drawing.device(0.0, 0.0, "left")
    mc_x, _ = drawing.device(DRAIN + gap, 0.0, "right")
    _, high = drawing.device(0.0, rise, "left")
    drawing.box("NWell.drawing", -2.0, rise - 0.3, DRAIN + 2.0, rise + WIDTH + 0.5)
    drawing.box("Metal1.drawing", ma_x - 0.15, high - 0.08, mc_x + 0.08, high + 0.08)
    drawing.box("Metal1.drawing", mc_x - 0.08, low, mc_x + 0.08, high + 0.08)
    drawing.label("MA", ma_x, low)
    drawing.label("MC", mc_x, low)
    return drawing


def quatro(cell: str = "GQFF_X1", gap: float = 1.0) -> Drawing:
    """Every same-state pair of a Quatro flip-flop, one pair a row, 2 um apart."""
    drawing = Drawing(cell)
    for row, labels in enumerate((("MA", "MC"), ("MB", "MD"), ("SA", "SC"), ("SB", "SD"))):
        add_facing(drawing, gap, 0.0, labels, row * 2.0)
    return drawing


# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

QUATRO_NODES = ("MA", "MB", "MC", "MD", "SA", "SB", "SC", "SD")


def netlist(cell: str, lines: list[str]) -> str:
    return "\n".join([f"* {cell}, capacitors of the node tests",
                      f".subckt {cell} D CLK Q VDD VSS",
                      "X0 q sd VSS VSS sg13_lv_nmos w=0.42u l=0.13u",
                      *lines,
                      f".ends {cell}", ""])


def quatro_netlist(loads: dict[str, float], cell: str = "GQFF_X1") -> str:
    """Each storage node with one capacitor to VSS, of loads[node] fF or 1 fF."""
    lines = [f"Cw{index} {node.lower()} VSS {loads.get(node, 1.0) * 1e-15:.6e}"
             for index, node in enumerate(QUATRO_NODES)]
    return netlist(cell, lines)
