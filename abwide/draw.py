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

# smallest contacted diffusion, and the distance from a narrower gate to its contacts
COLUMN_HEIGHT = snap(CONTACT + 2 * R["Cnt.c"])
NARROW_TO_COLUMN = max(R["Cnt.f"], R["Gat.d"] + R["Cnt.c"])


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
    pin_layers: dict = field(default_factory=dict)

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

    def pin(self, net, box, direction, layer="Metal1"):
        """Mark a metal box as the pin of a net; the label sits at its centre."""
        self.rect(f"{layer}.pin", *box, net=net)
        self.pins.setdefault(net, []).append(box)
        self.directions[net] = direction
        self.pin_layers[net] = layer

    def pin_layer(self, net):
        return self.pin_layers.get(net, "Metal1")

    def to_gds(self):
        cell = gdstk.Cell(self.name)
        for shape in self.shapes:
            layer, datatype = LAYERS[shape.layer]
            x0, y0, x1, y1 = shape.box
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
        for net, boxes in self.pins.items():
            # Metal1 labels keep the text purpose, a Metal2 pin carries its label on the pin purpose
            text = "Metal1.text" if self.pin_layer(net) == "Metal1" else f"{self.pin_layer(net)}.pin"
            layer, datatype = LAYERS[text]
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
    """A row of transistors along one diffusion strip, gates vertical.

    bottom and top bound the channel. landing bounds the Activ around the
    contact columns, which is taller than the channel in a strip narrower
    than a contact.
    """
    bottom: float
    top: float
    left: float
    right: float
    columns: dict
    gates: list
    landing: tuple


def gate_offset(width, length=GATE_LENGTH):
    """Centre of a contact column to the centre of the nearest gate, in a strip this wide."""
    gap = R["Cnt.f"] if width >= COLUMN_HEIGHT - 1e-9 else NARROW_TO_COLUMN
    return CONTACT / 2 + gap + length / 2


def strip(cell, items, left, bottom, width, grow=None):
    """Draw Activ, gates and contact columns from left to right.

    items holds ("c", net) for a contacted column and ("g", name) for a gate.
    A third entry pushes the centre right to that x, a fourth sets a gate's
    length. Gates that follow each other share uncontacted diffusion.

    A strip narrower than a contact is drawn as a dog-bone. Each column gets a
    landing one contact tall, grown "up" or "down" from the channel as grow
    says, and the gates stand at least Gat.d off the landings, so the channel
    and the width that LVS extracts stay as drawn.
    """
    if grow not in (None, "up", "down"):
        raise ValueError(f"{cell.name}: grow must be 'up' or 'down', not {grow!r}")
    if not width >= R["Act.a"] - 1e-9:
        raise ValueError(f"{cell.name}: a strip {width:.3f} um wide is under Act.a ({R['Act.a']} um)")
    if abs(snap(width) - width) > 1e-9:
        raise ValueError(f"{cell.name}: a strip {width:.4f} um wide is off the {R['grid']} um grid")
    top = bottom + width
    narrow = width < COLUMN_HEIGHT - 1e-9
    if not narrow:
        landing = (bottom, top)
    elif grow is None:
        raise ValueError(f"{cell.name}: a strip {width:.3f} um wide is narrower than a contact landing "
                         f"({COLUMN_HEIGHT} um) and needs grow='up' or 'down'")
    elif grow == "up":
        landing = (bottom, snap(bottom + COLUMN_HEIGHT))
    else:
        landing = (snap(top - COLUMN_HEIGHT), top)
    beside_column = NARROW_TO_COLUMN if narrow else R["Cnt.f"]

    ys = contact_row(landing[0] + R["Cnt.c"], landing[1] - R["Cnt.c"])
    x = left
    previous = None
    columns = {}
    centres = []
    gates = []
    for item in items:
        kind = item[0]
        if kind == "c":
            if previous is None:
                x0 = left + R["Cnt.c"]
            else:
                x0 = x + beside_column if previous == "g" else x + R["Cnt.f"]
            centre = snap(x0 + CONTACT / 2)
            if len(item) > 2 and item[2] is not None:
                if item[2] < centre - 1e-9:
                    raise ValueError(f"{cell.name}: column {item[1]} wanted at {item[2]}, earliest {centre}")
                centre = snap(item[2])
            columns.setdefault(item[1], []).append(centre)
            centres.append(centre)
            x = centre + CONTACT / 2
            for y in ys:
                contact(cell, centre, y)
            cell.metal(centre - M1_WIDTH / 2, ys[0] - CONTACT / 2 - M1_END,
                       centre + M1_WIDTH / 2, ys[-1] + CONTACT / 2 + M1_END, item[1])
        else:
            if previous is None:
                raise ValueError(f"{cell.name}: a strip must start with a contact column")
            length = item[3] if len(item) > 3 else GATE_LENGTH
            gap = beside_column if previous == "c" else R["Gat.b"]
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

    # dog-bone landings
    if narrow:
        # Act.b also covers the notch that a channel leaves between two landings.
        for before, after in zip(centres, centres[1:]):
            notch = (after - before) - 2 * EDGE_TO_COLUMN
            if 1e-9 < notch < R["Act.b"] - 1e-9:
                raise ValueError(f"{cell.name}: landings at {before} and {after} leave a {notch:.3f} um notch, "
                                 f"under Act.b ({R['Act.b']} um)")
        for centre in centres:
            cell.rect("Activ.drawing", centre - EDGE_TO_COLUMN, landing[0], centre + EDGE_TO_COLUMN, landing[1])
    return Strip(bottom, top, left, right, columns, gates, landing)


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


# Via1 landing with Metal1 endcaps across x and the M1.d area, room for a Cont under it
VIA = R["V1.a"]
VIA_PAD_X = snap(VIA + 2 * R["V1.c1"])
VIA_PAD_Y = max(VIA + 2 * R["V1.c"], snap(math.ceil(R["M1.d"] / VIA_PAD_X / 0.01) * 0.01))


def via1(cell, x, y, net, poly=False):
    """Via1 on a Metal1 landing, with a Cont to poly under it if asked; returns the Metal1 box."""
    h = VIA / 2
    cell.rect("Via1.drawing", x - h, y - h, x + h, y + h)
    if poly:
        poly_pad(cell, x, y)
    return cell.metal(x - VIA_PAD_X / 2, y - VIA_PAD_Y / 2, x + VIA_PAD_X / 2, y + VIA_PAD_Y / 2, net)


@dataclass
class Row:
    """Transistors along one diffusion, each gate with its own width."""
    edge: float
    up: bool
    left: float
    right: float
    columns: dict
    gates: list
    heights: list

    def span(self, height):
        """Bottom and top of a part of the diffusion this tall."""
        far = self.edge + height if self.up else self.edge - height
        return (snap(min(self.edge, far)), snap(max(self.edge, far)))

    @property
    def bottom(self):
        return min(self.span(h)[0] for h in self.heights)

    @property
    def top(self):
        return max(self.span(h)[1] for h in self.heights)


def column(net, x=None, low=None, high=None):
    """A contacted column; low and high bound its contacts."""
    return ("c", net, x, (low, high))


def channel(net, width, length=GATE_LENGTH, x=None):
    return ("g", net, width, length, x)


def row(cell, items, left, edge, up=True, draw=True):
    """Draw a diffusion of columns and gates, all aligned on one edge.

    A column is as tall as its widest neighbour and at least one contact; a
    gate narrower than a column beside it keeps Gat.d from that column's
    diffusion. Gates that follow each other share uncontacted diffusion and
    must be equally wide. With draw false only the places are worked out.
    """
    kinds = [item[0] for item in items]
    if kinds[0] != "c" or kinds[-1] != "c" or any(a == b == "c" for a, b in zip(kinds, kinds[1:])):
        raise ValueError(f"{cell.name}: a row starts and ends with a column and has a gate between columns")
    heights = []
    for i, item in enumerate(items):
        if item[0] == "c":
            near = [items[j][2] for j in (i - 1, i + 1) if 0 <= j < len(items)]
            heights.append(max([COLUMN_HEIGHT] + near))
        else:
            if item[2] < R["Act.a"] - 1e-9:
                raise ValueError(f"{cell.name}: gate {item[1]} is {item[2]} um wide, under Act.a")
            if i > 0 and items[i - 1][0] == "g" and abs(items[i - 1][2] - item[2]) > 1e-9:
                raise ValueError(f"{cell.name}: gates {items[i - 1][1]} and {item[1]} share diffusion but differ in width")
            heights.append(item[2])

    x = left
    centres = []
    for i, item in enumerate(items):
        if item[0] == "c":
            if i == 0:
                centre = left + EDGE_TO_COLUMN
            else:
                gap = R["Cnt.f"] if heights[i] <= items[i - 1][2] + 1e-9 else NARROW_TO_COLUMN
                centre = x + gap + CONTACT / 2
            wanted = item[2]
            half = CONTACT / 2
        else:
            length = item[3]
            if items[i - 1][0] == "g":
                gap = R["Gat.b"]
            else:
                gap = R["Cnt.f"] if heights[i - 1] <= item[2] + 1e-9 else NARROW_TO_COLUMN
            centre = x + gap + length / 2
            wanted = item[4]
            half = length / 2
        if wanted is not None:
            if wanted < centre - 1e-9:
                raise ValueError(f"{cell.name}: {item[1]} wanted at {wanted:.3f}, earliest {centre:.3f}")
            centre = wanted
        centre = snap(centre)
        centres.append(centre)
        x = centre + half

    result = Row(edge, up, snap(centres[0] - EDGE_TO_COLUMN), snap(centres[-1] + EDGE_TO_COLUMN), {}, [], heights)
    for i, item in enumerate(items):
        centre = centres[i]
        y0, y1 = result.span(heights[i])
        if item[0] == "c":
            result.columns.setdefault(item[1], []).append(centre)
            if not draw:
                continue
            low, high = y0 + R["Cnt.c"], y1 - R["Cnt.c"]
            if item[3][0] is not None:
                low = max(low, item[3][0])
            if item[3][1] is not None:
                high = min(high, item[3][1])
            if high - low < CONTACT - 1e-9:
                raise ValueError(f"{cell.name}: no room for a contact in column {item[1]}")
            ys = contact_row(low, high)
            for y in ys:
                contact(cell, centre, y)
            cell.metal(centre - M1_WIDTH / 2, ys[0] - CONTACT / 2 - M1_END,
                       centre + M1_WIDTH / 2, ys[-1] + CONTACT / 2 + M1_END, item[1])
            cell.rect("Activ.drawing", centre - EDGE_TO_COLUMN, y0, centre + EDGE_TO_COLUMN, y1)
        else:
            result.gates.append((item[1], centre, item[3], item[2]))
            if draw:
                cell.rect("Activ.drawing", centres[i - 1], y0, centres[i + 1], y1)
    return result


def row_gate(cell, row_, index, low=None, high=None):
    """Poly of one gate of a row: Gat.c past its own diffusion, or on to low and high."""
    net, x, length, width = row_.gates[index]
    y0, y1 = row_.span(width)
    bottom = y0 - R["Gat.c"] if low is None else min(low, y0 - R["Gat.c"])
    top = y1 + R["Gat.c"] if high is None else max(high, y1 + R["Gat.c"])
    gate(cell, x, bottom, top, length)
    return x
