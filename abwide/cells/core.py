"""Inverter, tap and fill cells of the abwide core."""

from ..draw import COLUMN_END, M1_WIDTH, Cell, contact, contact_row, frame, gate, poly_contact, strip, to_rail
from ..rules import RULES as R
from ..template import NMOS_TOP, PMOS_BOTTOM, TIE_HEIGHT, VDD_Y, VIA1_LANDING_SHORT, VSS_Y, hplace, vplace


def inv(name="abwide_inv_x1", nmos=0.72, pmos=1.08):
    cell = Cell(name, sites=3, order=("Y", "A"))
    frame(cell)

    # gate contact on track 5 between the strips
    a_y = hplace(5)
    n_top = min(NMOS_TOP, a_y - R["Cnt.a"] / 2 - R["Cnt.e"])
    p_bottom = max(PMOS_BOTTOM, a_y + R["Cnt.a"] / 2 + R["Cnt.e"])
    # the drain column leaves M1.b between the output bar and a router's Via1 landing on A
    left = R["Act.b"] / 2
    y_x = vplace(1) + VIA1_LANDING_SHORT / 2 + R["M1.b"] + M1_WIDTH / 2
    nstrip = strip(cell, [("c", "VSS"), ("g", "A", vplace(1)), ("c", "Y", y_x)], left, n_top - nmos, nmos)
    pstrip = strip(cell, [("c", "VDD"), ("g", "A", vplace(1)), ("c", "Y", y_x)], left, p_bottom, pmos)
    to_rail(cell, nstrip, "VSS")
    to_rail(cell, pstrip, "VDD")

    gate(cell, vplace(1), nstrip.bottom - R["Gat.c"], pstrip.top + R["Gat.c"])
    pad = poly_contact(cell, vplace(1), a_y, "A")
    cell.pin("A", pad, "INPUT")

    # output bar joins both drains and reaches track 2
    bar = cell.metal(y_x - M1_WIDTH / 2, nstrip.bottom + COLUMN_END, vplace(2) + M1_WIDTH / 2, pstrip.top - COLUMN_END, "Y")
    cell.pin("Y", bar, "OUTPUT")
    return cell


def tap(name="abwide_tap", sites=2):
    cell = Cell(name, sites=sites, cell_class="CORE WELLTAP")
    frame(cell)
    inset = R["NW.e"]
    width = cell.width
    half = TIE_HEIGHT / 2

    # ntap under VDD, ptap under VSS with its own pSD
    for rail in (VDD_Y, VSS_Y):
        cell.rect("Activ.drawing", inset, rail - half, width - inset, rail + half)
        for x in contact_row(inset + R["Cnt.c"], width - inset - R["Cnt.c"]):
            contact(cell, x, rail)
    # pSD over the ptap runs the width of the cell to meet pSD.k
    grow = R["pSD.c1"]
    cell.rect("pSD.drawing", 0, VSS_Y - half - grow, width, VSS_Y + half + grow)
    return cell


def fill(sites):
    cell = Cell(f"abwide_fill_x{sites}", sites=sites, cell_class="CORE SPACER")
    frame(cell)
    return cell


CELLS = {
    "abwide_inv_x1": inv,
    "abwide_tap": tap,
    "abwide_fill_x1": lambda: fill(1),
    "abwide_fill_x2": lambda: fill(2),
    "abwide_fill_x4": lambda: fill(4),
}
