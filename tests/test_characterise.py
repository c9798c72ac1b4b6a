import functools
import math
from pathlib import Path

import pytest

from abwide import characterise, liberty, ngspice, timing
from abwide.logic import Expression, ExpressionError
from abwide.ngspice import Corner, SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "characterise"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def probe(monkeypatch, tmp_path, name, load=0.01, settle=timing.SETTLE):
    """A one-input probe cell from tests/cases at a single slew and load."""
    monkeypatch.setattr(timing, "SLEWS", (0.001,))
    cell = timing.Cell(name, ("A",), {"Y": "A"}, (load,), leakage=("A",), settle=settle)
    library = timing.Library(cell)
    corner = characterise.CellCorner(library, TYPICAL, netlist=CASES / f"{name}.spice", runs=tmp_path)
    arc = library.arcs()[0]
    return corner, arc


# hand calculations

def test_rc_delay_and_slew(monkeypatch, tmp_path):
    corner, arc = probe(monkeypatch, tmp_path, "rc_probe")
    rc = 10e3 * 10e-15
    for edge in ("rise", "fall"):
        table = corner.table(arc, edge, arc.states[edge])
        assert table["delay"][0][0] * 1e-9 == pytest.approx(math.log(2) * rc, rel=0.02)
        assert table["transition"][0][0] * 1e-9 == pytest.approx(math.log(4) * rc, rel=0.02)


def test_energy_against_cv2(monkeypatch, tmp_path):
    # every joule from VDD goes into the load, so the internal energy is a few
    # percent of CV2 at most, and a doubled or missing CV2 term shows at once
    corner, arc = probe(monkeypatch, tmp_path, "switch_probe")
    cv2 = 0.01 * 1.2 ** 2
    rise = corner.table(arc, "rise", arc.states["rise"])["energy"][0][0]
    fall = corner.table(arc, "fall", arc.states["fall"])["energy"][0][0]
    assert abs(rise) < 0.05 * cv2
    assert abs(fall) < 0.05 * cv2
    assert rise + cv2 == pytest.approx(cv2, rel=0.05)


def test_energy_closes_once_the_output_has_settled(monkeypatch, tmp_path):
    # 1.2 ns after the edge Y is 9 % short of VDD, so a charge integral that closed there would
    # give a rise energy of about -9 % of CV2
    corner, arc = probe(monkeypatch, tmp_path, "slow_switch_probe")
    cv2 = 0.01 * 1.2 ** 2
    for edge in ("rise", "fall"):
        table = corner.table(arc, edge, arc.states[edge])
        assert abs(table["energy"][0][0]) < 0.002 * cv2
        assert table["delay"][0][0] * 1e-9 == pytest.approx(math.log(2) * 50e3 * 10e-15, rel=0.02)
    assert (tmp_path / "typ_1p20V_25C" / "slow_switch_probe" / "combinational_A_Y_rise_settle1").is_dir()


def test_output_that_cannot_settle_in_the_window_fails(monkeypatch, tmp_path):
    # Y passes 80 % within the first run's 3.4 ns, but needs 10 ns to come within 0.1 % of VDD
    corner, arc = probe(monkeypatch, tmp_path, "stuck_switch_probe", settle=2.5e-9)
    with pytest.raises(characterise.CharacteriseError, match="window ends"):
        corner.table(arc, "rise", arc.states["rise"])


def settle_runs(monkeypatch, tmp_path, edge, ends):
    """Run _settle on one point whose output ends at each level of ends in turn; returns the runs made."""
    corner, arc = probe(monkeypatch, tmp_path, "switch_probe")
    state = arc.states[edge][0]
    block = corner.arc_block("p0_0_0", arc, edge, state, 0.001, 0.01)
    made = []

    def run(name, blocks, driven=(), extra=()):
        made.append([candidate.settling for candidate in blocks])
        return {"p0_0_0_end": ends[len(made)], "p0_0_0_transition": 1e-10}

    monkeypatch.setattr(corner, "run", run)
    results = {"p0_0_0_end": ends[0], "p0_0_0_transition": 1e-10}
    corner._settle(arc, edge, [block], {"p0_0_0": (state, 0.001, 0.01)}, results, "test", (), ())
    return block.settling, made


@pytest.mark.parametrize("edge, rail", [("rise", 1.2), ("fall", 0.0)])
def test_point_just_inside_its_rail_is_not_run_again(monkeypatch, tmp_path, edge, rail):
    inside = rail + (-1 if rail else 1) * 0.999e-3 * 1.2
    _, made = settle_runs(monkeypatch, tmp_path, edge, [inside])
    assert made == []


@pytest.mark.parametrize("edge, rail", [("rise", 1.2), ("fall", 0.0)])
def test_point_just_past_its_rail_runs_longer(monkeypatch, tmp_path, edge, rail):
    sign = -1 if rail else 1
    first, made = settle_runs(monkeypatch, tmp_path, edge, [rail + sign * 1.001e-3 * 1.2, rail])
    assert len(made) == 1 and made[0][0] > first


def test_point_that_stays_short_fails_after_its_rounds(monkeypatch, tmp_path):
    short = 1.2 * (1 - 2e-3)
    with pytest.raises(characterise.CharacteriseError, match="longer runs"):
        settle_runs(monkeypatch, tmp_path, "rise", [short] * (characterise.SETTLE_ROUNDS + 1))


@pytest.mark.parametrize("residual, extra", [(1e-3, 0.0), (1e-3 * math.e ** 2, 1.25 * 2e-9 + 20e-12)])
def test_longer_settling_from_the_residual(residual, extra):
    from abwide.stimulus import longer
    assert longer(residual, math.log(4) * 1e-9) == pytest.approx(extra, rel=1e-9)


# picking the worst side state

@pytest.mark.parametrize("candidates, expected", [
    ([(1.0, "a", 0), (2.0, "b", 0)], "b"),
    ([(2.0, "b", 0), (1.0, "a", 0)], "b"),
    ([(1.5, "first", 0), (1.5, "second", 0)], "first"),
])
def test_worst_takes_largest_delay(candidates, expected):
    assert characterise.worst(candidates)[1] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.worst([])


@pytest.mark.parametrize("delays, expected", [([1.0, 3.0, 2.0], ["b"]), ([3.0, 1.0, 2.0], ["a"])])
def test_slowest_state_in_either_order(delays, expected):
    assert characterise.slowest_states(["a", "b", "c"], delays) == expected


def test_slowest_states_keep_count_and_order():
    assert characterise.slowest_states(["a", "b", "c"], [1.0, 3.0, 2.0], count=2) == ["b", "c"]


def test_screen_count_must_match():
    with pytest.raises(characterise.CharacteriseError, match="screening delays"):
        characterise.slowest_states(["a", "b"], [1.0])


# failed runs write no Liberty


def run_main(monkeypatch, tmp_path, capsys):
    out = tmp_path / "lib"
    out.mkdir(exist_ok=True)
    stale = out / "abwide_typ_1p20V_25C.lib"
    stale.write_text("stale\n")
    monkeypatch.setattr(characterise, "RUNS", tmp_path / "runs")
    if characterise.EXTRACTED == ROOT / "build" / "extracted":
        monkeypatch.setattr(characterise, "EXTRACTED", CASES)
    code = characterise.main(["abwide_inv_x1", "--corner", "typ_1p20V_25C", "--jobs", "1", "--out", str(out)])
    assert code == 1
    assert not list(out.glob("*.lib")), "a failed run left a Liberty file"
    return capsys.readouterr().err


def test_failed_ngspice_run(monkeypatch, tmp_path, capsys, fake_ngspice):
    fake_ngspice("", code=1)
    assert "ngspice exited with 1" in run_main(monkeypatch, tmp_path, capsys)


def test_error_line_fails_run(monkeypatch, tmp_path, capsys, fake_ngspice):
    fake_ngspice("Error: measure  p0_0_0_delay  trig(TARG) : out of interval\n")
    assert "out of interval" in run_main(monkeypatch, tmp_path, capsys)


def test_missing_netlist(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(characterise, "EXTRACTED", tmp_path / "empty")
    assert "missing netlist" in run_main(monkeypatch, tmp_path, capsys)


@pytest.mark.parametrize("line, message", [
    ("RESULT p0_0_0_delay garbage\n", "not a number"),
    ("RESULT p0_0_0_delay\n", "unparsed line"),
    ("RESULT p0_0_0_delay nan\n", "not a number"),
])
def test_unparsed_measure(monkeypatch, tmp_path, capsys, line, message, fake_ngspice):
    fake_ngspice(line)
    assert message in run_main(monkeypatch, tmp_path, capsys)


def test_missing_result(monkeypatch, tmp_path, capsys, fake_ngspice):
    fake_ngspice("RESULT something_else 1\n")
    assert "no result" in run_main(monkeypatch, tmp_path, capsys)


def test_result_printed_twice():
    with pytest.raises(SimulationError, match="twice"):
        ngspice.parse("RESULT a 1\nRESULT a 2\n", "here")


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(ngspice, "KIT", "nokit")
    with pytest.raises(SimulationError, match="nokit"):
        ngspice.pdk_root()


def test_unknown_cell(capsys):
    assert characterise.main(["abwide_nothing", "--corner", "typ_1p20V_25C"]) == 1
    assert "no timing entry" in capsys.readouterr().err


def test_window_limit():
    from abwide.stimulus import WINDOW, Block
    block = Block("x", 1.2)
    block.transient(WINDOW, 1e-11)
    with pytest.raises(ValueError, match="window"):
        block.transient(WINDOW * 1.001, 1e-11)


# configuration

def test_config_reads_corners_and_domino():
    corners, libraries = characterise.read_config()
    assert {corner.name for corner in corners} == {"typ_1p20V_25C", "slow_1p08V_125C"}
    assert libraries["abwide_dmux8_x1"].clock == "CK"
    assert libraries["abwide_dmux8_x1"].legal is not None
    assert not libraries["abwide_inv_x1"].clock


@pytest.mark.parametrize("text", ["CK", "!CK & EN", "!"])
def test_precharge_form(text):
    with pytest.raises(characterise.CharacteriseError):
        characterise.clock_of(text)


# arcs and states

@functools.cache
def domino():
    _, libraries = characterise.read_config()
    return libraries["abwide_dmux8_x1"]


@functools.cache
def domino_arcs():
    return domino().arcs()


def test_domino_arcs():
    arcs = {arc.related: arc for arc in domino_arcs()}
    assert arcs["CK"].edges == ("rise", "fall")
    assert arcs["D3"].edges == ("rise",)
    assert arcs["S3"].sense == "positive_unate"
    # every screened state is one-hot and turns on the pin's own branch
    for state in arcs["D3"].states["rise"]:
        assert state["CK"] == 1 and state["S3"] == 1
        assert sum(state[f"S{i}"] for i in range(8)) == 1
    branches = {next(i for i in range(8) if state[f"S{i}"]) for state in arcs["CK"].states["rise"]}
    assert branches == set(range(8))


def test_tristate_arcs():
    _, libraries = characterise.read_config()
    arcs = {(arc.related, arc.kind): arc for arc in libraries["abwide_tinv_x2"].arcs()}
    enable = arcs[("EN", "three_state_enable")]
    disable = arcs[("EN", "three_state_disable")]
    assert enable.sense == "positive_unate" and disable.sense == "negative_unate"
    assert enable.states["rise"] == [{"A": 0}] and enable.states["fall"] == [{"A": 1}]
    # 0 to Z is the rise of a disable arc, reached from A high
    assert disable.states["rise"] == [{"A": 1}] and disable.states["fall"] == [{"A": 0}]
    assert arcs[("A", "combinational")].states["rise"] == [{"EN": 1}]


def test_split_domino_screens_few_one_hot_states():
    _, libraries = characterise.read_config()
    library = libraries["abwide_smux16_x1"]
    arc = library._arc("Y", "D12")
    states = arc.states["rise"]
    # sparsest, densest and two seeded states at most, without the forced ones
    assert 1 <= len(states) <= 4
    for state in states:
        assert state["CK"] == 1 and state["S12"] == 1
        assert sum(state[f"S{i}"] for i in range(16)) == 1


def test_capacitance_states_of_domino_inputs_keep_clock_low():
    for state in domino().capacitance_states("D5"):
        assert state["CK"] == 0


# expressions

@pytest.mark.parametrize("text, state, value", [
    ("!A & B | C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!A & B | C", {"A": 1, "B": 1, "C": 1}, 1),
    ("A ^ B", {"A": 1, "B": 1}, 0),
    ("A B'", {"A": 1, "B": 0}, 1),
    ("A + B * C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A & B", {"A": 0, "B": None}, 0),
    ("A & B", {"A": 1, "B": None}, None),
    ("A | B", {"A": 1, "B": None}, 1),
])
def test_expression_values(text, state, value):
    assert Expression(text)(state) == value


@pytest.mark.parametrize("text", ["A & ", "(A | B", "A $ B", ""])
def test_garbled_expression(text):
    with pytest.raises(ExpressionError):
        Expression(text)


def test_expression_needs_every_pin():
    with pytest.raises(ExpressionError, match="needs pin B"):
        Expression("A & B")({"A": 1})


@pytest.mark.parametrize("low, high, same", [
    ({"A": 0, "B": 0, "C": None}, {"A": 1, "B": 0, "C": None}, True),
    ({"A": 0, "B": 1, "C": None}, {"A": 1, "B": 1, "C": None}, False),
    ({"A": 0, "B": None, "C": 1}, {"A": 1, "B": None, "C": 1}, True),
])
def test_residual_shows_when_a_pin_cannot_matter(low, high, same):
    expression = Expression("A & B | C")
    assert (expression.residual(low) == expression.residual(high)) is same


def test_cached_value_follows_the_state():
    expression = Expression("A & B")
    assert expression({"A": 1, "B": None}) is None
    assert expression({"A": 1, "B": 1}) == 1
    assert expression({"A": 1, "B": None}) is None
    assert expression({"A": 0, "B": None}) == 0


@pytest.mark.parametrize("text, polarity", [("!A & B", {-1}), ("A | B", {1}), ("A ^ B", {1, -1}), ("!(A & B)", {-1})])
def test_polarity(text, polarity):
    assert Expression(text).polarity("A") == polarity


# Liberty text

def written():
    cell = {
        "name": "abwide_probe", "area": 2.5, "inputs": ("A",),
        "outputs": {"Y": {"function": "!A", "three_state": "", "max_capacitance": 0.06, "capacitance": None}},
        "capacitance": {"A": {"rise": 0.003, "fall": 0.004}},
        "max_transition": 0.8,
        "timing": [{"related": "A", "output": "Y", "kind": "combinational", "sense": "negative_unate",
                    "edges": {edge: {"index_1": [0.01, 0.1], "index_2": [0.001, 0.01],
                                     "delay": [[1, 2], [3, 4]], "transition": [[5, 6], [7, 8]],
                                     "energy": [[0.1, 0.2], [0.3, 0.4]]} for edge in ("rise", "fall")}}],
        "constraints": [],
        "leakage": [("A", 10.0), ("!A", 30.0)],
    }
    return liberty.read(liberty.write("probe", TYPICAL, [cell]))


def test_liberty_round_trip():
    library = written()
    cell = library.one("cell", "abwide_probe")
    assert float(cell.attributes["cell_leakage_power"]) == pytest.approx(20.0)
    pin = cell.one("pin", "A")
    assert float(pin.attributes["capacitance"]) == pytest.approx(0.0035)
    timing_group = cell.one("pin", "Y").one("timing")
    assert liberty.values(timing_group.one("cell_fall")) == [[1, 2], [3, 4]]
    assert timing_group.attributes["timing_sense"] == "negative_unate"


@pytest.mark.parametrize("text", ["library (x) { a : 1; ", "library (x) { a : ; }", "cell (x) { }",
                                  'library (x) { t (y) { values ("1, x"); } }'])
def test_garbled_liberty(text):
    with pytest.raises(liberty.LibertyError):
        library = liberty.read(text)
        liberty.values(library.groups[0])


# constraint searches

def constraint_result(fake_ngspice, tmp_path, kind, output):
    fake_ngspice(output)
    corner = characterise.CellCorner(domino(), TYPICAL, netlist=CASES / "abwide_dmux8_x1.spice", runs=tmp_path / "runs")
    arc = next(arc for arc in domino_arcs() if arc.related == "D0")
    return corner.constraint("D0", kind, arc.states["rise"][0])


FOUND = "RESULT works_end 1\nRESULT fails_end 0\nRESULT steps 8\nRESULT found 1e-10\n"


@pytest.mark.parametrize("kind, value", [
    ("setup_falling", 0.102), ("hold_falling", 0.102), ("hold_rising", 0.102), ("setup_rising", -0.098)])
def test_constraint_value_moves_towards_the_working_end(fake_ngspice, tmp_path, kind, value):
    assert constraint_result(fake_ngspice, tmp_path, kind, FOUND) == pytest.approx(value)


@pytest.mark.parametrize("change", [("works_end 1", "works_end 0"), ("fails_end 0", "fails_end 1")])
def test_constraint_range_must_hold_the_boundary(fake_ngspice, tmp_path, change):
    with pytest.raises(characterise.CharacteriseError, match="does not hold the boundary"):
        constraint_result(fake_ngspice, tmp_path, "setup_falling", FOUND.replace(*change))


@pytest.mark.parametrize("steps", ["7", "9"])
def test_constraint_search_takes_eight_steps(fake_ngspice, tmp_path, steps):
    with pytest.raises(characterise.CharacteriseError, match="steps"):
        constraint_result(fake_ngspice, tmp_path, "hold_rising", FOUND.replace("steps 8", f"steps {steps}"))


def test_constraint_missing_result(fake_ngspice, tmp_path):
    with pytest.raises(SimulationError, match="no result found"):
        constraint_result(fake_ngspice, tmp_path, "hold_rising", FOUND.replace("RESULT found 1e-10\n", ""))


# constraints shared within a group of pins

SHARED = timing.Cell(
    "shared_probe", ("CK", "S0", "S1", "S2"), {"Y": "CK & (S0 | S1 | S2)"}, timing.LOADS_X1,
    shared=((("S0", "S1", "S2"), ("S0", "S2")),),
)


def test_searched_pins_leave_out_unsearched_members():
    assert characterise.searched_pins(SHARED) == {"CK", "S0", "S2"}


def test_searched_pin_outside_its_group_fails():
    cell = timing.Cell("bad", ("CK", "S0", "S1"), {"Y": "CK & (S0 | S1)"}, timing.LOADS_X1,
                       shared=((("S0",), ("S1",)),))
    with pytest.raises(characterise.CharacteriseError):
        characterise.searched_pins(cell)


@pytest.mark.parametrize("first, last", [(0.10, 0.12), (0.12, 0.10)])
def test_group_takes_the_largest_searched_value(first, last):
    values = {("S0", "setup_rising"): first, ("S2", "setup_rising"): last}
    found = characterise.shared_constraints(SHARED, values)
    assert [found[(pin, "setup_rising")] for pin in ("S0", "S1", "S2")] == [0.12, 0.12, 0.12]


def test_negative_values_share_the_one_nearest_zero():
    values = {("S0", "setup_falling"): -0.175, ("S2", "setup_falling"): -0.166}
    found = characterise.shared_constraints(SHARED, values)
    assert found[("S1", "setup_falling")] == -0.166


def test_group_missing_a_searched_value_fails():
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_constraints(SHARED, {("S0", "hold_rising"): 0.2})


# bias fixtures

def write_reference(tmp_path, ports):
    netlist = tmp_path / "abwide_lkref.spice"
    netlist.write_text(f".subckt abwide_lkref {ports}\n.ends\n")
    return netlist


def test_bias_fixture_follows_the_port_order(tmp_path):
    netlist = write_reference(tmp_path, "VSS VBK VDD")
    include, instance = ngspice.bias_lines("VBK", "abwide_lkref", netlist)
    assert include == f".include {netlist.resolve()}"
    assert instance == "xbias_vbk vss vbk vdd abwide_lkref"


@pytest.mark.parametrize("ports", ["VBK VDD", "VBK VDD VSS EXTRA"])
def test_bias_fixture_with_wrong_ports_fails(tmp_path, ports):
    netlist = write_reference(tmp_path, ports)
    with pytest.raises(SimulationError):
        ngspice.bias_lines("VBK" if "EXTRA" in ports else "VSS", "abwide_lkref", netlist)


def test_bias_fixture_without_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        ngspice.bias_lines("VBK", "abwide_lkref", tmp_path / "missing.spice")


@pytest.mark.parametrize("evaluation, works", [(1.0e-9, 0.8e-9), (2.0e-9, 1.8e-9)])
def test_search_range_follows_the_clock_high_time(evaluation, works):
    assert characterise.search_range("setup_falling", evaluation)[0] == pytest.approx(works)
    assert characterise.search_range("hold_rising", evaluation)[0] == pytest.approx(works)
    assert characterise.search_range("setup_rising", evaluation)[:2] == (-0.25e-9, 0.8e-9)


def test_cell_without_logic_has_no_function_or_states():
    cell = {
        "name": "abwide_bias_probe", "area": 3.0, "inputs": (),
        "outputs": {"VBK": {"function": "", "three_state": "", "max_capacitance": None, "capacitance": None}},
        "capacitance": {}, "max_transition": 0.8, "timing": [], "constraints": [], "leakage": [("", 52.8)],
    }
    text = "\n".join(liberty.write_cell(cell, 0.1))
    assert "function" not in text and "leakage_power ()" not in text and "max_capacitance" not in text
    parsed = liberty.read(liberty.write("probe", TYPICAL, [cell])).one("cell", "abwide_bias_probe")
    assert parsed.attributes["cell_leakage_power"] == "52.8"
    assert parsed.one("pin", "VBK").attributes["direction"] == "output"


# leakage: states reached by a transient, and one state against a hand calculation

# the stand-in inverter's devices, as in tests/cases/characterise/abwide_inv_x1.spice
INVERTER = {"nmos": "w=0.72u l=0.13u", "pmos": "w=1.08u l=0.13u"}


def device_currents(off, folder):
    """Each device of the inverter alone, by one operating point: the drain current of the off one
    with VDD across it, and the gate current of the on one with VDD from gate to channel."""
    on = "pmos" if off == "nmos" else "nmos"
    high, low = f"{TYPICAL.vdd:g}", "0"
    # off: gate on source; on: drain, source and body on one rail and the gate on the other
    off_source = high if off == "pmos" else low
    off_drain = low if off == "pmos" else high
    on_rail = high if on == "pmos" else low
    on_gate = low if on == "pmos" else high
    deck = "\n".join([
        "* the inverter's two devices",
        *ngspice.models(TYPICAL),
        f".temp {TYPICAL.temp:g}",
        f"v_off_drain od 0 {off_drain}",
        f"v_off_source os 0 {off_source}",
        f"x_off od os os os sg13_lv_{off} {INVERTER[off]}",
        f"v_on_rail onr 0 {on_rail}",
        f"v_on_gate ong 0 {on_gate}",
        f"x_on onr ong onr onr sg13_lv_{on} {INVERTER[on]}",
        ".control", "set num_threads=1", "op",
        'echo "RESULT off $&i(v_off_drain)"',
        'echo "RESULT gate $&i(v_on_gate)"',
        "quit", ".endc", ".end",
    ]) + "\n"
    found = ngspice.run(folder, deck)
    return abs(found["off"]), abs(found["gate"])


@pytest.fixture
def inverter_leakage(tmp_path):
    library = timing.Library(timing.CELLS["abwide_inv_x1"])
    corner = characterise.CellCorner(library, TYPICAL, netlist=CASES / "abwide_inv_x1.spice", runs=tmp_path)
    return dict(corner.leakage())


@pytest.mark.parametrize("when, off", [("!A", "nmos"), ("A", "pmos")])
def test_inverter_leakage_against_its_devices(inverter_leakage, tmp_path, when, off):
    # With A low the NMOS is off with VDD across it, and VDD also drives the gate current of
    # the on PMOS, whose gate sits at VSS; with A high the roles swap and the input source
    # drives the NMOS gate. The two terms are of one size at this corner (16 and 17 pA with A
    # low), so 10 % catches a factor of 2, a term left out and the two states swapped.
    off_current, gate_current = device_currents(off, tmp_path / "devices")
    hand = TYPICAL.vdd * (off_current + gate_current) * 1e12
    assert inverter_leakage[when] == pytest.approx(hand, rel=0.1)


def test_leakage_state_that_only_a_transient_reaches(tmp_path):
    # Y copies a node that the rising clock lifts; the DC solution leaves it low, so the
    # operating point moves Y away from where the transient left it and the run fails
    cell = timing.Cell("coupled_probe", ("CK", "B"), {"Y": "CK & B"}, (0.001,), leakage=("CK & B",))
    library = timing.Library(cell, clock="CK")
    corner = characterise.CellCorner(library, TYPICAL, netlist=CASES / "coupled_probe.spice", runs=tmp_path)
    states = [{"CK": 1, "B": 1}]
    reached = corner._reach(states, corner._checked_nets(states))
    assert reached["v(x0.y)"] == pytest.approx(TYPICAL.vdd, abs=0.01)
    with pytest.raises(characterise.CharacteriseError, match="operating point moved y"):
        corner.leakage()


def test_leakage_state_off_its_logic_level_fails(tmp_path):
    cell = timing.Cell("divider_probe", ("A",), {"Y": "A"}, (0.001,), leakage=("A",))
    corner = characterise.CellCorner(timing.Library(cell), TYPICAL, netlist=CASES / "divider_probe.spice",
                                     runs=tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="leaves y at 0.6 V, not 1.2 V"):
        corner.leakage()


RAW = """Title: * probe
Plotname: Transient Analysis
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(x0.y)\tvoltage
\t2\ti(v.x0.vvdd)\tcurrent
Values:
 0\t1e-9
\t0.5
\t-1e-12
 1\t2e-9
\t1.1
\t-2e-12
"""


def test_final_point_takes_the_last_voltages(tmp_path):
    path = tmp_path / "reached.raw"
    path.write_text(RAW)
    assert ngspice.final_point(path) == {"v(x0.y)": 1.1}


@pytest.mark.parametrize("change, message", [
    (("\t1.1\n", "\tgarbage\n"), "not a number"),
    (("\t1.1\n", "\tnan\n"), "not a number"),
    (("\t-2e-12\n", ""), "value lines"),
    (("Values:\n", ""), "not an ASCII raw file"),
    (("\t1\tv(x0.y)\tvoltage\n", "\t1\tv(x0.y)\n"), "unparsed variable line"),
])
def test_garbled_raw_file_fails(tmp_path, change, message):
    path = tmp_path / "reached.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(SimulationError, match=message):
        ngspice.final_point(path)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        ngspice.final_point(tmp_path / "reached.raw")


# side states: the table takes the slowest, whichever level of the side input it needs

@pytest.mark.parametrize("name, slow", [("side_slow_high", 1), ("side_slow_low", 0)])
def test_table_takes_the_slower_side_state(monkeypatch, tmp_path, name, slow):
    monkeypatch.setattr(timing, "SLEWS", (0.001,))
    cell = timing.Cell(name, ("A", "B"), {"Y": "A"}, (0.01,), leakage=("A",))
    library = timing.Library(cell)
    corner = characterise.CellCorner(library, TYPICAL, netlist=CASES / "side_probe.spice", runs=tmp_path)
    arc = next(arc for arc in library.arcs() if arc.related == "A")
    assert sorted(state["B"] for state in arc.states["rise"]) == [0, 1]
    delays = corner.screen("A", [arc])
    states = characterise.slowest_states(arc.states["rise"], delays[(0, "rise")])
    assert states == [{"B": slow}]
    table = corner.table(arc, "rise", states)
    assert table["delay"][0][0] * 1e-9 == pytest.approx(math.log(2) * 10e3 * 10e-15, rel=0.03)


def test_clock_fall_starts_with_the_clock_high():
    library = domino()
    corner = characterise.CellCorner(library, TYPICAL, netlist=CASES / "abwide_dmux8_x1.spice")
    arc = next(arc for arc in library.arcs() if arc.related == "CK")
    block = corner.arc_block("f", arc, "fall", arc.states["fall"][0], 0.1, 0.001)
    clock = next(line for line in block.lines if line.startswith("alter @v_ck[pwl]"))
    assert clock.startswith("alter @v_ck[pwl] = [ 0 1.2 5e-11 1.2 ")


# pins between the searched ends of a group share the slower end's tables

def simulated_group(pin, delay):
    table = {"index_1": [0.1], "index_2": [0.01], "delay": [[delay]], "transition": [[0.05]], "energy": [[1.0]]}
    return {"related": pin, "output": "Y", "kind": "combinational", "sense": "positive_unate",
            "edges": {"rise": table}}


def shared_probe():
    cell = timing.Cell("shared_probe", ("S0", "S1", "S2"), {"Y": "S0 | S1 | S2"}, (0.01,),
                       shared=((("S0", "S1", "S2"), ("S0", "S2")),))
    return cell, timing.Library(cell).arcs()


@pytest.mark.parametrize("first, last, source", [(0.2, 0.3, "S2"), (0.3, 0.2, "S0")])
def test_unsearched_pin_takes_the_slower_end(first, last, source):
    cell, arcs = shared_probe()
    simulated = {(pin, "Y", "combinational"): simulated_group(pin, delay) for pin, delay in (("S0", first), ("S2", last))}
    groups = characterise.shared_tables(cell, arcs, simulated)
    assert [group["related"] for group in groups] == ["S0", "S1", "S2"]
    assert groups[1]["edges"]["rise"]["delay"] == [[max(first, last)]]
    assert groups[1]["edges"] is simulated[(source, "Y", "combinational")]["edges"]


def test_unsearched_pin_without_its_ends_fails():
    cell, arcs = shared_probe()
    simulated = {("S0", "Y", "combinational"): simulated_group("S0", 0.2)}
    with pytest.raises(characterise.CharacteriseError, match="searched pins of S1"):
        characterise.shared_tables(cell, arcs, simulated)


# cells without inputs, and the bus keeper

def test_tie_leakage_against_its_resistors(tmp_path):
    cell = timing.Cell("tie_probe", (), {"Y": "1"}, (0.001,), leakage=("",))
    corner = characterise.CellCorner(timing.Library(cell), TYPICAL, netlist=CASES / "tie_probe.spice", runs=tmp_path)
    assert corner.library.arcs() == []
    [(when, power)] = corner.leakage()
    assert when == ""
    assert power == pytest.approx(TYPICAL.vdd ** 2 / (1e9 + 10e3) * 1e12, rel=0.01)


@pytest.fixture
def keeper(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "LEF", CASES)
    return characterise.bias_cell("keeper_probe", TYPICAL, netlist=CASES / "keeper_probe.spice", runs=tmp_path)


def test_keeper_leakage_in_both_held_states(keeper):
    # a floating pin would leave the loop at its switching point, drawing microamperes
    states = dict(keeper["leakage"])
    assert set(states) == {"A", "!A"}
    assert all(0 < value < 1000 for value in states.values())
    pin = keeper["outputs"]["A"]
    assert (pin["direction"], pin["driver_type"]) == ("inout", "bus_hold")
    # pF, as in the Liberty
    assert all(0.0005 < pin["capacitance"][edge] < 0.02 for edge in ("rise", "fall"))


def test_keeper_pin_must_be_inout_or_output(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "LEF", CASES)
    netlist = tmp_path / "input_probe.spice"
    netlist.write_text((CASES / "keeper_probe.spice").read_text().replace("keeper_probe", "input_probe"))
    with pytest.raises(characterise.CharacteriseError, match="LEF direction INPUT"):
        characterise.bias_cell("input_probe", TYPICAL, netlist=netlist, runs=tmp_path)


def test_missing_lef_direction_fails(monkeypatch, tmp_path):
    (tmp_path / "bare.lef").write_text("MACRO bare\n  PIN A\n  END A\nEND bare\n")
    monkeypatch.setattr(characterise, "LEF", tmp_path)
    with pytest.raises(characterise.CharacteriseError, match="no DIRECTION"):
        characterise.lef_directions("bare")
