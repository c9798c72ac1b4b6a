#!/usr/bin/env python3
"""Size sweep of abwide_dmux8_x1 and abwide_smux16_x1 on extracted netlists, through the study and range benches."""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WORK = ROOT / "build" / "band"
SOURCES = ["abwide", "cells", "signoff", "lef", "verilog", "benches", "tests/cases", "pyproject.toml"]
KIT = "ihp-sg13g2"
HELPERS = ["abwide_inv_x1", "sg13g2_or2_1"]

UNA_AT = ("tt", 1.2, 110)
CONDITIONS = [("tt", 1.2, 110), ("tt", 1.2, -40), ("ss", 1.2, 110), ("ss", 1.2, -40), ("tt", 1.2, 25),
              ("ss", 1.08, 125)]
DELAY_LIMIT = 800e-12

# range corners of signoff/abwide_range.toml, run through signoff sim in each copy
RANGE_CONFIG = "signoff/abwide_range.toml"
RANGE_CORNERS = ["sf_1p08V_m40C", "sf_1p08V_125C", "ss_1p08V_m40C"]
MISMATCH_CORNERS = ["sf_1p08V_m40C", "ss_1p08V_m40C"]
SAMPLES = 30
RANGE_FIGURE = re.compile(r"^tp_ps = (\S+)\s*$", re.M)
NO_RISE = "Error: Y does not cross VDD/2"

# the grid of finding F20, on the project's own extraction
GRID_BENCHES = {"abwide_dmux8_x1": "dmux8_eval", "abwide_smux16_x1": "smux16_eval"}
GRID_PROCESSES = {"ss": "ss_1p08V_m40C", "sf": "sf_1p08V_m40C"}
GRID_VDD = [1.08, 1.2, 1.32]
GRID_TEMP = [-40, 25, 125]

_spec = importlib.util.spec_from_file_location("study", ROOT / "benches" / "study" / "study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# An edit is (file, devices or None for the whole file, old text, new text). The range benches are
# (nominal, mismatch), the decks that the range rows of each cell run.
Variant = namedtuple("Variant", "name cells rival benches edits")

DMUX8_BRANCHES = [f"M{kind}{index}" for kind in "SD" for index in range(8)]


def dmux8(width, length, branch=0.6, foot=1.2):
    name = f"dmux8_{width:.2f}_{length:.2f}" + (f"_b{branch:.2f}_f{foot:.1f}" if (branch, foot) != (0.6, 1.2) else "")
    return Variant(name, ["abwide_dmux8_x1"], "conv16", ("dmux8_eval", "dmux8_eval"), [
        ("abwide/cells/dmux.py", None, "branch=0.6, foot=1.2,", f"branch={branch}, foot={foot},"),
        ("abwide/cells/dmux.py", None, "keeper=0.32, keeper_length=0.13,", f"keeper={width}, keeper_length={length},"),
        ("cells/abwide_dmux8_x1.cdl", ["MK"], "w=0.32u l=0.13u", f"w={width}u l={length}u"),
        ("cells/abwide_dmux8_x1.cdl", DMUX8_BRANCHES, "w=0.6u", f"w={branch}u"),
        ("cells/abwide_dmux8_x1.cdl", ["MF"], "w=1.2u", f"w={foot}u"),
    ])


def smux16(branch, pull, replica=1.6):
    name = f"smux16_{branch:.2f}_{pull:.1f}" + (f"_r{replica:.2f}" if replica != 1.6 else "")
    branches = [f"M{kind}{index}" for kind in "DS" for index in range(16)]
    replicas = [f"MR{kind}{index}" for kind in "DS" for index in range(8)]
    return Variant(name, ["abwide_smux16_x1", "abwide_lkref"], "split16", ("smux16_eval", "smux16_eval_ends"), [
        ("abwide/cells/smux.py", None, "def smux16(branch=1.6,", f"def smux16(branch={branch},"),
        ("abwide/cells/smux.py", None, "pull=4.0,", f"pull={pull},"),
        ("abwide/cells/smux.py", None, "def lkref(stacks=8, replica=1.6,", f"def lkref(stacks=8, replica={replica},"),
        ("cells/abwide_smux16_x1.cdl", branches, "w=1.6u", f"w={branch}u"),
        ("cells/abwide_smux16_x1.cdl", ["M1", "M2"], "w=4.0u", f"w={pull}u"),
        ("cells/abwide_lkref.cdl", replicas, "w=1.6u", f"w={replica}u"),
    ])


VARIANTS = {variant.name: variant for variant in [
    dmux8(0.30, 0.48), dmux8(0.45, 0.13), dmux8(0.49, 0.13), dmux8(0.50, 0.13), dmux8(0.51, 0.13),
    dmux8(0.30, 0.13), dmux8(0.32, 0.13), dmux8(0.34, 0.13), dmux8(0.36, 0.13),
    dmux8(0.30, 0.13, branch=0.45), dmux8(0.34, 0.13, foot=1.8), dmux8(0.36, 0.13, foot=1.8),
    dmux8(0.38, 0.13, foot=1.8), dmux8(0.16, 0.13),
    smux16(1.6, 4.0), smux16(1.68, 6.0, replica=1.68), smux16(1.6, 6.0),
]}


# text edits

def substitute(text, old, new):
    count = text.count(old)
    if count != 1:
        raise ValueError(f"expected {old!r} once, found it {count} times")
    return text.replace(old, new)


def resize(text, devices, old, new):
    """Substitute old by new on the line of every named device."""
    lines = text.splitlines(keepends=True)
    for device in devices:
        found = [index for index, line in enumerate(lines) if line.split()[:1] == [device]]
        if len(found) != 1:
            raise ValueError(f"device {device} is on {len(found)} lines")
        lines[found[0]] = substitute(lines[found[0]], old, new)
    return "".join(lines)


def apply_edits(copy, edits):
    for path, devices, old, new in edits:
        text = (copy / path).read_text()
        try:
            text = substitute(text, old, new) if devices is None else resize(text, devices, old, new)
        except ValueError as error:
            raise SystemExit(f"band: {path}: {error}") from None
        (copy / path).write_text(text)


# draw and extract

def run(command, copy, **options):
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True, **options)
    if done.returncode != 0:
        raise SystemExit(f"band: {' '.join(command)} failed in {copy}\n{done.stdout}{done.stderr}")


def lef_width(path):
    return float(next(line for line in path.read_text().splitlines() if line.split()[:1] == ["SIZE"]).split()[1])


def prepare(variant, jobs):
    """A scratch copy with the variant's sizes, drawn and extracted; returns (netlist, sites)."""
    copy = WORK / variant.name
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for source in SOURCES:
        if (ROOT / source).is_dir():
            shutil.copytree(ROOT / source, copy / source, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(ROOT / source, copy / source)
    apply_edits(copy, variant.edits)

    # The venv's editable install points at the main tree, so PYTHONPATH must name the copy.
    run([sys.executable, "-m", "abwide.build"], copy, env=dict(os.environ, PYTHONPATH=str(copy)))
    cells = [*variant.cells, *HELPERS]
    # signoff extract exits with 1 when a layout does not match its schematic
    run(["signoff", "extract", "signoff/abwide.toml", *cells, "-j", str(jobs)], copy)

    netlist = copy / "netlist.spice"
    netlist.write_text("".join((copy / "build" / "extracted" / f"{cell}.spice").read_text() for cell in cells))
    lef = copy / "build" / "lef"
    return netlist, round(lef_width(lef / f"{variant.cells[0]}.lef") / lef_width(lef / "abwide_site.lef"))


# measurements

def label(condition):
    corner, vdd, temp = condition
    return f"{corner} {vdd:g} V {temp} C"


def short(condition):
    corner, vdd, temp = condition
    return f"{corner}_{vdd:g}V_{temp}C"


def header(condition):
    corner, vdd, temp = condition
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    path = WORK / "headers" / f"{short(condition)}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {label(condition)}\n"
                    f".lib {models}/cornerMOSlv.lib mos_{corner}\n.lib {models}/cornerMOShv.lib mos_{corner}\n"
                    f".lib {models}/cornerRES.lib res_typ\n.lib {models}/cornerCAP.lib cap_typ\n"
                    f".option seed=1\n.temp {temp}\n.param vdd={vdd:g}\n")
    return path


def measure(task):
    """(task, value) of one run; value None means not measured, a string is an error."""
    name, rival, kind, condition, header_path, netlist = task
    folder = WORK / name / "runs" / f"{kind}_{short(condition)}"
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's .spiceinit names its files through PDK, which the shell sets to another kit.
    os.environ["PDK"] = KIT
    shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    arguments = (study.RIVALS[rival], header_path, netlist, condition[1], folder)
    try:
        if kind == "una":
            return task, study.una(*arguments)[0]
        return task, study.delay_figures(*arguments, kinds=["ck"])["ck"][0]
    except study.NotMeasured:
        return task, None
    except study.BenchError as error:
        return task, f"{type(error).__name__}: {error}"


def range_delays(variant, jobs):
    """CK to Y of the copy's range benches: {corner: delay} nominal and {corner: [delay a sample]}.

    A delay is None where Y never crossed VDD/2 and a string where the run failed otherwise."""
    copy = WORK / variant.name
    out = copy / "build" / "range"
    nominal, mismatch = variant.benches
    # A bench with no sampled row is sampled at the typical corner when --samples is given, so the
    # nominal deck of abwide_smux16_x1 runs apart with none. signoff sim exits non-zero when a row
    # misses, so the run logs are read instead of its status.
    runs = [(nominal, SAMPLES)] if nominal == mismatch else [(nominal, 0), (mismatch, SAMPLES)]
    for bench, samples in runs:
        subprocess.run(["signoff", "sim", RANGE_CONFIG, bench, "--samples", str(samples), "-j", str(jobs),
                        "--out", str(out / bench)], cwd=copy, capture_output=True, text=True)
    spec = {bench: out / bench / "spec" for bench, _ in runs}
    found = {corner: read_range(spec[nominal] / nominal / corner / "run.log") for corner in RANGE_CORNERS}
    samples = {corner: [read_range(spec[mismatch] / mismatch / f"{corner}_sample_{index}" / "run.log")
                        for index in range(1, SAMPLES + 1)] for corner in MISMATCH_CORNERS}
    return found, samples


def read_range(log):
    if not log.is_file():
        return f"no run log {log}"
    text = log.read_text(errors="replace")
    values = RANGE_FIGURE.findall(text)
    if NO_RISE in text:
        return None if not values else f"a tp_ps beside a missed cycle in {log}"
    if len(values) == 1:
        try:
            return float(values[0]) * 1e-12
        except ValueError:
            return f"unreadable tp_ps {values[0]!r} in {log}"
    return f"no single tp_ps in {log}"


# table

def shown(value, scale, form, missing):
    if value is None:
        return missing
    return "error" if isinstance(value, str) else f"{value * scale:{form}}"


def misses(delays, labels=None):
    """The conditions whose CK to Y is over the limit, never came or failed, as table text."""
    missed = []
    for where, delay in zip(labels or [label(condition) for condition in CONDITIONS], delays):
        if not isinstance(delay, (int, float)):
            missed.append(f"{where} ({shown(delay, 1, '', 'no rise')})")
        elif delay > DELAY_LIMIT:
            missed.append(where)
    return ", ".join(missed) or "none"


def sampled(delays):
    """Worst sample and the count of samples that miss, as table text, and that count."""
    failing = sum(1 for delay in delays if not isinstance(delay, (int, float)) or delay > DELAY_LIMIT)
    if not delays or any(isinstance(delay, str) for delay in delays):
        worst = "error"
    elif any(delay is None for delay in delays):
        worst = "no rise"
    else:
        worst = f"{max(delays) * 1e12:.0f}"
    return f"{worst} ({failing} of {len(delays)})", failing or not delays


def row(name, sites, una, delays, corners=None, samples=None):
    corners = corners or {}
    samples = samples or {}
    cells = [name, str(sites), shown(una, 1, ".3f", "above VDD"),
             *(shown(delay, 1e12, ".0f", "no rise") for delay in delays)]
    cells += [shown(delay, 1e12, ".0f", "no rise") for delay in corners.values()]
    cells += [sampled(values)[0] for values in samples.values()]
    missed = [misses(delays), misses(list(corners.values()), list(corners))]
    missed = [text for text in missed if text != "none"]
    missed += [f"{corner} mismatch" for corner, values in samples.items() if sampled(values)[1]]
    return cells + [", ".join(missed) or "none"]


def grid(jobs):
    """CK to Y of each domino cell as built in the project, by process, temperature and supply."""
    found = {}
    for cell, bench in GRID_BENCHES.items():
        for process, corner in GRID_PROCESSES.items():
            out = ROOT / "build" / "range_grid" / f"{bench}_{process}"
            subprocess.run(["signoff", "sim", RANGE_CONFIG, bench, "--corner", corner, "--samples", "0",
                            "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in GRID_VDD),
                            "--at", "temp=" + ",".join(str(temp) for temp in GRID_TEMP),
                            "-j", str(jobs), "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
            for temp in GRID_TEMP:
                for vdd in GRID_VDD:
                    log = out / "spec" / bench / f"{corner}_temp_{float(temp)}_vdd_{vdd:g}" / "run.log"
                    found[cell, process, temp, vdd] = read_range(log)
    return found


def grid_table(cell, found):
    """The grid of one cell as an RST list-table; a delay over the limit or none is marked as a miss."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Process, temperature",
             *(f"     - {vdd:g} V" for vdd in GRID_VDD)]
    for process in GRID_PROCESSES:
        for temp in GRID_TEMP:
            lines.append(f"   * - {process}, {temp} C")
            for vdd in GRID_VDD:
                delay = found[cell, process, temp, vdd]
                if isinstance(delay, str):
                    raise SystemExit(f"band: grid of {cell}: {delay}")
                text = "none" if delay is None else f"{delay * 1e12:.0f} ps"
                lines.append(f"     - {text}" + ("" if delay is not None and delay <= DELAY_LIMIT else ", miss"))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=list(VARIANTS), nargs="+")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--grid", action="store_true", help="the range grid of the cells as built, no sweep")
    args = parser.parse_args()
    if args.grid:
        found = grid(args.jobs)
        for cell in GRID_BENCHES:
            print(f"{cell}\n\n{grid_table(cell, found)}\n")
        return 0
    chosen = [VARIANTS[name] for name in args.variant] if args.variant else list(VARIANTS.values())

    prepared, ranged = {}, {}
    for variant in chosen:
        prepared[variant.name] = prepare(variant, args.jobs)
        print(f"extracted {variant.name}", file=sys.stderr, flush=True)
        ranged[variant.name] = range_delays(variant, args.jobs)
        print(f"ran the range benches of {variant.name}", file=sys.stderr, flush=True)

    headers = {condition: header(condition) for condition in CONDITIONS}
    runs = [("una", UNA_AT)] + [("delay", condition) for condition in CONDITIONS]
    tasks = [(variant.name, variant.rival, kind, condition, headers[condition], prepared[variant.name][0])
             for variant in chosen for kind, condition in runs]
    results, errors = {}, []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for (name, _, kind, condition, _, _), value in pool.map(measure, tasks):
            if isinstance(value, str):
                errors.append(f"{name} {kind} {label(condition)}: {value}")
            results[name, kind, condition] = value

    rows = [["variant", "sites", "UNA (V)", *map(label, CONDITIONS), *RANGE_CORNERS,
             *(f"{corner} worst of {SAMPLES}" for corner in MISMATCH_CORNERS), "over 800 ps"]]
    for variant in chosen:
        delays = [results[variant.name, "delay", condition] for condition in CONDITIONS]
        corners, samples = ranged[variant.name]
        for where, value in [*corners.items(), *((corner, delay) for corner, values in samples.items()
                                                 for delay in values)]:
            if isinstance(value, str):
                errors.append(f"{variant.name} range {where}: {value}")
        rows.append(row(variant.name, prepared[variant.name][1], results[variant.name, "una", UNA_AT], delays,
                        corners, samples))
    widths = [max(len(line[column]) for line in rows) for column in range(len(rows[0]) - 1)]
    for line in rows:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[-1])
    for error in errors:
        print(f"band: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
