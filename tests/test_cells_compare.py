import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("compare", ROOT / "benches" / "cells" / "compare.py")
compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compare)


def timing_group(related, rise, fall, energy=1.0, rows=2):
    def table(kind, value):
        values = ", \\\n".join(f'"{value}, {value + 0.1}"' for _ in range(rows))
        return f"""        {kind} (t) {{
          index_1 ("0.05, 0.15");
          index_2 ("0.005, 0.015");
          values ({values});
        }}
"""
    return (f'      timing () {{\n        related_pin : "{related}";\n'
            + table("cell_rise", rise) + table("cell_fall", fall) + "      }\n"
            + f'      internal_power () {{\n        related_pin : "{related}";\n'
            + table("rise_power", energy) + table("fall_power", energy) + "      }\n")


def library(pins="", outputs=""):
    return compare.liberty.read(f"""library (probe) {{
  cell (probe) {{
    area : 3.5;
    cell_leakage_power : 12.5;
{pins}    pin (Y) {{
      direction : output;
{outputs}    }}
  }}
}}
""")


def input_pin(name, capacitance):
    return f"    pin ({name}) {{\n      direction : input;\n      capacitance : {capacitance};\n    }}\n"


def test_interpolation_against_a_hand_value():
    # at the middle of both index ranges the four corners average: (a + a+0.1 + a + a+0.1) / 4
    cell = library(input_pin("A", 0.002), timing_group("A", 0.2, 0.3)).one("cell", "probe")
    arc = compare.slowest_arc(cell)
    assert arc["rise"] == pytest.approx(0.25)
    assert arc["fall"] == pytest.approx(0.35)
    # 1.0 pJ and 1.1 pJ corners give 1.05 pJ, in fJ
    assert arc["energy"] == pytest.approx(1050)


@pytest.mark.parametrize("first, second", [(("A", 0.2), ("B", 0.4)), (("B", 0.4), ("A", 0.2))])
def test_slowest_arc_in_either_order(first, second):
    groups = timing_group(first[0], first[1], first[1]) + timing_group(second[0], second[1], second[1])
    cell = library(input_pin("A", 0.002) + input_pin("B", 0.002), groups).one("cell", "probe")
    assert compare.slowest_arc(cell)["related"] == "B"


@pytest.mark.parametrize("first, second", [(0.002, 0.005), (0.005, 0.002)])
def test_largest_input_capacitance_in_either_order(first, second):
    cell = library(input_pin("A", first) + input_pin("B", second)).one("cell", "probe")
    assert compare.input_capacitance(cell) == pytest.approx(5.0)


def test_cell_without_inputs_or_arcs():
    found = compare.figures(library(), "probe")
    assert found["capacitance"] is None and found["arc"] is None
    assert (found["area"], found["leakage"]) == (3.5, 12.5)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="missing"):
        compare.read(tmp_path / "none.lib")


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "bad.lib"
    path.write_text("library (x) { cell (y) { area : 1; }\n")
    with pytest.raises(compare.CompareError, match="unclosed"):
        compare.read(path)


def test_missing_cell_fails():
    with pytest.raises(compare.CompareError, match="0 cells abwide_nothing"):
        compare.figures(library(), "abwide_nothing")


def test_short_table_fails():
    cell = library(input_pin("A", 0.002), timing_group("A", 0.2, 0.3, rows=1)).one("cell", "probe")
    with pytest.raises(compare.CompareError, match="values are not 2 by 2"):
        compare.slowest_arc(cell)


def test_arc_without_energy_fails():
    groups = timing_group("A", 0.2, 0.3).split("      internal_power")[0]
    cell = library(input_pin("A", 0.002), groups).one("cell", "probe")
    with pytest.raises(compare.CompareError, match="no internal_power"):
        compare.slowest_arc(cell)


def test_garbled_number_fails():
    cell = library(input_pin("A", "much")).one("cell", "probe")
    with pytest.raises(compare.CompareError, match="not a number"):
        compare.input_capacitance(cell)


def test_committed_tables_read():
    ours = compare.read(ROOT / "lib" / "abwide_typ_1p20V_25C.lib")
    found = compare.figures(ours, "abwide_inv_x1")
    assert found["arc"]["related"] == "A" and 0.01 < found["arc"]["rise"] < 0.5


def test_committed_table_is_the_generated_one(tmp_path):
    # the kit's Liberty comes from PDK_ROOT, as in the document's run
    out = tmp_path / "cells_table.rst"
    assert compare.main(["--out", str(out)]) == 0
    assert out.read_text() == (ROOT / "doc" / "cells_table.rst").read_text()
