#!/usr/bin/env python3
"""Rise plus fall energy of each static arc at its largest load, against runs that last until Y has settled."""

import argparse
import itertools
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import recheck  # noqa: E402
from recheck import RecheckError, Run, read_table  # noqa: E402

# times in ns
FIRST_EDGE = 0.1
AFTER_RAMP = 4.0
BEFORE = 0.005
TAIL = 0.01

# Y must end each window this close to its rail, as a share of VDD
SETTLED = 1e-3
TOLERANCE = 0.05


# cell functions

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<constant>[01])|(?P<operator>[!&|()]))")
PYTHON = {"!": " not ", "&": " and ", "|": " or ", "(": "(", ")": ")"}


def compile_function(text, inputs, where):
    """A Liberty expression of !, &, | and parentheses as a function of a dict of 0 and 1."""
    parts = []
    position = 0
    text = text.strip()
    if not text:
        raise RecheckError(f"{where}: empty expression")
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise RecheckError(f"{where}: cannot read {text[position:]!r} in {text!r}")
        if match.group("name"):
            name = match.group("name")
            if name not in inputs:
                raise RecheckError(f"{where}: {name} in {text!r} is not an input")
            parts.append(f"state[{name!r}]")
        elif match.group("constant"):
            parts.append(match.group("constant"))
        else:
            parts.append(PYTHON[match.group("operator")])
        position = match.end()
    try:
        code = compile("".join(parts).strip(), where, "eval")
    except SyntaxError:
        raise RecheckError(f"{where}: {text!r} is not an expression") from None

    def function(state):
        return int(bool(eval(code, {"__builtins__": {}}, {"state": state})))
    return function


def every_state(others):
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def choose_states(accept, others):
    """Side states for an arc: the one with the fewest inputs high and the one with the most. Ties go
    to the state that sets the earlier pins low for the first, and high for the second."""
    found = [state for state in every_state(others) if accept(state)]
    if not found:
        return []
    sparsest = min(found, key=lambda state: sum(state.values()))
    densest = max(reversed(found), key=lambda state: sum(state.values()))
    return [sparsest] if densest == sparsest else [sparsest, densest]


# Liberty

@dataclass
class Arc:
    cell: str
    pin: str
    output: str
    kind: str
    slews: list
    load: float
    # Liberty's rise_power plus fall_power at each slew and the largest load, in fJ
    stated: list
    # side states: for a combinational arc each state toggles the output; for an enable arc, each
    # state with the level that it drives the output to
    states: list
    # the output's function, of a dict of input levels
    function: object = None
    enabling: int = 1


def check_units(library):
    capacitance = library.attributes.get("capacitive_load_unit")
    if capacitance != [["1", "pf"]]:
        raise RecheckError(f"capacitive_load_unit is {capacitance}, expected (1, pf)")
    voltage = library.attributes.get("voltage_unit")
    if voltage != ["1V"]:
        raise RecheckError(f"voltage_unit is {voltage}, expected 1V")


def read_arcs(library, name):
    """Every combinational and enable arc of a cell, with its power tables' figures at the largest load."""
    cell = library.child("cell", name)
    inputs = [pin.args[0] for pin in cell.children("pin") if pin.attributes.get("direction") == ["input"]]
    outputs = [pin for pin in cell.children("pin") if pin.attributes.get("direction") == ["output"]]
    if not inputs or not outputs:
        raise RecheckError(f"{name}: no input or no output pin")
    arcs = []
    for pin in outputs:
        output = pin.args[0]
        where = f"{name} pin {output}"
        function = compile_function(pin.attribute("function"), inputs, f"{where} function")
        disabled_text = pin.attributes.get("three_state")
        disabled = compile_function(disabled_text[0], inputs, f"{where} three_state") if disabled_text else None
        for group in pin.children("timing"):
            related = group.attributes.get("related_pin")
            kind = group.attributes.get("timing_type", ["combinational"])
            if not related or len(related) != 1 or related[0] not in inputs:
                raise RecheckError(f"{where}: timing group with related_pin {related}")
            if kind == ["three_state_disable"]:
                continue
            if kind not in (["combinational"], ["three_state_enable"]):
                raise RecheckError(f"{where}: timing_type {kind} is not a static arc")
            arcs.append(make_arc(name, pin, related[0], kind[0], inputs, function, disabled))
    if not arcs:
        raise RecheckError(f"{name}: no combinational or enable arc")
    return arcs


def make_arc(name, pin, related, kind, inputs, function, disabled):
    output = pin.args[0]
    where = f"{name} pin {output} related to {related}"
    powers = [group for group in pin.children("internal_power") if group.attributes.get("related_pin") == [related]]
    if len(powers) != 1:
        raise RecheckError(f"{where}: {len(powers)} internal_power groups, expected 1")
    rise = read_table(powers[0], "rise_power")
    fall = read_table(powers[0], "fall_power")
    if rise.index_1 != fall.index_1 or rise.index_2 != fall.index_2:
        raise RecheckError(f"{where}: rise_power and fall_power have different indices")
    rows = [0, len(rise.index_1) - 1]
    slews = [rise.index_1[row] for row in rows]
    load = rise.index_2[-1]
    stated = [1000 * (rise.values[row][-1] + fall.values[row][-1]) for row in rows]
    others = [other for other in inputs if other != related]

    def at(state, level):
        return {**state, related: level}

    def enabled(state):
        return disabled is None or not disabled(state)

    if kind == "combinational":
        def toggles(state):
            return (enabled(at(state, 0)) and enabled(at(state, 1))
                    and function(at(state, 0)) != function(at(state, 1)))
        states = choose_states(toggles, others)
        if not states:
            raise RecheckError(f"{where}: no side state lets {related} move {output}")
        senses = {function(at(state, 1)) for state in states}
        if len(senses) != 1:
            raise RecheckError(f"{where}: {related} moves {output} both ways")
        return Arc(name, related, output, kind, slews, load, stated, states, function)

    if disabled is None:
        raise RecheckError(f"{where}: an enable arc on an output without three_state")
    levels = [level for level in (0, 1)
              if any(enabled(at(state, level)) and not enabled(at(state, 1 - level)) for state in every_state(others))]
    if len(levels) != 1:
        raise RecheckError(f"{where}: {related} does not enable {output} at one level")
    level = levels[0]

    def drives(value):
        def accept(state):
            return (enabled(at(state, level)) and not enabled(at(state, 1 - level))
                    and function(at(state, level)) == value)
        return accept
    high, low = choose_states(drives(1), others), choose_states(drives(0), others)
    if not high or not low:
        raise RecheckError(f"{where}: no side state in which {related} enables {output} at both levels")
    states = [(state, 1) for state in high] + [(state, 0) for state in low]
    return Arc(name, related, output, kind, slews, load, stated, states, function, enabling=level)


# runs

# the enable run releases its output over RELEASE_RAMP, this long before the enable edge, in ns
RELEASE = 0.1
RELEASE_RAMP = 0.01
# sources of the enable run's hold on the output, which every run of a deck must set
HOLD = "HOLD"
RAIL = "RAIL"
HOLD_SWITCH = ["s_hold y rail hold 0 grip", ".model grip sw vt=0.5 vh=0.1 ron=100 roff=1e12"]


def ramp_length(slew):
    return slew / recheck.RAMP_SHARE


def waveform(level, changes, length, vdd, stop):
    """A pin that starts at level and ramps to each (time, level) of changes that differs."""
    points = [(0.0, vdd * level)]
    for time, new in changes:
        if new == level:
            continue
        points += [(time, vdd * level), (time + length, vdd * new)]
        level = new
    points.append((stop, vdd * level))
    return points


@dataclass
class Window:
    label: str
    opens: float
    closes: float
    # the output's level when the window closes
    level: int
    measured: bool


def window_measures(windows):
    measures = []
    for window in windows:
        measures.append((f"end_{window.label}", f"meas tran end_{window.label} find v(y) at={window.closes:.6g}n"))
        if window.measured:
            measures += [
                (f"start_{window.label}", f"meas tran start_{window.label} find v(y) at={window.opens:.6g}n"),
                (f"charge_{window.label}",
                 f"meas tran charge_{window.label} integ i(vsupply) from={window.opens:.6g}n to={window.closes:.6g}n"),
            ]
    return measures


def combinational_run(name, arc, state, slew, vdd):
    """The related pin rises, falls and rises again, each edge followed by a window that ends once
    the output has settled; the second and third windows make one cycle."""
    length = ramp_length(slew)
    span = length + AFTER_RAMP
    times = [FIRST_EDGE + number * span for number in range(3)]
    stop = times[-1] - BEFORE + span + TAIL
    sources = {other: recheck.steady(vdd * level, stop) for other, level in state.items()}
    sources[arc.pin] = waveform(0, [(times[0], 1), (times[1], 0), (times[2], 1)], length, vdd, stop)
    sources[HOLD] = recheck.steady(0.0, stop)
    sources[RAIL] = recheck.steady(0.0, stop)
    windows = []
    for number, (time, level) in enumerate(zip(times, (1, 0, 1))):
        output = arc.function({**state, arc.pin: level})
        windows.append(Window(f"w{number}", time - BEFORE, time - BEFORE + span, output, number > 0))
    return Run(name, sources, stop, window_measures(windows)), windows


def enable_run(name, arc, state, level, slew, vdd):
    """From the operating point with the output off and held at the other rail, the hold lets go
    and the enable pin turns the output on; the window ends once the output has settled."""
    length = ramp_length(slew)
    span = length + AFTER_RAMP
    edge = FIRST_EDGE + RELEASE
    stop = edge - BEFORE + span + TAIL
    off, on = 1 - arc.enabling, arc.enabling
    sources = {other: recheck.steady(vdd * value, stop) for other, value in state.items()}
    sources[arc.pin] = waveform(off, [(edge, on)], length, vdd, stop)
    sources[HOLD] = waveform(1, [(FIRST_EDGE, 0)], RELEASE_RAMP, 1.0, stop)
    sources[RAIL] = recheck.steady(vdd * (1 - level), stop)
    window = Window("edge", edge - BEFORE, edge - BEFORE + span, level, True)
    return Run(name, sources, stop, window_measures([window])), [window]


def window_energy(result, window, vdd, load):
    """Supply energy of a window in fJ, less what charged the load where the output rose."""
    supplied = -result[f"charge_{window.label}"] * vdd
    if window.level:
        supplied -= load * 1e-12 * vdd * (result[f"end_{window.label}"] - result[f"start_{window.label}"])
    return supplied * 1e15


def unsettled(result, windows, vdd):
    """Windows whose output has not reached its rail by the end, with the level found there."""
    found = []
    for window in windows:
        end = result[f"end_{window.label}"]
        if abs(end - vdd * window.level) > SETTLED * vdd:
            found.append((window.label, end))
    return found


# judging

def envelope_error(stated, low, high):
    """How far the stated figure lies outside the simulated range, as a share of the nearer end."""
    if low > high:
        raise RecheckError(f"range {low:g} to {high:g} is empty")
    if low <= 0:
        raise RecheckError(f"simulated energy {low:g} fJ is not positive")
    if stated < low:
        return (low - stated) / low
    if stated > high:
        return (stated - high) / high
    return 0.0


def judge_arc(arc, energies):
    """energies holds, for each slew of the arc, the rise and the fall energies of its side states, in fJ."""
    failures, figures = [], {}
    for row, slew, stated, (rises, falls) in zip(("first", "last"), arc.slews, arc.stated, energies):
        if not rises or not falls:
            raise RecheckError(f"{arc.cell} {arc.pin} at {slew:g} ns: no simulated rise or fall")
        low, high = min(rises) + min(falls), max(rises) + max(falls)
        error = envelope_error(stated, low, high)
        key = f"{arc.cell}_{arc.pin}_{row}"
        figures[f"{key}_liberty_fj"] = stated
        figures[f"{key}_settled_low_fj"] = low
        figures[f"{key}_settled_high_fj"] = high
        figures[f"{key}_error_pct"] = 100 * error
        if error > TOLERANCE:
            settled = f"{low:.3f} fJ" if math.isclose(low, high) else f"{low:.3f} to {high:.3f} fJ"
            failures.append(f"{arc.cell} {arc.pin} to {arc.output} at {slew:g} ns and {arc.load:g} pF: Liberty's "
                            f"rise plus fall is {stated:.3f} fJ, a settled run gives {settled} "
                            f"({100 * error:.1f} % off)")
    return failures, figures


# entry

def recheck_cell(library, corner, name):
    ports = recheck.subckt_ports(corner.netlist, name)
    arcs = read_arcs(library, name)
    cell = library.child("cell", name)
    pins = [pin.args[0] for pin in cell.children("pin")]
    recheck.require_ports(ports, [*pins, "VDD", "VSS"], name)
    if len({(arc.output, arc.load) for arc in arcs}) != 1:
        raise RecheckError(f"{name}: arcs with more than one output or largest load")
    output, load = arcs[0].output, arcs[0].load
    if output != "Y":
        raise RecheckError(f"{name}: output {output}, expected Y")

    runs, plans = [], []
    for number, arc in enumerate(arcs):
        for row, slew in enumerate(arc.slews):
            for index, state in enumerate(arc.states):
                tag = f"a{number}s{row}x{index}"
                if arc.kind == "combinational":
                    run, windows = combinational_run(tag, arc, state, slew, corner.vdd)
                else:
                    run, windows = enable_run(tag, arc, *state, slew, corner.vdd)
                runs.append(run)
                plans.append((number, row, run, windows))
    folder = corner.folder / "energy" / name
    folder.mkdir(parents=True, exist_ok=True)
    results = recheck.run_parts(folder, name, corner, ports, runs, [f"cload y 0 {load:g}p", *HOLD_SWITCH])

    failures, figures = [], {}
    energies = {(number, row): ([], []) for number, arc in enumerate(arcs) for row in range(len(arc.slews))}
    for number, row, run, windows in plans:
        result = results[run.name]
        late = unsettled(result, windows, corner.vdd)
        if late:
            failures += [f"{name} {arcs[number].pin} run {run.name}: Y is at {level:.4f} V when window {label} "
                         f"closes, not within {100 * SETTLED:g} % of its rail" for label, level in late]
            continue
        rises, falls = energies[(number, row)]
        for window in windows:
            if window.measured:
                (rises if window.level else falls).append(window_energy(result, window, corner.vdd, load))
    for number, arc in enumerate(arcs):
        found = [energies[(number, row)] for row in range(len(arc.slews))]
        if any(not rises or not falls for rises, falls in found):
            continue
        arc_failures, arc_figures = judge_arc(arc, found)
        failures += arc_failures
        figures.update(arc_figures)
    return failures, figures, len(runs)


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--liberty", help="Liberty file, by default build/lib/abwide_CORNER.lib")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        corner = recheck.read_corner(environ)
        corner.folder.mkdir(parents=True, exist_ok=True)
        path = Path(args.liberty) if args.liberty else recheck.ROOT / "build" / "lib" / f"abwide_{corner.name}.lib"
        library = recheck.read_liberty(path)
        recheck.check_conditions(library, corner.vdd, corner.temp)
        check_units(library)
        failures, figures, counts = [], {}, {}
        for name in args.cells:
            cell_failures, cell_figures, counts[name] = recheck_cell(library, corner, name)
            failures += cell_failures
            figures.update(cell_figures)
    except RecheckError as error:
        print(f"energy: error: {error}", file=sys.stderr)
        return 2

    print(f"energy of {' '.join(args.cells)} at {corner.name} against {path}")
    print("runs: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    for failure in failures:
        print(f"FAIL {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    errors = [value for key, value in figures.items() if key.endswith("_error_pct")]
    if errors:
        print(f"worst_error_pct = {max(errors):.6g}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
