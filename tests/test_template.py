import pytest

from abwide import template
from abwide.build import CELLS
from abwide.rules import RULES
from abwide.draw import Cell
from abwide.template import (
    HEIGHT, NWELL_Y, SITE_WIDTH, TAP_PITCH, VBK_KEEPOUT, VBK_WIDTH, VBK_Y, VDD_Y, VSS_Y, crossings, hplace, vplace,
    via_landings,
)

BUILT = {name: make() for name, make in CELLS.items()}
BIAS = sorted(name for name, cell in BUILT.items() if "VBK" in cell.pins)


def vbk_box(cell):
    return (0, VBK_Y - VBK_WIDTH / 2, cell.width, VBK_Y + VBK_WIDTH / 2)


def test_crossing_inside_and_just_outside():
    x, y = vplace(2), hplace(3)
    assert crossings((x - 0.08, y - 0.08, x + 0.08, y + 0.08)) == [(x, y)]
    assert crossings((x + 0.01, y - 0.08, x + 0.17, y + 0.08)) == []
    assert crossings((x - 0.08, y + 0.01, x + 0.08, y + 0.2)) == []


def test_template_numbers():
    assert HEIGHT == pytest.approx(12 * 0.42)
    assert HEIGHT > 3.78
    assert template.VBK_Y == pytest.approx(hplace(10))
    assert template.NMOS_TOP < NWELL_Y < template.PMOS_BOTTOM
    assert template.TAP_PITCH < 2 * RULES["LU.b"]


@pytest.mark.parametrize("name", sorted(BUILT))
def test_cell_fits_template(name):
    cell = BUILT[name]
    assert cell.width / SITE_WIDTH == pytest.approx(round(cell.width / SITE_WIDTH))
    boundary = [s.box for s in cell.shapes if s.layer == "prBoundary.boundary"]
    assert boundary == [(0, 0, cell.width, HEIGHT)]
    wells = [s.box for s in cell.shapes if s.layer == "NWell.drawing"]
    assert wells and all(box[1] == pytest.approx(NWELL_Y) for box in wells)
    metal2 = [s for s in cell.shapes if s.layer.startswith(("Metal2", "Via1"))]
    if name not in BIAS:
        assert not metal2
    for shape in metal2:
        if shape.layer == "Via1.drawing":
            assert (shape.box[1] + shape.box[3]) / 2 == pytest.approx(VBK_Y), f"{name} has a Via1 off the VBK track"
        else:
            assert shape.box == pytest.approx(vbk_box(cell)), f"{name} draws Metal2 off the VBK track"


@pytest.mark.parametrize("name", sorted(BUILT))
def test_pins_reach_tracks(name):
    cell = BUILT[name]
    for net, boxes in cell.pins.items():
        if net in ("VDD", "VSS"):
            rail = VDD_Y if net == "VDD" else VSS_Y
            assert any(box[1] < rail < box[3] and box[2] - box[0] == pytest.approx(cell.width) for box in boxes)
        else:
            assert any(crossings(box) for box in boxes), f"{name} pin {net} covers no track crossing"


@pytest.mark.parametrize("name", sorted(BUILT))
def test_pins_take_a_via_on_track(name):
    cell = BUILT[name]
    for net in cell.pins:
        if net not in ("VDD", "VSS", "VBK"):
            assert via_landings(cell, net), f"{name} pin {net} has no track crossing where a Via1 lands"


def _probe(neighbour_gap, neighbour_net="Y", touching=False):
    """A pin 0.16 wide on track crossing (0.72, 2.31) and a Metal1 bar to its right."""
    cell = Cell("probe", sites=4)
    x, y = vplace(1), hplace(5)
    pin = cell.metal(x - 0.08, y - 0.3, x + 0.08, y + 0.3, "A")
    cell.pin("A", pin, "INPUT")
    pad_edge = x + RULES["V1.a"] / 2 + RULES["V1.c"]
    left = pin[2] if touching else pad_edge + neighbour_gap
    cell.metal(left, y - 1, left + 0.3, y + 1, neighbour_net)
    return cell


def test_landing_just_clear_and_just_short():
    assert via_landings(_probe(RULES["M1.b"]), "A") == [(vplace(1), hplace(5))]
    assert via_landings(_probe(RULES["M1.b"] - 0.005), "A") == []


def test_landing_ignores_metal_of_the_pin():
    assert via_landings(_probe(0, neighbour_net="", touching=True), "A") == [(vplace(1), hplace(5))]


def test_landing_off_the_vbk_tracks():
    cell = Cell("probe", sites=4)
    box = cell.metal(vplace(1) - 0.08, hplace(9) - 0.1, vplace(1) + 0.08, hplace(9) + 0.1, "A")
    cell.pin("A", box, "INPUT")
    assert via_landings(cell, "A") == [(vplace(1), hplace(9))]
    cell.pin("VBK", (0, VBK_Y - 0.1, cell.width, VBK_Y + 0.1), "INPUT", layer="Metal2")
    assert via_landings(cell, "A") == []


def test_signal_metal_clears_cell_sides():
    for name, cell in BUILT.items():
        for shape in cell.shapes:
            if shape.layer == "Metal1.drawing" and shape.net not in ("VDD", "VSS"):
                assert shape.box[0] >= 0.09 - 1e-9 and shape.box[2] <= cell.width - 0.09 + 1e-9, name


def test_bias_cells_exist():
    assert BIAS == ["abwide_lkref", "abwide_smux16_x1"]


@pytest.mark.parametrize("name", BIAS)
def test_vbk_runs_edge_to_edge(name):
    cell = BUILT[name]
    assert cell.pin_layer("VBK") == "Metal2"
    assert cell.pins["VBK"] == [pytest.approx(vbk_box(cell))]
    drawn = [s.box for s in cell.shapes if s.layer == "Metal2.drawing"]
    assert drawn == [pytest.approx(vbk_box(cell))]
    assert any(s.layer == "Via1.drawing" for s in cell.shapes)


@pytest.mark.parametrize("name", BIAS)
def test_pins_clear_of_vbk(name):
    """A router's Via1 on every signal pin keeps its Metal2 landing Mn.b from VBK."""
    cell = BUILT[name]
    for net, boxes in cell.pins.items():
        if net in ("VDD", "VSS", "VBK"):
            continue
        usable = [(x, y) for box in boxes for x, y in crossings(box) if abs(y - VBK_Y) >= VBK_KEEPOUT - 1e-9]
        assert usable, f"{name} pin {net} has no track crossing clear of VBK"


def test_keepout_excludes_neighbouring_tracks():
    assert abs(hplace(9) - VBK_Y) < VBK_KEEPOUT <= abs(hplace(8) - VBK_Y)


@pytest.mark.parametrize("name", BIAS)
def test_signal_metal_clear_of_vbk(name):
    """Under the track, Metal1 belongs to VBK itself or to a supply."""
    low, high = VBK_Y - VBK_WIDTH / 2, VBK_Y + VBK_WIDTH / 2
    for shape in BUILT[name].shapes:
        if shape.layer == "Metal1.drawing" and shape.net not in ("VDD", "VSS", "VBK"):
            assert shape.box[3] <= low + 1e-9 or shape.box[1] >= high - 1e-9, f"{name} {shape.net} under VBK"


def test_cells_fit_between_taps():
    for name, cell in BUILT.items():
        assert cell.width <= TAP_PITCH + 1e-9, name


@pytest.mark.parametrize("name", sorted(BUILT))
def test_thick_oxide_clears_cell_edges(name):
    """Half of TGO.e from every edge, so abutted and flipped cells keep TGO.e between their oxides."""
    cell = BUILT[name]
    oxide = [s.box for s in cell.shapes if s.layer == "ThickGateOx.drawing"]
    if name != "abwide_lkref":
        assert not oxide
        return
    assert oxide
    margin = RULES["TGO.e"] / 2
    for x0, y0, x1, y1 in oxide:
        assert x0 >= margin - 1e-9 and x1 <= cell.width - margin + 1e-9
        assert y0 >= margin - 1e-9 and y1 <= HEIGHT - margin + 1e-9
        inside = [s.box for s in cell.shapes if s.layer == "Activ.drawing" and x0 < s.box[0] and s.box[2] < x1
                  and y0 < s.box[1] and s.box[3] < y1]
        assert inside
        assert min(b[0] for b in inside) - x0 >= RULES["TGO.a"] - 1e-9
        assert x1 - max(b[2] for b in inside) >= RULES["TGO.a"] - 1e-9
        assert min(b[1] for b in inside) - NWELL_Y >= RULES["NW.c1"] - 1e-9


@pytest.mark.parametrize("device", ["keeper", "precharge", "out_pmos"])
def test_dmux_refuses_a_pmos_taller_than_its_row(device):
    from abwide.cells.dmux import dmux
    assert dmux(**{device: 0.9}).sites
    with pytest.raises(ValueError, match="do not fit"):
        dmux(**{device: 0.95})
