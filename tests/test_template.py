import pytest

from abwide import template
from abwide.build import CELLS
from abwide.rules import RULES
from abwide.template import HEIGHT, NWELL_Y, SITE_WIDTH, VDD_Y, VSS_Y, crossings, hplace, vplace

BUILT = {name: make() for name, make in CELLS.items()}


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
    assert not [s for s in cell.shapes if s.layer.startswith("Metal2")]


@pytest.mark.parametrize("name", sorted(BUILT))
def test_pins_reach_tracks(name):
    cell = BUILT[name]
    for net, boxes in cell.pins.items():
        if net in ("VDD", "VSS"):
            rail = VDD_Y if net == "VDD" else VSS_Y
            assert any(box[1] < rail < box[3] and box[2] - box[0] == pytest.approx(cell.width) for box in boxes)
        else:
            assert any(crossings(box) for box in boxes), f"{name} pin {net} covers no track crossing"


def test_signal_metal_clears_cell_sides():
    for name, cell in BUILT.items():
        for shape in cell.shapes:
            if shape.layer == "Metal1.drawing" and shape.net not in ("VDD", "VSS"):
                assert shape.box[0] >= 0.09 - 1e-9 and shape.box[2] <= cell.width - 0.09 + 1e-9, name
