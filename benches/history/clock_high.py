#!/usr/bin/env python3
"""CK to Y fall of a domino cell against the time that CK was high before it fell.

One branch is on (S0 and D0 high, or the pins given to --high). CK rises, stays high for each listed time and falls with the
given slew; the last row starts from the cell's DC state with CK high, as after a clock stopped
high, which is how the characteriser starts the precharge arc. One ngspice run on the extracted
netlist, one thread.

    python3 benches/history/clock_high.py abwide_smux16_x1 slow_1p08V_125C --slew 0.35 --load 0.001
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from abwide import characterise, ngspice, timing  # noqa: E402
from abwide.stimulus import START, Block, constant, ramp, step  # noqa: E402

# CK high times in ns
HIGH_TIMES = (1.1, 2.0, 4.1, 8.0, 16.0, 32.0, 100.0, 300.0)
# after the fall, Y has this long to cross VDD/2
AFTER = 2e-9
RUNS = ROOT / "build" / "history"


def block(cell_corner, tag, high, slew, load, pins=("S0", "D0")):
    """One transient; high is the CK high time in s, or None to start from the DC state with CK high."""
    vdd = cell_corner.vdd
    edge = ramp(slew)
    if high is None:
        fall = START
        clock = [(0.0, vdd), (fall, vdd), (fall + edge, 0.0)]
    else:
        rise_end = START + ramp(timing.SLEWS_DOMINO[0] * 1e-9)
        fall = rise_end + high
        clock = [(0.0, 0.0), (START, 0.0), (rise_end, vdd), (fall, vdd), (fall + edge, 0.0)]
    state = {pin: int(pin in pins) for pin in cell_corner.cell.inputs}
    result = Block(tag, vdd)
    for pin in cell_corner.cell.inputs:
        result.waveform(pin, clock if pin == cell_corner.library.clock else constant(state[pin], vdd))
    result.load("Y", load)
    largest = step(slew)
    # long high times take large steps until the fall comes near
    result.raw(f"tran {largest / 2:.6g} {fall + edge + AFTER:.6g} 0 {max(largest, (fall - START) / 200):.6g}")
    result.delay("delay", "CK", "fall", "Y", "fall", fall - 1e-12)
    return result


def measure(cell, corner_name, slew, load, pins=("S0", "D0"), runs=RUNS):
    corners, libraries = characterise.read_config()
    corner = next((c for c in corners if c.name == corner_name), None)
    if corner is None:
        raise characterise.CharacteriseError(f"unknown corner {corner_name}")
    if libraries.get(cell) is None or not libraries[cell].clock:
        raise characterise.CharacteriseError(f"{cell} is not a precharge cell of the configuration")
    library = libraries[cell]
    unknown = set(pins) - set(library.cell.inputs)
    if unknown:
        raise characterise.CharacteriseError(f"{cell} has no pin {' '.join(sorted(unknown))}")
    state = {pin: int(pin in pins) for pin in library.cell.inputs}
    if not library.outputs({**state, library.clock: 1})["Y"]:
        raise characterise.CharacteriseError(f"{' '.join(pins)} high turns no branch of {cell} on")
    cell_corner = characterise.CellCorner(library, corner, runs=runs)
    rows = [(f"{high:g} ns", high * 1e-9) for high in HIGH_TIMES] + [("DC, clock stopped high", None)]
    blocks = [block(cell_corner, f"h{index}", high, slew * 1e-9, load, pins)
              for index, (_, high) in enumerate(rows)]
    results = cell_corner.run(f"clock_high_{'_'.join(pins)}", blocks)
    delays = ngspice.expect(results, [f"h{index}_delay" for index in range(len(rows))], "clock_high")
    return [(label, delay) for (label, _), delay in zip(rows, delays)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--slew", type=float, default=0.35, help="CK fall slew, ns")
    parser.add_argument("--load", type=float, default=0.001, help="load on Y, pF")
    parser.add_argument("--high", nargs="+", default=["S0", "D0"], help="select and data pins held high")
    args = parser.parse_args(argv)
    try:
        found = measure(args.cell, args.corner, args.slew, args.load, tuple(args.high))
    except (characterise.CharacteriseError, ngspice.SimulationError) as error:
        print(f"clock_high: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell} {args.corner}, CK fall slew {args.slew:g} ns, load {args.load * 1000:g} fF, "
          f"{' '.join(args.high)} high")
    for label, delay in found:
        print(f"  CK high {label:<24} CK to Y fall {delay * 1e12:7.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
