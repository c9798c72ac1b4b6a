"""What the characteriser measures for each cell: functions, grids and states."""

import random
from dataclasses import dataclass, field

from .logic import Expression
from .stimulus import SETTLE

# table indices, ns and pF
SLEWS = (0.0186, 0.06, 0.15, 0.35, 0.8)
SLEWS_DOMINO = (0.0186, 0.1, 0.3, 0.8)
LOADS_X1 = (0.001, 0.004, 0.012, 0.03, 0.06)
LOADS_X2 = (0.002, 0.008, 0.024, 0.06, 0.12)
LOADS_X4 = (0.004, 0.016, 0.048, 0.12, 0.24)
LOADS_DOMINO = (0.001, 0.006, 0.02, 0.06)

# constraints are single values at one slew on both pins
CONSTRAINT_SLEW = 0.1

# the evaluation window of the plan's 2 ns cycle
EVALUATION = 1.0

# side states simulated at the screening point besides the sparsest and densest
SAMPLED_STATES = 2
SEED = 1


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    loads: tuple
    three_state: dict = field(default_factory=dict)
    leakage: tuple = ()
    # internal nets that a DC solution can leave on either level, with the level that the
    # function gives them; every leakage state must hold them there
    nodeset: dict = field(default_factory=dict)
    # ports that carry no logic, with the cell that biases each in every run
    bias: dict = field(default_factory=dict)
    # screen one state with each other input forced high, besides the sparsest, densest and seeded
    # ones, for the arcs of inputs other than the precharge clock
    forced: bool = True
    # pins that share their setup and hold, each group with the pins that are searched for it
    shared: tuple = ()
    # first time after an input ramp that a transient runs, in s; a point whose output has not
    # settled by then runs again for longer
    settle: float = SETTLE
    # CK high time of the constraint bench, in ns
    evaluation: float = EVALUATION


def _onehot_terms(count):
    return " | ".join(f"S{i}&D{i}" for i in range(count))


CELLS = {
    "abwide_inv_x1": Cell("abwide_inv_x1", ("A",), {"Y": "!A"}, LOADS_X1, leakage=("A", "!A")),
    "abwide_buf_x4": Cell("abwide_buf_x4", ("A",), {"Y": "A"}, LOADS_X4, leakage=("A", "!A")),
    "abwide_or2_x1": Cell(
        "abwide_or2_x1", ("A", "B"), {"Y": "A | B"}, LOADS_X1, leakage=("!A&!B", "A&!B", "!A&B", "A&B"),
    ),
    "abwide_aomux4_x1": Cell(
        "abwide_aomux4_x1", (*(f"S{i}" for i in range(4)), *(f"D{i}" for i in range(4))), {"Y": _onehot_terms(4)},
        LOADS_X1, leakage=(f"!({_onehot_terms(4)})", _onehot_terms(4)),
    ),
    # no inputs: one leakage figure, and the output's function is a constant
    "abwide_tiehi": Cell("abwide_tiehi", (), {"Y": "1"}, LOADS_X1, leakage=("",)),
    "abwide_tielo": Cell("abwide_tielo", (), {"Y": "0"}, LOADS_X1, leakage=("",)),
    "abwide_tinv_x2": Cell(
        "abwide_tinv_x2", ("A", "EN"), {"Y": "!A"}, LOADS_X2, three_state={"Y": "!EN"},
        leakage=("A&EN", "!A&EN", "A&!EN", "!A&!EN"),
    ),
    "abwide_tinv_x4": Cell(
        "abwide_tinv_x4", ("A", "EN"), {"Y": "!A"}, LOADS_X4, three_state={"Y": "!EN"},
        leakage=("A&EN", "!A&EN", "A&!EN", "!A&!EN"),
    ),
    "abwide_dmux8_x1": Cell(
        "abwide_dmux8_x1",
        ("CK", *(f"S{i}" for i in range(8)), *(f"D{i}" for i in range(8))),
        {"Y": f"CK & ({_onehot_terms(8)})"},
        LOADS_X1,
        leakage=("!CK", f"CK & !({_onehot_terms(8)})", f"CK & ({_onehot_terms(8)})"),
        nodeset={"dyn": "!Y"},
        # The keeper is sized up to the evaluation rule, so at the slow corner a slowly rising Y leaves
        # the keeper on and CK to Y reaches 1.14 ns at the largest slew and load.
        settle=1.35e-9,
        evaluation=1.5,
        shared=tuple(
            (tuple(f"{kind}{i}" for i in range(8)), (f"{kind}0", f"{kind}7")) for kind in ("S", "D")
        ),
    ),
    "abwide_smux16_x1": Cell(
        "abwide_smux16_x1",
        ("CK", *(f"S{i}" for i in range(16)), *(f"D{i}" for i in range(16))),
        {"Y": f"CK & ({_onehot_terms(16)})"},
        LOADS_X1,
        leakage=("!CK", f"CK & !({_onehot_terms(16)})", f"CK & ({_onehot_terms(16)})"),
        nodeset={"dyn": "!Y"},
        bias={"VBK": "abwide_lkref"},
        # 32 select and data pins would give about 600 screened states a corner
        forced=False,
        # at the slow corner CK to Y reaches 1 ns, and Y falls slowly because DYN is large
        settle=1.1e-9,
        # its setup of a rising input against the CK fall passes 0.9 ns at the slow corner
        evaluation=1.5,
        shared=tuple(
            (tuple(f"{kind}{i}" for i in range(first, first + 8)), (f"{kind}{first}", f"{kind}{first + 7}"))
            for kind in ("S", "D") for first in (0, 8)
        ),
    ),
}


@dataclass
class Arc:
    related: str
    output: str
    kind: str          # combinational, three_state_enable, three_state_disable
    sense: str
    edges: tuple       # output edges, "rise" and/or "fall"
    states: dict       # edge -> side states to screen (dicts of every other input)


class Library:
    """A cell with the precharge clock and legal inputs of its sign-off entry."""

    def __init__(self, cell, clock="", legal=""):
        self.cell = cell
        self.clock = clock
        self.legal = Expression(legal) if legal else None
        self.functions = {pin: Expression(text) for pin, text in cell.outputs.items()}
        self.disabled = {pin: Expression(text) for pin, text in cell.three_state.items()}
        expressions = [*self.functions.values(), *self.disabled.values()]
        if self.legal:
            expressions.append(self.legal)
        for expression in expressions:
            unknown = set(expression.pins) - set(cell.inputs)
            if unknown:
                raise ValueError(f"{cell.name}: {expression.text!r} names {' '.join(sorted(unknown))}")
        if clock and clock not in cell.inputs:
            raise ValueError(f"{cell.name}: precharge clock {clock} is not an input")

    def outputs(self, state):
        return {pin: function(state) for pin, function in self.functions.items()}

    def sense(self, output, pin):
        polarity = self.functions[output].polarity(pin)
        if polarity == {1, -1}:
            return "non_unate"
        return "negative_unate" if polarity == {-1} else "positive_unate"

    # state search

    def find(self, accept, fixed=None, order=None, high_first=False, rng=None):
        """First full input state that accept does not rule out, by depth-first search.

        accept takes a state in which unknown pins are None and returns 0 where
        no completion can pass, so whole subtrees are pruned at once.
        """
        fixed = dict(fixed or {})
        free = [pin for pin in (order or self.cell.inputs) if pin not in fixed]
        state = {pin: fixed.get(pin) for pin in self.cell.inputs}

        def search(index):
            if accept(state) == 0:
                return None
            if index == len(free):
                return dict(state)
            values = [1, 0] if high_first else [0, 1]
            if rng is not None:
                rng.shuffle(values)
            for value in values:
                state[free[index]] = value
                found = search(index + 1)
                if found:
                    return found
            state[free[index]] = None
            return None

        return search(0)

    def sample(self, accept, fixed=None, count=SAMPLED_STATES, forced=True):
        """Distinct states for accept: sparsest, densest, one with each free pin forced high, and a seeded few."""
        fixed = dict(fixed or {})
        free = [pin for pin in self.cell.inputs if pin not in fixed]
        found = [self.find(accept, fixed), self.find(accept, fixed, high_first=True)]
        if forced:
            found += [self.find(accept, {**fixed, pin: 1}) for pin in free]
        rng = random.Random(SEED)
        for _ in range(count):
            order = list(free)
            rng.shuffle(order)
            found.append(self.find(accept, fixed, order=order, rng=rng))
        states = []
        for state in found:
            if state is not None and state not in states:
                states.append(state)
        return states

    def accept_legal(self, state):
        return 1 if self.legal is None else self.legal(state)

    # arcs

    def arcs(self):
        arcs = []
        for output, function in self.functions.items():
            disabled = self.disabled.get(output)
            for pin in self.cell.inputs:
                if disabled is not None and pin in disabled.pins:
                    arcs += self._enable_arcs(output, pin)
                elif pin in function.pins:
                    arcs.append(self._arc(output, pin))
        return arcs

    def _switching(self, pin, condition):
        """Accept test for states where the pin may move both ways and condition holds."""
        def accept(state):
            low, high = {**state, pin: 0}, {**state, pin: 1}
            for value in (self.accept_legal(low), self.accept_legal(high), condition(low, high)):
                if value == 0:
                    return 0
            return 1
        return accept

    def _arc(self, output, pin):
        sense = self.sense(output, pin)
        if sense == "non_unate":
            raise ValueError(f"{self.cell.name}: {pin} to {output} is not unate")
        function = self.functions[output]
        disabled = self.disabled.get(output)

        def toggles(low, high):
            if disabled is not None and disabled(low) == 1:
                return 0
            before, after = function(low), function(high)
            if None in (before, after):
                # the pin cannot matter when both partial states leave the same expression
                return 0 if function.residual(low) == function.residual(high) else None
            return int(before != after)

        # the clock's arcs and the leakage keep the forced states, which are few
        forced = self.cell.forced or pin == self.clock
        states = [_side(state, pin) for state in self.sample(self._switching(pin, toggles), {pin: 0}, forced=forced)]
        if not states:
            raise ValueError(f"{self.cell.name}: no input state lets {pin} move {output}")
        rising_output = sense == "positive_unate"
        # under precharge an input other than the clock only rises
        if self.clock and pin != self.clock:
            edges = ("rise" if rising_output else "fall",)
        else:
            edges = ("rise", "fall")
        return Arc(pin, output, "combinational", sense, edges, {edge: states for edge in edges})

    def _enable_arcs(self, output, pin):
        disabled = self.disabled[output]
        function = self.functions[output]
        enabling = 1 if disabled.polarity(pin) == {-1} else 0
        states = {"enable": {}, "disable": {}}
        for level, edge in ((1, "rise"), (0, "fall")):
            def drives(low, high, level=level):
                on = high if enabling else low
                off = low if enabling else high
                if disabled(on) == 1 or disabled(off) == 0:
                    return 0
                value = function(on)
                return None if value is None else int(value == level)

            found = [_side(state, pin) for state in self.sample(self._switching(pin, drives), {pin: 0})]
            states["enable"][edge] = found
            # disabling leaves the level that the driver held: 0 to Z is rise, 1 to Z is fall
            states["disable"]["fall" if level else "rise"] = found
        sense = "positive_unate" if enabling else "negative_unate"
        opposite = "negative_unate" if enabling else "positive_unate"
        return [
            Arc(pin, output, "three_state_enable", sense, ("rise", "fall"), states["enable"]),
            Arc(pin, output, "three_state_disable", opposite, ("rise", "fall"), states["disable"]),
        ]

    # other states

    def leakage_states(self, when):
        # a cell without inputs has one state and states no condition
        condition = Expression(when or "1")
        # a wide cell's forced states would make one operating point of about a hundred instances
        return self.sample(lambda state: both(self.accept_legal(state), condition(state)), forced=self.cell.forced)

    def capacitance_states(self, pin):
        fixed = {pin: 0}
        # inputs move freely only while the precharge clock is low
        if self.clock and pin != self.clock:
            fixed[self.clock] = 0
        found = self.sample(self._switching(pin, lambda low, high: 1), fixed, count=2, forced=False)
        return [_side(state, pin) for state in found]


def both(first, second):
    if first == 0 or second == 0:
        return 0
    return None if None in (first, second) else 1


def _side(state, pin):
    return {name: value for name, value in state.items() if name != pin}
