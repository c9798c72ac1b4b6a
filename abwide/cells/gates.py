"""Buffer and OR gate of the abwide row."""

import math

from ..draw import (
    COLUMN_END, CONTACT, GATE_LENGTH, M1_END, M1_PAD_LONG, M1_WIDTH, POLY_PAD, TO_GATE, Cell, channel, column,
    column_to, frame, gate, poly_contact, poly_pad, row, strip, to_rail,
)
from ..rules import RULES as R
from ..template import PMOS_BOTTOM, SITE_WIDTH, snap, vplace


def fit(cell, right):
    """Size the cell to the rightmost Activ and draw its frame."""
    cell.sites = math.ceil((right + R["Act.b"] / 2) / SITE_WIDTH - 1e-9)
    frame(cell)


def buf(name="abwide_buf_x4", nmos=0.72, pmos=1.08, fingers=4):
    cell = Cell(name, sites=1, order=("Y", "A"))

    # vertical plan, top down: PMOS, AN line, A landing, NMOS
    an_half = CONTACT / 2 + M1_END
    p_bottom = PMOS_BOTTOM
    an_y = snap(p_bottom + COLUMN_END - R["M1.b"] - an_half)
    a_y = snap(an_y - an_half - R["M1.b"] - M1_PAD_LONG / 2)
    n_top = snap(a_y - M1_PAD_LONG / 2 - R["M1.b"] + COLUMN_END)

    # first stage on the left, then the output fingers about two Y columns
    left = R["Act.b"] / 2
    a_x = vplace(1)
    first_finger = snap(a_x + 2 * TO_GATE)
    # The first Y column moves right to stand M1.b clear of the AN contact on the first finger.
    y_x = snap(first_finger + CONTACT / 2 + R["M1.b"] + M1_WIDTH / 2)
    items = [("c", "AN"), ("g", "A", a_x), ("c", "VSS")]
    for i in range(fingers):
        net = "Y" if i % 2 == 0 else "VSS"
        items += [("g", "AN", first_finger if i == 0 else None), ("c", net, y_x if i == 0 else None)]
    nstrip = strip(cell, items, left, n_top - nmos, nmos)
    pstrip = strip(cell, [(k, "VDD" if n == "VSS" else n, *rest) for k, n, *rest in items], left, p_bottom, pmos)
    to_rail(cell, nstrip, "VSS")
    to_rail(cell, pstrip, "VDD")

    for _, x, length in nstrip.gates:
        gate(cell, x, nstrip.bottom - R["Gat.c"], pstrip.top + R["Gat.c"], length)

    # input
    a_pad = poly_contact(cell, a_x, a_y, "A")

    # AN strap and the poly bar over all fingers
    an_x = nstrip.columns["AN"][0]
    finger_xs = [x for net, x, _ in nstrip.gates if net == "AN"]
    cell.metal(an_x - M1_WIDTH / 2, nstrip.bottom + COLUMN_END, an_x + M1_WIDTH / 2, pstrip.top - COLUMN_END, "AN")
    poly_pad(cell, finger_xs[0], an_y)
    cell.rect("GatPoly.drawing", finger_xs[0] - GATE_LENGTH / 2, an_y - POLY_PAD / 2,
              finger_xs[-1] + GATE_LENGTH / 2, an_y + POLY_PAD / 2)
    # The line ends flush with the finger contact on the Y side and is drawn a contact plus
    # two endcaps tall instead, to keep M1.b from the first Y column.
    cell.metal(an_x - M1_WIDTH / 2, an_y - an_half, finger_xs[0] + CONTACT / 2, an_y + an_half, "AN")

    # Y columns joined by a wide plate in the gap
    y_xs = nstrip.columns["Y"]
    for x in y_xs:
        cell.metal(x - M1_WIDTH / 2, nstrip.bottom + COLUMN_END, x + M1_WIDTH / 2, pstrip.top - COLUMN_END, "Y")
    plate = cell.metal(y_xs[0] - M1_WIDTH / 2, n_top - COLUMN_END + R["M1.e"],
                       y_xs[-1] + M1_WIDTH / 2, p_bottom + COLUMN_END - R["M1.e"], "Y")

    fit(cell, max(nstrip.right, pstrip.right))
    cell.pin("Y", plate, "OUTPUT")
    cell.pin("A", a_pad, "INPUT")
    return cell


def or2(name="abwide_or2_x1", nor_nmos=0.5, nor_pmos=1.0, nmos=0.72, pmos=1.08):
    cell = Cell(name, sites=1, order=("Y", "A", "B"))

    # vertical plan, top down: PMOS, A and B landings, YN line, NMOS
    p_bottom = PMOS_BOTTOM
    input_y = snap(p_bottom + COLUMN_END - R["M1.b"] - M1_PAD_LONG / 2)
    yn_y = snap(input_y - M1_PAD_LONG / 2 - R["M1.b"] - M1_WIDTH / 2)
    n_top = snap(yn_y - M1_WIDTH / 2 - R["M1.b"] + COLUMN_END)

    # NOR pull-down shares its sources with the inverter, the PMOS stack runs YN, B, A, VDD
    left = R["Act.b"] / 2
    b_x = vplace(1)
    a_x = snap(b_x + 2 * TO_GATE)
    nrow = row(cell, [
        column("VSS"), channel("B", nor_nmos, x=b_x), column("YN"), channel("A", nor_nmos, x=a_x),
        column("VSS"), channel("YN", nmos), column("Y"),
    ], left, n_top, up=False)
    vss_x, y_x = nrow.columns["VSS"][1], nrow.columns["Y"][0]
    inverter_x = nrow.gates[2][1]
    prow = row(cell, [
        column("YN"), channel("B", nor_pmos, x=b_x), channel("A", nor_pmos, x=a_x),
        column("VDD", x=vss_x), channel("YN", pmos, x=inverter_x), column("Y", x=y_x),
    ], left, p_bottom)
    to_rail(cell, nrow, "VSS")
    to_rail(cell, prow, "VDD")

    for (_, x, length, n_width), (_, _, _, p_width) in zip(nrow.gates, prow.gates):
        gate(cell, x, n_top - n_width - R["Gat.c"], p_bottom + p_width + R["Gat.c"], length)

    # inputs
    a_pad = poly_contact(cell, a_x, input_y, "A")
    b_pad = poly_contact(cell, b_x, input_y, "B")

    # YN lands beside the inverter gate to keep M1.b from the Y bar
    yn_x = snap(a_x + GATE_LENGTH / 2 + R["Gat.b"] + POLY_PAD / 2)
    poly_pad(cell, yn_x, yn_y)
    cell.rect("GatPoly.drawing", yn_x, yn_y - POLY_PAD / 2, inverter_x, yn_y + POLY_PAD / 2)
    n_drain, p_drain = nrow.columns["YN"][0], prow.columns["YN"][0]
    cell.metal(p_drain - M1_WIDTH / 2, yn_y - M1_WIDTH / 2, yn_x + CONTACT / 2 + M1_END, yn_y + M1_WIDTH / 2, "YN")
    column_to(cell, nrow, "YN", n_drain, yn_y)
    column_to(cell, prow, "YN", p_drain, yn_y)

    # output bar widened onto the next vertical track
    track = vplace(math.ceil((y_x - vplace(0)) / SITE_WIDTH - 1e-9))
    bar = cell.metal(y_x - M1_WIDTH / 2, nrow.bottom + COLUMN_END, track + M1_WIDTH / 2, prow.top - COLUMN_END, "Y")

    fit(cell, max(nrow.right, prow.right))
    cell.pin("Y", bar, "OUTPUT")
    cell.pin("A", a_pad, "INPUT")
    cell.pin("B", b_pad, "INPUT")
    return cell


CELLS = {
    "abwide_buf_x4": buf,
    "abwide_or2_x1": or2,
}
