import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import bodies
from layout.dvcc import pcell_library
from layers import numbers

LAYER = numbers("NWell", "Metal1", "Metal1.pin")


@pytest.fixture(scope="module")
def kit():
    return pcell_library()


def draw(tmp_path, name, in_well, resistor="rppd"):
    """A resistor and a VSS substrate tie, and with in_well an NWell under the resistor with a VDD tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def place(device, params, x, y):
        cell = layout.create_cell(device, "SG13_dev", params)
        assert cell is not None and not cell.bbox().empty(), f"the kit drew nothing for {device}"
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell.dbbox().moved(x, y)

    def port(net, box):
        top.shapes(layout.layer(*LAYER["Metal1"])).insert(box)
        top.shapes(layout.layer(*LAYER["Metal1.pin"])).insert(box)
        top.shapes(layout.layer(*LAYER["Metal1.pin"])).insert(db.DText(net, box.center().x, box.center().y))

    body = place(resistor, {"w": "1u", "l": "5u"}, 0, 0)
    tie = place("ptap1", {"w": "1u", "l": "1u"}, -12, 0)
    port("VSS", db.DBox(tie.left + 0.2, tie.bottom + 0.2, tie.right - 0.2, tie.top - 0.2))
    if in_well:
        well = place("ntap1", {"w": "1u", "l": "1u"}, body.right + 2, 0)
        port("VDD", db.DBox(well.left + 0.2, well.bottom + 0.2, well.right - 0.2, well.top - 0.2))
        top.shapes(layout.layer(*LAYER["NWell"])).insert(
            db.DBox(body.left - 1.5, body.bottom - 1.5, well.right + 1.5, max(body.top, well.top) + 1.5))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def schematic(tmp_path, name, line):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* test cell\n.subckt {name} VDD VSS\n{line}\n.ends {name}\n")
    return str(tmp_path / "{cell}.spice")


def check(capsys, paths, pattern):
    code = bodies.main([str(path) for path in paths] + ["--schematic", pattern])
    return code, capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("in_well, body, code", [(False, "VSS", 0), (True, "VDD", 0), (True, "VSS", 1),
                                                 (False, "VDD", 1)])
def test_body_follows_the_well(tmp_path, capsys, kit, in_well, body, code):
    path = draw(tmp_path, "cell", in_well)
    pattern = schematic(tmp_path, "cell", f"XR1 a b {body} rppd w=1e-6 l=5e-6")
    result, lines = check(capsys, [path], pattern)
    assert result == code
    if code:
        wrong = "VSS" if body == "VDD" else "VDD"
        assert lines[0] == (f"{path}: cell: body: rppd w=1 l=5 um (XR1): body on {body} in the schematic, "
                            f"{wrong} as extracted")
        assert lines[-1] == "bodies: 1 files, 1 body faults: FAIL"
    else:
        assert lines[-2].endswith("1 rppd and rhigh in the schematic, 1 extracted, 0 body faults: PASS")


def test_rhigh_in_a_well(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", True, resistor="rhigh")
    code, lines = check(capsys, [path], schematic(tmp_path, "cell", "XR1 a b VSS rhigh w=1u l=5u"))
    assert code == 1 and "rhigh w=1 l=5 um (XR1): body on VSS in the schematic, VDD as extracted" in lines[0]


def test_sizes_pair_the_resistors(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", False)
    code, lines = check(capsys, [path], schematic(tmp_path, "cell", "XR1 a b VSS rppd w=1u l=6u"))
    assert code == 1
    assert lines[:2] == [f"{path}: cell: body: rppd w=1 l=5 um: 0 in the schematic, 1 extracted",
                         f"{path}: cell: body: rppd w=1 l=6 um: 1 in the schematic, 0 extracted"]


def test_multiplier_counts(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", False)
    code, lines = check(capsys, [path], schematic(tmp_path, "cell", "XR1 a b VSS rppd w=1u l=5u m=2"))
    assert code == 1 and lines[0].endswith("rppd w=1 l=5 um: 2 in the schematic, 1 extracted")


def test_every_file_is_checked(tmp_path, capsys, kit):
    good, bad = draw(tmp_path, "good", False), draw(tmp_path, "bad", True)
    schematic(tmp_path, "good", "XR1 a b VSS rppd w=1u l=5u")
    pattern = schematic(tmp_path, "bad", "XR1 a b VSS rppd w=1u l=5u")
    code, lines = check(capsys, [good, bad], pattern)
    assert code == 1 and lines[-1] == "bodies: 2 files, 1 body faults: FAIL"
    assert [line for line in lines if ": body: " in line][0].startswith(f"{bad}: bad: body: ")


def test_missing_schematic_fails(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", False)
    code, lines = check(capsys, [path], str(tmp_path / "absent" / "{cell}.spice"))
    assert code == 2 and "no such file" in lines[0] and lines[-1].endswith("1 not compared, 0 body faults: FAIL")


def test_schematic_of_another_cell_fails(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", False)
    (tmp_path / "cell.spice").write_text(".subckt other VDD VSS\nXR1 a b VSS rppd w=1u l=5u\n.ends\n")
    code, lines = check(capsys, [path], str(tmp_path / "{cell}.spice"))
    assert code == 2 and "no .subckt cell" in lines[0]


def test_two_pin_resistor_fails(tmp_path, capsys, kit):
    path = draw(tmp_path, "cell", False)
    code, lines = check(capsys, [path], schematic(tmp_path, "cell", "XR1 a b rppd w=1u l=5u"))
    assert code == 2 and "XR1 is a rppd with 2 pins" in lines[0]


def test_without_magic_fails(tmp_path, capsys, kit, monkeypatch):
    path = draw(tmp_path, "cell", False)
    pattern = schematic(tmp_path, "cell", "XR1 a b VSS rppd w=1u l=5u")
    monkeypatch.setattr(bodies.shutil, "which", lambda name: None)
    code, lines = check(capsys, [path], pattern)
    assert code == 2 and "magic is not on PATH" in lines[0] and lines[-1].endswith("FAIL")


def test_gds_without_the_cell_fails(tmp_path, capsys, kit):
    path = draw(tmp_path, "other", False)
    renamed = path.with_name("cell.gds")
    path.rename(renamed)
    code, lines = check(capsys, [renamed], schematic(tmp_path, "cell", "XR1 a b VSS rppd w=1u l=5u"))
    assert code == 2 and lines[-1].endswith("FAIL")


@pytest.mark.parametrize("text, number", [("2e-6", 2e-6), ("2u", 2e-6), ("17U", 17e-6), ("0.5um", 0.5e-6),
                                          ("1meg", 1e6), ("3", 3.0)])
def test_values(text, number):
    assert bodies.value(text) == pytest.approx(number)


def test_planted_rz_in_the_well(tmp_path, capsys):
    """The drawn DVCCs with the test bug that leaves the n-well whole under DVCC1's Rz."""
    root = Path(__file__).resolve().parent.parent
    shutil.copytree(root / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(root / "tests" / "cases" / "rz_in_well.patch")], cwd=tmp_path,
                   check=True, capture_output=True)
    out = tmp_path / "gds"
    subprocess.run([sys.executable, str(tmp_path / "layout" / "dvcc.py"), "--cells", str(root / "cells"),
                    "--out", str(out)], check=True, capture_output=True)
    paths = [out / "dvcc1.gds", out / "dvcc2.gds"]
    code, lines = check(capsys, paths, str(root / "cells" / "{cell}.spice"))
    assert code == 1
    assert lines[0] == f"{paths[0]}: dvcc1: body: rppd w=2 l=17 um (XRz): body on VSS in the schematic, VDD as extracted"
    assert lines[-1] == "bodies: 2 files, 1 body faults: FAIL"
