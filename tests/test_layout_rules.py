# ==============================================================================
# test_layout_rules.py   LU.b, wide-metal spacing and layer table on small GDS
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from scripts import layout_rules

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout_rules"
SCRIPT = ROOT / "scripts" / "layout_rules.py"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"


def load_cases():
    cases = []
    for path in sorted(CASES.glob("*.json")):
        for case in json.loads(path.read_text())["cases"]:
            cases.append(pytest.param(case, id=f"{path.stem}-{case['name']}"))
    return cases


def layer(layout, text):
    number, purpose = (int(part) for part in text.split("/"))
    return layout.layer(number, purpose)


def draw(cell, layout, shapes, texts=()):
    for name, left, bottom, right, top in shapes:
        cell.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, top))
    for name, string, x, y in texts:
        cell.shapes(layer(layout, name)).insert(db.DText(string, x, y))


def write_gds(case, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    draw(top, layout, case["shapes"], case.get("texts", ()))
    for number, instance in enumerate(case.get("instances", ())):
        child = layout.create_cell(f"part{number}")
        draw(child, layout, instance["shapes"])
        x, y = instance["at"]
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run(capsys, *argv):
    status = layout_rules.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", load_cases())
def test_case(case, tmp_path, capsys):
    gds = write_gds(case, tmp_path / f"{case['name']}.gds")
    status, out, err = run(capsys, gds)

    if case.get("status") == 2:
        assert status == 2
        assert case["unread"] in err
        assert out == ""
        return

    lines = out.splitlines()
    found = {}
    for line in lines[:-1]:
        rule = line.split()[0]
        found[rule] = found.get(rule, 0) + 1
    assert found == case["expect"]
    assert lines[-1] == f"layout_rules: {sum(found.values())} violations"
    assert status == (1 if found else 0)
    if "at" in case:
        assert case["at"] in out


def test_line_form(tmp_path, capsys):
    case = {"shapes": [["8/0", 0, 0, 0.4, 5], ["8/0", 0.6, 0, 0.8, 1.2]]}
    status, out, _ = run(capsys, write_gds(case, tmp_path / "line.gds"))
    assert status == 1
    assert out.splitlines() == ["M1.e    Metal1     (0.400, 0.000) (0.600, 1.292) um",
                                "layout_rules: 1 violations"]


# ------------------------------------------------------------------------------
# Files and cells
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    status, out, err = run(capsys, tmp_path / "track_hold_core.gds")
    assert status == 2
    assert "no such file" in err


def test_text_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("not a layout\n")
    status, _, err = run(capsys, path)
    assert status == 2
    assert "not a GDS stream" in err


def test_truncated_file(tmp_path, capsys):
    case = json.loads((CASES / "latchup.json").read_text())["cases"][0]
    whole = write_gds(case, tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    status, _, err = run(capsys, path)
    assert status == 2
    assert "cut.gds" in err


def test_empty_file(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(capsys, path)[0] == 2


def two_tops(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, gap in (("near", 0.3), ("close", 0.2)):
        cell = layout.create_cell(name)
        draw(cell, layout, [["8/0", 0, 0, 0.4, 5], ["8/0", 0.4 + gap, 0, 0.6 + gap, 1.2]])
    layout.write(str(path))
    return path


def test_top_cell_needed(tmp_path, capsys):
    status, _, err = run(capsys, two_tops(tmp_path / "two.gds"))
    assert status == 2
    assert "--top" in err


def test_top_cell_chosen(tmp_path, capsys):
    path = two_tops(tmp_path / "two.gds")
    assert run(capsys, path, "--top", "near")[0] == 0
    assert run(capsys, path, "--top", "close")[0] == 1
    assert run(capsys, path, "--top", "absent")[0] == 2


def test_internal_error(tmp_path, capsys, monkeypatch):
    def broken(layout, cell):
        raise ValueError("broken region")

    monkeypatch.setattr(layout_rules, "latchup", broken)
    case = json.loads((CASES / "latchup.json").read_text())["cases"][0]
    status, _, err = run(capsys, write_gds(case, tmp_path / "near.gds"))
    assert status == 2
    assert "internal error" in err


def test_command_line(tmp_path):
    case = json.loads((CASES / "latchup.json").read_text())["cases"][2]
    gds = write_gds(case, tmp_path / "far.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "layout_rules: 1 violations"

    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")],
                            capture_output=True, text=True)
    assert result.returncode == 2


# ------------------------------------------------------------------------------
# Layer table against the kit
# ------------------------------------------------------------------------------

def kit_file(relative):
    path = KIT / relative
    assert path.is_file(), f"{path} is not installed"
    return path


def test_magic_layers_read():
    written = set()
    for line in kit_file("magic/ihp-sg13g2-cifout.tech").read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "calma":
            written.add((int(words[1]), int(words[2])))
    assert written
    assert written <= layout_rules.KNOWN


def test_stream_map_read():
    mapped = set()
    for line in kit_file("klayout/tech/sg13g2.map").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and not words[0].startswith("#") and words[-1].isdigit() and words[-2].isdigit():
            mapped.add((int(words[-2]), int(words[-1])))
    assert mapped
    assert mapped <= layout_rules.KNOWN


def test_layer_table_must_be_read(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout_rules.kit_layers(tmp_path / "absent.lyp")
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><source>Metal1</source></properties></layer-properties>")
    with pytest.raises(ValueError, match="unread layer source"):
        layout_rules.kit_layers(garbled)
    table = tmp_path / "table.lyp"
    table.write_text("<layer-properties><properties><source>8/0@1</source></properties>"
                     "<properties><source>10/0</source></properties></layer-properties>")
    assert layout_rules.kit_layers(table) == {(8, 0), (10, 0)}
