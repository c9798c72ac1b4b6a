from pathlib import Path

import pytest

from decks import VDD, domino_stand_ins, failed, figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

INNER = ["a1", "a2", "dyn"] + [f"x{i}" for i in range(7)]


def run_case(cell, name, waves, folder):
    return run_deck(CASES / cell / f"{name}.sp", domino_stand_ins(cell, waves, INNER), folder)


def bump(start, stop, peak, base=0.0):
    """Up to peak halfway between start and stop, back to base at stop."""
    middle = (start + stop) / 2
    return [(0, base), (start, base), (middle, peak), (stop, base)]


def rising_end(start, stop, top, base=0.0):
    """Flat, then a ramp that reaches top exactly at stop."""
    return [(0, base), (start, base), (stop, top)]


# Second evaluation of late_data and late_select: CK rises at 3 ns and starts to fall at 3.975 ns.
EVAL_FROM, EVAL_TO = 2.975e-9, 3.975e-9


@pytest.mark.parametrize("name", ["late_data", "late_select"])
@pytest.mark.parametrize("node, figure", [("y", "y_peak"), ("a1", "a1_peak")])
def test_peak_in_the_evaluation_or_at_its_end(tmp_path, name, node, figure):
    share = VDD if node == "y" else 1.0
    middle = figures(*run_case("smux16", name, {node: bump(3.3e-9, 3.7e-9, 0.30)}, tmp_path))
    assert middle[figure] == pytest.approx(0.30 / share, rel=1e-3)
    ending = figures(*run_case("smux16", name, {node: rising_end(3.7e-9, EVAL_TO, 0.31)}, tmp_path))
    assert ending[figure] == pytest.approx(0.31 / share, rel=1e-3)


def test_peak_outside_the_evaluation_is_not_counted(tmp_path):
    found = figures(*run_case("smux16", "late_data", {"y": bump(1.2e-9, 1.8e-9, 1.2)}, tmp_path))
    assert found["y_peak"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("lowest", ["x0", "x6"])
def test_lowest_charged_node(tmp_path, lowest):
    waves = {f"x{i}": [(0, 0.5 + 0.01 * i)] for i in range(7)}
    waves[lowest] = [(0, 0.41)]
    found = figures(*run_case("smux16", "late_data", waves, tmp_path))
    assert found["x_lowest"] == pytest.approx(0.41)


def test_charge_on_x3_before_the_select(tmp_path):
    found = figures(*run_case("smux16", "late_select", {"x3": [(0, 0.43), (3.175e-9, 0.43), (3.3e-9, 0.1)]}, tmp_path))
    assert found["x3_charged"] == pytest.approx(0.43, rel=1e-3)


# hold: CK rises at 1 ns and stays high up to 1001 ns

HOLD_TO = 1.001e-6


@pytest.mark.parametrize("node, figure", [("y", "y_peak"), ("a1", "a1_peak"), ("a2", "a2_peak")])
def test_hold_greatest_in_the_middle_or_at_the_end(tmp_path, node, figure):
    share = VDD if node == "y" else 1.0
    middle = figures(*run_case("smux16", "hold", {node: bump(400e-9, 600e-9, 0.20)}, tmp_path))
    assert middle[figure] == pytest.approx(0.20 / share, rel=1e-3)
    ending = figures(*run_case("smux16", "hold", {node: rising_end(900e-9, HOLD_TO, 0.21)}, tmp_path))
    assert ending[figure] == pytest.approx(0.21 / share, rel=1e-3)


def test_hold_lowest_dyn_in_the_middle_or_at_the_end(tmp_path):
    middle = figures(*run_case("smux16", "hold", {"dyn": bump(400e-9, 600e-9, 0.9, VDD)}, tmp_path))
    assert middle["dyn_low"] == pytest.approx(0.9, rel=1e-3)
    ending = figures(*run_case("smux16", "hold", {"dyn": rising_end(900e-9, HOLD_TO, 0.89, VDD)}, tmp_path))
    assert ending["dyn_low"] == pytest.approx(0.89, rel=1e-3)


# d0_fall: CK rises at 1 ns and starts to fall at 1.975 ns; D0 falls 100 ps after Y crosses 0.6 V

def y_rising(cross, *later):
    return [(0, 0), (cross - 50e-12, 0), (cross, VDD / 2), (cross + 50e-12, VDD), *later]


@pytest.mark.parametrize("cell", ["smux16", "dmux8"])
def test_d0_fall_lowest_in_the_window_or_at_its_end(tmp_path, cell):
    dip = y_rising(1.3e-9, (1.5e-9, VDD), (1.6e-9, 1.0), (1.7e-9, VDD))
    assert figures(*run_case(cell, "d0_fall", {"y": dip}, tmp_path))["y_low"] == pytest.approx(1.0 / VDD, rel=1e-3)
    droop = y_rising(1.3e-9, (1.5e-9, VDD), (1.6e-9, 1.1), (1.7e-9, 1.1), (1.975e-9, 1.05))
    assert figures(*run_case(cell, "d0_fall", {"y": droop}, tmp_path))["y_low"] == pytest.approx(1.05 / VDD, rel=1e-3)


@pytest.mark.parametrize("cell", ["smux16", "dmux8"])
def test_d0_fall_ignores_y_before_d0_falls(tmp_path, cell):
    # Y is at 0.7 V at 1.35 ns, and D0 starts to fall at 1.375 ns.
    slow = [(0, 0), (1.2e-9, 0), (1.3e-9, VDD / 2), (1.4e-9, 0.8), (1.5e-9, VDD)]
    found = figures(*run_case(cell, "d0_fall", {"y": slow}, tmp_path))
    assert found["y_low"] == pytest.approx(0.75 / VDD, rel=2e-3)


@pytest.mark.parametrize("cell", ["smux16", "dmux8"])
def test_d0_fall_too_late_for_the_clock_fails(tmp_path, cell):
    assert failed(*run_case(cell, "d0_fall", {"y": y_rising(1.875e-9)}, tmp_path))
    assert figures(*run_case(cell, "d0_fall", {"y": y_rising(1.874e-9)}, tmp_path))["y_low"] > 0


@pytest.mark.parametrize("cell", ["smux16", "dmux8"])
def test_d0_fall_without_y_rising_fails(tmp_path, cell):
    assert failed(*run_case(cell, "d0_fall", {"y": [(0, 0), (1.5e-9, 0.59)]}, tmp_path))
