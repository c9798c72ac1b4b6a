"""Check the routed slice's figures from report.tcl against a count of its own.

    python3 flow/slice/figures.py build/slice/VARIANT LEF

The cell, tap and fill areas are summed again from the components of the
routed DEF and the LEF sizes, and the wire length is compared with the
detailed router's own total. The worst slacks must agree with a second
OpenSTA run (sta.tcl) on the written netlist and parasitics.
"""

import re
import sys
from pathlib import Path

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")
FIGURES = ("cell_area_um2", "tap_area_um2", "fill_area_um2", "core_area_um2", "utilisation", "wire_length_um",
           "worst_setup_slack_ns", "worst_hold_slack_ns")
SLACKS = ("worst_setup_slack_ns", "worst_hold_slack_ns")
SLACK_TOLERANCE_NS = 0.002
AREA_TOLERANCE = 0.001
WIRE_TOLERANCE = 0.01


class FigureError(Exception):
    pass


def read_report(path, names=FIGURES):
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.startswith("figure "):
            continue
        parts = line.split()
        if len(parts) != 3:
            raise FigureError(f"{path}: cannot read {line!r}")
        if parts[1] == "corner":
            continue
        try:
            found[parts[1]] = float(parts[2])
        except ValueError:
            raise FigureError(f"{path}: {parts[1]} is not a number: {parts[2]!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    return found


def macro_sizes(lef):
    if not lef.is_file():
        raise FigureError(f"missing LEF {lef}")
    sizes = {}
    for name, body in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", lef.read_text(), re.S | re.M):
        size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", body, re.M)
        if not size:
            raise FigureError(f"{lef}: MACRO {name} has no SIZE")
        sizes[name] = float(size.group(1)) * float(size.group(2))
    if not sizes:
        raise FigureError(f"{lef}: no MACRO")
    return sizes


def def_areas(path, sizes):
    """Logic, tap and fill area of the components of a DEF."""
    if not path.is_file():
        raise FigureError(f"missing DEF {path}")
    section = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", path.read_text(), re.S | re.M)
    if not section:
        raise FigureError(f"{path}: no COMPONENTS section")
    masters = re.findall(r"^\s*- \S+ (\S+)", section.group(2), re.M)
    if len(masters) != int(section.group(1)):
        raise FigureError(f"{path}: {len(masters)} components read of {section.group(1)}")
    areas = {"logic": 0.0, "tap": 0.0, "fill": 0.0}
    for master in masters:
        if master not in sizes:
            raise FigureError(f"{path}: {master} has no MACRO in the LEF")
        kind = "tap" if master == "abwide_tap" else "fill" if master.startswith("abwide_fill_") else "logic"
        areas[kind] += sizes[master]
    return areas


def router_wire_length(log):
    if not log.is_file():
        raise FigureError(f"missing router log {log}")
    totals = re.findall(r"^Total wire length = ([0-9.]+) um\.", log.read_text(), re.M)
    if not totals:
        raise FigureError(f"{log}: no total wire length")
    return float(totals[-1])


def _close(name, reported, counted, tolerance):
    if abs(reported - counted) > tolerance * max(abs(counted), 1e-9):
        raise FigureError(f"{name}: report.tcl gives {reported:.1f}, counted {counted:.1f}")


def check(folder, lef):
    variant = folder.name
    results = folder / "results/abwide/onehot_slice" / variant
    reports = {corner: read_report(folder / f"report_{corner}.log") for corner in CORNERS}
    first, slow = (reports[corner] for corner in CORNERS)
    for name in FIGURES:
        if not name.startswith("worst_") and first[name] != slow[name]:
            raise FigureError(f"{name} differs between the corners: {first[name]} and {slow[name]}")

    areas = def_areas(results / "6_final.def", macro_sizes(lef))
    _close("cell_area_um2", first["cell_area_um2"], areas["logic"], AREA_TOLERANCE)
    _close("tap_area_um2", first["tap_area_um2"], areas["tap"], AREA_TOLERANCE)
    _close("fill_area_um2", first["fill_area_um2"], areas["fill"], AREA_TOLERANCE)
    _close("utilisation", first["utilisation"], (areas["logic"] + areas["tap"]) / first["core_area_um2"], 0.005)
    # a swapped Liberty would show as a slow corner with more setup slack than the typical one
    if slow["worst_setup_slack_ns"] >= first["worst_setup_slack_ns"]:
        raise FigureError(f"worst_setup_slack_ns at {CORNERS[1]} ({slow['worst_setup_slack_ns']:.3f} ns) is not "
                          f"below {CORNERS[0]} ({first['worst_setup_slack_ns']:.3f} ns)")

    for corner in CORNERS:
        rerun = read_report(folder / f"sta_{corner}.log", SLACKS)
        for name in SLACKS:
            if abs(reports[corner][name] - rerun[name]) > SLACK_TOLERANCE_NS:
                raise FigureError(f"{corner} {name}: report.tcl gives {reports[corner][name]:.3f} ns, "
                                  f"sta.tcl {rerun[name]:.3f} ns")

    wire = router_wire_length(folder / "logs/abwide/onehot_slice" / variant / "5_2_route.log")
    _close("wire_length_um", first["wire_length_um"], wire, WIRE_TOLERANCE)
    return reports


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        reports = check(Path(args[0]), Path(args[1]))
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for corner, found in reports.items():
        print(f"{Path(args[0]).name} {corner}: " + " ".join(f"{name}={found[name]:g}" for name in FIGURES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
