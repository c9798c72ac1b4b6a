import json
import os
import re
import shutil
from pathlib import Path

import pytest

from abwide import rulegen

KIT = "ihp-sg13g2"
TECH = Path(KIT, "libs.tech", "klayout", "tech")
DECK = TECH / "drc" / "rule_decks"
TABLE = DECK / "sg13g2_tech_default.json"
LAYER_MAP = TECH / "sg13g2.lyp"
COMMITTED = Path(rulegen.__file__).with_name("rules.py")


def installed_kit():
    # A missing kit must fail here rather than skip, so rules.py is never left unchecked.
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert (Path(pdk_root) / TECH).is_dir(), f"kit {KIT} not found under {pdk_root}"
    return Path(pdk_root)


@pytest.fixture
def pdk(tmp_path):
    source = installed_kit()
    root = tmp_path / "pdk"
    files = [*(source / DECK).rglob("*.drc"), source / TABLE, source / LAYER_MAP]
    for path in files:
        target = root / path.relative_to(source)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, target)
    return root


def set_value(key, value):
    def edit(root):
        table = json.loads((root / TABLE).read_text())
        table["drc_rules"][key] = value
        (root / TABLE).write_text(json.dumps(table))
    return edit


def drop_value(key):
    def edit(root):
        table = json.loads((root / TABLE).read_text())
        del table["drc_rules"][key]
        (root / TABLE).write_text(json.dumps(table))
    return edit


def drop_check(rule):
    pattern = re.compile(r"""(['"])%s\1""" % re.escape(rule).replace(r"\.", "[._]"))

    def edit(root):
        for path in (root / DECK).rglob("*.drc"):
            path.write_text(pattern.sub("'removed'", path.read_text()))
    return edit


def drop_layer(name):
    def edit(root):
        path = root / LAYER_MAP
        path.write_text(path.read_text().replace(f"<name>{name}</name>", "<name></name>"))
    return edit


def remove(relative):
    def edit(root):
        path = root / relative
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()
    return edit


def remove_drc_files(root):
    for path in (root / DECK).rglob("*.drc"):
        path.unlink()


FAULTS = [
    pytest.param(drop_value("Gat_d"), "Gat.d", id="value-missing"),
    pytest.param(drop_check("Gat.d"), "Gat.d", id="check-missing"),
    pytest.param(set_value("Cnt_a", "0.1x5"), "Cnt.a", id="string"),
    pytest.param(set_value("Cnt_a", None), "Cnt.a", id="null"),
    pytest.param(set_value("Cnt_a", True), "Cnt.a", id="boolean"),
    pytest.param(set_value("Cnt_a", float("nan")), "Cnt.a", id="nan"),
    pytest.param(set_value("M1_c", -0.005), "M1.c", id="negative"),
    pytest.param(remove(DECK), "rule_decks", id="no-deck"),
    pytest.param(remove(TABLE), TABLE.name, id="no-table"),
    pytest.param(remove_drc_files, "no .drc files", id="no-drc-files"),
    pytest.param(remove(LAYER_MAP), LAYER_MAP.name, id="no-layer-map"),
    pytest.param(drop_layer("Via1.drawing"), "Via1.drawing", id="layer-missing"),
]


def test_committed_rules_match_kit():
    text = rulegen.generate(str(installed_kit()), KIT)
    assert text.encode() == COMMITTED.read_bytes()


def test_main_writes_rules(tmp_path):
    output = tmp_path / "rules.py"
    assert rulegen.main(["--pdk-root", str(installed_kit()), "--output", str(output)]) == 0
    assert output.read_bytes() == COMMITTED.read_bytes()


def test_copied_deck_is_complete(pdk):
    assert rulegen.generate(str(pdk), KIT) == COMMITTED.read_text()


@pytest.mark.parametrize("fault, name", FAULTS)
def test_broken_deck_fails(pdk, tmp_path, fault, name):
    fault(pdk)
    with pytest.raises(rulegen.RuleError, match=re.escape(name)):
        rulegen.generate(str(pdk), KIT)

    output = tmp_path / "rules.py"
    assert rulegen.main(["--pdk-root", str(pdk), "--output", str(output)]) != 0
    assert not output.exists()


def test_unknown_kit_fails(pdk, tmp_path):
    # Give nokit a complete deck so only the kit name can be refused.
    (pdk / "nokit").symlink_to(pdk / KIT)
    with pytest.raises(rulegen.RuleError, match="nokit"):
        rulegen.generate(str(pdk), "nokit")

    output = tmp_path / "rules.py"
    assert rulegen.main(["--pdk-root", str(pdk), "--kit", "nokit", "--output", str(output)]) != 0
    assert not output.exists()
