import re
from pathlib import Path

import pytest

from abwide import liberty, specify

ROOT = Path(__file__).resolve().parent.parent

TRISTATE = """
library (probe) {
  cell (probe_tinv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "EN";
        timing_type : three_state_enable;
        cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 9", "9, 0.101"); }
        cell_fall (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 9", "9, 0.102"); }
      }
      timing () {
        related_pin : "EN";
        timing_type : three_state_disable;
        cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 9", "9, 0.103"); }
        cell_fall (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("9, 9", "9, 0.104"); }
      }
    }
  }
}
"""

DOMINO = """
library (probe) {
  cell (probe_domino) {
    pin (D0) {
      direction : input;
      timing () { related_pin : "CK"; timing_type : setup_falling; rise_constraint (c) { index_1 ("1"); index_2 ("1"); values ("0.25"); } }
      timing () { related_pin : "CK"; timing_type : hold_falling; rise_constraint (c) { index_1 ("1"); index_2 ("1"); values ("-0.12"); } }
      timing () { related_pin : "CK"; timing_type : setup_rising; fall_constraint (c) { index_1 ("1"); index_2 ("1"); values ("-0.17"); } }
      HOLD
    }
  }
}
"""
HOLD_RISING = ('timing () { related_pin : "CK"; timing_type : hold_rising; '
               'fall_constraint (c) { index_1 ("1"); index_2 ("1"); values ("0.2"); } }')


def cell_of(text, name):
    return liberty.read(text).one("cell", name)


def test_enable_delays_in_verilog_order():
    # (t01, t10, t0z, tz1, t1z, tz0): 0 to Z is the disable rise, 1 to Z its fall
    lines = specify.lines_for(cell_of(TRISTATE, "probe_tinv"))
    assert lines == ["(EN => Y) = (0.101, 0.102, 0.103, 0.101, 0.104, 0.102);"]


def test_constraint_pairs():
    lines = specify.lines_for(cell_of(DOMINO.replace("HOLD", HOLD_RISING), "probe_domino"))
    assert "$setuphold(negedge CK, posedge D0, 0.250, -0.120);" in lines
    assert "$setuphold(posedge CK, negedge D0, -0.170, 0.200);" in lines


def test_constraint_without_pair_fails():
    with pytest.raises(specify.SpecifyError, match="without its pair"):
        specify.lines_for(cell_of(DOMINO.replace("HOLD", ""), "probe_domino"))


def test_enable_without_disable_fails():
    text = TRISTATE.replace("three_state_disable", "combinational_rise")
    with pytest.raises(specify.SpecifyError):
        specify.lines_for(cell_of(text, "probe_tinv"))


def test_models_rewrite_once(tmp_path):
    library = liberty.read((ROOT / "lib" / "abwide_typ_1p20V_25C.lib").read_text())
    cells = {cell.name: cell for cell in library.find("cell")}
    for model in sorted((ROOT / "verilog").glob("*.v")):
        once = specify.rewrite(model.read_text(), cells.get(model.stem))
        assert specify.rewrite(once, cells.get(model.stem)) == once
        assert once.count("\tspecify\n") <= 1


def test_committed_models_match_liberty(tmp_path):
    assert specify.main(["--out", str(tmp_path)]) == 0
    for model in sorted((ROOT / "verilog").glob("*.v")):
        assert (tmp_path / model.name).read_text() == model.read_text(), model.name


def test_delay_is_the_second_grid_point():
    library = liberty.read((ROOT / "lib" / "abwide_typ_1p20V_25C.lib").read_text())
    group = library.one("cell", "abwide_inv_x1").one("pin", "Y").one("timing")
    rise = liberty.values(group.one("cell_rise"))[1][1]
    fall = liberty.values(group.one("cell_fall"))[1][1]
    text = (ROOT / "verilog" / "abwide_inv_x1.v").read_text()
    assert re.search(rf"\(A => Y\) = \({rise:.3f}, {fall:.3f}\);", text)


def test_missing_liberty(tmp_path, capsys):
    assert specify.main(["--liberty", str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err
