#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  measure.py   figures of the whole-circuit benches
# ------------------------------------------------------------------------------
"""Figures of the powerup, regulate, regulate_long, overshoot and margins
benches, read from an ngspice wrdata table.

The table is written with `set wr_singlescale` and `set wr_vecnames`: one header
line of vector names, then one row a time point.  Every figure is printed as
`name = value`; anything that cannot be measured raises MeasureError, and the
command exits non-zero so the run fails.
"""

import sys

import numpy as np

# ------------------------------------------------------------------------------
#  Band
# ------------------------------------------------------------------------------

TARGET = -1.50
BAND_HIGH = -1.35
BAND_LOW = -1.65
SETTLED_WINDOW = 10e-6


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Table and waveform helpers
# ------------------------------------------------------------------------------

def plain_name(name):
    """v(vbb) and vbb name the same column."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def read_table(path, columns):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = [plain_name(name) for name in lines[0]]
    width = len(names)
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header has {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value that is not a number")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value that is not finite")
    table = {}
    for column in columns:
        if plain_name(column) not in names:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, names.index(plain_name(column))]
    time = table["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values > level
    if rising:
        found = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        found = np.nonzero(above[:-1] & ~above[1:])[0]
    times = []
    for index in found:
        step = values[index + 1] - values[index]
        share = (level - values[index]) / step if step != 0 else 0.0
        times.append(time[index] + share * (time[index + 1] - time[index]))
    return times


def first_at_or_below(time, values, level, start):
    """First time at or after start at which values are at or below level."""
    after = np.nonzero((time >= start) & (values <= level))[0]
    if after.size == 0:
        return None
    index = after[0]
    if index == 0 or time[index - 1] < start or values[index - 1] <= level:
        return time[index]
    step = values[index] - values[index - 1]
    share = (level - values[index - 1]) / step
    return time[index - 1] + share * (time[index] - time[index - 1])


def in_band(value):
    return BAND_LOW <= value <= BAND_HIGH


def logic_threshold(table):
    return 0.5 * float(np.max(table["vlogic"]))


# ------------------------------------------------------------------------------
#  Power-up
# ------------------------------------------------------------------------------

def powerup(table):
    time, vbb = table["time"], table["vbb"]
    threshold = logic_threshold(table)

    edges = crossings(time, table["pump_clk"], threshold, rising=True)
    if not edges:
        raise MeasureError("pump_clk never rises")
    start = edges[0]

    entered = first_at_or_below(time, vbb, BAND_HIGH, start)
    if entered is None:
        raise MeasureError(f"VBB never reaches {BAND_HIGH} V (lowest {vbb.min():.3f} V)")

    rises = crossings(time, table["vbb_ok"], threshold, rising=True)
    if not rises:
        raise MeasureError("vbb_ok never rises")
    ok_rise = rises[0]

    # A rise with VBB outside the band reads negative: minus the time until VBB is back in it
    vbb_at_rise = float(np.interp(ok_rise, time, vbb))
    if in_band(vbb_at_rise) and ok_rise >= entered:
        ok_lag = ok_rise - entered
    else:
        later = np.nonzero((time > ok_rise) & (vbb >= BAND_LOW) & (vbb <= BAND_HIGH))[0]
        back = time[later[0]] if later.size else time[-1]
        ok_lag = -max(back - ok_rise, entered - ok_rise, 1e-9)

    if time[-1] - time[0] < SETTLED_WINDOW:
        raise MeasureError("the run is shorter than the settling window")
    settled = time >= time[-1] - SETTLED_WINDOW
    band_error = float(np.max(np.abs(vbb[settled] - TARGET)))

    falls = [fall for fall in crossings(time, table["vbb_ok"], threshold, rising=False) if fall > ok_rise]

    return {
        "t_pumpdown": (entered - start) * 1e6,
        "ok_lag": ok_lag * 1e6,
        "band_error": band_error * 1e3,
        "ok_falls": len(falls),
        "vbb_at_ok": vbb_at_rise,
        "vbb_lowest": float(np.min(vbb[time >= entered])),
    }


# ------------------------------------------------------------------------------
#  Regulation
# ------------------------------------------------------------------------------

def decisions(table):
    """Each comparator decision as the controller reads it: the sampling edge
    (strobe falling), below read there as 0 or 1, and whether the coarse
    threshold was raised while the comparator decided (coarse high at the
    middle of the strobe)."""
    threshold = logic_threshold(table)
    time = table["time"]
    rises = crossings(time, table["strobe"], threshold, rising=True)
    falls = crossings(time, table["strobe"], threshold, rising=False)
    found = []
    for fall in falls:
        earlier = [rise for rise in rises if rise < fall]
        if not earlier:
            continue
        middle = 0.5 * (earlier[-1] + fall)
        found.append((fall,
                      int(np.interp(fall, time, table["below"]) > threshold),
                      bool(np.interp(middle, time, table["coarse"]) > threshold)))
    return found


def limit_cycles(table):
    """Decisions at the set point as (sampling edge, below), the index of the
    first 1 among them, and the limit-cycle starts after it.

    Regulation starts at the first below = 1 at the set point (a decision
    without the coarse threshold), and a limit cycle starts at each later
    below = 1 that follows a below = 0."""
    fine = [(at, value) for at, value, coarse in decisions(table) if not coarse]
    ones = [index for index, (_, value) in enumerate(fine) if value == 1]
    if not ones:
        raise MeasureError("below never reads 1 at the set point")
    first = ones[0]
    starts = [fine[index][0] for index in range(first + 1, len(fine))
              if fine[index][1] == 1 and fine[index - 1][1] == 0]
    if len(starts) < 2:
        raise MeasureError(f"{len(starts)} limit-cycle starts after the first below = 1 at the set point;"
                           " two are needed for one whole cycle after the landing")
    return fine, first, starts


def span(time, begin, end):
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points inside the limit cycles")
    return inside


def regulate(table):
    """Band edges from the first below = 1 at the set point to the last cycle
    start, the landing from the preset included; ripple and supply current
    over the whole cycles after the one that the landing opens."""
    time, vbb = table["time"], table["vbb"]
    fine, first, starts = limit_cycles(table)
    band = span(time, fine[first][0], starts[-1])
    steady = span(time, starts[0], starts[-1])
    idd = np.trapezoid(table["idd"][steady], time[steady]) / (time[steady][-1] - time[steady][0])
    ripple = float(np.max(vbb[steady]) - np.min(vbb[steady]))
    return {
        "vbb_max": float(np.max(vbb[band])),
        "vbb_min": float(np.min(vbb[band])),
        "ripple_pp": ripple * 1e3,
        "idd": idd * 1e6,
        "cycles": len(starts) - 1,
        "cycle_us": (starts[-1] - starts[0]) / (len(starts) - 1) * 1e6,
        "t_regulate": fine[first][0] * 1e6,
    }


# ------------------------------------------------------------------------------
#  Regulation over the repeating pattern
# ------------------------------------------------------------------------------

CLOCK_PERIOD = 100e-9
LONG_WINDOW = 120e-6


def bursts(time, pump_clk, threshold):
    """Clocks in each burst: rising edges of pump_clk at most 1.5 clock
    periods apart belong to one burst."""
    edges = crossings(time, pump_clk, threshold, rising=True)
    lengths = []
    for number, edge in enumerate(edges):
        if number and edge - edges[number - 1] <= 1.5 * CLOCK_PERIOD:
            lengths[-1] += 1
        else:
            lengths.append(1)
    return lengths


def regulate_long(table):
    """Ripple and VBB range over the whole limit cycles after the one that the
    landing opens, which must span at least LONG_WINDOW, and the longest
    burst of pump clocks in them."""
    time, vbb = table["time"], table["vbb"]
    fine, first, starts = limit_cycles(table)
    if starts[-1] - starts[0] < LONG_WINDOW:
        raise MeasureError(f"whole limit cycles span {(starts[-1] - starts[0]) * 1e6:.1f} us after the landing,"
                           f" short of {LONG_WINDOW * 1e6:.0f} us")
    steady = span(time, starts[0], starts[-1])
    lengths = bursts(time[steady], table["pump_clk"][steady], logic_threshold(table))
    if not lengths:
        raise MeasureError("the pump never runs in the limit cycles")
    return {
        "ripple_pp": float(np.max(vbb[steady]) - np.min(vbb[steady])) * 1e3,
        "vbb_max": float(np.max(vbb[steady])),
        "vbb_min": float(np.min(vbb[steady])),
        "longest_burst": max(lengths),
        "window_us": (starts[-1] - starts[0]) * 1e6,
        "t_regulate": fine[first][0] * 1e6,
    }


# ------------------------------------------------------------------------------
#  Pump-down overshoot
# ------------------------------------------------------------------------------

def overshoot(table):
    """Lowest VBB from the pump-down to the end of the run, which must hold the
    first below = 1 at the set point."""
    time, vbb = table["time"], table["vbb"]
    edges = crossings(time, table["held_clk"], logic_threshold(table), rising=True)
    if not edges:
        raise MeasureError("held_clk never rises")
    entered = first_at_or_below(time, vbb, BAND_HIGH, edges[0])
    if entered is None:
        raise MeasureError(f"VBB never reaches {BAND_HIGH} V (lowest {vbb.min():.3f} V)")
    fine = [at for at, value, coarse in decisions(table) if value == 1 and not coarse]
    if not fine:
        raise MeasureError("below never reads 1 at the set point, so the landing is not over")
    return {
        "t_pumpdown": (entered - edges[0]) * 1e6,
        "vbb_lowest": float(np.min(vbb[time >= entered])),
        "t_regulate": fine[0] * 1e6,
    }


# ------------------------------------------------------------------------------
#  Stage-2 switch-gate margins
# ------------------------------------------------------------------------------

MARGIN_WINDOW = 5e-6


def margins(table):
    """Each stage-2 switch gate inside its plate phase, over the last pump
    clocks of the run: ga_hv on after p rises and off before p falls, gb_hv on
    after p falls and off before p rises. A gate crosses the middle of its own
    swing from pw2 to vdda, a plate the middle of vdda. Negative means late."""
    time = table["time"]
    if time[-1] - time[0] < MARGIN_WINDOW:
        raise MeasureError("the run is shorter than the margin window")
    late = time >= time[-1] - MARGIN_WINDOW
    half = 0.5 * float(np.max(table["vdda"]))

    def edges(name, level, rising):
        return np.array(crossings(time[late], table[name][late], level, rising))

    p_rise, p_fall = edges("p", half, True), edges("p", half, False)
    if p_rise.size < 2 or p_fall.size < 2:
        raise MeasureError("p switches fewer than twice in the margin window")
    found = {}
    for gate in ("ga_hv", "gb_hv"):
        level = 0.5 * (half * 2 + float(np.mean(table["pw2"][late])))
        found[gate] = (edges(gate, level, True), edges(gate, level, False))
        if found[gate][0].size < 2 or found[gate][1].size < 2:
            raise MeasureError(f"{gate} switches fewer than twice in the margin window")

    def after(gate_edges, plate_edges):
        """Shortest time from each gate edge back to the latest plate edge before it."""
        gaps = [edge - plate_edges[plate_edges < edge][-1] for edge in gate_edges if np.any(plate_edges < edge)]
        if not gaps:
            raise MeasureError("no gate edge follows a plate edge")
        return min(gaps)

    def before(gate_edges, plate_edges):
        """Shortest time from each gate edge on to the next plate edge."""
        gaps = [plate_edges[plate_edges > edge][0] - edge for edge in gate_edges if np.any(plate_edges > edge)]
        if not gaps:
            raise MeasureError("no plate edge follows a gate edge")
        return min(gaps)

    ga_rise, ga_fall = found["ga_hv"]
    gb_rise, gb_fall = found["gb_hv"]
    return {
        "ga_on_margin": after(ga_rise, p_rise) * 1e9,
        "ga_off_margin": before(ga_fall, p_fall) * 1e9,
        "gb_on_margin": after(gb_rise, p_fall) * 1e9,
        "gb_off_margin": before(gb_fall, p_rise) * 1e9,
    }


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

BENCHES = {
    "powerup": (powerup, ["time", "vbb", "pump_clk", "vbb_ok", "vlogic"]),
    "regulate": (regulate, ["time", "vbb", "strobe", "coarse", "below", "idd", "vlogic"]),
    "regulate_long": (regulate_long, ["time", "vbb", "strobe", "coarse", "below", "pump_clk", "vlogic"]),
    "overshoot": (overshoot, ["time", "vbb", "held_clk", "strobe", "coarse", "below", "vlogic"]),
    "margins": (margins, ["time", "vdda", "p", "ga_hv", "gb_hv", "pw2"]),
}


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)} TABLE", file=sys.stderr)
        return 2
    function, columns = BENCHES[arguments[0]]
    try:
        figures = function(read_table(arguments[1], columns))
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
