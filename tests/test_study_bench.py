import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
KIT = "ihp-sg13g2"
VDD = 1.2

spec = importlib.util.spec_from_file_location("study", ROOT / "benches" / "study" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

BUFFER = study.Rival("buffer", "study_buffer", CASES / "buffer.sp", False)
CAPACITOR = study.Rival("capacitor", "study_capacitor", CASES / "capacitor.sp", False)
PICK_BUFFER = study.Rival("pick_buffer", "study_pick_buffer", CASES / "pick_buffer.sp", False)
DMUX8 = study.Rival("dmux8", "study_dmux8", CASES / "dmux8.sp", True)
STUCK = study.Rival("stuck", "study_stuck", CASES / "stuck.sp", False)


# schematic netlists on the kit's models

def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        pytest.fail("PDK_ROOT is not set")
    return Path(root)


def schematic(cell, keeper_width=None):
    # The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits, so every M line becomes an X line.
    # A keeper width of 0 leaves MK out.
    lines = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Mm":
            if fields[0].upper() == "MK" and keeper_width is not None:
                if keeper_width == 0:
                    continue
                fields = [f"w={keeper_width}u" if field.startswith("w=") else field for field in fields]
            line = "X" + " ".join(fields)[1:]
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """(header, netlist, run folder) for the given cells at tt, 1.2 V, 110 C."""
    def setup(cells=("abwide_inv_x1",), keeper_width=None, name="run"):
        root = pdk_root()
        spiceinit = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        models = root / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        for needed in (spiceinit, models):
            if not needed.is_file():
                pytest.fail(f"missing {needed}")
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        # The kit's .spiceinit finds the PSP model through $PDK, which may name another kit here.
        monkeypatch.setenv("PDK", KIT)
        folder = tmp_path / name
        folder.mkdir()
        shutil.copy(spiceinit, folder / ".spiceinit")
        header = tmp_path / f"{name}_header.spice"
        header.write_text(f".lib {models} mos_tt\n.temp 110\n.param vdd={VDD}\n")
        netlist = tmp_path / f"{name}_cells.spice"
        netlist.write_text("".join(schematic(cell, keeper_width if cell == "abwide_dmux8_x1" else None)
                                   for cell in cells))
        return header, netlist, folder
    return setup


def run_deck(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"(?im)^\s*error\b|failed|timestep too small", output), output
    return output


# UNA

def transfer_levels(header, netlist, folder, rival):
    """Input levels at which the DC output of the rival first rises past its input and past VDD/2."""
    pins = " ".join("vdd" if pin == "S0" else "0" if pin.startswith("S") else "vin"
                    for pin in study.SELECTS + study.DATA)
    text = f"""* DC transfer of {rival.subckt}
.include {header}
.include {netlist}
.include {rival.path}
vdd vdd 0 {VDD}
vref vref 0 {VDD}
vin vin 0 0
vck ck 0 0
xrival y ck {pins} vdd vref 0 {rival.subckt}
cy y 0 {study.LOAD_C}
xload load y vdd 0 abwide_inv_x1
.control
dc vin 0 {VDD} 1m
let gap = v(y) - v(vin)
meas dc crossing when gap=0 rise=1
meas dc half when v(y)={VDD / 2} rise=1
echo "figure crossing = $&crossing"
echo "figure half = $&half"
.endc
.end
"""
    return study.read_values(run_deck(folder, "transfer", text), ["crossing", "half"])


def test_buffer_una_matches_its_dc_transfer(kit, monkeypatch):
    # A 20 ns top makes the edges and the buffer delay negligible in both averages. The CK fall
    # is placed 25 ps before the pulse falls, because a follower's averages are equal at VDD and
    # only the Y level at the CK fall then makes the top amplitude fail.
    monkeypatch.setattr(study, "NOISE_TOP", 20e-9)
    monkeypatch.setattr(study, "NOISE_CK", 20.15e-9)
    monkeypatch.setattr(study, "NOISE_STOP", 21.5e-9)
    header, netlist, folder = kit()
    levels = transfer_levels(header, netlist, folder, BUFFER)
    expected = min(levels.values())
    assert 0.2 * VDD < expected < 0.8 * VDD

    una, trail = study.una(BUFFER, header, netlist, VDD, folder, steps=7)
    assert una == pytest.approx(expected, rel=0.05)
    assert trail[0] == (VDD, True)


# energy

def test_capacitor_energy_is_half_cv2_per_access(kit):
    header, netlist, folder = kit()
    found = study.energy_figures(CAPACITOR, header, netlist, VDD, folder)
    assert found["energy"] == pytest.approx(0.5 * 1e-12 * VDD ** 2, rel=0.05, abs=0)
    assert found["drive"] > 0


# pin energy

PIN_C = 10e-15


def pin_load(tmp_path, pin, domino=False):
    """The ideal mux of capacitor.sp with PIN_C from one of its pins to VSS."""
    text = (CASES / "capacitor.sp").read_text()
    assert text.count(".ends") == 1
    path = tmp_path / "pin_load.sp"
    path.write_text(text.replace(".ends", f"cpin {pin} VSS {PIN_C:g}\n.ends"))
    return study.Rival("pin_load", "study_capacitor", path, domino)


def data_rises(accesses, bit):
    # the settling cycle holds every data bit low
    count, level = 0, 0
    for _, data in accesses:
        count += data[bit] and not level
        level = data[bit]
    return count


def select_rises(accesses, branch):
    # the settling cycle selects the branch eight away from the first access's
    count, selected = 0, (accesses[0][0] + 8) % 16
    for now, _ in accesses:
        count += now == branch and selected != branch
        selected = now
    return count


def with_d3(bits):
    return [(branch, [*data[:3], bit, *data[4:]]) for (branch, data), bit in zip(study.access_sequence(), bits)]


def test_rise_counts_of_the_pin_cases():
    # the counts that the measured cases below rest on, by hand
    assert data_rises(with_d3([0, 1, 1, 0, 0, 0] + [1] * 10), 3) == 2
    assert data_rises(with_d3([0] * 16), 3) == 0
    accesses = study.access_sequence()
    assert [select_rises(accesses, branch) for branch in range(16)] == \
        [sum(1 for index, (now, _) in enumerate(accesses) if now == branch and
             (index == 0 or accesses[index - 1][0] != branch)) for branch in range(16)]


@pytest.mark.parametrize("case", ["data twice", "data never", "select", "clock"])
def test_pin_energy_is_the_charge_of_each_rise(kit, tmp_path, case):
    # Two rises and one fall on D3 tell a count of falls, or of both edges, from a count of rises.
    header, netlist, folder = kit()
    accesses = study.access_sequence()
    if case == "data twice":
        accesses = with_d3([0, 1, 1, 0, 0, 0] + [1] * 10)
        rival, rises = pin_load(tmp_path, "D3"), data_rises(accesses, 3)
    elif case == "data never":
        accesses = with_d3([0] * 16)
        rival, rises = pin_load(tmp_path, "D3"), 0
    elif case == "select":
        branch = max(range(16), key=lambda number: select_rises(accesses, number))
        rival, rises = pin_load(tmp_path, f"S{branch}"), select_rises(accesses, branch)
        assert rises >= 2
    else:
        rival, rises = pin_load(tmp_path, "CK", domino=True), 16
    found = study.energy_figures(rival, header, netlist, VDD, folder, accesses)
    unit = PIN_C * VDD ** 2 / 16
    # abs=0, because approx's default absolute tolerance of 1e-12 would pass any charge in coulombs
    if rises:
        assert found["pins"] == pytest.approx(rises * unit, rel=0.02, abs=0)
    else:
        assert abs(found["pins"]) < 0.01 * unit
    assert found["drive"] > found["pins"]


def test_static_rival_energy_well_above_its_leakage(kit):
    header, netlist, folder = kit()
    found = study.energy_figures(PICK_BUFFER, header, netlist, VDD, folder)
    assert found["leakage"] > 0
    assert study.energy_over_leak(found["energy"], found["leakage"]) > 10


# keeper

def test_dmux8_una_follows_its_keeper(kit):
    steps = 6
    values = {}
    for width in (0, 0.3, 0.6):
        header, netlist, folder = kit(("abwide_inv_x1", "abwide_dmux8_x1"), width, f"keeper_{width:g}")
        values[width], _ = study.una(DMUX8, header, netlist, VDD, folder, steps=steps)
    resolution = VDD / 2 ** steps
    assert values[0.3] - values[0] > resolution, values
    assert abs(values[0.6] - values[0.3]) > resolution, values


# worst over branches

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": 2.0}, (2.0, "b")),
    ({"b": 2.0, "a": 1.0}, (2.0, "b")),
    ({"a": 3e-10, "b": -1.0, "c": 2.9e-10}, (3e-10, "a")),
    ({"c": 2.9e-10, "b": -1.0, "a": 3e-10}, (3e-10, "a")),
    ({"x": -2.0, "y": -3.0}, (-2.0, "x")),
])
def test_worst_picks_the_largest_in_either_order(values, expected):
    assert study.worst(values) == expected


def test_worst_tie_gives_the_same_key_in_either_order():
    assert study.worst({"a": 1.0, "b": 1.0}) == study.worst({"b": 1.0, "a": 1.0})
    assert study.worst({"a": 1.0, "b": 1.0})[0] == 1.0


def test_worst_of_nothing_fails():
    with pytest.raises(study.BenchError, match="no value"):
        study.worst({})


# noise judgement

def span():
    start, _, ck_fall = study.noise_window()
    return ck_fall - start


@pytest.mark.parametrize("mean_y, mean_noise, y_end, fails", [
    (0.2, 0.3, 0.61, True),
    (0.2, 0.3, VDD / 2 + 1e-3, True),
    (0.2, 0.3, VDD / 2, False),
    (0.2, 0.3, VDD / 2 - 1e-3, False),
    (0.301, 0.3, 0.0, True),
    (0.299, 0.3, 0.0, False),
    (0.3, 0.3, 0.0, False),
])
def test_noise_judgement(mean_y, mean_noise, y_end, fails):
    assert study.noise_fails(mean_y * span(), mean_noise * span(), y_end, VDD) is fails


def test_noise_averages_span_the_pulse_start_to_the_ck_fall():
    start, end, ck_fall = study.noise_window()
    assert start == pytest.approx(study.CYCLE / 2 + study.NOISE_AFTER, abs=0)
    assert end == pytest.approx(start + study.NOISE_TOP + 2 * study.EDGE, abs=0)
    assert ck_fall == pytest.approx(study.CYCLE / 2 + study.NOISE_CK - study.EDGE / 2, abs=0)
    # a delayed copy of the pulse has the pulse's own area, so it passes
    assert not study.noise_fails(1.0, 1.0, 0.0, VDD)


# schedules and waveforms

def test_access_sequence_moves_the_select_and_alternates_the_output():
    accesses = study.access_sequence()
    assert len(accesses) == study.ACCESSES == 16
    branches = [branch for branch, _ in accesses]
    assert all(first != second for first, second in zip(branches, branches[1:]))
    assert [data[branch] for branch, data in accesses] == [1, 0] * 8
    assert study.access_sequence() == accesses
    assert study.access_sequence(2) != accesses


def selected(pin_waves, time):
    """Select pins that are high just after time."""
    high = []
    for pin in study.SELECTS:
        start, edges = pin_waves[pin]
        level = start
        for edge_time, new in edges:
            if edge_time <= time:
                level = new
        if level:
            high.append(pin)
    return high


def test_energy_schedule_moves_the_select_in_every_cycle():
    accesses = study.access_sequence()
    pin_waves = study.waves(study.energy_schedule(accesses))
    previous = selected(pin_waves, 0)
    assert len(previous) == 1
    for index, (branch, _) in enumerate(accesses):
        now = selected(pin_waves, (index + 1) * study.CYCLE + study.SET_AFTER)
        assert now == [study.SELECTS[branch]]
        assert now != previous
        previous = now


def test_static_late_select_keeps_one_hot_and_moves_the_encoder():
    pin_waves = study.waves(study.late_schedule("select", False))
    for branch in range(study.BRANCHES):
        start = (branch + 1) * study.DELAY_CYCLE
        early = selected(pin_waves, start + study.SET_AFTER)
        late = selected(pin_waves, start + study.DELAY_PRECHARGE + study.LATE_AFTER)
        back = selected(pin_waves, start + study.DELAY_PRECHARGE + study.FALL_AFTER)
        other = study.SELECTS[(branch + 8) % 16]
        assert early == [other] and late == [study.SELECTS[branch]] and back == [other]


def test_pwl_refuses_overlapping_edges():
    edge = study.EDGE
    assert study.pwl(0, [(1e-9, 1), (1e-9 + edge + 1e-12, 0)], VDD)
    with pytest.raises(study.BenchError, match="before the last one"):
        study.pwl(0, [(1e-9, 1), (1e-9 + edge - 1e-12, 0)], VDD)
    with pytest.raises(study.BenchError, match="before the last one"):
        study.pwl(0, [(edge / 2 - 1e-12, 1)], VDD)


def test_pwl_skips_edges_to_the_present_level():
    assert study.pwl(1, [(1e-9, 1)], VDD) == "0 1.2"
    assert study.pwl(0, [(1e-9, 1)], VDD) == "0 0 9.75e-10 0 1.025e-09 1.2"


# failed runs and missing figures

def without(output, name):
    return re.sub(rf"(?m)^figure {name} = .*\n", "", output)


def replaced(output, name, value):
    return re.sub(rf"(?m)^figure {name} = .*$", f"figure {name} = {value}", output)


def una_output(area_y="1e-10", area_noise="2e-10", y_end="1.0"):
    return f"figure area_y = {area_y}\nfigure area_noise = {area_noise}\nfigure y_end = {y_end}\n"


def test_una_from_a_complete_output(fake_ngspice, tmp_path):
    folder = fake_ngspice(una_output())
    una, trail = study.una(BUFFER, tmp_path / "h", tmp_path / "n", VDD, folder, steps=2)
    assert una == pytest.approx(VDD / 8)
    assert trail == [(VDD, True), (VDD / 2, True), (VDD / 4, True)]


@pytest.mark.parametrize("output, code, message", [
    (una_output(), 1, "exited with 1"),
    (una_output().replace("figure y_end = 1.0\n", ""), 0, "no y_end"),
    ("Warning: Dynamic gmin stepping failed\n" + una_output(), 0, "failed"),
    ("Error: measure area_y failed\n" + una_output(), 0, "Error"),
    (una_output(area_y="1,0e-10"), 0, "not a number"),
    (una_output(area_noise="nan"), 0, "nan"),
    (una_output(y_end="inf"), 0, "inf"),
    (una_output() + "figure y_end = 0\n", 0, "twice"),
    ("", 0, "no area_y"),
])
def test_failed_una_run_fails(fake_ngspice, tmp_path, output, code, message):
    folder = fake_ngspice(output, code)
    with pytest.raises(study.BenchError, match=message):
        study.una(BUFFER, tmp_path / "h", tmp_path / "n", VDD, folder, steps=2)


def test_una_that_passes_at_vdd_fails(fake_ngspice, tmp_path):
    folder = fake_ngspice(una_output(area_y="1e-10", area_noise="2e-10", y_end="0"))
    with pytest.raises(study.BenchError, match="passes a noise pulse of VDD"):
        study.una(BUFFER, tmp_path / "h", tmp_path / "n", VDD, folder, steps=2)


def rise_charges():
    """A charge for every rise of the standard sequence, CK's included, all of them different."""
    windows = study.rise_windows(study.energy_waves(study.access_sequence(), True), study.CYCLE, 17 * study.CYCLE)
    return {name: (number + 1) * 1e-16 for number, name in enumerate(windows)}


RISES = rise_charges()


def energy_output(samples=None, charge_vdd="-2.4e-13"):
    samples = samples or {f"y_{index}": VDD * (1 - index % 2) for index in range(16)}
    lines = [f"figure charge_vdd = {charge_vdd}", "figure charge_vref = -1.6e-13", "figure charge_drive = -4e-14",
             "figure leak_vdd = -1e-8", "figure leak_vref = -1.6e-8"]
    lines += [f"figure {name} = {value:.9g}" for name, value in samples.items()]
    lines += [f"figure {name} = {value:.9g}" for name, value in RISES.items()]
    return "\n".join(lines) + "\n"


def test_energy_from_a_complete_output(fake_ngspice, tmp_path):
    folder = fake_ngspice(energy_output())
    found = study.energy_figures(CAPACITOR, tmp_path / "h", tmp_path / "n", VDD, folder)
    assert found["energy"] == pytest.approx(VDD * (2.4e-13 + 1e-14) / 16, abs=0)
    assert found["drive"] == pytest.approx(VDD * 4e-14 / 16, abs=0)
    assert found["leakage"] == pytest.approx(VDD * (1e-8 + 1e-9), abs=0)
    # a static rival has no CK rises
    static = sum(value for name, value in RISES.items() if not name.startswith("rise_ck_"))
    assert found["pins"] == pytest.approx(VDD * static / 16, abs=0)
    domino = study.Rival("capacitor", "study_capacitor", CASES / "capacitor.sp", True)
    found = study.energy_figures(domino, tmp_path / "h", tmp_path / "n", VDD, folder)
    assert found["pins"] == pytest.approx(VDD * sum(RISES.values()) / 16, abs=0)


def test_every_rise_is_measured_once():
    static = study.rise_windows(study.energy_waves(study.access_sequence(), False), study.CYCLE, 17 * study.CYCLE)
    assert not [name for name in static if name.startswith("rise_ck_")]
    assert [name for name in RISES if name.startswith("rise_ck_")] == [f"rise_ck_{index}" for index in range(1, 17)]
    accesses = study.access_sequence()
    for bit in range(16):
        assert len([name for name in RISES if name.startswith(f"rise_d{bit}_")]) == data_rises(accesses, bit)
        assert len([name for name in RISES if name.startswith(f"rise_s{bit}_")]) == select_rises(accesses, bit)


@pytest.mark.parametrize("output, message", [
    (without(energy_output(), "rise_ck_16"), "no rise_ck_16"),
    (without(energy_output(), next(iter(RISES))), f"no {next(iter(RISES))}"),
    (replaced(energy_output(), next(iter(RISES)), "1e-16C"), "not a number"),
    (replaced(energy_output(), "rise_ck_3", "nan"), "nan"),
    (energy_output() + "meas tran rise_ck_3 integ i(vsense_ck) from=5.975e-09 to=6.875e-09 failed!\n",
     "could not measure rise_ck_3"),
])
def test_energy_without_a_pin_charge_fails(fake_ngspice, tmp_path, output, message):
    folder = fake_ngspice(output)
    domino = study.Rival("capacitor", "study_capacitor", CASES / "capacitor.sp", True)
    with pytest.raises(study.BenchError, match=message):
        study.energy_figures(domino, tmp_path / "h", tmp_path / "n", VDD, folder)


# charge windows

def one_pin(*edges, start=0):
    return {"d0": (start, list(edges))}


FIRST, LAST = 2e-9, 10e-9


def test_charge_window_spans_the_rise():
    windows = study.rise_windows(one_pin((3e-9, 1), (5e-9, 0), (7e-9, 1)), FIRST, LAST)
    assert list(windows) == ["rise_d0_1", "rise_d0_2"]
    pin, begin, end = windows["rise_d0_2"]
    assert pin == "d0"
    assert begin == pytest.approx(7e-9 - study.EDGE / 2, abs=0)
    assert end == pytest.approx(7e-9 + study.PIN_WINDOW, abs=0)


def test_falls_repeats_and_the_settling_cycle_have_no_window():
    assert study.rise_windows(one_pin((1e-9, 1), (3e-9, 1), (5e-9, 0)), FIRST, LAST) == {}
    assert study.rise_windows(one_pin((3e-9, 0), start=1), FIRST, LAST) == {}
    assert study.rise_windows(one_pin((LAST, 1)), FIRST, LAST) == {}


@pytest.mark.parametrize("gap, passes", [(0.0, True), (-1e-12, False)])
def test_next_edge_of_the_pin_ends_the_window(gap, passes):
    fall = 3e-9 + study.PIN_WINDOW + study.EDGE / 2 + gap
    if passes:
        assert list(study.rise_windows(one_pin((3e-9, 1), (fall, 0)), FIRST, LAST)) == ["rise_d0_1"]
    else:
        with pytest.raises(study.BenchError, match="inside the charge window"):
            study.rise_windows(one_pin((3e-9, 1), (fall, 0)), FIRST, LAST)


@pytest.mark.parametrize("centre, passes", [
    (FIRST + study.EDGE / 2, True),
    (FIRST + study.EDGE / 2 - 1e-12, False),
    (LAST - study.PIN_WINDOW, True),
    (LAST - study.PIN_WINDOW + 1e-12, False),
])
def test_window_must_lie_in_the_counted_cycles(centre, passes):
    if passes:
        assert len(study.rise_windows(one_pin((centre, 1)), FIRST, LAST)) == 1
    else:
        with pytest.raises(study.BenchError, match="leaves"):
            study.rise_windows(one_pin((centre, 1)), FIRST, LAST)


@pytest.mark.parametrize("index, offset, passes", [
    (0, -0.099, True),
    (0, -0.101, False),
    (1, 0.099, True),
    (1, 0.101, False),
    (14, 0.0, True),
    (15, 0.101, False),
])
def test_energy_checks_every_y_sample(fake_ngspice, tmp_path, index, offset, passes):
    samples = {f"y_{number}": VDD * (1 - number % 2) for number in range(16)}
    samples[f"y_{index}"] += offset * VDD
    folder = fake_ngspice(energy_output(samples))
    if passes:
        study.energy_figures(CAPACITOR, tmp_path / "h", tmp_path / "n", VDD, folder)
    else:
        with pytest.raises(study.BenchError, match=f"wrong value in access {index}:"):
            study.energy_figures(CAPACITOR, tmp_path / "h", tmp_path / "n", VDD, folder)


def test_energy_without_a_sample_fails(fake_ngspice, tmp_path):
    samples = {f"y_{number}": VDD * (1 - number % 2) for number in range(15)}
    folder = fake_ngspice(energy_output(samples))
    with pytest.raises(study.BenchError, match="no y_15"):
        study.energy_figures(CAPACITOR, tmp_path / "h", tmp_path / "n", VDD, folder)


@pytest.mark.parametrize("leakage", [0.0, -1e-9])
def test_energy_over_leak_needs_leakage(leakage):
    with pytest.raises(study.BenchError, match="leaks"):
        study.energy_over_leak(1e-15, leakage)


@pytest.mark.parametrize("una, energy, delay", [(0.0, 1e-15, 1e-10), (0.5, 0.0, 1e-10), (0.5, 1e-15, -1e-12)])
def test_fom_needs_positive_figures(una, energy, delay):
    with pytest.raises(study.BenchError, match="positive"):
        study.fom(una, energy, delay)


def test_fom_units():
    # 0.5 V over 1 uW (2 fJ in 2 ns) and 0.5 ns squared
    assert study.fom(0.5, 2e-15, 0.5e-9) == pytest.approx(2.0)


# whole command

DELAY_FIGURES = ["tp_ck_ps", "tp_data_ps", "tp_select_ps", "tp_ps"]
FIGURES = [*DELAY_FIGURES, "una", "energy_fj", "power_uw", "drive_fj", "leak_nw", "energy_over_leak", "pins_fj",
           "total_fj", "fom", "fom_total"]


def complete_output():
    """One output for every deck of a domino rival, so that fake ngspice answers each of them."""
    delays = [f"figure {kind}_rise_{branch} = {(150 + branch + 10 * number) * 1e-12:.6g}"
              for number, kind in enumerate(["ck", "data", "select"]) for branch in range(16)]
    return una_output() + energy_output() + "\n".join(delays) + "\n"


def environment(tmp_path, folder):
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2"}


def printed(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_delay_that_ngspice_cannot_measure_fails(kit):
    header, netlist, folder = kit()
    with pytest.raises(study.NotMeasured, match="never crossed VDD/2 after the input in data_rise_0"):
        study.delay_figures(STUCK, header, netlist, VDD, folder, kinds=["data"])


def test_main_prints_every_figure(fake_ngspice, tmp_path, capsys):
    folder = fake_ngspice(complete_output())
    assert study.main(["conv16"], environment(tmp_path, folder)) == 0
    found = printed(capsys.readouterr().out)
    assert list(found) == FIGURES
    assert found["tp_ck_ps"] == pytest.approx(165.0)
    assert found["tp_select_ps"] == pytest.approx(185.0)
    assert found["tp_ps"] == pytest.approx(185.0)
    assert found["una"] == pytest.approx(VDD / 2 ** 9)
    pins = VDD * sum(RISES.values()) / 16
    assert found["pins_fj"] == pytest.approx(pins * 1e15, rel=1e-5)
    assert found["total_fj"] == pytest.approx(found["energy_fj"] + found["pins_fj"], rel=1e-5)
    total = VDD * (2.4e-13 + 1e-14) / 16 + pins
    assert found["fom_total"] == pytest.approx(study.fom(VDD / 2 ** 9, total, 185e-12), rel=1e-5)
    assert found["fom_total"] < found["fom"]


def test_main_prints_the_delays_alone(fake_ngspice, tmp_path, capsys):
    folder = fake_ngspice(complete_output())
    assert study.main(["conv16", "delays"], environment(tmp_path, folder)) == 0
    found = printed(capsys.readouterr().out)
    assert list(found) == DELAY_FIGURES
    assert found["tp_ps"] == pytest.approx(185.0)


def test_main_leaves_out_what_the_rival_cannot_do(monkeypatch, tmp_path, capsys):
    # ngspice answers the CK deck with 16 measures that found no crossing, and every other deck in full
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "full").write_text(complete_output())
    (tools / "stuck").write_text("".join(
        f"figure ck_rise_{branch} = -1\n meas tran ck_rise_{branch} trig v(ck) val=0.6 rise=1 td=1e-09 "
        f"targ v(y) val=0.6 rise=1 td=1e-09 failed!\n" for branch in range(16)))
    script = tools / "ngspice"
    script.write_text(f'#!/bin/sh\nif [ "$2" = delay_ck.sp ]; then cat {tools / "stuck"}; '
                      f'else cat {tools / "full"}; fi\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    folder = tmp_path / "run"
    folder.mkdir()
    assert study.main(["conv16"], environment(tmp_path, folder)) == 0
    output = capsys.readouterr().out
    found = printed(output)
    assert not [name for name in found if name.startswith("tp_")]
    assert "fom" not in found
    assert found["una"] == pytest.approx(VDD / 2 ** 9)
    assert "delays not measured" in output and "FOM not measured" in output


@pytest.mark.parametrize("argv", [["conv16", "energy"], ["conv16", "delays", "delays"], []])
def test_main_refuses_unknown_arguments(fake_ngspice, tmp_path, capsys, argv):
    folder = fake_ngspice(complete_output())
    assert study.main(argv, environment(tmp_path, folder)) == 2
    assert printed(capsys.readouterr().out) == {}


@pytest.mark.parametrize("output, code", [
    (complete_output(), 3),
    (without(complete_output(), "select_rise_7"), 0),
    (without(complete_output(), "charge_vdd"), 0),
    (without(complete_output(), "rise_ck_1"), 0),
    (replaced(complete_output(), "rise_ck_2", "-"), 0),
    (without(complete_output(), "y_end"), 0),
    (replaced(complete_output(), "leak_vref", "nan"), 0),
    (replaced(complete_output(), "data_rise_3", "1.63e-10ps"), 0),
    (complete_output() + "doAnalyses: TRAN:  Timestep too small; time = 1e-10\nrun simulation(s) aborted\n", 0),
])
def test_main_fails_without_a_figure(fake_ngspice, tmp_path, capsys, output, code):
    folder = fake_ngspice(output, code)
    assert study.main(["conv16"], environment(tmp_path, folder)) == 2
    text = capsys.readouterr()
    assert printed(text.out) == {}
    assert "study: error:" in text.err


def test_main_fails_when_y_moves_before_the_input(fake_ngspice, tmp_path, capsys):
    folder = fake_ngspice(replaced(complete_output(), "ck_rise_4", "-1e-12"))
    assert study.main(["conv16"], environment(tmp_path, folder)) == 2
    text = capsys.readouterr()
    assert printed(text.out) == {}
    assert "ck_rise_4" in text.err


@pytest.mark.parametrize("missing", study.ENVIRONMENT)
def test_main_fails_without_environment(tmp_path, capsys, missing):
    environ = environment(tmp_path, tmp_path)
    del environ[missing]
    assert study.main(["conv16"], environ) == 2
    text = capsys.readouterr()
    assert printed(text.out) == {}
    assert missing in text.err


@pytest.mark.parametrize("argv", [["nokit16"], [], ["conv16", "tree16"]])
def test_main_fails_on_an_unknown_rival(tmp_path, capsys, argv):
    assert study.main(argv, environment(tmp_path, tmp_path)) == 2
    text = capsys.readouterr()
    assert printed(text.out) == {}
    assert "usage" in text.err


def test_main_fails_on_a_garbled_vdd(tmp_path, capsys):
    environ = dict(environment(tmp_path, tmp_path), SIGNOFF_VDD="1,2")
    assert study.main(["conv16"], environ) == 2
    assert printed(capsys.readouterr().out) == {}
