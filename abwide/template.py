"""Row template of abwide: height, site, rails, tracks, wells."""

from .rules import RULES

GRID = RULES["grid"]


def snap(value):
    return round(round(value / GRID) * GRID, 6)


TRACK = 0.42
SITE_WIDTH = 0.48
TRACKS = 12
HEIGHT = TRACKS * TRACK
SITE = "abwide_site"

RAIL_WIDTH = 0.44
VSS_Y = 0.0
VDD_Y = HEIGHT

# NWell edge for every cell; NMOS stays NW.d below it and PMOS NW.c above it
NWELL_Y = 6 * TRACK
NMOS_TOP = NWELL_Y - RULES["NW.d"]
PMOS_BOTTOM = NWELL_Y + RULES["NW.c"]

# well tie under the VDD rail (abwide_tap) sets the top of the pSD strip
TIE_HEIGHT = RULES["Cnt.a"] + 2 * RULES["Cnt.c"]
NTAP_BOTTOM = VDD_Y - TIE_HEIGHT / 2
PSD_TOP = NTAP_BOTTOM - RULES["pSD.d"]
PMOS_TOP = PSD_TOP - max(RULES["pSD.c"], RULES["pSD.i"])
NWELL_TOP = snap(VDD_Y + TIE_HEIGHT / 2 + RULES["NW.e"])

# keeper bias track, Metal2, reserved in every cell
VBK_Y = 10 * TRACK + TRACK / 2
VBK_WIDTH = 0.20

# A router's Via1 on a pin puts a Metal2 landing V1.a plus two endcaps tall over it.
# The kit's Via1 cells draw the same endcap on Metal2 as V1.c1 asks of Metal1.
VIA1_LANDING = RULES["V1.a"] + 2 * RULES["V1.c1"]
VIA1_LANDING_SHORT = RULES["V1.a"] + 2 * RULES["V1.c"]
VBK_KEEPOUT = VBK_WIDTH / 2 + RULES["Mn.b"] + VIA1_LANDING / 2

# tap pitch in a row; LU.b allows 2 LU.b, and the 4 um left over covers the tie width and rounding to sites
TAP_PITCH = 36.0


def hplace(k):
    """Centre of horizontal track k (Metal1, Metal3)."""
    return TRACK / 2 + k * TRACK


def vplace(k):
    """Centre of vertical track k (Metal2, Metal4)."""
    return SITE_WIDTH / 2 + k * SITE_WIDTH


def crossings(box):
    """Track crossings (x, y) that lie inside a box, edges included."""
    x0, y0, x1, y1 = box
    eps = GRID / 2
    xs = [vplace(k) for k in range(int(x1 / SITE_WIDTH) + 2) if x0 - eps <= vplace(k) <= x1 + eps]
    ys = [hplace(k) for k in range(TRACKS + 1) if y0 - eps <= hplace(k) <= y1 + eps]
    return [(x, y) for x in xs for y in ys]


def _gap(a, b):
    """Spacing between two boxes, corner to corner as the deck measures it; 0 where they touch."""
    dx = max(a[0] - b[2], b[0] - a[2], 0)
    dy = max(a[1] - b[3], b[1] - a[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def _touching(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def via_landings(cell, net):
    """Track crossings of a Metal1 pin where a router's Via1 lands.

    The Metal1 under the cut is V1.a with V1.c on two sides and V1.c1 on the
    other two, in either direction. It must keep M1.b from every Metal1 shape
    that does not touch the pin, half of M1.b from the cell sides, and on a
    cell that carries VBK it must stay off the tracks next to it.
    """
    metal = [s.box for s in cell.shapes if s.layer == "Metal1.drawing"]
    pins = cell.pins[net]
    own = [box for box in metal if any(_touching(box, pin) for pin in pins)]
    grown = True
    while grown:
        grown = False
        for box in metal:
            if box not in own and any(_touching(box, other) for other in own):
                own.append(box)
                grown = True
    others = [box for box in metal if box not in own]

    long_side, short_side = VIA1_LANDING, VIA1_LANDING_SHORT
    margin = RULES["M1.b"] / 2
    bias = "VBK" in cell.pins
    found = []
    for x, y in sorted({point for pin in pins for point in crossings(pin)}):
        if bias and abs(y - VBK_Y) < VBK_KEEPOUT - 1e-9:
            continue
        for width, height in ((long_side, short_side), (short_side, long_side)):
            pad = (x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            if pad[0] < margin - 1e-9 or pad[2] > cell.width - margin + 1e-9:
                continue
            if all(_gap(pad, box) >= RULES["M1.b"] - 1e-9 for box in others):
                found.append((x, y))
                break
    return found
