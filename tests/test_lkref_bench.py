import importlib.util
import math
import re
from pathlib import Path

import pytest

from decks import VDD, failed, figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "lkref"

spec = importlib.util.spec_from_file_location("keeper_ratio", BENCHES / "keeper_ratio.py")
keeper_ratio = importlib.util.module_from_spec(spec)
spec.loader.exec_module(keeper_ratio)

PORTS = ("Y CK VBK " + " ".join(f"S{i}" for i in range(16)) + " " + " ".join(f"D{i}" for i in range(16)) + " VDD VSS").split()


# netlists

KEEPERS = ["XMK1A A1 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u", "XMK1B A1 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u"]
SELECTS = [f"XMS{i} X{i} S{i} A1 VSS sg13_lv_nmos w=1.6u l=0.13u" for i in range(8)]


def netlist(devices=None, ports=PORTS, selects=None):
    devices = KEEPERS if devices is None else devices
    selects = SELECTS if selects is None else selects
    return "\n".join([
        "* test netlist",
        ".subckt abwide_lkref VBK VDD VSS",
        "XMNR VBK VBK VSS VSS sg13_lv_nmos w=0.15u l=1u",
        ".ends",
        f".subckt abwide_smux16_x1 {' '.join(ports)}",
        "XMR1 A1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
        "XM1 DYN A1 VSS VSS sg13_lv_nmos w=4u l=0.13u",
        "XMK2A A2 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u",
        "XMD0 T1 D0 X0 VSS sg13_lv_nmos w=1.6u l=0.13u",
        "XMS8 X8 S8 A2 VSS sg13_lv_nmos w=1.6u l=0.13u",
        *selects,
        *devices,
        ".ends",
    ]) + "\n"


def subckt_lines(text):
    lines = keeper_ratio.logical_lines(text)
    start, end, _ = keeper_ratio.find_subckt(lines, keeper_ratio.CELL)
    return lines[start + 1:end]


def test_schematic_keepers_and_selects_get_probes():
    text, ports, keepers, selects = keeper_ratio.probed_netlist(netlist())
    body = subckt_lines(text)
    assert ports == PORTS
    assert keepers == ["vkeeper0", "vkeeper1"]
    assert selects == [f"vselect{i}" for i in range(8)]
    assert "XMK1A a1_keeper0 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u" in body
    assert "XMK1B a1_keeper1 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u" in body
    assert "XMS0 X0 S0 a1_select0 VSS sg13_lv_nmos w=1.6u l=0.13u" in body
    assert "XMS7 X7 S7 a1_select7 VSS sg13_lv_nmos w=1.6u l=0.13u" in body
    assert body[-10:] == (["vkeeper0 a1 a1_keeper0 0", "vkeeper1 a1 a1_keeper1 0"]
                          + [f"vselect{i} a1_select{i} a1 0" for i in range(8)])
    for untouched in ("XMK2A A2 VBK VSS VSS sg13_lv_nmos w=0.15u l=1u", "XMR1 A1 CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u",
                      "XMD0 T1 D0 X0 VSS sg13_lv_nmos w=1.6u l=0.13u", "XMS8 X8 S8 A2 VSS sg13_lv_nmos w=1.6u l=0.13u"):
        assert untouched in body


def test_extracted_devices_with_source_and_drain_swapped():
    selects = [f"X{10 + i} a1 S{i} x{i} VSS sg13_lv_nmos ad=0.4p w=1.6u l=0.13u" for i in range(8)]
    text, _, keepers, found = keeper_ratio.probed_netlist(
        netlist(["X37 VSS VBK a1 VSS sg13_lv_nmos ad=0.2p w=0.3u l=1u"], selects=selects))
    body = subckt_lines(text)
    assert keepers == ["vkeeper0"] and len(found) == 8
    assert "X37 VSS VBK a1_keeper0 VSS sg13_lv_nmos ad=0.2p w=0.3u l=1u" in body
    assert "X13 a1_select3 S3 x3 VSS sg13_lv_nmos ad=0.4p w=1.6u l=0.13u" in body
    assert "vselect3 a1_select3 a1 0" in body


def test_every_finger_of_a_select_is_probed():
    fingers = SELECTS + ["XMS3B A1 S3 X3 VSS sg13_lv_nmos w=0.8u l=0.13u"]
    text, _, _, selects = keeper_ratio.probed_netlist(netlist(selects=fingers))
    assert len(selects) == 9
    assert "XMS3B a1_select8 S3 X3 VSS sg13_lv_nmos w=0.8u l=0.13u" in subckt_lines(text)


def test_continuation_lines_are_read():
    text, _, keepers, _ = keeper_ratio.probed_netlist(netlist(["XMK1 A1 VBK", "+ VSS VSS sg13_lv_nmos w=0.3u l=1u"]))
    assert keepers == ["vkeeper0"]
    assert "XMK1 a1_keeper0 VBK VSS VSS sg13_lv_nmos w=0.3u l=1u" in subckt_lines(text)


@pytest.mark.parametrize("devices", [
    [],
    ["XMK1 A1 CKB VSS VSS sg13_lv_nmos w=0.3u l=1u"],
    ["XMK1 A1 VBK VDD VSS sg13_lv_nmos w=0.3u l=1u"],
    ["XMK1 A1 VBK VSS VDD sg13_lv_pmos w=0.3u l=1u"],
    ["XMK1 A2 VBK VSS VSS sg13_lv_nmos w=0.3u l=1u"],
])
def test_no_keeper_fails(devices):
    with pytest.raises(keeper_ratio.BenchError, match="no NMOS"):
        keeper_ratio.probed_netlist(netlist(devices))


def replaced(index, line):
    return SELECTS[:index] + [line] + SELECTS[index + 1:]


@pytest.mark.parametrize("selects, message", [
    (SELECTS[1:], "S0 "),
    (SELECTS[:7], "S7 "),
    (SELECTS[:2] + SELECTS[3:6], "S2, S6, S7 "),
    ([], "S0, S1"),
    (replaced(3, "XMS3 X3 S3 A2 VSS sg13_lv_nmos w=1.6u l=0.13u"), "S3 runs from x3 to a2"),
    (SELECTS + ["XMS3B X3 S3 T1 VSS sg13_lv_nmos w=1.6u l=0.13u"], "S3 runs from x3 to t1"),
    (replaced(5, "XMS5 A1 S5 A1 VSS sg13_lv_nmos w=1.6u l=0.13u"), "S5 has both sides"),
    (replaced(6, "XMS6 X6 S6 A1 VDD sg13_lv_pmos w=1.6u l=0.13u"), "S6 is a sg13_lv_pmos"),
    (replaced(4, "XMS4 X4 S12 A1 VSS sg13_lv_nmos w=1.6u l=0.13u"), "S12 touches a1"),
    (SELECTS + ["XMS15 A1 S15 X15 VSS sg13_lv_nmos w=1.6u l=0.13u"], "S15 touches a1"),
])
def test_wrong_select_devices_fail(selects, message):
    with pytest.raises(keeper_ratio.BenchError, match=message):
        keeper_ratio.probed_netlist(netlist(selects=selects))


def test_select_gated_by_a_data_input_is_not_counted():
    with pytest.raises(keeper_ratio.BenchError, match="no NMOS of S1 "):
        keeper_ratio.probed_netlist(netlist(selects=replaced(1, "XMS1 X1 D1 A1 VSS sg13_lv_nmos w=1.6u l=0.13u")))


@pytest.mark.parametrize("line", ["XMX a1_select0 VSS VSS VSS sg13_lv_nmos", "vkeeper1 A1 VSS 0"])
def test_probe_names_already_taken_fail(line):
    with pytest.raises(keeper_ratio.BenchError, match="already has"):
        keeper_ratio.probed_netlist(netlist(KEEPERS + [line]))


@pytest.mark.parametrize("text, message", [
    (".subckt abwide_lkref VBK VDD VSS\n.ends\n", "no complete"),
    (".subckt abwide_smux16_x1 " + " ".join(PORTS) + "\nXMK1 A1 VBK VSS VSS sg13_lv_nmos\n", "no complete"),
    ("+ XMK1 A1 VBK VSS VSS sg13_lv_nmos\n", "continuation"),
    (netlist() + netlist(), "twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(keeper_ratio.BenchError, match=message):
        keeper_ratio.probed_netlist(text)


@pytest.mark.parametrize("port", ["VBK", "VSS", "S0", "S7", "S8", "S15"])
def test_netlist_without_a_needed_port_fails(port):
    ports = [name for name in PORTS if name != port]
    with pytest.raises(keeper_ratio.BenchError, match=f"{port} 0 times"):
        keeper_ratio.probed_netlist(netlist(ports=ports))


def test_unknown_port_fails():
    with pytest.raises(keeper_ratio.BenchError, match="TE"):
        keeper_ratio.instance_nets(PORTS + ["TE"])


def test_instance_nets_follow_the_port_order():
    nets = keeper_ratio.instance_nets(PORTS)
    assert nets[:3] == ["y", "ck", "vbk"]
    assert nets[3:35] == ["low"] * 32
    assert nets[35:] == ["vdd", "0"]


def test_deck_lowers_gmin_and_reads_every_probe():
    deck = keeper_ratio.deck_text(Path("h.spice"), Path("c.spice"), PORTS, ["vkeeper0", "vselect0"])
    assert ".options gmin=1e-18 abstol=1e-18" in deck.splitlines()
    assert "eforce xdut.a1 0 vbk 0 1" in deck
    assert "let vselect0 = i(v.xdut.vselect0)" in deck
    assert 'echo "vkeeper0_amps = $&vkeeper0"' in deck
    assert "xdut.t1" not in deck


# figures

KEEPER_SOURCES = ["vkeeper0", "vkeeper1"]
SELECT_SOURCES = [f"vselect{i}" for i in range(8)]
NAMES = [f"{source}_amps" for source in KEEPER_SOURCES + SELECT_SOURCES] + ["vbk_volts"]


def amps(keepers=(2.0e-11, 2.0e-11), selects=(2.5e-12,) * 8):
    values = dict(zip([f"{source}_amps" for source in KEEPER_SOURCES], keepers))
    values.update(zip([f"{source}_amps" for source in SELECT_SOURCES], selects))
    return values


OUTPUT = "".join(f"{name} = {value}\n" for name, value in amps().items()) + "vbk_volts = 0.02\n"


def test_ratio_of_the_summed_currents():
    found = keeper_ratio.figures(keeper_ratio.read_values(OUTPUT, NAMES), KEEPER_SOURCES, SELECT_SOURCES)
    assert found["keeper_ratio"] == pytest.approx(2.0)
    assert found["keeper_pa"] == pytest.approx(40.0)
    assert found["select_pa"] == pytest.approx(20.0)


def test_unequal_probes_are_all_summed():
    selects = [1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12, 7e-12, 8e-12]
    found = keeper_ratio.figures(amps((3e-11, 1e-11), selects), KEEPER_SOURCES, SELECT_SOURCES)
    assert found["select_pa"] == pytest.approx(36.0)
    assert found["keeper_ratio"] == pytest.approx(40.0 / 36.0)
    reverse = keeper_ratio.figures(amps((1e-11, 3e-11), selects[::-1]), KEEPER_SOURCES, SELECT_SOURCES)
    assert reverse == pytest.approx(found)


@pytest.mark.parametrize("keepers, selects, message", [
    ((0.0, 2e-11), (2.5e-12,) * 8, "vkeeper0"),
    ((2e-11, -1e-18), (2.5e-12,) * 8, "vkeeper1"),
    ((2e-11, 2e-11), (-1e-18,) + (2.5e-12,) * 7, "vselect0"),
    ((2e-11, 2e-11), (2.5e-12,) * 7 + (0.0,), "vselect7"),
    ((2e-11, 2e-11), (-1e-11,) + (3e-12,) * 7, "vselect0"),
])
def test_probe_of_zero_or_the_wrong_sign_fails(keepers, selects, message):
    with pytest.raises(keeper_ratio.BenchError, match=message):
        keeper_ratio.figures(amps(keepers, selects), KEEPER_SOURCES, SELECT_SOURCES)


def test_smallest_currents_of_the_right_sign_pass():
    found = keeper_ratio.figures(amps((1e-18, 1e-18), (1e-18,) * 8), KEEPER_SOURCES, SELECT_SOURCES)
    assert found["keeper_ratio"] == pytest.approx(0.25)


@pytest.mark.parametrize("text, message", [
    (OUTPUT.replace("vselect5_amps = 2.5e-12\n", ""), "no vselect5_amps"),
    (OUTPUT.replace("vselect2_amps = 2.5e-12", "vselect2_amps = 2,5e-12"), "not a number"),
    (OUTPUT.replace("vkeeper0_amps = 2e-11", "vkeeper0_amps = nan"), "nan"),
    (OUTPUT + "vselect1_amps = 2.5e-12\n", "twice"),
    ("", "no vkeeper0_amps"),
])
def test_missing_or_garbled_values_fail(text, message):
    with pytest.raises(keeper_ratio.BenchError, match=message):
        keeper_ratio.read_values(text, NAMES)


# whole command

def environment(tmp_path, folder, cells=None):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    path = tmp_path / "cells.spice"
    path.write_text(netlist() if cells is None else cells)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(path),
            "SPICE_USERINIT_DIR": str(tmp_path)}


def test_main_prints_the_figures(fake_ngspice, tmp_path, capsys):
    folder = fake_ngspice(OUTPUT)
    assert keeper_ratio.main(environment(tmp_path, folder)) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert float(printed["keeper_ratio"]) == pytest.approx(2.0)
    assert float(printed["select_pa"]) == pytest.approx(20.0)
    assert "network_pa" not in printed
    assert "vselect7 a1_select7 a1 0" in (folder / "keeper_cells.spice").read_text()


@pytest.mark.parametrize("output, code", [
    (OUTPUT, 1),
    ("Error: singular matrix\n" + OUTPUT, 0),
    ("Warning: Dynamic gmin stepping failed\n" + OUTPUT, 0),
    (OUTPUT.replace("vselect4_amps = 2.5e-12\n", ""), 0),
])
def test_main_fails_when_the_simulation_fails(fake_ngspice, tmp_path, capsys, output, code):
    folder = fake_ngspice(output, code)
    assert keeper_ratio.main(environment(tmp_path, folder)) != 0
    assert "keeper_ratio =" not in capsys.readouterr().out


def test_main_fails_on_a_missing_select(fake_ngspice, tmp_path, capsys):
    folder = fake_ngspice(OUTPUT)
    assert keeper_ratio.main(environment(tmp_path, folder, netlist(selects=SELECTS[:5]))) != 0
    assert "S5, S6, S7" in capsys.readouterr().err


def test_main_fails_without_environment(capsys):
    assert keeper_ratio.main({}) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def resistor_cells(selects=None):
    # Resistors in place of the devices: VBK at 20 mV, 1 pA through each select into a1 and
    # 8 pA through each keeper out of it, so the ratio is 2.
    selects = [f"XMS{i} VDD S{i} A1 VSS fake_nmos r=1.18e12" for i in range(8)] if selects is None else selects
    return "\n".join([
        ".subckt fake_nmos d g s b r=1g",
        "rchannel d s {r}",
        ".ends",
        ".subckt abwide_lkref VBK VDD VSS",
        "rtop VDD VBK 59k",
        "rbottom VBK VSS 1k",
        ".ends",
        ".subckt abwide_inv_x1 Y A VDD VSS",
        "ry Y VSS 1meg",
        ".ends",
        f".subckt abwide_smux16_x1 {' '.join(PORTS)}",
        "ry Y VSS 1meg",
        "XMK1A A1 VBK VSS VSS fake_nmos r=2.5e9",
        "XMK1B VSS VBK A1 VSS fake_nmos r=2.5e9",
        "XMK2A A2 VBK VSS VSS fake_nmos r=2.5e9",
        *selects,
        ".ends",
    ]) + "\n"


def run_resistors(tmp_path, monkeypatch, cells):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    folder = tmp_path / "run"
    folder.mkdir()
    return keeper_ratio.main(environment(tmp_path, folder, cells)), folder


def test_main_with_ngspice_reads_the_probes_the_right_way(tmp_path, monkeypatch, capsys):
    code, _ = run_resistors(tmp_path, monkeypatch, resistor_cells())
    text = capsys.readouterr()
    assert code == 0, text.err
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", text.out))
    assert float(printed["keeper_pa"]) == pytest.approx(16.0, rel=1e-4)
    assert float(printed["select_pa"]) == pytest.approx(8.0, rel=1e-4)
    assert float(printed["keeper_ratio"]) == pytest.approx(2.0, rel=1e-4)


def test_main_with_ngspice_fails_on_a_select_that_drains_a1(tmp_path, monkeypatch, capsys):
    selects = [f"XMS{i} VDD S{i} A1 VSS fake_nmos r=1.18e12" for i in range(7)] + ["XMS7 VSS S7 A1 VSS fake_nmos r=1e12"]
    code, _ = run_resistors(tmp_path, monkeypatch, resistor_cells(selects))
    assert code != 0
    assert "vselect7" in capsys.readouterr().err


@pytest.mark.parametrize("deck", ["vbk.sp", "settle.sp"])
def test_lkref_decks_lower_gmin(deck):
    assert ".options gmin=1e-18 abstol=1e-18" in (BENCHES / deck).read_text().splitlines()


# decks, run with behavioural stand-ins for the cells

def run_bench_deck(deck, cells, folder):
    return run_deck(BENCHES / deck, cells, folder)


def settle_reference(final, excess, tau):
    # VBK follows VDD up to its DC level plus a decaying excess, which only the transient sees.
    return f"""
.subckt abwide_lkref VBK VDD VSS
bvbk VBK VSS v = {final}*v(VDD)/{VDD} + {excess}*exp(-time/{tau})*(time > 0 ? 1 : 0)
.ends
"""


@pytest.mark.parametrize("excess", [0.5, -0.018])
def test_settle_time_from_above_and_below(tmp_path, excess):
    final, tau = 0.02, 1e-3
    found = figures(*run_bench_deck("settle.sp", settle_reference(final, excess, tau), tmp_path))
    expected = tau * math.log(abs(excess) / (0.1 * final)) * 1e6
    assert found["settle_us"] == pytest.approx(expected, rel=0.01)


def test_settle_fails_when_vbk_never_settles(tmp_path):
    assert failed(*run_bench_deck("settle.sp", settle_reference(0.02, 0.5, 10.0), tmp_path))


def test_settle_within_the_supply_ramp(tmp_path):
    found = figures(*run_bench_deck("settle.sp", settle_reference(0.02, 0.0, 1e-3), tmp_path))
    assert found["settle_us"] == pytest.approx(0.009, rel=0.01)


def kick_cells(vbk_points, level=VDD, broken=None):
    terms = " || ".join(f"(v(S{i}) > {VDD / 2} && v(D{i}) > {VDD / 2})" for i in range(16) if i != broken)
    points = " ".join(f"{time} {volts}" for time, volts in vbk_points)
    return f"""
.subckt abwide_lkref VBK VDD VSS
vvbk VBK VSS pwl({points})
.ends
.subckt abwide_smux16_x1 Y CK VBK {' '.join(f'S{i}' for i in range(16))} {' '.join(f'D{i}' for i in range(16))} VDD VSS
by Y VSS v = (v(CK) > {VDD / 2} && ({terms})) ? {level} : 0
.ends
.subckt abwide_inv_x1 Y A VDD VSS
ry Y VSS 1meg
.ends
"""


BEFORE = 0.02


@pytest.mark.parametrize("rise, drop, expected", [(0.015, 0.010, 15.0), (0.010, 0.018, 18.0)])
def test_kick_takes_the_larger_side(tmp_path, rise, drop, expected):
    points = [(0, BEFORE), (1.2e-9, BEFORE), (1.3e-9, BEFORE + rise), (2.1e-9, BEFORE + rise),
              (2.2e-9, BEFORE - drop), (3e-9, BEFORE - drop)]
    found = figures(*run_bench_deck("kick.sp", kick_cells(points), tmp_path))
    assert found["kick_mv"] == pytest.approx(expected, rel=1e-3)


def test_kick_counts_the_end_of_the_window(tmp_path):
    points = [(0, BEFORE), (1.2e-9, BEFORE), (2.975e-9, BEFORE + 0.019), (3e-9, BEFORE + 0.019)]
    found = figures(*run_bench_deck("kick.sp", kick_cells(points), tmp_path))
    assert found["kick_mv"] == pytest.approx(19.0, rel=1e-3)


FLAT = [(0, BEFORE), (3e-9, BEFORE)]


def test_kick_fails_when_one_cell_does_not_evaluate(tmp_path):
    assert failed(*run_bench_deck("kick.sp", kick_cells(FLAT, broken=11), tmp_path))


def test_kick_needs_y_above_half_the_supply(tmp_path):
    assert failed(*run_bench_deck("kick.sp", kick_cells(FLAT, level=0.59), tmp_path))
    assert figures(*run_bench_deck("kick.sp", kick_cells(FLAT, level=0.61), tmp_path))["kick_mv"] == pytest.approx(0, abs=1e-6)


def test_vbk_is_the_dc_level(tmp_path):
    cells = ".subckt abwide_lkref VBK VDD VSS\nrtop VDD VBK 9k\nrbottom VBK VSS 1k\n.ends\n"
    found = figures(*run_bench_deck("vbk.sp", cells, tmp_path))
    assert found["vbk"] == pytest.approx(0.12)
