import importlib.util
import json
import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("recheck", ROOT / "benches" / "recheck" / "recheck.py")
recheck = importlib.util.module_from_spec(spec)
spec.loader.exec_module(recheck)

VDD = 1.2
KINDS = list(recheck.CONSTRAINTS)
STATED = {"setup_falling": 0.245313, "hold_falling": -0.120312, "setup_rising": -0.176562, "hold_rising": 0.201172}
HIGH_KINDS = ["setup_falling", "hold_rising"]
PINS = [f"S{i}" for i in range(8)] + [f"D{i}" for i in range(8)]
DMUX8_PORTS = ["Y", "CK", *PINS, "VDD", "VSS"]
SMUX16_PINS = [f"S{i}" for i in range(16)] + [f"D{i}" for i in range(16)]
SMUX16_PORTS = ["Y", "CK", "VBK", *SMUX16_PINS, "VDD", "VSS"]
DMUX8 = recheck.DOMINOES[recheck.DMUX8]
SMUX16 = recheck.DOMINOES[recheck.SMUX16]
DISABLE = (0.005636, 0.04101)
CAPS = (0.00363501, 0.00363463, 0.00363538)


# generated Liberty

def constraint_text(kind, value):
    table = recheck.CONSTRAINTS[kind]
    return f"""      timing () {{
        related_pin : "CK";
        timing_type : {kind};
        {table} (constraint_1x1) {{
          index_1 ("0.1");
          index_2 ("0.1");
          values ( \\
            "{value}" \\
          );
        }}
      }}
"""


def disable_table(kind, value):
    row = ", ".join([str(value)] * 5)
    other = ", ".join(["-0.01"] * 5)
    rows = ", \\\n".join(f'            "{text}"' for text in [row] + [other] * 4)
    return f"""        {kind} (delay_5x5) {{
          index_1 ("0.0186, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.002, 0.008, 0.024, 0.06, 0.12");
          values ( \\
{rows} \\
          );
        }}
"""


def domino_pin_texts(pins, values):
    texts = []
    for pin in pins:
        groups = "".join(constraint_text(kind, values.get((pin, kind), STATED[kind])) for kind in KINDS)
        texts.append(f"    pin ({pin}) {{\n      direction : input;\n      capacitance : 0.0008;\n{groups}    }}\n")
    return "".join(texts)


def liberty_text(values=None, disable=DISABLE, caps=CAPS, vdd=VDD, temp=25):
    # values by (pin, kind) apply to both domino cells
    values = values or {}
    capacitance, rise, fall = caps
    return f"""/* made by the recheck tests */
library (test_lib) {{
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_temperature : {temp};
  nom_voltage : {vdd};
  lu_table_template (constraint_1x1) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1");
    index_2 ("1");
  }}
  cell (abwide_tinv_x2) {{
    pin (Y) {{
      direction : output;
      function : "!A";
      three_state : "!EN";
      capacitance : {capacitance};
      rise_capacitance : {rise};
      fall_capacitance : {fall};
      timing () {{
        related_pin : "EN";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
{disable_table("cell_rise", disable[0])}{disable_table("cell_fall", disable[1])}      }}
    }}
  }}
  cell (abwide_dmux8_x1) {{
{domino_pin_texts(PINS, values)}  }}
  cell (abwide_smux16_x1) {{
    pin (VBK) {{
      direction : input;
      capacitance : 0.0021;
    }}
{domino_pin_texts(SMUX16_PINS, values)}  }}
}}
"""


def parse(text):
    return recheck.parse_liberty(text)


def test_generated_liberty_reads():
    library = parse(liberty_text())
    constraints = recheck.read_constraints(library, recheck.DMUX8, PINS)
    assert len(constraints) == 64
    assert {(item.kind, item.value) for item in constraints} == set(STATED.items())
    assert all(item.pin_slew == 0.1 and item.clock_slew == 0.1 for item in constraints)
    figures = recheck.read_tristate(library)
    assert (figures.disable_rise, figures.disable_fall) == DISABLE
    assert (figures.slew_rise, figures.slew_fall) == (0.0186, 0.0186)
    assert (figures.capacitance, figures.rise_capacitance, figures.fall_capacitance) == CAPS


def test_committed_liberty_reads():
    library = recheck.read_liberty(ROOT / "lib" / "abwide_typ_1p20V_25C.lib")
    recheck.check_conditions(library, 1.2, 25)
    assert len(recheck.read_constraints(library, recheck.DMUX8, PINS)) == 64
    figures = recheck.read_tristate(library)
    assert figures.slew_rise == figures.slew_fall == 0.0186


def test_generated_smux16_reads():
    constraints = recheck.read_constraints(parse(liberty_text()), recheck.SMUX16, SMUX16_PINS)
    assert len(constraints) == 128
    assert [item.pin for item in constraints[::4]] == SMUX16_PINS
    assert {(item.kind, item.value) for item in constraints} == set(STATED.items())


def smux16_part(text):
    return text[text.index("  cell (abwide_smux16_x1)"):]


@pytest.mark.parametrize("old, new, message", [
    ("    pin (S11) {", "    pin (S11x) {", "0 groups pin \\(S11\\)"),
    ("timing_type : hold_rising;", "timing_type : hold_risin;", "0 hold_rising groups"),
    ('related_pin : "CK";', 'related_pin : "VBK";', "0 setup_falling groups"),
    ('"0.245313"', '"0.245313, 0.3"', "1 by 1"),
])
def test_smux16_missing_constraint_fails(old, new, message):
    # in the group of an unsearched pin
    text = liberty_text()
    start = text.index("    pin (S11) {", text.index("cell (abwide_smux16_x1)"))
    assert old in text[start:]
    text = text[:start] + text[start:].replace(old, new, 1)
    with pytest.raises(recheck.RecheckError, match=message):
        recheck.read_constraints(parse(text), recheck.SMUX16, SMUX16_PINS)


@pytest.mark.parametrize("old, new", [("      capacitance : 0.0021;\n    }", "      capacitance : 0.0021;\n"),
                                      ("    pin (D12) {", "    pin (D12 {"),
                                      ("    pin (S15) {", "    pin (S15) :")])
def test_garbled_smux16_group_fails(old, new):
    text = liberty_text()
    start = text.index("cell (abwide_smux16_x1)")
    assert old in text[start:]
    with pytest.raises(recheck.RecheckError, match="Liberty"):
        parse(text[:start] + text[start:].replace(old, new, 1))


def test_missing_smux16_cell_fails():
    text = liberty_text()
    text = text[:text.index("  cell (abwide_smux16_x1)")] + "}\n"
    with pytest.raises(recheck.RecheckError, match="0 groups cell \\(abwide_smux16_x1\\)"):
        recheck.read_constraints(parse(text), recheck.SMUX16, SMUX16_PINS)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(recheck.RecheckError, match="missing Liberty"):
        recheck.read_liberty(tmp_path / "none.lib")


@pytest.mark.parametrize("pin", ["S0", "D3"])
def test_missing_pin_fails(pin):
    text = re.sub(rf"    pin \({pin}\) \{{.*?\n    \}}\n", "", liberty_text(), flags=re.S)
    with pytest.raises(recheck.RecheckError, match=f"pin \\({pin}\\)"):
        recheck.read_constraints(parse(text), recheck.DMUX8, PINS)


@pytest.mark.parametrize("kind", KINDS)
def test_missing_constraint_fails(kind):
    text = liberty_text().replace(constraint_text(kind, STATED[kind]), "", 1)
    with pytest.raises(recheck.RecheckError, match=f"0 {kind} groups"):
        recheck.read_constraints(parse(text), recheck.DMUX8, PINS)


def test_constraint_table_of_wrong_kind_fails():
    text = liberty_text().replace("timing_type : setup_rising;\n        fall_constraint",
                                  "timing_type : setup_rising;\n        rise_constraint", 1)
    with pytest.raises(recheck.RecheckError, match="no fall_constraint"):
        recheck.read_constraints(parse(text), recheck.DMUX8, PINS)


@pytest.mark.parametrize("value", ["0.2x", "nan", "", "0.1, 0.2"])
def test_unparsed_constraint_fails(value):
    text = liberty_text({("D5", "hold_rising"): value})
    with pytest.raises(recheck.RecheckError):
        recheck.read_constraints(parse(text), recheck.DMUX8, PINS)


@pytest.mark.parametrize("old, new", [('"!A";', '"!A"'), ("  }\n}\n", "  }\n"), ('"0.1");', '"0.1);'),
                                      ("nom_voltage : 1.2;", "nom_voltage : ;")])
def test_garbled_liberty_fails(old, new):
    text = liberty_text()
    assert old in text
    with pytest.raises(recheck.RecheckError, match="Liberty"):
        parse(text.replace(old, new, 1))


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : three_state_disable;", "timing_type : three_state_enable;", "0 three_state_disable"),
    ("        cell_fall (delay_5x5)", "        fall_transition (delay_5x5)", "0 cell_fall"),
    ("three_state : \"!EN\";", "", "three_state"),
    ("      rise_capacitance", "      rise_cap", "no rise_capacitance"),
])
def test_missing_tristate_figure_fails(old, new, message):
    text = liberty_text().replace(old, new, 1)
    with pytest.raises(recheck.RecheckError, match=message):
        recheck.read_tristate(parse(text))


def test_short_disable_table_fails():
    text = liberty_text().replace('"0.005636, 0.005636, 0.005636, 0.005636, 0.005636"', '"0.005636, 0.005636"')
    with pytest.raises(recheck.RecheckError, match="5 by 5"):
        recheck.read_tristate(parse(text))


@pytest.mark.parametrize("vdd, temp", [(1.08, 25), (1.2, 125)])
def test_liberty_of_another_corner_fails(vdd, temp):
    with pytest.raises(recheck.RecheckError, match="corner"):
        recheck.check_conditions(parse(liberty_text(vdd=vdd, temp=temp)), 1.2, 25)


# environment and netlist

def header(folder, vdd=VDD, temp=25, models=True):
    path = folder / "header.spice"
    lines = ["* test header"]
    if models:
        models = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        lines.append(f".lib {models / 'cornerMOSlv.lib'} mos_tt")
    lines += [".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(tmp_path, netlist, models=True):
    folder = tmp_path / "run"
    return {
        "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(header(tmp_path, models=models)), "SIGNOFF_NETLIST": str(netlist),
    }


@pytest.mark.parametrize("name", recheck.ENVIRONMENT)
def test_missing_environment_fails(tmp_path, capsys, name):
    environ = environment(tmp_path, tmp_path / "cells.spice")
    del environ[name]
    assert recheck.main(["abwide_tinv_x2"], environ) == 2
    assert name in capsys.readouterr().err


def test_header_vdd_must_match(tmp_path):
    environ = environment(tmp_path, tmp_path / "cells.spice")
    header(tmp_path, vdd=1.08)
    with pytest.raises(recheck.RecheckError, match="differs"):
        recheck.read_corner(environ)


def test_main_fails_without_liberty(tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt abwide_tinv_x2 Y A EN VDD VSS\n.ends\n")
    environ = environment(tmp_path, netlist)
    assert recheck.main(["abwide_tinv_x2", "--liberty", str(tmp_path / "none.lib")], environ) == 2
    output = capsys.readouterr()
    assert "missing Liberty" in output.err
    assert "failures" not in output.out


def test_ports_follow_subckt_line(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* two cells\n.subckt abwide_inv_x1 Y A VDD VSS\n.ends\n"
                       ".SUBCKT abwide_tinv_x2 VSS EN\n+ A Y VDD\nM1 Y A VSS VSS nmos\n.ENDS\n")
    assert recheck.subckt_ports(netlist, "abwide_tinv_x2") == ["VSS", "EN", "A", "Y", "VDD"]
    with pytest.raises(recheck.RecheckError, match="no .subckt abwide_dmux8_x1"):
        recheck.subckt_ports(netlist, "abwide_dmux8_x1")


def test_domino_ports_must_pair():
    assert recheck.domino_pins(DMUX8_PORTS, DMUX8) == PINS
    with pytest.raises(recheck.RecheckError, match="D7"):
        recheck.domino_pins([port for port in DMUX8_PORTS if port != "D7"], DMUX8)


def test_smux16_needs_its_bias_port():
    assert recheck.domino_pins(SMUX16_PORTS, SMUX16) == SMUX16_PINS
    with pytest.raises(recheck.RecheckError, match="missing \\['VBK'\\]"):
        recheck.domino_pins([port for port in SMUX16_PORTS if port != "VBK"], SMUX16)
    with pytest.raises(recheck.RecheckError, match="unexpected \\['VBK'\\]"):
        recheck.domino_pins(DMUX8_PORTS + ["VBK"], DMUX8)
    with pytest.raises(recheck.RecheckError, match="D13"):
        recheck.domino_pins([port for port in SMUX16_PORTS if port != "D13"], SMUX16)


LKREF_STANDIN = ".subckt abwide_lkref VSS VBK VDD\nr1 VBK VSS 1k\nr2 VBK VDD 3k\n.ends\n"


def test_bias_instance_follows_the_lkref_ports(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(LKREF_STANDIN)
    assert recheck.bias_instances(netlist, SMUX16) == ["xbias_vbk 0 vbk vdd abwide_lkref"]
    assert recheck.bias_instances(netlist, DMUX8) == []


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt abwide_lkref"),
    (".subckt abwide_lkrefx VBK VDD VSS\n.ends\n", "no .subckt abwide_lkref"),
    (".subckt abwide_lkref VB VDD VSS\n.ends\n", "missing \\['VBK'\\]"),
    (".subckt abwide_lkref VBK VDD VSS EN\n.ends\n", "unexpected \\['EN'\\]"),
])
def test_missing_lkref_fails(tmp_path, text, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt abwide_smux16_x1 " + " ".join(SMUX16_PORTS) + "\n.ends\n" + text)
    with pytest.raises(recheck.RecheckError, match=message):
        recheck.bias_instances(netlist, SMUX16)


# fake ngspice


def small_runs():
    return [recheck.Run(name, {}, 1.0, [("held", ""), ("", "let x = 1"), ("half", "")]) for name in ["one", "two"]]


RESULTS = "RESULT one held 1e-4\nRESULT one half 1.2E-10\nRESULT two held -2e-4\nRESULT two half 1.3e-10\n"


def run_fake(folder):
    return recheck.run_ngspice(folder, folder / "deck.sp", small_runs())


def test_complete_output_parses(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS)
    assert run_fake(folder) == {"one": {"held": 1e-4, "half": 1.2e-10}, "two": {"held": -2e-4, "half": 1.3e-10}}


@pytest.mark.parametrize("line", RESULTS.splitlines())
def test_missing_result_fails(monkeypatch, tmp_path, line, fake_ngspice):
    folder = fake_ngspice(RESULTS.replace(line + "\n", ""))
    with pytest.raises(recheck.RecheckError, match="no result"):
        run_fake(folder)


@pytest.mark.parametrize("value", ["", "nan", "1.2e-10s", "inf", "1.2e-10 V"])
def test_garbled_result_fails(monkeypatch, tmp_path, value, fake_ngspice):
    folder = fake_ngspice(RESULTS.replace("two half 1.3e-10", f"two half {value}"))
    with pytest.raises(recheck.RecheckError, match="half|unreadable"):
        run_fake(folder)


def test_repeated_result_fails(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS + "RESULT one held 3e-4\n")
    with pytest.raises(recheck.RecheckError, match="twice"):
        run_fake(folder)


def test_ngspice_exit_code_fails(monkeypatch, tmp_path, fake_ngspice):
    folder = fake_ngspice(RESULTS, code=1)
    with pytest.raises(recheck.RecheckError, match="exited with 1"):
        run_fake(folder)


@pytest.mark.parametrize("line", [" meas tran release when i(vy)=1e-05 cross=1 from=0.1n failed!",
                                  "Error: measure  release  when(WHEN) : out of interval",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_ngspice_complaint_fails(monkeypatch, tmp_path, line, fake_ngspice):
    folder = fake_ngspice(RESULTS + line + "\n")
    with pytest.raises(recheck.RecheckError, match="ngspice reported"):
        run_fake(folder)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(recheck.RecheckError, match="ngspice not found"):
        run_fake(tmp_path)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(recheck.RecheckError, match="spiceinit"):
        run_fake(tmp_path)


# domino runs and judging

def constraint(kind, value=None, pin="S3"):
    return recheck.Constraint(pin, kind, STATED[kind] if value is None else value, 0.1, 0.1)


def levels(level):
    return dict.fromkeys(["window_peak", "late_peak", "rise_level", "fall_level"], level)


def judge(constraints, results):
    return recheck.judge_domino(constraints, results, VDD)


@pytest.mark.parametrize("value, short", [(0.2, 0.14), (-0.12, -0.156), (0.01, 0.007), (-0.01, -0.013)])
def test_shortened_has_less_margin(value, short):
    assert recheck.shortened(value) == pytest.approx(short)


@pytest.mark.parametrize("kind, middle, start, end", [
    ("setup_falling", 1.4 - 0.245313, 0.0, VDD),
    ("hold_falling", 1.4 - 0.120312, 0.0, VDD),
    ("setup_rising", 0.4 + 0.176562, VDD, 0.0),
    ("hold_rising", 0.4 + 0.201172, VDD, 0.0),
])
def test_domino_run_drives_pins(kind, middle, start, end):
    run = recheck.domino_run(constraint(kind, pin="D2"), STATED[kind], "stated", PINS, VDD)
    points = run.sources["D2"]
    length = 0.1 / 0.6
    assert (points[1][0] + points[2][0]) / 2 == pytest.approx(middle)
    assert points[2][0] - points[1][0] == pytest.approx(length)
    assert (points[0][1], points[-1][1]) == (start, end)
    assert run.stop >= points[2][0] + 0.15
    assert run.sources["S2"] == [(0.0, VDD), (run.stop, VDD)]
    assert all(run.sources[pin] == [(0.0, 0.0), (run.stop, 0.0)] for pin in PINS if pin not in ("S2", "D2"))
    clock = run.sources["CK"]
    assert [time for time, level in clock[1:5]] == pytest.approx([0.4 - length / 2, 0.4 + length / 2,
                                                                   1.4 - length / 2, 1.4 + length / 2])


@pytest.mark.parametrize("kind, value, stop", [
    ("setup_falling", STATED["setup_falling"], 1.4 + 0.05 / 0.6 + 0.02),
    ("setup_rising", STATED["setup_rising"], 1.4 + 0.05 / 0.6 + 0.02),
    ("hold_rising", STATED["hold_rising"], 1.4 + 0.05 / 0.6 + 0.02),
    ("hold_falling", STATED["hold_falling"], 1.4 + 0.05 / 0.6 + 0.2),
    ("setup_falling", -0.1, 1.5 + 0.05 / 0.6 + 0.02),
    ("hold_falling", 0.1, 1.5 + 0.05 / 0.6 + 0.2),
])
def test_only_hold_falling_runs_on_after_the_clock_fall(kind, value, stop):
    run = recheck.domino_run(constraint(kind, value), value, "stated", PINS, VDD)
    assert run.stop == pytest.approx(stop)
    for points in run.sources.values():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_edge_before_bench_start_fails():
    with pytest.raises(recheck.RecheckError, match="before the bench starts"):
        recheck.domino_run(constraint("setup_falling", 1.35), 1.35, "stated", PINS, VDD)


def fake_cell(runs, real):
    # Each run works when its applied value is at least the cell's real constraint,
    # one for every run or one by (pin, kind).
    results = {}
    for run in runs:
        pin, kind = run.name.split("_")[0], "_".join(run.name.split("_")[1:3])
        points = run.sources[pin]
        middle = (points[1][0] + points[2][0]) / 2
        applied = {"setup_falling": 1.4 - middle, "hold_falling": middle - 1.4,
                   "setup_rising": 0.4 - middle, "hold_rising": middle - 0.4}[kind]
        good = applied >= (real[(pin, kind)] if isinstance(real, dict) else real)
        high = kind in HIGH_KINDS
        results[run.name] = levels(VDD if good == high else 0.0)
    return results


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("offset, failures", [(1e-4, 0), (-1e-4, 1)])
def test_thirty_percent_rule(kind, offset, failures):
    constraints = [constraint(kind)]
    real = recheck.shortened(STATED[kind]) + offset
    found, comparisons, _ = judge(constraints, fake_cell(recheck.domino_runs(constraints, PINS, VDD), real))
    assert comparisons == 2
    assert len(found) == failures
    assert all("30 % short" in line for line in found)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("offset, failures", [(-1e-4, 0), (1e-4, 1)])
def test_stated_value_must_work(kind, offset, failures):
    constraints = [constraint(kind)]
    found, _, _ = judge(constraints, fake_cell(recheck.domino_runs(constraints, PINS, VDD), STATED[kind] + offset))
    assert len(found) == failures
    assert all("at the stated" in line for line in found)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("side", [-1, 0, 1])
def test_level_limits(kind, side):
    # a level exactly at 0.9 or 0.1 VDD works
    high = kind in HIGH_KINDS
    limit = (0.9 if high else 0.1) * VDD
    level = limit + side * 1e-4
    results = {f"S3_{kind}_stated": levels(level), f"S3_{kind}_short": levels(0.5 * VDD)}
    found, _, _ = judge([constraint(kind)], results)
    assert bool(found) == ((side < 0) if high else (side > 0))
    results = {f"S3_{kind}_stated": levels(VDD if high else 0.0), f"S3_{kind}_short": levels(level)}
    found, _, _ = judge([constraint(kind)], results)
    assert bool(found) == ((side >= 0) if high else (side <= 0))


@pytest.mark.parametrize("kind", ["setup_falling", "hold_rising"])
def test_levels_at_window_ends_count(kind):
    result = dict(levels(0.5), fall_level=1.1)
    assert recheck.domino_level(kind, result) == 1.1
    assert recheck.domino_level("hold_falling", dict(levels(0.01), rise_level=0.2)) == 0.2


def test_zero_constraint_fails():
    constraints = [constraint("hold_falling", 0.0)]
    runs = recheck.domino_runs(constraints, PINS, VDD)
    assert [run.name for run in runs] == ["S3_hold_falling_stated"]
    found, comparisons, _ = judge(constraints, {"S3_hold_falling_stated": levels(0.0)})
    assert comparisons == 2
    assert len(found) == 1 and "cannot be made shorter" in found[0]


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_worst_level_in_either_order(kind, first, second):
    high = kind in HIGH_KINDS
    stated = [0.95 * VDD, 1.0 * VDD] if high else [0.08 * VDD, 0.02 * VDD]
    short = [0.7 * VDD, 0.3 * VDD] if high else [0.2 * VDD, 0.6 * VDD]
    pins = ["S1", "D6"]
    constraints = [constraint(kind, pin=pins[first]), constraint(kind, pin=pins[second])]
    results = {}
    for index, pin in enumerate(pins):
        results[f"{pin}_{kind}_stated"] = levels(stated[index])
        results[f"{pin}_{kind}_short"] = levels(short[index])
    found, _, worst = judge(constraints, results)
    assert found == []
    assert worst[f"{kind}_stated_worst_pct"] == (pytest.approx(100 * stated[0] / VDD), "S1")
    assert worst[f"{kind}_short_worst_pct"] == (pytest.approx(100 * short[0] / VDD), "S1")


# tri-state judging

HALF = 1.155e-10


def tristate_results(rise=DISABLE[0], fall=DISABLE[1], held=(-3.9e-4, 2.4e-4),
                     caps=(CAPS[1], CAPS[1], CAPS[2], CAPS[2])):
    results = {
        "zero_to_z": {"held": held[0], "half": HALF, "release": HALF + rise * 1e-9},
        "one_to_z": {"held": held[1], "half": HALF, "release": HALF + fall * 1e-9},
    }
    names = ["cap_rise_a0", "cap_rise_a1", "cap_fall_a0", "cap_fall_a1"]
    for name, cap, sign in zip(names, caps, [-1, -1, 1, 1]):
        results[name] = {"charge": sign * cap * 1e-12 * VDD}
    return results


def figures(disable=DISABLE, caps=CAPS):
    return recheck.TristateFigures(disable[0], disable[1], 0.0186, 0.0186, *caps)


def judge_tristate(results, stated=None):
    return recheck.judge_tristate(stated or figures(), results, VDD)


def test_matching_tristate_passes():
    found, out = judge_tristate(tristate_results())
    assert found == []
    assert out["zero_to_z_ps"] == pytest.approx(5.636)
    assert out["one_to_z_ps"] == pytest.approx(41.01)
    assert out["offcap_ff"] == pytest.approx(3.635, abs=1e-3)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("scale, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True)])
def test_disable_ten_percent(edge, scale, fails):
    # large stated delays, where 10 % is more than 2 ps
    stated = (0.025, 0.060)
    delays = {"rise": stated[0], "fall": stated[1]}
    delays[edge] *= scale
    found, _ = judge_tristate(tristate_results(delays["rise"], delays["fall"]), figures(stated))
    assert bool(found) == fails


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset, fails", [(0.00199, False), (0.00201, True), (-0.00199, False), (-0.00201, True)])
def test_disable_two_picoseconds(edge, offset, fails):
    # small stated delays, where 2 ps is more than 10 %
    stated = (0.005, 0.012)
    delays = {"rise": stated[0], "fall": stated[1]}
    delays[edge] += offset
    found, _ = judge_tristate(tristate_results(delays["rise"], delays["fall"]), figures(stated))
    assert bool(found) == fails


def test_halved_disable_delay_fails():
    found, _ = judge_tristate(tristate_results(fall=DISABLE[1] / 2))
    assert any(line.startswith("one_to_z: 20.5") for line in found)


def test_swapped_disable_edges_fail():
    found, _ = judge_tristate(tristate_results(), figures((DISABLE[1], DISABLE[0])))
    assert sum("swapped" in line for line in found) == 2


@pytest.mark.parametrize("rise, fall", [(0.020, 0.041), (0.0205, 0.041)])
def test_sense_needs_a_factor_of_two(rise, fall):
    found, _ = judge_tristate(tristate_results(rise, fall), figures((rise, fall)))
    assert any("cannot be told apart" in line for line in found) != (fall > 2 * rise)


def test_sense_catches_a_near_miss():
    # one_to_z simulates nearer cell_rise although both miss by over 10 %
    found, _ = judge_tristate(tristate_results(fall=0.020), figures((0.005, 0.041)))
    assert any("one_to_z: 20.00 ps is nearer cell_rise" in line for line in found)
    found, _ = judge_tristate(tristate_results(fall=0.026), figures((0.005, 0.041)))
    assert not any("nearer" in line for line in found)


@pytest.mark.parametrize("held", [(3.9e-4, 2.4e-4), (-3.9e-4, -2.4e-4), (0.0, 2.4e-4)])
def test_held_current_sign(held):
    found, _ = judge_tristate(tristate_results(held=held))
    assert any("wrong way" in line for line in found)


@pytest.mark.parametrize("first, second", [(0.0062, 0.0058), (0.0058, 0.0062)])
def test_worst_disable_error_in_either_order(first, second):
    _, out = judge_tristate(tristate_results(first, DISABLE[1] * second / DISABLE[0]), figures())
    errors = [abs(first / DISABLE[0] - 1), abs(second / DISABLE[0] - 1)]
    assert out["worst_disable_error_pct"] == pytest.approx(100 * max(errors))


@pytest.mark.parametrize("scale, fails", [(1.0999, False), (1.1001, True), (0.9001, False), (0.8999, True), (2, True)])
def test_offcap_ten_percent(scale, fails):
    cap = CAPS[0] * scale
    found, out = judge_tristate(tristate_results(caps=(cap, cap, cap, cap)))
    assert any(line.startswith("offcap:") for line in found) == fails
    assert out["offcap_ff"] == pytest.approx(cap * 1e3)


@pytest.mark.parametrize("order", [0, 1])
def test_offcap_averages_states_and_edges(order):
    low, high = 0.0030, 0.0042
    caps = (low, high, high, low) if order else (high, low, low, high)
    found, out = judge_tristate(tristate_results(caps=caps), figures(caps=(0.0036, 0.0036, 0.0036)))
    assert found == []
    assert out["offcap_rise_ff"] == out["offcap_fall_ff"] == pytest.approx(3.6)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_offcap_edges_judged_alone(edge):
    low, high = 0.0030, 0.0042
    caps = (low, low, high, high) if edge == "rise" else (high, high, low, low)
    found, _ = judge_tristate(tristate_results(caps=caps), figures(caps=(0.0036, 0.0036, 0.0036)))
    assert len(found) == 2
    assert any(line.startswith("offcap_rise:") for line in found)
    assert any(line.startswith("offcap_fall:") for line in found)


# whole script with a fake ngspice that answers each echo of the deck

FAKE_DECK_READER = """#!{python}
import json, re, sys
values = json.load(open({values!r}))
for line in open(sys.argv[-1]):
    match = re.match(r'echo "RESULT (\\S+) (\\S+) ', line)
    if match:
        run, key = match.groups()
        if key in values.get(run, {{}}):
            print("RESULT", run, key, values[run][key])
"""


def fake_deck_reader(monkeypatch, tmp_path, results):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "values.json").write_text(json.dumps(results))
    script = tools / "ngspice"
    script.write_text(FAKE_DECK_READER.format(python=sys.executable, values=str(tools / "values.json")))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")


def tinv_inputs(tmp_path, disable=DISABLE):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt abwide_tinv_x2 Y A EN VDD VSS\n.ends\n")
    liberty = tmp_path / "test.lib"
    liberty.write_text(liberty_text(disable=disable))
    return environment(tmp_path, netlist), liberty


@pytest.mark.parametrize("disable, failures", [(DISABLE, 0), ((DISABLE[1], DISABLE[0]), 4)])
def test_main_prints_failures(monkeypatch, tmp_path, capsys, disable, failures):
    fake_deck_reader(monkeypatch, tmp_path, tristate_results())
    environ, liberty = tinv_inputs(tmp_path, disable)
    assert recheck.main(["abwide_tinv_x2", "--liberty", str(liberty)], environ) == 0
    output = capsys.readouterr().out
    assert re.findall(r"^failures = (\d+)$", output, re.M) == [str(failures)]
    assert len(re.findall(r"^FAIL ", output, re.M)) == failures
    assert re.search(r"^worst_disable_error_pct = ", output, re.M)


def test_main_fails_on_ngspice_exit(monkeypatch, tmp_path, capsys, fake_ngspice):
    fake_ngspice("", code=3)
    environ, liberty = tinv_inputs(tmp_path)
    assert recheck.main(["abwide_tinv_x2", "--liberty", str(liberty)], environ) == 2
    output = capsys.readouterr()
    assert "exited with 3" in output.err
    assert "failures" not in output.out


# split over two ngspice processes

def stopping(stops):
    return [recheck.Run(f"run{index}", {}, stop, []) for index, stop in enumerate(stops)]


@pytest.mark.parametrize("stops, first, second", [([3, 1, 1, 1], [0], [1, 2, 3]),
                                                  ([1, 1, 1, 3], [3], [0, 1, 2]),
                                                  ([2, 2, 2, 2, 1], [0, 2, 4], [1, 3])])
def test_split_balances_simulated_time(stops, first, second):
    runs = stopping(stops)
    parts = recheck.split_runs(runs, 2)
    assert parts == [[runs[index] for index in first], [runs[index] for index in second]]


def test_split_keeps_every_run_once():
    runs = stopping([1.5 + 0.01 * (index % 7) for index in range(256)])
    parts = recheck.split_runs(runs, 2)
    assert sorted(run.name for part in parts for run in part) == sorted(run.name for run in runs)
    assert [len(part) for part in parts] == [128, 128]
    assert recheck.split_runs(runs[:1], 2) == [runs[:1]]


def smux16_inputs(tmp_path, lkref=LKREF_STANDIN):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt abwide_smux16_x1 {' '.join(SMUX16_PORTS)}\n.ends\n{lkref}")
    liberty = tmp_path / "test.lib"
    liberty.write_text(liberty_text())
    return environment(tmp_path, netlist), liberty


def smux16_runs():
    constraints = recheck.read_constraints(parse(liberty_text()), recheck.SMUX16, SMUX16_PINS)
    return recheck.domino_runs(constraints, SMUX16_PINS, VDD)


def test_parts_run_in_their_own_folders(monkeypatch, tmp_path):
    runs = smux16_runs()
    fake_deck_reader(monkeypatch, tmp_path, fake_cell(runs, 0.0))
    environ, _ = smux16_inputs(tmp_path)
    corner = recheck.read_corner(environ)
    results = recheck.run_parts(corner.folder, recheck.SMUX16, corner, SMUX16_PORTS, runs, ["cload y 0 6f"])
    assert results == fake_cell(runs, 0.0)
    decks = [corner.folder / f"part{number}" / "abwide_smux16_x1.sp" for number in (1, 2)]
    assert [deck.read_text().count("\ntran ") for deck in decks] == [128, 128]
    assert not (corner.folder / "part3").exists()


def test_missing_result_in_one_part_fails(monkeypatch, tmp_path):
    runs = smux16_runs()
    results = fake_cell(runs, 0.0)
    del results["D14_hold_rising_short"]["fall_level"]
    fake_deck_reader(monkeypatch, tmp_path, results)
    environ, _ = smux16_inputs(tmp_path)
    corner = recheck.read_corner(environ)
    with pytest.raises(recheck.RecheckError, match="no result fall_level of run D14_hold_rising_short"):
        recheck.run_parts(corner.folder, recheck.SMUX16, corner, SMUX16_PORTS, runs, [])


@pytest.mark.parametrize("margin, failures", [(0.29, 0), (0.31, 1)])
def test_main_checks_every_smux16_pin(monkeypatch, tmp_path, capsys, margin, failures):
    # Every pin but S11 works 10 % short of its stated hold_falling; S11 works down to the margin.
    real = {(pin, kind): STATED[kind] - 0.1 * abs(STATED[kind]) for pin in SMUX16_PINS for kind in KINDS}
    real[("S11", "hold_falling")] = STATED["hold_falling"] - margin * abs(STATED["hold_falling"])
    fake_deck_reader(monkeypatch, tmp_path, fake_cell(smux16_runs(), real))
    environ, liberty = smux16_inputs(tmp_path)
    assert recheck.main(["abwide_smux16_x1", "--liberty", str(liberty)], environ) == 0
    output = capsys.readouterr().out
    assert re.findall(r"^failures = (\d+)$", output, re.M) == [str(failures)]
    assert re.findall(r"^FAIL (\S+ \S+)", output, re.M) == ["S11 hold_falling"] * failures
    assert re.findall(r"^comparisons = (\d+)$", output, re.M) == ["256"]
    for number in (1, 2):
        deck = (tmp_path / "run" / f"part{number}" / "abwide_smux16_x1.sp").read_text()
        assert "\nxbias_vbk 0 vbk vdd abwide_lkref\n" in deck
        assert " vbk " in next(line for line in deck.splitlines() if line.startswith("xdut "))


def test_main_fails_without_lkref(monkeypatch, tmp_path, capsys):
    fake_deck_reader(monkeypatch, tmp_path, fake_cell(smux16_runs(), 0.0))
    environ, liberty = smux16_inputs(tmp_path, lkref="")
    assert recheck.main(["abwide_smux16_x1", "--liberty", str(liberty)], environ) == 2
    output = capsys.readouterr()
    assert "no .subckt abwide_lkref" in output.err
    assert "failures" not in output.out


# real ngspice runs

def standin_dmux8(tmp_path):
    # Y follows CK times S2 times D2, on ports in reverse order
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        f".subckt abwide_dmux8_x1 {' '.join(reversed(DMUX8_PORTS))}",
        "by Y VSS v = v(CK)*v(S2)*v(D2)/1.44",
        "ry Y VSS 1meg",
        ".ends",
    ]) + "\n")
    return netlist


def test_domino_deck_on_a_stand_in(tmp_path):
    netlist = standin_dmux8(tmp_path)
    (tmp_path / "run").mkdir()
    corner = recheck.read_corner(environment(tmp_path, netlist, models=False))
    ports = recheck.subckt_ports(netlist, recheck.DMUX8)
    constraints = recheck.read_constraints(parse(liberty_text()), recheck.DMUX8, recheck.domino_pins(ports, DMUX8))
    runs = recheck.domino_runs(constraints, PINS, VDD)
    deck = recheck.write_deck(corner.folder, recheck.DMUX8, corner, ports, runs, ["cload y 0 6f"])
    results = recheck.run_ngspice(corner.folder, deck, runs)
    assert len(results) == 128

    # S2 rises 0.245 ns before the CK fall and is high by 1.24 ns
    result = results["S2_setup_falling_stated"]
    assert result["window_peak"] == pytest.approx(VDD, abs=1e-3)
    assert result["fall_level"] == pytest.approx(VDD / 2, abs=1e-3)
    assert result["rise_level"] == pytest.approx(0, abs=1e-3)

    # D2 falls 0.201 ns after the CK rise
    result = results["D2_hold_rising_stated"]
    assert result["window_peak"] == pytest.approx(VDD, abs=1e-3)
    assert result["rise_level"] == pytest.approx(VDD / 2, abs=1e-3)
    assert result["fall_level"] == pytest.approx(0, abs=1e-3)

    # S2 rises 0.12 ns before the CK fall and is high after it
    result = results["S2_hold_falling_short"]
    assert VDD / 2 < recheck.domino_level("hold_falling", result) < VDD
    assert result["fall_level"] == pytest.approx(VDD / 2, abs=1e-3)

    others = [name for name in results if not name.startswith(("S2_", "D2_"))]
    assert len(others) == 112
    assert all(abs(value) < 1e-3 for name in others for value in results[name].values())


def schematic_tinv(tmp_path):
    # the kit's devices are subcircuits, so M lines become X lines
    lines = []
    for line in (ROOT / "cells" / "abwide_tinv_x2.cdl").read_text().splitlines():
        lines.append("X" + line[1:] if line[:1] in "Mm" else line)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    return netlist


def test_tinv_on_the_schematic(tmp_path, capsys):
    netlist = schematic_tinv(tmp_path)
    liberty = tmp_path / "test.lib"
    liberty.write_text(liberty_text(disable=(0.01, 0.04), caps=(0.003, 0.003, 0.003)))
    environ = environment(tmp_path, netlist)
    assert recheck.main(["abwide_tinv_x2", "--liberty", str(liberty)], environ) == 0
    output = capsys.readouterr().out
    found = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M)}
    assert 0 < found["zero_to_z_ps"] < found["one_to_z_ps"] < 100
    assert 1 < found["offcap_ff"] < 10

    # the bench's own figures pass, and swapped edges fail
    stated = (found["zero_to_z_ps"] / 1000, found["one_to_z_ps"] / 1000)
    cap = found["offcap_ff"] / 1000
    for disable, failures in [(stated, 0), (stated[::-1], 4)]:
        liberty.write_text(liberty_text(disable=disable, caps=(cap, cap, cap)))
        assert recheck.main(["abwide_tinv_x2", "--liberty", str(liberty)], environ) == 0
        assert re.findall(r"^failures = (\d+)$", capsys.readouterr().out, re.M) == [str(failures)]


def test_smux16_deck_on_a_stand_in(tmp_path):
    # Y follows CK times S9 times D9, scaled by VBK from a divider that stands in for abwide_lkref
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        f".subckt abwide_smux16_x1 {' '.join(reversed(SMUX16_PORTS))}",
        "by Y VSS v = v(CK)*v(S9)*v(D9)*v(VBK)/0.432",
        "ry Y VSS 1meg",
        ".ends",
        LKREF_STANDIN,
    ]))
    corner = recheck.read_corner(environment(tmp_path, netlist, models=False))
    ports = recheck.subckt_ports(netlist, recheck.SMUX16)
    runs = smux16_runs()
    extra = [*recheck.bias_instances(netlist, SMUX16), "cload y 0 6f"]
    results = recheck.run_parts(corner.folder, recheck.SMUX16, corner, ports, runs, extra)
    assert len(results) == 256

    result = results["S9_setup_falling_stated"]
    assert result["window_peak"] == pytest.approx(VDD, abs=1e-3)
    assert result["fall_level"] == pytest.approx(VDD / 2, abs=1e-3)
    result = results["D9_hold_rising_stated"]
    assert result["rise_level"] == pytest.approx(VDD / 2, abs=1e-3)

    others = [name for name in results if not name.startswith(("S9_", "D9_"))]
    assert len(others) == 240
    assert all(abs(value) < 1e-3 for name in others for value in results[name].values())


def test_clock_fall_matches_the_characteriser():
    from abwide import characterise, timing
    for name, domino in recheck.DOMINOES.items():
        clock_fall = characterise.CLOCK_RISE * 1e9 + timing.CELLS[name].evaluation
        assert domino.clock_fall == pytest.approx(clock_fall), name
    assert recheck.CK_RISE == pytest.approx(characterise.CLOCK_RISE * 1e9)


# precharge arc from the clock stopped high

PRECHARGE_VALUES = [[0.30 + 0.01 * row + 0.002 * column for column in range(5)] for row in range(5)]


def precharge_liberty(variables=("input_net_transition", "total_output_net_capacitance"), values=None,
                      related="CK"):
    rows = ", \\\n".join(f'            "{", ".join(f"{value:g}" for value in row)}"'
                         for row in (values or PRECHARGE_VALUES))
    return f"""library (test_lib) {{
  lu_table_template (delay_5x5) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("1, 2, 3, 4, 5");
    index_2 ("1, 2, 3, 4, 5");
  }}
  cell (abwide_smux16_x1) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "{related}";
        timing_sense : positive_unate;
        cell_fall (delay_5x5) {{
          index_1 ("0.0186, 0.06, 0.15, 0.35, 0.8");
          index_2 ("0.001, 0.004, 0.012, 0.03, 0.06");
          values ( \\
{rows} \\
          );
        }}
      }}
    }}
  }}
}}
"""


def test_precharge_entry_is_the_fourth_slew_and_first_load():
    figure = recheck.read_precharge(parse(precharge_liberty()), recheck.SMUX16)
    assert (figure.slew, figure.load) == (0.35, 0.001)
    assert figure.delay == pytest.approx(0.33)


@pytest.mark.parametrize("text, message", [
    (precharge_liberty(related="S0"), "0 CK timing groups"),
    (precharge_liberty(variables=("total_output_net_capacitance", "input_net_transition")), "template variables"),
    (precharge_liberty(values=[[0.3] * 5] * 3), "values are not 5 by 5"),
])
def test_unusable_precharge_table_fails(text, message):
    with pytest.raises(recheck.RecheckError, match=message):
        recheck.read_precharge(parse(text), recheck.SMUX16)


def test_precharge_run_starts_with_the_clock_high():
    figure = recheck.Precharge(0.35, 0.001, 0.33)
    run = recheck.precharge_run(figure, SMUX16_PINS, VDD)
    assert run.sources["CK"][:3] == [(0.0, VDD), (recheck.PRECHARGE_START, VDD),
                                      (pytest.approx(recheck.PRECHARGE_START + 0.35 / 0.6), 0.0)]
    assert run.sources["S0"][0][1] == VDD and run.sources["D0"][0][1] == VDD
    assert all(run.sources[pin][0][1] == 0.0 for pin in SMUX16_PINS if pin not in ("S0", "D0"))


@pytest.mark.parametrize("ratio, failures", [(1.0499, 0), (1.0501, 1), (0.9501, 0), (0.9499, 1)])
def test_precharge_within_five_percent_either_way(ratio, failures):
    simulated = 0.5
    found, figures = recheck.judge_precharge(recheck.Precharge(0.35, 0.001, simulated * ratio),
                                             {"before": VDD, "delay": simulated * 1e-9}, VDD)
    assert len(found) == failures
    assert figures["precharge_error_pct"] == pytest.approx(100 * (ratio - 1))


@pytest.mark.parametrize("stated, failures", [(0.0109, 0), (0.0121, 1)])
def test_precharge_floor_of_two_ps(stated, failures):
    found, _ = recheck.judge_precharge(recheck.Precharge(0.35, 0.001, stated), {"before": VDD, "delay": 0.01e-9}, VDD)
    assert len(found) == failures


@pytest.mark.parametrize("before, delay", [(0.89 * VDD, 0.5e-9), (VDD, 0.0)])
def test_precharge_from_an_unevaluated_or_unmeasured_cell_fails(before, delay):
    found, _ = recheck.judge_precharge(recheck.Precharge(0.35, 0.001, 0.5), {"before": before, "delay": delay}, VDD)
    assert len(found) == 1


def test_precharge_of_a_cell_without_clock_fails(tmp_path, capsys):
    environ, liberty = smux16_inputs(tmp_path)
    assert recheck.main(["abwide_tinv_x2", "--precharge", "--liberty", str(liberty)], environ) == 2
    assert "has no precharge arc" in capsys.readouterr().err


def test_precharge_deck_on_an_rc_stand_in(tmp_path):
    # Y follows CK times S0 times D0 through 10 kohm onto 10 fF inside and the 1 fF load, so on
    # a 0.583 ns ramp the output lags by RC (1 - exp(-t/RC)) at its 50 % crossing t
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([
        f".subckt abwide_smux16_x1 {' '.join(SMUX16_PORTS)}",
        "bn n VSS v = v(CK)*v(S0)*v(D0)/1.44",
        "rn n Y 10k",
        "cn Y VSS 10f",
        ".ends",
        LKREF_STANDIN,
    ]) + "\n")
    (tmp_path / "run").mkdir()
    corner = recheck.read_corner(environment(tmp_path, netlist, models=False))
    ports = recheck.subckt_ports(netlist, recheck.SMUX16)
    figure = recheck.Precharge(0.35, 0.001, 0.1)
    run = recheck.precharge_run(figure, recheck.domino_pins(ports, SMUX16), VDD)
    extra = [*recheck.bias_instances(netlist, SMUX16), "cload y 0 0.001p"]
    deck = recheck.write_deck(corner.folder, recheck.SMUX16, corner, ports, [run], extra)
    result = recheck.run_ngspice(corner.folder, deck, [run])["precharge"]
    rc, length = 10e3 * 11e-15 * 1e9, 0.35 / 0.6
    lag = rc
    for _ in range(20):
        lag = rc * (1 - math.exp(-(length / 2 + lag) / rc))
    assert result["before"] == pytest.approx(VDD, abs=1e-3)
    assert result["delay"] * 1e9 == pytest.approx(lag, rel=0.02)
    found, figures = recheck.judge_precharge(recheck.Precharge(0.35, 0.001, lag), result, VDD)
    assert found == [] and abs(figures["precharge_error_pct"]) < 2


# drive ratio of abwide_tinv_x4 to abwide_tinv_x2

def drive_cell(name, slope, related="A"):
    def table(kind):
        rows = ", \\\n".join(f'"0.1, {0.1 + slope * 0.06:g}, {0.1 + slope * 0.12:g}"' for _ in range(2))
        return f"""        {kind} (t) {{
          index_1 ("0.0186, 0.06");
          index_2 ("0.002, 0.06, 0.12");
          values ({rows});
        }}
"""
    return f"""  cell ({name}) {{
    pin (Y) {{
      direction : output;
      timing () {{
        related_pin : "{related}";
        timing_type : combinational;
{table("cell_rise")}{table("cell_fall")}      }}
    }}
  }}
"""


def drive_library(x2=4.0, x4=2.0, related="A"):
    return parse(f"library (probe) {{\n{drive_cell(recheck.TINV, x2, related)}{drive_cell(recheck.TINV_X4, x4)}}}\n")


def test_drive_slope_is_the_delay_over_the_two_largest_loads():
    # kohm: ns per pF over the last two loads
    slopes = recheck.drive_slope(drive_library(), recheck.TINV)
    assert slopes == {"rise": pytest.approx(4.0), "fall": pytest.approx(4.0)}


@pytest.mark.parametrize("ratio, failures", [(2.0 / 1.199, 0), (2.0 / 1.201, 2), (2.0 / 0.801, 0), (2.0 / 0.799, 2)])
def test_drive_ratio_within_twenty_percent_either_way(ratio, failures):
    # the tables give a ratio of 2; the currents give ratio, over and under it
    slopes = {recheck.TINV: {"rise": 4.0, "fall": 4.0}, recheck.TINV_X4: {"rise": 2.0, "fall": 2.0}}
    currents = {"x2_rise": 1e-4, "x2_fall": -1e-4, "x4_rise": ratio * 1e-4, "x4_fall": -ratio * 1e-4}
    found, figures = recheck.judge_drive(slopes, currents)
    assert len(found) == failures
    assert figures["drive_ratio_rise_liberty"] == pytest.approx(2.0)


def test_drive_ratio_catches_a_halved_driver():
    slopes = {recheck.TINV: {"rise": 4.0, "fall": 4.0}, recheck.TINV_X4: {"rise": 2.0, "fall": 2.0}}
    currents = {"x2_rise": 1e-4, "x2_fall": 1e-4, "x4_rise": 1e-4, "x4_fall": 1e-4}
    found, _ = recheck.judge_drive(slopes, currents)
    assert len(found) == 2


def test_drive_without_its_arc_fails():
    with pytest.raises(recheck.RecheckError, match="0 combinational groups related to A"):
        recheck.drive_slope(drive_library(related="EN"), recheck.TINV)


def test_dead_driver_fails():
    slopes = {recheck.TINV: {"rise": 4.0, "fall": 4.0}, recheck.TINV_X4: {"rise": 2.0, "fall": 2.0}}
    found, _ = recheck.judge_drive(slopes, {"x2_rise": 0.0, "x2_fall": 1e-4, "x4_rise": 1e-4, "x4_fall": 2e-4})
    assert found == ["abwide_tinv_x2 drives no current at VDD/2 (rise)"]


def test_drive_check_is_of_tinv_x4(tmp_path, capsys):
    environ, liberty = smux16_inputs(tmp_path)
    assert recheck.main(["abwide_tinv_x2", "--drive", "--liberty", str(liberty)], environ) == 2
    assert "the drive check is of abwide_tinv_x4" in capsys.readouterr().err
