#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  datasheet.py   datasheet from the last sign-off and model runs
# ------------------------------------------------------------------------------
"""datasheet.py RECORDS OUT: writes the datasheet OUT (markdown) from

    build/signoff/kabnegbiaspump/spec/values.csv   whole-circuit sign-off
    build/signoff/pump_core/spec/values.csv        drawn core sign-off
    build/ripple/spec/values.csv                   long regulation (make ripple)
    RECORDS                                        model records (CSV)

with the rows, limits and units of the two configurations, the pending list,
and the plots in doc/. Every figure is labelled with the view that made it.
"""

import csv
import pathlib
import subprocess
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = {
    "kabnegbiaspump": ("signoff/kabnegbiaspump.limits.toml", "signoff/kabnegbiaspump.toml"),
    "pump_core": ("signoff/pump_core.limits.toml", "signoff/pump_core.toml"),
}

# Long regulation with comparator noise, outside sign-off (make ripple)
RIPPLE_CONFIG = "benches/whole.toml"
RIPPLE_ROW = "ripple_long"
RIPPLE_VALUES = "build/ripple/spec/values.csv"

# The view of each bench, as the sign-off configurations set it up
VIEWS = {
    "core": "extracted",
    "powerup": "extracted core, schematic divider and comparator",
    "regulate": "extracted core, schematic divider and comparator",
    "regulate_long": "extracted core, schematic divider and comparator",
    "stress": "extracted core, schematic divider and comparator",
    "stress_settled": "extracted core, schematic divider and comparator",
    "overshoot": "extracted core, schematic divider and comparator",
    "model": "model, fitted to extracted core and schematic comparator",
    "logic": "RTL in Icarus around the model",
    "flow": "routed layout of burst_ctrl",
}

# The window of a bench whose figures depend on how long it runs
WINDOWS = {
    "regulate": "run ends two limit cycles after the landing",
    "regulate_long": "at least 120 us after the landing, comparator noise",
}

RECORD_COLUMNS = ("corner", "iload_na", "ripple_mv", "duty", "idd_ua", "long_bursts")


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Inputs
# ------------------------------------------------------------------------------

def read_rows(paths):
    """[[spec]] rows of the configuration files, in order, by name."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}")
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row without name or figure")
            rows[row["name"]] = row
    return rows


def read_values(path):
    """{row: {corner: [values]}} from a sign-off values.csv."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    values = {}
    for number, line in enumerate(lines, start=2):
        try:
            row, where, value = line["row"], line["where"], float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: not a row, place and number")
        if not row or not where:
            raise DatasheetError(f"{path}:{number}: a row or place is empty")
        corner = where.split()[0]
        values.setdefault(row, {}).setdefault(corner, []).append(value)
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def read_records(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != RECORD_COLUMNS:
                raise DatasheetError(f"{path}: columns {reader.fieldnames}, not {list(RECORD_COLUMNS)}")
            lines = list(reader)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    records = []
    for number, line in enumerate(lines, start=2):
        try:
            records.append({"corner": line["corner"],
                            **{key: float(line[key]) for key in RECORD_COLUMNS[1:]}})
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: a value that is not a number")
        if line["corner"] not in CORNERS:
            raise DatasheetError(f"{path}:{number}: unknown corner {line['corner']}")
    if not records:
        raise DatasheetError(f"{path}: no records")
    return records


def read_pending(path):
    """(key, reason) of every row of the pending list."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}")
    pending = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        pending.append((key, reason.strip()))
    return pending


# ------------------------------------------------------------------------------
#  Worst value and margin
# ------------------------------------------------------------------------------

def margin(row, value):
    """Distance from the nearer limit, positive when the row is met."""
    distances = []
    if "max" in row:
        distances.append(row["max"] - value)
    if "min" in row:
        distances.append(value - row["min"])
    if not distances:
        raise DatasheetError(f"{row['name']}: no limit")
    return min(distances)


def worst(row, values):
    """The value with the least margin to the row's limits."""
    if not values:
        raise DatasheetError(f"{row['name']}: no values")
    return min(values, key=lambda value: margin(row, value))


def limit_text(row):
    unit = row.get("unit", "")
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return f"at least {row['min']:g} {unit}".strip()


# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------

def plot_regulation(table_path, png):
    table = measure.read_table(table_path, ["time", "vbb"])
    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot(table["time"] * 1e6, table["vbb"])
    axis.axhspan(measure.BAND_LOW, measure.BAND_HIGH, color="0.9")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VBB (V)")
    axis.set_title("regulate, tt, 100 nA, extracted core", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "tools/datasheet.py"})
    plt.close(figure)


def plot_current(records, png):
    figure, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    for corner in CORNERS:
        points = sorted((r["iload_na"], r["idd_ua"]) for r in records if r["corner"] == corner)
        if points:
            axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", label=corner)
    axis.set_xlabel("load current (nA)")
    axis.set_ylabel("analog supply (uA)")
    axis.set_title("supply current in regulation, 1 ms model records", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png, metadata={"Software": "tools/datasheet.py"})
    plt.close(figure)


# ------------------------------------------------------------------------------
#  Document
# ------------------------------------------------------------------------------

def characteristics(rows, values, config):
    lines = []
    for name, row in rows.items():
        bench = row["figure"].split(".")[0]
        view = VIEWS.get(bench)
        if view is None:
            raise DatasheetError(f"{name}: bench {bench} has no view")
        about = row.get("about", name)
        condition = ", ".join(f"{key} {value}" for key, value in row.get("at", {}).items())
        if bench in WINDOWS:
            condition = ", ".join(part for part in (condition, WINDOWS[bench]) if part)
        found = values.get(name)
        if not found:
            lines.append(f"| {about} | {condition} | {limit_text(row)} |  |  |  |  | not measured | {view} ({config}) |")
            continue
        cells = []
        margins = []
        for corner in CORNERS:
            if corner in found:
                value = worst(row, found[corner])
                cells.append(f"{value:.4g}")
                margins.append(margin(row, value))
            else:
                cells.append("")
        least = min(margins)
        state = "met" if least >= 0 else "missed"
        if row.get("stretch"):
            state += " (stretch)"
        lines.append(f"| {about} | {condition} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {least:.4g} | {state} | {view} ({config}) |")
    return lines


def crossings(rows, values, config):
    """Rows at corners outside the specification's three, one line each."""
    lines = []
    for name, row in rows.items():
        view = VIEWS[row["figure"].split(".")[0]]
        for corner, found in values.get(name, {}).items():
            if corner in CORNERS:
                continue
            value = worst(row, found)
            state = "met" if margin(row, value) >= 0 else "missed"
            lines.append(f"| {row.get('about', name)} | {corner} | {limit_text(row)} | {value:.4g} | "
                         f"{margin(row, value):.4g} | {state} | {view} ({config}) |")
    return lines


def commit():
    """Short hash of the checked-out commit, which the sign-off runs were made on."""
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit: {error}")
    return found.stdout.strip()


def write(out, core_lines, whole_lines, records, pending, crossing_lines=()):
    text = [TEMPLATE_HEAD.replace("COMMIT", commit())]
    text.append("The table gives the worst value of each row at each corner over its loads and samples, and the "
                "least margin to the limit over the corners, from the last sign-off runs of the two "
                "configurations. The view names what was simulated. The regulate run ends two whole limit "
                "cycles after the landing, and its ripple and supply current are taken over those two cycles. "
                "Longer regulation reaches larger bursts, so the regulate figures and margins do not bound the "
                "ripple of long regulation.\n")
    text.append("| Row | Condition | Limit | tt | ss_cold | ff_hot | Least margin | State | View |")
    text.append("|---|---|---|---|---|---|---|---|---|")
    text.extend(core_lines + whole_lines)
    text.append("")
    if crossing_lines:
        text.append("The rows below are judged at crossings of the specification's ranges as well, where the "
                    "passives or the supply and temperature are paired otherwise than in the three corners. "
                    "The long regulation row runs outside sign-off (`make ripple`).\n")
        text.append("| Row | Crossing | Limit | Value | Margin | State | View |")
        text.append("|---|---|---|---|---|---|---|")
        text.extend(crossing_lines)
        text.append("")
    text.append(TEMPLATE_CURVES)
    text.append("The model records give regulation over 1 ms at each corner's fitted parameters, with the "
                "comparator's estimated noise as a random offset on each decision (model).\n")
    text.append("| Corner | Load (nA) | Ripple (mV) | Duty | Supply (uA) | Long bursts |")
    text.append("|---|---|---|---|---|---|")
    for record in records:
        text.append(f"| {record['corner']} | {record['iload_na']:g} | {record['ripple_mv']:.1f} | "
                    f"{record['duty']:.3f} | {record['idd_ua']:.2f} | {record['long_bursts']:g} |")
    text.append("")
    text.append("## 6. Open items\n")
    text.append("The pending list holds every row not met and every part not built yet, with its reason.\n")
    text.append("| Item | Reason |")
    text.append("|---|---|")
    for key, reason in pending:
        text.append(f"| {key} | {reason} |")
    text.append("")
    pathlib.Path(out).write_text("\n".join(text))


TEMPLATE_HEAD = """# kabnegbiaspump datasheet

This file is generated by tools/datasheet.py (`make datasheet`) from the sign-off runs of both configurations
and the model records, made on commit COMMIT. Edit the generator, not this file.

## 1. Description

kabnegbiaspump is a regulated negative body-bias generator on SKY130 for the always-on retention domain of a
microcontroller. From a 1.1 to 1.3 V supply it holds the deep-n-well p-well of the retention SRAM and logic at
-1.50 V. Two cross-coupled hybrid pump stages run in cascade, the second precharged from the first stage's
output VNEG1, so the output can approach -2VDD. A 2:1 poly divider from the 0.75 V reference, a StrongARM
comparator and the burst controller burst_ctrl close the loop.

```
clk 10 MHz --> burst_ctrl --pump_clk--> clock_driver --p, pb--> pump_stage1 --VNEG1--> pump_stage2 --> VBB
                 ^    |                      |   ga, gb ----------------------------------^          |
                 |    +--strobe, coarse--> comparator <--tap-- divider (VREF, VBB) <-----------------+
                 +------below---------+                                        vbb_ok <-- burst_ctrl
```

## 2. Ports and sequencing

The ports of the analog top and of burst_ctrl are listed below.

| Port | Direction | Description |
|---|---|---|
| vdda, gnd | supply | Analog supply 1.1 to 1.3 V and ground |
| vref | input | 0.75 V reference |
| vbb | output | Body-bias output, -1.50 V, 20 pF load |
| clk | input of burst_ctrl | 10 MHz clock |
| rst_n | input of burst_ctrl | Asynchronous reset, released synchronously inside burst_ctrl |
| ref_good | input of burst_ctrl | 1 once VREF has settled; vbb_ok stays 0 while it is 0 |
| pump_clk, strobe, coarse | burst_ctrl to the analog top | Gated pump clock, comparator clock, coarse threshold |
| below | analog top to burst_ctrl | Comparator decision, 1 when VBB is below the threshold |
| vbb_ok | output of burst_ctrl | 1 once VBB regulates in band |

## 3. Operating conditions

The rows are judged at the three corners below, with a load of 20 pF and a resistor drawing 0 to 300 nA at
-1.5 V.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.1 V | 0 C | low |
| ff_hot | fast | 1.3 V | 70 C | high |

## 4. Electrical characteristics
"""

TEMPLATE_CURVES = """## 5. Curves

The pump-down from power-up at tt with 100 nA (extracted core, `make sim CORNER=tt`):

![powerup](powerup_tt.png)

VBB in regulation at tt with 100 nA (extracted core, the sign-off regulate run):

![regulation](regulate_tt.png)

Analog supply current against load (model records):

![supply current](supply_current.png)

The drawn pump core (`make layout`):

![layout](pump_core_layout.png)
"""


def main(arguments):
    if len(arguments) != 2:
        print("usage: datasheet.py RECORDS OUT", file=sys.stderr)
        return 2
    records_path, out = arguments
    try:
        whole_rows = read_rows(CONFIGS["kabnegbiaspump"])
        core_rows = read_rows(CONFIGS["pump_core"])
        ripple_rows = {name: row for name, row in read_rows([RIPPLE_CONFIG]).items() if name == RIPPLE_ROW}
        if not ripple_rows:
            raise DatasheetError(f"{RIPPLE_CONFIG} has no row {RIPPLE_ROW}")
        whole = read_values("build/signoff/kabnegbiaspump/spec/values.csv")
        core = read_values("build/signoff/pump_core/spec/values.csv")
        ripple = read_values(RIPPLE_VALUES)
        records = read_records(records_path)
        pending = read_pending("signoff/pending")
        doc = pathlib.Path(out).parent
        plot_regulation("build/signoff/kabnegbiaspump/spec/regulate/tt_iload_1e-07/regulate.dat",
                        doc / "regulate_tt.png")
        plot_current(records, doc / "supply_current.png")
        write(out, characteristics(core_rows, core, "pump_core"),
              characteristics(whole_rows, whole, "kabnegbiaspump")
              + characteristics(ripple_rows, ripple, "whole, make ripple"), records, pending,
              crossings(core_rows, core, "pump_core") + crossings(ripple_rows, ripple, "whole, make ripple"))
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    print(f"datasheet.py: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
