"""Bus keeper: a forward inverter A to AB and a weak keeper inverter AB back onto A."""

from ..draw import (
    COLUMN_END, COLUMN_HEIGHT, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_WIDTH, POLY_PAD, Cell, frame,
    gate, gate_offset, poly_pad, strip, to_rail,
)
from ..rules import RULES as R
from ..template import NMOS_TOP, PMOS_BOTTOM, PMOS_TOP, RAIL_WIDTH, TIE_HEIGHT, hplace, snap, vplace


def keeper_gate(cell, gate_x, pad_x, y):
    """Keeper gate poly bar out to an AB contact under the AB line."""
    poly_pad(cell, pad_x, y)
    cell.rect("GatPoly.drawing", gate_x - GATE_LENGTH / 2, y - POLY_PAD / 2, pad_x, y + POLY_PAD / 2)
    # The Metal1 takes its endcaps across x and stays one contact tall, because the keeper's
    # supply column stands right above or below it and needs M1.b.
    cell.metal(pad_x - CONTACT / 2 - M1_END, y - M1_WIDTH / 2, pad_x + CONTACT / 2 + M1_END, y + M1_WIDTH / 2, "AB")


def buskeep(name="abwide_buskeep", nmos=0.36, pmos=0.54, keep_nmos=0.28, keep_pmos=0.28, sites=3):
    cell = Cell(name, sites=sites, order=("A",))
    frame(cell)

    # We stack the devices so that the cell stays three sites wide. The forward inverter sits
    # next to the well edge, and each keeper device sits between it and its rail.
    a_y = hplace(5)
    gap_clear = max(R["Cnt.e"] + CONTACT / 2, M1_WIDTH / 2 + R["M1.b"] - COLUMN_END)
    n_top = min(NMOS_TOP, snap(a_y - gap_clear))
    p_bottom = max(PMOS_BOTTOM, snap(a_y + gap_clear))

    # AB contacts just outside the forward strips, keepers beyond them
    to_pad = max(R["Cnt.e"] + CONTACT / 2, R["Gat.d"] + POLY_PAD / 2)
    to_keeper = max(R["Gat.d"] + POLY_PAD / 2, M1_WIDTH / 2 + R["M1.b"] - COLUMN_END)
    n_pad_y = snap(n_top - nmos - to_pad)
    p_pad_y = snap(p_bottom + pmos + to_pad)
    n_keep_top = snap(n_pad_y - to_keeper)
    p_keep_bottom = snap(p_pad_y + to_keeper)
    # the NMOS keeper also keeps pSD.j from the pSD of a tap's substrate tie beside it
    landing_floor = RAIL_WIDTH / 2 + R["M1.e"] - COLUMN_END
    channel_floor = TIE_HEIGHT / 2 + R["pSD.c1"] + R["pSD.j"]
    if n_keep_top - max(keep_nmos, COLUMN_HEIGHT) < landing_floor - 1e-9 or \
            n_keep_top - keep_nmos < channel_floor - 1e-9 or \
            p_keep_bottom + max(keep_pmos, COLUMN_HEIGHT) > PMOS_TOP + 1e-9:
        raise ValueError(f"{name}: keepers of {keep_nmos} and {keep_pmos} um do not fit the template")

    # columns: supplies on the left, AB on the right, A between them
    left = R["Act.b"] / 2
    ab_x = snap(cell.width - left - EDGE_TO_COLUMN)
    offset = max(gate_offset(keep_nmos), gate_offset(keep_pmos))
    keep_x = snap(ab_x - offset)
    a_x = snap(keep_x - offset)

    # forward inverter
    nfwd = strip(cell, [("c", "VSS"), ("g", "A"), ("c", "AB", ab_x)], left, n_top - nmos, nmos)
    pfwd = strip(cell, [("c", "VDD"), ("g", "A"), ("c", "AB", ab_x)], left, p_bottom, pmos)
    forward_x = nfwd.gates[0][1]
    gate(cell, forward_x, nfwd.bottom - R["Gat.c"], pfwd.top + R["Gat.c"])
    poly_pad(cell, forward_x, a_y)

    # keepers; narrow ones grow their landings towards the rails
    keep_left = a_x - EDGE_TO_COLUMN
    nkeep = strip(cell, [("c", "A"), ("g", "AB", keep_x), ("c", "VSS", ab_x)], keep_left,
                  n_keep_top - keep_nmos, keep_nmos, grow="down")
    pkeep = strip(cell, [("c", "A"), ("g", "AB", keep_x), ("c", "VDD", ab_x)], keep_left,
                  p_keep_bottom, keep_pmos, grow="up")
    gate(cell, keep_x, nkeep.bottom - R["Gat.c"], n_pad_y)
    gate(cell, keep_x, p_pad_y, pkeep.top + R["Gat.c"])
    keeper_gate(cell, keep_x, ab_x, n_pad_y)
    keeper_gate(cell, keep_x, ab_x, p_pad_y)

    for part in (nfwd, nkeep):
        to_rail(cell, part, "VSS")
    for part in (pfwd, pkeep):
        to_rail(cell, part, "VDD")

    # AB line joins both drains and both keeper gates
    cell.metal(ab_x - M1_WIDTH / 2, n_pad_y, ab_x + M1_WIDTH / 2, p_pad_y, "AB")

    # A line runs from keeper to keeper over the forward strips
    line = cell.metal(a_x - M1_WIDTH / 2, sum(nkeep.landing) / 2, a_x + M1_WIDTH / 2, sum(pkeep.landing) / 2, "A")
    track = next(vplace(k) for k in range(sites) if vplace(k) >= forward_x)
    a_pad = cell.metal(forward_x - CONTACT / 2 - M1_END, a_y - M1_WIDTH / 2, max(track, a_x) + M1_WIDTH / 2,
                     a_y + M1_WIDTH / 2, "A")
    cell.pin("A", a_pad, "INOUT")
    cell.pin("A", line, "INOUT")
    return cell


CELLS = {"abwide_buskeep": buskeep}
