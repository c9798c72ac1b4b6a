"""Tri-state inverter: PMOS A over PMOS ENB, NMOS EN over NMOS A, two fingers about Y, with its enable inverter."""

from ..draw import (
    COLUMN_END, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_PAD_LONG, M1_WIDTH, POLY_PAD, TO_GATE, Cell,
    frame, gate, poly_contact, poly_pad, strip, to_rail,
)
from ..rules import RULES as R
from ..template import GRID, PMOS_BOTTOM, RAIL_WIDTH, hplace, snap, vplace


def tinv(name="abwide_tinv_x2", nmos=1.0, pmos=1.4, inv_nmos=0.5, inv_pmos=0.75, sites=8):
    cell = Cell(name, sites=sites, order=("Y", "A", "EN"))
    frame(cell)

    # vertical budget: A landing on track 1 under the NMOS, EN and ENB lines in the gap
    a_y = RAIL_WIDTH / 2 + R["M1.e"] + M1_WIDTH / 2
    a_top = max(a_y + M1_WIDTH / 2, hplace(1) + GRID)
    n_bottom = snap(a_y + POLY_PAD / 2 + R["Gat.b"] + R["Gat.c"])
    n_top = n_bottom + nmos
    line_clear = M1_WIDTH / 2 + R["M1.b"] - COLUMN_END
    en_y = snap(n_top + max(R["Cnt.e"] + CONTACT / 2, line_clear))
    enb_y = snap(en_y + POLY_PAD + R["Gat.b"])
    p_bottom = max(PMOS_BOTTOM, snap(enb_y + max(R["Cnt.e"] + CONTACT / 2, line_clear)))

    # enable inverter on the left, its output ENB at the cell edge
    left = R["Act.b"] / 2
    en_x = vplace(1)
    inverter = [("c", "ENB"), ("g", "EN", en_x), ("c", "INV")]
    ninv = strip(cell, [(k, "VSS" if n == "INV" else n, *rest) for k, n, *rest in inverter], left, n_top - inv_nmos, inv_nmos)
    pinv = strip(cell, [(k, "VDD" if n == "INV" else n, *rest) for k, n, *rest in inverter], left, p_bottom, inv_pmos)

    # stack strips; the output column stands clear of the enable landings
    stack_left = ninv.right + R["Act.b"]
    stack_x = stack_left + EDGE_TO_COLUMN
    a_x = snap(stack_x + TO_GATE)
    enable_x = snap(a_x + GATE_LENGTH + R["Gat.b"])
    landing_x = snap(a_x + GATE_LENGTH / 2 + R["Gat.b"] + POLY_PAD / 2)
    y_x = snap(landing_x + CONTACT / 2 + M1_END + R["M1.b"] + M1_WIDTH / 2)
    mirror_x = snap(y_x + TO_GATE)
    outer_x = snap(mirror_x + GATE_LENGTH + R["Gat.b"])
    stack = [("g", "A", a_x), ("g", "EN", enable_x), ("c", "Y", y_x), ("g", "EN", mirror_x), ("g", "A", outer_x)]
    nstack = strip(cell, [("c", "VSS"), *stack, ("c", "VSS")], stack_left, n_bottom, nmos)
    pstack = strip(cell, [("c", "VDD"), *[(k, "ENB" if n == "EN" else n, *rest) for k, n, *rest in stack], ("c", "VDD")],
                   stack_left, p_bottom, pmos)
    for part in (ninv, nstack):
        to_rail(cell, part, "VSS")
    for part in (pinv, pstack):
        to_rail(cell, part, "VDD")

    # gates; the second finger takes EN and ENB through poly bars under the output bar
    gate(cell, en_x, ninv.bottom - R["Gat.c"], pinv.top + R["Gat.c"])
    for x in (a_x, outer_x):
        gate(cell, x, a_y - GATE_LENGTH / 2, pstack.top + R["Gat.c"])
    for x in (enable_x, mirror_x):
        gate(cell, x, nstack.bottom - R["Gat.c"], en_y)
        gate(cell, x, enb_y, pstack.top + R["Gat.c"])
    for y in (en_y, enb_y):
        cell.rect("GatPoly.drawing", enable_x - GATE_LENGTH / 2, y - POLY_PAD / 2, mirror_x + GATE_LENGTH / 2, y + POLY_PAD / 2)
    sources = nstack.columns["VSS"]
    a_landing = snap((sources[0] + sources[1]) / 2)
    cell.rect("GatPoly.drawing", a_x - GATE_LENGTH / 2, a_y - GATE_LENGTH / 2, outer_x + GATE_LENGTH / 2, a_y + GATE_LENGTH / 2)

    # A landing under the NMOS stack reaches track 1
    poly_contact(cell, a_landing, a_y, "A", horizontal=True)
    a_pin = cell.metal(a_landing - M1_PAD_LONG / 2, a_y - M1_WIDTH / 2, a_landing + M1_PAD_LONG / 2, a_top, "A")

    # EN line from the inverter gate to the NMOS enable gate
    poly_pad(cell, en_x, en_y)
    poly_pad(cell, landing_x, en_y)
    en_line = cell.metal(en_x - CONTACT / 2 - M1_END, en_y - M1_WIDTH / 2, landing_x + CONTACT / 2 + M1_END, en_y + M1_WIDTH / 2, "EN")

    # ENB line from the inverter output to the PMOS enable gate
    poly_pad(cell, landing_x, enb_y)
    enb_x = ninv.columns["ENB"][0]
    cell.metal(enb_x - M1_WIDTH / 2, enb_y - M1_WIDTH / 2, landing_x + CONTACT / 2 + M1_END, enb_y + M1_WIDTH / 2, "ENB")
    cell.metal(enb_x - M1_WIDTH / 2, ninv.bottom + COLUMN_END, enb_x + M1_WIDTH / 2, pinv.top - COLUMN_END, "ENB")

    # output bar, widened onto a vertical track
    track = next(vplace(k) for k in range(sites) if vplace(k) >= y_x)
    y_bar = cell.metal(y_x - M1_WIDTH / 2, nstack.bottom + COLUMN_END, track + M1_WIDTH / 2, pstack.top - COLUMN_END, "Y")

    cell.pin("Y", y_bar, "OUTPUT")
    cell.pin("A", a_pin, "INPUT")
    cell.pin("EN", en_line, "INPUT")
    return cell


CELLS = {"abwide_tinv_x2": tinv}
