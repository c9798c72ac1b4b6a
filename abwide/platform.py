"""Write the ORFS platform build/platform/abwide from our views and the kit's technology files."""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

import gdstk

from .build import CELLS, EPOCH

KIT = "ihp-sg13g2"
SOURCES = ("config.mk", "make_tracks.tcl", "tapcell.tcl", "pdn.tcl", "fastroute.tcl")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# RC of the routing layers, from the kit's own ORFS platform, copied at run time
FLOW_FILES = ("setRC.tcl", "rcx_patterns.rules")


class PlatformError(Exception):
    pass


def _need(path):
    if not path.is_file():
        raise PlatformError(f"missing file: {path}")
    return path


def _macros(text, name):
    """The MACRO block of one cell LEF, without its header and END LIBRARY."""
    match = re.search(rf"^MACRO {name}\n.*?^END {name}\n", text, re.S | re.M)
    if not match:
        raise PlatformError(f"no MACRO {name} in its LEF")
    return match.group(0)


def merged_lef(lef_dir, names):
    site = _need(lef_dir / "abwide_site.lef").read_text()
    match = re.search(r"^SITE abwide_site\n.*?^END abwide_site\n", site, re.S | re.M)
    if not match:
        raise PlatformError("no SITE abwide_site in abwide_site.lef")
    parts = ["# Written by abwide/platform.py from build/lef. Do not edit.\n",
             "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n", match.group(0), "\n"]
    for name in names:
        parts += [_macros(_need(lef_dir / f"{name}.lef").read_text(), name), "\n"]
    parts.append("END LIBRARY\n")
    return "".join(parts)


def merged_gds(gds_dir, names, path):
    library = gdstk.Library(name="abwide", unit=1e-6, precision=1e-9)
    for name in names:
        cells = [cell for cell in gdstk.read_gds(_need(gds_dir / f"{name}.gds")).cells if cell.name == name]
        if not cells:
            raise PlatformError(f"no cell {name} in {gds_dir / f'{name}.gds'}")
        library.add(cells[0])
    library.write_gds(path, timestamp=EPOCH)


def klayout_tech(kit_tech, map_path):
    """The kit's KLayout technology with its LEF/DEF layer map named by full path."""
    text = _need(kit_tech / "sg13g2.lyt").read_text()
    text, count = re.subn(r"<map-file>.*?</map-file>", f"<map-file>{map_path}</map-file>", text)
    if count != 1:
        raise PlatformError(f"expected one <map-file> in {kit_tech / 'sg13g2.lyt'}, found {count}")
    return text


def write(out, pdk_root, flow_home, source=Path("flow/platform"), lef_dir=Path("build/lef"),
          gds_dir=Path("build/gds"), lib_dir=Path("lib")):
    kit = Path(pdk_root) / KIT
    kit_tech = kit / "libs.tech/klayout/tech"
    flow_platform = Path(flow_home) / "platforms" / KIT
    names = sorted(CELLS)

    for folder in ("lef", "lib", "gds"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name in SOURCES:
        shutil.copyfile(_need(source / name), out / name)
    for name in FLOW_FILES:
        shutil.copyfile(_need(flow_platform / name), out / name)

    shutil.copyfile(_need(kit / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"), out / "lef/sg13g2_tech.lef")
    (out / "lef/abwide.lef").write_text(merged_lef(lef_dir, names))
    for corner in CORNERS:
        shutil.copyfile(_need(lib_dir / f"abwide_{corner}.lib"), out / f"lib/abwide_{corner}.lib")
    merged_gds(gds_dir, names, out / "gds/abwide.gds")

    shutil.copyfile(_need(kit_tech / "sg13g2.map"), out / "sg13g2.map")
    (out / "abwide.lyt").write_text(klayout_tech(kit_tech, (out / "sg13g2.map").resolve()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/platform/abwide")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    args = parser.parse_args(argv)
    if not args.pdk_root or not args.flow_home:
        print("PDK_ROOT and FLOW_HOME must be set", file=sys.stderr)
        return 1
    try:
        write(Path(args.out), args.pdk_root, args.flow_home)
    except PlatformError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
