"""ngspice decks on extracted netlists, and the runs that read their results."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# hang guard in seconds, far above the longest run; searches stop by their step count
TIMEOUT = 900

RESULT = re.compile(r"^RESULT (\S+) (\S+)$")
ERROR = re.compile(r"^\s*(error|fatal)\b", re.I)


class SimulationError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise SimulationError(f"PDK_ROOT holds no {KIT}")
    return Path(root)


def subckt_ports(netlist, cell):
    """Port order of the cell in an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SimulationError(f"missing netlist {path}; run signoff extract first")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SimulationError(f"{path}: no .subckt {cell}")
    return match.group(1).split()


def node(pin):
    return pin.lower()


def pwl(points):
    """A pwl vector for alter: pairs of time and level, held after the last."""
    values = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"[ {values} ]"


def models(corner):
    # the thick-oxide library serves the capacitor of abwide_lkref
    return [f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerMOShv.lib mos_{corner.process}"]


def header(title, corner, netlist, cell, ports, inputs, outputs, driven=(), fixture=()):
    """Deck lines up to .control: models, supplies, a source on every input and a load on every output.

    fixture holds lines for the cells that bias ports outside inputs and outputs.
    """
    lines = [
        f"* {title}",
        *models(corner),
        f".temp {corner.temp:g}",
        f".include {Path(netlist).resolve()}",
        # without the tight charge and truncation tolerances a 40 ps edge on a few fF comes out 4 % slow
        ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
        f"vvdd vdd 0 {corner.vdd:g}",
        "vvss vss 0 0",
    ]
    for pin in (*inputs, *driven):
        lines.append(f"v_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)")
    for pin in outputs:
        if pin not in driven:
            lines.append(f"c_{node(pin)} {node(pin)} 0 1f")
    lines += list(fixture)
    lines.append(f"xdut {' '.join(node(port) for port in ports)} {cell}")
    return lines


def bias_lines(pin, cell, netlist):
    """The include and the instance of the cell that drives pin; its other ports are supplies."""
    ports = subckt_ports(netlist, cell)
    if pin not in ports:
        raise SimulationError(f"{netlist}: {cell} has no port {pin}")
    unknown = set(ports) - {pin, "VDD", "VSS"}
    if unknown:
        raise SimulationError(f"{netlist}: {cell} port {' '.join(sorted(unknown))} is neither {pin} nor a supply")
    nodes = " ".join(node(port) for port in ports)
    return f".include {Path(netlist).resolve()}", f"xbias_{node(pin)} {nodes} {cell}"


def run(folder, deck, timeout=TIMEOUT):
    """Run one deck in its own folder and return its RESULT lines as floats."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    root = pdk_root()
    spiceinit = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"missing {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(root), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{folder}: ngspice did not finish in {timeout} s") from error
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)

    errors = [line.strip() for line in log.splitlines() if ERROR.match(line)]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"ngspice exited with {proc.returncode}"
        raise SimulationError(f"{folder}: {first}, see {folder / 'ngspice.log'}")
    return parse(proc.stdout, folder)


def parse(text, where):
    results = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SimulationError(f"{where}: unparsed line {line.strip()!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{where}: {name} is {value!r}, not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{where}: {name} is {value!r}, not a number")
        if name in results:
            raise SimulationError(f"{where}: {name} printed twice")
        results[name] = number
    return results


def final_point(path):
    """The last point of an ASCII raw file: each voltage by its name, as v(x0.y); the simulator's own
    device nodes, whose names hold a '#', are left out."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SimulationError(f"{path}: not an ASCII raw file") from None
    names = []
    for line in lines[first:first + count]:
        fields = line.split()
        if len(fields) != 3:
            raise SimulationError(f"{path}: unparsed variable line {line.strip()!r}")
        names.append((fields[1], fields[2]))
    body = [line.split() for line in lines[values:] if line.strip()]
    if len(body) < count or len(body) % count:
        raise SimulationError(f"{path}: {len(body)} value lines for {count} variables")
    last = body[-count:]
    if len(last[0]) != 2:
        raise SimulationError(f"{path}: unparsed point line {' '.join(last[0])!r}")
    found = {}
    for (name, kind), fields in zip(names, [last[0][1:], *last[1:]]):
        if len(fields) != 1:
            raise SimulationError(f"{path}: unparsed value of {name}")
        try:
            value = float(fields[0])
        except ValueError:
            raise SimulationError(f"{path}: {name} is {fields[0]!r}, not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}: {name} is {fields[0]!r}, not a number")
        if kind == "voltage" and "#" not in name:
            found[name] = value
    return found


def expect(results, names, where):
    """The named results, failing on the first one that ngspice did not print."""
    for name in names:
        if name not in results:
            raise SimulationError(f"{where}: no result {name}")
    return [results[name] for name in names]
