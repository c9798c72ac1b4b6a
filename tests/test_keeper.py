import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sizing" / "dmux8_keeper.sp"
SHARE_DECK = ROOT / "benches" / "sizing" / "dmux8_share.sp"

spec = importlib.util.spec_from_file_location("keeper", ROOT / "benches" / "sizing" / "keeper.py")
keeper = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keeper)

GOOD = dict(vdd=1.2, tck=1e-9, tdrop=1.2e-9, ck_fall=2.975e-9, delay=1.9e-10, hold_rise=1.19e-9,
            hold_min=1.19, hold_fall=3.11e-9, closest=1.0, closest_vn=0.4, bracket=1, una=0.38, una_step=8)
RESULTS = "".join(f"RESULT {key}={value}\n" for key, value in GOOD.items())
SHARE_GOOD = dict(vdd=1.2, y_peak=0.003, dyn_min=1.1996, x0=0.62, x1=0.48, x2=0.48, x3=0.49, x4=0.5, x5=0.51, x6=0.51)
SHARE_RESULTS = "".join(f"RESULT {key}={value}\n" for key, value in SHARE_GOOD.items())

SIZED = "tt_110c_1p20v"
DOUBLED = "tt_110c_1p20v_2x"
BARE = "tt_110c_1p20v_none"
SLOW = "ss_125c_1p08v"
STUDY = ["tt_m40c_1p20v", "ss_110c_1p20v", "ss_m40c_1p20v"]
SHARES = [("share_tt_110c_1p20v", 1.2), ("share_ss_125c_1p08v", 1.08)]


# full judge with made-up runs

def judge(monkeypatch, capsys, changes):
    def fake_run(corner, temp, vdd, size=None):
        name = keeper.condition_name(corner, temp, vdd)
        una = GOOD["una"]
        if size and size[0] == 0:
            name, una = name + "_none", 0.30
        elif size:
            name, una = name + "_2x", 0.45
        run = dict(GOOD, vdd=vdd, una=una)
        run.update(changes.get(name, {}))
        run.update(name=name, corner=corner, temp=temp, keeper=size or (0.3, 0.13))
        return run

    def fake_share(corner, temp, vdd):
        name = "share_" + keeper.condition_name(corner, temp, vdd)
        run = dict(SHARE_GOOD, vdd=vdd, dyn_min=vdd - 0.0004)
        run.update(changes.get(name, {}))
        run.update(name=name, corner=corner, temp=temp)
        return run

    monkeypatch.setattr(keeper, "parse_run", lambda cell: [])
    monkeypatch.setattr(keeper, "sanity_run", lambda: (dict.fromkeys(keeper.SANITY_KEYS, 0.5), []))
    monkeypatch.setattr(keeper, "read_keeper", lambda path: (0.3, 0.13))
    monkeypatch.setattr(keeper, "keeper_run", fake_run)
    monkeypatch.setattr(keeper, "share_run", fake_share)
    code = keeper.check(None)
    failures = [line for line in capsys.readouterr().out.splitlines() if line.startswith("FAIL")]
    assert (code == 1) == bool(failures)
    return failures


def test_good_runs_pass(monkeypatch, capsys):
    assert judge(monkeypatch, capsys, {}) == []


@pytest.mark.parametrize("una, passes", [(0.3599, False), (0.36, True), (0.38, True), (0.40, True), (0.4001, False)])
def test_una_window(monkeypatch, capsys, una, passes):
    assert (judge(monkeypatch, capsys, {SIZED: {"una": una}}) == []) == passes


@pytest.mark.parametrize("name", STUDY)
@pytest.mark.parametrize("una, passes", [(0.3599, False), (0.36, True)])
def test_study_corner_una(monkeypatch, capsys, name, una, passes):
    failures = judge(monkeypatch, capsys, {name: {"una": una}})
    assert (failures == []) == passes
    assert all(name in line for line in failures)


@pytest.mark.parametrize("doubled, passes", [(0.389, False), (0.391, True)])
def test_doubled_keeper_split(monkeypatch, capsys, doubled, passes):
    failures = judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, DOUBLED: {"una": doubled}})
    assert (failures == []) == passes


@pytest.mark.parametrize("bare, passes", [(0.3799, True), (0.38, False), (0.3801, False)])
def test_bare_cell_below_keeper(monkeypatch, capsys, bare, passes):
    failures = judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, BARE: {"una": bare}})
    assert (failures == []) == passes
    assert all("without keeper" in line for line in failures)


@pytest.mark.parametrize("name, vdd", SHARES)
@pytest.mark.parametrize("offset, passes", [(-0.001, True), (0.001, False)])
def test_share_level(monkeypatch, capsys, name, vdd, offset, passes):
    failures = judge(monkeypatch, capsys, {name: {"y_peak": 0.1 * vdd + offset}})
    assert (failures == []) == passes
    assert all(name in line for line in failures)


@pytest.mark.parametrize("name, vdd", [(SIZED, 1.2), (SLOW, 1.08)])
@pytest.mark.parametrize("offset, passes", [(-0.001, False), (0.001, True)])
def test_hold_level(monkeypatch, capsys, name, vdd, offset, passes):
    failures = judge(monkeypatch, capsys, {name: {"hold_min": 0.9 * vdd + offset}})
    assert (failures == []) == passes
    assert all(name in line for line in failures)


@pytest.mark.parametrize("key", ["delay", "hold_rise"])
def test_y_must_rise(key):
    assert keeper.hold_problems(dict(GOOD, **{key: 0}))
    assert not keeper.hold_problems(dict(GOOD, **{key: 1e-12}))


def test_y_must_rise_before_d0_falls():
    tdrop = GOOD["tdrop"]
    assert keeper.hold_problems(dict(GOOD, hold_rise=tdrop))
    assert keeper.hold_problems(dict(GOOD, hold_rise=tdrop + 1e-12))
    assert not keeper.hold_problems(dict(GOOD, hold_rise=tdrop - 1e-12))


def test_y_must_fall_after_ck():
    ck_fall = GOOD["ck_fall"]
    assert keeper.hold_problems(dict(GOOD, hold_fall=ck_fall - 1e-12))
    assert keeper.hold_problems(dict(GOOD, hold_fall=ck_fall))
    assert not keeper.hold_problems(dict(GOOD, hold_fall=ck_fall + 1e-12))


@pytest.mark.parametrize("steps, passes", [(7, False), (8, True), (9, False)])
def test_bisection_steps(monkeypatch, tmp_path, steps, passes):
    monkeypatch.setattr(keeper, "BUILD", tmp_path)
    monkeypatch.setattr(keeper, "run_ngspice", lambda folder, deck, keys: (dict(GOOD, una_step=steps), ""))
    if passes:
        assert keeper.keeper_run(*keeper.SIZING)["una"] == GOOD["una"]
    else:
        with pytest.raises(keeper.BenchError, match="bisection"):
            keeper.keeper_run(*keeper.SIZING)


# order of picks

def test_doubled_keeper_must_be_higher(monkeypatch, capsys):
    assert judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, DOUBLED: {"una": 0.40}}) == []
    assert judge(monkeypatch, capsys, {SIZED: {"una": 0.40}, DOUBLED: {"una": 0.38}})


def test_no_crossing_counts_as_highest(monkeypatch, capsys):
    assert judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, DOUBLED: {"bracket": 0, "una": -1}}) == []
    assert judge(monkeypatch, capsys, {SIZED: {"bracket": 0, "una": -1}, DOUBLED: {"una": 0.38}})


def test_bare_cell_must_be_lower(monkeypatch, capsys):
    assert judge(monkeypatch, capsys, {SIZED: {"una": 0.39}, BARE: {"una": 0.38}}) == []
    failures = judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, BARE: {"una": 0.39}})
    assert failures and all("without keeper" in line for line in failures)


def test_bare_cell_no_crossing_counts_as_highest(monkeypatch, capsys):
    failures = judge(monkeypatch, capsys, {SIZED: {"una": 0.38}, BARE: {"bracket": 0, "una": -1}})
    assert any("without keeper" in line for line in failures)
    failures = judge(monkeypatch, capsys, {SIZED: {"bracket": 0, "una": -1}, BARE: {"una": 0.38}})
    assert not any("without keeper" in line for line in failures)
    failures = judge(monkeypatch, capsys, {SIZED: {"bracket": 0, "una": -1}, BARE: {"bracket": 0, "una": -1}})
    assert any("without keeper" in line for line in failures)


@pytest.mark.parametrize("low, high", [("x1", "x4"), ("x4", "x1")])
def test_lowest_middle_in_either_order(low, high):
    run = dict(SHARE_GOOD, **dict.fromkeys(keeper.MIDDLES, 0.5))
    run.update({low: 0.41, high: 0.45})
    assert keeper.lowest_middle(run) == (low.upper(), 0.41)


@pytest.mark.parametrize("low, high", [(STUDY[0], STUDY[1]), (STUDY[1], STUDY[0])])
def test_low_study_corner_in_either_order(monkeypatch, capsys, low, high):
    failures = judge(monkeypatch, capsys, {low: {"una": 0.35}, high: {"una": 0.39}})
    assert any(low in line for line in failures)
    assert not any(high in line for line in failures)


# missing and garbled input

@pytest.mark.parametrize("key", ["delay", "hold_rise", "hold_fall", "hold_min"])
def test_failed_measure_fails_hold(key):
    assert keeper.hold_problems(dict(GOOD, **{key: -1}))


@pytest.mark.parametrize("changes", [{"una": -1}, {"bracket": 0, "una": -1}])
def test_failed_una_fails_check(monkeypatch, capsys, changes):
    assert judge(monkeypatch, capsys, {SIZED: changes})


def test_complete_output_parses(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS)
    assert keeper.run_ngspice(folder, "deck.sp", keeper.KEEPER_KEYS)[0] == GOOD


@pytest.mark.parametrize("key", keeper.KEEPER_KEYS)
def test_missing_result(monkeypatch, tmp_path, key, fake_ngspice):
    output = re.sub(rf"^RESULT {key}=.*\n", "", RESULTS, flags=re.M)
    folder = fake_ngspice(output)
    with pytest.raises(keeper.BenchError, match=f"no result {key}"):
        keeper.run_ngspice(folder, "deck.sp", keeper.KEEPER_KEYS)


def test_complete_share_output_parses(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(SHARE_RESULTS)
    assert keeper.run_ngspice(folder, "deck.sp", keeper.SHARE_KEYS)[0] == SHARE_GOOD


@pytest.mark.parametrize("key", keeper.SHARE_KEYS)
def test_missing_share_result(monkeypatch, tmp_path, key, fake_ngspice):
    output = re.sub(rf"^RESULT {key}=.*\n", "", SHARE_RESULTS, flags=re.M)
    folder = fake_ngspice(output)
    with pytest.raises(keeper.BenchError, match=f"no result {key}"):
        keeper.run_ngspice(folder, "deck.sp", keeper.SHARE_KEYS)


@pytest.mark.parametrize("line", ["RESULT y_peak=", "RESULT y_peak=inf", "RESULT y_peak=3.1mV"])
def test_garbled_share_result(monkeypatch, tmp_path, line, fake_ngspice):
    output = re.sub(r"^RESULT y_peak=.*$", line, SHARE_RESULTS, flags=re.M)
    folder = fake_ngspice(output)
    with pytest.raises(keeper.BenchError, match="y_peak"):
        keeper.run_ngspice(folder, "deck.sp", keeper.SHARE_KEYS)


@pytest.mark.parametrize("line", ["RESULT delay=1.9e-10s", "RESULT delay=", "RESULT delay=nan", "RESULT delay 1.9e-10"])
def test_garbled_result(monkeypatch, tmp_path, line, fake_ngspice):
    output = re.sub(r"^RESULT delay=.*$", line, RESULTS, flags=re.M)
    folder = fake_ngspice(output)
    with pytest.raises(keeper.BenchError, match="delay"):
        keeper.run_ngspice(folder, "deck.sp", keeper.KEEPER_KEYS)


def test_nonzero_exit(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS, code=1)
    with pytest.raises(keeper.BenchError, match="exited with 1"):
        keeper.run_ngspice(folder, "deck.sp", keeper.KEEPER_KEYS)


def test_unexpected_error_line(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS + "Error: measure  area_y  integ : out of interval\n")
    with pytest.raises(keeper.BenchError, match="area_y"):
        keeper.run_ngspice(folder, "deck.sp", keeper.KEEPER_KEYS)


def test_missing_ngspice(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(keeper.BenchError, match="ngspice not found"):
        keeper.run_ngspice(tmp_path, "deck.sp", keeper.KEEPER_KEYS)


def test_missing_cdl(monkeypatch, tmp_path):
    monkeypatch.setattr(keeper, "CELLS", tmp_path)
    with pytest.raises(keeper.BenchError, match="missing"):
        keeper.convert("abwide_dmux8_x1", tmp_path)
    assert keeper.main(["check"]) == 1


def test_cdl_without_keeper():
    with pytest.raises(keeper.BenchError, match="no keeper"):
        keeper.read_keeper(keeper.cdl_path("abwide_inv_x1"))


# delay measure against an RC step response

def rc_run(tmp_path, driven):
    measure = re.search(r"^meas tran delay .*$", DECK.read_text(), re.M).group(0)
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "rc.sp").write_text("\n".join([
        "* delay measure on an RC step response",
        ".param vdd=1.2",
        ".csparam vsupply={vdd}",
        "vck ck 0 pulse(0 {vdd} 1n 1p 1p 5n 10n)",
        "r1 ck yd 1k" if driven else "r1 yd 0 1k",
        "c1 yd 0 1p",
        ".tran 1p 6n",
        ".control",
        "set num_threads=1",
        "let half = vsupply/2",
        "let delay = -1",
        "run",
        measure,
        'echo "RESULT delay=$&delay"',
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    return keeper.run_ngspice(folder, "rc.sp", ["delay"])[0]["delay"]


def test_rc_delay(tmp_path):
    assert rc_run(tmp_path, True) == pytest.approx(1e3 * 1e-12 * math.log(2), rel=0.02)


def test_delay_never_reached(tmp_path):
    delay = rc_run(tmp_path, False)
    assert delay == -1
    assert keeper.hold_problems(dict(GOOD, delay=delay))


# UNA scan of the deck on a stand-in cell

# Y window (pulse start to the start of the CK fall) over the pulse window
STRETCH = (2.975e-9 - 1.1e-9) / 500e-12

# peak of D0 so far, for stand-ins that remember the pulse
PEAK = ["bpeak VSS M i = 1m*max(v(D0) - v(M), 0)", "cpeak M VSS 10f", "rpeak M VSS 1e12"]


def stand_in(folder, cell, body):
    ports = " ".join(keeper.PORTS[cell])
    (folder / f"{cell}.cdl").write_text("\n".join([f".subckt {cell} {ports}", *body, ".ends"]) + "\n")


def deck_run(tmp_path, gain=None, body=None):
    # With a gain the stand-in drives Y with D0 times gain, so the ratio of the
    # averages follows gain(Vn)/STRETCH apart from the pulse edges.
    folder = tmp_path / "deck"
    folder.mkdir()
    (folder / "corner.inc").write_text(".temp 25\n.param vdd=1.2\n")
    stand_in(folder, "abwide_dmux8_x1", body or [f"by Y VSS v = v(D0) * {STRETCH} * ({gain})"])
    stand_in(folder, "abwide_inv_x1", ["rload Y VSS 1meg"])
    shutil.copy(DECK, folder)
    return keeper.run_ngspice(folder, DECK.name, keeper.KEEPER_KEYS)[0]


def bump(center):
    return f"max(0, 1 - abs(v(D0) - {center})/0.1)"


def ramp(start):
    return f"min(max((time - {start})/20e-12, 0), 1)"


@pytest.mark.parametrize("small, large", [(0.3, 0.9), (0.9, 0.3)])
def test_scan_keeps_closest_ratio(tmp_path, small, large):
    results = deck_run(tmp_path, f"0.4 + 0.3*{bump(small)} + 0.5*{bump(large)}")
    assert results["bracket"] == 0
    assert results["closest_vn"] == pytest.approx(large)
    assert results["closest"] == pytest.approx(0.9, abs=0.05)


@pytest.mark.parametrize("gain, una", [
    ("0.8 + 0.4*(v(D0) > 0.38)*(v(D0) < 0.62) + 0.4*(v(D0) > 1.0)", 0.38),
    ("0.8 + 0.4*(v(D0) > 0.83)", 0.83),
])
def test_una_takes_first_crossing(tmp_path, gain, una):
    results = deck_run(tmp_path, gain)
    assert results["bracket"] == 1
    assert results["una_step"] == 8
    assert results["una"] == pytest.approx(una, abs=1e-3)


@pytest.mark.parametrize("gain, wins", [(0.98, False), (1.02, True)])
def test_averages_not_areas(tmp_path, gain, wins):
    # The Y area is STRETCH times the pulse area here, yet Y only wins once its
    # average over the longer window is above the pulse average.
    results = deck_run(tmp_path, gain)
    assert results["bracket"] == (1 if wins else 0)
    if not wins:
        assert results["closest"] == pytest.approx(gain, abs=0.01)


def test_late_rise_fails(tmp_path):
    # Y rises 100 ps before the pulse ends and stays high until CK falls. Its
    # average in the pulse window alone stays below the pulse average.
    body = [*PEAK, f"by Y VSS v = 1.2*(v(M) > 0.47)*{ramp(1.5e-9)}"]
    results = deck_run(tmp_path, body=body)
    assert results["bracket"] == 1
    assert results["una"] == pytest.approx(0.47, abs=1e-3)


def test_high_at_ck_fall_fails(tmp_path):
    # Y is 2 Vn only over the last 75 ps before CK falls, so its average never
    # wins and the level at the CK fall decides, at Vn = VDD/4.
    body = [*PEAK, f"by Y VSS v = 2*v(M)*{ramp(2.9e-9)}"]
    results = deck_run(tmp_path, body=body)
    assert results["bracket"] == 1
    assert results["una"] == pytest.approx(0.3, abs=1e-3)


# charge sharing deck on a stand-in cell

def share_deck_run(tmp_path, y):
    # X0 to X6 hold 0.30 to 0.36 V until D0 rises, and DYN droops by D0/20.
    folder = tmp_path / "share"
    folder.mkdir()
    (folder / "corner.inc").write_text(".temp 25\n.param vdd=1.2\n")
    middles = [f"bx{i} X{i} VSS v = {0.3 + 0.01 * i:.2f}*(1 - v(D0)/1.2)" for i in range(7)]
    stand_in(folder, "abwide_dmux8_x1", [f"by Y VSS v = {y}", "bdyn DYN VSS v = 1.2 - v(D0)/20", *middles])
    stand_in(folder, "abwide_inv_x1", ["rload Y VSS 1meg"])
    shutil.copy(SHARE_DECK, folder)
    return keeper.run_ngspice(folder, SHARE_DECK.name, keeper.SHARE_KEYS)[0]


@pytest.mark.parametrize("gain, passes", [(0.099, True), (0.101, False)])
def test_share_deck_judges_y(tmp_path, gain, passes):
    results = share_deck_run(tmp_path, f"{gain}*v(D0)")
    assert results["y_peak"] == pytest.approx(gain * 1.2, abs=1e-4)
    assert results["vdd"] - results["dyn_min"] == pytest.approx(0.06, abs=1e-4)
    assert keeper.lowest_middle(results) == ("X0", pytest.approx(0.3, abs=1e-4))
    assert (keeper.share_problems(results) == []) == passes


def test_share_deck_watches_last_cycle_only(tmp_path):
    results = share_deck_run(tmp_path, "v(S3)")
    assert results["y_peak"] == pytest.approx(0, abs=1e-4)
    assert keeper.share_problems(results) == []
