#!/usr/bin/env python3
"""Study bench: UNA, delay, energy and FOM of one 16:1 one-hot rival on extracted netlists."""

import math
import os
import random
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
BRANCHES = 16
SELECTS = [f"S{index}" for index in range(BRANCHES)]
DATA = [f"D{index}" for index in range(BRANCHES)]

# timing of one access, in s; CK is low for the first half (precharge)
CYCLE = 2e-9
# The delay runs keep CK high for 2 ns, so that a cell too slow for the 1 ns window still gets a
# delay to report instead of none.
DELAY_CYCLE = 2.5e-9
DELAY_PRECHARGE = 0.5e-9
EDGE = 50e-12
# print steps; at 20 ps the 34 ns runs take a tenth of the time of 1 ps runs, and their delays move by under 1 %
NOISE_STEP = 5e-12
LONG_STEP = 20e-12
SET_AFTER = 100e-12
LATE_AFTER = 200e-12
FALL_AFTER = 700e-12
SAMPLE_AFTER = 900e-12
# Charge into a pin is integrated from the start of its rise to 875 ps after the edge centre, which
# is where CK starts to rise after a select or data edge. The split cell's data pins draw current
# for hundreds of ps while the branch nodes below them settle, so a 500 ps window reads its pins
# about 2 % low.
PIN_WINDOW = 875e-12

# noise pulse, counted from the CK rise
NOISE_AFTER = 100e-12
NOISE_TOP = 400e-12
NOISE_CK = 1e-9
NOISE_STOP = 2.1e-9

LOAD_C = "5f"
ACCESSES = 16
SEED = 1
BISECTION_STEPS = 8
# the share of abwide_lkref that one abwide_smux16_x1 carries in a row
SHARE = 1 / 16
# Y must be within this fraction of VDD of its expected level when sampled
LEVEL = 0.1

TIMEOUT = 600
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
BAD_LINE = re.compile(r"error|failed|aborted|too small|singular|cannot|not found|unknown", re.I)
# what ngspice prints when a measure finds no crossing; the deck presets such a measure to -1
MEASURE_FAILED = [re.compile(r"^\s*meas\s+tran\s+(\w+)\s.*\bfailed!\s*$", re.I),
                  re.compile(r"^Error: measure\s+(\w+)\s.*out of interval\s*$", re.I)]
FIGURE = re.compile(r"^figure\s+(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


class NotMeasured(BenchError):
    """The rival ran, but did not do what a figure needs (Y never crossed, no UNA below VDD, a wrong read)."""


@dataclass(frozen=True)
class Rival:
    name: str
    subckt: str
    path: Path
    domino: bool


RIVALS = {
    "conv16": Rival("conv16", "study_conv16", BENCH / "rivals" / "conv16.sp", True),
    "split16": Rival("split16", "study_split16", BENCH / "rivals" / "split16.sp", True),
    "tree16": Rival("tree16", "study_tree16", BENCH / "rivals" / "tree16.sp", False),
}


# waveforms

def pwl(start, edges, high):
    """PWL points of a logic wave that starts at start (0 or 1) and takes each (centre time, level) edge."""
    points = [(0.0, start * high)]
    level = start
    for centre, new in sorted(edges):
        if new == level:
            continue
        if centre - EDGE / 2 <= points[-1][0]:
            raise BenchError(f"an edge at {centre * 1e12:.0f} ps comes before the last one has ended")
        points += [(centre - EDGE / 2, level * high), (centre + EDGE / 2, new * high)]
        level = new
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def clock_edges(cycles, cycle=CYCLE, precharge=CYCLE / 2):
    """CK edges, low for the precharge time at the start of every cycle, centred there and on the end."""
    edges = []
    for index in range(cycles):
        start = index * cycle
        edges += [(start + precharge, 1), (start + cycle, 0)]
    return edges


def clock(cycles, high, cycle=CYCLE, precharge=CYCLE / 2):
    return pwl(0, clock_edges(cycles, cycle, precharge), high)


def waves(schedule):
    """{pin: (start level, [(time, level)])} from [(time, {pin: level})], pins absent from a step kept."""
    levels = {pin: 0 for pin in SELECTS + DATA}
    result = {pin: (0, []) for pin in levels}
    for time, changes in sorted(schedule, key=lambda item: item[0]):
        for pin, level in changes.items():
            if pin not in levels:
                raise BenchError(f"the schedule names {pin}, which the rivals do not have")
            if time == 0:
                result[pin] = (level, [])
            else:
                result[pin][1].append((time, level))
            levels[pin] = level
    return result


def one_hot(branch, data=None):
    state = {pin: 0 for pin in SELECTS}
    state[SELECTS[branch]] = 1
    if data is not None:
        state.update({pin: value for pin, value in zip(DATA, data)})
    return state


# schedules; cycle 0 only settles the drivers, cycles 1 to 16 are read

def ck_schedule():
    """Branch n selected with its data high during precharge of cycle n + 1."""
    schedule = [(0, one_hot(0, [0] * BRANCHES))]
    for branch in range(BRANCHES):
        data = [0] * BRANCHES
        data[branch] = 1
        schedule.append(((branch + 1) * DELAY_CYCLE + SET_AFTER, one_hot(branch, data)))
    return schedule


def late_schedule(late, domino):
    """Branch n with one input set during precharge and the other (late: "data" or "select") rising
    200 ps after CK rises. A static rival sees the late input fall again 700 ps after CK rises; its
    select comes from the branch eight away, so that the encoder moves in every case."""
    schedule = [(0, {pin: 0 for pin in SELECTS + DATA})]
    for branch in range(BRANCHES):
        start = (branch + 1) * DELAY_CYCLE
        rise = start + DELAY_PRECHARGE + LATE_AFTER
        fall = start + DELAY_PRECHARGE + FALL_AFTER
        early = {pin: 0 for pin in SELECTS + DATA}
        other = SELECTS[(branch + BRANCHES // 2) % BRANCHES]
        if late == "data":
            early[SELECTS[branch]] = 1
            schedule += [(start + SET_AFTER, early), (rise, {DATA[branch]: 1})]
            if not domino:
                schedule.append((fall, {DATA[branch]: 0}))
        elif domino:
            early[DATA[branch]] = 1
            schedule += [(start + SET_AFTER, early), (rise, {SELECTS[branch]: 1})]
        else:
            early[DATA[branch]] = 1
            early[other] = 1
            schedule += [(start + SET_AFTER, early), (rise, {SELECTS[branch]: 1, other: 0}),
                         (fall, {SELECTS[branch]: 0, other: 1})]
    return schedule


def access_sequence(seed=SEED):
    """[(branch, data bits)] of the 16 accesses: the branch moves every time, the read bit alternates 1, 0."""
    draw = random.Random(seed)
    accesses = []
    branch = None
    for index in range(ACCESSES):
        choices = [candidate for candidate in range(BRANCHES) if candidate != branch]
        branch = draw.choice(choices)
        data = [draw.randint(0, 1) for _ in range(BRANCHES)]
        data[branch] = 1 - index % 2
        accesses.append((branch, data))
    return accesses


def energy_schedule(accesses):
    # cycle 0 reads a 0 from the branch eight away, so that the first counted access moves too
    first_branch = accesses[0][0]
    schedule = [(0, one_hot((first_branch + BRANCHES // 2) % BRANCHES, [0] * BRANCHES))]
    for index, (branch, data) in enumerate(accesses):
        schedule.append(((index + 1) * CYCLE + SET_AFTER, one_hot(branch, data)))
    return schedule


# deck text

def pins_text():
    return " ".join(pin.lower() for pin in SELECTS + DATA)


def driven_sources(pin_waves, high, with_clock, sense=False):
    """Ideal sources at the driver inputs and two abwide_inv_x1 in front of every rival pin. With sense,
    a zero-volt source vsense_<pin> from each driver output to its pin reads the current into the pin."""
    sources, drivers = [], []
    named = {pin.lower(): wave for pin, wave in pin_waves.items()}
    if with_clock is not None:
        named["ck"] = with_clock
    for pin, wave in named.items():
        text = wave if isinstance(wave, str) else pwl(*wave, high)
        sources.append(f"v{pin} source_{pin} 0 pwl({text})")
        drivers.append(f"xdrive1_{pin} middle_{pin} source_{pin} drive 0 abwide_inv_x1")
        if sense:
            drivers.append(f"xdrive2_{pin} out_{pin} middle_{pin} drive 0 abwide_inv_x1")
            drivers.append(f"vsense_{pin} out_{pin} {pin} 0")
        else:
            drivers.append(f"xdrive2_{pin} {pin} middle_{pin} drive 0 abwide_inv_x1")
    return "\n".join(sources), "\n".join(drivers)


def rise_windows(pin_waves, first, last):
    """{rise_<pin>_<n>: (pin, start, end)} of the rising edges centred in [first, last). Each window runs
    from the start of the edge to PIN_WINDOW after its centre, and must lie in [first, last] and end
    before the pin's next edge starts."""
    windows = {}
    for pin, (start, edges) in pin_waves.items():
        level, changes, number = start, [], 0
        for centre, new in sorted(edges):
            if new != level:
                changes.append((centre, new))
                level = new
        for index, (centre, new) in enumerate(changes):
            if new != 1 or not first <= centre < last:
                continue
            begin, end = centre - EDGE / 2, centre + PIN_WINDOW
            if begin < first or end > last:
                raise BenchError(f"the charge window of {pin} at {centre * 1e12:.0f} ps leaves "
                                 f"{first * 1e12:.0f} to {last * 1e12:.0f} ps")
            if index + 1 < len(changes) and changes[index + 1][0] - EDGE / 2 < end:
                raise BenchError(f"{pin} falls at {changes[index + 1][0] * 1e12:.0f} ps, inside the charge "
                                 f"window of its rise at {centre * 1e12:.0f} ps")
            number += 1
            windows[f"rise_{pin}_{number}"] = (pin, begin, end)
    return windows


def energy_waves(accesses, domino):
    """{pin: (start level, edges)} of the energy run, CK included, with lower-case pin names."""
    named = {pin.lower(): wave for pin, wave in waves(energy_schedule(accesses)).items()}
    named["ck"] = (0, clock_edges(len(accesses) + 1) if domino else [])
    return named


def fill(template, values):
    text = (BENCH / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"{template} keeps {', '.join(sorted(set(left)))} unfilled")
    return text


def common(rival, header, netlist, vdd):
    return {"RIVAL": rival.subckt, "RIVAL_FILE": rival.path.resolve(), "HEADER": Path(header).resolve(),
            "CELLS": Path(netlist).resolve(), "VDD": f"{vdd:g}", "PINS": pins_text(), "LOAD_C": LOAD_C,
            "STEP": f"{LONG_STEP:g}"}


# ngspice

def run_ngspice(folder, name, text, may_fail=()):
    """stdout and the measures of may_fail that found no crossing; any other failed measure fails the run."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took longer than {TIMEOUT} s on {deck}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")
    failed, bad = set(), []
    for line in output.splitlines():
        names = [match.group(1) for pattern in MEASURE_FAILED if (match := pattern.match(line))]
        if names:
            failed.update(names)
        elif BAD_LINE.search(line):
            bad.append(line.strip())
    if bad:
        raise BenchError(f"ngspice reported {bad[0]!r}, see {log}")
    unexpected = failed - set(may_fail)
    if unexpected:
        raise BenchError(f"ngspice could not measure {', '.join(sorted(unexpected))}, see {log}")
    return done.stdout, failed


def read_values(text, names):
    """The named figures that ngspice echoed; a missing, repeated or unparsed one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} was printed twice")
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{match.group(1)} is {match.group(2)}")
        found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no {', '.join(missing)}")
    return found


# figures

def worst(values):
    """(largest value, its key) of a {key: value} map; an empty map fails."""
    if not values:
        raise BenchError("there is no value to take the worst of")
    key = max(values, key=lambda name: (values[name], name))
    return values[key], key


def noise_window():
    """(pulse start, pulse end, start of the CK fall) of the noise case, in s."""
    ck_rise = CYCLE / 2
    start = ck_rise + NOISE_AFTER
    return start, start + NOISE_TOP + 2 * EDGE, ck_rise + NOISE_CK - EDGE / 2


def noise_fails(area_y, area_noise, y_end, vdd):
    """A noise case fails when the Y average beats the pulse average, or when Y is still above VDD/2 as
    CK falls, whatever the averages say."""
    # Both averages span the pulse start to the CK fall. Over the pulse's own 500 ps, a static rival
    # whose Y is a delayed copy of the pulse would pass every amplitude up to VDD.
    start, _, ck_fall = noise_window()
    mean_y = area_y / (ck_fall - start)
    mean_noise = area_noise / (ck_fall - start)
    return mean_y > mean_noise or y_end > vdd / 2


def una_deck(rival, header, netlist, vdd, amplitude):
    start, end, ck_fall = noise_window()
    ck_rise = CYCLE / 2
    noise = (f"0 0 {start:.6g} 0 {start + EDGE:.6g} {amplitude:.6g} "
             f"{end - EDGE:.6g} {amplitude:.6g} {end:.6g} 0")
    ck = f"0 0 {ck_rise - EDGE / 2:.6g} 0 {ck_rise + EDGE / 2:.6g} {vdd:g} {ck_fall:.6g} {vdd:g} " \
         f"{ck_fall + EDGE:.6g} 0"
    # The selected branch's select is held high. A domino rival gets noise on every other input; the
    # static tree keeps its selects and gets it on every data input.
    nets = []
    for pin in SELECTS + DATA:
        if pin == SELECTS[0]:
            nets.append("vdd")
        elif pin in SELECTS and not rival.domino:
            nets.append("0")
        else:
            nets.append("noise")
    values = common(rival, header, netlist, vdd)
    values.update({"CK": ck, "NOISE": noise, "PINS": " ".join(nets), "STOP": f"{NOISE_STOP:g}",
                   "STEP": f"{NOISE_STEP:g}",
                   "NOISE_START": f"{start:.6g}", "NOISE_END": f"{end:.6g}", "CK_FALL": f"{ck_fall:.6g}"})
    return fill("una.sp", values)


def una(rival, header, netlist, vdd, folder, steps=BISECTION_STEPS):
    """Bisect the noise amplitude between 0 and VDD; returns (UNA in V, [(amplitude, failed)])."""
    def fails(amplitude, name):
        text, _ = run_ngspice(folder, name, una_deck(rival, header, netlist, vdd, amplitude))
        found = read_values(text, ["area_y", "area_noise", "y_end"])
        return noise_fails(found["area_y"], found["area_noise"], found["y_end"], vdd)

    trail = [(vdd, fails(vdd, "una_top"))]
    if not trail[0][1]:
        raise NotMeasured(f"{rival.name} passes a noise pulse of VDD, so it has no UNA below VDD")
    low, high = 0.0, vdd
    for step in range(steps):
        middle = (low + high) / 2
        failed = fails(middle, f"una_{step}")
        trail.append((middle, failed))
        if failed:
            high = middle
        else:
            low = middle
    return (low + high) / 2, trail


def delay_figures(rival, header, netlist, vdd, folder, kinds=None):
    """{"ck": s, "data": s, "select": s} of the worst branch, with the branch of each worst."""
    half = vdd / 2
    results = {}
    if kinds is None:
        kinds = ["ck", "data", "select"] if rival.domino else ["data", "select"]
    for kind in kinds:
        schedule = ck_schedule() if kind == "ck" else late_schedule(kind, rival.domino)
        pin_waves = waves(schedule)
        ck = clock(BRANCHES + 2, vdd, DELAY_CYCLE, DELAY_PRECHARGE) if rival.domino else pwl(0, [], vdd)
        sources, drivers = driven_sources(pin_waves, vdd, ck)
        measures, names = [], {}
        for branch in range(BRANCHES):
            ck_rise = (branch + 1) * DELAY_CYCLE + DELAY_PRECHARGE
            if kind == "ck":
                edges = [("rise", "ck", ck_rise - 100e-12)]
            else:
                pin = (DATA if kind == "data" else SELECTS)[branch].lower()
                edges = [("rise", pin, ck_rise + LATE_AFTER - 100e-12)]
                if not rival.domino:
                    edges.append(("fall", pin, ck_rise + FALL_AFTER - 100e-12))
            for edge, pin, after in edges:
                name = f"{kind}_{edge}_{branch}"
                measures.append(f"let {name} = -1")
                measures.append(f"meas tran {name} trig v({pin}) val={half:g} {edge}=1 td={after:.6g} "
                                f"targ v(y) val={half:g} {edge}=1 td={after:.6g}")
                measures.append(f'echo "figure {name} = $&{name}"')
                names[name] = (branch, edge)
        values = common(rival, header, netlist, vdd)
        values.update({"SOURCES": sources, "DRIVERS": drivers, "MEASURES": "\n".join(measures),
                       "STOP": f"{(BRANCHES + 2) * DELAY_CYCLE:.6g}"})
        text, failed = run_ngspice(folder, f"delay_{kind}", fill("delay.sp", values), may_fail=names)
        if failed:
            first = min(failed, key=lambda name: (names[name][0], names[name][1] != "rise"))
            raise NotMeasured(f"{rival.name}: Y never crossed VDD/2 after the input in {first} "
                              f"({len(failed)} of {len(names)} measures)")
        found = read_values(text, list(names))
        negative = [name for name, value in found.items() if value <= 0]
        if negative:
            raise BenchError(f"{rival.name}: Y moved before the input in {negative[0]}")
        value, name = worst(found)
        results[kind] = (value, names[name])
    return results


def energy_figures(rival, header, netlist, vdd, folder, accesses=None):
    """Energy per access from VDD (with the shared part's share), into the pins on their rises and
    from the drivers, and leakage."""
    accesses = accesses or access_sequence()
    named = energy_waves(accesses, rival.domino)
    sources, drivers = driven_sources(named, vdd, None, sense=True)
    first, last = CYCLE, (len(accesses) + 1) * CYCLE
    measures, expected = [], {}

    # charge into every pin over each of its rises
    charges = rise_windows(named, first, last)
    for name, (pin, begin, end) in charges.items():
        measures += [f"meas tran {name} integ i(vsense_{pin}) from={begin:.6g} to={end:.6g}",
                     f'echo "figure {name} = $&{name}"']

    # Y samples
    for index, (branch, data) in enumerate(accesses):
        name = f"y_{index}"
        at = (index + 1) * CYCLE + CYCLE / 2 + SAMPLE_AFTER
        measures += [f"meas tran {name} find v(y) at={at:.6g}", f'echo "figure {name} = $&{name}"']
        expected[name] = data[branch]

    values = common(rival, header, netlist, vdd)
    values.update({"SOURCES": sources, "DRIVERS": drivers, "MEASURES": "\n".join(measures),
                   "STOP": f"{last:.6g}", "FROM": f"{first:.6g}", "TO": f"{last:.6g}"})
    names = ["charge_vdd", "charge_vref", "charge_drive", "leak_vdd", "leak_vref", *expected, *charges]
    text, _ = run_ngspice(folder, "energy", fill("energy.sp", values))
    found = read_values(text, names)
    wrong = [name for name, level in expected.items() if abs(found[name] - level * vdd) > LEVEL * vdd]
    if wrong:
        raise NotMeasured(f"{rival.name} read the wrong value in access {wrong[0][2:]}: "
                         f"Y = {found[wrong[0]]:.3g} V, expected {expected[wrong[0]] * vdd:g} V")
    # A supply that delivers current reads a negative current in ngspice. A sense source reads the
    # current from its + node (the driver) to its - node (the pin), so charge into a pin is positive.
    count = len(accesses)
    energy = -vdd * (found["charge_vdd"] + SHARE * found["charge_vref"]) / count
    pins = vdd * sum(found[name] for name in charges) / count
    drive = -vdd * found["charge_drive"] / count
    leakage = -vdd * (found["leak_vdd"] + SHARE * found["leak_vref"])
    return {"energy": energy, "pins": pins, "drive": drive, "leakage": leakage}


def energy_over_leak(energy, leakage):
    """Energy per access over the leakage energy of one cycle."""
    if leakage <= 0:
        raise BenchError(f"the rival leaks {leakage:.3g} W, which no extracted cell can")
    return energy / (leakage * CYCLE)


def fom(una_value, energy, delay):
    """UNA / (P tp^2) in V / (uW ns^2), with P the energy per access over the 2 ns cycle."""
    if una_value <= 0 or energy <= 0 or delay <= 0:
        raise BenchError(f"FOM needs positive figures, got UNA {una_value}, energy {energy}, tp {delay}")
    power_uw = energy / CYCLE * 1e6
    return una_value / (power_uw * (delay * 1e9) ** 2)


def measure(rival, header, netlist, vdd, folder, delays_only=False):
    """Figures and notes. A part that the rival cannot do leaves its figures out, with a note, so that every
    row on them fails as not measured."""
    folder = Path(folder)
    figures, notes = {}, []
    tp = una_value = energy = None
    try:
        delays = delay_figures(rival, header, netlist, vdd, folder)
        tp = max(value for value, _ in delays.values())
        figures.update({f"tp_{kind}_ps": value * 1e12 for kind, (value, _) in delays.items()})
        figures["tp_ps"] = tp * 1e12
        notes += [f"worst {kind} to Y: branch {branch}, Y {edge}, {value * 1e12:.1f} ps"
                  for kind, (value, (branch, edge)) in delays.items()]
    except NotMeasured as error:
        notes.append(f"delays not measured: {error}")
    if delays_only:
        return figures, notes

    try:
        una_value, trail = una(rival, header, netlist, vdd, folder)
        figures["una"] = una_value
        notes.append("UNA trail: " + ", ".join(f"{amplitude:.4f} V {'fails' if failed else 'passes'}"
                                               for amplitude, failed in trail))
    except NotMeasured as error:
        notes.append(f"UNA not measured: {error}")

    try:
        energy = energy_figures(rival, header, netlist, vdd, folder)
        figures.update({
            "energy_fj": energy["energy"] * 1e15,
            "power_uw": energy["energy"] / CYCLE * 1e6,
            "drive_fj": energy["drive"] * 1e15,
            "leak_nw": energy["leakage"] * 1e9,
            "energy_over_leak": energy_over_leak(energy["energy"], energy["leakage"]),
            "pins_fj": energy["pins"] * 1e15,
            "total_fj": (energy["energy"] + energy["pins"]) * 1e15,
        })
    except NotMeasured as error:
        notes.append(f"energy not measured: {error}")

    if None in (tp, una_value, energy):
        notes.append("FOM not measured, because a figure that it needs is missing")
    else:
        figures["fom"] = fom(una_value, energy["energy"], tp)
        figures["fom_total"] = fom(una_value, energy["energy"] + energy["pins"], tp)
    return figures, notes


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    environ = os.environ if environ is None else environ
    try:
        if not 1 <= len(argv) <= 2 or argv[0] not in RIVALS or argv[1:] not in ([], ["delays"]):
            raise BenchError(f"usage: study.py {'|'.join(RIVALS)} [delays]")
        missing = [name for name in ENVIRONMENT if not environ.get(name)]
        if missing:
            raise BenchError(f"the environment lacks {', '.join(missing)}")
        vdd = float(environ["SIGNOFF_VDD"])
        figures, notes = measure(RIVALS[argv[0]], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], vdd,
                                 environ["SIGNOFF_DIR"], delays_only=argv[1:] == ["delays"])
    except (BenchError, OSError, ValueError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 2
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
