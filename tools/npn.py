#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  npn.py   start-up with the deep-n-well NPNs added
# ------------------------------------------------------------------------------
"""Runs the power-up stimulus twice up to STOP (us): on the circuit as it is,
and with the kit's vertical NPN added at every n+ diffusion of every NMOS that
sits in a p-well of its own (collector the deep n-well on vdda, base the
p-well, emitter the diffusion), scaled to the diffusion's area.

    npn.py STIMULUS_DECK STOP

Magic extracts no such device, so this runs on the schematic.  Prints
t_pumpdown and t_pumpdown_npn (us, first pump clock edge to VBB at -1.35 V),
npn_charge_pc (the charge that all emitters take, pC) and npn_peak_ua (the
largest emitter current, uA); the log names the emitter that takes the most.
"""

import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import stress  # noqa: E402

NPN = "sky130_fd_pr__npn_05v5_W1p00L1p00"
NPN_AREA = 1.0
SUBSTRATE = {"gnd", "0"}


class NpnError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Netlist with NPNs
# ------------------------------------------------------------------------------

def parameters(line):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([^\s]+)", line)}


def with_npns(text):
    """The netlist with one NPN line for each n+ diffusion in a p-well, placed
    in the subcircuit of its MOSFET; also the list of (subcircuit, NPN name)."""
    lines, added, current, ports = [], [], None, []
    for line in stress.logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif key == ".ends" and current is not None:
            lines += [npn_line for subcircuit, _, npn_line in added if subcircuit == current]
            current = None
        elif current is not None and key.startswith("x"):
            name, nodes, model = stress.instance_words(line)
            nodes = [node.lower() for node in nodes]
            if stress.ANY_NMOS.match(model) and len(nodes) >= 4 and nodes[3] not in SUBSTRATE:
                if "vdda" not in ports or "gnd" not in ports:
                    raise NpnError(f"{current}: a p-well device {name} in a subcircuit without vdda and gnd ports")
                values = parameters(line)
                for terminal, node, area in (("d", nodes[0], "ad"), ("s", nodes[2], "as")):
                    if node == nodes[3]:
                        continue
                    if area not in values:
                        raise NpnError(f"{current}.{name}: no {area} for its {terminal} diffusion")
                    scale = float(values[area]) / NPN_AREA
                    npn = f"xnpn_{name.lower()}_{terminal}"
                    added.append((current, npn, f"{npn} vdda {nodes[3]} {node} gnd {NPN} m={scale:.6g}"))
        lines.append(line)
    if not added:
        raise NpnError("no NMOS in a p-well of its own")
    return "\n".join(lines) + "\n", [(subcircuit, npn) for subcircuit, npn, _ in added]


def emitter_vectors(text, body, added):
    """ngspice vectors of the emitter currents of every NPN, by instance path."""
    subcircuits = stress.read_subcircuits(text + "\n" + body)
    paths = []

    def walk(model, path):
        for name, _, child in subcircuits[model][1]:
            if child in subcircuits:
                walk(child, f"{path}.{name}")
            elif (model, name) in added:
                paths.append(f"{path}.{name}")

    for name, _, model in stress.top_instances(body, subcircuits):
        walk(model, name)
    if not paths:
        raise NpnError("the stimulus reaches none of the NPNs")
    return [f"@q.{path}.q{NPN.lower()}[ie]" for path in paths]


# ------------------------------------------------------------------------------
#  Runs
# ------------------------------------------------------------------------------

def run(folder, tag, netlist_path, body, stop, saved):
    header = os.environ["SIGNOFF_HEADER"]
    kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    values = "".join(f".param {name[len('SIGNOFF_'):].lower()}={value}\n"
                     for name, value in sorted(os.environ.items())
                     if name.startswith("SIGNOFF_") and re.fullmatch(r"-?[\d.]+(e-?\d+)?", value))
    columns = " ".join(saved)
    deck = (f"npn: start-up, {tag}\n.include {header}\n.include {netlist_path}\n.include {kit_cells}\n"
            f"{body}\n{values}.save {columns}\n"
            f".control\nset num_threads=1\ntran 10n {stop}u\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {folder / (tag + '.dat')} {columns}\n.endc\n.end\n")
    path = folder / f"{tag}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / f"{tag}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?im)^\s*error", result.stdout + result.stderr):
        raise NpnError(f"ngspice failed on {tag} (exit {result.returncode}); see {folder / (tag + '.log')}")
    return folder / f"{tag}.dat"


def pumpdown(table):
    edges = measure.crossings(table["time"], table["pump_clk"], measure.logic_threshold(table), rising=True)
    if not edges:
        raise NpnError("pump_clk never rises")
    reached = measure.first_at_or_below(table["time"], table["vbb"], measure.BAND_HIGH, edges[0])
    if reached is None:
        raise NpnError(f"VBB never reaches {measure.BAND_HIGH} V (lowest {table['vbb'].min():.3f} V)")
    return (reached - edges[0]) * 1e6


def main(arguments):
    if len(arguments) != 2:
        print("usage: npn.py STIMULUS_DECK STOP_US", file=sys.stderr)
        return 2
    try:
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise NpnError(f"{key} is not set")
        stop = float(arguments[1])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        body, _ = stress.stimulus_body(pathlib.Path(arguments[0]), pathlib.Path.cwd())
        plain = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        text, added = with_npns(plain)
        (folder / "npn_netlist.spice").write_text(text)
        emitters = emitter_vectors(text, body, added)

        base = ["v(vbb)", "v(pump_clk)", "v(vlogic)"]
        plain_table = measure.read_table(run(folder, "plain", os.environ["SIGNOFF_NETLIST"], body, stop, base),
                                         ["time", "vbb", "pump_clk", "vlogic"])
        npn_path = run(folder, "with_npn", folder / "npn_netlist.spice", body, stop, base + emitters)
        npn_table = measure.read_table(npn_path, ["time", "vbb", "pump_clk", "vlogic", *emitters])
        time = npn_table["time"]
        currents = np.array([npn_table[name] for name in emitters])
        charges = np.abs(np.trapezoid(currents, time, axis=1))
        peaks = np.max(np.abs(currents), axis=1)
        worst = int(np.argmax(charges))
        figures = {
            "t_pumpdown": pumpdown(plain_table),
            "t_pumpdown_npn": pumpdown(npn_table),
            "npn_charge_pc": float(np.sum(charges)) * 1e12,
            "npn_peak_ua": float(np.max(peaks)) * 1e6,
        }
    except (NpnError, stress.StressError, measure.MeasureError, OSError, ValueError) as error:
        print(f"npn.py: {error}", file=sys.stderr)
        return 1
    print(f"npn: {len(emitters)} emitters; most charge {charges[worst] * 1e12:.4f} pC at {emitters[worst]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
