import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("band", ROOT / "benches" / "sizing" / "band.py")
band = importlib.util.module_from_spec(spec)
spec.loader.exec_module(band)


def edited(tmp_path, variant, sources):
    for path in sources:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text((ROOT / path).read_text())
    band.apply_edits(tmp_path, variant.edits)
    return {path: (tmp_path / path).read_text().splitlines() for path in sources}


# text edits

def test_a_missing_target_fails():
    with pytest.raises(ValueError, match="found it 0 times"):
        band.substitute("keeper=0.3, keeper_length=0.48,", "keeper=0.5,", "keeper=0.45,")


def test_a_repeated_target_fails():
    with pytest.raises(ValueError, match="found it 2 times"):
        band.substitute("pull=4.0, pull=4.0,", "pull=4.0,", "pull=6.0,")


def test_a_missing_device_fails():
    with pytest.raises(ValueError, match="MK is on 0 lines"):
        band.resize("MP DYN CK VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1\n", ["MK"], "w=0.5u", "w=0.3u")


def test_an_edit_of_a_changed_source_stops_the_sweep(tmp_path):
    (tmp_path / "abwide" / "cells").mkdir(parents=True)
    (tmp_path / "abwide" / "cells" / "dmux.py").write_text("def dmux(keeper=0.7, keeper_length=0.13):\n")
    with pytest.raises(SystemExit, match="dmux.py"):
        band.apply_edits(tmp_path, band.dmux8(0.45, 0.13).edits[:1])


def test_the_dmux8_keeper_edit(tmp_path):
    lines = edited(tmp_path, band.VARIANTS["dmux8_0.30_0.48"], ["abwide/cells/dmux.py", "cells/abwide_dmux8_x1.cdl"])
    assert any(line.startswith("def dmux(") and "keeper=0.3, keeper_length=0.48," in line
               for line in lines["abwide/cells/dmux.py"])
    assert "MK DYN Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.48u ng=1" in lines["cells/abwide_dmux8_x1.cdl"]
    assert "MF F CK VSS VSS sg13_lv_nmos m=1 w=1.2u l=0.13u ng=1" in lines["cells/abwide_dmux8_x1.cdl"]


def test_the_smux16_edit_with_its_replica(tmp_path):
    sources = ["abwide/cells/smux.py", "cells/abwide_smux16_x1.cdl", "cells/abwide_lkref.cdl"]
    lines = edited(tmp_path, band.VARIANTS["smux16_1.68_6.0_r1.68"], sources)
    generator = "\n".join(lines["abwide/cells/smux.py"])
    assert "def smux16(branch=1.68," in generator and "keeper_length=1.0, pull=6.0," in generator
    assert "def lkref(stacks=8, replica=1.68," in generator
    mux = lines["cells/abwide_smux16_x1.cdl"]
    assert "MD0 T1 D0 X0 VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=1" in mux
    assert "MS15 X15 S15 A2 VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=1" in mux
    assert "M2 DYN A2 VSS VSS sg13_lv_nmos m=1 w=6.0u l=0.13u ng=1" in mux
    assert "MH1 T1 CKB VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1" in mux
    replica = lines["cells/abwide_lkref.cdl"]
    assert "MRD7 XR7 VSS VDD VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=1" in replica
    assert "MRS0 VBK VSS XR0 VSS sg13_lv_nmos m=1 w=1.68u l=0.13u ng=1" in replica
    assert "MNR VBK VBK VSS VSS sg13_lv_nmos m=1 w=0.15u l=1.0u ng=1" in replica


# miss column

def delays(last):
    return [300e-12] * 5 + [last]


def test_a_delay_just_over_the_limit_is_a_miss():
    assert band.misses(delays(800.1e-12)) == "ss 1.08 V 125 C"


def test_a_delay_just_under_the_limit_is_not():
    assert band.misses(delays(799.9e-12)) == "none"


def test_a_missing_delay_is_no_rise():
    assert band.misses(delays(None)) == "ss 1.08 V 125 C (no rise)"
    assert band.row("smux16_1.60_4.0", 71, 0.78, delays(None))[-2:] == ["no rise", "ss 1.08 V 125 C (no rise)"]


def test_the_dmux8_branch_and_foot_edit(tmp_path):
    variant = band.dmux8(0.34, 0.13, branch=0.45, foot=2.0)
    lines = edited(tmp_path, variant, ["abwide/cells/dmux.py", "cells/abwide_dmux8_x1.cdl"])
    assert any(line.startswith("def dmux(") and "branch=0.45, foot=2.0," in line
               for line in lines["abwide/cells/dmux.py"])
    cdl = lines["cells/abwide_dmux8_x1.cdl"]
    assert "MS0 DYN S0 X0 VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1" in cdl
    assert "MD7 X7 D7 F VSS sg13_lv_nmos m=1 w=0.45u l=0.13u ng=1" in cdl
    assert "MF F CK VSS VSS sg13_lv_nmos m=1 w=2.0u l=0.13u ng=1" in cdl
    assert "MK DYN Y VDD VDD sg13_lv_pmos m=1 w=0.34u l=0.13u ng=1" in cdl


# range runs

def test_a_range_log_gives_its_delay(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("y_cross = 1.4e-09\ntp_ps = 4.1230000000e+02\n")
    assert band.read_range(log) == pytest.approx(412.3e-12)


def test_a_range_log_without_a_rise_is_none(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: Y does not cross VDD/2 in cycle 0\n")
    assert band.read_range(log) is None


@pytest.mark.parametrize("text", ["", "tp_ps = 4.1e+02\ntp_ps = 4.2e+02\n", "tp_ps = garbled\n",
                                  "Error: timestep too small\n"])
def test_a_garbled_or_crashed_range_log_is_an_error(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    assert isinstance(band.read_range(log), str)


def test_a_missing_range_log_is_an_error(tmp_path):
    assert "no run log" in band.read_range(tmp_path / "run.log")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_sample_in_either_order(order):
    text, failing = band.sampled([400e-12, 620e-12, 500e-12][::order])
    assert (text, failing) == ("620 (0 of 3)", 0)


def test_a_sample_just_over_the_limit_is_a_miss():
    assert band.sampled([400e-12, 800.1e-12]) == ("800 (1 of 2)", 1)
    assert band.sampled([400e-12, 799.9e-12]) == ("800 (0 of 2)", 0)


def test_a_sample_without_a_rise_or_with_an_error():
    assert band.sampled([400e-12, None]) == ("no rise (1 of 2)", 1)
    assert band.sampled([400e-12, "crashed"])[0] == "error (1 of 2)"
    assert band.sampled([])[1]


def test_the_row_lists_range_and_mismatch_misses():
    cells = band.row("dmux8_0.34_0.13", 23, 0.6, delays(500e-12),
                     {"sf_1p08V_m40C": 810e-12, "ss_1p08V_m40C": None},
                     {"sf_1p08V_m40C": [700e-12, 900e-12], "ss_1p08V_m40C": [700e-12]})
    assert cells[-1] == "sf_1p08V_m40C, ss_1p08V_m40C (no rise), sf_1p08V_m40C mismatch"
    assert cells[-3:-1] == ["900 (1 of 2)", "700 (0 of 1)"]


# grid

def grid_of(value):
    return {("abwide_dmux8_x1", process, temp, vdd): value
            for process in band.GRID_PROCESSES for temp in band.GRID_TEMP for vdd in band.GRID_VDD}


def test_the_grid_marks_a_delay_just_over_the_limit():
    assert "- 800 ps, miss" in band.grid_table("abwide_dmux8_x1", grid_of(800.4e-12))
    assert "- 800 ps\n" in band.grid_table("abwide_dmux8_x1", grid_of(799.6e-12)) + "\n"


def test_the_grid_shows_none_as_a_miss():
    assert "- none, miss" in band.grid_table("abwide_dmux8_x1", grid_of(None))


def test_the_grid_stops_on_a_failed_run():
    with pytest.raises(SystemExit, match="no run log"):
        band.grid_table("abwide_dmux8_x1", grid_of("no run log x"))


def test_a_range_log_with_a_missed_cycle_and_a_figure_is_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: Y does not cross VDD/2 in cycle 3\ntp_ps = 0.0000000000e+00\n")
    assert isinstance(band.read_range(log), str)
