"""Our benches' ngspice decks run under plain ngspice, with stand-in cells in place of the extracted ones."""

import os
import re
import subprocess
from pathlib import Path

import pytest

VDD = 1.2
ERROR = re.compile(r"(?im)^\s*error\b|failed!|timestep too small")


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
