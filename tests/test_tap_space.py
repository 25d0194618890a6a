# ------------------------------------------------------------------------------
#  test_tap_space.py   known answers for the P+ tap to n-well space
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

TOOLS = pathlib.Path(__file__).resolve().parents[1] / "tools"

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
UHVI = (74, 21)
NWELL = (64, 20)


# rectangles in um as (layer, x1, y1, x2, y2), in a cell "top"
def write_gds(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


# P+ tap of 1 x 0.5 um with its select, at x from its left edge
def ptap(x, y=0.0):
    return [(TAP, x, y, x + 1.0, y + 0.5), (PSDM, x - 0.125, y - 0.125, x + 1.125, y + 0.625)]


def run(path, cell="top"):
    done = subprocess.run([sys.executable, str(TOOLS / "tap_space.py"), str(path), cell],
                          capture_output=True, text=True)
    spaces = [float(line.split(": ")[1].split()[0]) for line in done.stdout.splitlines()
              if " um at (" in line]
    return done.returncode, spaces, done.stdout + done.stderr


# ------------------------------------------------------------------------------
#  Known spaces
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gap, flagged", [(0.05, True), (0.10, True), (0.12, True),
                                          (0.13, False), (0.15, False), (0.26, False)])
def test_space_above_the_tap(tmp_path, gap, flagged):
    shapes = ptap(0.0) + [(NWELL, -1.0, 0.5 + gap, 2.0, 2.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    if flagged:
        assert status == 1, output
        assert spaces == [pytest.approx(gap, abs=1e-4)]
    else:
        assert status == 0, output
        assert spaces == []


def test_place_is_where_the_tap_meets_the_well(tmp_path):
    shapes = ptap(3.0, 7.0) + [(NWELL, 2.0, 7.6, 5.0, 9.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == 1
    assert "0.100 um at (3.500, 7.550)" in output


# corner to corner: 0.08 um each way is 0.113 um, 0.10 each way is 0.141 um;
# a corner is reported once for each of its two edges
@pytest.mark.parametrize("offset, flagged", [(0.08, True), (0.10, False)])
def test_corner_space_is_euclidean(tmp_path, offset, flagged):
    shapes = ptap(0.0) + [(NWELL, 1.0 + offset, 0.5 + offset, 3.0, 3.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == (1 if flagged else 0), output
    if flagged:
        assert len(spaces) == 2
        assert spaces == [pytest.approx(offset * 2 ** 0.5, abs=2e-3)] * 2


# ------------------------------------------------------------------------------
#  Least space first, in either order of drawing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gaps", [(0.10, 0.05), (0.05, 0.10)])
def test_least_space_first(tmp_path, gaps):
    left, right = gaps
    shapes = ptap(0.0) + ptap(10.0) + [(NWELL, -0.5, 0.5 + left, 1.5, 2.0),
                                       (NWELL, 9.5, 0.5 + right, 11.5, 2.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == 1
    assert spaces == [pytest.approx(0.05, abs=1e-4), pytest.approx(0.10, abs=1e-4)]
    assert "2 places" in output and "least 0.050 um" in output


# ------------------------------------------------------------------------------
#  Taps the rule leaves out
# ------------------------------------------------------------------------------

def test_n_tap_is_not_measured(tmp_path):
    shapes = ptap(20.0) + [(TAP, 0.0, 0.0, 1.0, 0.5), (NSDM, -0.125, -0.125, 1.125, 0.625),
                           (NWELL, -1.0, 0.6, 2.0, 2.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == 0, output


def test_tap_under_uhvi_is_not_measured(tmp_path):
    shapes = ptap(0.0) + ptap(20.0) + [(NWELL, -1.0, 0.6, 2.0, 2.0), (UHVI, -0.5, -0.5, 1.5, 1.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == 0, output


def test_shapes_in_a_subcell_are_measured(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for layer, x1, y1, x2, y2 in ptap(0.0):
        child.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0, 0.0))))
    top.shapes(layout.layer(*NWELL)).insert(db.DBox(4.0, 0.6, 7.0, 2.0))
    path = tmp_path / "case.gds"
    layout.write(str(path))
    status, spaces, output = run(path)
    assert status == 1
    assert spaces == [pytest.approx(0.10, abs=1e-4)]


# ------------------------------------------------------------------------------
#  Inputs that can't be judged
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    status, spaces, output = run(tmp_path / "absent.gds")
    assert status == 2 and "missing" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a layout")
    status, spaces, output = run(path)
    assert status == 2


def test_missing_cell_fails(tmp_path):
    status, spaces, output = run(write_gds(tmp_path / "case.gds", ptap(0.0)), cell="pump_core")
    assert status == 2 and "no cell pump_core" in output


def test_cell_without_p_tap_fails(tmp_path):
    shapes = [(NWELL, 0.0, 0.0, 2.0, 2.0)]
    status, spaces, output = run(write_gds(tmp_path / "case.gds", shapes))
    assert status == 2 and "no P+ tap" in output
