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
