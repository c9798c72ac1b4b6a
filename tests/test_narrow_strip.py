import math

import gdstk
import pytest

from abwide.cells.dmux import dmux
from abwide.draw import COLUMN_HEIGHT, NARROW_TO_COLUMN, Cell, strip
from abwide.rules import RULES

CONTACT = RULES["Cnt.a"]
ENCLOSURE = RULES["Cnt.c"]
LEFT, BOTTOM = 1.0, 2.0

# two devices in series and one alone, as in a stack and an inverter
ITEMS = [("c", "A"), ("g", "G1"), ("g", "G2"), ("c", "B"), ("g", "G3"), ("c", "C")]


def draw(width, grow=None, items=ITEMS):
    cell = Cell("narrow", sites=10)
    return cell, strip(cell, items, LEFT, BOTTOM, width, grow=grow)


def boxes(cell, layer):
    return [shape.box for shape in cell.shapes if shape.layer == layer]


def polygons(cell, layer):
    return [gdstk.rectangle(box[:2], box[2:]) for box in boxes(cell, layer)]


def uncovered(box, cover):
    return gdstk.boolean(gdstk.rectangle(box[:2], box[2:]), cover, "not")


def grown(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def bounds(polygons_):
    (x0, y0), (x1, y1) = gdstk.Cell("bounds").add(*polygons_).bounding_box()
    return (x0, y0, x1, y1)


# dog-bone strips

@pytest.mark.parametrize("grow", ["up", "down"])
@pytest.mark.parametrize("width", [RULES["Act.a"], 0.2, 0.25, COLUMN_HEIGHT - RULES["grid"]])
def test_narrow_strip_lands_every_contact(width, grow):
    cell, drawn = draw(width, grow)
    activ = polygons(cell, "Activ.drawing")
    contacts = boxes(cell, "Cont.drawing")
    assert len(contacts) == 3
    for box in contacts:
        assert not uncovered(grown(box, ENCLOSURE - 1e-6), activ), f"Cont at {box} lacks Cnt.c"
    landing = drawn.landing
    assert landing[1] - landing[0] == pytest.approx(COLUMN_HEIGHT)
    if grow == "up":
        assert landing[0] == pytest.approx(BOTTOM)
    else:
        assert landing[1] == pytest.approx(BOTTOM + width)


@pytest.mark.parametrize("grow", ["up", "down"])
@pytest.mark.parametrize("width", [RULES["Act.a"], 0.2, 0.25, COLUMN_HEIGHT - RULES["grid"]])
def test_narrow_strip_keeps_width_under_every_gate(width, grow):
    cell, drawn = draw(width, grow)
    activ = polygons(cell, "Activ.drawing")
    assert [name for name, _, _ in drawn.gates] == ["G1", "G2", "G3"]
    for _, x, length in drawn.gates:
        # the channel, and Gat.d of diffusion either side of it, stay exactly as wide as drawn
        reach = length / 2 + RULES["Gat.d"] - 1e-6
        near = gdstk.rectangle((x - reach, 0), (x + reach, 10))
        found = bounds(gdstk.boolean(activ, near, "and"))
        assert found[1] == pytest.approx(BOTTOM) and found[3] == pytest.approx(BOTTOM + width)
    assert (drawn.bottom, drawn.top) == pytest.approx((BOTTOM, BOTTOM + width))


def test_narrow_strip_stands_gates_off_its_columns():
    _, drawn = draw(0.2, "up")
    offset = CONTACT / 2 + NARROW_TO_COLUMN + RULES["Gat.a"] / 2
    assert drawn.gates[0][1] - drawn.columns["A"][0] == pytest.approx(offset)
    assert drawn.columns["B"][0] - drawn.gates[1][1] == pytest.approx(offset)
    assert drawn.gates[2][1] - drawn.columns["B"][0] == pytest.approx(offset)
    assert drawn.columns["C"][0] - drawn.gates[2][1] == pytest.approx(offset)


# limits

def test_width_under_act_a_is_refused():
    with pytest.raises(ValueError, match="Act.a"):
        draw(RULES["Act.a"] - RULES["grid"], "up")
    draw(RULES["Act.a"], "up")


def test_width_at_contact_need_is_drawn_as_before():
    width = COLUMN_HEIGHT
    cell, drawn = draw(width)
    assert boxes(cell, "Activ.drawing") == [pytest.approx((LEFT, BOTTOM, drawn.right, BOTTOM + width))]
    assert drawn.landing == pytest.approx((BOTTOM, BOTTOM + width))
    column = drawn.columns["A"][0]
    assert drawn.gates[0][1] - column == pytest.approx(CONTACT / 2 + RULES["Cnt.f"] + RULES["Gat.a"] / 2)
    for grow in ("up", "down"):
        other, _ = draw(width, grow)
        assert other.shapes == cell.shapes


def test_width_just_under_contact_need_is_a_dog_bone():
    cell, _ = draw(COLUMN_HEIGHT - RULES["grid"], "up")
    assert len(boxes(cell, "Activ.drawing")) == 1 + 3


def test_narrow_strip_needs_a_side_to_grow():
    with pytest.raises(ValueError, match="grow"):
        draw(0.25)
    draw(COLUMN_HEIGHT)


@pytest.mark.parametrize("grow", ["sideways", "", "UP"])
def test_garbled_grow_is_refused(grow):
    with pytest.raises(ValueError, match="grow"):
        draw(0.5, grow)


@pytest.mark.parametrize("width", [0.252, math.nan, -0.25])
def test_garbled_width_is_refused(width):
    with pytest.raises(ValueError):
        draw(width, "up")


def test_notch_between_landings_keeps_act_b(monkeypatch):
    # the narrowest notch is one minimum gate and Gat.d either side
    notch = RULES["Gat.a"] + 2 * RULES["Gat.d"]
    items = [("c", "A"), ("g", "G"), ("c", "B")]
    monkeypatch.setitem(RULES, "Act.b", round(notch, 6))
    draw(0.2, "up", items)
    monkeypatch.setitem(RULES, "Act.b", round(notch + RULES["grid"], 6))
    with pytest.raises(ValueError, match="Act.b"):
        draw(0.2, "up", items)


# the domino mux with a weak keeper

def gate_regions(cell):
    return gdstk.boolean(polygons(cell, "GatPoly.drawing"), polygons(cell, "Activ.drawing"), "and")


# sizes spelled out, so that a change of the defaults leaves these tests alone
SIZES = dict(branch=0.6, foot=1.2, precharge=0.8, keeper=0.5, out_nmos=0.5, out_pmos=0.9)


@pytest.mark.parametrize("keeper", [0.2, 0.25])
def test_dmux_takes_a_narrow_keeper(keeper):
    cell = dmux(**{**SIZES, "keeper": keeper})
    activ = polygons(cell, "Activ.drawing")
    on_activ = [box for box in boxes(cell, "Cont.drawing") if not uncovered(box, activ)]
    assert on_activ
    for box in on_activ:
        assert not uncovered(grown(box, ENCLOSURE - 1e-6), activ), f"Cont at {box} lacks Cnt.c"

    # every gate a plain rectangle, one of them exactly the keeper's width
    regions = gate_regions(cell)
    assert all(len(region.points) == 4 for region in regions)
    heights = sorted(round(region.bounding_box()[1][1] - region.bounding_box()[0][1], 6) for region in regions)
    assert heights == sorted([0.6] * 16 + [1.2, 0.8, keeper, 0.5, 0.9])


def test_dmux_refuses_a_keeper_under_act_a():
    with pytest.raises(ValueError, match="Act.a"):
        dmux(**{**SIZES, "keeper": RULES["Act.a"] - RULES["grid"]})
    assert dmux(**{**SIZES, "keeper": RULES["Act.a"]}).sites


def metal_spacing_faults(cell):
    metal = [shape for shape in cell.shapes if shape.layer == "Metal1.drawing"]
    faults = []
    for i, a in enumerate(metal):
        for b in metal[i + 1:]:
            if a.net == b.net:
                continue
            dx = max(0.0, b.box[0] - a.box[2], a.box[0] - b.box[2])
            dy = max(0.0, b.box[1] - a.box[3], a.box[1] - b.box[3])
            if math.hypot(dx, dy) < RULES["M1.b"] - 1e-9:
                faults.append((a.net, b.net))
    return faults


@pytest.mark.parametrize("branch", [0.3, 0.45, 0.6])
def test_dmux_ck_landing_clears_the_foot(branch):
    assert metal_spacing_faults(dmux(**{**SIZES, "branch": branch})) == []
