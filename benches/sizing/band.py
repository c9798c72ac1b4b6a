#!/usr/bin/env python3
"""Keeper and pull sweep of abwide_dmux8_x1 and abwide_smux16_x1 on extracted netlists, through the study bench."""

import argparse
import importlib.util
import os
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

_spec = importlib.util.spec_from_file_location("study", ROOT / "benches" / "study" / "study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

# an edit is (file, devices or None for the whole file, old text, new text)
Variant = namedtuple("Variant", "name cells rival edits")


def dmux8(width, length):
    return Variant(f"dmux8_{width:.2f}_{length:.2f}", ["abwide_dmux8_x1"], "conv16", [
        ("abwide/cells/dmux.py", None, "keeper=0.5, keeper_length=0.13,", f"keeper={width}, keeper_length={length},"),
        ("cells/abwide_dmux8_x1.cdl", ["MK"], "w=0.5u l=0.13u", f"w={width}u l={length}u"),
    ])


def smux16(branch, pull, replica=1.6):
    name = f"smux16_{branch:.2f}_{pull:.1f}" + (f"_r{replica:.2f}" if replica != 1.6 else "")
    branches = [f"M{kind}{index}" for kind in "DS" for index in range(16)]
    replicas = [f"MR{kind}{index}" for kind in "DS" for index in range(8)]
    return Variant(name, ["abwide_smux16_x1", "abwide_lkref"], "split16", [
        ("abwide/cells/smux.py", None, "def smux16(branch=1.6,", f"def smux16(branch={branch},"),
        ("abwide/cells/smux.py", None, "pull=4.0,", f"pull={pull},"),
        ("abwide/cells/smux.py", None, "def lkref(stacks=8, replica=1.6,", f"def lkref(stacks=8, replica={replica},"),
        ("cells/abwide_smux16_x1.cdl", branches, "w=1.6u", f"w={branch}u"),
        ("cells/abwide_smux16_x1.cdl", ["M1", "M2"], "w=4.0u", f"w={pull}u"),
        ("cells/abwide_lkref.cdl", replicas, "w=1.6u", f"w={replica}u"),
    ])


VARIANTS = {variant.name: variant for variant in [
    dmux8(0.30, 0.48), dmux8(0.45, 0.13), dmux8(0.49, 0.13), dmux8(0.50, 0.13), dmux8(0.51, 0.13),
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


# table

def shown(value, scale, form, missing):
    if value is None:
        return missing
    return "error" if isinstance(value, str) else f"{value * scale:{form}}"


def misses(delays):
    """The conditions whose CK to Y is over the limit, never came or failed, as table text."""
    missed = []
    for condition, delay in zip(CONDITIONS, delays):
        if not isinstance(delay, (int, float)):
            missed.append(f"{label(condition)} ({shown(delay, 1, '', 'no rise')})")
        elif delay > DELAY_LIMIT:
            missed.append(label(condition))
    return ", ".join(missed) or "none"


def row(name, sites, una, delays):
    return [name, str(sites), shown(una, 1, ".3f", "above VDD"),
            *(shown(delay, 1e12, ".0f", "no rise") for delay in delays), misses(delays)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--variant", choices=list(VARIANTS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    chosen = [VARIANTS[args.variant]] if args.variant else list(VARIANTS.values())

    prepared = {}
    for variant in chosen:
        prepared[variant.name] = prepare(variant, args.jobs)
        print(f"extracted {variant.name}", file=sys.stderr, flush=True)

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

    rows = [["variant", "sites", "UNA (V)", *map(label, CONDITIONS), "over 800 ps"]]
    for variant in chosen:
        delays = [results[variant.name, "delay", condition] for condition in CONDITIONS]
        rows.append(row(variant.name, prepared[variant.name][1], results[variant.name, "una", UNA_AT], delays))
    widths = [max(len(line[column]) for line in rows) for column in range(len(rows[0]) - 1)]
    for line in rows:
        print("  ".join(text.ljust(width) for text, width in zip(line, widths)) + "  " + line[-1])
    for error in errors:
        print(f"band: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
