import importlib.util
from pathlib import Path

import pytest

from abwide import characterise

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("clock_high", ROOT / "benches" / "history" / "clock_high.py")
clock_high = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clock_high)


@pytest.mark.parametrize("cell, pins, message", [
    ("abwide_inv_x1", ("S0", "D0"), "not a precharge cell"),
    ("abwide_nothing", ("S0", "D0"), "not a precharge cell"),
    ("abwide_dmux8_x1", ("S9", "D9"), "has no pin D9 S9"),
    ("abwide_smux16_x1", ("S3", "D4"), "turns no branch"),
])
def test_refuses_what_it_cannot_run(tmp_path, cell, pins, message):
    with pytest.raises(characterise.CharacteriseError, match=message):
        clock_high.measure(cell, "typ_1p20V_25C", 0.35, 0.001, pins, runs=tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(characterise.CharacteriseError, match="unknown corner"):
        clock_high.measure("abwide_dmux8_x1", "nokit_corner", 0.35, 0.001, runs=tmp_path)


def test_clock_stopped_high_starts_high_and_the_others_rise_first():
    _, libraries = characterise.read_config()
    corner = characterise.CellCorner(libraries["abwide_dmux8_x1"], characterise.read_config()[0][0],
                                     netlist=ROOT / "tests" / "cases" / "characterise" / "abwide_dmux8_x1.spice")
    stopped = clock_high.block(corner, "d", None, 0.35e-9, 0.001)
    timed = clock_high.block(corner, "t", 4.1e-9, 0.35e-9, 0.001)
    clock = [line for line in stopped.lines if line.startswith("alter @v_ck[pwl]")][0]
    assert clock.startswith("alter @v_ck[pwl] = [ 0 1.2 5e-11 1.2 ")
    clock = [line for line in timed.lines if line.startswith("alter @v_ck[pwl]")][0]
    assert clock.startswith("alter @v_ck[pwl] = [ 0 0 5e-11 0 ")
    assert "4.181e-09 1.2" in clock
