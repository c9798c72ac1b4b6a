"""Control blocks for the characteriser's decks: one transient per block, measures echoed as RESULT lines."""

import math

from .ngspice import node, pwl

# share of the swing that a straight ramp spends between the slew thresholds
SLEW_SPAN = 0.6
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

START = 50e-12
# a precharge cell evaluates from here on, after its clock rose at START
EVALUATE = 250e-12
# the longest transient of any point; abwide_smux16_x1's CK fall takes 5 ns at the slow corner, the
# largest slew and load
WINDOW = 6e-9
# first settling after the input ramp, from SETTLE at no load to SETTLE + LOADED at the largest load
# of the cell
SETTLE = 0.3e-9
LOADED = 0.9e-9
# An output has settled once it is this close to its rail, as a share of VDD. A transient that ends
# before then runs again for longer, so that the supply charge takes in the whole edge.
SETTLED = 1e-3


def ramp(slew):
    return slew / SLEW_SPAN


def level(value, vdd):
    return vdd if value else 0.0


def edge_points(start, slew, rising, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (start, low), (start + ramp(slew), high)]


def constant(value, vdd):
    return [(0.0, level(value, vdd)), (1.0, level(value, vdd))]


def step(slew):
    largest = min(ramp(slew) / 10, 10e-12)
    return max(largest, 1e-12)


class Block:
    """One transient: the source waveforms, the load, and what is measured in it."""

    def __init__(self, tag, vdd):
        self.tag = tag
        self.vdd = vdd
        self.lines = []
        self.names = []
        # time after the input ramp that the transient runs, in s
        self.settling = None

    def waveform(self, pin, points):
        self.lines.append(f"alter @v_{node(pin)}[pwl] = {pwl(points)}")

    def load(self, pin, picofarad):
        self.lines.append(f"alter c_{node(pin)} = {picofarad * 1e-12:.6g}")

    def transient(self, stop, slew):
        # a femtosecond covers the rounding of a window that was filled up to its end
        if stop > WINDOW + 1e-15:
            raise ValueError(f"{self.tag}: window {stop * 1e9:.2f} ns is longer than {WINDOW * 1e9:g} ns")
        tmax = step(slew)
        self.lines.append(f"tran {tmax / 2:.6g} {stop:.6g} 0 {tmax:.6g}")

    def raw(self, line):
        self.lines.append(line)

    def measure(self, what, text):
        name = f"{self.tag}_{what}"
        self.lines.append(f"meas tran {name} {text}")
        self.names.append(name)
        return name

    def delay(self, what, related, related_edge, output, output_edge, after):
        half = self.vdd / 2
        return self.measure(what, f"trig v({node(related)}) val={half:.6g} td={after:.6g} {related_edge}=1 "
                                  f"targ v({node(output)}) val={half:.6g} td={after:.6g} {output_edge}=1")

    def transition(self, what, output, edge, after):
        first, second = (SLEW_LOW, SLEW_HIGH) if edge == "rise" else (SLEW_HIGH, SLEW_LOW)
        return self.measure(what, f"trig v({node(output)}) val={first * self.vdd:.6g} td={after:.6g} {edge}=1 "
                                  f"targ v({node(output)}) val={second * self.vdd:.6g} td={after:.6g} {edge}=1")

    def level(self, what, pin, time):
        return self.measure(what, f"find v({node(pin)}) at={time:.6g}")

    def charge(self, what, source, start, stop):
        return self.measure(what, f"integ i({source}) from={start:.6g} to={stop:.6g}")

    def text(self):
        echoes = [f'echo "RESULT {name} $&{name}"' for name in self.names]
        return "\n".join([f"* {self.tag}", *self.lines, *echoes, "destroy all"])


def settle(load, largest, base=SETTLE):
    return base + LOADED * load / largest


def longer(residual, transition):
    """More settling for an output that is still residual (a share of VDD) from its rail, in s, taking
    its tail as a single time constant from the 20 to 80 % transition, with a quarter to spare."""
    if residual <= SETTLED:
        return 0.0
    time_constant = transition / math.log(SLEW_HIGH / SLEW_LOW)
    return 1.25 * time_constant * math.log(residual / SETTLED) + 20e-12
