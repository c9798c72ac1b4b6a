import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "flow" / "slice" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)

LEF = """MACRO abwide_gate
  SIZE 1.44 BY 5.04 ;
END abwide_gate
MACRO abwide_tap
  SIZE 0.96 BY 5.04 ;
END abwide_tap
MACRO abwide_fill_x1
  SIZE 0.48 BY 5.04 ;
END abwide_fill_x1
"""

# three gates, two taps and four fills: 21.7728, 9.6768 and 9.6768 um2
COMPONENTS = ["abwide_gate"] * 3 + ["abwide_tap"] * 2 + ["abwide_fill_x1"] * 4
LOGIC, TAPS, FILL = 3 * 1.44 * 5.04, 2 * 0.96 * 5.04, 4 * 0.48 * 5.04
CORE = 100.0


def write_def(path, masters, count=None):
    lines = [f"    - inst{index} {master} + PLACED ( 0 0 ) N ;" for index, master in enumerate(masters)]
    path.write_text(f"COMPONENTS {len(masters) if count is None else count} ;\n" + "\n".join(lines)
                    + "\nEND COMPONENTS\n")


def report_text(cell_area=LOGIC, wire=1000.0, setup=-0.4, hold=0.05, fill=FILL):
    values = {"cell_area_um2": cell_area, "tap_area_um2": TAPS, "fill_area_um2": fill, "core_area_um2": CORE,
              "utilisation": (LOGIC + TAPS) / CORE, "wire_length_um": wire, "worst_setup_slack_ns": setup,
              "worst_hold_slack_ns": hold}
    return "some log line\nfigure corner x\n" + "".join(f"figure {name} {value:.4f}\n" for name, value in values.items())


@pytest.fixture
def slice_folder(tmp_path):
    folder = tmp_path / "mixed"
    results = folder / "results/abwide/onehot_slice/mixed"
    logs = folder / "logs/abwide/onehot_slice/mixed"
    results.mkdir(parents=True)
    logs.mkdir(parents=True)
    write_def(results / "6_final.def", COMPONENTS)
    (logs / "5_2_route.log").write_text("Total wire length = 900 um.\nTotal wire length = 1000 um.\n")
    for corner, setup in zip(figures.CORNERS, (0.1, -0.4)):
        (folder / f"report_{corner}.log").write_text(report_text(setup=setup))
        (folder / f"sta_{corner}.log").write_text(report_text(setup=setup))
    (tmp_path / "abwide.lef").write_text(LEF)
    return folder, tmp_path / "abwide.lef"


def test_consistent_figures_pass(slice_folder):
    reports = figures.check(*slice_folder)
    assert reports["typ_1p20V_25C"]["cell_area_um2"] == pytest.approx(21.7728, abs=1e-4)


def test_areas_counted_by_hand(slice_folder):
    folder, lef = slice_folder
    areas = figures.def_areas(folder / "results/abwide/onehot_slice/mixed/6_final.def", figures.macro_sizes(lef))
    assert areas == pytest.approx({"logic": 21.7728, "tap": 9.6768, "fill": 9.6768})


@pytest.mark.parametrize("scale, passes", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_cell_area_tolerance(slice_folder, scale, passes):
    folder, lef = slice_folder
    for corner, setup in zip(figures.CORNERS, (0.1, -0.4)):
        (folder / f"report_{corner}.log").write_text(report_text(cell_area=LOGIC * scale, setup=setup))
    if passes:
        figures.check(folder, lef)
    else:
        with pytest.raises(figures.FigureError, match="cell_area_um2"):
            figures.check(folder, lef)


def test_fill_area_counted(slice_folder):
    folder, lef = slice_folder
    for corner, setup in zip(figures.CORNERS, (0.1, -0.4)):
        (folder / f"report_{corner}.log").write_text(report_text(fill=2 * FILL, setup=setup))
    with pytest.raises(figures.FigureError, match="fill_area_um2"):
        figures.check(folder, lef)


@pytest.mark.parametrize("wire, passes", [(1009.0, True), (1011.0, False), (989.0, False)])
def test_wire_length_against_the_router(slice_folder, wire, passes):
    folder, lef = slice_folder
    for corner, setup in zip(figures.CORNERS, (0.1, -0.4)):
        (folder / f"report_{corner}.log").write_text(report_text(wire=wire, setup=setup))
    if passes:
        figures.check(folder, lef)
    else:
        with pytest.raises(figures.FigureError, match="wire_length_um"):
            figures.check(folder, lef)


@pytest.mark.parametrize("report, second, passes", [
    (-0.5000, -0.4985, True), (-0.5000, -0.4975, False), (-0.4975, -0.5000, False), (-0.5000, -0.5025, False),
])
def test_slack_against_a_second_run(slice_folder, report, second, passes):
    folder, lef = slice_folder
    corner = figures.CORNERS[1]
    (folder / f"report_{corner}.log").write_text(report_text(setup=report))
    (folder / f"sta_{corner}.log").write_text(report_text(setup=second))
    if passes:
        figures.check(folder, lef)
    else:
        with pytest.raises(figures.FigureError, match="worst_setup_slack_ns"):
            figures.check(folder, lef)


@pytest.mark.parametrize("typical, slow, passes", [(0.1, -0.4, True), (-0.4, 0.1, False), (0.1, 0.1, False)])
def test_slow_corner_has_less_setup_slack(slice_folder, typical, slow, passes):
    folder, lef = slice_folder
    for corner, setup in zip(figures.CORNERS, (typical, slow)):
        (folder / f"report_{corner}.log").write_text(report_text(setup=setup))
        (folder / f"sta_{corner}.log").write_text(report_text(setup=setup))
    if passes:
        figures.check(folder, lef)
    else:
        with pytest.raises(figures.FigureError, match="is not below"):
            figures.check(folder, lef)


def test_hold_slack_is_compared_too(slice_folder):
    folder, lef = slice_folder
    (folder / f"sta_{figures.CORNERS[0]}.log").write_text(report_text(setup=0.1, hold=-0.05))
    with pytest.raises(figures.FigureError, match="worst_hold_slack_ns"):
        figures.check(folder, lef)


def test_layout_figures_must_not_differ_between_corners(slice_folder):
    folder, lef = slice_folder
    (folder / f"report_{figures.CORNERS[1]}.log").write_text(report_text(wire=1001.0))
    with pytest.raises(figures.FigureError, match="differs between the corners"):
        figures.check(folder, lef)


def test_missing_report_fails(slice_folder):
    folder, lef = slice_folder
    (folder / f"sta_{figures.CORNERS[0]}.log").unlink()
    with pytest.raises(figures.FigureError, match="missing report"):
        figures.check(folder, lef)


def test_missing_figure_fails(slice_folder):
    folder, lef = slice_folder
    text = report_text(setup=0.1).replace("figure wire_length_um", "wire_length_um")
    (folder / f"report_{figures.CORNERS[0]}.log").write_text(text)
    with pytest.raises(figures.FigureError, match="no wire_length_um"):
        figures.check(folder, lef)


def test_garbled_figure_fails(slice_folder):
    folder, lef = slice_folder
    (folder / f"report_{figures.CORNERS[0]}.log").write_text(report_text(setup=0.1) + "figure core_area_um2 nan?\n")
    with pytest.raises(figures.FigureError, match="not a number"):
        figures.check(folder, lef)


def test_short_component_list_fails(slice_folder):
    folder, lef = slice_folder
    write_def(folder / "results/abwide/onehot_slice/mixed/6_final.def", COMPONENTS, count=len(COMPONENTS) + 1)
    with pytest.raises(figures.FigureError, match="components read"):
        figures.check(folder, lef)


def test_unknown_master_fails(slice_folder):
    folder, lef = slice_folder
    write_def(folder / "results/abwide/onehot_slice/mixed/6_final.def", COMPONENTS + ["abwide_other"])
    with pytest.raises(figures.FigureError, match="abwide_other has no MACRO"):
        figures.check(folder, lef)


def test_router_log_without_total_fails(slice_folder):
    folder, lef = slice_folder
    (folder / "logs/abwide/onehot_slice/mixed/5_2_route.log").write_text("routing\n")
    with pytest.raises(figures.FigureError, match="no total wire length"):
        figures.check(folder, lef)


def test_macro_without_size_fails(tmp_path):
    (tmp_path / "bad.lef").write_text("MACRO abwide_gate\n  CLASS CORE ;\nEND abwide_gate\n")
    with pytest.raises(figures.FigureError, match="no SIZE"):
        figures.macro_sizes(tmp_path / "bad.lef")


def test_command_line_reports_failure(slice_folder, capsys):
    folder, lef = slice_folder
    (folder / f"report_{figures.CORNERS[0]}.log").unlink()
    assert figures.main([str(folder), str(lef)]) == 1
    assert "missing report" in capsys.readouterr().err
    assert figures.main([]) == 2
