"""Tri-state inverters built from finger pairs about their Y columns."""

from collections import namedtuple

from ..draw import (
    COLUMN_END, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_PAD_LONG, M1_WIDTH, NARROW_TO_COLUMN, POLY_PAD,
    TO_GATE, Cell, channel, column, frame, gate, poly_contact, poly_pad, row, strip, to_rail,
)
from ..rules import RULES as R
from ..template import GRID, PMOS_BOTTOM, RAIL_WIDTH, hplace, snap, vplace

Pair = namedtuple("Pair", "a_x enable_x landing_x y_x mirror_x outer_x")


def finger_pairs(source, pairs):
    """Gate, landing and drain places of each pair, left to right from the first source column."""
    places = []
    for index in range(pairs):
        a_x = snap(source + TO_GATE)
        enable_x = snap(a_x + GATE_LENGTH + R["Gat.b"])
        if index == pairs - 1:
            # the output bar crosses the gap here, so the enable lines land beside it
            landing_x = snap(a_x + GATE_LENGTH / 2 + R["Gat.b"] + POLY_PAD / 2)
            y_x = snap(landing_x + CONTACT / 2 + M1_END + R["M1.b"] + M1_WIDTH / 2)
        else:
            y_x = landing_x = snap(enable_x + TO_GATE)
        mirror_x = snap(y_x + TO_GATE)
        outer_x = snap(mirror_x + GATE_LENGTH + R["Gat.b"])
        places.append(Pair(a_x, enable_x, landing_x, y_x, mirror_x, outer_x))
        source = snap(outer_x + TO_GATE)
    return places


def tinv(name="abwide_tinv_x2", pairs=1, nmos=1.0, pmos=1.4, inv_nmos=0.5, inv_pmos=0.75, sites=8):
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
    inv_bottom = n_top - inv_nmos
    inv_top = p_bottom + inv_pmos

    # Y straps run along the drain ends next to the enable lines
    n_strap = (snap(en_y - M1_WIDTH / 2 - R["M1.b"] - M1_WIDTH), snap(en_y - M1_WIDTH / 2 - R["M1.b"]))
    p_strap = (snap(enb_y + M1_WIDTH / 2 + R["M1.b"]), snap(enb_y + M1_WIDTH / 2 + R["M1.b"] + M1_WIDTH))

    # enable inverter on the left, its output ENB at the cell edge
    left = R["Act.b"] / 2
    en_x = vplace(1)
    shared = pairs > 1
    if shared:
        # The inverter shares the first source column with the stack, which saves two sites.
        # Its narrower gate keeps Gat.d from the taller source diffusion.
        source_x = snap(en_x + GATE_LENGTH / 2 + NARROW_TO_COLUMN + CONTACT / 2)
    else:
        inverter = [("c", "ENB"), ("g", "EN", en_x), ("c", "INV")]
        ninv = strip(cell, [(k, "VSS" if n == "INV" else n, *rest) for k, n, *rest in inverter],
                     left, inv_bottom, inv_nmos)
        pinv = strip(cell, [(k, "VDD" if n == "INV" else n, *rest) for k, n, *rest in inverter],
                     left, p_bottom, inv_pmos)
        stack_left = ninv.right + R["Act.b"]
        source_x = stack_left + EDGE_TO_COLUMN
    places = finger_pairs(source_x, pairs)
    last = places[-1]

    # stack strips; the last output column stands clear of the enable landings
    if shared:
        # Middle sources keep their contacts off the Y straps.
        n_items = [column("ENB"), channel("EN", inv_nmos, x=en_x), column("VSS", x=source_x)]
        p_items = [column("ENB"), channel("EN", inv_pmos, x=en_x), column("VDD", x=source_x)]
        for index, place in enumerate(places):
            middle = index < pairs - 1
            for items, enable, width in ((n_items, "EN", nmos), (p_items, "ENB", pmos)):
                items += [
                    channel("A", width, x=place.a_x), channel(enable, width, x=place.enable_x),
                    column("Y", x=place.y_x),
                    channel(enable, width, x=place.mirror_x), channel("A", width, x=place.outer_x),
                ]
            n_items.append(column("VSS", high=n_strap[0] - R["M1.b"] - M1_END if middle else None))
            p_items.append(column("VDD", low=p_strap[1] + R["M1.b"] + M1_END if middle else None))
        nstack = row(cell, n_items, left, n_top, up=False)
        pstack = row(cell, p_items, left, p_bottom)
        ninv = nstack
        n_parts, p_parts = (nstack,), (pstack,)
    else:
        stack = [("c", "VSS")]
        for place in places:
            stack += [("g", "A", place.a_x), ("g", "EN", place.enable_x), ("c", "Y", place.y_x),
                      ("g", "EN", place.mirror_x), ("g", "A", place.outer_x), ("c", "VSS")]
        nstack = strip(cell, stack, stack_left, n_bottom, nmos)
        pstack = strip(cell, [(k, {"EN": "ENB", "VSS": "VDD"}.get(n, n), *rest) for k, n, *rest in stack],
                       stack_left, p_bottom, pmos)
        n_parts, p_parts = (ninv, nstack), (pinv, pstack)
    if max(nstack.right, pstack.right) + R["Act.b"] / 2 > cell.width + 1e-9:
        raise ValueError(f"{name}: the stack does not fit in {sites} sites")
    for part in n_parts:
        to_rail(cell, part, "VSS")
    for part in p_parts:
        to_rail(cell, part, "VDD")

    # gates; each pair takes EN and ENB through poly bars across its Y column
    gate(cell, en_x, inv_bottom - R["Gat.c"], inv_top + R["Gat.c"])
    for place in places:
        for x in (place.a_x, place.outer_x):
            gate(cell, x, a_y - GATE_LENGTH / 2, pstack.top + R["Gat.c"])
    for place in places:
        for x in (place.enable_x, place.mirror_x):
            gate(cell, x, nstack.bottom - R["Gat.c"], en_y)
            gate(cell, x, enb_y, pstack.top + R["Gat.c"])
    for y in (en_y, enb_y):
        for place in places:
            cell.rect("GatPoly.drawing", place.enable_x - GATE_LENGTH / 2, y - POLY_PAD / 2,
                      place.mirror_x + GATE_LENGTH / 2, y + POLY_PAD / 2)
    sources = nstack.columns["VSS"]
    a_landing = snap((sources[-2] + sources[-1]) / 2)
    cell.rect("GatPoly.drawing", places[0].a_x - GATE_LENGTH / 2, a_y - GATE_LENGTH / 2,
              last.outer_x + GATE_LENGTH / 2, a_y + GATE_LENGTH / 2)

    # A landing under the last pair reaches track 1
    poly_contact(cell, a_landing, a_y, "A", horizontal=True)
    a_pin = cell.metal(a_landing - M1_PAD_LONG / 2, a_y - M1_WIDTH / 2, a_landing + M1_PAD_LONG / 2, a_top, "A")

    # EN line from the inverter gate to every NMOS enable bar
    poly_pad(cell, en_x, en_y)
    for place in places:
        poly_pad(cell, place.landing_x, en_y)
    en_line = cell.metal(en_x - CONTACT / 2 - M1_END, en_y - M1_WIDTH / 2,
                         last.landing_x + CONTACT / 2 + M1_END, en_y + M1_WIDTH / 2, "EN")

    # ENB line from the inverter output to every PMOS enable bar
    for place in places:
        poly_pad(cell, place.landing_x, enb_y)
    enb_x = ninv.columns["ENB"][0]
    cell.metal(enb_x - M1_WIDTH / 2, enb_y - M1_WIDTH / 2,
               last.landing_x + CONTACT / 2 + M1_END, enb_y + M1_WIDTH / 2, "ENB")
    cell.metal(enb_x - M1_WIDTH / 2, inv_bottom + COLUMN_END, enb_x + M1_WIDTH / 2, inv_top - COLUMN_END, "ENB")

    # output bar, widened onto a vertical track
    track = next(vplace(k) for k in range(sites) if vplace(k) >= last.y_x)
    y_bar = cell.metal(last.y_x - M1_WIDTH / 2, nstack.bottom + COLUMN_END,
                       track + M1_WIDTH / 2, pstack.top - COLUMN_END, "Y")

    # The other Y columns stop at their diffusion to let the enable lines pass over them.
    # Two straps join their drains to the output bar.
    if pairs > 1:
        first_y = places[0].y_x - M1_WIDTH / 2
        for bottom, top in (n_strap, p_strap):
            cell.metal(first_y, bottom, last.y_x, top, "Y")

    cell.pin("Y", y_bar, "OUTPUT")
    cell.pin("A", a_pin, "INPUT")
    cell.pin("EN", en_line, "INPUT")
    return cell


CELLS = {
    "abwide_tinv_x2": tinv,
    "abwide_tinv_x4": lambda: tinv("abwide_tinv_x4", pairs=2, inv_nmos=0.72, inv_pmos=1.08, sites=10),
}
