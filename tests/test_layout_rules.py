import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parents[1] / "scripts" / "layout_rules.py"
spec = importlib.util.spec_from_file_location("layout_rules", SCRIPT)
layout_rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_rules)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = layout_rules.METALS
CHECKS = [("LU.b", "Activ")] + [(rule, layer) for rule, layer, *_ in layout_rules.WIDE_SPACING]

# a tie and a short Metal1 stub far from everything, so both needed layers exist
BACKGROUND = [(ACTIV, (-500, -500, -499, -499)), (PSD, (-501, -501, -498, -498)),
              (METAL["Metal1"], (-500, -500, -499.8, -499.8))]


def write(path, shapes, child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if child:
        offset, child_shapes = child
        cell = layout.create_cell("CHILD")
        for layer, box in child_shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def check(tmp_path, capsys, shapes, background=True, args=(), child=None):
    path = write(tmp_path / "case.gds", (BACKGROUND if background else []) + shapes, child)
    code = layout_rules.main([str(path), *args])
    out = capsys.readouterr().out.splitlines()
    counts = {}
    for line in out:
        fields = line.split()
        if len(fields) >= 3 and (fields[0], fields[1]) in CHECKS and fields[2].isdigit():
            counts[(fields[0], fields[1])] = int(fields[2])
    assert code in (0, 1)
    assert set(counts) == set(CHECKS)
    assert code == (1 if any(counts.values()) else 0)
    markers = [line for line in out if line.endswith(" um")]
    assert len(markers) == sum(counts.values())
    return {key: count for key, count in counts.items() if count}, markers


# LU.b

def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0, x1, y1)), (PSD, (x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))]


@pytest.mark.parametrize("reach, count", [(19.99, 0), (20.0, 0), (20.01, 1)])
def test_nplus_beside_tie(tmp_path, capsys, reach, count):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0, 1 + reach, 1))]
    found, markers = check(tmp_path, capsys, shapes)
    assert found == ({("LU.b", "Activ"): 1} if count else {})
    if count:
        assert "(21.000, 0.000) (21.010, 1.000)" in markers[0]


@pytest.mark.parametrize("offset, count", [(14.1, 0), (14.2, 1)])
def test_nplus_corner_is_measured_as_a_radius(tmp_path, capsys, offset, count):
    # 14.1 um on both axes is 19.94 um away and 14.2 um is 20.08 um
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (2, 2, 1 + offset, 1 + offset))]
    found, _ = check(tmp_path, capsys, shapes)
    assert found == ({("LU.b", "Activ"): 1} if count else {})


@pytest.mark.parametrize("well, count", [(True, 0), (False, 1)])
def test_nplus_in_well_needs_no_tie(tmp_path, capsys, well, count):
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (40, 0, 42, 1))]
    if well:
        shapes.append((NWELL, (38, -2, 44, 3)))
    found, _ = check(tmp_path, capsys, shapes)
    assert found == ({("LU.b", "Activ"): 1} if count else {})


def test_pplus_in_well_is_no_tie(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (ACTIV, (5, 0, 6, 1))]
    found, _ = check(tmp_path, capsys, shapes)
    assert found == {("LU.b", "Activ"): 1}


def test_nplus_without_any_tie(tmp_path, capsys):
    shapes = [(ACTIV, (0, 0, 1, 1)), (METAL["Metal1"], (0, 0, 1, 1))]
    found, _ = check(tmp_path, capsys, shapes, background=False)
    assert found == {("LU.b", "Activ"): 1}


def test_ring_tie_reaches_inward(tmp_path, capsys):
    ring = tie(0, 0, 60, 1) + tie(0, 59, 60, 60) + tie(0, 0, 1, 60) + tie(59, 0, 60, 60)
    shapes = ring + [(ACTIV, (10, 10, 20.99, 20.99)), (ACTIV, (29.5, 29.5, 30.5, 30.5))]
    found, markers = check(tmp_path, capsys, shapes)
    assert found == {("LU.b", "Activ"): 1}
    assert "(29.500, 29.500) (30.500, 30.500)" in markers[0]


def test_nplus_in_child_cell(tmp_path, capsys):
    child = ((30, 5), [(ACTIV, (0, 0, 1, 1))])
    found, markers = check(tmp_path, capsys, tie(0, 0, 1, 1), child=child)
    assert found == {("LU.b", "Activ"): 1}
    assert "(30.000, 5.000) (31.000, 6.000)" in markers[0]


# wide-metal spacing

# rule, layer, width, run, space, narrow width, narrow space
CLASSES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22, 0.16, 0.18),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60, 0.16, 0.18),
    ("Mn.e", "Metal2", 0.39, 1.0, 0.24, 0.20, 0.21),
    ("Mn.e", "Metal3", 0.39, 1.0, 0.24, 0.20, 0.21),
    ("Mn.e", "Metal4", 0.39, 1.0, 0.24, 0.20, 0.21),
    ("Mn.e", "Metal5", 0.39, 1.0, 0.24, 0.20, 0.21),
    ("Mn.f", "Metal3", 10.0, 10.0, 0.60, 0.20, 0.21),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, 2.0, 2.0),
]
NAMES = [f"{rule}-{layer}" for rule, layer, *_ in CLASSES]
STEP = 0.01


def pair(layer, width, run, space, narrow, order="below"):
    # wide line from x=0, neighbour of the given run from x=2, above it
    length = run + 4
    wide = (0, 0, length, width)
    other = (2, width + space, 2 + run, width + space + narrow)
    boxes = [wide, other]
    if order in ("above", "right"):
        boxes = [(x0, -y1, x1, -y0) for x0, y0, x1, y1 in boxes]
    if order in ("left", "right"):
        boxes = [(y0, x0, y1, x1) for x0, y0, x1, y1 in boxes]
    return [(METAL[layer], box) for box in boxes]


@pytest.mark.parametrize("order", ["below", "above", "left", "right"])
@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_space_just_under_is_caught(tmp_path, capsys, row, order):
    rule, layer, width, run, space, narrow, _ = row
    shapes = pair(layer, width + STEP, run + STEP, space - STEP, narrow, order)
    found, _ = check(tmp_path, capsys, shapes)
    assert found == {(rule, layer): 1}


@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_space_just_over_is_clean(tmp_path, capsys, row):
    rule, layer, width, run, space, narrow, _ = row
    found, _ = check(tmp_path, capsys, pair(layer, width + STEP, run + STEP, space + STEP, narrow))
    assert found == {}


@pytest.mark.parametrize("short", [STEP, 0])
@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_run_just_under_is_clean(tmp_path, capsys, row, short):
    rule, layer, width, run, space, narrow, _ = row
    found, _ = check(tmp_path, capsys, pair(layer, width + STEP, run - short, space - STEP, narrow))
    assert found == {}


@pytest.mark.parametrize("short", [STEP, 0])
@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_line_just_narrower_is_clean(tmp_path, capsys, row, short):
    rule, layer, width, run, space, narrow, _ = row
    found, _ = check(tmp_path, capsys, pair(layer, width - short, run + STEP, space - STEP, narrow))
    assert found == {}


@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_wide_run_just_under_is_clean(tmp_path, capsys, row):
    # the wide line itself is the short one here
    rule, layer, width, run, space, narrow, _ = row
    shapes = [(METAL[layer], (0, 0, run - STEP, width + STEP)),
              (METAL[layer], (-2, width + STEP + space - STEP, run + 2, width + space + narrow))]
    found, _ = check(tmp_path, capsys, shapes)
    assert found == {}


def test_marker_sits_in_the_gap(tmp_path, capsys):
    _, markers = check(tmp_path, capsys, pair("Metal1", 0.31, 1.01, 0.21, 0.16))
    assert markers == ["M1.e    Metal1     (2.000, 0.310) (3.010, 0.520) um"]


def test_narrow_stub_on_wide_line_is_not_wide(tmp_path, capsys):
    # a 0.2 um tail of a wide Metal2 line runs 5 um beside a neighbour at 0.22 um
    shapes = [(METAL["Metal2"], (0, 0, 3, 1)), (METAL["Metal2"], (3, 0, 8, 0.2)),
              (METAL["Metal2"], (3, 0.42, 8, 0.62))]
    found, _ = check(tmp_path, capsys, shapes)
    assert found == {}


@pytest.mark.parametrize("row", CLASSES, ids=NAMES)
def test_narrow_pair_at_narrow_space_is_clean(tmp_path, capsys, row):
    _, layer, _, run, _, narrow, narrow_space = row
    shapes = [(METAL[layer], (0, 0, 2 * run, narrow)),
              (METAL[layer], (0, narrow + narrow_space, 2 * run, 2 * narrow + narrow_space))]
    found, _ = check(tmp_path, capsys, shapes)
    assert found == {}


# unusable input

def run_script(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def test_command_line_exit_codes(tmp_path):
    clean = write(tmp_path / "clean.gds", BACKGROUND)
    assert run_script(clean)[0] == 0
    bad = write(tmp_path / "bad.gds", BACKGROUND + pair("Metal1", 0.31, 1.01, 0.21, 0.16))
    code, out, _ = run_script(bad)
    assert code == 1 and "M1.e    Metal1     1" in out


def test_missing_file(tmp_path):
    code, out, err = run_script(tmp_path / "none.gds")
    assert code == 2 and "no such file" in err and out == ""


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    code, _, err = run_script(path)
    assert code == 2 and "unreadable" in err


def test_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, _, err = run_script(path)
    assert code == 2 and "unreadable" in err


@pytest.mark.parametrize("shapes, message", [
    ([(METAL["Metal1"], (0, 0, 1, 1))], "no Activ"),
    (tie(0, 0, 1, 1), "no metal"),
])
def test_missing_layer(tmp_path, shapes, message):
    code, _, err = run_script(write(tmp_path / "case.gds", shapes))
    assert code == 2 and message in err


def test_missing_cell(tmp_path):
    code, _, err = run_script(write(tmp_path / "case.gds", BACKGROUND), "--cell", "ramp")
    assert code == 2 and "no cell named ramp" in err


def test_named_cell_is_checked(tmp_path, capsys):
    child = ((0, 0), BACKGROUND + pair("Metal1", 0.31, 1.01, 0.21, 0.16))
    found, _ = check(tmp_path, capsys, [], background=False, args=["--cell", "CHILD"], child=child)
    assert found == {("M1.e", "Metal1"): 1}
