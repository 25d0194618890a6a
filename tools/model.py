#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  model.py   model fit, model power-up and 1 ms records
# ------------------------------------------------------------------------------
"""Fits the real-number model from block runs and compares it with transistors.

    model.py bench              the model bench of signoff (command, one corner)
    model.py records PARAMS...  1 ms of regulation for each fitted corner

bench runs benches/model_core.sp and benches/model_comparator.sp on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the parameters of
model/analog_top_model.sv, runs the model power-up in Icarus and the transistor
power-up (benches/powerup.sp), and prints pumpdown_error, ok_lag and the
parameters.  It writes the parameters to model_parameters.json in $SIGNOFF_DIR.
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stress  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
CLOCK_PERIOD = 100e-9
LOAD_CAPACITANCE = 20e-12
SEGMENTS = "abcd"
DECISION_DELAY = 95e-9
SET_POINT_TAP = 0.0
SWEEP_SPAN = 0.02


class ModelError(Exception):
    pass


# ------------------------------------------------------------------------------
#  ngspice output
# ------------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILURE = re.compile(r"(?im)^\s*error|\bfailed\b|simulation interrupted due to error|timestep too small")


def read_figures(text):
    """Every 'name = number' line of an ngspice log; any error line fails."""
    found = FAILURE.search(text)
    if found:
        line = text[found.start():].splitlines()[0]
        raise ModelError(f"ngspice reported: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1].lower()] = float(match[2])
    return figures


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"no figure {', '.join(missing)} in the run")
    values = [figures[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"a figure of {', '.join(names)} is not finite")
    return values


# ------------------------------------------------------------------------------
#  Pump core fit
# ------------------------------------------------------------------------------

def least_squares(rows, targets):
    matrix, vector = np.array(rows, dtype=float), np.array(targets, dtype=float)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ModelError("the held levels do not separate the parameters")
    solution, *_ = np.linalg.lstsq(matrix, vector, rcond=None)
    return solution, float(np.max(np.abs(matrix @ solution - vector)))


def fit_core(figures, vdd):
    """Stage parameters from the four held segments of model_core.

    Stage 2 draws i2 = (vbb - (follow * vneg1 - gain2 * vdd)) / rout2 out of
    VBB and returns draw * i2 into VNEG1; stage 1 draws
    (vneg1 + gain1 * vdd) / rout1 out of VNEG1. The supply takes
    q_switch + q_gain * (q1 + q2) for each pump clock, above its idle current.
    """
    points = []
    for name in SEGMENTS:
        vneg1, vbb, supply, vneg1_source, vbb_source = need(
            figures, f"vneg1_{name}", f"vbb_{name}", f"supply_{name}", f"vneg1_source_{name}", f"vbb_source_{name}")
        # ngspice's source current flows into the source's positive terminal
        points.append({"vneg1": vneg1, "vbb": vbb, "idd": -supply,
                       "into_vneg1": vneg1_source, "out_of_vbb": -vbb_source})
    supply_idle, reservoir = need(figures, "supply_idle", "c_reservoir")
    idle = -supply_idle

    # stage 2: vbb = rout2 * i2 + follow * vneg1 - gain2 * vdd
    (rout2, follow, offset2), residual2 = least_squares(
        [[point["out_of_vbb"], point["vneg1"], 1.0] for point in points], [point["vbb"] for point in points])

    # stage 1: into_vneg1 = draw * i2 - vneg1 / rout1 + voc1 / rout1
    (draw, conductance1, intercept1), residual1 = least_squares(
        [[point["out_of_vbb"], -point["vneg1"], 1.0] for point in points], [point["into_vneg1"] for point in points])
    if rout2 <= 0 or conductance1 <= 0:
        raise ModelError(f"an output resistance came out negative (stage 1 {1 / conductance1:.4g}, "
                         f"stage 2 {rout2:.4g} ohm)")
    rout1 = 1.0 / conductance1
    voc1 = intercept1 * rout1

    # supply charge per pump clock
    charges = []
    for point in points:
        stage1 = (point["vneg1"] - voc1) / rout1
        charges.append([1.0, (stage1 + point["out_of_vbb"]) * CLOCK_PERIOD])
    (q_switch, q_gain), _ = least_squares(charges, [(point["idd"] - idle) * CLOCK_PERIOD for point in points])
    return {
        "stage1_gain": -voc1 / vdd,
        "stage1_rout": rout1,
        "stage2_follow": follow,
        "stage2_gain": -offset2 / vdd,
        "stage2_rout": rout2,
        "stage2_draw": draw,
        "reservoir_capacitance": reservoir,
        "idle_current": idle,
        "switch_charge": q_switch,
        "charge_gain": q_gain,
        "stage1_residual": residual1,
        "stage2_residual": residual2,
    }


# ------------------------------------------------------------------------------
#  Node capacitance from the netlist
# ------------------------------------------------------------------------------

MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$", re.I)


def node_capacitance(netlist_text, cell, node, reservoir):
    """Capacitance of one port of a cell to any other net: every MIM on it,
    scaled by area from the reservoir-sized MIM of the run, and every plain
    capacitor of the extraction."""
    inside, total, seen = False, 0.0, False
    for line in stress.logical_lines(netlist_text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            seen = seen or inside
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if key.startswith("c") and len(words) >= 4:
            if node in (words[1].lower(), words[2].lower()):
                total += parse_number(words[3])
        elif key.startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) == 3 and MIM.match(plain[2]) and node in (plain[0].lower(), plain[1].lower()):
                sizes = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                if "w" not in sizes or "l" not in sizes:
                    raise ModelError(f"a MIM without w and l: {line}")
                total += reservoir * parse_number(sizes["w"]) * parse_number(sizes["l"]) / 15.75 ** 2
    if not seen:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    return total


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def parse_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise ModelError(f"not a number: {word}")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


# ------------------------------------------------------------------------------
#  Comparator fit
# ------------------------------------------------------------------------------

def comparator_decisions(table):
    """(tap at the strobe, VBB at the strobe, coarse, below) for each strobe.

    The tap is the unloaded divider's, (2 VREF + VBB) / 3, so the trip point
    carries the divider's ratio error and the comparator's offset and kick.
    """
    time = table["time"]
    high = 0.5 * float(np.max(table["strobe"]))
    if high <= 0:
        raise ModelError("the strobe never rises")
    found = []
    for rise in measure.crossings(time, table["strobe"], high, rising=True):
        read = rise + DECISION_DELAY
        if read > time[-1]:
            break
        vref = float(np.interp(rise, time, table["vref"]))
        vbb = float(np.interp(rise, time, table["vbb"]))
        coarse = float(np.interp(rise + 0.5 * DECISION_DELAY, time, table["coarse"])) > high
        below = float(np.interp(read, time, table["below"])) > high
        found.append(((2 * vref + vbb) / 3, vbb, coarse, below))
    return found


def falling_trip(decisions, index):
    """Midpoint between the last 0 and the first 1 of a falling sweep, at
    element index of each decision; the sweep must read 0 first and 1 last."""
    if len(decisions) < 2:
        raise ModelError("fewer than two decisions in a sweep")
    if decisions[0][3] or not decisions[-1][3]:
        raise ModelError("the sweep does not start at 0 and end at 1, so its trip is outside it")
    first = next(number for number, decision in enumerate(decisions) if decision[3])
    if any(not decision[3] for decision in decisions[first:]):
        raise ModelError("the comparator reads 0 again after its first 1 in a falling sweep")
    if decisions[first][index] > decisions[first - 1][index]:
        raise ModelError("the sweep is not falling")
    return 0.5 * (decisions[first - 1][index] + decisions[first][index])


def fit_comparator(table, figures):
    decisions = comparator_decisions(table)
    # the jump from the set-point sweep to the coarse sweep leaves one decision
    # far above the set point, which belongs to neither
    fine = [decision for decision in decisions if not decision[2] and abs(decision[0] - SET_POINT_TAP) < SWEEP_SPAN]
    coarse = [decision for decision in decisions if decision[2]]
    offset = falling_trip(fine, 0)
    coarse_vbb = falling_trip(coarse, 1)
    coarse_tap = falling_trip(coarse, 0)

    supply, source, top, bottom = need(figures, "comparator_supply", "divider_source", "divider_top", "divider_bottom")
    divider_current = -source
    if divider_current <= 0:
        raise ModelError("the divider current is not positive")
    return {
        "offset": offset,
        "coarse_shift": coarse_tap - offset,
        "coarse_threshold": coarse_vbb,
        "divider_resistance": (top - bottom) / divider_current,
        "comparator_current": -supply,
    }


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def defined_subcircuits(path):
    return {line.split()[1].lower() for line in stress.logical_lines(path.read_text())
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def deck_body(path, supplied, parents=()):
    """A deck's lines with the project's includes read in, except those that
    define a cell that signoff supplies, and $ROOT filled in."""
    if path in parents:
        raise ModelError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(ROOT)).splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise ModelError(f"{path}: .include without a file")
            target = path.parent / words[1].strip().strip("'\"")
            if not target.exists():
                raise ModelError(f"{path}: no file {target}")
            if defined_subcircuits(target) & supplied:
                continue
            lines += deck_body(target, supplied, (*parents, path))
        else:
            lines.append(line)
    return lines


def run_deck(folder, name, source, parameters):
    """Writes NAME.sp from a bench deck on signoff's models and cells, runs it
    in folder and returns its log; a failed run raises."""
    header, netlist = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    supplied = defined_subcircuits(netlist)
    body = deck_body(source, supplied)
    title, rest = body[0], body[1:]
    includes = "".join(f".include {path}\n" for path in (header, netlist, KIT_CELLS / "spice/sky130_fd_sc_hd.spice"))
    values = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    # the parameters go after the deck's own, and ngspice takes the last
    while rest and not rest[-1].strip():
        rest.pop()
    if rest and rest[-1].strip().lower() == ".end":
        rest.pop()
    deck = folder / f"{name}.sp"
    deck.write_text(f"{title}\n{includes}" + "\n".join(rest) + f"\n{values}.end\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0:
        raise ModelError(f"ngspice failed on {deck.name} (exit {run.returncode}); see {folder / (name + '.log')}")
    try:
        return read_figures(log)
    except ModelError as error:
        raise ModelError(f"{deck.name}: {error}")


def corner_parameters():
    parameters = {}
    for name, value in sorted(os.environ.items()):
        key = name[len("SIGNOFF_"):].lower()
        if name.startswith("SIGNOFF_") and key not in ("vdd", "temp", "seed") and \
                re.fullmatch(r"-?[\d.]+(e[-+]?\d+)?", value, re.I):
            parameters[key] = value
    return parameters


# ------------------------------------------------------------------------------
#  Model in Icarus
# ------------------------------------------------------------------------------

MODEL_SOURCES = ["pump_stage1_model.sv", "pump_stage2_model.sv", "divider_model.sv", "comparator_model.sv",
                 "analog_top_model.sv", "model_top.sv"]
CELL_MODELS = KIT_CELLS / "verilog"


def controller_source(folder):
    """rtl/burst_ctrl.sv, or a copy with the reference-good input that the top
    connects, unused, where the RTL does not have it yet."""
    source = ROOT / "rtl/burst_ctrl.sv"
    text = source.read_text()
    if re.search(r"\bref_good\b", text):
        return source
    port = re.compile(r"^(\s*input\s+logic\s+rst_n\s*,\s*)$", re.M)
    if not port.search(text):
        raise ModelError("burst_ctrl has no rst_n input to add ref_good after")
    copy = folder / "burst_ctrl.sv"
    copy.write_text(port.sub(r"\1\n    input  logic ref_good,", text, count=1))
    return copy


def top_parameters(fitted, vdd):
    return {
        "VDD": vdd,
        "STAGE1_GAIN": fitted["stage1_gain"],
        "STAGE1_ROUT": fitted["stage1_rout"],
        "STAGE2_FOLLOW": fitted["stage2_follow"],
        "STAGE2_GAIN": fitted["stage2_gain"],
        "STAGE2_ROUT": fitted["stage2_rout"],
        "STAGE2_DRAW": fitted["stage2_draw"],
        "VNEG1_CAPACITANCE": fitted["vneg1_capacitance"],
        "VBB_CAPACITANCE": fitted["vbb_capacitance"],
        "DIVIDER_RESISTANCE": fitted["divider_resistance"],
        "OFFSET": fitted["offset"],
        "COARSE_SHIFT": fitted["coarse_shift"],
        "SWITCH_CHARGE": fitted["switch_charge"],
        "CHARGE_GAIN": fitted["charge_gain"],
        "IDLE_CURRENT": fitted["idle_current"],
        "COMPARATOR_CURRENT": fitted["comparator_current"],
    }


def run_model(folder, name, parameters):
    """Compiles model_top with the given parameters and runs it; returns the path of its table."""
    binary = folder / f"{name}.vvp"
    table = folder / f"{name}.dat"
    overrides = [f"-Pmodel_top.{key}={value}" if isinstance(value, int) else f"-Pmodel_top.{key}={float(value):.10g}"
                 for key, value in parameters.items()]
    command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0", "-o", str(binary), "-s", "model_top",
               *overrides, str(CELL_MODELS / "primitives.v"), str(CELL_MODELS / "sky130_fd_sc_hd.v"),
               str(controller_source(folder)), *(str(ROOT / "model" / source) for source in MODEL_SOURCES)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    # iverilog reports a bad -P value as an error and still exits 0
    if compiled.returncode != 0 or re.search(r"(?i)\berror\b", compiled.stdout + compiled.stderr):
        raise ModelError(f"iverilog failed; see {folder / (name + '.compile.log')}")
    run = subprocess.run(["vvp", "-n", binary.name, f"+record={table.name}"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not table.exists():
        raise ModelError(f"the model run failed (exit {run.returncode}); see {folder / (name + '.log')}")
    return table


# ------------------------------------------------------------------------------
#  Bench
# ------------------------------------------------------------------------------

POWERUP_COLUMNS = ["time", "vbb", "pump_clk", "vbb_ok", "vlogic"]


def pumpdown_error(model, transistor):
    if transistor <= 0:
        raise ModelError(f"the transistor pump-down time is {transistor} us")
    return abs(model - transistor) / transistor * 100


def bench():
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise ModelError(f"{key} is not set")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    iload = float(os.environ.get("SIGNOFF_ILOAD", "100e-9"))
    parameters = corner_parameters()

    # block runs and fit
    core = run_deck(folder, "model_core", ROOT / "benches/model_core.sp", parameters)
    fitted = fit_core(core, vdd)
    comparator = run_deck(folder, "model_comparator", ROOT / "benches/model_comparator.sp", parameters)
    fitted |= fit_comparator(measure.read_table(folder / "model_comparator.dat",
                                                ["time", "vref", "vbb", "strobe", "coarse", "below"]), comparator)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fitted["vneg1_capacitance"] = node_capacitance(netlist, "pump_core", "vneg1", fitted["reservoir_capacitance"])
    fitted["vbb_capacitance"] = LOAD_CAPACITANCE + node_capacitance(netlist, "pump_core", "vbb",
                                                                    fitted["reservoir_capacitance"])
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, **{key: float(value) for key, value in fitted.items()}},
        indent=2) + "\n")

    # model power-up, the stimulus of benches/powerup.sp
    table = run_model(folder, "model_powerup", {**top_parameters(fitted, vdd), "ILOAD": iload})
    model = measure.powerup(measure.read_table(table, POWERUP_COLUMNS))

    # transistor power-up at the same corner and load
    run_deck(folder, "powerup", ROOT / "benches/powerup.sp", {**parameters, "iload": repr(iload)})
    transistor = measure.powerup(measure.read_table(folder / "powerup.dat", POWERUP_COLUMNS))

    figures = {
        "pumpdown_error": pumpdown_error(model["t_pumpdown"], transistor["t_pumpdown"]),
        "ok_lag": model["ok_lag"],
        "t_pumpdown_model": model["t_pumpdown"],
        "t_pumpdown_transistor": transistor["t_pumpdown"],
        "band_error_model": model["band_error"],
        "stage1_voc": -fitted["stage1_gain"] * vdd,
        "stage1_rout_kohm": fitted["stage1_rout"] / 1e3,
        "stage2_follow": fitted["stage2_follow"],
        "stage2_drop": -fitted["stage2_gain"] * vdd,
        "stage2_rout_kohm": fitted["stage2_rout"] / 1e3,
        "stage2_draw": fitted["stage2_draw"],
        "stage2_residual_mv": fitted["stage2_residual"] * 1e3,
        "vneg1_cap_pf": fitted["vneg1_capacitance"] * 1e12,
        "vbb_cap_pf": fitted["vbb_capacitance"] * 1e12,
        "divider_mohm": fitted["divider_resistance"] / 1e6,
        "comparator_offset": fitted["offset"] * 1e3,
        "coarse_shift_mv": fitted["coarse_shift"] * 1e3,
        "coarse_threshold": fitted["coarse_threshold"],
        "switch_charge_pc": fitted["switch_charge"] * 1e12,
        "charge_gain": fitted["charge_gain"],
        "idle_current_na": fitted["idle_current"] * 1e9,
        "comparator_current_na": fitted["comparator_current"] * 1e9,
    }
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")


# ------------------------------------------------------------------------------
#  Records
# ------------------------------------------------------------------------------

# Input-referred comparator noise at the tap (V rms), estimates from the
# comparator_noise bench, a .noise run of the input pair in its integration
# phase with the tap's kT/C; the comparator is silent in transient.
NOISE_ESTIMATE = {"tt": 0.39e-3, "ss_cold": 0.31e-3, "ff_hot": 0.49e-3}
RECORD_LOADS = (0.0, 100e-9, 300e-9)
RECORD_START = 100e-6
RECORD_LENGTH = 1e-3
RECORD_SEED = 7
RECORD_COLUMNS = ["time", "vbb", "pump_clk", "vlogic", "supply_charge"]
RECORD_FIELDS = ["corner", "iload_na", "ripple_mv", "duty", "idd_ua", "long_bursts"]


def regulation_record(table, start, end):
    """Ripple (mV), pump duty, supply current (uA) and the bursts longer than
    two clocks between start and end."""
    time = table["time"]
    if time[0] > start or time[-1] < end:
        raise ModelError(f"the record covers {time[0] * 1e6:.1f} to {time[-1] * 1e6:.1f} us, "
                         f"not {start * 1e6:.1f} to {end * 1e6:.1f} us")
    inside = (time >= start) & (time <= end)
    threshold = 0.5 * float(np.max(table["vlogic"]))
    lengths = measure.bursts(time[inside], table["pump_clk"][inside], threshold)
    if not lengths:
        raise ModelError("the pump never runs in the record")
    charge = np.interp([start, end], time, table["supply_charge"])
    return {
        "ripple_mv": float(np.ptp(table["vbb"][inside])) * 1e3,
        "duty": sum(lengths) * CLOCK_PERIOD / (end - start),
        "idd_ua": float(charge[1] - charge[0]) / (end - start) * 1e6,
        "long_bursts": sum(1 for length in lengths if length > 2),
    }


def records(paths):
    if not paths:
        raise ModelError("no fitted parameters given")
    folder = ROOT / "build/model"
    folder.mkdir(parents=True, exist_ok=True)
    rows = []
    for path in paths:
        fitted = json.loads(pathlib.Path(path).read_text())
        corner = fitted["corner"]
        if corner not in NOISE_ESTIMATE:
            raise ModelError(f"{path}: no noise estimate for corner {corner!r}")
        for iload in RECORD_LOADS:
            name = f"records_{corner}_{iload * 1e9:.0f}na"
            settings = {**top_parameters(fitted, fitted["vdd"]), "ILOAD": iload, "NOISE_RMS": NOISE_ESTIMATE[corner],
                        "SEED": RECORD_SEED, "AFTER_OK": 1e9, "LIMIT": (RECORD_START + RECORD_LENGTH) * 1e9 + 10,
                        "TABLE_STEP": 10.0}
            table = measure.read_table(run_model(folder, name, settings), RECORD_COLUMNS)
            record = regulation_record(table, RECORD_START, RECORD_START + RECORD_LENGTH)
            rows.append({"corner": corner, "iload_na": iload * 1e9, **record})
            print(f"{corner} {iload * 1e9:.0f} nA: ripple {record['ripple_mv']:.1f} mV, duty {record['duty']:.4f}, "
                  f"idd {record['idd_ua']:.3f} uA, {record['long_bursts']} bursts over two clocks in 1 ms")
    with open(folder / "records.csv", "w") as handle:
        handle.write(",".join(RECORD_FIELDS) + "\n")
        for row in rows:
            handle.write(f"{row['corner']},{row['iload_na']:.0f},{row['ripple_mv']:.2f},{row['duty']:.4f},"
                         f"{row['idd_ua']:.4f},{row['long_bursts']}\n")
    print(f"wrote {folder / 'records.csv'}")


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def main(arguments):
    if not arguments or arguments[0] not in ("bench", "records"):
        print("usage: model.py bench | records PARAMETERS.json...", file=sys.stderr)
        return 2
    try:
        if arguments[0] == "bench":
            bench()
        else:
            records(arguments[1:])
    except (ModelError, measure.MeasureError, stress.StressError, OSError, KeyError, ValueError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
