"""Conventional domino one-hot mux with a foot and a fixed keeper."""

import math

from ..draw import (
    COLUMN_END, COLUMN_HEIGHT, CONTACT, EDGE_TO_COLUMN, GATE_LENGTH, M1_END, M1_PAD_LONG, M1_WIDTH, POLY_PAD, Cell,
    column_to, frame, gate, gate_offset, poly_contact, poly_pad, strip, to_rail,
)
from ..rules import RULES as R
from ..template import NMOS_TOP, PMOS_TOP, RAIL_WIDTH, SITE_WIDTH, snap, vplace

# branch pair pitch: four vertical tracks hold S and D landings of two branches
PAIR_PITCH = 4 * SITE_WIDTH


def dmux(branches=8, branch=0.6, foot=1.2, precharge=0.8, keeper=0.32, keeper_length=0.13,
         out_nmos=0.5, out_pmos=0.9):
    name = f"abwide_dmux{branches}_x1"
    selects = [f"S{i}" for i in range(branches)]
    datas = [f"D{i}" for i in range(branches)]
    cell = Cell(name, sites=1, order=("Y", "CK", *selects, *datas))

    # vertical plan, bottom up: F line, D landings, branch strip, S landings, DYN line, PMOS
    f_bottom = RAIL_WIDTH / 2 + R["M1.e"]
    f_top = f_bottom + M1_WIDTH
    d_y = f_top + R["M1.b"] + M1_PAD_LONG / 2
    n_bottom = snap(d_y + POLY_PAD / 2 + R["Gat.b"] + R["Gat.c"])
    n_top = n_bottom + branch
    s_y = snap(n_top + R["Gat.c"] + R["Gat.b"] + POLY_PAD / 2)
    # With narrow branch devices the CK landing under the DYN line would reach down onto the foot,
    # so we hold the line high enough for that landing to keep M1.b from the foot's columns.
    above_foot = NMOS_TOP - COLUMN_END + R["M1.b"] + M1_PAD_LONG + R["M1.b"]
    dyn_bottom = max(s_y + M1_PAD_LONG / 2 + R["M1.b"], above_foot)
    dyn_y = dyn_bottom + M1_WIDTH / 2
    p_bottom = snap(dyn_bottom + M1_WIDTH + R["M1.b"] + COLUMN_END)
    route_y = dyn_bottom - R["M1.b"] - M1_WIDTH / 2
    # narrow strips grow their landings away from the well, the branch array upwards
    array_top = n_bottom + max(branch, COLUMN_HEIGHT)
    pmos_top = p_bottom + max(out_pmos, precharge, keeper, COLUMN_HEIGHT)
    if array_top > NMOS_TOP or pmos_top > PMOS_TOP:
        raise ValueError(f"{name}: strips do not fit the template")
    # the foot hangs from the NMOS top, and its F column must keep M1.b from the VSS rail
    foot_floor = RAIL_WIDTH / 2 + R["M1.b"] + M1_END - R["Cnt.c"]
    if NMOS_TOP - foot < foot_floor - 1e-9:
        raise ValueError(f"{name}: a {foot} um foot brings its F column within M1.b of the VSS rail")

    # output inverter, Y at the left edge
    left = R["Act.b"] / 2
    y_x = left + EDGE_TO_COLUMN
    inverter_x = snap(y_x + M1_WIDTH / 2 + R["M1.b"] + CONTACT / 2 + M1_END)
    nout = strip(cell, [("c", "Y"), ("g", "DYN", inverter_x), ("c", "VSS")], left, NMOS_TOP - out_nmos, out_nmos,
                 grow="down")
    pout = strip(cell, [("c", "Y"), ("g", "DYN", inverter_x), ("c", "VDD")], left, p_bottom, out_pmos, grow="up")
    gate(cell, inverter_x, nout.bottom - R["Gat.c"], pout.top + R["Gat.c"])
    poly_pad(cell, inverter_x, dyn_y)
    y_bar = cell.metal(y_x - M1_WIDTH / 2, nout.bottom + COLUMN_END, y_x + M1_WIDTH / 2, pout.top - COLUMN_END, "Y")

    # keeper, gate from Y on the route under the DYN line
    keep_left = pout.right + R["Act.b"]
    kstrip = strip(cell, [("c", "VDD"), ("g", "Y", None, keeper_length), ("c", "DYN")], keep_left, p_bottom, keeper,
                   grow="up")
    keeper_x = kstrip.gates[0][1]
    gate(cell, keeper_x, route_y - POLY_PAD / 2, kstrip.top + R["Gat.c"], keeper_length)
    poly_pad(cell, keeper_x, route_y)
    cell.metal(y_x - M1_WIDTH / 2, route_y - M1_WIDTH / 2, keeper_x + CONTACT / 2 + M1_END, route_y + M1_WIDTH / 2, "Y")

    # branch array: F, D, S, DYN, S, D, F per pair
    x0 = max(nout.right + R["Act.b"] + EDGE_TO_COLUMN,
             keeper_x + POLY_PAD / 2 + R["Gat.b"] + POLY_PAD / 2 - SITE_WIDTH)
    x0 = vplace(math.ceil((x0 - vplace(0)) / SITE_WIDTH - 1e-9))
    # D and S gates straddle the landing track so that one pad reaches each
    d_offset = SITE_WIDTH - (GATE_LENGTH + R["Gat.b"]) / 2
    s_offset = d_offset + GATE_LENGTH + R["Gat.b"]
    items = []
    for pair in range(branches // 2):
        base = x0 + pair * PAIR_PITCH
        low, high = 2 * pair, 2 * pair + 1
        items += [
            ("c", "F", base),
            ("g", f"D{low}", base + d_offset),
            ("g", f"S{low}", base + s_offset),
            ("c", "DYN", base + 2 * SITE_WIDTH),
            ("g", f"S{high}", base + PAIR_PITCH - s_offset),
            ("g", f"D{high}", base + PAIR_PITCH - d_offset),
        ]
    items.append(("c", "F", x0 + branches // 2 * PAIR_PITCH))
    array = strip(cell, items, x0 - EDGE_TO_COLUMN, n_bottom, branch, grow="up")

    for net, centre, _ in array.gates:
        pair_base = x0 + math.floor((centre - x0) / PAIR_PITCH) * PAIR_PITCH
        near_left = centre - pair_base < 2 * SITE_WIDTH
        pad_x = pair_base + (SITE_WIDTH if near_left else 3 * SITE_WIDTH)
        pad_y = s_y if net.startswith("S") else d_y
        if net.startswith("S"):
            gate(cell, centre, array.bottom - R["Gat.c"], pad_y)
        else:
            gate(cell, centre, pad_y, array.top + R["Gat.c"])
        box = poly_contact(cell, pad_x, pad_y, net)
        cell.pin(net, box, "INPUT")

    for x in array.columns["DYN"]:
        column_to(cell, array, "DYN", x, dyn_bottom)
    for x in array.columns["F"]:
        column_to(cell, array, "F", x, f_bottom)

    # foot and precharge share the CK gate at the right end
    foot_left = array.right + R["Act.b"]
    ck_x = foot_left + EDGE_TO_COLUMN + gate_offset(min(foot, precharge))
    ck_x = vplace(math.ceil((ck_x - vplace(0)) / SITE_WIDTH - 1e-9))
    fstrip = strip(cell, [("c", "F"), ("g", "CK", ck_x), ("c", "VSS")], foot_left, NMOS_TOP - foot, foot, grow="down")
    pstrip = strip(cell, [("c", "DYN"), ("g", "CK", ck_x), ("c", "VDD")], foot_left, p_bottom, precharge, grow="up")
    gate(cell, ck_x, fstrip.bottom - R["Gat.c"], pstrip.top + R["Gat.c"])
    ck_top = dyn_bottom - R["M1.b"]
    ck_y = snap(ck_top - M1_PAD_LONG / 2)
    ck_pad = poly_contact(cell, ck_x, ck_y, "CK")
    cell.pin("CK", ck_pad, "INPUT")
    column_to(cell, fstrip, "F", fstrip.columns["F"][0], f_bottom)
    column_to(cell, pstrip, "DYN", pstrip.columns["DYN"][0], dyn_bottom)
    column_to(cell, kstrip, "DYN", kstrip.columns["DYN"][0], dyn_bottom)

    # F and DYN lines
    cell.metal(array.columns["F"][0] - M1_WIDTH / 2, f_bottom, fstrip.columns["F"][0] + M1_WIDTH / 2, f_top, "F")
    cell.metal(inverter_x - CONTACT / 2 - M1_END, dyn_bottom, pstrip.columns["DYN"][0] + M1_WIDTH / 2,
               dyn_bottom + M1_WIDTH, "DYN")

    for part in (nout, fstrip):
        to_rail(cell, part, "VSS")
    for part in (pout, kstrip, pstrip):
        to_rail(cell, part, "VDD")

    cell.sites = math.ceil((fstrip.right + R["Act.b"] / 2) / SITE_WIDTH - 1e-9)
    frame(cell)
    cell.pin("Y", y_bar, "OUTPUT")
    return cell


CELLS = {"abwide_dmux8_x1": dmux}
