"""Tie-high and tie-low cells."""

from ..draw import COLUMN_END, M1_WIDTH, Cell, column_to, frame, gate, poly_contact, strip, to_rail
from ..rules import RULES as R
from ..template import NMOS_TOP, PMOS_BOTTOM, hplace, vplace


def tie(name, high, diode, driver):
    """One device drives Y, and a diode-connected device of the other type holds its gate net."""
    cell = Cell(name, sites=3, order=("Y",))
    frame(cell)
    inner = "LO" if high else "HI"

    # gate contact on track 5 between the strips
    gate_x = vplace(1)
    gate_y = hplace(5)
    n_top = min(NMOS_TOP, gate_y - R["Cnt.a"] / 2 - R["Cnt.e"])
    p_bottom = max(PMOS_BOTTOM, gate_y + R["Cnt.a"] / 2 + R["Cnt.e"])

    # drain columns on one line, M1.b clear of the gate landing
    left = R["Act.b"] / 2
    drain_x = gate_x + M1_WIDTH + R["M1.b"]
    n_drain, n_width = (inner, diode) if high else ("Y", driver)
    p_drain, p_width = ("Y", driver) if high else (inner, diode)
    nstrip = strip(cell, [("c", "VSS"), ("g", inner, gate_x), ("c", n_drain, drain_x)], left, n_top - n_width, n_width)
    pstrip = strip(cell, [("c", "VDD"), ("g", inner, gate_x), ("c", p_drain, drain_x)], left, p_bottom, p_width)
    to_rail(cell, nstrip, "VSS")
    to_rail(cell, pstrip, "VDD")

    gate(cell, gate_x, nstrip.bottom - R["Gat.c"], pstrip.top + R["Gat.c"])
    pad = poly_contact(cell, gate_x, gate_y, inner)

    # The strap runs along the pad end nearer the diode to keep it M1.b from the output bar.
    diode_strip, driver_strip = (nstrip, pstrip) if high else (pstrip, nstrip)
    strap_y = pad[1] if high else pad[3] - M1_WIDTH
    cell.metal(pad[0], strap_y, drain_x + M1_WIDTH / 2, strap_y + M1_WIDTH, inner)
    column_to(cell, diode_strip, inner, drain_x, strap_y + M1_WIDTH / 2)

    # output bar reaches track 2
    bar = cell.metal(drain_x - M1_WIDTH / 2, driver_strip.bottom + COLUMN_END,
                     vplace(2) + M1_WIDTH / 2, driver_strip.top - COLUMN_END, "Y")
    cell.pin("Y", bar, "OUTPUT")
    return cell


CELLS = {
    "abwide_tiehi": lambda: tie("abwide_tiehi", high=True, diode=0.36, driver=0.84),
    "abwide_tielo": lambda: tie("abwide_tielo", high=False, diode=0.54, driver=0.60),
}
