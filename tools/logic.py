#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  logic.py   Icarus benches of burst_ctrl around the model
# ------------------------------------------------------------------------------
"""Compiles and runs the two Icarus benches of burst_ctrl around the real-number
model of the analog top, and prints their figures:

    logic.py [--model FILE ...] [--out FOLDER]

failures is the sum of the failed checks of both benches, reset_unknowns the
count of unknown outputs after reset in the reset test.  The model files
default to model/*.sv, the folder to $SIGNOFF_DIR, else build/logic.  A bench
that does not compile, stops with an error or leaves out one of its figure
lines ends the run with a non-zero exit and no figures.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

RTL = ["rtl/burst_ctrl.sv"]
CELL_MODELS = ["primitives.v", "sky130_fd_sc_hd.v"]
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"]

# top, source, figures that the bench must print
BENCHES = [
    ("burst_ctrl_tb", "benches/burst_ctrl_tb.sv", ["failures"]),
    ("burst_ctrl_reset_tb", "benches/burst_ctrl_reset_tb.sv", ["reset_unknowns", "failures"]),
]

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class LogicError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

def figures(text, names, source):
    """The counts printed as `name = N` for each of names, each exactly once
    and a whole number of at least zero."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise LogicError(f"{source}: {name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{source}: {name} = {value!r} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"{source}: no figure line for {', '.join(missing)}")
    return found


def totals(results):
    """failures summed over the benches, reset_unknowns from the one that prints it."""
    total = {"failures": 0, "reset_unknowns": None}
    for found in results:
        total["failures"] += found["failures"]
        if "reset_unknowns" in found:
            if total["reset_unknowns"] is not None:
                raise LogicError("reset_unknowns from more than one bench")
            total["reset_unknowns"] = found["reset_unknowns"]
    if total["reset_unknowns"] is None:
        raise LogicError("no bench gave reset_unknowns")
    return total


# ------------------------------------------------------------------------------
#  Compile and run
# ------------------------------------------------------------------------------

def run(command, log):
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LogicError(f"{command[0]} exited with {done.returncode}; see {log}")
    return done.stdout


def sources(model_files):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = [pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog" / name for name in CELL_MODELS]
    if not model_files:
        raise LogicError("no model files (model/*.sv)")
    files = [*cells, *map(pathlib.Path, RTL), *map(pathlib.Path, model_files)]
    for path in files:
        if not path.is_file():
            raise LogicError(f"missing {path}")
    return files


def bench(top, source, names, files, folder):
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", *DEFINES, "-o", str(program), "-s", top,
         *map(str, files), source], folder / f"{top}.compile.log")
    output = run(["vvp", "-n", str(program)], folder / f"{top}.log")
    found = figures(output, names, top)
    for line in output.splitlines():
        match = FIGURE.match(line)
        if line.strip() and not (match and match.group(1) in names) and "$finish" not in line:
            print(line)
    return found


def main(arguments):
    parser = argparse.ArgumentParser(description="Icarus benches of burst_ctrl around the model")
    parser.add_argument("--model", nargs="+", help="model files (default: model/*.sv)")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    options = parser.parse_args(arguments)

    model_files = options.model if options.model else sorted(map(str, pathlib.Path("model").glob("*.sv")))
    folder = pathlib.Path(options.out or os.environ.get("SIGNOFF_DIR") or "build/logic")
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise LogicError(f"missing tool {tool}")
        files = sources(model_files)
        folder.mkdir(parents=True, exist_ok=True)
        results = [bench(top, source, names, files, folder) for top, source, names in BENCHES]
        total = totals(results)
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {total['failures']}")
    print(f"reset_unknowns = {total['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
