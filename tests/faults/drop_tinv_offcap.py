# Deliberate test bug: removes the off-state capacitance of the three-state
# output Y of abwide_tinv_x2 from the built Liberty files. The liberty check of
# signoff must fail on the damaged files.
import re
import sys
from pathlib import Path

damaged = 0
for path in sorted(Path("build/lib").glob("*.lib")):
    text = path.read_text()
    cell = re.search(r"\n  cell \(abwide_tinv_x2\) \{\n.*?\n  \}\n", text, re.S)
    pin = cell and re.search(r"\n    pin \(Y\) \{\n.*?\n    \}\n", cell.group(0), re.S)
    if not pin:
        sys.exit(f"{path}: no pin Y of abwide_tinv_x2")
    stripped = re.sub(r"\n      (rise_|fall_)?capacitance : [^;]*;", "", pin.group(0))
    if stripped == pin.group(0):
        sys.exit(f"{path}: pin Y of abwide_tinv_x2 has no capacitance to drop")
    start = cell.start() + pin.start()
    path.write_text(text[:start] + stripped + text[start + len(pin.group(0)):])
    damaged += 1
if not damaged:
    sys.exit("no Liberty file in build/lib")
