#!/usr/bin/env python3
"""Second simulation of the Liberty figures that signoff does not simulate itself."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[2]
TIMEOUT = 600
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

DMUX8 = "abwide_dmux8_x1"
SMUX16 = "abwide_smux16_x1"
LKREF = "abwide_lkref"
TINV = "abwide_tinv_x2"
TINV_X4 = "abwide_tinv_x4"

# straight ramps carry the 20-80 % slew over 60 % of their length
RAMP_SHARE = 0.6

# domino constraint bench, times in ns
CK_RISE = 0.4
CK_FALL = 1.4
DOMINO_LOAD = "6f"
HIGH_LEVEL = 0.9
LOW_LEVEL = 0.1
SHORTEN = 0.3
EARLIEST_EDGE = 0.02
SETTLE = 0.2
TAIL = 0.02
CONSTRAINTS = {
    "setup_falling": "rise_constraint",
    "hold_falling": "rise_constraint",
    "setup_rising": "fall_constraint",
    "hold_rising": "fall_constraint",
}
HIGH_KINDS = ("setup_falling", "hold_rising")
PROCESSES = 2

# tri-state bench, times in ns
DISABLE_START = 0.1
DISABLE_STOP = 1.0
HELD_WINDOW = (DISABLE_START - 0.040, DISABLE_START - 0.005)
HELD_SHARE = 0.1
DELAY_TOLERANCE = 0.10
DELAY_FLOOR = 0.002
SENSE_RATIO = 2.0
OFFCAP_SLEW = 0.0186
OFFCAP_START = 0.050
OFFCAP_FROM = 0.045
OFFCAP_TAIL = 0.4
CAP_TOLERANCE = 0.10

ENVIRONMENT = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]


class RecheckError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecheckError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecheckError(f"{where}: {text!r} is not a finite number")
    return value


# Liberty reader

TOKEN = re.compile(r'\s+|"(?:[^"\\\n]|\\.)*"|[{}():;,]|[^\s{}():;,"]+')


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def where(self):
        return f"{self.kind} ({', '.join(self.args)}) at line {self.line}"

    def attribute(self, name):
        values = self.attributes.get(name)
        if not values:
            raise RecheckError(f"{self.where()}: no {name}")
        if len(values) > 1:
            raise RecheckError(f"{self.where()}: {name} is given {len(values)} times")
        return values[0]

    def children(self, kind, name=None):
        return [group for group in self.groups if group.kind == kind and (name is None or group.args == [name])]

    def child(self, kind, name):
        found = self.children(kind, name)
        if len(found) != 1:
            raise RecheckError(f"{self.where()}: {len(found)} groups {kind} ({name}), expected 1")
        return found[0]


def tokenize(text):
    # Comments and line continuations keep their newlines so that line numbers hold.
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"\\[ \t]*\n", " \n", text)
    tokens = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise RecheckError(f"Liberty line {line}: cannot read {text[position:position + 20]!r}")
        piece = match.group(0)
        if not piece.isspace():
            tokens.append((piece, line))
        line += piece.count("\n")
        position = match.end()
    return tokens


def unquote(token):
    return token[1:-1] if token.startswith('"') else token


def parse_liberty(text):
    tokens = tokenize(text)
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise RecheckError("Liberty ends early" + (f", expected {expected!r}" if expected else ""))
        token, line = tokens[position]
        if expected is not None and token != expected:
            raise RecheckError(f"Liberty line {line}: {token!r} where {expected!r} was expected")
        position += 1
        return token, line

    def word():
        token, line = take()
        if token in "{}():;," or token.startswith('"'):
            raise RecheckError(f"Liberty line {line}: {token!r} where a name was expected")
        return token, line

    def arguments():
        args = []
        token, line = take()
        while token != ")":
            if token in "{}(:;,":
                raise RecheckError(f"Liberty line {line}: {token!r} in a list")
            args.append(unquote(token))
            token, line = take()
            if token == ",":
                token, line = take()
        return args

    def body(group):
        while True:
            if position < len(tokens) and tokens[position][0] == "}":
                take("}")
                return
            name, line = word()
            separator, _ = take()
            if separator == ":":
                value, _ = take()
                if value in "{}():;,":
                    raise RecheckError(f"Liberty line {line}: {name} has no value")
                take(";")
                group.attributes.setdefault(name, []).append(unquote(value))
            elif separator == "(":
                args = arguments()
                if position < len(tokens) and tokens[position][0] == "{":
                    take("{")
                    child = Group(name, args, line)
                    body(child)
                    group.groups.append(child)
                else:
                    take(";")
                    group.attributes.setdefault(name, []).append(args)
            else:
                raise RecheckError(f"Liberty line {line}: {separator!r} after {name}")

    name, line = word()
    if name != "library":
        raise RecheckError(f"Liberty line {line}: starts with {name!r}, not library")
    take("(")
    library = Group(name, arguments(), line)
    take("{")
    body(library)
    if position != len(tokens):
        raise RecheckError(f"Liberty line {tokens[position][1]}: text after the library group")
    return library


def read_liberty(path):
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"missing Liberty {path}")
    return parse_liberty(path.read_text())


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list


def read_table(group, kind):
    tables = group.children(kind)
    if len(tables) != 1:
        raise RecheckError(f"{group.where()}: {len(tables)} {kind} tables, expected 1")
    table = tables[0]
    where = table.where()

    def numbers(args):
        return [number(item.strip(), where) for arg in args for item in arg.split(",")]

    index_1 = numbers(table.attribute("index_1"))
    index_2 = numbers(table.attribute("index_2"))
    rows = [numbers([row]) for row in table.attribute("values")]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise RecheckError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    return Table(index_1, index_2, rows)


def check_conditions(library, vdd, temp):
    voltage = number(library.attribute("nom_voltage"), "Liberty nom_voltage")
    temperature = number(library.attribute("nom_temperature"), "Liberty nom_temperature")
    if not math.isclose(voltage, vdd, abs_tol=1e-6) or not math.isclose(temperature, temp, abs_tol=1e-6):
        raise RecheckError(f"Liberty is for {voltage:g} V and {temperature:g} C, "
                           f"the corner is {vdd:g} V and {temp:g} C")


def template_variables(library, template):
    group = library.child("lu_table_template", template)
    return [group.attribute("variable_1"), group.attribute("variable_2")]


# netlist and corner

def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RecheckError(f"missing netlist {path}")
    lines = path.read_text().splitlines()
    for number_, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            ports = fields[2:]
            for more in lines[number_ + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise RecheckError(f"{path}: no .subckt {cell}")


def require_ports(ports, wanted, cell):
    missing = [port for port in wanted if port not in ports]
    extra = [port for port in ports if port not in wanted]
    if missing or extra:
        raise RecheckError(f"{cell} ports {' '.join(ports)}: missing {missing}, unexpected {extra}")


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def read_corner(environ):
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise RecheckError(f"environment lacks {', '.join(missing)}")
    corner = Corner(environ["SIGNOFF_CORNER"], number(environ["SIGNOFF_VDD"], "SIGNOFF_VDD"),
                    number(environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"), Path(environ["SIGNOFF_DIR"]),
                    Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]))
    if not corner.header.is_file():
        raise RecheckError(f"missing header {corner.header}")
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*(\S+)", corner.header.read_text(), re.M | re.I)
    if not match:
        raise RecheckError(f"{corner.header}: no .param vdd")
    if not math.isclose(number(match.group(1), f"{corner.header} vdd"), corner.vdd, abs_tol=1e-6):
        raise RecheckError(f"{corner.header}: vdd {match.group(1)} differs from SIGNOFF_VDD {corner.vdd:g}")
    return corner


# ngspice runs

@dataclass
class Run:
    name: str
    sources: dict
    stop: float
    measures: list


def ramp(start, length, low, high, stop):
    return [(0.0, low), (start, low), (start + length, high), (stop, high)]


def steady(level, stop):
    return [(0.0, level), (stop, level)]


def pwl_text(points):
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


def source_name(port):
    return f"v{port.lower()}"


NETS = {"VDD": "vdd", "VSS": "0"}


def net(port):
    return NETS.get(port, port.lower())


def write_deck(folder, cell, corner, ports, runs, extra):
    lines = [
        f"* recheck of {cell} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        OPTIONS,
        "vsupply vdd 0 dc " + f"{corner.vdd:g}",
    ]
    driven = sorted({port for run in runs for port in run.sources})
    for port in driven:
        lines.append(f"{source_name(port)} {port.lower()} 0 pwl(0 0 1n 0)")
    lines.append(f"xdut {' '.join(net(port) for port in ports)} {cell}")
    lines += extra
    lines += [".control", "set num_threads=1"]
    for run in runs:
        for port in driven:
            points = run.sources.get(port)
            if points is None:
                raise RecheckError(f"run {run.name} leaves {port} undriven")
            lines.append(f"alter @{source_name(port)}[pwl] = [ {pwl_text(points)} ]")
        lines.append(f"tran 1p {run.stop:.6g}n 0 5p")
        for key, line in run.measures:
            lines.append(line)
        for key, line in run.measures:
            if key:
                lines.append(f'echo "RESULT {run.name} {key} $&{key}"')
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    path = folder / f"{cell}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


BAD_LINE = re.compile(r"error|failed|aborted|too small|singular|cannot|not found|unknown", re.I)


def run_ngspice(folder, deck, runs):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RecheckError("PDK_ROOT is not set")
    spiceinit = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise RecheckError(f"missing {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log_path = folder / (deck.stem + ".log")
    try:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                 capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise RecheckError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise RecheckError(f"ngspice took longer than {TIMEOUT} s on {deck}") from None
    log = process.stdout + process.stderr
    log_path.write_text(log)
    if process.returncode != 0:
        raise RecheckError(f"ngspice exited with {process.returncode}, see {log_path}")
    bad = [line.strip() for line in log.splitlines() if BAD_LINE.search(line)]
    if bad:
        raise RecheckError(f"ngspice reported {bad[0]!r}, see {log_path}")
    return read_results(process.stdout, runs, log_path)


def read_results(text, runs, log_path):
    found = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise RecheckError(f"unreadable line {line!r} in {log_path}")
        if (fields[1], fields[2]) in found:
            raise RecheckError(f"result {fields[2]} of run {fields[1]} appears twice in {log_path}")
        found[(fields[1], fields[2])] = fields[3]
    results = {}
    for run in runs:
        values = {}
        for key, _ in run.measures:
            if not key:
                continue
            if (run.name, key) not in found:
                raise RecheckError(f"no result {key} of run {run.name} in {log_path}")
            values[key] = number(found[(run.name, key)], f"{run.name} {key}")
        results[run.name] = values
    return results


def split_runs(runs, count):
    # longest first, each to the part with the least simulated time so far
    parts = [[] for _ in range(count)]
    totals = [0.0] * count
    for index in sorted(range(len(runs)), key=lambda index: -runs[index].stop):
        lightest = totals.index(min(totals))
        parts[lightest].append(index)
        totals[lightest] += runs[index].stop
    return [[runs[index] for index in sorted(part)] for part in parts if part]


def run_parts(folder, cell, corner, ports, runs, extra, count=PROCESSES):
    # The parts run side by side as single-threaded ngspice processes, each in its own folder.
    parts = split_runs(runs, count)
    jobs = []
    for number, part in enumerate(parts, 1):
        part_folder = folder / f"part{number}"
        part_folder.mkdir(parents=True, exist_ok=True)
        jobs.append((part_folder, write_deck(part_folder, cell, corner, ports, part, extra), part))
    results = {}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(run_ngspice, *job) for job in jobs]
        for future in futures:
            results.update(future.result())
    return results


# domino constraints

@dataclass
class Domino:
    cell: str
    # ports that carry no logic, with the cell that drives each
    bias: dict = field(default_factory=dict)
    # the CK fall of the characteriser's constraint bench for this cell, in ns
    clock_fall: float = CK_FALL


# The characteriser keeps CK high for 1.5 ns for both cells, because a rising input's setup
# reaches 0.8 to 0.9 ns at the slow corner.
DOMINOES = {
    DMUX8: Domino(DMUX8, clock_fall=CK_RISE + 1.5),
    SMUX16: Domino(SMUX16, {"VBK": LKREF}, CK_RISE + 1.5),
}


@dataclass
class Constraint:
    pin: str
    kind: str
    value: float
    pin_slew: float
    clock_slew: float


def partner(pin):
    return ("D" if pin[0] == "S" else "S") + pin[1:]


def domino_pins(ports, domino):
    selects = sorted((port for port in ports if re.fullmatch(r"S\d+", port)), key=lambda port: int(port[1:]))
    data = [partner(port) for port in selects]
    wanted = ["Y", "CK", *selects, *data, *domino.bias, "VDD", "VSS"]
    require_ports(ports, wanted, domino.cell)
    if not selects:
        raise RecheckError(f"{domino.cell} has no select ports")
    return selects + data


def bias_instances(netlist, domino):
    lines = []
    for pin, cell in domino.bias.items():
        ports = subckt_ports(netlist, cell)
        require_ports(ports, [pin, "VDD", "VSS"], cell)
        lines.append(f"xbias_{pin.lower()} {' '.join(net(port) for port in ports)} {cell}")
    return lines


def read_constraints(library, name, pins):
    cell = library.child("cell", name)
    constraints = []
    for pin in pins:
        group = cell.child("pin", pin)
        timings = [timing for timing in group.children("timing") if timing.attributes.get("related_pin") == ["CK"]]
        for kind, table_kind in CONSTRAINTS.items():
            chosen = [timing for timing in timings if timing.attributes.get("timing_type") == [kind]]
            if len(chosen) != 1:
                raise RecheckError(f"{name} pin {pin}: {len(chosen)} {kind} groups related to CK, expected 1")
            table_group = chosen[0].children(table_kind)
            if len(table_group) != 1:
                raise RecheckError(f"{name} pin {pin} {kind}: no {table_kind}")
            table = read_table(chosen[0], table_kind)
            if len(table.index_1) != 1 or len(table.index_2) != 1:
                raise RecheckError(f"{name} pin {pin} {kind}: {table_kind} is not 1x1")
            variables = template_variables(library, table_group[0].args[0]) if table_group[0].args else []
            slews = dict(zip(variables, [table.index_1[0], table.index_2[0]]))
            if set(slews) != {"constrained_pin_transition", "related_pin_transition"}:
                raise RecheckError(f"{name} pin {pin} {kind}: template variables {variables} are not the pin slews")
            constraints.append(Constraint(pin, kind, table.values[0][0],
                                          slews["constrained_pin_transition"], slews["related_pin_transition"]))
    return constraints


def shortened(value):
    return value - SHORTEN * abs(value)


def edge_time(kind, value, clock_fall=CK_FALL):
    # 50 % point of the moving pin
    return {
        "setup_falling": clock_fall - value,
        "hold_falling": clock_fall + value,
        "setup_rising": CK_RISE - value,
        "hold_rising": CK_RISE + value,
    }[kind]


def domino_run(constraint, value, label, pins, vdd, clock_fall=CK_FALL):
    ck_ramp = constraint.clock_slew / RAMP_SHARE
    pin_ramp = constraint.pin_slew / RAMP_SHARE
    middle = edge_time(constraint.kind, value, clock_fall)
    start = middle - pin_ramp / 2
    if start < EARLIEST_EDGE:
        raise RecheckError(f"{constraint.pin} {constraint.kind} {value:g} ns puts the edge before the bench starts")
    # Only hold_falling looks past the CK fall, so the other runs stop just after both edges.
    stop = max(clock_fall + ck_ramp / 2, start + pin_ramp) + (SETTLE if constraint.kind == "hold_falling" else TAIL)
    rising = constraint.kind.endswith("falling")
    sources = {port: steady(0.0, stop) for port in pins}
    sources[partner(constraint.pin)] = steady(vdd, stop)
    sources[constraint.pin] = ramp(start, pin_ramp, 0.0 if rising else vdd, vdd if rising else 0.0, stop)
    sources["CK"] = [(0.0, 0.0), (CK_RISE - ck_ramp / 2, 0.0), (CK_RISE + ck_ramp / 2, vdd),
                     (clock_fall - ck_ramp / 2, vdd), (clock_fall + ck_ramp / 2, 0.0), (stop, 0.0)]
    measures = [
        ("window_peak", f"meas tran window_peak max v(y) from={CK_RISE}n to={clock_fall}n"),
        ("late_peak", f"meas tran late_peak max v(y) from={CK_RISE}n to={stop:.6g}n"),
        ("rise_level", f"meas tran rise_level find v(y) at={CK_RISE}n"),
        ("fall_level", f"meas tran fall_level find v(y) at={clock_fall}n"),
    ]
    return Run(f"{constraint.pin}_{constraint.kind}_{label}", sources, stop, measures)


def domino_runs(constraints, pins, vdd, clock_fall=CK_FALL):
    runs = []
    for constraint in constraints:
        runs.append(domino_run(constraint, constraint.value, "stated", pins, vdd, clock_fall))
        if constraint.value != 0:
            runs.append(domino_run(constraint, shortened(constraint.value), "short", pins, vdd, clock_fall))
    return runs


def domino_level(kind, result):
    # A max measure only looks at time points inside its window, so the levels
    # interpolated at the window ends are added to the peaks.
    window = max(result["window_peak"], result["rise_level"], result["fall_level"])
    late = max(result["late_peak"], result["rise_level"])
    return {
        "setup_falling": window,
        "hold_falling": late,
        "setup_rising": window,
        "hold_rising": result["fall_level"],
    }[kind]


def works(kind, level, vdd):
    if kind in HIGH_KINDS:
        return level >= HIGH_LEVEL * vdd
    return level <= LOW_LEVEL * vdd


def judge_domino(constraints, results, vdd):
    failures = []
    comparisons = 0
    worst = {}
    for constraint in constraints:
        name = f"{constraint.pin}_{constraint.kind}"
        high = constraint.kind in HIGH_KINDS
        need = f"{'at least' if high else 'at most'} {(HIGH_LEVEL if high else LOW_LEVEL) * vdd:.3f} V"

        comparisons += 1
        level = domino_level(constraint.kind, results[f"{name}_stated"])
        keep_worst(worst, f"{constraint.kind}_stated_worst_pct", 100 * level / vdd, not high, constraint.pin)
        if not works(constraint.kind, level, vdd):
            failures.append(f"{constraint.pin} {constraint.kind} at the stated {constraint.value:g} ns: "
                            f"Y level {level:.3f} V, the cell needs {need}")

        comparisons += 1
        if constraint.value == 0:
            failures.append(f"{constraint.pin} {constraint.kind} is stated as 0 ns, which cannot be made shorter")
            continue
        short = shortened(constraint.value)
        level = domino_level(constraint.kind, results[f"{name}_short"])
        keep_worst(worst, f"{constraint.kind}_short_worst_pct", 100 * level / vdd, high, constraint.pin)
        if works(constraint.kind, level, vdd):
            failures.append(f"{constraint.pin} {constraint.kind} 30 % short at {short:g} ns still works: "
                            f"Y level {level:.3f} V")
    return failures, comparisons, worst


def keep_worst(worst, name, value, highest, pin):
    # the worst level is the one nearest its threshold
    if name not in worst or (value > worst[name][0] if highest else value < worst[name][0]):
        worst[name] = (value, pin)


def recheck_domino(domino, library, corner):
    ports = subckt_ports(corner.netlist, domino.cell)
    pins = domino_pins(ports, domino)
    extra = [*bias_instances(corner.netlist, domino), f"cload y 0 {DOMINO_LOAD}"]
    constraints = read_constraints(library, domino.cell, pins)
    runs = domino_runs(constraints, pins, corner.vdd, domino.clock_fall)
    results = run_parts(corner.folder, domino.cell, corner, ports, runs, extra)
    failures, comparisons, worst = judge_domino(constraints, results, corner.vdd)
    figures = {"comparisons": comparisons}
    for name, (value, pin) in sorted(worst.items()):
        figures[name] = value
    notes = [f"{name} comes from pin {pin}" for name, (value, pin) in sorted(worst.items())]
    return failures, figures, notes


# precharge arc from the clock stopped high

# the CK to Y fall entry that is simulated again: the fourth slew and the first load of the
# table, where the split cell's delay depends most on how long CK was high
PRECHARGE_POINT = (3, 0)
PRECHARGE_START = 0.1
PRECHARGE_AFTER = 2.0
PRECHARGE_TOLERANCE = 0.05
PRECHARGE_FLOOR = 0.002
PRECHARGE_BRANCH = 0


@dataclass
class Precharge:
    slew: float
    load: float
    delay: float


def read_precharge(library, name, point=PRECHARGE_POINT):
    """The CK to Y fall entry of a domino cell at one slew and load index."""
    cell = library.child("cell", name)
    pin = cell.child("pin", "Y")
    chosen = [timing for timing in pin.children("timing")
              if timing.attributes.get("related_pin") == ["CK"] and timing.children("cell_fall")]
    if len(chosen) != 1:
        raise RecheckError(f"{name} pin Y: {len(chosen)} CK timing groups with a cell_fall, expected 1")
    table = read_table(chosen[0], "cell_fall")
    group = chosen[0].children("cell_fall")[0]
    variables = template_variables(library, group.args[0]) if group.args else []
    if variables != ["input_net_transition", "total_output_net_capacitance"]:
        raise RecheckError(f"{name} CK to Y cell_fall: template variables {variables} are not slew and load")
    row, column = point
    if row >= len(table.index_1) or column >= len(table.index_2):
        raise RecheckError(f"{name} CK to Y cell_fall has no entry {row}, {column}")
    return Precharge(table.index_1[row], table.index_2[column], table.values[row][column])


def precharge_run(figure, pins, vdd):
    """CK falls from the DC state with CK high and one branch on, as after a clock stopped high."""
    length = figure.slew / RAMP_SHARE
    stop = PRECHARGE_START + length + PRECHARGE_AFTER
    sources = {port: steady(0.0, stop) for port in pins}
    for port in (f"S{PRECHARGE_BRANCH}", f"D{PRECHARGE_BRANCH}"):
        sources[port] = steady(vdd, stop)
    sources["CK"] = ramp(PRECHARGE_START, length, vdd, 0.0, stop)
    half = vdd / 2
    measures = [
        ("before", f"meas tran before find v(y) at={PRECHARGE_START}n"),
        ("delay", f"meas tran delay trig v(ck) val={half:.6g} fall=1 targ v(y) val={half:.6g} fall=1"),
    ]
    return Run("precharge", sources, stop, measures)


def judge_precharge(figure, result, vdd):
    failures = []
    if result["before"] < HIGH_LEVEL * vdd:
        failures.append(f"Y is at {result['before']:.3f} V before CK falls, so the cell had not evaluated")
    # ngspice measures in s, the Liberty tables are in ns
    simulated = result["delay"] * 1e9
    stated = figure.delay
    if simulated <= 0:
        failures.append(f"CK to Y fall measured as {simulated * 1000:.1f} ps")
        return failures, {"precharge_table_ps": stated * 1000, "precharge_ngspice_ps": simulated * 1000}
    # signed as signoff prints it: the table against ngspice
    error = 100 * (stated - simulated) / simulated
    if abs(stated - simulated) > max(PRECHARGE_TOLERANCE * simulated, PRECHARGE_FLOOR):
        failures.append(f"CK to Y fall at {figure.slew:g} ns and {figure.load * 1000:g} fF: the table gives "
                        f"{stated * 1000:.1f} ps, the clock stopped high {simulated * 1000:.1f} ps ({error:+.1f} %)")
    figures = {"precharge_table_ps": stated * 1000, "precharge_ngspice_ps": simulated * 1000,
               "precharge_error_pct": error}
    return failures, figures


def recheck_precharge(domino, library, corner):
    ports = subckt_ports(corner.netlist, domino.cell)
    pins = domino_pins(ports, domino)
    figure = read_precharge(library, domino.cell)
    extra = [*bias_instances(corner.netlist, domino), f"cload y 0 {figure.load:g}p"]
    run = precharge_run(figure, pins, corner.vdd)
    folder = corner.folder / "precharge"
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(folder, domino.cell, corner, ports, [run], extra)
    results = run_ngspice(folder, deck, [run])
    failures, figures = judge_precharge(figure, results["precharge"], corner.vdd)
    return failures, figures, [f"branch {PRECHARGE_BRANCH} on, CK high from the start"]


# tri-state disable and off-state capacitance

@dataclass
class TristateFigures:
    disable_rise: float
    disable_fall: float
    slew_rise: float
    slew_fall: float
    capacitance: float
    rise_capacitance: float
    fall_capacitance: float


def read_tristate(library, name=TINV):
    cell = library.child("cell", name)
    pin = cell.child("pin", "Y")
    if pin.attributes.get("three_state") != ["!EN"]:
        raise RecheckError(f"{name} pin Y: three_state is {pin.attributes.get('three_state')}, expected !EN")
    timings = [timing for timing in pin.children("timing")
               if timing.attributes.get("related_pin") == ["EN"]
               and timing.attributes.get("timing_type") == ["three_state_disable"]]
    if len(timings) != 1:
        raise RecheckError(f"{name} pin Y: {len(timings)} three_state_disable groups related to EN, expected 1")
    rise = read_table(timings[0], "cell_rise")
    fall = read_table(timings[0], "cell_fall")
    where = f"{name} pin Y"
    return TristateFigures(rise.values[0][0], fall.values[0][0], rise.index_1[0], fall.index_1[0],
                           number(pin.attribute("capacitance"), f"{where} capacitance"),
                           number(pin.attribute("rise_capacitance"), f"{where} rise_capacitance"),
                           number(pin.attribute("fall_capacitance"), f"{where} fall_capacitance"))


def disable_run(name, a_level, slew, vdd):
    length = slew / RAMP_SHARE
    stop = DISABLE_STOP
    sources = {
        "A": steady(a_level, stop),
        "EN": ramp(DISABLE_START, length, vdd, 0.0, stop),
        "Y": steady(vdd / 2, stop),
    }
    measures = [
        ("held", f"meas tran held avg i(vy) from={HELD_WINDOW[0]:.6g}n to={HELD_WINDOW[1]:.6g}n"),
        ("", f"let target = {HELD_SHARE}*held"),
        ("release", f"meas tran release when i(vy)=$&target cross=1 from={DISABLE_START}n"),
        ("half", f"meas tran half when v(en)={vdd / 2:.6g} fall=1"),
    ]
    return Run(name, sources, stop, measures)


def offcap_run(name, a_level, rising, vdd):
    length = OFFCAP_SLEW / RAMP_SHARE
    end = OFFCAP_START + length + OFFCAP_TAIL
    stop = end + 0.05
    sources = {
        "A": steady(a_level, stop),
        "EN": steady(0.0, stop),
        "Y": ramp(OFFCAP_START, length, 0.0 if rising else vdd, vdd if rising else 0.0, stop),
    }
    measures = [("charge", f"meas tran charge integ i(vy) from={OFFCAP_FROM}n to={end:.6g}n")]
    return Run(name, sources, stop, measures)


def tristate_runs(figures, vdd):
    return [
        disable_run("zero_to_z", vdd, figures.slew_rise, vdd),
        disable_run("one_to_z", 0.0, figures.slew_fall, vdd),
        offcap_run("cap_rise_a0", 0.0, True, vdd),
        offcap_run("cap_rise_a1", vdd, True, vdd),
        offcap_run("cap_fall_a0", 0.0, False, vdd),
        offcap_run("cap_fall_a1", vdd, False, vdd),
    ]


def delay_misses(simulated, stated):
    error = abs(simulated - stated)
    return error > DELAY_TOLERANCE * abs(stated) and error > DELAY_FLOOR


def percent(simulated, stated):
    return 100 * abs(simulated - stated) / abs(stated) if stated else math.inf


def judge_tristate(figures, results, vdd):
    failures = []
    out = {}
    simulated = {}
    # ngspice gives seconds and coulombs, Liberty ns and pF
    edges = [("zero_to_z", "cell_rise", figures.disable_rise, -1), ("one_to_z", "cell_fall", figures.disable_fall, 1)]
    for run, table, stated, sign in edges:
        result = results[run]
        # The cell sinks current from Y for the 0-to-Z edge and sources it for
        # the 1-to-Z edge, so the held current's sign tells a swapped A level.
        if result["held"] * sign <= 0:
            failures.append(f"{run}: held current {result['held']:.3g} A flows the wrong way for this edge")
        delay = (result["release"] - result["half"]) * 1e9
        simulated[run] = delay
        out[f"{run}_ps"] = 1000 * delay
        out[f"{run}_error_pct"] = percent(delay, stated)
        if delay_misses(delay, stated):
            failures.append(f"{run}: {1000 * delay:.2f} ps simulated, {table} gives {1000 * stated:.2f} ps")
    out["worst_disable_error_pct"] = max(out["zero_to_z_error_pct"], out["one_to_z_error_pct"])

    rise, fall = abs(figures.disable_rise), abs(figures.disable_fall)
    if max(rise, fall) > SENSE_RATIO * min(rise, fall):
        one, zero = simulated["one_to_z"], simulated["zero_to_z"]
        if abs(one - figures.disable_rise) < abs(one - figures.disable_fall):
            failures.append(f"one_to_z: {1000 * one:.2f} ps is nearer cell_rise than cell_fall, "
                            "the edges look swapped")
        if abs(zero - figures.disable_fall) < abs(zero - figures.disable_rise):
            failures.append(f"zero_to_z: {1000 * zero:.2f} ps is nearer cell_fall than cell_rise, "
                            "the edges look swapped")
    else:
        # Closer delays would let a swapped edge pass this check, so it fails.
        failures.append(f"cell_rise {1000 * rise:.2f} ps and cell_fall {1000 * fall:.2f} ps are within "
                        f"{SENSE_RATIO:g}x, so the edge sense cannot be told apart")

    rise_cap = (abs(results["cap_rise_a0"]["charge"]) + abs(results["cap_rise_a1"]["charge"])) / (2 * vdd)
    fall_cap = (abs(results["cap_fall_a0"]["charge"]) + abs(results["cap_fall_a1"]["charge"])) / (2 * vdd)
    mean = (rise_cap + fall_cap) / 2
    for label, value, stated in [("offcap", mean, figures.capacitance),
                                 ("offcap_rise", rise_cap, figures.rise_capacitance),
                                 ("offcap_fall", fall_cap, figures.fall_capacitance)]:
        out[f"{label}_ff"] = value * 1e15
        error = percent(value * 1e12, stated)
        out[f"{label}_error_pct"] = error
        if not error <= 100 * CAP_TOLERANCE:
            failures.append(f"{label}: {value * 1e15:.3f} fF simulated, Liberty gives {stated * 1e3:.3f} fF")
    return failures, out


def recheck_tristate(library, corner, name=TINV):
    ports = subckt_ports(corner.netlist, name)
    require_ports(ports, ["Y", "A", "EN", "VDD", "VSS"], name)
    figures = read_tristate(library, name)
    runs = tristate_runs(figures, corner.vdd)
    deck = write_deck(corner.folder, name, corner, ports, runs, [])
    results = run_ngspice(corner.folder, deck, runs)
    failures, out = judge_tristate(figures, results, corner.vdd)
    return failures, out, []


# drive of abwide_tinv_x4 against abwide_tinv_x2

DRIVE_TOLERANCE = 0.2
DRIVE_EDGES = ("rise", "fall")


def drive_slope(library, name):
    """Output resistance from A to Y, in kohm: the delay's slope over the two largest loads at the first slew."""
    cell = library.child("cell", name)
    pin = cell.child("pin", "Y")
    chosen = [timing for timing in pin.children("timing")
              if timing.attributes.get("related_pin") == ["A"]
              and timing.attributes.get("timing_type", ["combinational"]) == ["combinational"]]
    if len(chosen) != 1:
        raise RecheckError(f"{name} pin Y: {len(chosen)} combinational groups related to A, expected 1")
    slopes = {}
    for edge in DRIVE_EDGES:
        table = read_table(chosen[0], f"cell_{edge}")
        if len(table.index_2) < 2:
            raise RecheckError(f"{name} A to Y cell_{edge} has fewer than two loads")
        step = table.index_2[-1] - table.index_2[-2]
        slope = (table.values[0][-1] - table.values[0][-2]) / step
        if step <= 0 or slope <= 0:
            raise RecheckError(f"{name} A to Y cell_{edge}: no rising delay over the two largest loads")
        slopes[edge] = slope
    return slopes


def drive_lines(ports, vdd):
    """One operating point: each cell enabled, Y held at VDD/2, A set to pull it up (rise) or down (fall).

    ports maps each cell to its subcircuit's port order."""
    lines = [f"vhalf half 0 dc {vdd / 2:g}", f"ven en 0 dc {vdd:g}", "vlow low 0 dc 0", f"vhigh high 0 dc {vdd:g}"]
    measures = []
    for name, order in ports.items():
        for edge in DRIVE_EDGES:
            tag = f"{name.split('_')[-1]}_{edge}"
            nets = {"Y": f"y_{tag}", "A": "low" if edge == "rise" else "high", "EN": "en", "VDD": "vdd", "VSS": "0"}
            lines += [f"vy_{tag} y_{tag} half dc 0", f"x_{tag} {' '.join(nets[port] for port in order)} {name}"]
            measures.append((tag, f"i(vy_{tag})"))
    return lines, measures


def judge_drive(slopes, currents):
    """The Liberty's drive ratio of x4 to x2 against the ratio of their output currents."""
    failures, figures = [], {}
    for edge in DRIVE_EDGES:
        stated = slopes[TINV][edge] / slopes[TINV_X4][edge]
        small, large = abs(currents[f"x2_{edge}"]), abs(currents[f"x4_{edge}"])
        if small <= 0:
            failures.append(f"abwide_tinv_x2 drives no current at VDD/2 ({edge})")
            continue
        simulated = large / small
        figures[f"drive_ratio_{edge}_liberty"] = stated
        figures[f"drive_ratio_{edge}_ngspice"] = simulated
        if abs(stated - simulated) > DRIVE_TOLERANCE * simulated:
            failures.append(f"{edge}: the tables give abwide_tinv_x4 {stated:.2f} times the drive of abwide_tinv_x2, "
                            f"the output currents at VDD/2 {simulated:.2f} times")
    return failures, figures


def recheck_drive(library, corner):
    ports = {}
    for name in (TINV, TINV_X4):
        ports[name] = subckt_ports(corner.netlist, name)
        require_ports(ports[name], ["Y", "A", "EN", "VDD", "VSS"], name)
    slopes = {name: drive_slope(library, name) for name in ports}
    lines, measures = drive_lines(ports, corner.vdd)
    folder = corner.folder / "drive"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "drive.sp"
    deck.write_text("\n".join([
        f"* drive of {TINV_X4} against {TINV} at {corner.name}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f"vsupply vdd 0 dc {corner.vdd:g}",
        *lines,
        ".control", "set num_threads=1", "op",
        *[f'echo "RESULT drive {tag} $&{probe}"' for tag, probe in measures],
        "quit", ".endc", ".end",
    ]) + "\n")
    results = run_ngspice(folder, deck, [Run("drive", {}, 0.0, [(tag, "") for tag, _ in measures])])["drive"]
    failures, figures = judge_drive(slopes, results)
    return failures, figures, []


# entry

CHECKS = {TINV: recheck_tristate, TINV_X4: partial(recheck_tristate, name=TINV_X4), **{name: partial(recheck_domino, domino) for name, domino in DOMINOES.items()}}


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(CHECKS))
    parser.add_argument("--drive", action="store_true",
                        help="compare the drive ratio of abwide_tinv_x4 to abwide_tinv_x2 with their output currents")
    parser.add_argument("--precharge", action="store_true",
                        help="compare a domino cell's CK to Y fall with a run from the clock stopped high")
    parser.add_argument("--liberty", help="Liberty file, by default build/lib/abwide_CORNER.lib")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    try:
        corner = read_corner(environ)
        corner.folder.mkdir(parents=True, exist_ok=True)
        liberty_path = Path(args.liberty) if args.liberty else ROOT / "build" / "lib" / f"abwide_{corner.name}.lib"
        library = read_liberty(liberty_path)
        check_conditions(library, corner.vdd, corner.temp)
        if args.drive:
            if args.cell != TINV_X4:
                raise RecheckError(f"the drive check is of {TINV_X4}, not {args.cell}")
            failures, figures, notes = recheck_drive(library, corner)
        elif args.precharge:
            if args.cell not in DOMINOES:
                raise RecheckError(f"{args.cell} has no precharge arc")
            failures, figures, notes = recheck_precharge(DOMINOES[args.cell], library, corner)
        else:
            failures, figures, notes = CHECKS[args.cell](library, corner)
    except RecheckError as error:
        print(f"recheck: error: {error}", file=sys.stderr)
        return 2

    print(f"recheck of {args.cell} at {corner.name} against {liberty_path}")
    for note in notes:
        print(note)
    for failure in failures:
        print(f"FAIL {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"failures = {len(failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
