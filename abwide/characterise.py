"""Liberty for the abwide cells from our own ngspice runs on the netlists that signoff extract writes."""

import argparse
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import liberty, ngspice, timing
from .logic import Expression
from .ngspice import Corner, SimulationError
from .stimulus import (
    EVALUATE, SETTLED, START, WINDOW, Block, constant, edge_points, level, longer, ramp, settle,
)

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "abwide.toml"
EXTRACTED = ROOT / "build" / "extracted"
LEF = ROOT / "build" / "lef"
RUNS = ROOT / "build" / "characterise"
OUT = ROOT / "build" / "lib"
WORKERS = 2

# side states carried from the screening point into the full table
KEPT_STATES = 1

# domino constraints: clock edges, the output load and the search
CLOCK_RISE = 0.4e-9
SETTLE_AFTER = 0.15e-9
CONSTRAINT_LOAD = timing.LOADS_DOMINO[1]
SEARCH_STEPS = 8
GUARD = 2e-12
HIGH = 0.9
LOW = 0.1

# longer runs of an arc's unsettled points before it fails
SETTLE_ROUNDS = 3

# disable delay ends when the current into the held output falls to this share
RELEASED = 0.1

# leakage states: the transient that brings each state in, the stretch of it that is kept, its
# largest step and the file of its last levels; a net may move by LEVEL_MARGIN of VDD before
# and after the operating point
REACH = 3e-9
REACH_KEPT = 0.1e-9
REACH_STEP = 20e-12
REACHED = "reached.raw"
LEVEL_MARGIN = 0.1


class CharacteriseError(Exception):
    pass


# configuration

def read_config(path=CONFIG):
    """Corners, cells and their precharge and legal settings, from the sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    data = tomllib.loads(path.read_text())
    include = data.get("include")
    if include:
        included = ROOT / include
        if not included.is_file():
            raise CharacteriseError(f"missing {included}")
        extra = tomllib.loads(included.read_text())
        for key, value in extra.items():
            data.setdefault(key, value)
    corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
               for entry in data.get("corner", [])]
    if not corners:
        raise CharacteriseError(f"{path}: no [[corner]]")
    settings = {entry["name"]: entry for entry in data.get("cell", [])}
    cells = {}
    for name in data.get("library", {}).get("cells", []):
        if "bench" in settings.get(name, {}):
            cells[name] = None
            continue
        if name not in timing.CELLS:
            continue
        entry = settings.get(name, {})
        cells[name] = timing.Library(timing.CELLS[name], clock_of(entry.get("precharge", "")),
                                     entry.get("legal", ""))
    return corners, cells


def bias_cell(name, corner, netlist=None, runs=RUNS):
    """Area, supply power and pin capacitance of a cell that has no logic: the keeper bias
    abwide_lkref, or the bus keeper abwide_buskeep, whose pin is the bus itself."""
    netlist = Path(netlist or EXTRACTED / f"{name}.spice")
    ports = ngspice.subckt_ports(netlist, name)
    signals = [port for port in ports if port not in ("VDD", "VSS")]
    directions = lef_directions(name)
    held = [pin for pin in signals if directions.get(pin) == "INOUT"]
    if len(held) > 1:
        raise CharacteriseError(f"{name}: more than one inout pin ({' '.join(held)})")
    # a keeper's leakage is taken in each level that it holds, with a source on its pin at that level
    states = [("", None)] if not held else [(held[0], True), (f"!{held[0]}", False)]
    nodes = " ".join(ngspice.node(port) for port in ports)
    lines = []
    for number, (_, high) in enumerate(states):
        lines += [f".subckt state{number}", f"vvdd vdd 0 {corner.vdd:g}", "vvss vss 0 0"]
        if held:
            lines.append(f"v_pin {ngspice.node(held[0])} 0 {level(high, corner.vdd):g}")
        lines += [f"xdut {nodes} {name}", ".ends", f"x{number} state{number}"]
    control = []
    for number in range(len(states)):
        terms = f"v(x{number}.vdd) * -i(v.x{number}.vvdd)"
        if held:
            terms += f" + v(x{number}.{ngspice.node(held[0])}) * -i(v.x{number}.v_pin)"
        control += [f"let p{number} = {terms}", f'echo "RESULT p{number} $&p{number}"']
    deck = "\n".join([
        f"* {name} leakage, {corner.name}",
        *ngspice.models(corner),
        f".temp {corner.temp:g}",
        f".include {netlist.resolve()}",
        *lines,
        ".control", "set num_threads=1", "op", *control,
        "quit", ".endc", ".end",
    ]) + "\n"
    results = ngspice.run(Path(runs) / corner.name / name / "leakage", deck)
    powers = ngspice.expect(results, [f"p{number}" for number in range(len(states))], name)
    leakage = [(when, power * 1e12) for (when, _), power in zip(states, powers)]
    outputs = {}
    for pin in signals:
        direction = directions.get(pin)
        if direction not in ("OUTPUT", "INOUT"):
            raise CharacteriseError(f"{name} pin {pin}: LEF direction {direction}, expected OUTPUT or INOUT")
        capacitance = bus_capacitance(name, pin, corner, netlist, ports, runs) if direction == "INOUT" else None
        outputs[pin] = {"function": "", "three_state": "", "max_capacitance": None, "capacitance": capacitance,
                        "direction": direction.lower()}
        if direction == "INOUT":
            # a keeper's pin is the bus that it holds
            outputs[pin]["driver_type"] = "bus_hold"
    return {
        "name": name,
        "area": area(name),
        "inputs": (),
        "outputs": outputs,
        "capacitance": {},
        "max_transition": max(timing.SLEWS[-1], timing.SLEWS_DOMINO[-1]),
        "timing": [],
        "constraints": [],
        "leakage": leakage,
    }


def bus_capacitance(name, pin, corner, netlist, ports, runs=RUNS):
    """Charge over swing of a source that ramps a keeper's pin from one rail to the other, both ways.

    The keeper fights the ramp until it flips, so its crowbar charge is part of the figure, as it
    is for a driver that overdrives it.
    """
    slew = timing.SLEWS[0] * 1e-9
    blocks = []
    for rising in (True, False):
        block = Block(f"{pin.lower()}{'r' if rising else 'f'}", corner.vdd)
        block.waveform(pin, edge_points(START, slew, rising, corner.vdd))
        stop = START + ramp(slew) + 0.4e-9
        block.transient(stop, slew)
        block.charge("charge", f"v_{pin.lower()}", START - 5e-12, stop)
        blocks.append(block)
    lines = ngspice.header(f"{name} {pin} capacitance, {corner.name}", corner, netlist, name, ports, (), (),
                           driven=(pin,))
    lines += [".control", "set num_threads=1", *(block.text() for block in blocks), "quit", ".endc", ".end"]
    results = ngspice.run(Path(runs) / corner.name / name / "capacitance", "\n".join(lines) + "\n")
    charges = ngspice.expect(results, [f"{pin.lower()}r_charge", f"{pin.lower()}f_charge"], name)
    rise, fall = (abs(charge) / corner.vdd * 1e12 for charge in charges)
    return {"rise": rise, "fall": fall}


def lef_directions(cell):
    path = LEF / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    found = {}
    for block in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", path.read_text(), re.M | re.S):
        match = re.search(r"DIRECTION\s+(\w+)\s*;", block.group(2))
        if not match:
            raise CharacteriseError(f"{path}: pin {block.group(1)} has no DIRECTION")
        found[block.group(1)] = match.group(1)
    return found


def clock_of(precharge):
    if not precharge:
        return ""
    match = re.fullmatch(r"\s*!\s*(\w+)\s*", precharge)
    if not match:
        raise CharacteriseError(f"precharge {precharge!r} is not of the form !CLOCK")
    return match.group(1)


def area(cell):
    path = LEF / f"{cell}.lef"
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    match = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise CharacteriseError(f"{path}: no SIZE")
    return float(match.group(1)) * float(match.group(2))


# one cell at one corner

class CellCorner:
    def __init__(self, library, corner, netlist=None, runs=RUNS):
        self.library = library
        self.cell = library.cell
        self.corner = corner
        self.vdd = corner.vdd
        self.netlist = Path(netlist or EXTRACTED / f"{self.cell.name}.spice")
        self.ports = ngspice.subckt_ports(self.netlist, self.cell.name)
        missing = set(self.cell.inputs) | set(self.cell.outputs)
        missing -= set(self.ports)
        if missing:
            raise CharacteriseError(f"{self.netlist}: no port {' '.join(sorted(missing))}")
        self.folder = Path(runs) / corner.name / self.cell.name
        self.includes, self.instances = [], []
        for pin, fixture in self.cell.bias.items():
            if pin not in self.ports:
                raise CharacteriseError(f"{self.netlist}: no port {pin}")
            include, instance = ngspice.bias_lines(pin, fixture, self.netlist.parent / f"{fixture}.spice")
            self.includes.append(include)
            self.instances.append(instance)
        self.levels = {}

    def bias_levels(self):
        """The DC level that each bias cell sets on its pin, from one operating point of the cell alone."""
        if self.levels or not self.cell.bias:
            return self.levels
        nodes = [ngspice.node(pin) for pin in self.cell.bias]
        deck = "\n".join([
            f"* {self.cell.name} bias levels, {self.corner.name}",
            *ngspice.models(self.corner),
            f".temp {self.corner.temp:g}",
            *self.includes,
            f"vvdd vdd 0 {self.vdd:g}",
            "vvss vss 0 0",
            *self.instances,
            ".control", "set num_threads=1", "op",
            *[f'echo "RESULT {node} $&v({node})"' for node in nodes],
            "quit", ".endc", ".end",
        ]) + "\n"
        results = ngspice.run(self.folder / "bias_levels", deck)
        values = ngspice.expect(results, nodes, "bias_levels")
        self.levels = dict(zip(self.cell.bias, values))
        return self.levels

    def _precharged(self, pin):
        return bool(self.library.clock) and pin != self.library.clock

    def slews_for(self, pin):
        return timing.SLEWS_DOMINO if self._precharged(pin) else timing.SLEWS

    def loads_for(self, pin):
        return timing.LOADS_DOMINO if self._precharged(pin) else self.cell.loads

    def deck(self, name, control, driven=(), extra=()):
        title = f"{self.cell.name} {name}, {self.corner.name}"
        # A transient drives each bias pin from a source at its bias cell's DC level, which
        # saves the bias cell's devices in every step; its kick on the pin is a few mV.
        fixture = [f"v_{ngspice.node(pin)} {ngspice.node(pin)} 0 {level:.6g}"
                   for pin, level in self.bias_levels().items() if pin not in driven]
        lines = ngspice.header(title, self.corner, self.netlist, self.cell.name, self.ports,
                               self.cell.inputs, self.cell.outputs, driven, fixture)
        lines += list(extra)
        lines += [".control", "set num_threads=1", *control, "quit", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def run(self, name, blocks, driven=(), extra=()):
        control = [block.text() for block in blocks]
        return ngspice.run(self.folder / name, self.deck(name, control, driven, extra))

    # stimulus

    def _inputs(self, block, state, related=None, points=None):
        """Drive every input: the side state as constants, the related pin with its edge."""
        for pin in self.cell.inputs:
            if pin == related:
                block.waveform(pin, points)
            else:
                block.waveform(pin, constant(state[pin], self.vdd))

    def _evaluates_first(self, state, related):
        """A precharge cell whose clock is high in the state evaluates before the related edge."""
        clock = self.library.clock
        return bool(clock) and related != clock and bool(state.get(clock))

    def _start(self, state, related):
        return EVALUATE if self._evaluates_first(state, related) else START

    def arc_block(self, tag, arc, edge, state, slew, load, settling=None):
        """One transient of an arc at a slew in ns and a load in pF; settling in s overrides the
        time that the cell's settle rule gives after the input ramp."""
        slew *= 1e-9
        block = Block(tag, self.vdd)
        rising_input = input_rises(arc, edge)
        evaluates = self._evaluates_first(state, arc.related)
        start = self._start(state, arc.related)
        points = edge_points(start, slew, rising_input, self.vdd)
        if settling is None:
            largest = max(self.loads_for(arc.related))
            settling = settle(load, largest, self.cell.settle)
        # A falling clock starts from the cell's DC state with the clock high, as after a clock
        # stopped high: the longer the clock has been high, the higher a selected branch has lifted
        # the nodes that precharge must pull down again, so this is the slowest history. Should that
        # DC state leave Y low, the output has no fall to measure and the run fails.
        self._inputs(block, state, arc.related, points)
        if evaluates:
            block.waveform(self.library.clock, edge_points(START, timing.SLEWS_DOMINO[0] * 1e-9, True, self.vdd))
        block.load(arc.output, load)
        stop = start + ramp(slew) + settling
        if arc.kind == "three_state_enable":
            # the output starts at the rail opposite the one it is driven to
            block.waveform("pull", [(0.0, 1e-2), (start - 20e-12, 1e-2), (start - 10e-12, 0.0)])
            block.waveform("level", constant(edge == "fall", self.vdd))
        block.transient(stop, slew)
        related_edge = "rise" if rising_input else "fall"
        block.delay("delay", arc.related, related_edge, arc.output, edge, start)
        block.transition("transition", arc.output, edge, start)
        block.charge("charge", "vvdd", start - 5e-12, stop)
        # find fails at the very last time point
        block.level("end", arc.output, stop - 1e-12)
        block.settling = settling
        return block

    def disable_block(self, tag, arc, state, slew):
        slew *= 1e-9
        block = Block(tag, self.vdd)
        rising_input = input_rises(arc, "rise")
        start = START + 50e-12
        self._inputs(block, state, arc.related, edge_points(start, slew, rising_input, self.vdd))
        block.waveform(arc.output, constant(True, self.vdd / 2))
        stop = start + ramp(slew) + 0.4e-9
        block.transient(stop, slew)
        source = f"v_{ngspice.node(arc.output)}"
        held = block.measure("held", f"avg i({source}) from={start - 40e-12:.6g} to={start - 5e-12:.6g}")
        block.raw(f"let {tag}_target = {RELEASED} * {held}")
        block.measure("released", f"when i({source})=$&{tag}_target td={start:.6g} cross=1")
        edge_name = "rise" if rising_input else "fall"
        block.measure("edge", f"when v({ngspice.node(arc.related)})={self.vdd / 2:.6g} td={start:.6g} {edge_name}=1")
        return block

    # jobs

    def screen(self, pin, arcs):
        """Delay of every candidate side state at the middle of the grid, for each arc of one pin."""
        slews, loads = self.slews_for(pin), self.loads_for(pin)
        slew, load = slews[len(slews) // 2], loads[len(loads) // 2]
        blocks, keys = [], []
        for index, arc in enumerate(arcs):
            # enable and disable arcs keep every state, which are few
            if arc.kind != "combinational":
                continue
            for edge in arc.edges:
                for number, state in enumerate(arc.states[edge]):
                    tag = f"a{index}{edge[0]}s{number}"
                    blocks.append(self.arc_block(tag, arc, edge, state, slew, load))
                    keys.append((index, edge, f"{tag}_delay"))
        results = self.run(f"screen_{pin}", blocks)
        delays = {}
        for index, edge, name in keys:
            delays.setdefault((index, edge), []).append(ngspice.expect(results, [name], pin)[0])
        return delays

    def table(self, arc, edge, states):
        slews, loads = self.slews_for(arc.related), self.loads_for(arc.related)
        blocks = []
        points = {}
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                for k, state in enumerate(states):
                    if arc.kind == "three_state_disable":
                        if j == 0:
                            blocks.append(self.disable_block(f"p{i}_0_{k}", arc, state, slew))
                    else:
                        tag = f"p{i}_{j}_{k}"
                        blocks.append(self.arc_block(tag, arc, edge, state, slew, load))
                        points[tag] = (state, slew, load)
        name = f"{arc.kind}_{arc.related}_{arc.output}_{edge}"
        driven = (arc.output,) if arc.kind == "three_state_disable" else ()
        extra = ()
        if arc.kind == "three_state_enable":
            extra = ("v_pull pull 0 pwl(0 0 1 0)", "v_level level 0 pwl(0 0 1 0)",
                     f"b_pull {ngspice.node(arc.output)} 0 i=v(pull)*(v({ngspice.node(arc.output)})-v(level))")
        results = self.run(name, blocks, driven, extra)
        if arc.kind != "three_state_disable":
            results = self._settle(arc, edge, blocks, points, results, name, driven, extra)
        return self._tables(arc, edge, states, slews, loads, results, name)

    def _settle(self, arc, edge, blocks, points, results, name, driven, extra):
        """Run again, with a longer transient, each point whose output has not reached its rail when
        the transient ends, so that its supply charge takes in the whole edge."""
        rail = level(edge == "rise", self.vdd)
        found = dict(results)

        def unsettled(candidates):
            return [block for block in candidates
                    if abs(ngspice.expect(found, [f"{block.tag}_end"], name)[0] - rail) > SETTLED * self.vdd]

        late = unsettled(blocks)
        for attempt in range(1, SETTLE_ROUNDS + 1):
            if not late:
                return found
            again = []
            for block in late:
                end, transition = ngspice.expect(found, [f"{block.tag}_end", f"{block.tag}_transition"], name)
                state, slew, load = points[block.tag]
                room = WINDOW - self._start(state, arc.related) - ramp(slew * 1e-9)
                settling = min(block.settling + longer(abs(end - rail) / self.vdd, transition), room)
                if settling <= block.settling:
                    raise CharacteriseError(
                        f"{self.cell.name} {name} at {self.corner.name}: point {block.tag} leaves {arc.output} at "
                        f"{end:.4g} V when the {WINDOW * 1e9:g} ns window ends")
                again.append(self.arc_block(block.tag, arc, edge, state, slew, load, settling))
            found.update(self.run(f"{name}_settle{attempt}", again, driven, extra))
            late = unsettled(again)
        if late:
            block = late[0]
            end = ngspice.expect(found, [f"{block.tag}_end"], name)[0]
            raise CharacteriseError(
                f"{self.cell.name} {name} at {self.corner.name}: point {block.tag} leaves {arc.output} at {end:.4g} V "
                f"after {SETTLE_ROUNDS} longer runs, not within {SETTLED:.1%} of its rail")
        return found

    def _tables(self, arc, edge, states, slews, loads, results, name):
        delay, transition, energy = [], [], []
        for i, slew in enumerate(slews):
            rows = ([], [], [])
            for j, load in enumerate(loads):
                candidates = []
                for k in range(len(states)):
                    if arc.kind == "three_state_disable":
                        released, start = ngspice.expect(results, [f"p{i}_0_{k}_released", f"p{i}_0_{k}_edge"], name)
                        candidates.append((released - start, None, None))
                        continue
                    tag = f"p{i}_{j}_{k}"
                    value, slope, charge = ngspice.expect(
                        results, [f"{tag}_delay", f"{tag}_transition", f"{tag}_charge"], name)
                    supplied = -charge * self.vdd
                    if edge == "rise":
                        supplied -= load * 1e-12 * self.vdd ** 2
                    candidates.append((value, slope, supplied))
                slowest = worst(candidates)
                rows[0].append(slowest[0] * 1e9)
                if arc.kind == "three_state_disable":
                    # A released output has no edge of its own, and the delay can be negative at slow
                    # slews, so the transition is stated as the smallest slew of the grid.
                    rows[1].append(slews[0])
                else:
                    rows[1].append(slowest[1] * 1e9)
                    rows[2].append(slowest[2] * 1e12)
            delay.append(rows[0])
            transition.append(rows[1])
            energy.append(rows[2])
        table = {"index_1": list(slews), "index_2": list(loads), "delay": delay, "transition": transition}
        if arc.kind != "three_state_disable":
            table["energy"] = energy
        return table

    def capacitance(self):
        """Charge over swing of every input, rising and falling, over a few side states."""
        slew = timing.SLEWS[0] * 1e-9
        blocks, keys = [], []
        for pin in self.cell.inputs:
            for number, state in enumerate(self.library.capacitance_states(pin)):
                for rising in (True, False):
                    tag = f"{pin.lower()}{'r' if rising else 'f'}{number}"
                    blocks.append(self._charge_block(tag, {**state, pin: 0}, pin, rising, slew))
                    keys.append((pin, rising, f"{tag}_charge"))
        results = self.run("capacitance", blocks)
        return self._capacitances(keys, results, "capacitance")

    def bias_capacitance(self):
        """Charge over swing of each bias pin, driven in place of its fixture, in precharge with every input low."""
        slew = timing.SLEWS[0] * 1e-9
        state = {pin: 0 for pin in self.cell.inputs}
        blocks, keys = [], []
        for pin in self.cell.bias:
            for rising in (True, False):
                tag = f"{pin.lower()}{'r' if rising else 'f'}"
                blocks.append(self._charge_block(tag, state, pin, rising, slew))
                keys.append((pin, rising, f"{tag}_charge"))
        if not blocks:
            return {}
        results = self.run("bias_capacitance", blocks, driven=tuple(self.cell.bias))
        return self._capacitances(keys, results, "bias_capacitance")

    def _charge_block(self, tag, state, pin, rising, slew):
        """One ramp of a pin, an input or a bias pin, with the charge that its source delivers."""
        block = Block(tag, self.vdd)
        points = edge_points(START, slew, rising, self.vdd)
        if pin in self.cell.inputs:
            self._inputs(block, state, pin, points)
        else:
            self._inputs(block, state)
            block.waveform(pin, points)
        for output in self.cell.outputs:
            block.load(output, self.cell.loads[0])
        stop = START + ramp(slew) + 0.4e-9
        block.transient(stop, slew)
        block.charge("charge", f"v_{pin.lower()}", START - 5e-12, stop)
        return block

    def _capacitances(self, keys, results, name):
        found = {}
        for pin, rising, key in keys:
            charge = ngspice.expect(results, [key], name)[0]
            found.setdefault(pin, {"rise": [], "fall": []})["rise" if rising else "fall"].append(
                abs(charge) / self.vdd * 1e12)
        return {pin: {edge: sum(values) / len(values) for edge, values in edges.items()}
                for pin, edges in found.items()}

    def off_capacitance(self, output):
        """Capacitance of a three-state output with its driver off."""
        disabled = self.library.disabled[output]
        states = self.library.sample(lambda state: timing.both(self.library.accept_legal(state), disabled(state)),
                                     count=2, forced=False)
        slew = timing.SLEWS[0] * 1e-9
        blocks, keys = [], []
        for number, state in enumerate(states):
            for rising in (True, False):
                tag = f"z{'r' if rising else 'f'}{number}"
                block = Block(tag, self.vdd)
                self._inputs(block, state)
                block.waveform(output, edge_points(START, slew, rising, self.vdd))
                stop = START + ramp(slew) + 0.4e-9
                block.transient(stop, slew)
                block.charge("charge", f"v_{output.lower()}", START - 5e-12, stop)
                blocks.append(block)
                keys.append((output, rising, f"{tag}_charge"))
        results = self.run(f"off_capacitance_{output}", blocks, driven=(output,))
        return self._capacitances(keys, results, f"off_capacitance_{output}")[output]

    def leakage(self):
        """Power from every source in each leakage state of the cell table.

        Each state is first reached by a transient, as the cell reaches it in use: a precharge
        cell starts in precharge with its other inputs set, and its clock rises where the state
        has it high, so a dynamic node discharges only by an evaluation and a middle node holds
        what its branch charged. An operating point then settles every node, started from the
        levels at the end of that transient, and must leave the output and every net of the
        cell's nodeset on the levels that the transient reached.
        """
        groups, states = [], []
        for when in self.cell.leakage:
            found = self.library.leakage_states(when)
            if not found:
                raise CharacteriseError(f"{self.cell.name}: no legal state for leakage when {when!r}")
            groups.append((when, list(range(len(states), len(states) + len(found)))))
            states += found
        checked = self._checked_nets(states)
        reached = self._reach(states, checked)
        lines = []
        for index, state in enumerate(states):
            lines += self._leakage_instance(index, state, reach=False)
            prefix = f"v(x{index}."
            lines += [f".nodeset {name}={value:.6g}" for name, value in reached.items() if name.startswith(prefix)]
        control = ["op"]
        for number in range(len(states)):
            sources = ["vvdd", *(f"v_{pin.lower()}" for pin in self.cell.inputs)]
            terms = " + ".join(f"v(x{number}.{source[1:] if source == 'vvdd' else source[2:]})"
                               f" * -i(v.x{number}.{source})" for source in sources)
            control.append(f"let p{number} = {terms}")
            control.append(f'echo "RESULT p{number} $&p{number}"')
            for net in checked[number]:
                control.append(f'echo "RESULT n{number}_{net} $&v(x{number}.{net})"')
        deck = self._leakage_deck("leakage", lines, control)
        results = ngspice.run(self.folder / "leakage", deck)
        for number, state in enumerate(states):
            for net in checked[number]:
                found = ngspice.expect(results, [f"n{number}_{net}"], "leakage")[0]
                if abs(found - reached[f"v(x{number}.{net})"]) > LEVEL_MARGIN * self.vdd:
                    raise CharacteriseError(
                        f"{self.cell.name} at {self.corner.name}: in leakage state {describe(state)} the operating "
                        f"point moved {net} to {found:.3g} V from {reached[f'v(x{number}.{net})']:.3g} V, "
                        "where the transient left it")
        values = []
        for when, members in groups:
            powers = ngspice.expect(results, [f"p{number}" for number in members], "leakage")
            values.append((when, sum(powers) / len(powers) * 1e12))
        return values

    def _leakage_deck(self, name, lines, control):
        return "\n".join([
            f"* {self.cell.name} {name}, {self.corner.name}",
            *ngspice.models(self.corner),
            f".temp {self.corner.temp:g}",
            f".include {self.netlist.resolve()}",
            *self.includes,
            *lines,
            ".control", "set num_threads=1", *control, "quit", ".endc", ".end",
        ]) + "\n"

    def _checked_nets(self, states):
        """For each state, the output and internal nets with a known level: output pins by name, nets in xdut."""
        checked = []
        for state in states:
            outputs = self.library.outputs(state)
            known = {**state, **outputs}
            nets = {}
            for pin, value in outputs.items():
                disabled = self.library.disabled.get(pin)
                if disabled is None or not disabled(state):
                    nets[pin.lower()] = value
            for net, expression in self.cell.nodeset.items():
                nets[f"xdut.{net}"] = Expression(expression)(known)
            checked.append(nets)
        return checked

    def _reach(self, states, checked):
        """Node levels at the end of a transient that brings each state in, checked against its logic.

        checked holds each state's nets with a known level, as _checked_nets gives them."""
        lines = []
        for index, state in enumerate(states):
            lines += self._leakage_instance(index, state, reach=True)
        control = [f"tran {REACH_STEP:.6g} {REACH:.6g} {REACH - REACH_KEPT:.6g} {REACH_STEP:.6g}",
                   "set filetype=ascii", f"write {REACHED}"]
        folder = self.folder / "leakage_reach"
        ngspice.run(folder, self._leakage_deck("leakage states", lines, control))
        reached = ngspice.final_point(folder / REACHED)
        for index, (state, nets) in enumerate(zip(states, checked)):
            for net, value in nets.items():
                name = f"v(x{index}.{net})"
                if name not in reached:
                    raise CharacteriseError(f"{folder / REACHED}: no {name}")
                if abs(reached[name] - level(value, self.vdd)) > LEVEL_MARGIN * self.vdd:
                    raise CharacteriseError(
                        f"{self.cell.name} at {self.corner.name}: leakage state {describe(state)} leaves {net} at "
                        f"{reached[name]:.3g} V, not {level(value, self.vdd):g} V")
        return reached

    def _leakage_instance(self, index, state, reach):
        """One state as a subcircuit with its own supplies; in a reach the precharge clock rises at START."""
        lines = [f".subckt state{index}", f"vvdd vdd 0 {self.vdd:g}", "vvss vss 0 0"]
        clock = self.library.clock
        for pin in self.cell.inputs:
            if reach and pin == clock and state[pin]:
                rise = edge_points(START, timing.SLEWS_DOMINO[0] * 1e-9, True, self.vdd)
                lines.append(f"v_{pin.lower()} {pin.lower()} 0 pwl({' '.join(f'{t:.6g} {v:.6g}' for t, v in rise)})")
            else:
                lines.append(f"v_{pin.lower()} {pin.lower()} 0 {level(state[pin], self.vdd):g}")
        lines += self.instances
        lines.append(f"xdut {' '.join(ngspice.node(port) for port in self.ports)} {self.cell.name}")
        lines += [".ends", f"x{index} state{index}"]
        return lines

    # domino constraints

    def constraint(self, pin, kind, state):
        """Bisection for one constraint of a precharge cell against its clock, in one ngspice run."""
        clock = self.library.clock
        output = next(iter(self.cell.outputs))
        edge_ramp = ramp(timing.CONSTRAINT_SLEW * 1e-9)
        clock_fall = CLOCK_RISE + self.cell.evaluation * 1e-9
        works, fails, rising = search_range(kind, self.cell.evaluation * 1e-9)
        lines = []

        def attempt(tag, offset):
            # offset is a control-language expression in seconds
            if kind == "setup_falling":
                centre = f"{clock_fall} - ({offset})"
            elif kind == "hold_falling":
                centre = f"{clock_fall} + ({offset})"
            else:
                centre = f"{CLOCK_RISE} + ({offset})"
            start_level, end_level = (0, self.vdd) if rising else (self.vdd, 0)
            # each transient stops once its verdict is decided
            stop = clock_fall + 20e-12
            if kind == "hold_falling":
                stop = clock_fall + max(works, fails) + edge_ramp + SETTLE_AFTER
            block = [
                f"let t1 = {centre} - {edge_ramp / 2}",
                "let t2 = t1 + " + f"{edge_ramp}",
                f"alter @v_{pin.lower()}[pwl] = [ 0 {start_level:g} $&t1 {start_level:g} $&t2 {end_level:g} ]",
                f"tran 1e-12 {stop:.6g} 0 5e-12",
            ]
            net = output.lower()
            end = stop - 1e-12 if kind == "hold_falling" else clock_fall
            # max only sees time points inside the window, so the level at its end is added
            block.append(f"meas tran inside max v({net}) from={CLOCK_RISE} to={end:.6g}")
            block.append(f"meas tran last find v({net}) at={end:.6g}")
            if kind == "hold_rising":
                block.append("let peak = last")
            else:
                block.append("let peak = (inside ge last) * inside + (inside lt last) * last")
            if kind in ("setup_falling", "hold_rising"):
                block.append(f"let ok = peak ge {HIGH * self.vdd}")
            else:
                block.append(f"let ok = peak le {LOW * self.vdd}")
            # a vector made after tran dies with the plot, so the verdict is kept as a variable
            block.append(f'set {tag} = "$&ok"')
            block.append("destroy all")
            return block

        for other in self.cell.inputs:
            if other == pin:
                continue
            if other == clock:
                points = [(0, 0), (CLOCK_RISE - edge_ramp / 2, 0), (CLOCK_RISE + edge_ramp / 2, self.vdd),
                          (clock_fall - edge_ramp / 2, self.vdd), (clock_fall + edge_ramp / 2, 0)]
                lines.append(f"alter @v_{clock.lower()}[pwl] = {ngspice.pwl(points)}")
            else:
                lines.append(f"alter @v_{other.lower()}[pwl] = {ngspice.pwl(constant(state[other], self.vdd))}")
        lines.append(f"alter c_{output.lower()} = {CONSTRAINT_LOAD * 1e-12:.6g}")
        lines += attempt("works_end", f"{works}")
        lines += attempt("fails_end", f"{fails}")
        lines += [f"let good = {works}", f"let bad = {fails}", "let step = 0", f"while step < {SEARCH_STEPS}",
                  "let middle = (good + bad) / 2"]
        lines += ["  " + line for line in attempt("middle_ok", "$&middle")]
        lines += ["if $middle_ok = 1", "let good = middle", "else", "let bad = middle", "end",
                  "let step = step + 1", "end",
                  'echo "RESULT works_end $works_end"', 'echo "RESULT fails_end $fails_end"',
                  'echo "RESULT steps $&step"', 'echo "RESULT found $&good"']
        name = f"{kind}_{pin}"
        results = ngspice.run(self.folder / name, self.deck(name, lines))
        works_end, fails_end, steps, found = ngspice.expect(results, ["works_end", "fails_end", "steps", "found"], name)
        if works_end != 1 or fails_end != 0:
            raise CharacteriseError(f"{self.cell.name} {name} at {self.corner.name}: the search range does not "
                                    f"hold the boundary (works end {works_end:g}, fails end {fails_end:g})")
        if steps != SEARCH_STEPS:
            raise CharacteriseError(f"{self.cell.name} {name}: search stopped after {steps:g} steps")
        # The last offset that worked can lie a fraction of a mV inside the limit, so the
        # stated value moves GUARD further towards the end that works.
        found += GUARD if works > fails else -GUARD
        value = -found if kind == "setup_rising" else found
        return value * 1e9


# offsets in seconds: the end that works, the end that fails, whether the pin rises;
# None stands for the CK high time less 0.2 ns, the end that lets the cell evaluate
CONSTRAINT_SEARCH = {
    "setup_falling": (None, -0.2e-9, True),
    "hold_falling": (0.4e-9, -0.8e-9, True),
    "setup_rising": (-0.25e-9, 0.8e-9, False),
    "hold_rising": (None, -0.25e-9, False),
}


def search_range(kind, evaluation):
    works, fails, rising = CONSTRAINT_SEARCH[kind]
    return (evaluation - 0.2e-9 if works is None else works), fails, rising
CONSTRAINT_EDGE = {"setup_falling": "rise", "hold_falling": "rise", "setup_rising": "fall", "hold_rising": "fall"}


def describe(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def input_rises(arc, edge):
    # an enable pin moves the same way for both output edges
    if arc.kind != "combinational":
        return arc.sense == "positive_unate"
    rising_output = edge == "rise"
    return rising_output if arc.sense == "positive_unate" else not rising_output


def worst(candidates):
    """The candidate with the largest delay; ties keep the first."""
    if not candidates:
        raise CharacteriseError("no side state was simulated")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate[0] > best[0]:
            best = candidate
    return best


def slowest_states(states, delays, count=KEPT_STATES):
    """The states with the largest screening delays, slowest first."""
    if len(states) != len(delays):
        raise CharacteriseError(f"{len(delays)} screening delays for {len(states)} states")
    order = sorted(range(len(states)), key=lambda index: -delays[index])
    return [states[index] for index in order[:count]]


# whole cells

def submit(cell_corner, pool):
    """Start every job that needs no screening result; the tables follow in collect."""
    library = cell_corner.library
    # the bias levels come first, so that no two jobs run them at once
    cell_corner.bias_levels()
    arcs = library.arcs()
    searched = searched_pins(cell_corner.cell)
    by_pin = {}
    for arc in arcs:
        # a pin between the searched ends of its group takes the slower end's tables in collect
        if arc.related in searched:
            by_pin.setdefault(arc.related, []).append(arc)
    plan = {
        "corner": cell_corner,
        "arcs": arcs,
        "by_pin": by_pin,
        "screened": {pin: pool.submit(cell_corner.screen, pin, pin_arcs) for pin, pin_arcs in by_pin.items()
                     if any(arc.kind == "combinational" and len(arc.states[edge]) > KEPT_STATES
                            for arc in pin_arcs for edge in arc.edges)},
        "capacitance": pool.submit(cell_corner.capacitance),
        "bias_capacitance": pool.submit(cell_corner.bias_capacitance),
        "off": {output: pool.submit(cell_corner.off_capacitance, output) for output in cell_corner.cell.three_state},
        "leakage": pool.submit(cell_corner.leakage),
        "constraints": {},
    }
    if library.clock:
        for arc in arcs:
            if arc.related == library.clock or arc.related not in searched:
                continue
            state = arc.states[arc.edges[0]][0]
            for kind in CONSTRAINT_SEARCH:
                plan["constraints"][(arc.related, kind)] = pool.submit(cell_corner.constraint, arc.related, kind, state)
    return plan


def searched_pins(cell):
    """Every input whose setup and hold are searched: all but the unsearched members of shared groups."""
    skipped = set()
    for members, searched in cell.shared:
        if not set(searched) <= set(members):
            raise CharacteriseError(f"{cell.name}: searched pins {' '.join(searched)} are not in their group")
        skipped |= set(members) - set(searched)
    return set(cell.inputs) - skipped


def shared_tables(cell, arcs, simulated):
    """Timing groups in arc order; an unsearched pin takes the group of its group's slower searched pin."""
    groups = []
    for arc in arcs:
        key = (arc.related, arc.output, arc.kind)
        if key in simulated:
            groups.append(simulated[key])
            continue
        members = next((searched for members, searched in cell.shared if arc.related in members), ())
        candidates = [simulated[(pin, arc.output, arc.kind)] for pin in members
                      if (pin, arc.output, arc.kind) in simulated]
        if not candidates or len(candidates) != len(members):
            raise CharacteriseError(f"{cell.name}: no simulated {arc.kind} arc from the searched pins of "
                                    f"{arc.related} to {arc.output}")
        slowest = max(candidates, key=mean_delay)
        groups.append({**slowest, "related": arc.related, "sense": arc.sense})
    return groups


def mean_delay(group):
    values = [value for tables in group["edges"].values() for row in tables["delay"] for value in row]
    return sum(values) / len(values)


def shared_constraints(cell, values):
    """Each pin's constraints, an unsearched pin taking the largest of its group's searched pins."""
    found = dict(values)
    for members, searched in cell.shared:
        for kind in {kind for _, kind in values}:
            measured = [values[(pin, kind)] for pin in searched if (pin, kind) in values]
            if len(measured) != len(searched):
                raise CharacteriseError(f"{cell.name}: no {kind} for every pin of {' '.join(searched)}")
            for pin in members:
                found[(pin, kind)] = max(measured)
    return found


def tables(plan, pool):
    cell_corner = plan["corner"]
    found = []
    for pin, pin_arcs in plan["by_pin"].items():
        delays = plan["screened"][pin].result() if pin in plan["screened"] else {}
        for index, arc in enumerate(pin_arcs):
            for edge in arc.edges:
                states = arc.states[edge]
                if (index, edge) in delays:
                    states = slowest_states(states, delays[(index, edge)])
                found.append((arc, edge, pool.submit(cell_corner.table, arc, edge, states)))
    return found


def collect(plan, submitted):
    cell_corner = plan["corner"]
    library = cell_corner.library
    cell = cell_corner.cell
    simulated = {}
    for arc, edge, future in submitted:
        group = simulated.setdefault((arc.related, arc.output, arc.kind), {
            "related": arc.related, "output": arc.output, "kind": arc.kind, "sense": arc.sense, "edges": {}})
        group["edges"][edge] = future.result()
    timing_groups = shared_tables(cell, plan["arcs"], simulated)
    off = plan["off"]
    measured = {key: future.result() for key, future in plan["constraints"].items()}
    # pins in the cell's input order, as before sharing
    shared = shared_constraints(cell, measured)
    constraints = {(pin, kind): shared[(pin, kind)] for pin in cell.inputs for kind in CONSTRAINT_SEARCH
                   if (pin, kind) in shared}
    return {
        "name": cell.name,
        "area": area(cell.name),
        "inputs": (*cell.inputs, *cell.bias),
        "outputs": {pin: {"function": function, "three_state": cell.three_state.get(pin, ""),
                          "max_capacitance": cell.loads[-1],
                          "capacitance": off[pin].result() if pin in off else None}
                    for pin, function in cell.outputs.items()},
        "capacitance": {**plan["capacitance"].result(), **plan["bias_capacitance"].result()},
        "max_transition": max(timing.SLEWS[-1], timing.SLEWS_DOMINO[-1]),
        "timing": timing_groups,
        "constraints": [{"pin": pin, "related": library.clock, "kind": kind, "edge": CONSTRAINT_EDGE[kind],
                         "value": value} for (pin, kind), value in constraints.items()],
        "leakage": plan["leakage"].result(),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell with outputs")
    parser.add_argument("--corner", action="append", help="default: every corner")
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        corners, libraries = read_config()
        chosen = [corner for corner in corners if not args.corner or corner.name in args.corner]
        if args.corner and len(chosen) != len(args.corner):
            raise CharacteriseError(f"unknown corner in {' '.join(args.corner)}")
        unknown = [name for name in args.cells if name not in libraries]
        if unknown:
            raise CharacteriseError(f"no timing entry for {' '.join(unknown)}")
        names = args.cells or list(libraries)
        for corner in chosen:
            target = out / f"abwide_{corner.name}.lib"
            if target.exists():
                target.unlink()
        # every cell and corner is started before any table is collected, so no worker waits on one cell
        timed = [name for name in names if libraries[name] is not None]
        with ThreadPoolExecutor(args.jobs) as pool:
            plans = [(corner, submit(CellCorner(libraries[name], corner), pool)) for corner in chosen for name in timed]
            submitted = [(corner, plan, tables(plan, pool)) for corner, plan in plans]
            cells = {corner.name: [] for corner in chosen}
            for corner, plan, found in submitted:
                cells[corner.name].append(collect(plan, found))
            for corner in chosen:
                cells[corner.name] += [bias_cell(name, corner) for name in names if libraries[name] is None]
        out.mkdir(parents=True, exist_ok=True)
        for corner in chosen:
            target = out / f"abwide_{corner.name}.lib"
            target.write_text(liberty.write(f"abwide_{corner.name}", corner, cells[corner.name]))
            print(f"wrote {target}")
    except (CharacteriseError, SimulationError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
