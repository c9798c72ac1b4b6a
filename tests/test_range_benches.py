from pathlib import Path

import pytest

from decks import VDD, domino_stand_ins, failed, figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "range"



def run_range(deck, waves, folder, inner=("dyn",)):
    return run_deck(DECKS / f"{deck}.sp", domino_stand_ins(deck.split("_")[0], waves, inner), folder)


def failed_for(text, code, reason=""):
    return failed(text, code) and reason in text


# eval decks: CK is at half swing rising at k*tcyc + tlow = 3k + 1 ns, starts to fall at
# (k+1)*tcyc - tedge/2 = 3k + 2.975 ns and is low again from 3k + 3.025 ns

TLOW, TCYC, TEDGE = 1e-9, 3e-9, 50e-12
RAMP = 40e-12
CYCLES = {"dmux8_eval": 8, "smux16_eval": 16, "smux16_eval_ends": 4}


def ck_rise(cycle):
    return cycle * TCYC + TLOW


def ck_fall(cycle):
    return (cycle + 1) * TCYC - TEDGE / 2


def y_eval(delays, falls=None):
    """Y crossing VDD/2 the given delay after each CK rise and back low early in the next precharge.

    A delay of None keeps Y low through that cycle. falls moves the falling VDD/2 crossing of a cycle's Y.
    """
    falls = falls or {}
    points = [(0, 0)]
    for cycle, delay in enumerate(delays):
        if delay is None:
            continue
        rise = ck_rise(cycle) + delay
        fall = falls.get(cycle, (cycle + 1) * TCYC + 150e-12)
        points += [(rise - RAMP / 2, 0), (rise + RAMP / 2, VDD), (fall - RAMP / 2, VDD), (fall + RAMP / 2, 0)]
    return points


def spread(count):
    """Unequal delays with the largest, 420 ps, in cycle 0."""
    return [420e-12] + [150e-12 + 15e-12 * ((7 * cycle) % count) for cycle in range(1, count)]


@pytest.mark.parametrize("deck", ["dmux8_eval", "smux16_eval_ends"])
@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
def test_eval_worst_delay(tmp_path, deck, order):
    delays = spread(CYCLES[deck])
    if order == "largest_last":
        delays.reverse()
    found = figures(*run_range(deck, {"y": y_eval(delays)}, tmp_path))
    assert found["tp_ps"] == pytest.approx(420, abs=0.1)


def test_eval_worst_delay_all_sixteen_branches(tmp_path):
    delays = spread(16)[::-1]
    found = figures(*run_range("smux16_eval", {"y": y_eval(delays)}, tmp_path))
    assert found["tp_ps"] == pytest.approx(420, abs=0.1)


@pytest.mark.parametrize("deck", ["dmux8_eval", "smux16_eval_ends"])
def test_eval_missed_cycle_fails(tmp_path, deck):
    delays = [200e-12] * CYCLES[deck]
    delays[2] = None
    assert failed_for(*run_range(deck, {"y": y_eval(delays)}, tmp_path), reason="does not cross VDD/2 in cycle 2")


@pytest.mark.parametrize("deck", ["dmux8_eval", "smux16_eval_ends"])
def test_eval_crossing_at_the_clock_fall(tmp_path, deck):
    delays = [200e-12] * CYCLES[deck]
    limit = ck_fall(1) - ck_rise(1)
    delays[1] = limit - 2e-12
    found = figures(*run_range(deck, {"y": y_eval(delays)}, tmp_path))
    assert found["tp_ps"] == pytest.approx((limit - 2e-12) * 1e12, abs=0.1)
    delays[1] = limit + 2e-12
    assert failed_for(*run_range(deck, {"y": y_eval(delays)}, tmp_path), reason="does not cross VDD/2 in cycle 1")


@pytest.mark.parametrize("deck", ["dmux8_eval", "smux16_eval_ends"])
def test_eval_y_precharged_by_the_clock_rise(tmp_path, deck):
    delays = [200e-12] * CYCLES[deck]
    early = figures(*run_range(deck, {"y": y_eval(delays, {2: ck_rise(3) - 2e-12})}, tmp_path))
    assert early["tp_ps"] == pytest.approx(200, abs=0.1)
    late = run_range(deck, {"y": y_eval(delays, {2: ck_rise(3) + 2e-12})}, tmp_path)
    assert failed_for(*late, reason="not precharged when CK rises in cycle 3")


@pytest.mark.parametrize("deck", ["dmux8_eval", "smux16_eval_ends"])
def test_eval_y_stuck_high_fails(tmp_path, deck):
    assert failed_for(*run_range(deck, {"y": [(0, VDD)]}, tmp_path), reason="not precharged when CK rises in cycle 0")


# hold decks: CK is at half swing rising at 1 ns and stays high up to 1001 ns, the end of each run;
# the window opens at 0.975 ns, where CK starts to rise

HOLD_FROM, HOLD_TO = 0.975e-9, 1.001e-6


def bump(start, stop, peak, base=0.0):
    """Up to peak halfway between start and stop, back to base at stop."""
    middle = (start + stop) / 2
    return [(0, base), (start, base), (middle, peak), (stop, base)]


def rising_end(start, stop, top, base=0.0):
    """Flat, then a ramp that reaches top exactly at stop."""
    return [(0, base), (start, base), (stop, top)]


@pytest.mark.parametrize("deck", ["dmux8_hold", "smux16_hold"])
def test_hold_peak_in_the_middle_or_at_the_end(tmp_path, deck):
    middle = figures(*run_range(deck, {"y": bump(400e-9, 600e-9, 0.20)}, tmp_path))
    ending = figures(*run_range(deck, {"y": rising_end(900e-9, HOLD_TO, 0.21)}, tmp_path))
    for found, volts in [(middle, 0.20), (ending, 0.21)]:
        for figure in ["y_peak0", "y_peak1", "y_peak"]:
            assert found[figure] == pytest.approx(volts / VDD, rel=1e-3)


@pytest.mark.parametrize("deck", ["dmux8_hold", "smux16_hold"])
@pytest.mark.parametrize("worse", [0, 1])
def test_hold_worse_state(tmp_path, deck, worse):
    # The stand-in picks its Y and DYN from S0, which the deck holds low in state 0 and high in state 1.
    peaks = [0.15, 0.25] if worse else [0.25, 0.15]
    lows = [1.0, 0.9] if worse else [0.9, 1.0]
    waves = {
        "y": (bump(400e-9, 600e-9, peaks[0]), rising_end(900e-9, HOLD_TO, peaks[1])),
        "dyn": (bump(300e-9, 500e-9, lows[0], VDD), bump(500e-9, 700e-9, lows[1], VDD)),
    }
    found = figures(*run_range(deck, waves, tmp_path))
    assert found["y_peak0"] == pytest.approx(peaks[0] / VDD, rel=1e-3)
    assert found["y_peak1"] == pytest.approx(peaks[1] / VDD, rel=1e-3)
    assert found["y_peak"] == pytest.approx(0.25 / VDD, rel=1e-3)
    assert found["dyn_low0"] == pytest.approx(lows[0], rel=1e-3)
    assert found["dyn_low1"] == pytest.approx(lows[1], rel=1e-3)


@pytest.mark.parametrize("deck", ["dmux8_hold", "smux16_hold"])
def test_hold_window_opens_with_the_clock(tmp_path, deck):
    before = [(0, 0.3), (HOLD_FROM - 2e-12, 0.3), (HOLD_FROM - 1e-12, 0)]
    assert figures(*run_range(deck, {"y": before}, tmp_path))["y_peak"] == pytest.approx(0, abs=1e-6)
    after = [(0, 0.3), (HOLD_FROM + 1e-12, 0.3), (HOLD_FROM + 2e-12, 0)]
    assert figures(*run_range(deck, {"y": after}, tmp_path))["y_peak"] == pytest.approx(0.3 / VDD, rel=1e-3)


@pytest.mark.parametrize("deck", ["dmux8_hold", "smux16_hold"])
def test_hold_without_dyn_fails(tmp_path, deck):
    assert failed_for(*run_range(deck, {}, tmp_path, inner=()), reason="xdut.dyn")


# precharge decks: tper=2n, so CK is at half swing rising at 1 ns, starts to fall at 1.975 ns,
# is low from 2.025 ns and starts to rise again at 2.975 ns, where the deck reads DYN

PRECHARGE_FALL, PRECHARGE_RISE = 1.975e-9, 2.975e-9


def dyn_cycle(cross=1.1e-9, level=1.1, recovered=2.5e-9):
    """DYN falling through VDD/2 at cross, low until CK falls, then back up to level at recovered."""
    return [(0, VDD), (cross - 10e-12, VDD), (cross + 10e-12, 0), (2.05e-9, 0), (recovered, level)]


@pytest.mark.parametrize("deck", ["dmux8_precharge", "smux16_precharge"])
def test_precharge_level_at_the_clock_rise(tmp_path, deck):
    found = figures(*run_range(deck, {"dyn": dyn_cycle()}, tmp_path))
    assert found["dyn_share"] == pytest.approx(1.1 / VDD, rel=1e-3)


@pytest.mark.parametrize("deck", ["dmux8_precharge", "smux16_precharge"])
def test_precharge_recovery_around_the_clock_rise(tmp_path, deck):
    before = dyn_cycle(level=0.8) + [(PRECHARGE_RISE - 21e-12, 0.8), (PRECHARGE_RISE - 1e-12, 1.0)]
    assert figures(*run_range(deck, {"dyn": before}, tmp_path))["dyn_share"] == pytest.approx(1.0 / VDD, rel=1e-3)
    after = dyn_cycle(level=0.8) + [(PRECHARGE_RISE + 1e-12, 0.8), (PRECHARGE_RISE + 21e-12, 1.0)]
    assert figures(*run_range(deck, {"dyn": after}, tmp_path))["dyn_share"] == pytest.approx(0.8 / VDD, rel=1e-3)


@pytest.mark.parametrize("deck", ["dmux8_precharge", "smux16_precharge"])
def test_precharge_discharge_by_the_clock_fall(tmp_path, deck):
    found = figures(*run_range(deck, {"dyn": dyn_cycle(cross=PRECHARGE_FALL - 2e-12)}, tmp_path))
    assert found["dyn_share"] == pytest.approx(1.1 / VDD, rel=1e-3)
    late = run_range(deck, {"dyn": dyn_cycle(cross=PRECHARGE_FALL + 2e-12)}, tmp_path)
    assert failed_for(*late, reason="DYN did not discharge")


@pytest.mark.parametrize("deck", ["dmux8_precharge", "smux16_precharge"])
def test_precharge_without_discharge_fails(tmp_path, deck):
    assert failed_for(*run_range(deck, {"dyn": [(0, VDD)]}, tmp_path), reason="DYN did not discharge")


@pytest.mark.parametrize("deck", ["dmux8_precharge", "smux16_precharge"])
def test_precharge_without_dyn_fails(tmp_path, deck):
    assert failed_for(*run_range(deck, {}, tmp_path, inner=()), reason="xdut.dyn")
