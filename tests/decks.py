"""Our benches' ngspice decks run under plain ngspice, with stand-in cells in place of the extracted ones."""

import os
import re
import subprocess
from pathlib import Path

import pytest

VDD = 1.2
ERROR = re.compile(r"(?im)^\s*error\b|failed!|timestep too small")

INPUTS = {
    "smux16": "VBK " + " ".join(f"S{i}" for i in range(16)) + " " + " ".join(f"D{i}" for i in range(16)),
    "dmux8": " ".join(f"S{i}" for i in range(8)) + " " + " ".join(f"D{i}" for i in range(8)),
}


def run_deck(path, cells, folder):
    """Run the deck at path with cells after its title line and vdd set; returns (output, exit code)."""
    lines = Path(path).read_text().splitlines()
    (folder / "case.sp").write_text("\n".join([lines[0], f".param vdd={VDD}", cells, *lines[1:]]) + "\n")
    try:
        done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    except FileNotFoundError:
        pytest.fail("ngspice is not on PATH")
    return done.stdout + done.stderr, done.returncode


def figures(text, code):
    assert code == 0, text
    assert not ERROR.search(text), text
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def failed(text, code):
    return code != 0 or bool(ERROR.search(text))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {volts:.9g}" for time, volts in points) + ")"


def domino_stand_ins(cell, waves, inner):
    """Cells whose Y and inner nodes follow the given waves, and are 0 V otherwise.

    A wave is a list of (time, volts) points, or a pair of such lists that applies with S0 low and with S0 high.
    """
    sources = []
    for node in ["Y", *inner]:
        wave = waves.get(node.lower(), [(0, 0)])
        if isinstance(wave, tuple):
            low, high = wave
            sources += [
                f"v{node}_low {node}_low VSS {pwl(low)}",
                f"v{node}_high {node}_high VSS {pwl(high)}",
                f"b{node} {node} VSS v = v(S0) > v(VDD)/2 ? v({node}_high) : v({node}_low)",
            ]
        else:
            sources.append(f"v{node} {node} VSS {pwl(wave)}")
    return "\n".join([
        ".subckt abwide_lkref VBK VDD VSS",
        "vvbk VBK VSS 0.02",
        ".ends",
        f".subckt abwide_{cell}_x1 Y CK {INPUTS[cell]} VDD VSS",
        *sources,
        ".ends",
        ".subckt abwide_inv_x1 Y A VDD VSS",
        "ry Y VSS 1meg",
        ".ends",
    ])
