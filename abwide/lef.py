"""LEF abstracts written from the same geometry as the GDS."""

from .template import HEIGHT, SITE, SITE_WIDTH

LAYER_NAMES = {"Metal1.drawing": "Metal1", "Metal2.drawing": "Metal2"}


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def site():
    return "\n".join([
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        "  DATABASE MICRONS 1000 ;",
        "END UNITS",
        "",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {number(SITE_WIDTH)} BY {number(HEIGHT)} ;",
        f"END {SITE}",
        "",
        "END LIBRARY",
        "",
    ])


def macro(cell):
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        f"  CLASS {cell.cell_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {number(cell.width)} BY {number(HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    order = list(cell.order) + ["VDD", "VSS"]
    for net in sorted(cell.pins, key=lambda n: order.index(n) if n in order else len(order)):
        direction = cell.directions[net]
        use = {"POWER": "POWER", "GROUND": "GROUND"}.get(direction, "SIGNAL")
        lef_direction = "INOUT" if use != "SIGNAL" else direction
        lines += [f"  PIN {net}", f"    DIRECTION {lef_direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT"]
        lines += _layers([s for s in cell.shapes if s.net == net and s.layer in LAYER_NAMES])
        lines += ["    END", f"  END {net}"]
    obstruction = [s for s in cell.shapes if s.layer in LAYER_NAMES and s.net not in cell.pins]
    if obstruction:
        lines += ["  OBS"] + _layers(obstruction) + ["  END"]
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _layers(shapes):
    lines = []
    for layer in LAYER_NAMES:
        boxes = sorted({s.box for s in shapes if s.layer == layer})
        if boxes:
            lines.append(f"      LAYER {LAYER_NAMES[layer]} ;")
            lines += [f"        RECT {' '.join(number(v) for v in box)} ;" for box in boxes]
    return lines
