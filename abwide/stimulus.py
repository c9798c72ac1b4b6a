"""Control blocks for the characteriser's decks: one transient per block, measures echoed as RESULT lines."""

from .ngspice import node, pwl

# share of the swing that a straight ramp spends between the slew thresholds
SLEW_SPAN = 0.6
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

START = 50e-12
# a precharge cell evaluates from here on, after its clock rose at START
EVALUATE = 250e-12
# the plan's 3 ns, and 3 ns more where a precharge cell evaluates before its clock falls, because
# abwide_smux16_x1 needs up to 2 ns for each edge at the slow corner, the largest load and slew
WINDOW = 6e-9
# settling after the input ramp, from SETTLE at no load to SETTLE + LOADED at the largest load of the cell
SETTLE = 0.3e-9
LOADED = 0.9e-9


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

    def waveform(self, pin, points):
        self.lines.append(f"alter @v_{node(pin)}[pwl] = {pwl(points)}")

    def load(self, pin, picofarad):
        self.lines.append(f"alter c_{node(pin)} = {picofarad * 1e-12:.6g}")

    def transient(self, stop, slew):
        if stop > WINDOW:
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

    def charge(self, what, source, start, stop):
        return self.measure(what, f"integ i({source}) from={start:.6g} to={stop:.6g}")

    def text(self):
        echoes = [f'echo "RESULT {name} $&{name}"' for name in self.names]
        return "\n".join([f"* {self.tag}", *self.lines, *echoes, "destroy all"])


def settle(load, largest, base=SETTLE):
    return base + LOADED * load / largest
