#!/usr/bin/env python3
"""Keeper current of one abwide_smux16_x1 half against the off current of its select devices, with VBK from abwide_lkref."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

CELL = "abwide_smux16_x1"
REFERENCE = "abwide_lkref"
LOAD = "abwide_inv_x1"
KEEPER_NET = "a1"
HALF_SELECTS = [f"S{index}" for index in range(8)]
OTHER_SELECTS = [f"S{index}" for index in range(8, 16)]
TIMEOUT = 600
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SPICE_USERINIT_DIR"]
BAD_LINE = re.compile(r"error|failed|aborted|too small|singular|cannot|not found|unknown", re.I)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# netlist

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise BenchError("the netlist starts with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def find_subckt(lines, cell):
    """(index of .subckt, index of .ends, ports) of the cell."""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if start is not None:
                raise BenchError(f"{cell} is defined twice")
            start = index
        elif keyword == ".ends" and start is not None and end is None:
            end = index
    if start is None or end is None:
        raise BenchError(f"no complete .subckt {cell} in the netlist")
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    return start, end, ports


def port_named(ports, name):
    found = [port for port in ports if port.lower() == name.lower()]
    if len(found) != 1:
        raise BenchError(f"the ports of {CELL} hold {name} {len(found)} times")
    return found[0]


def devices(lines, start, end):
    """(line index, drain, gate, source, model) of every MOS in the subcircuit, nets in lower case."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if len(words) < 6 or words[0][0].lower() not in "xm":
            continue
        drain, gate, source = (word.lower() for word in (words[1], words[2], words[3]))
        found.append((index, drain, gate, source, words[5].lower()))
    return found


def keeper_devices(found, ports):
    """[(line index, terminal index)] of every NMOS with its gate on VBK between a1 and VSS."""
    gate = port_named(ports, "VBK").lower()
    ground = port_named(ports, "VSS").lower()
    keepers = []
    for index, drain, device_gate, source, model in found:
        if "nmos" in model and device_gate == gate and {drain, source} == {KEEPER_NET, ground}:
            keepers.append((index, 1 if drain == KEEPER_NET else 3))
    if not keepers:
        raise BenchError(f"no NMOS in {CELL} has its gate on VBK, one side on {KEEPER_NET} and the other on VSS")
    return keepers


def select_devices(found, ports):
    """[(line index, terminal index)] of the NMOS of S0 to S7, each with one side on a1."""
    half = {port_named(ports, name).lower(): name for name in HALF_SELECTS}
    other = {port_named(ports, name).lower(): name for name in OTHER_SELECTS}
    selects = []
    seen = set()
    for index, drain, gate, source, model in found:
        on_a1 = [drain == KEEPER_NET, source == KEEPER_NET]
        if gate in other and any(on_a1):
            raise BenchError(f"a device of {other[gate]} touches {KEEPER_NET}, which belongs to S0 to S7")
        if gate not in half:
            continue
        if "nmos" not in model:
            raise BenchError(f"a device on {half[gate]} is a {model}, not an NMOS")
        if all(on_a1):
            raise BenchError(f"a device of {half[gate]} has both sides on {KEEPER_NET}")
        if not any(on_a1):
            raise BenchError(f"a device of {half[gate]} runs from {drain} to {source}, not to {KEEPER_NET}")
        selects.append((index, 1 if on_a1[0] else 3))
        seen.add(half[gate])
    missing = [name for name in HALF_SELECTS if name not in seen]
    if missing:
        raise BenchError(f"no NMOS of {', '.join(missing)} in {CELL} has a side on {KEEPER_NET}")
    return selects


def probed_netlist(text):
    """The netlist with a zero-volt source on the a1 side of every keeper and select device of half 1,
    the ports, and the names of the keeper and select sources. Both read positive for the normal flow."""
    lines = logical_lines(text)
    start, end, ports = find_subckt(lines, CELL)
    found = devices(lines, start, end)
    taken = set(" ".join(lines[start + 1:end]).lower().split())
    sources = {"keeper": [], "select": []}
    probes = []
    for kind, group in (("keeper", keeper_devices(found, ports)), ("select", select_devices(found, ports))):
        for number, (index, terminal) in enumerate(group):
            net, source = f"{KEEPER_NET}_{kind}{number}", f"v{kind}{number}"
            if net in taken or source in taken:
                raise BenchError(f"{CELL} already has a net or device named {net} or {source}")
            words = lines[index].split()
            words[terminal] = net
            lines[index] = " ".join(words)
            # The keeper draws current out of a1, and the selects feed it.
            if kind == "keeper":
                probes.append(f"{source} {KEEPER_NET} {net} 0")
            else:
                probes.append(f"{source} {net} {KEEPER_NET} 0")
            sources[kind].append(source)
    lines[end:end] = probes
    return "\n".join(lines) + "\n", ports, sources["keeper"], sources["select"]


# deck

def instance_nets(ports):
    nets = []
    for port in ports:
        name = port.upper()
        if name in ("Y", "CK", "VBK", "VDD"):
            nets.append(name.lower())
        elif name == "VSS":
            nets.append("0")
        elif re.fullmatch(r"[SD]\d+", name):
            nets.append("low")
        else:
            raise BenchError(f"{CELL} has a port {port} that the bench does not drive")
    return nets


def deck_text(header, netlist, ports, sources):
    # The clock is stopped high, so the header holds t1 at vdd and every select and data device is off.
    return "\n".join([
        f"* {CELL} keeper against the select devices of one half",
        f".include {header}",
        f".include {netlist}",
        "* The currents are femtoamperes at -40 C, where gmin stepping with the default gmin can end at a wrong VBK.",
        ".options gmin=1e-18 abstol=1e-18",
        "vdd vdd 0 {vdd}",
        "vck ck 0 {vdd}",
        "vlow low 0 0",
        f"xref vbk vdd 0 {REFERENCE}",
        f"xdut {' '.join(instance_nets(ports))} {CELL}",
        "cy y 0 5f",
        f"xload load y vdd 0 {LOAD}",
        f"eforce xdut.{KEEPER_NET} 0 vbk 0 1",
        ".control",
        "set num_threads=1",
        "op",
        *[f"let {source} = i(v.xdut.{source})" for source in sources],
        "let level = v(vbk)",
        *[f'echo "{source}_amps = $&{source}"' for source in sources],
        'echo "vbk_volts = $&level"',
        ".endc",
        ".end",
    ]) + "\n"


def run_ngspice(folder, deck):
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice took longer than {TIMEOUT} s on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}, see {log}")
    bad = [line.strip() for line in text.splitlines() if BAD_LINE.search(line)]
    if bad:
        raise BenchError(f"ngspice reported {bad[0]!r}, see {log}")
    return done.stdout


# figures

def read_values(text, names):
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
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


def figures(values, keepers, selects):
    # Every probe must carry current the expected way, or a wrong sign could cancel into a good ratio.
    for source in keepers:
        if values[f"{source}_amps"] <= 0:
            raise BenchError(f"keeper probe {source} reads {values[f'{source}_amps']:.4g} A, not out of {KEEPER_NET}")
    for source in selects:
        if values[f"{source}_amps"] <= 0:
            raise BenchError(f"select probe {source} reads {values[f'{source}_amps']:.4g} A, not into {KEEPER_NET}")
    keeper = sum(values[f"{source}_amps"] for source in keepers)
    selected = sum(values[f"{source}_amps"] for source in selects)
    return {
        "keeper_pa": keeper * 1e12,
        "select_pa": selected * 1e12,
        "keeper_ratio": keeper / selected,
    }


def main(environ=None):
    environ = os.environ if environ is None else environ
    try:
        missing = [name for name in ENVIRONMENT if not environ.get(name)]
        if missing:
            raise BenchError(f"the environment lacks {', '.join(missing)}")
        folder = Path(environ["SIGNOFF_DIR"])
        header = Path(environ["SIGNOFF_HEADER"])
        source = Path(environ["SIGNOFF_NETLIST"])
        netlist, ports, keepers, selects = probed_netlist(source.read_text())
        probed = folder / "keeper_cells.spice"
        probed.write_text(netlist)
        deck = folder / "keeper_ratio.sp"
        deck.write_text(deck_text(header.resolve(), probed.resolve(), ports, keepers + selects))
        names = [f"{source}_amps" for source in keepers + selects] + ["vbk_volts"]
        values = read_values(run_ngspice(folder, deck), names)
        results = figures(values, keepers, selects)
    except (BenchError, OSError) as error:
        print(f"keeper_ratio: error: {error}", file=sys.stderr)
        return 2
    print(f"{len(keepers)} keeper and {len(selects)} select device(s) probed at vbk = {values['vbk_volts']:.4g} V")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
