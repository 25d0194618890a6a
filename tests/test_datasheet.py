# ------------------------------------------------------------------------------
#  test_datasheet.py   worst values, margins and inputs of the datasheet
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import datasheet  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

HIGH = {"name": "vbb_high", "max": -1.35}
LOW = {"name": "vbb_low", "min": -1.65}


# worst value against each kind of limit

@pytest.mark.parametrize("values", [[-1.49, -1.40], [-1.40, -1.49]])
def test_worst_against_max_is_greatest(values):
    assert datasheet.worst(HIGH, values) == -1.40


@pytest.mark.parametrize("values", [[-1.52, -1.61], [-1.61, -1.52]])
def test_worst_against_min_is_least(values):
    assert datasheet.worst(LOW, values) == -1.61


BOTH = {"name": "comparator_offset", "min": -2, "max": 2}


@pytest.mark.parametrize("values", [[-0.5, 1.5], [1.5, -0.5]])
def test_worst_against_both_is_nearest_limit(values):
    assert datasheet.worst(BOTH, values) == 1.5
    assert datasheet.margin(BOTH, 1.5) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[-1.8, 1.0], [1.0, -1.8]])
def test_worst_against_both_low_side(values):
    assert datasheet.worst(BOTH, values) == -1.8
    assert datasheet.margin(BOTH, -1.8) == pytest.approx(0.2)


def test_worst_without_limit_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst({"name": "bare"}, [1.0])


# margin sign

def test_margin_positive_when_met():
    assert datasheet.margin(HIGH, -1.45) == pytest.approx(0.10)
    assert datasheet.margin(LOW, -1.55) == pytest.approx(0.10)


def test_margin_negative_when_missed():
    assert datasheet.margin(HIGH, -1.30) == pytest.approx(-0.05)
    assert datasheet.margin(LOW, -1.70) == pytest.approx(-0.05)


# sign-off values

def test_values_by_row_and_corner():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["vbb_high"]["tt"] == [-1.49, -1.48]
    assert values["vbb_high"]["ff_hot"] == [-1.47]
    assert datasheet.worst(HIGH, values["vbb_high"]["tt"]) == -1.48


def test_values_garbled_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_missing_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")


# model records and pending list

def test_records_read():
    records = datasheet.read_records(CASES / "datasheet_records.csv")
    assert records[1]["iload_na"] == 300
    assert records[1]["ripple_mv"] == pytest.approx(48.5)


def test_records_wrong_columns_fail(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("corner,load,ripple\ntt,0,30\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_records(path)


def test_records_unknown_corner_fail(tmp_path):
    path = tmp_path / "records.csv"
    path.write_text("corner,iload_na,ripple_mv,duty,idd_ua,long_bursts\nnokit,0,30,0.1,0.8,0\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_records(path)


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\nmodel   not built\nflow\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_pending(path)


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# header\n\nmodel   not built yet\n")
    assert datasheet.read_pending(path) == [("model", "not built yet")]


# the window of a run-length bench goes with its rows

def test_regulate_rows_name_their_window():
    rows = {"ripple": {"name": "ripple", "figure": "regulate.ripple_pp", "max": 80, "unit": "mV",
                       "at": {"iload": [0, 3e-7]}},
            "pumpdown": {"name": "pumpdown", "figure": "powerup.t_pumpdown", "max": 50, "unit": "us"}}
    values = {"ripple": {"tt": [70.6]}, "pumpdown": {"tt": [7.3]}}
    ripple, pumpdown = datasheet.characteristics(rows, values, "kabnegbiaspump")
    assert "iload [0, 3e-07], run ends two limit cycles after the landing |" in ripple
    assert "limit cycles" not in pumpdown


# rows at crossings outside the three corners

def test_crossings_list_only_other_corners():
    rows = {"ripple_long": {"name": "ripple_long", "figure": "regulate_long.ripple_pp", "max": 80, "unit": "mV"}}
    values = {"ripple_long": {"tt": [53.4], "tt_high_passives": [56.5], "tt_low_passives": [88.0]}}
    lines = datasheet.crossings(rows, values, "whole")
    assert len(lines) == 2
    high = next(line for line in lines if "tt_high_passives" in line)
    low = next(line for line in lines if "tt_low_passives" in line)
    assert "| 56.5 | 23.5 | met |" in high
    assert "| 88 | -8 | missed |" in low


@pytest.mark.parametrize("values", [[56.5, 88.0], [88.0, 56.5]])
def test_crossings_take_the_worst_sample(values):
    rows = {"ripple_long": {"name": "ripple_long", "figure": "regulate_long.ripple_pp", "max": 80, "unit": "mV"}}
    line, = datasheet.crossings(rows, {"ripple_long": {"fs": values}}, "whole")
    assert "| 88 | -8 | missed |" in line
