import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {"tb_dmux8.v": "abwide_dmux8_x1.v", "tb_smux16.v": "abwide_smux16_x1.v", "tb_tinv.v": "abwide_tinv_x2.v"}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_model_bench(bench, tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not installed"
    binary = tmp_path / "bench.vvp"
    model = ROOT / "verilog" / BENCHES[bench]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/cases/verilog" / bench), str(model)],
                   check=True)
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    assert "PASS" in run.stdout and "FAIL" not in run.stdout, run.stdout
