"""Static AND-OR one-hot mux4."""

import math

from ..draw import (
    COLUMN_END, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_WIDTH, NARROW_TO_COLUMN, POLY_PAD, TO_GATE,
    VIA_PAD_X, Cell, channel, column, column_to, frame, gate, poly_pad, row, to_rail,
)
from ..rules import RULES as R
from ..template import (
    NMOS_TOP, PMOS_BOTTOM, PMOS_TOP, RAIL_WIDTH, SITE_WIDTH, TIE_HEIGHT, TRACKS, VDD_Y, hplace, snap, vplace,
)

# Two AOI22 feed a NAND2. The PMOS row holds all ten gates in one diffusion,
# VDD|S0|P01|S1|N01|D1|P01|D0|VDD|NA|Y|NB|VDD|D2|P23|D3|N23|S3|P23|S2|VDD, and
# sets the width. The NMOS cannot follow that order in one strip, so we split it
# in two rows: the outer gates of each AOI (S0 D0, D2 S2) reach down past the
# upper row to a lower strip of series pairs, while S1 D1, S3 D3 and the NAND
# stack sit in the upper row.
#
# Inner gates take their contacts above the PMOS, over the P01 and P23 straps.
# Outer and NAND gates take theirs in the gap between the rows, where the N01
# and N23 lines run to the NAND gates. Y gets its own vertical track between
# the NAND gates because both of them sit beside a Y column.

AOI_NMOS = 0.64
AOI_PMOS = 0.96
NAND_NMOS = 0.72
NAND_PMOS = 0.72

# column centre to a gate that runs past the end of a strip
PASS = EDGE_TO_COLUMN + R["Gat.d"] + GATE_LENGTH / 2
# column centre to a narrow gate beside a taller column
NARROW = CONTACT / 2 + NARROW_TO_COLUMN + GATE_LENGTH / 2
# gate centre to a Metal1 line beside a pad whose landing is flush with its contact
PAD_TO_LINE = CONTACT / 2 + R["M1.b"] + M1_WIDTH / 2

# landing around a gate contact, contact tall plus endcaps, long enough for M1.d
LANDING_HEIGHT = CONTACT + 2 * M1_END
LANDING_LENGTH = snap(math.ceil(R["M1.d"] / LANDING_HEIGHT / 0.01) * 0.01)


def landing(cell, x, y, track, net, away):
    """Poly pad and Metal1 landing that reaches a vertical track, grown away from a neighbour for area."""
    poly_pad(cell, x, y)
    x0 = min(x - CONTACT / 2, track - M1_WIDTH / 2)
    x1 = max(x + CONTACT / 2, track + M1_WIDTH / 2)
    short = LANDING_LENGTH - (x1 - x0)
    if short > 0:
        if away > 0:
            x1 += short
        else:
            x0 -= short
    return cell.metal(x0, y - LANDING_HEIGHT / 2, x1, y + LANDING_HEIGHT / 2, net)


def nearest_track(x):
    return vplace(round((x - vplace(0)) / SITE_WIDTH))


def aomux(name="abwide_aomux4_x1"):
    cell = Cell(name, sites=1, order=("Y", "S0", "S1", "S2", "S3", "D0", "D1", "D2", "D3"))

    # gate places, left to right
    s0 = R["Act.b"] / 2 + EDGE_TO_COLUMN + TO_GATE
    s1 = s0 + TO_GATE + PASS
    d1 = s1 + 2 * TO_GATE
    d0 = d1 + TO_GATE + PASS
    na = d0 + TO_GATE + max(PASS, NARROW)
    y_x = vplace(math.ceil((na + PAD_TO_LINE - vplace(0)) / SITE_WIDTH - 1e-9))
    nb = y_x + PAD_TO_LINE
    d2 = nb + max(PASS, NARROW) + TO_GATE
    d3 = d2 + PASS + TO_GATE
    s3 = d3 + 2 * TO_GATE
    s2 = s3 + TO_GATE + PASS
    s0, s1, d1, d0, na, nb, d2, d3, s3, s2 = (snap(x) for x in (s0, s1, d1, d0, na, nb, d2, d3, s3, s2))
    cell.sites = math.ceil((s2 + TO_GATE + EDGE_TO_COLUMN + R["Act.b"] / 2) / SITE_WIDTH - 1e-9)
    frame(cell)

    # vertical plan, bottom up
    signal_floor = RAIL_WIDTH / 2 + R["M1.e"]
    signal_ceiling = VDD_Y - RAIL_WIDTH / 2 - R["M1.e"]
    # The lower gates keep pSD.j from the pSD of a tap's substrate tie on the VSS rail.
    tie_psd = TIE_HEIGHT / 2 + R["pSD.c1"]
    lower_bottom = snap(max(signal_floor - COLUMN_END, tie_psd + R["pSD.j"]))
    lower_top = lower_bottom + AOI_NMOS
    upper_bottom = snap(lower_top + R["Gat.d"] + R["Gat.c"])
    upper_top = upper_bottom + AOI_NMOS
    # The NAND stack sits over the break between the lower strips, so it only keeps Act.b from them.
    nand_bottom = snap(lower_top + R["Act.b"])
    nand_top = nand_bottom + NAND_NMOS
    net_y = snap(max(upper_top - COLUMN_END + R["M1.b"] + M1_WIDTH / 2,
                     nand_top - COLUMN_END + R["M1.b"] + LANDING_HEIGHT / 2,
                     nand_top + R["Cnt.e"] + CONTACT / 2, nand_top + R["Gat.d"] + POLY_PAD / 2))
    y_bar_top = snap(net_y - LANDING_HEIGHT / 2 - R["M1.b"])
    gap_y = min(hplace(k) for k in range(TRACKS)
                if hplace(k) - LANDING_HEIGHT / 2 >= net_y + M1_WIDTH / 2 + R["M1.b"] - 1e-9)
    p_bottom = snap(max(PMOS_BOTTOM, gap_y + CONTACT / 2 + R["Cnt.e"],
                        gap_y + LANDING_HEIGHT / 2 + R["M1.b"] - COLUMN_END))
    p_top = p_bottom + AOI_PMOS
    top_y = max(hplace(k) for k in range(TRACKS) if hplace(k) + LANDING_HEIGHT / 2 <= signal_ceiling + 1e-9)
    strap_top = snap(top_y - LANDING_HEIGHT / 2 - R["M1.b"])
    strap_bottom = strap_top - M1_WIDTH
    # The N01 and N23 columns stop their contacts under the straps that cross them.
    under_strap = snap(strap_bottom - R["M1.b"] - M1_END)
    if nand_top > NMOS_TOP or p_top > PMOS_TOP or top_y - CONTACT / 2 < p_top + R["Cnt.e"]:
        raise ValueError(f"{name}: rows do not fit the template")

    # lower NMOS, the outer series pairs
    lower_a = row(cell, [column("N01"), channel("S0", AOI_NMOS, x=s0), channel("D0", AOI_NMOS, x=d0), column("VSS")],
                  s0 - TO_GATE - EDGE_TO_COLUMN, lower_bottom)
    lower_b = row(cell, [column("VSS"), channel("D2", AOI_NMOS, x=d2), channel("S2", AOI_NMOS, x=s2), column("N23")],
                  d2 - TO_GATE - EDGE_TO_COLUMN, lower_bottom)

    # upper NMOS, inner pairs and the NAND stack
    upper_a = row(cell, [column("N01"), channel("S1", AOI_NMOS, x=s1), channel("D1", AOI_NMOS, x=d1), column("VSS")],
                  s1 - TO_GATE - EDGE_TO_COLUMN, upper_bottom)
    nand = row(cell, [column("Y"), channel("N01", NAND_NMOS, x=na), channel("N23", NAND_NMOS, x=nb), column("VSS")],
               na - TO_GATE - EDGE_TO_COLUMN, nand_bottom)
    upper_b = row(cell, [column("VSS"), channel("D3", AOI_NMOS, x=d3), channel("S3", AOI_NMOS, x=s3), column("N23")],
                  d3 - TO_GATE - EDGE_TO_COLUMN, upper_bottom)

    # PMOS row
    p_low = p_bottom + R["Cnt.c"]
    prow = row(cell, [
        column("VDD"), channel("S0", AOI_PMOS, x=s0), column("P01"), channel("S1", AOI_PMOS, x=s1),
        column("N01", low=p_low, high=under_strap), channel("D1", AOI_PMOS, x=d1), column("P01"),
        channel("D0", AOI_PMOS, x=d0), column("VDD"), channel("N01", NAND_PMOS, x=na), column("Y", x=y_x),
        channel("N23", NAND_PMOS, x=nb), column("VDD"), channel("D2", AOI_PMOS, x=d2), column("P23"),
        channel("D3", AOI_PMOS, x=d3), column("N23", low=p_low, high=under_strap), channel("S3", AOI_PMOS, x=s3),
        column("P23"), channel("S2", AOI_PMOS, x=s2), column("VDD"),
    ], R["Act.b"] / 2, p_bottom)

    for part in (lower_a, lower_b, upper_a, nand, upper_b):
        to_rail(cell, part, "VSS")
    to_rail(cell, prow, "VDD")

    # gates
    for x in (s0, d0, d2, s2):
        gate(cell, x, lower_bottom - R["Gat.c"], p_top + R["Gat.c"])
    for x in (s1, d1, d3, s3):
        gate(cell, x, upper_bottom - R["Gat.c"], top_y + POLY_PAD / 2)
    for x in (na, nb):
        gate(cell, x, nand_bottom - R["Gat.c"], p_bottom + NAND_PMOS + R["Gat.c"])

    # P01 and P23 straps over the top of the PMOS
    for net in ("P01", "P23"):
        left, right = prow.columns[net]
        for x in (left, right):
            column_to(cell, prow, net, x, strap_top)
        cell.metal(left - M1_WIDTH / 2, strap_bottom, right + M1_WIDTH / 2, strap_top, net)

    # N01 and N23 lines end on the NAND gates, their landings flush on the Y side
    half = M1_WIDTH / 2
    lines = (("N01", lower_a, upper_a, na, -1), ("N23", lower_b, upper_b, nb, 1))
    for net, lower, upper, x, side in lines:
        risers = lower.columns[net] + upper.columns[net]
        for riser, part in zip(risers, (lower, upper)):
            column_to(cell, part, net, riser, net_y + half)
        column_to(cell, prow, net, prow.columns[net][0], net_y - half)
        far = min(risers) - half if side < 0 else max(risers) + half
        cell.metal(far, net_y - half, x - side * CONTACT / 2, net_y + half, net)
        poly_pad(cell, x, net_y)
        cell.metal(x - CONTACT / 2, net_y - LANDING_HEIGHT / 2, x + CONTACT / 2, net_y + LANDING_HEIGHT / 2, net)

    # Y bar over the N01 gate of the stack, then straight up its track to the PMOS drain
    y_column = nand.columns["Y"][0]
    cell.metal(y_column - half, y_bar_top - M1_WIDTH, y_x + half, y_bar_top, "Y")
    y_line = cell.metal(y_x - half, y_bar_top - M1_WIDTH, y_x + half, p_bottom + NAND_PMOS / 2, "Y")
    cell.pin("Y", y_line, "OUTPUT")

    # input pins: outer gates in the gap, inner gates above the PMOS
    # The S1 track lies right of its gate. We shift the D1 contact and poly pad right
    # of the D1 gate to keep M1.b between D1 and a router's Via1 landing on that track.
    d1_contact = snap(max(d1, nearest_track(s1) + VIA_PAD_X / 2 + R["M1.b"] + CONTACT / 2))
    pins = [
        ("S0", s0, gap_y, 1), ("D0", d0, gap_y, -1), ("D2", d2, gap_y, 1), ("S2", s2, gap_y, 1),
        ("S1", s1, top_y, -1), ("D1", d1_contact, top_y, 1), ("D3", d3, top_y, -1), ("S3", s3, top_y, 1),
    ]
    tracks = [nearest_track(x) for _, x, _, _ in pins] + [y_x]
    if len(set(tracks)) != len(tracks):
        raise ValueError(f"{name}: two pins share a vertical track")
    for (net, x, y, away), track in zip(pins, tracks):
        cell.pin(net, landing(cell, x, y, track, net, away), "INPUT")
    return cell


CELLS = {"abwide_aomux4_x1": aomux}
