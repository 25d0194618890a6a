#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  stress.py   terminal-pair stress of every 1.8 V MOSFET
# ------------------------------------------------------------------------------
"""Runs the power-up stimulus on the whole circuit and finds the largest voltage
across any pair of terminals of any 1.8 V MOSFET, start-up and regulation alike.

    stress.py STIMULUS_DECK

The circuit is $SIGNOFF_NETLIST (the leaf blocks) with the structural levels
that the stimulus deck includes; the kit models come from $SIGNOFF_HEADER.  The
stimulus deck's own .control block is replaced by one that saves every device
terminal.  Prints max_pair (V), max_well_forward (V, the most that any
NMOS body rises above its source or drain) and min_substrate_nplus (V, the
lowest voltage of any n+ diffusion in the substrate, which is the drain or
source of an NMOS with its body at ground, or of any n-well, which is the
body of a PMOS); the log names the device, the node or pair and the time.
"""

import itertools
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

THIN_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.I)
ANY_NMOS = re.compile(r"^sky130_fd_pr__nfet_", re.I)
ANY_PMOS = re.compile(r"^sky130_fd_pr__pfet_", re.I)
ANY_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_", re.I)
TERMINALS = ("d", "g", "s", "b")
GROUND = {"0", "gnd!"}


class StressError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Netlist reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines joined at '+' continuations, without comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_words(line):
    """Name, nodes and subcircuit of an X line (parameters dropped)."""
    words = line.split()
    plain = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        plain.append(word)
    if len(plain) < 2:
        raise StressError(f"instance without nodes and subcircuit: {line}")
    return words[0], plain[:-1], plain[-1]


def read_subcircuits(text):
    """Every .subckt as (ports, [instances]); instances are (name, nodes, subcircuit)."""
    subcircuits, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise StressError(f".subckt {words[1] if len(words) > 1 else ''} inside .subckt {current}")
            if len(words) < 2:
                raise StressError("a .subckt without a name")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            subcircuits[current] = (ports, [])
        elif key == ".ends":
            if current is None:
                raise StressError(".ends without .subckt")
            current = None
        elif current is not None and key.startswith("x"):
            name, nodes, model = instance_words(line)
            subcircuits[current][1].append((name.lower(), [node.lower() for node in nodes], model.lower()))
    if current is not None:
        raise StressError(f".subckt {current} has no .ends")
    return subcircuits


def top_instances(text, subcircuits):
    """X lines outside any .subckt whose subcircuit is one of the project's."""
    found, inside = [], 0
    for line in logical_lines(text):
        key = line.split()[0].lower()
        if key == ".subckt":
            inside += 1
        elif key == ".ends":
            inside -= 1
        elif inside == 0 and key.startswith("x"):
            name, nodes, model = instance_words(line)
            if model.lower() in subcircuits:
                found.append((name.lower(), [node.lower() for node in nodes], model.lower()))
    return found


def flatten(subcircuits, instance, net_of=None, path=""):
    """Yield (device path, model, terminal nets) for every kit device below an instance."""
    name, nodes, model = instance
    here = f"{path}.{name}" if path else name
    ports, children = subcircuits[model]
    if len(ports) != len(nodes):
        raise StressError(f"{here}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
    mapping = dict(zip(ports, (net_of(node) if net_of else node for node in nodes)))

    def resolve(node):
        if node in GROUND:
            return "0"
        return mapping.get(node, f"{here}.{node}")

    for child in children:
        child_name, child_nodes, child_model = child
        if child_model in subcircuits:
            yield from flatten(subcircuits, child, resolve, here)
        else:
            yield f"{here}.{child_name}", child_model, [resolve(node) for node in child_nodes]


def devices(netlist_text, stimulus_text):
    subcircuits = read_subcircuits(netlist_text)
    tops = top_instances(stimulus_text, subcircuits)
    if not tops:
        raise StressError("the stimulus deck instantiates none of the project's subcircuits")
    found = []
    for top in tops:
        for device, model, nets in flatten(subcircuits, top, lambda node: "0" if node in GROUND else node):
            if not ANY_MOSFET.match(model):
                continue
            if len(nets) < 4:
                raise StressError(f"{device}: a MOSFET with {len(nets)} terminals")
            found.append((device, model, nets[:4]))
    return found


# ------------------------------------------------------------------------------
#  Stress from waveforms
# ------------------------------------------------------------------------------

def wave(table, net):
    if net == "0":
        return np.zeros_like(table["time"])
    if net not in table:
        raise StressError(f"no waveform for net {net}")
    return table[net]


def worst_pair(table, found):
    """Largest |V(a) - V(b)| over time and over every terminal pair of every thin MOSFET."""
    best = None
    for device, model, nets in found:
        if not THIN_MOSFET.match(model):
            continue
        waves = [wave(table, net) for net in nets]
        for (first, wave_a), (second, wave_b) in itertools.combinations(zip(TERMINALS, waves), 2):
            index = int(np.argmax(np.abs(wave_a - wave_b)))
            value = float(abs(wave_a[index] - wave_b[index]))
            if best is None or value > best[0]:
                best = (value, device, f"{first}{second}", float(table["time"][index]))
    if best is None:
        raise StressError("no 1.8 V MOSFET in the circuit")
    return best


def worst_well_forward(table, found):
    """Largest V(body) - V(source or drain) of any NMOS, thick ones included."""
    best = None
    for device, model, nets in found:
        if not ANY_NMOS.match(model):
            continue
        drain, _, source, body = (wave(table, net) for net in nets)
        forward = body - np.minimum(drain, source)
        index = int(np.argmax(forward))
        if best is None or forward[index] > best[0]:
            best = (float(forward[index]), device, float(table["time"][index]))
    return best


def substrate_nplus(found):
    """(net, device) for every n+ diffusion in the substrate and every n-well.

    The n+ nodes are the drain and source of each NMOS whose body is ground,
    of any model; an NMOS with any other body sits in its own p-well.  The
    n-wells are the bodies of the PMOS.
    """
    nodes = []
    for device, model, nets in found:
        drain, _, source, body = nets
        if ANY_NMOS.match(model) and body == "0":
            nodes += [(drain, device), (source, device)]
        elif ANY_PMOS.match(model):
            nodes.append((body, device))
    return nodes


def lowest_substrate_nplus(table, found):
    """Lowest voltage over time of any substrate n+ node or n-well, as (value, net, device, time)."""
    best = None
    for net, device in substrate_nplus(found):
        values = wave(table, net)
        index = int(np.argmin(values))
        if best is None or values[index] < best[0]:
            best = (float(values[index]), net, device, float(table["time"][index]))
    if best is None:
        raise StressError("no n+ diffusion in the substrate and no n-well in the circuit")
    return best


# ------------------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------------------

def read_inlined(path, root, parents=()):
    """A file's lines with the project's .include files read in and $ROOT filled in."""
    if path in parents:
        raise StressError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace("$ROOT", str(root)).splitlines():
        words = line.split(None, 1)
        if words and words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise StressError(f"{path}: .include without a file")
            target = words[1].strip().strip("'\"")
            local = path.parent / target
            lines += read_inlined(local if local.exists() else root / target, root, (*parents, path))
        else:
            lines.append(line)
    return lines


def stimulus_body(path, root):
    """The stimulus deck less its title, .control block and .end, with the
    project's includes read in; also its first tran line and any stop lines,
    which end the run where the deck's own run ends."""
    body, control, tran, stops = [], False, None, []
    for line in read_inlined(path, root)[1:]:
        word = line.strip().split()[0].lower() if line.strip() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            if word == "tran" and tran is None:
                tran = line.strip()
            elif word == "stop":
                stops.append(line.strip())
        elif word == ".end":
            break
        else:
            body.append(line)
    if tran is None:
        raise StressError(f"{path}: no tran line in its .control block")
    return "\n".join(body), "\n".join([*stops, tran])


def write_deck(folder, header, netlist, body, tran, nets, kit_cells):
    stop_nets = [net for net in re.findall(r"v\(([^)]+)\)", tran) if net not in nets]
    saved = " ".join(f"v({net})" for net in [*nets, *stop_nets])
    parameters = "".join(f".param {name[len('SIGNOFF_'):].lower()}={value}\n"
                         for name, value in sorted(os.environ.items())
                         if name.startswith("SIGNOFF_") and re.fullmatch(r"-?[\d.]+(e-?\d+)?", value))
    includes = "".join(f".include {path}\n" for path in (header, netlist, kit_cells))
    deck = (f"stress: every 1.8 V MOSFET from power-up\n{includes}{body}\n{parameters}"
            f".save {saved}\n"
            f".control\nset num_threads=1\n{tran}\nset wr_singlescale\nset wr_vecnames\n"
            f"wrdata {folder / 'stress.dat'} {saved}\n.endc\n.end\n")
    path = folder / "stress.sp"
    path.write_text(deck)
    return path


def column_names(nets):
    return {net: f"v({net})" for net in nets}


def main(arguments):
    if len(arguments) != 1:
        print("usage: stress.py STIMULUS_DECK", file=sys.stderr)
        return 2
    try:
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"):
            if not os.environ.get(key):
                raise StressError(f"{key} is not set")
        root = pathlib.Path.cwd()
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        stimulus = pathlib.Path(arguments[0])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        body, tran = stimulus_body(stimulus, root)
        found = devices(netlist.read_text() + "\n" + body, body)
        nets = sorted({net for _, _, terminals in found for net in terminals if net != "0"})
        kit_cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], netlist, body, tran, nets, kit_cells)
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
        (folder / "stress.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"(?im)^\s*error", run.stdout + run.stderr):
            raise StressError(f"ngspice failed (exit {run.returncode}); see {folder / 'stress.log'}")
        names = column_names(nets)
        table = measure.read_table(folder / "stress.dat", ["time", *names.values()])
        waves = {"time": table["time"], **{net: table[column] for net, column in names.items()}}
        value, device, pair, at = worst_pair(waves, found)
        forward = worst_well_forward(waves, found)
        substrate = lowest_substrate_nplus(waves, found)
    except (StressError, measure.MeasureError, OSError) as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    thin = sum(1 for _, model, _ in found if THIN_MOSFET.match(model))
    print(f"stress: {thin} thin MOSFETs of {len(found)} devices; worst {device} pair {pair} at {at * 1e6:.3f} us")
    if forward is not None:
        print(f"stress: largest body forward bias {forward[0]:.3f} V at {forward[1]}, {forward[2] * 1e6:.3f} us")
        print(f"max_well_forward = {forward[0]:.6g}")
    print(f"stress: lowest substrate n+ or n-well {substrate[0]:.3f} V on {substrate[1]} at {substrate[2]}, "
          f"{substrate[3] * 1e6:.3f} us")
    print(f"max_pair = {value:.6g}")
    print(f"min_substrate_nplus = {substrate[0]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
