import os
import re
import shutil
from pathlib import Path

import gdstk
import pytest

from abwide import platform
from abwide.build import CELLS, build

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = os.environ.get("FLOW_HOME", "")


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    assert FLOW_HOME, "FLOW_HOME is not set"
    folder = tmp_path_factory.mktemp("views")
    build(sorted(CELLS), folder / "gds", folder / "lef")
    return folder


def _write(views, out, **paths):
    platform.write(out, os.environ["PDK_ROOT"], FLOW_HOME, source=ROOT / "flow/platform",
                   lef_dir=paths.get("lef", views / "lef"), gds_dir=paths.get("gds", views / "gds"),
                   lib_dir=paths.get("lib", ROOT / "lib"))


def test_platform_holds_every_cell(views, tmp_path):
    out = tmp_path / "abwide"
    _write(views, out)

    merged = (out / "lef/abwide.lef").read_text()
    assert re.findall(r"^MACRO (\S+)", merged, re.M) == sorted(CELLS)
    assert merged.index("SITE abwide_site") < merged.index("MACRO ")
    assert merged.rstrip().endswith("END LIBRARY")

    library = gdstk.read_gds(out / "gds/abwide.gds")
    assert sorted(cell.name for cell in library.top_level()) == sorted(CELLS)

    for name in platform.SOURCES + platform.FLOW_FILES + ("lef/sg13g2_tech.lef", "sg13g2.map", "abwide.lyt"):
        assert (out / name).is_file(), name
    assert f"<map-file>{(out / 'sg13g2.map').resolve()}</map-file>" in (out / "abwide.lyt").read_text()


def test_missing_view_fails(views, tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(views / "lef", lef)
    (lef / "abwide_or2_x1.lef").unlink()
    with pytest.raises(platform.PlatformError, match="abwide_or2_x1.lef"):
        _write(views, tmp_path / "abwide", lef=lef)


def test_missing_liberty_fails(views, tmp_path):
    lib = tmp_path / "lib"
    lib.mkdir()
    shutil.copy(ROOT / "lib/abwide_typ_1p20V_25C.lib", lib)
    with pytest.raises(platform.PlatformError, match="abwide_slow_1p08V_125C.lib"):
        _write(views, tmp_path / "abwide", lib=lib)


def test_garbled_lef_fails(views, tmp_path):
    lef = tmp_path / "lef"
    shutil.copytree(views / "lef", lef)
    text = (lef / "abwide_inv_x1.lef").read_text()
    (lef / "abwide_inv_x1.lef").write_text(text.replace("END abwide_inv_x1", "END"))
    with pytest.raises(platform.PlatformError, match="no MACRO abwide_inv_x1"):
        _write(views, tmp_path / "abwide", lef=lef)


def test_gds_of_another_cell_fails(views, tmp_path):
    gds = tmp_path / "gds"
    shutil.copytree(views / "gds", gds)
    shutil.copy(gds / "abwide_inv_x1.gds", gds / "abwide_tap.gds")
    with pytest.raises(platform.PlatformError, match="no cell abwide_tap"):
        _write(views, tmp_path / "abwide", gds=gds)


def test_technology_without_map_fails(tmp_path):
    (tmp_path / "sg13g2.lyt").write_text("<technology><lefdef></lefdef></technology>\n")
    with pytest.raises(platform.PlatformError, match="found 0"):
        platform.klayout_tech(tmp_path, tmp_path / "sg13g2.map")


def test_unset_kit_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert platform.main(["--out", "unused", "--flow-home", "unused"]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err
