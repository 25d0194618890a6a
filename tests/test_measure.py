# ------------------------------------------------------------------------------
#  test_measure.py   known answers for the whole-circuit figures
# ------------------------------------------------------------------------------

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
STEP = 10e-9


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def square(time, start, period, high):
    phase = np.mod(time - start, period)
    return np.where((time >= start) & (phase < period / 2), high, 0.0)


# ------------------------------------------------------------------------------
#  Power-up
# ------------------------------------------------------------------------------

def powerup_columns(ok_at=20e-6, settle=-1.52, overshoot=None):
    time = np.arange(0, 40e-6 + STEP / 2, STEP)
    vbb = np.interp(time, [0, 2e-6, 12e-6, 40e-6], [0, 0, -1.6, -1.6])
    vbb = np.where(time >= 14e-6, settle, vbb)
    if overshoot is not None:
        vbb = np.where((time >= 18e-6) & (time < 24e-6), overshoot, vbb)
    return {
        "time": time,
        "vlogic": np.full_like(time, 1.2),
        "pump_clk": square(time, 2e-6, 100e-9, 1.2),
        "vbb": vbb,
        "vbb_ok": np.where(time >= ok_at, 1.2, 0.0),
    }


def test_powerup_known_answer(tmp_path):
    columns = powerup_columns()
    table = measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1])
    figures = measure.powerup(table)
    entered = 2e-6 + 10e-6 * 1.35 / 1.6
    first_edge = 2e-6 + STEP / 2
    assert figures["t_pumpdown"] == pytest.approx((entered - first_edge) * 1e6, rel=2e-3)
    assert figures["ok_lag"] == pytest.approx((20e-6 - entered) * 1e6, rel=2e-3)
    assert figures["band_error"] == pytest.approx(20.0, rel=1e-6)
    assert figures["ok_falls"] == 0


def test_powerup_lowest_in_both_orders(tmp_path):
    early = powerup_columns(settle=-1.52)
    late = powerup_columns(settle=-1.52, overshoot=-1.63)
    early_figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", early), measure.BENCHES["powerup"][1]))
    late_figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", late), measure.BENCHES["powerup"][1]))
    assert early_figures["vbb_lowest"] == pytest.approx(-1.60, abs=1e-6)
    assert late_figures["vbb_lowest"] == pytest.approx(-1.63, abs=1e-6)


def test_powerup_band_error_takes_the_larger_side(tmp_path):
    for settle, expected in ((-1.47, 30.0), (-1.56, 60.0)):
        columns = powerup_columns(settle=settle)
        figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1]))
        assert figures["band_error"] == pytest.approx(expected, rel=1e-6)


def test_powerup_rise_below_the_band_is_negative(tmp_path):
    columns = powerup_columns(ok_at=20e-6, overshoot=-1.70)
    figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1]))
    assert figures["ok_lag"] == pytest.approx(-4.0, abs=0.02)


def test_powerup_rise_before_the_band_is_negative(tmp_path):
    columns = powerup_columns(ok_at=5e-6)
    figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1]))
    assert figures["ok_lag"] < 0


def test_powerup_counts_ok_falls(tmp_path):
    columns = powerup_columns()
    time = columns["time"]
    columns["vbb_ok"] = np.where(((time >= 25e-6) & (time < 26e-6)) | ((time >= 30e-6) & (time < 31e-6)), 0.0, columns["vbb_ok"])
    figures = measure.powerup(measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1]))
    assert figures["ok_falls"] == 2


def test_powerup_without_ok_fails(tmp_path):
    columns = powerup_columns(ok_at=1.0)
    table = measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1])
    with pytest.raises(measure.MeasureError):
        measure.powerup(table)


def test_powerup_never_in_band_fails(tmp_path):
    columns = powerup_columns()
    columns["vbb"] = np.maximum(columns["vbb"], -1.2)
    table = measure.read_table(write_table(tmp_path / "p.dat", columns), measure.BENCHES["powerup"][1])
    with pytest.raises(measure.MeasureError):
        measure.powerup(table)


# ------------------------------------------------------------------------------
#  Regulation
# ------------------------------------------------------------------------------

def regulate_columns(pattern, vbb_points, coarse=()):
    """Decision i samples below at (i + 0.3) us; indexes in coarse are taken
    with the coarse threshold raised."""
    time = np.arange(0, len(pattern) * 1e-6 + 0.5e-6, STEP)
    strobe = np.zeros_like(time)
    raised = np.zeros_like(time)
    below = np.zeros_like(time)
    for index, value in enumerate(pattern):
        start = index * 1e-6 + 0.2e-6
        strobe = np.where((time >= start) & (time < start + 100e-9), 1.2, strobe)
        if index in coarse:
            raised = np.where((time >= start - 100e-9) & (time < start + 100e-9), 1.2, raised)
        below = np.where((time >= start + 20e-9) & (time < start + 1e-6), 1.2 * value, below)
    vbb = np.interp(time, *zip(*vbb_points))
    idd = np.where(np.mod(time, 1e-6) < 0.25e-6, 4e-6, 0.0)
    return {"time": time, "vlogic": np.full_like(time, 1.2), "strobe": strobe, "coarse": raised,
            "below": below, "idd": idd, "vbb": vbb}


def regulate_figures(tmp_path, pattern, points, coarse=()):
    columns = regulate_columns(pattern, points, coarse)
    return measure.regulate(measure.read_table(write_table(tmp_path / "r.dat", columns), measure.BENCHES["regulate"][1]))


# first fine 1 at 3.3 us, cycle starts at 5.3, 8.3 and 12.3 us
PATTERN = [1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0]
POINTS = [(0, -1.30), (3.0e-6, -1.52), (3.5e-6, -1.58), (5.3e-6, -1.50), (8.5e-6, -1.53), (10e-6, -1.46),
          (12.3e-6, -1.50), (14e-6, -1.30)]


def test_regulate_known_answer(tmp_path):
    figures = regulate_figures(tmp_path, PATTERN, POINTS, coarse={0})
    assert figures["t_regulate"] == pytest.approx(3.3, abs=0.02)
    assert figures["cycles"] == 2
    assert figures["cycle_us"] == pytest.approx(3.5, rel=1e-3)
    assert figures["vbb_max"] == pytest.approx(-1.46, abs=1e-6)
    assert figures["vbb_min"] == pytest.approx(-1.58, abs=1e-6)
    assert figures["ripple_pp"] == pytest.approx(70.0, rel=1e-4)
    assert figures["idd"] == pytest.approx(1.0, rel=0.02)


def test_regulate_coarse_decisions_do_not_start_regulation(tmp_path):
    figures = regulate_figures(tmp_path, PATTERN, POINTS, coarse={0})
    taken_as_fine = regulate_figures(tmp_path, PATTERN, POINTS, coarse=())
    assert figures["t_regulate"] == pytest.approx(3.3, abs=0.02)
    assert taken_as_fine["t_regulate"] == pytest.approx(0.3, abs=0.02)
    assert taken_as_fine["vbb_max"] > figures["vbb_max"]


def test_regulate_extremes_in_both_orders(tmp_path):
    pattern = [1, 0, 1, 0, 1, 0, 1, 0]
    early_high = [(0, -1.50), (2.3e-6, -1.50), (2.8e-6, -1.44), (3.8e-6, -1.56), (4.3e-6, -1.50), (8e-6, -1.50)]
    early_low = [(0, -1.50), (2.3e-6, -1.50), (2.8e-6, -1.56), (3.8e-6, -1.44), (4.3e-6, -1.50), (8e-6, -1.50)]
    for points in (early_high, early_low):
        figures = regulate_figures(tmp_path, pattern, points)
        assert figures["vbb_max"] == pytest.approx(-1.44, abs=1e-6)
        assert figures["vbb_min"] == pytest.approx(-1.56, abs=1e-6)
        assert figures["ripple_pp"] == pytest.approx(120.0, rel=1e-4)


def test_regulate_landing_counts_for_the_band_but_not_the_ripple(tmp_path):
    pattern = [0, 1, 0, 1, 0, 1, 0]
    points = [(0, -1.40), (1.5e-6, -1.60), (3.3e-6, -1.52), (4.3e-6, -1.48), (5.3e-6, -1.50), (7e-6, -1.50)]
    figures = regulate_figures(tmp_path, pattern, points)
    assert figures["vbb_min"] == pytest.approx(-1.60, abs=1e-6)
    assert figures["ripple_pp"] == pytest.approx(40.0, rel=1e-3)


def test_regulate_needs_a_whole_cycle_after_the_landing(tmp_path):
    pattern = [1, 0, 1, 0, 1, 1]
    columns = regulate_columns(pattern, [(0, -1.40), (6e-6, -1.55)], coarse={0})
    table = measure.read_table(write_table(tmp_path / "r.dat", columns), measure.BENCHES["regulate"][1])
    with pytest.raises(measure.MeasureError):
        measure.regulate(table)


def test_regulate_without_a_fine_one_fails(tmp_path):
    pattern = [1, 1, 0, 0, 0]
    columns = regulate_columns(pattern, [(0, -1.40), (5e-6, -1.45)], coarse={0, 1})
    table = measure.read_table(write_table(tmp_path / "r.dat", columns), measure.BENCHES["regulate"][1])
    with pytest.raises(measure.MeasureError):
        measure.regulate(table)


# ------------------------------------------------------------------------------
#  Regulation over the repeating pattern
# ------------------------------------------------------------------------------

def long_columns(pattern, vbb_points, four_after=None):
    """regulate_columns with pump_clk: a burst of two clocks after every 0,
    of four after the decision four_after, each clock 50 ns high."""
    columns = regulate_columns(pattern, vbb_points)
    time = columns["time"]
    pump = np.zeros_like(time)
    for index, value in enumerate(pattern):
        if value:
            continue
        first = index * 1e-6 + 0.35e-6
        for clock in range(4 if index == four_after else 2):
            start = first + clock * 100e-9
            pump = np.where((time >= start) & (time < start + 50e-9), 1.2, pump)
    columns["pump_clk"] = pump
    del columns["idd"]
    return columns


def long_figures(tmp_path, columns):
    return measure.regulate_long(measure.read_table(write_table(tmp_path / "l.dat", columns),
                                                    measure.BENCHES["regulate_long"][1]))


# 1 and 0 alternate, cycle starts at 2.3 to 128.3 us; a landing dip before them
LONG_PATTERN = [1 - index % 2 for index in range(130)]
LONG_POINTS = [(0, -1.40), (1e-6, -1.60), (2.3e-6, -1.50), (40e-6, -1.50), (41e-6, -1.56), (42e-6, -1.50),
               (100e-6, -1.50), (101e-6, -1.47), (102e-6, -1.50), (131e-6, -1.50)]


def test_regulate_long_known_answer(tmp_path):
    figures = long_figures(tmp_path, long_columns(LONG_PATTERN, LONG_POINTS, four_after=61))
    assert figures["ripple_pp"] == pytest.approx(90.0, rel=1e-4)
    assert figures["vbb_max"] == pytest.approx(-1.47, abs=1e-6)
    assert figures["vbb_min"] == pytest.approx(-1.56, abs=1e-6)
    assert figures["longest_burst"] == 4
    assert figures["window_us"] == pytest.approx(126.0, rel=1e-3)
    assert figures["t_regulate"] == pytest.approx(0.3, abs=0.02)


def test_regulate_long_extremes_and_burst_in_both_orders(tmp_path):
    swapped = [(0, -1.40), (1e-6, -1.60), (2.3e-6, -1.50), (40e-6, -1.50), (41e-6, -1.47), (42e-6, -1.50),
               (100e-6, -1.50), (101e-6, -1.56), (102e-6, -1.50), (131e-6, -1.50)]
    for points, four_after in ((LONG_POINTS, 9), (swapped, 121)):
        figures = long_figures(tmp_path, long_columns(LONG_PATTERN, points, four_after=four_after))
        assert figures["ripple_pp"] == pytest.approx(90.0, rel=1e-4)
        assert figures["longest_burst"] == 4


def test_regulate_long_two_clock_bursts(tmp_path):
    figures = long_figures(tmp_path, long_columns(LONG_PATTERN, LONG_POINTS))
    assert figures["longest_burst"] == 2


def test_regulate_long_needs_the_window(tmp_path):
    columns = long_columns(LONG_PATTERN[:110], [(0, -1.40), (2.3e-6, -1.50), (111e-6, -1.50)])
    with pytest.raises(measure.MeasureError):
        long_figures(tmp_path, columns)


def test_regulate_long_needs_the_pump(tmp_path):
    columns = long_columns(LONG_PATTERN, LONG_POINTS)
    columns["pump_clk"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        long_figures(tmp_path, columns)


def test_regulate_long_missing_column_fails():
    assert measure.main(["regulate_long", str(CASES / "table_missing_column.dat")]) == 1


def test_regulate_long_garbled_row_fails():
    assert measure.main(["regulate_long", str(CASES / "table_garbled.dat")]) == 1


# ------------------------------------------------------------------------------
#  Overshoot
# ------------------------------------------------------------------------------

def overshoot_columns(pattern, vbb_points, coarse=()):
    columns = regulate_columns(pattern, vbb_points, coarse)
    columns["held_clk"] = square(columns["time"], 1e-6, 100e-9, 1.2)
    del columns["idd"]
    return columns


def overshoot_figures(tmp_path, pattern, points, coarse=()):
    columns = overshoot_columns(pattern, points, coarse)
    return measure.overshoot(measure.read_table(write_table(tmp_path / "o.dat", columns), measure.BENCHES["overshoot"][1]))


def test_overshoot_known_answer(tmp_path):
    pattern = [0, 0, 1, 0, 1, 0, 0]
    points = [(0, 0.0), (1e-6, 0.0), (3.7e-6, -1.62), (5e-6, -1.50), (7e-6, -1.48)]
    figures = overshoot_figures(tmp_path, pattern, points, coarse={0, 1, 2})
    assert figures["vbb_lowest"] == pytest.approx(-1.62, abs=1e-6)
    assert figures["t_pumpdown"] == pytest.approx((1e-6 + 2.7e-6 * 1.35 / 1.62 - (1e-6 + STEP / 2)) * 1e6, rel=5e-3)
    assert figures["t_regulate"] == pytest.approx(4.3, abs=0.02)


def test_overshoot_lowest_in_both_orders(tmp_path):
    pattern = [1, 0, 1, 0, 1, 0]
    early = [(0, 0.0), (1e-6, 0.0), (2e-6, -1.60), (3e-6, -1.55), (4e-6, -1.58), (6e-6, -1.50)]
    late = [(0, 0.0), (1e-6, 0.0), (2e-6, -1.58), (3e-6, -1.55), (4e-6, -1.60), (6e-6, -1.50)]
    for points in (early, late):
        assert overshoot_figures(tmp_path, pattern, points, coarse={0})["vbb_lowest"] == pytest.approx(-1.60, abs=1e-6)


def test_overshoot_needs_the_landing(tmp_path):
    pattern = [0, 1, 1, 0]
    with pytest.raises(measure.MeasureError):
        overshoot_figures(tmp_path, pattern, [(0, 0.0), (1e-6, 0.0), (3e-6, -1.55), (4e-6, -1.56)], coarse={0, 1, 2, 3})


def test_overshoot_needs_the_band(tmp_path):
    pattern = [0, 1, 0, 1]
    with pytest.raises(measure.MeasureError):
        overshoot_figures(tmp_path, pattern, [(0, 0.0), (1e-6, 0.0), (4e-6, -1.30)])


# ------------------------------------------------------------------------------
#  Switch-gate margins
# ------------------------------------------------------------------------------

def pulse_train(time, rises, falls, low, high):
    """low, going high at each time in rises and low at the next one in falls, with 0.5 ns edges."""
    values = np.full_like(time, low)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / 0.5e-9, 0, 1)
        down = np.clip((time - fall) / 0.5e-9, 0, 1)
        values = np.maximum(values, low + (high - low) * (up - down))
    return values


def margin_columns(ga_on=4e-9, ga_off=3e-9, gb_on=5e-9, gb_off=2e-9, worse=None):
    time = np.arange(0, 8e-6, 0.1e-9)
    starts = np.arange(0, 8e-6, 100e-9)
    ga_on_each = np.full(starts.size, ga_on)
    if worse is not None:
        ga_on_each[worse] = 1e-9
    return {
        "time": time,
        "vdda": np.full_like(time, 1.2),
        "pw2": np.full_like(time, -2.0),
        "p": pulse_train(time, starts, starts + 50e-9, 0.0, 1.2),
        "ga_hv": pulse_train(time, starts + ga_on_each, starts + 50e-9 - ga_off, -2.0, 1.2),
        "gb_hv": pulse_train(time, starts + 50e-9 + gb_on, starts + 100e-9 - gb_off, -2.0, 1.2),
    }


def margin_figures(tmp_path, columns):
    return measure.margins(measure.read_table(write_table(tmp_path / "m.dat", columns), measure.BENCHES["margins"][1]))


def test_margins_known_answer(tmp_path):
    figures = margin_figures(tmp_path, margin_columns())
    assert figures["ga_on_margin"] == pytest.approx(4.0, abs=0.05)
    assert figures["ga_off_margin"] == pytest.approx(3.0, abs=0.05)
    assert figures["gb_on_margin"] == pytest.approx(5.0, abs=0.05)
    assert figures["gb_off_margin"] == pytest.approx(2.0, abs=0.05)


def test_margins_take_the_worst_cycle_wherever_it_falls(tmp_path):
    for cycle in (35, 75):
        figures = margin_figures(tmp_path, margin_columns(worse=cycle))
        assert figures["ga_on_margin"] == pytest.approx(1.0, abs=0.05)
        assert figures["gb_off_margin"] == pytest.approx(2.0, abs=0.05)


def test_margins_need_a_switching_gate(tmp_path):
    columns = margin_columns()
    columns["gb_hv"] = np.full_like(columns["time"], -2.0)
    with pytest.raises(measure.MeasureError):
        margin_figures(tmp_path, columns)


# ------------------------------------------------------------------------------
#  Broken input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert measure.main(["powerup", str(tmp_path / "absent.dat")]) == 1


def test_missing_column_fails():
    assert measure.main(["regulate", str(CASES / "table_missing_column.dat")]) == 1


def test_garbled_row_fails():
    assert measure.main(["powerup", str(CASES / "table_garbled.dat")]) == 1


def test_short_row_fails():
    assert measure.main(["powerup", str(CASES / "table_short_row.dat")]) == 1


def test_unknown_bench_is_a_usage_error():
    assert measure.main(["ripple", str(CASES / "table_garbled.dat")]) == 2
