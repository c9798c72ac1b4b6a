"""Write the specify block of each Verilog model from the typical Liberty."""

import argparse
import re
import sys
from pathlib import Path

from . import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "lib" / "abwide_typ_1p20V_25C.lib"
MODELS = ROOT / "verilog"
OUT = ROOT / "build" / "verilog"

# Verilog path delays take the table entry at the second slew and the second load
ROW = 1
COLUMN = 1

BLOCK = re.compile(r"[ \t]*// delays and limits from the typical Liberty[^\n]*\n[ \t]*specify\b.*?\bendspecify\n\n", re.S)


class SpecifyError(Exception):
    pass


def entry(group, name):
    tables = group.find(name)
    if len(tables) != 1:
        raise SpecifyError(f"timing of {group.attributes.get('related_pin', '?')}: {len(tables)} tables {name}")
    rows = liberty.values(tables[0])
    row = rows[min(ROW, len(rows) - 1)]
    return row[min(COLUMN, len(row) - 1)]


def delay(value):
    return f"{value:.3f}"


def lines_for(cell):
    paths, checks = [], []
    for pin in cell.find("pin"):
        direction = pin.attributes.get("direction")
        for group in pin.find("timing"):
            related = group.attributes.get("related_pin")
            kind = group.attributes.get("timing_type", "combinational")
            if not related:
                raise SpecifyError(f"{cell.name} pin {pin.name}: timing without related_pin")
            if direction == "output":
                paths.append((pin.name, related, kind, group))
            else:
                checks.append((pin.name, related, kind, group))

    lines = []
    enables = {(output, related): group for output, related, kind, group in paths if kind == "three_state_enable"}
    disables = {(output, related): group for output, related, kind, group in paths if kind == "three_state_disable"}
    for output, related, kind, group in paths:
        if kind == "combinational":
            rise = entry(group, "cell_rise") if group.find("cell_rise") else None
            fall = entry(group, "cell_fall") if group.find("cell_fall") else None
            if rise is None and fall is None:
                raise SpecifyError(f"{cell.name}: {related} to {output} has no delay table")
            # an arc with one edge only (a domino input) gives that delay to both
            rise = fall if rise is None else rise
            fall = rise if fall is None else fall
            lines.append(f"({related} => {output}) = ({delay(rise)}, {delay(fall)});")
        elif kind == "three_state_enable":
            disable = disables.get((output, related))
            if disable is None:
                raise SpecifyError(f"{cell.name}: {related} enables {output} but has no disable arc")
            to_one, to_zero = entry(group, "cell_rise"), entry(group, "cell_fall")
            from_zero, from_one = entry(disable, "cell_rise"), entry(disable, "cell_fall")
            values = [to_one, to_zero, from_zero, to_one, from_one, to_zero]
            lines.append(f"({related} => {output}) = ({', '.join(delay(value) for value in values)});")
        elif kind == "three_state_disable":
            if (output, related) not in enables:
                raise SpecifyError(f"{cell.name}: {related} disables {output} but has no enable arc")
        else:
            raise SpecifyError(f"{cell.name}: timing type {kind} of {output} is not written")

    pairs = {}
    for pin, related, kind, group in checks:
        match = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
        if not match:
            raise SpecifyError(f"{cell.name} pin {pin}: timing type {kind} is not written")
        check, clock_edge = match.groups()
        for edge in ("rise", "fall"):
            if group.find(f"{edge}_constraint"):
                pairs.setdefault((pin, related, clock_edge, edge), {})[check] = entry(group, f"{edge}_constraint")
    for (pin, related, clock_edge, edge), values in pairs.items():
        if set(values) != {"setup", "hold"}:
            raise SpecifyError(f"{cell.name} pin {pin}: a {edge} {clock_edge} check without its pair")
        reference = "posedge" if clock_edge == "rising" else "negedge"
        data = "posedge" if edge == "rise" else "negedge"
        lines.append(f"$setuphold({reference} {related}, {data} {pin}, "
                     f"{delay(values['setup'])}, {delay(values['hold'])});")
    return lines


def block(cell):
    body = lines_for(cell)
    if not body:
        return ""
    indented = "\n".join(f"\t\t{line}" for line in body)
    return f"\t// delays and limits from the typical Liberty, written by abwide.specify\n\tspecify\n{indented}\n\tendspecify\n"


def rewrite(text, cell):
    """The model with its specify block replaced, placed after a blank line before endmodule."""
    text = BLOCK.sub("", text)
    new = block(cell) if cell is not None else ""
    if not new:
        return text
    position = text.rfind("\nendmodule")
    if position < 0:
        raise SpecifyError("no endmodule")
    return text[:position + 1] + new + "\n" + text[position + 1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", default=str(LIBERTY))
    parser.add_argument("--models", default=str(MODELS))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        path = Path(args.liberty)
        if not path.is_file():
            raise SpecifyError(f"missing {path}")
        library = liberty.read(path.read_text())
        cells = {cell.name: cell for cell in library.find("cell")}
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        models = sorted(Path(args.models).glob("*.v"))
        if not models:
            raise SpecifyError(f"no models in {args.models}")
        for model in models:
            text = rewrite(model.read_text(), cells.get(model.stem))
            (out / model.name).write_text(text)
    except (SpecifyError, liberty.LibertyError) as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
