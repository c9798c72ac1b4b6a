import importlib.util
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "energy"

sys.path.insert(0, str(ROOT / "benches" / "recheck"))
spec = importlib.util.spec_from_file_location("energy", ROOT / "benches" / "recheck" / "energy.py")
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)
RecheckError = energy.RecheckError

VDD = 1.2
# the switch cells' own 10 fF charged from VDD once a cycle, in fJ
OWN = 10 * VDD ** 2


# generated Liberty

def power_group(pin, total):
    # rise and fall split the cycle's figure unevenly, as a real cell does
    rise, fall = 0.0009 * total, 0.0001 * total
    return f"""      internal_power () {{
        related_pin : "{pin}";
        rise_power (power_2x2) {{
          index_1 ("0.0186, 0.8");
          index_2 ("0.01, 0.05");
          values ("0.1, {rise}", "0.1, {rise}");
        }}
        fall_power (power_2x2) {{
          index_1 ("0.0186, 0.8");
          index_2 ("0.01, 0.05");
          values ("0.1, {fall}", "0.1, {fall}");
        }}
      }}
"""


def timing_group(pin, kind):
    return f"""      timing () {{
        related_pin : "{pin}";
        timing_type : {kind};
      }}
"""


def liberty_text(buf=OWN, tbuf_a=OWN, tbuf_en=OWN, vdd=VDD, units="capacitive_load_unit (1,pf);"):
    return f"""library (test_lib) {{
  {units}
  voltage_unit : "1V";
  nom_voltage : {vdd};
  nom_temperature : 25;
  cell (switch_buf) {{
    pin (A) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      function : "A";
{timing_group("A", "combinational")}{power_group("A", buf)}    }}
  }}
  cell (switch_tbuf) {{
    pin (A) {{ direction : input; }}
    pin (EN) {{ direction : input; }}
    pin (Y) {{
      direction : output;
      function : "A";
      three_state : "!EN";
{timing_group("A", "combinational")}{timing_group("EN", "three_state_enable")}{timing_group("EN", "three_state_disable")}{power_group("A", tbuf_a)}{power_group("EN", tbuf_en)}    }}
  }}
}}
"""


def parse(text):
    return energy.recheck.parse_liberty(text)


# functions and side states

@pytest.mark.parametrize("text, state, value", [
    ("!A", {"A": 0}, 1), ("A | B", {"A": 0, "B": 0}, 0), ("!(A & B)", {"A": 1, "B": 1}, 0),
    ("S0&D0 | S1&D1", {"S0": 0, "D0": 1, "S1": 1, "D1": 1}, 1), ("1", {}, 1),
])
def test_function_values(text, state, value):
    assert energy.compile_function(text, ["A", "B", "S0", "D0", "S1", "D1"], "test")(state) == value


@pytest.mark.parametrize("text", ["", "A &", "A + B", "(A | B", "A B", "nokit", "__import__"])
def test_garbled_function_fails(text):
    with pytest.raises(RecheckError):
        energy.compile_function(text, ["A", "B"], "test")


def test_states_are_the_sparsest_and_the_densest():
    function = energy.compile_function("S0&D0 | S1&D1 | S2&D2", ["S0", "S1", "S2", "D0", "D1", "D2"], "test")
    others = ["S1", "S2", "D0", "D1", "D2"]
    states = energy.choose_states(lambda state: function({**state, "S0": 0}) != function({**state, "S0": 1}), others)
    assert states == [{"S1": 0, "S2": 0, "D0": 1, "D1": 0, "D2": 0}, {"S1": 1, "S2": 1, "D0": 1, "D1": 0, "D2": 0}]


def test_one_state_is_not_repeated():
    assert energy.choose_states(lambda state: state["B"] == 0, ["B"]) == [{"B": 0}]


def test_no_state_gives_none():
    assert energy.choose_states(lambda state: False, ["B"]) == []


# Liberty

def test_arcs_of_a_buffer_and_a_three_state_buffer():
    library = parse(liberty_text(buf=12.0, tbuf_a=20.0, tbuf_en=30.0))
    (buf,) = energy.read_arcs(library, "switch_buf")
    assert (buf.pin, buf.kind, buf.slews, buf.load) == ("A", "combinational", [0.0186, 0.8], 0.05)
    assert buf.stated == pytest.approx([12.0, 12.0])
    a, enable = energy.read_arcs(library, "switch_tbuf")
    assert a.states == [{"EN": 1}] and a.stated == pytest.approx([20.0, 20.0])
    assert enable.kind == "three_state_enable" and enable.enabling == 1
    assert enable.states == [({"A": 1}, 1), ({"A": 0}, 0)] and enable.stated == pytest.approx([30.0, 30.0])


@pytest.mark.parametrize("old, new, message", [
    ('internal_power () {\n        related_pin : "A";', 'internal_power () {\n        related_pin : "B";',
     "0 internal_power"),
    ("fall_power (power_2x2)", "fall_powr (power_2x2)", "0 fall_power tables"),
    ('index_2 ("0.01, 0.05");\n          values ("0.1, 0.0012', 'index_2 ("0.01, 0.06");\n          values ("0.1, 0.0012',
     "different indices"),
    ('function : "A";', 'function : "A +";', "cannot read"),
    ("timing_type : combinational;", "timing_type : rising_edge;", "not a static arc"),
])
def test_garbled_liberty_fails(old, new, message):
    text = liberty_text(buf=12.0)
    assert old in text
    with pytest.raises(RecheckError, match=message):
        energy.read_arcs(parse(text.replace(old, new, 1)), "switch_buf")


def test_second_power_group_fails():
    text = liberty_text()
    text = text.replace(power_group("A", OWN), power_group("A", OWN) * 2, 1)
    with pytest.raises(RecheckError, match="2 internal_power"):
        energy.read_arcs(parse(text), "switch_buf")


@pytest.mark.parametrize("units", ["capacitive_load_unit (1,ff);", ""])
def test_units_other_than_picofarad_fail(units):
    with pytest.raises(RecheckError, match="capacitive_load_unit"):
        energy.check_units(parse(liberty_text(units=units)))


# judging

@pytest.mark.parametrize("stated, error", [(10.0, 0.0), (12.0, 0.0), (9.0, 0.1), (13.2, 0.1)])
def test_envelope_error(stated, error):
    assert energy.envelope_error(stated, 10.0, 12.0) == pytest.approx(error)


@pytest.mark.parametrize("stated, fails", [(9.4999, True), (9.5001, False), (12.6001, True), (12.5999, False)])
def test_limit_just_inside_and_just_past(stated, fails):
    arc = energy.Arc("cell", "A", "Y", "combinational", [0.0186], 0.06, [stated], [{}])
    failures, figures = energy.judge_arc(arc, [([8.0, 9.0], [2.0, 3.0])])
    assert bool(failures) == fails
    assert figures["cell_A_first_settled_low_fj"] == pytest.approx(10.0)
    assert figures["cell_A_first_settled_high_fj"] == pytest.approx(12.0)


@pytest.mark.parametrize("rises, falls", [([3.0, 4.0], [5.0, 2.0]), ([4.0, 3.0], [2.0, 5.0])])
def test_range_takes_least_and_greatest_of_each_edge_in_either_order(rises, falls):
    arc = energy.Arc("cell", "A", "Y", "combinational", [0.0186], 0.06, [7.0], [{}, {}])
    _, figures = energy.judge_arc(arc, [(rises, falls)])
    assert figures["cell_A_first_settled_low_fj"] == pytest.approx(5.0)
    assert figures["cell_A_first_settled_high_fj"] == pytest.approx(9.0)


def test_arc_without_a_fall_fails():
    arc = energy.Arc("cell", "A", "Y", "combinational", [0.0186], 0.06, [7.0], [{}])
    with pytest.raises(RecheckError, match="no simulated"):
        energy.judge_arc(arc, [([3.0], [])])


def test_energy_that_is_not_positive_fails():
    with pytest.raises(RecheckError, match="not positive"):
        energy.envelope_error(1.0, 0.0, 2.0)


@pytest.mark.parametrize("end, late", [(VDD * (1 - 0.999e-3), False), (VDD * (1 - 1.001e-3), True)])
def test_rising_window_must_end_at_its_rail(end, late):
    window = energy.Window("w", 0.0, 1.0, 1, True)
    assert bool(energy.unsettled({"end_w": end}, [window], VDD)) == late


@pytest.mark.parametrize("end, late", [(VDD * 0.999e-3, False), (VDD * 1.001e-3, True)])
def test_falling_window_must_end_at_its_rail(end, late):
    window = energy.Window("w", 0.0, 1.0, 0, True)
    assert bool(energy.unsettled({"end_w": end}, [window], VDD)) == late


def test_cycle_checks_its_first_window_but_measures_the_last_two():
    (buf,) = energy.read_arcs(parse(liberty_text()), "switch_buf")
    run, windows = energy.combinational_run("cycle", buf, {}, 0.0186, VDD)
    assert [(window.level, window.measured) for window in windows] == [(1, False), (0, True), (1, True)]
    assert [key for key, _ in run.measures if key.startswith("end_")] == ["end_w0", "end_w1", "end_w2"]
    assert windows[1].closes == pytest.approx(windows[2].opens) and windows[2].closes < run.stop


def test_load_comes_off_a_rising_window_only():
    rise = energy.Window("r", 0.0, 1.0, 1, True)
    fall = energy.Window("f", 1.0, 2.0, 0, True)
    result = {"charge_r": -70e-15 / VDD, "start_r": 0.1, "end_r": VDD, "charge_f": -1e-15 / VDD,
              "start_f": VDD, "end_f": 0.0}
    assert energy.window_energy(result, rise, VDD, 0.05) == pytest.approx(70 - 50 * VDD * (VDD - 0.1))
    assert energy.window_energy(result, fall, VDD, 0.05) == pytest.approx(1.0)


# hand calculation: the switch cells take exactly their own 10 fF times VDD squared a cycle

def header(folder):
    path = folder / "header.spice"
    path.write_text(f"* test header\n.temp 25\n.param vdd={VDD}\n")
    return path


def environment(tmp_path):
    return {
        "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": str(VDD),
        "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_HEADER": str(header(tmp_path)), "SIGNOFF_NETLIST": str(CASES / "switch_cells.spice"),
    }


def run_main(tmp_path, capsys, text, cells=("switch_buf", "switch_tbuf")):
    liberty = tmp_path / "test.lib"
    liberty.write_text(text)
    code = energy.main([*cells, "--liberty", str(liberty)], environment(tmp_path))
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines() if " = " in line)
    return code, {key: float(value) for key, value in figures.items()}, output


def test_switch_cells_against_their_own_capacitance(tmp_path, capsys):
    # Their conductance turns on within about 1 ps at the first slew, far faster than a cell's,
    # and the charge integral then comes out 1 % low; 2 % still shows a lost or doubled term.
    code, figures, output = run_main(tmp_path, capsys, liberty_text())
    assert code == 0, output.err
    assert figures["failures"] == 0
    for key in ("switch_buf_A", "switch_tbuf_A", "switch_tbuf_EN"):
        for row in ("first", "last"):
            assert figures[f"{key}_{row}_settled_low_fj"] == pytest.approx(OWN, rel=0.02)
            assert figures[f"{key}_{row}_settled_high_fj"] == pytest.approx(OWN, rel=0.02)


@pytest.mark.parametrize("change", [{"buf": OWN / 2}, {"tbuf_a": OWN * 2}, {"tbuf_en": OWN * 0.9}])
def test_wrong_liberty_energy_fails(tmp_path, capsys, change):
    code, figures, _ = run_main(tmp_path, capsys, liberty_text(**change))
    assert code == 0
    assert figures["failures"] == 2


def test_output_that_has_not_settled_fails(tmp_path, capsys):
    text = liberty_text().replace("cell (switch_buf)", "cell (switch_slow)")
    code, figures, output = run_main(tmp_path, capsys, text, cells=("switch_slow",))
    assert code == 0
    assert figures["failures"] > 0 and "not within 0.1 % of its rail" in output.out
    assert not any(key.startswith("switch_slow_A") for key in figures)


def test_liberty_of_another_supply_fails(tmp_path, capsys):
    code, _, output = run_main(tmp_path, capsys, liberty_text(vdd=1.08))
    assert code == 2 and "corner" in output.err


def test_missing_liberty_fails(tmp_path, capsys):
    code = energy.main(["switch_buf", "--liberty", str(tmp_path / "none.lib")], environment(tmp_path))
    assert code == 2 and "missing Liberty" in capsys.readouterr().err


def test_cell_missing_from_the_netlist_fails(tmp_path, capsys):
    text = liberty_text().replace("switch_buf", "switch_inv")
    code, _, output = run_main(tmp_path, capsys, text, cells=("switch_inv",))
    assert code == 2 and "no .subckt switch_inv" in output.err


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_NETLIST"])
def test_missing_environment_fails(tmp_path, capsys, name):
    environ = environment(tmp_path)
    del environ[name]
    assert energy.main(["switch_buf"], environ) == 2
    assert name in capsys.readouterr().err
