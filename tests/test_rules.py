import klayout.db as db
import pytest

from layout import rules


def gds(tmp_path, shapes, name="cell", cell_name=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell_name or name)
    for layer, (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(*rules.LAYERS[layer])).insert(db.DBox(left, bottom, right, top_edge))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def check(capsys, *paths):
    code = rules.main([str(path) for path in paths])
    lines = capsys.readouterr().out.splitlines()
    violations = []
    for line in lines:
        fields = line.split(": ")
        if len(fields) > 3 and fields[0] in map(str, paths) and fields[2] in rules.RULES:
            violations.append(line)
    return code, lines, violations


# Latch-up tie distance

def tie(left, bottom, right, top):
    return [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


@pytest.mark.parametrize("far_side, expected", [(19.9, 0), (20.0, 0), (20.1, 1)])
def test_latchup_bound(tmp_path, capsys, far_side, expected):
    path = gds(tmp_path, tie(-1, 0, 0, 1) + [("Activ", (far_side - 1, 0, far_side, 1))])
    code, lines, violations = check(capsys, path)
    assert len(violations) == expected and code == expected
    if expected:
        assert ": cell: LU.b: N+ Activ at" in violations[0] and "20.100 um" in violations[0]
        assert lines[-2].startswith(f"{path}: cell: LU.b 1, M1.e 0,") and lines[-2].endswith("TM2.bR 0: FAIL")
        assert lines[-1].endswith("1 violations (LU.b 1): FAIL")


# Far corners 19.80, 21.21, 19.95 and 20.08 um from the tie's corner, off both axes
@pytest.mark.parametrize("nplus, expected", [((13, 13, 14, 14), 0), ((14, 14, 15, 15), 1),
                                             ((18.3, 7.6, 18.4, 7.7), 0), ((18.4, 7.7, 18.5, 7.8), 1)])
def test_latchup_distance_is_euclidean(tmp_path, capsys, nplus, expected):
    path = gds(tmp_path, tie(-1, -1, 0, 0) + [("Activ", nplus)])
    code, _, violations = check(capsys, path)
    assert len(violations) == expected and code == expected


def test_latchup_exempts_nplus_inside_nwell(tmp_path, capsys):
    path = gds(tmp_path, tie(-1, 0, 0, 1) + [("Activ", (40, 0, 41, 1)), ("NWell", (39, -1, 42, 2))])
    code, lines, violations = check(capsys, path)
    assert code == 0 and not violations and lines[-1].endswith("PASS")
    assert "no N+ active outside NWell" in lines[-3]


def test_latchup_exempts_activ_under_nsd_block(tmp_path, capsys):
    path = gds(tmp_path, tie(-1, 0, 0, 1) + [("Activ", (40, 0, 41, 1)), ("nSD.block", (39.9, -0.1, 41.1, 1.1))])
    code, _, violations = check(capsys, path)
    assert code == 0 and not violations


@pytest.mark.parametrize("cover", ["NWell", "PWell.block"])
def test_latchup_takes_no_tie_under(tmp_path, capsys, cover):
    shapes = tie(-1, 0, 0, 1) + [("Activ", (24, 0, 25, 1))] + tie(20, 0, 21, 1) + [(cover, (19, -1, 22, 2))]
    code, _, violations = check(capsys, gds(tmp_path, shapes))
    assert code == 1 and len(violations) == 1 and ": LU.b: " in violations[0]


def test_latchup_without_any_tie(tmp_path, capsys):
    code, _, violations = check(capsys, gds(tmp_path, [("Activ", (0, 0, 1, 1))]))
    assert code == 1 and len(violations) == 1 and "no substrate tie" in violations[0]


def test_latchup_flags_only_the_far_part(tmp_path, capsys):
    path = gds(tmp_path, tie(-1, 0, 0, 1) + [("Activ", (1, 0, 25, 1))])
    code, _, violations = check(capsys, path)
    assert code == 1 and len(violations) == 1
    assert "(20.000, 0.000)-(25.000, 1.000) um" in violations[0] and "25.000 um" in violations[0]


# Wide-metal spacing

def beside(layer, width, length, space, run, neighbour_width):
    """A line of the given width and a narrower neighbour facing it over `run`, both on `layer`."""
    start = (length - run) / 2
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, start, width + space + neighbour_width, start + run))]


def bound_cases(rule, layer, width, run, space, length, neighbour_width):
    """One case just past every bound, then one with each bound met exactly."""
    past = (layer, round(width + 0.01, 3), length, round(space - 0.01, 3), round(run + 0.1, 3), neighbour_width)
    yield pytest.param(*past, rule, id=f"{rule}-flagged")
    yield pytest.param(layer, width, *past[2:], None, id=f"{rule}-width")
    yield pytest.param(*past[:3], space, *past[4:], None, id=f"{rule}-space")
    yield pytest.param(*past[:4], run, neighbour_width, None, id=f"{rule}-run")


SHAPES = {".e": (5, 0.2), ".f": (20, 0.3), ".bR": (80, 2)}
SPACING_CASES = [case for rule, layer, width, run, space in rules.WIDE_SPACING
                 for case in bound_cases(rule, layer, width, run, space, *SHAPES["." + rule.split(".")[1]])]


@pytest.mark.parametrize("layer, width, length, space, run, neighbour_width, rule", SPACING_CASES)
def test_wide_spacing(tmp_path, capsys, layer, width, length, space, run, neighbour_width, rule):
    path = gds(tmp_path, beside(layer, width, length, space, run, neighbour_width))
    code, lines, violations = check(capsys, path)
    if rule is None:
        assert code == 0 and not violations and lines[-1].endswith("0 violations: PASS")
    else:
        assert code == 1 and len(violations) == 1
        assert f": {rule}: {layer} space {space:.3f} um" in violations[0]
        assert f"over a {run:.3f} um run" in violations[0]
        assert lines[-1].endswith(f"1 violations ({rule} 1): FAIL")


# The cmim PCell's Metal5 plate is 21.2 um square for a 20 um capacitor
@pytest.mark.parametrize("space, flagged", [(0.2, ["M5.e", "M5.f"]), (0.3, ["M5.f"]), (0.59, ["M5.f"]), (0.6, [])])
def test_line_beside_mim_plate(tmp_path, capsys, space, flagged):
    path = gds(tmp_path, [("Metal5", (-0.6, -0.6, 20.6, 20.6)), ("Metal5", (20.6 + space, 2, 20.9 + space, 17))])
    code, _, violations = check(capsys, path)
    assert code == (1 if flagged else 0)
    assert [line.split(": ")[2] for line in violations] == flagged
    assert all("over a 15.000 um run" in line for line in violations)


def test_two_wide_lines_give_one_violation(tmp_path, capsys):
    path = gds(tmp_path, [("Metal2", (0, 0, 0.5, 3)), ("Metal2", (0.73, 0, 1.23, 3))])
    code, _, violations = check(capsys, path)
    assert code == 1 and len(violations) == 1 and ": M2.e: " in violations[0]


def test_every_file_is_checked(tmp_path, capsys):
    good = gds(tmp_path, beside("Metal1", 0.31, 5, 0.23, 2, 0.2), "good")
    bad = gds(tmp_path, beside("Metal1", 0.31, 5, 0.21, 2, 0.2), "bad")
    code, lines, violations = check(capsys, good, bad)
    assert code == 1 and len(violations) == 1 and violations[0].startswith(f"{bad}: bad: M1.e: ")
    assert lines[-1].startswith("rules: 2 files, 1 violations (M1.e 1)")


# Unreadable input

def test_missing_gds_fails(tmp_path, capsys):
    good = gds(tmp_path, beside("Metal1", 0.31, 5, 0.23, 2, 0.2))
    code, lines, _ = check(capsys, good, tmp_path / "absent.gds")
    assert code == 2 and "absent.gds: no such file" in lines[-2] and lines[-1].endswith("FAIL")


def test_empty_gds_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, lines, _ = check(capsys, path)
    assert code == 2 and "the file is empty" in lines[0]


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")
    code, lines, _ = check(capsys, path)
    assert code == 2 and "not a GDS stream" in lines[0]


def test_truncated_gds_fails(tmp_path, capsys):
    path = gds(tmp_path, beside("Metal1", 0.31, 5, 0.23, 2, 0.2))
    path.write_bytes(path.read_bytes()[:60])
    code, lines, _ = check(capsys, path)
    assert code == 2 and "cannot read the GDS" in lines[0]


def test_other_top_cell_fails(tmp_path, capsys):
    path = gds(tmp_path, beside("Metal1", 0.31, 5, 0.23, 2, 0.2), "dvcc1", cell_name="dvcc2")
    code, lines, _ = check(capsys, path)
    assert code == 2 and "no cell dvcc1 in the GDS (top cells: dvcc2)" in lines[0]


def test_cell_placed_inside_another_fails(tmp_path, capsys):
    layout = db.Layout()
    outer, inner = layout.create_cell("outer"), layout.create_cell("dvcc1")
    inner.shapes(layout.layer(*rules.LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    outer.insert(db.DCellInstArray(inner.cell_index(), db.DTrans()))
    path = tmp_path / "dvcc1.gds"
    layout.write(str(path))
    code, lines, _ = check(capsys, path)
    assert code == 2 and "cell dvcc1 is placed inside another cell" in lines[0]


def test_cell_without_shapes_fails(tmp_path, capsys):
    code, lines, _ = check(capsys, gds(tmp_path, []))
    assert code == 2 and "holds no shapes" in lines[0]


def test_cell_on_other_layers_fails(tmp_path, capsys):
    layout = db.Layout()
    top = layout.create_cell("other")
    top.shapes(layout.layer(1, 5)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "other.gds"
    layout.write(str(path))
    code, lines, _ = check(capsys, path)
    assert code == 2 and "no shapes on the SG13G2 layers" in lines[0]
