#!/usr/bin/env python3
"""Each abwide cell beside its nearest sg13g2_stdcell cell, from both typical Liberty files.

Writes the table of doc/cells_table.rst: area, the largest input capacitance, the slowest arc's
rise and fall delay and its internal energy at one slew and load, and leakage.

    python3 benches/cells/compare.py [--ours lib/abwide_typ_1p20V_25C.lib] [--out doc/cells_table.rst]
"""

import argparse
import bisect
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abwide import liberty  # noqa: E402

KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
OURS = ROOT / "lib" / "abwide_typ_1p20V_25C.lib"
OUT = ROOT / "doc" / "cells_table.rst"

# the point of every delay and energy, ns and pF
SLEW = 0.1
LOAD = 0.01

PAIRS = [
    ("abwide_inv_x1", "sg13g2_inv_1"),
    ("abwide_buf_x4", "sg13g2_buf_4"),
    ("abwide_or2_x1", "sg13g2_or2_1"),
    ("abwide_tinv_x2", "sg13g2_einvn_2"),
    ("abwide_tinv_x4", "sg13g2_einvn_4"),
    ("abwide_aomux4_x1", "sg13g2_mux4_1"),
    ("abwide_tiehi", "sg13g2_tiehi"),
    ("abwide_tielo", "sg13g2_tielo"),
    ("abwide_buskeep", "sg13g2_sighold"),
]


class CompareError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"missing {path}")
    try:
        return liberty.read(path.read_text())
    except liberty.LibertyError as error:
        raise CompareError(f"{path}: {error}") from None


def cell_of(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise CompareError(f"{library.name}: {len(found)} cells {name}")
    return found[0]


def number(text, where):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {text!r} is not a number") from None


def interpolate(table, slew, load, where):
    """Bilinear value of a table at a slew and load, extrapolated linearly past its ends."""
    try:
        index_1 = liberty.floats(table.complex["index_1"][0][0])
        index_2 = liberty.floats(table.complex["index_2"][0][0])
        rows = liberty.values(table)
    except (KeyError, IndexError, liberty.LibertyError) as error:
        raise CompareError(f"{where}: unreadable table ({error})") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CompareError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
    if len(index_1) < 2 or len(index_2) < 2:
        raise CompareError(f"{where}: a table of one row or column has no slope to interpolate on")

    def bracket(index, value):
        upper = min(max(bisect.bisect_left(index, value), 1), len(index) - 1)
        lower = upper - 1
        return lower, upper, (value - index[lower]) / (index[upper] - index[lower])

    i0, i1, u = bracket(index_1, slew)
    j0, j1, v = bracket(index_2, load)
    return ((1 - u) * (1 - v) * rows[i0][j0] + u * (1 - v) * rows[i1][j0]
            + (1 - u) * v * rows[i0][j1] + u * v * rows[i1][j1])


def input_capacitance(cell):
    """The largest capacitance of an input pin, in fF; None for a cell with no input."""
    found = [number(pin.attributes.get("capacitance"), f"{cell.name} pin {pin.name} capacitance") * 1000
             for pin in cell.find("pin") if pin.attributes.get("direction", "").strip('"') in ("input", "inout")]
    return max(found) if found else None


def slowest_arc(cell, slew=SLEW, load=LOAD):
    """Rise and fall delay of the arc with the largest mean delay, and its energy; None without arcs."""
    arcs = []
    for pin in cell.find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind not in ("combinational", "rising_edge", "falling_edge"):
                continue
            related = timing.attributes.get("related_pin", "").strip('"')
            where = f"{cell.name} {related} to {pin.name}"
            edges = {}
            for edge in ("rise", "fall"):
                tables = timing.find(f"cell_{edge}")
                if tables:
                    edges[edge] = interpolate(tables[0], slew, load, f"{where} cell_{edge}")
            if not edges:
                raise CompareError(f"{where}: no cell_rise or cell_fall")
            arcs.append((sum(edges.values()) / len(edges), related, pin, edges))
    if not arcs:
        return None
    mean, related, pin, edges = max(arcs, key=lambda arc: arc[0])
    return {"related": related, "output": pin.name, "rise": edges.get("rise"), "fall": edges.get("fall"),
            "energy": arc_energy(pin, related, slew, load, f"{cell.name} {related} to {pin.name}")}


def arc_energy(pin, related, slew, load, where):
    """Mean of rise_power and fall_power of one arc, in fJ."""
    groups = [group for group in pin.find("internal_power")
              if group.attributes.get("related_pin", "").strip('"') == related]
    values = []
    for group in groups:
        for edge in ("rise", "fall"):
            for table in group.find(f"{edge}_power"):
                values.append(interpolate(table, slew, load, f"{where} {edge}_power") * 1000)
    if not values:
        raise CompareError(f"{where}: no internal_power")
    return sum(values) / len(values)


def figures(library, name):
    cell = cell_of(library, name)
    arc = slowest_arc(cell)
    return {
        "name": name,
        "area": number(cell.attributes.get("area"), f"{name} area"),
        "capacitance": input_capacitance(cell),
        "arc": arc,
        "leakage": number(cell.attributes.get("cell_leakage_power"), f"{name} cell_leakage_power"),
    }


def cells(ours, kit, pairs=PAIRS):
    return [(figures(ours, mine), figures(kit, theirs)) for mine, theirs in pairs]


def text(value, digits=1):
    return "n/a" if value is None else f"{value:.{digits}f}"


def table(rows, source):
    lines = [
        ".. Generated by benches/cells/compare.py; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Cell",
        "     - Area (um2)",
        "     - Input cap. (fF)",
        "     - Slowest arc",
        "     - Rise (ps)",
        "     - Fall (ps)",
        "     - Energy (fJ)",
        "     - Leakage (pW)",
    ]
    for pair in rows:
        for found in pair:
            arc = found["arc"]
            lines += [
                f"   * - {found['name']}",
                f"     - {found['area']:.2f}",
                f"     - {text(found['capacitance'], 2)}",
                f"     - {arc['related'] + ' to ' + arc['output'] if arc else 'none'}",
                f"     - {text(arc['rise'] * 1000 if arc and arc['rise'] is not None else None)}",
                f"     - {text(arc['fall'] * 1000 if arc and arc['fall'] is not None else None)}",
                f"     - {text(arc['energy'] if arc else None, 2)}",
                f"     - {found['leakage']:.1f}",
            ]
    lines += ["", f"At {SLEW * 1000:g} ps input slew and {LOAD * 1000:g} fF load, from {source}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--ours", default=str(OURS))
    parser.add_argument("--kit", help="the kit's typical Liberty, by default under $PDK_ROOT")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        kit_path = args.kit
        if not kit_path:
            root = os.environ.get("PDK_ROOT")
            if not root:
                raise CompareError("PDK_ROOT is not set")
            kit_path = str(Path(root) / KIT_LIBERTY)
        rows = cells(read(args.ours), read(kit_path))
        ours = Path(args.ours)
        shown = ours.relative_to(ROOT) if ours.resolve().is_relative_to(ROOT) else ours
        source = f"``{shown}`` and the kit's ``{Path(kit_path).name}``"
        Path(args.out).write_text(table(rows, source))
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
