"""Write the GDS and LEF of every abwide cell."""

import argparse
import datetime
import sys
from pathlib import Path

import gdstk

from . import lef
from .cells import aomux, core, dmux, gates, keep, smux, ties, tinv

CELLS = {**core.CELLS, **tinv.CELLS, **dmux.CELLS, **smux.CELLS, **gates.CELLS, **ties.CELLS, **aomux.CELLS,
         **keep.CELLS}

# fixed timestamp so that a rebuilt GDS compares byte for byte
EPOCH = datetime.datetime(2000, 1, 1)


def build(names, gds_dir, lef_dir):
    gds_dir.mkdir(parents=True, exist_ok=True)
    lef_dir.mkdir(parents=True, exist_ok=True)
    (lef_dir / "abwide_site.lef").write_text(lef.site())
    for name in names:
        cell = CELLS[name]()
        library = gdstk.Library(name="abwide", unit=1e-6, precision=1e-9)
        library.add(cell.to_gds())
        library.write_gds(gds_dir / f"{name}.gds", timestamp=EPOCH)
        (lef_dir / f"{name}.lef").write_text(lef.macro(cell))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="default: every cell")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="build/lef")
    args = parser.parse_args(argv)
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        print(f"unknown cell: {' '.join(unknown)}", file=sys.stderr)
        return 1
    build(args.cells or list(CELLS), Path(args.gds), Path(args.lef))
    return 0


if __name__ == "__main__":
    sys.exit(main())
