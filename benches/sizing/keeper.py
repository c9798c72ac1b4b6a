#!/usr/bin/env python3
"""Keeper sizing and charge sharing runs for abwide_dmux8_x1, with parse and sanity runs of the first cells."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = "ihp-sg13g2"
BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parents[1]
CELLS = ROOT / "cells"
BUILD = ROOT / "build" / "sizing"
WORKERS = 2
TIMEOUT = 600

SELECTS = [f"S{i}" for i in range(8)]
DATA = [f"D{i}" for i in range(8)]
PORTS = {
    "abwide_inv_x1": ["Y", "A", "VDD", "VSS"],
    "abwide_tap": ["VDD", "VSS"],
    "abwide_fill_x1": ["VDD", "VSS"],
    "abwide_fill_x2": ["VDD", "VSS"],
    "abwide_fill_x4": ["VDD", "VSS"],
    "abwide_tinv_x2": ["Y", "A", "EN", "VDD", "VSS"],
    "abwide_dmux8_x1": ["Y", "CK", *SELECTS, *DATA, "VDD", "VSS"],
}
DEVICES = {
    "abwide_inv_x1": 2,
    "abwide_tap": 0,
    "abwide_fill_x1": 0,
    "abwide_fill_x2": 0,
    "abwide_fill_x4": 0,
    "abwide_tinv_x2": 10,
    "abwide_dmux8_x1": 21,
}

# limits
UNA_MIN = 0.36
UNA_MAX = 0.40
UNA_SPLIT = 0.01
HOLD_LEVEL = 0.9
SHARE_LEVEL = 0.1
LEVEL_MARGIN = 0.05
BISECTION_STEPS = 8

SIZING = ("tt", 110, 1.2)
SLOW = ("ss", 125, 1.08)
STUDY = [("tt", 110, 1.2), ("tt", -40, 1.2), ("ss", 110, 1.2), ("ss", -40, 1.2)]
SANITY = ("tt", 25, 1.2)
SHARE = [SIZING, SLOW]

KEEPER_KEYS = ["vdd", "tck", "tdrop", "ck_fall", "delay", "hold_rise", "hold_min", "hold_fall",
               "closest", "closest_vn", "bracket", "una", "una_step"]
MIDDLES = [f"x{i}" for i in range(7)]
SHARE_KEYS = ["vdd", "y_peak", "dyn_min", *MIDDLES]
SANITY_KEYS = ["inv_high", "inv_low", "inv_fall", "inv_rise",
               "tinv_high", "tinv_low", "tinv_off_a_low", "tinv_off_a_high", "tinv_fall", "tinv_rise", "bias"]


# the deck presets these to -1, which reports a failed measure
EXPECTED_ERROR = re.compile(r"Error: measure\s+(delay|hold_rise|hold_fall)\b")


class BenchError(Exception):
    pass


# run folders

def tag(value):
    text = f"{value:g}" if isinstance(value, float) else str(value)
    return text.replace("-", "m").replace(".", "p")


def condition_name(corner, temp, vdd):
    return f"{corner}_{tag(temp)}c_{vdd:.2f}v".replace(".", "p")


def fresh_folder(name):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(pdk_root()) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError(f"missing {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    return root


def write_corner(folder, corner, temp, vdd):
    (folder / "corner.inc").write_text(
        f"* {corner}, {temp} C, {vdd} V\n"
        f".lib cornerMOSlv.lib mos_{corner}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n")


# CDL handling

def cdl_path(cell):
    path = CELLS / f"{cell}.cdl"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path


def read_keeper(path):
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper() == "MK":
            sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            return micron(sizes["w"]), micron(sizes["l"])
    raise BenchError(f"no keeper MK in {path}")


def micron(text):
    match = re.fullmatch(r"([0-9.]+)u", text)
    if not match:
        raise BenchError(f"size {text!r} is not written in um")
    return float(match.group(1))


def convert(cell, folder, keeper=None):
    # The kit's sg13_lv_nmos and sg13_lv_pmos are subcircuits in ngspice, so the
    # copy calls them as X instances. A keeper override changes MK in the copy
    # only, and a width of 0 leaves MK out.
    source = cdl_path(cell)
    lines = []
    replaced = False
    for line in source.read_text().splitlines():
        if line[:1] in ("M", "m"):
            fields = line.split()
            if keeper and fields[0].upper() == "MK":
                replaced = True
                if keeper[0] == 0:
                    continue
                fields = [resize(field, keeper) for field in fields]
            line = "X" + " ".join(fields)[1:]
        lines.append(line)
    if keeper and not replaced:
        raise BenchError(f"no keeper MK in {source}")
    (folder / source.name).write_text("\n".join(lines) + "\n")


def resize(field, keeper):
    width, length = keeper
    if field.startswith("w="):
        return f"w={width:.2f}u"
    if field.startswith("l="):
        return f"l={length:.2f}u"
    return field


def read_subckt(cell):
    text = cdl_path(cell).read_text()
    header = re.search(r"^\.SUBCKT\s+(\S+)\s+(.*)$", text, re.M)
    pininfo = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not header or header.group(1) != cell:
        raise BenchError(f"{cell}: no .SUBCKT {cell} line")
    if not pininfo:
        raise BenchError(f"{cell}: no *.PININFO line")
    ports = header.group(2).split()
    pins = dict(item.split(":") for item in pininfo.group(1).split())
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Mm":
            continue
        sizes = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices[fields[0][1:].lower()] = (fields[5], fields[1:5], micron(sizes["w"]), micron(sizes["l"]))
    return ports, pins, devices


# ngspice

def run_ngspice(folder, deck, keys):
    env = dict(os.environ, PDK=KIT, PDK_ROOT=pdk_root(), OMP_NUM_THREADS="1")
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError as error:
        raise BenchError(f"ngspice not found: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{folder.name}: ngspice timed out") from error
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if re.match(r"\s*error", line, re.I) and not EXPECTED_ERROR.search(line)]
    if proc.returncode != 0 or errors:
        first = errors[0] if errors else f"ngspice exited with {proc.returncode}"
        raise BenchError(f"{folder.name}: {first}, see {folder / 'ngspice.log'}")

    found = dict(re.findall(r"^RESULT (\w+)=(.*)$", proc.stdout, re.M))
    results = {}
    for key in keys:
        if key not in found:
            raise BenchError(f"{folder.name}: no result {key}, see {folder / 'ngspice.log'}")
        try:
            results[key] = float(found[key])
        except ValueError:
            results[key] = math.nan
        # nan parses as a float and passes any < or <= limit test
        if not math.isfinite(results[key]):
            raise BenchError(f"{folder.name}: result {key}={found[key]!r} is not a number")
    return results, log


# keeper runs

def keeper_run(corner, temp, vdd, keeper=None):
    name = condition_name(corner, temp, vdd)
    if keeper:
        name += f"_w{tag(keeper[0])}_l{tag(keeper[1])}"
    folder = fresh_folder(name)
    write_corner(folder, corner, temp, vdd)
    convert("abwide_dmux8_x1", folder, keeper)
    convert("abwide_inv_x1", folder)
    shutil.copy(BENCH / "dmux8_keeper.sp", folder)
    results, _ = run_ngspice(folder, "dmux8_keeper.sp", KEEPER_KEYS)
    if results["bracket"] == 1 and results["una_step"] != BISECTION_STEPS:
        raise BenchError(f"{name}: bisection took {results['una_step']:g} steps, not {BISECTION_STEPS}")
    results.update(name=name, corner=corner, temp=temp, keeper=keeper or read_keeper(cdl_path("abwide_dmux8_x1")))
    return results


def keeper_text(keeper):
    width, length = keeper
    return "none" if width == 0 else f"{width:.2f}/{length:.2f}"


def una_value(run):
    # no crossing means Y never wins for any pulse up to VDD
    return run["una"] if run["bracket"] == 1 else float("inf")


def una_text(run):
    if run["bracket"] != 1:
        return f"> {run['vdd']:.2f} ({run['closest']:.3f} at {run['closest_vn']:.2f})"
    return f"{run['una']:.3f}"


def hold_problems(run):
    problems = []
    if run["delay"] <= 0:
        problems.append("Y never rose with S0 and D0 set")
    if run["hold_rise"] <= 0:
        problems.append("Y never rose in the hold case")
    elif run["hold_rise"] >= run["tdrop"]:
        problems.append("Y rose only after D0 fell")
    if run["hold_min"] < HOLD_LEVEL * run["vdd"]:
        problems.append(f"Y at {run['hold_min']:.3f} V within CK high, 200 ps after D0 fell")
    if run["hold_fall"] <= run["ck_fall"]:
        problems.append("Y fell before CK fell")
    return problems


# charge sharing runs

def share_run(corner, temp, vdd):
    name = "share_" + condition_name(corner, temp, vdd)
    folder = fresh_folder(name)
    write_corner(folder, corner, temp, vdd)
    convert("abwide_dmux8_x1", folder)
    convert("abwide_inv_x1", folder)
    shutil.copy(BENCH / "dmux8_share.sp", folder)
    results, _ = run_ngspice(folder, "dmux8_share.sp", SHARE_KEYS)
    results.update(name=name, corner=corner, temp=temp)
    return results


def lowest_middle(run):
    node = min(MIDDLES, key=lambda name: run[name])
    return node.upper(), run[node]


def share_problems(run):
    if run["y_peak"] >= SHARE_LEVEL * run["vdd"]:
        return [f"Y peaks at {run['y_peak']:.3f} V when D0 to D6 rise"]
    return []


def sweep(args):
    corner, temp, vdd = args.condition.split(",")
    condition = (corner, int(temp), float(vdd))
    points = [(width, length) for length in args.lengths for width in args.widths]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda keeper: keeper_run(*condition, keeper), points))
    print(f"{'w (um)':>8} {'l (um)':>8} {'UNA (V)':>23} {'CK-Y (ps)':>9}  hold")
    for run in runs:
        width, length = run["keeper"]
        hold = "ok" if not hold_problems(run) else "fail"
        print(f"{width:8.2f} {length:8.2f} {una_text(run):>23} {run['delay'] * 1e12:9.1f}  {hold}")
    return 0


# parse and sanity runs

# expanded instance of a kit device, as `listing expand` prints it
EXPANDED = re.compile(r"^\s*\d+\s*:\s*n\.xcell\.x(\S+)\.n(sg13_lv_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)"
                      r"\s+\S+\s+w=\s*(\S+)\s+l=\s*(\S+)", re.M)


def parse_run(cell):
    ports, pins, devices = read_subckt(cell)
    problems = []
    if ports != PORTS[cell]:
        problems.append(f"ports {' '.join(ports)}")
    if sorted(pins) != sorted(ports):
        problems.append("PININFO does not list the ports")
    if len(devices) != DEVICES[cell]:
        problems.append(f"{len(devices)} devices")

    folder = fresh_folder(f"parse_{cell}")
    convert(cell, folder)
    nodes = {port: port.lower() if port in ("VDD", "VSS") else f"n_{port.lower()}" for port in ports}
    ties = [f"r_{node} {node} 0 1meg" for node in nodes.values() if node.startswith("n_")]
    (folder / "parse.sp").write_text("\n".join([
        f"* {cell} parse",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {cell}.cdl",
        "vdd vdd 0 1.2",
        "vss vss 0 0",
        *ties,
        f"xcell {' '.join(nodes.values())} {cell}",
        ".control",
        "set num_threads=1",
        "op",
        "listing expand",
        "echo \"RESULT done=1\"",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    _, log = run_ngspice(folder, "parse.sp", ["done"])

    # every device must come back from ngspice with its nodes and size
    expanded = {match[0]: match[1:] for match in EXPANDED.findall(log)}
    if sorted(expanded) != sorted(devices):
        problems.append(f"ngspice expanded {len(expanded)} of {len(devices)} devices")
    for name, (model, terminals, width, length) in devices.items():
        if name not in expanded:
            continue
        found_model, *found_nodes, found_width, found_length = expanded[name]
        want_nodes = [nodes.get(node, f"xcell.{node.lower()}") for node in terminals]
        if found_model != model or found_nodes != want_nodes:
            problems.append(f"m{name} expanded as {found_model} {' '.join(found_nodes)}")
        if abs(float(found_width) - width * 1e-6) > 1e-12 or abs(float(found_length) - length * 1e-6) > 1e-12:
            problems.append(f"m{name} expanded with w={found_width} l={found_length}")
    return problems


def sanity_run():
    folder = fresh_folder("sanity")
    write_corner(folder, *SANITY)
    convert("abwide_inv_x1", folder)
    convert("abwide_tinv_x2", folder)
    shutil.copy(BENCH / "cells_sanity.sp", folder)
    results, _ = run_ngspice(folder, "cells_sanity.sp", SANITY_KEYS)
    vdd = SANITY[2]
    high, low = (1 - LEVEL_MARGIN) * vdd, LEVEL_MARGIN * vdd
    problems = []
    for key in ("inv_high", "tinv_high"):
        if results[key] < high:
            problems.append(f"{key} {results[key]:.3f} V")
    for key in ("inv_low", "tinv_low"):
        if results[key] > low:
            problems.append(f"{key} {results[key]:.3f} V")
    for key in ("tinv_off_a_low", "tinv_off_a_high"):
        if abs(results[key] - results["bias"]) > LEVEL_MARGIN * vdd:
            problems.append(f"{key} {results[key]:.3f} V against {results['bias']:.3f} V")
    for key in ("inv_fall", "inv_rise", "tinv_fall", "tinv_rise"):
        if not 0 < results[key] < 1e-9:
            problems.append(f"{key} {results[key]:.3g} s")
    return results, problems


# full check

def check(args):
    failures = []

    for cell in PORTS:
        problems = parse_run(cell)
        status = "ok" if not problems else ", ".join(problems)
        print(f"parse {cell:18} {status}")
        failures += [f"{cell}: {problem}" for problem in problems]

    results, problems = sanity_run()
    print(f"sanity tt 25 C   inv {results['inv_high']:.3f}/{results['inv_low']:.3f} V, "
          f"tpHL {results['inv_fall'] * 1e12:.1f} ps, tpLH {results['inv_rise'] * 1e12:.1f} ps")
    print(f"                 tinv {results['tinv_high']:.3f}/{results['tinv_low']:.3f} V, "
          f"Z {results['tinv_off_a_low']:.3f}/{results['tinv_off_a_high']:.3f} V against bias {results['bias']:.3f} V, "
          f"tpHL {results['tinv_fall'] * 1e12:.1f} ps, tpLH {results['tinv_rise'] * 1e12:.1f} ps")
    failures += [f"sanity: {problem}" for problem in problems]

    width, length = read_keeper(cdl_path("abwide_dmux8_x1"))
    plan = [(*SIZING, None), (*SIZING, (2 * width, length)), (*SIZING, (0, length)), (*SLOW, None)]
    plan += [(*condition, None) for condition in STUDY if condition != SIZING]
    with ThreadPoolExecutor(WORKERS) as pool:
        keeper_jobs = [pool.submit(keeper_run, *point) for point in plan]
        share_jobs = [pool.submit(share_run, *condition) for condition in SHARE]
        runs = [job.result() for job in keeper_jobs]
        shares = [job.result() for job in share_jobs]

    print(f"\n{'run':30} {'MK w/l (um)':>11} {'UNA (V)':>23} {'CK-Y (ps)':>9} {'hold rise (ps)':>14}  hold")
    for run in runs:
        problems = hold_problems(run)
        keeper = keeper_text(run["keeper"])
        rise = (run["hold_rise"] - run["tck"]) * 1e12 if run["hold_rise"] > 0 else float("nan")
        print(f"{run['name']:30} {keeper:>11} {una_text(run):>23} {run['delay'] * 1e12:9.1f} {rise:14.1f}  "
              f"{'ok' if not problems else ', '.join(problems)}")
        failures += [f"{run['name']}: {problem}" for problem in problems]

    sized, doubled, bare = runs[:3]
    if not UNA_MIN <= una_value(sized) <= UNA_MAX:
        failures.append(f"UNA {una_text(sized)} V at {sized['name']} is outside {UNA_MIN} to {UNA_MAX} V")
    if sized["bracket"] != 1 or una_value(doubled) - una_value(sized) < UNA_SPLIT:
        failures.append(f"UNA with 2x keeper width ({una_text(doubled)} V) is not above {una_text(sized)} V")
    if not una_value(bare) < una_value(sized):
        failures.append(f"UNA without keeper ({una_text(bare)} V) is not below {una_text(sized)} V")
    for run, point in zip(runs, plan):
        if point[3] is None and point[:3] in STUDY and una_value(run) < UNA_MIN:
            failures.append(f"UNA {run['una']:.3f} V at {run['name']} is below {UNA_MIN} V")

    print(f"\n{'run':30} {'DYN droop (mV)':>14} {'Y peak (mV)':>11} {'lowest X (V)':>14}  charge sharing")
    for run in shares:
        problems = share_problems(run)
        node, level = lowest_middle(run)
        print(f"{run['name']:30} {(run['vdd'] - run['dyn_min']) * 1e3:14.1f} {run['y_peak'] * 1e3:11.1f} "
              f"{f'{level:.3f} ({node})':>14}  {'ok' if not problems else ', '.join(problems)}")
        failures += [f"{run['name']}: {problem}" for problem in problems]

    for failure in failures:
        print(f"FAIL {failure}")
    print("keeper check " + ("failed" if failures else "passed"))
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("check", help="parse, sanity, keeper and charge sharing runs of the CDL as written")
    explore = commands.add_parser("sweep", help="keeper runs for MK sizes other than the CDL's")
    explore.add_argument("--condition", default=",".join(str(item) for item in SIZING),
                         help="corner,temperature,vdd (default %(default)s)")
    explore.add_argument("--widths", type=float, nargs="+", required=True)
    explore.add_argument("--lengths", type=float, nargs="+", default=[0.13])
    args = parser.parse_args(argv)
    try:
        return check(args) if args.command == "check" else sweep(args)
    except BenchError as error:
        print(f"keeper: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
