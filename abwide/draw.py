"""Drawing primitives shared by the cell generators."""

import math
from dataclasses import dataclass, field

import gdstk

from .rules import LAYERS, RULES
from .template import (
    HEIGHT, NWELL_TOP, NWELL_Y, PSD_TOP, RAIL_WIDTH, SITE_WIDTH, VDD_Y, VSS_Y, snap,
)

R = RULES
CONTACT = R["Cnt.a"]
GATE_LENGTH = R["Gat.a"]
M1_WIDTH = R["M1.a"]
M1_END = R["M1.c1"]

# poly landing around a gate contact, and the Metal1 over it; the pad length is
# rounded up to 10 nm so that a centred pad keeps its edges on the 5 nm grid
POLY_PAD = CONTACT + 2 * R["Cnt.d"]
M1_PAD_LONG = snap(math.ceil(R["M1.d"] / M1_WIDTH / 0.01) * 0.01)

# Metal1 of a contact column stops this far inside its Activ
COLUMN_END = R["Cnt.c"] - M1_END

# Activ edge to the centre of the contact column beside it
EDGE_TO_COLUMN = R["Cnt.c"] + CONTACT / 2

# centre of a contact column to the centre of the next minimum gate
TO_GATE = CONTACT / 2 + R["Cnt.f"] + GATE_LENGTH / 2


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


@dataclass
class Cell:
    name: str
    sites: int
    shapes: list = field(default_factory=list)
    pins: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)
    cell_class: str = "CORE"
    order: tuple = ()

    @property
    def width(self):
        return snap(self.sites * SITE_WIDTH)

    def rect(self, layer, x0, y0, x1, y1, net=""):
        box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"{self.name}: empty {layer} box {box}")
        self.shapes.append(Shape(layer, box, net))
        return box

    def metal(self, x0, y0, x1, y1, net):
        return self.rect("Metal1.drawing", x0, y0, x1, y1, net)

    def pin(self, net, box, direction):
        """Mark a Metal1 box as the pin of a net; the label sits at its centre."""
        self.rect("Metal1.pin", *box, net=net)
        self.pins.setdefault(net, []).append(box)
        self.directions[net] = direction

    def to_gds(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.box
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        layer, datatype = LAYERS["Metal1.text"]
        for net, boxes in self.pins.items():
            x0, y0, x1, y1 = boxes[0]
            cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=datatype))
        return cell


def frame(cell):
    """Rails, wells, pSD strip and boundary that every cell carries."""
    width = cell.width
    half = RAIL_WIDTH / 2
    cell.metal(0, VSS_Y - half, width, VSS_Y + half, "VSS")
    cell.metal(0, VDD_Y - half, width, VDD_Y + half, "VDD")
    cell.pin("VSS", (0, VSS_Y - half, width, VSS_Y + half), "GROUND")
    cell.pin("VDD", (0, VDD_Y - half, width, VDD_Y + half), "POWER")
    cell.rect("NWell.drawing", 0, NWELL_Y, width, NWELL_TOP)
    cell.rect("pSD.drawing", 0, NWELL_Y, width, PSD_TOP)
    cell.rect("prBoundary.boundary", 0, 0, width, HEIGHT)


def contact_row(start, stop):
    """Centres of the contacts that fit between two enclosure edges."""
    span = stop - start
    count = max(1, math.floor((span - CONTACT) / (CONTACT + R["Cnt.b"])) + 1)
    pitch = CONTACT + R["Cnt.b"]
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [snap(first + i * pitch) for i in range(count)]


def contact(cell, x, y):
    h = CONTACT / 2
    cell.rect("Cont.drawing", x - h, y - h, x + h, y + h)


@dataclass
class Strip:
    """A row of transistors along one diffusion strip, gates vertical."""
    bottom: float
    top: float
    left: float
    right: float
    columns: dict
    gates: list


def strip(cell, items, left, bottom, width):
    """Draw Activ, gates and contact columns from left to right.

    items holds ("c", net) for a contacted column and ("g", name) for a gate.
    A third entry pushes the centre right to that x, a fourth sets a gate's
    length. Gates that follow each other share uncontacted diffusion.
    """
    top = bottom + width
    ys = contact_row(bottom + R["Cnt.c"], top - R["Cnt.c"])
    x = left
    previous = None
    columns = {}
    gates = []
    for item in items:
        kind = item[0]
        if kind == "c":
            if previous is None:
                x0 = left + R["Cnt.c"]
            else:
                x0 = x + R["Cnt.f"]
            centre = snap(x0 + CONTACT / 2)
            if len(item) > 2 and item[2] is not None:
                if item[2] < centre - 1e-9:
                    raise ValueError(f"{cell.name}: column {item[1]} wanted at {item[2]}, earliest {centre}")
                centre = snap(item[2])
            columns.setdefault(item[1], []).append(centre)
            x = centre + CONTACT / 2
            for y in ys:
                contact(cell, centre, y)
            cell.metal(centre - M1_WIDTH / 2, ys[0] - CONTACT / 2 - M1_END,
                       centre + M1_WIDTH / 2, ys[-1] + CONTACT / 2 + M1_END, item[1])
        else:
            if previous is None:
                raise ValueError(f"{cell.name}: a strip must start with a contact column")
            length = item[3] if len(item) > 3 else GATE_LENGTH
            gap = R["Cnt.f"] if previous == "c" else R["Gat.b"]
            centre = snap(x + gap + length / 2)
            if len(item) > 2 and item[2] is not None:
                if item[2] < centre - 1e-9:
                    raise ValueError(f"{cell.name}: gate {item[1]} wanted at {item[2]}, earliest {centre}")
                centre = snap(item[2])
            gates.append((item[1], centre, length))
            x = centre + length / 2
        previous = kind
    if previous != "c":
        raise ValueError(f"{cell.name}: a strip must end with a contact column")
    right = x + R["Cnt.c"]
    cell.rect("Activ.drawing", left, bottom, right, top)
    return Strip(bottom, top, left, right, columns, gates)


def gate(cell, x, y0, y1, length=GATE_LENGTH):
    """A vertical poly line, the drawn gate length wide."""
    h = length / 2
    cell.rect("GatPoly.drawing", x - h, y0, x + h, y1)


def poly_pad(cell, x, y):
    """Cont on a poly pad, for a Metal1 line drawn over it."""
    h = POLY_PAD / 2
    cell.rect("GatPoly.drawing", x - h, y - h, x + h, y + h)
    contact(cell, x, y)


def poly_contact(cell, x, y, net, horizontal=False):
    """Cont on a poly pad with its Metal1 landing; returns the Metal1 box."""
    poly_pad(cell, x, y)
    if horizontal:
        return cell.metal(x - M1_PAD_LONG / 2, y - M1_WIDTH / 2, x + M1_PAD_LONG / 2, y + M1_WIDTH / 2, net)
    return cell.metal(x - M1_WIDTH / 2, y - M1_PAD_LONG / 2, x + M1_WIDTH / 2, y + M1_PAD_LONG / 2, net)


def column_to(cell, strip_, net, x, y):
    """Extend a contact column's Metal1 up or down to y."""
    middle = (strip_.bottom + strip_.top) / 2
    cell.metal(x - M1_WIDTH / 2, min(y, middle), x + M1_WIDTH / 2, max(y, middle), net)


def to_rail(cell, strip_, net):
    """Tie every contact column of a supply net to its rail."""
    rail = VSS_Y if net == "VSS" else VDD_Y
    for x in strip_.columns.get(net, []):
        column_to(cell, strip_, net, x, rail)
