import json
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "slice" / "synth.tcl"
LIBERTY = ROOT / "lib" / "abwide_typ_1p20V_25C.lib"
BENCH = ROOT / "tests" / "cases" / "slice" / "tb_slice.v"
MODELS = sorted((ROOT / "verilog").glob("abwide_*.v"))

CELLS = {
    "split": {"abwide_smux16_x1": 16, "abwide_buf_x4": 17, "abwide_lkref": 1},
    "mixed": {
        "abwide_smux16_x1": 4,
        "abwide_dmux8_x1": 8,
        "abwide_or2_x1": 4,
        "abwide_tinv_x2": 3 * 16 + 1,
        "abwide_tinv_x4": 16,
        "abwide_buskeep": 4,
        "abwide_inv_x1": 4,
        "abwide_aomux4_x1": 4 * 5,
        "abwide_tiehi": 4 * 4,
        "abwide_tielo": 2,
        "abwide_buf_x4": 17,
        "abwide_lkref": 1,
    },
}


def map_slice(variant, netlist, script=SCRIPT):
    environment = dict(os.environ, SLICE_VARIANT=variant, SLICE_NETLIST=str(netlist))
    return subprocess.run(["yosys", "-q", "-c", str(script)], env=environment, capture_output=True, text=True)


def run_bench(netlist, folder):
    binary = folder / f"{netlist.stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(BENCH), str(netlist), *map(str, MODELS)],
                   check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """Both variants mapped once, as {variant: (netlist, onehot_slice module from yosys JSON)}."""
    assert shutil.which("yosys"), "Yosys is not installed"
    folder = tmp_path_factory.mktemp("slice")
    result = {}
    for variant in CELLS:
        netlist = folder / f"{variant}.v"
        run = map_slice(variant, netlist)
        assert run.returncode == 0, run.stdout + run.stderr
        data = folder / f"{variant}.json"
        subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {LIBERTY}; read_verilog {netlist}; write_json {data}"],
                       check=True)
        result[variant] = (netlist, json.loads(data.read_text())["modules"]["onehot_slice"])
    return result


# mapping

@pytest.mark.parametrize("variant", sorted(CELLS))
def test_cell_counts(mapped, variant):
    _, module = mapped[variant]
    counts = Counter(cell["type"] for cell in module["cells"].values())
    assert dict(counts) == CELLS[variant]


@pytest.mark.parametrize("variant", sorted(CELLS))
def test_split_cells_share_the_keeper_bias(mapped, variant):
    _, module = mapped[variant]
    cells = module["cells"].values()
    bias = [cell["connections"]["VBK"] for cell in cells if cell["type"] == "abwide_lkref"]
    splits = [cell["connections"]["VBK"] for cell in cells if cell["type"] == "abwide_smux16_x1"]
    assert len(bias) == 1 and all(isinstance(bit, int) for bit in bias[0])
    assert splits and all(net == bias[0] for net in splits)


def test_unknown_variant_fails(tmp_path):
    netlist = tmp_path / "nosuch.v"
    run = map_slice("nosuch", netlist)
    assert run.returncode != 0
    assert "nosuch" in run.stdout + run.stderr
    assert not netlist.exists()


def test_missing_source_fails(tmp_path):
    # a copy of the script away from the project finds no RTL, Liberty or map
    script = tmp_path / "flow" / "slice" / "synth.tcl"
    script.parent.mkdir(parents=True)
    shutil.copy(SCRIPT, script)
    run = map_slice("split", tmp_path / "split.v", script)
    assert run.returncode != 0
    assert "missing" in run.stdout + run.stderr


def test_rtl_synthesises_without_warnings():
    run = subprocess.run(["yosys", "-p", f"read_verilog {ROOT / 'rtl' / 'onehot_slice.v'}; synth -top onehot_slice"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    # ABC reports on its own network and is not a Yosys warning
    warnings = [line for line in run.stdout.splitlines() if "Warning" in line and not line.startswith("ABC:")]
    assert not warnings, "\n".join(warnings)


# simulation

@pytest.mark.parametrize("variant", sorted(CELLS))
def test_bench_passes(mapped, variant, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    output = run_bench(mapped[variant][0], tmp_path)
    assert "PASS" in output and "FAIL" not in output, output


def swap_data(text, bit, first, second):
    """Exchange data words first and second of one output bit, wherever the netlist uses them."""
    names = {f"D{first}[{bit}]": f"D{second}[{bit}]", f"D{second}[{bit}]": f"D{first}[{bit}]"}
    pattern = re.compile(r"\bD\d+\[\d+\]")
    found = Counter(pattern.findall(text))
    assert all(found[name] == 1 for name in names), "each data bit should appear on exactly one pin"
    return pattern.sub(lambda match: names.get(match.group(0), match.group(0)), text)


# one bit of each rival in the mixed slice
@pytest.mark.parametrize("variant, bit", [("split", 6), ("mixed", 1), ("mixed", 5), ("mixed", 10), ("mixed", 14)])
def test_bench_sees_swapped_data(mapped, variant, bit, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    wrong = tmp_path / f"{variant}_swapped.v"
    wrong.write_text(swap_data(mapped[variant][0].read_text(), bit, 3, 12))
    output = run_bench(wrong, tmp_path)
    assert "FAIL" in output and "PASS" not in output, output
