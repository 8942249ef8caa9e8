"""Largest voltage between any two terminals of any device of one subcircuit, from an ngspice wrdata file."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Terminal pairs of each device, in two figures: drain, gate and source (with capacitor and resistor
# terminals), and every pair that holds a bulk or well terminal. A cparasitic in a cell stands for a
# p-well's junction to its deep n-well, p side first; a junction that the level above adds is given
# with --junction.
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "cap_cmim": 2, "rsil": 3, "rppd": 3, "rhigh": 3,
             "cparasitic": 2}
MOS_PAIRS = [(0, 1), (0, 2), (1, 2)]
RESISTOR_PAIRS = [(0, 1), (0, 2), (1, 2)]
PAIRS = {"sg13_lv_nmos": MOS_PAIRS, "sg13_lv_pmos": MOS_PAIRS, "cap_cmim": [(0, 1)],
         "rsil": RESISTOR_PAIRS, "rppd": RESISTOR_PAIRS, "rhigh": RESISTOR_PAIRS}
BULK_PAIRS = {"sg13_lv_nmos": [(0, 3), (1, 3), (2, 3)], "sg13_lv_pmos": [(0, 3), (1, 3), (2, 3)],
              "cparasitic": [(0, 1)]}

# Junctions as (anode, cathode): p+ drain or source in an n-well, p-well under n+, p-well against
# its deep n-well
FORWARD = {"sg13_lv_nmos": [(3, 0), (3, 2)], "sg13_lv_pmos": [(0, 3), (2, 3)], "cparasitic": [(0, 1)]}


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_devices(text, cell):
    """Ports of the subcircuit and, for each device, its name and terminal nets."""
    ports, devices, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1].lower() == cell.lower():
                ports, inside = [word.lower() for word in words[2:]], True
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue
        if keyword[0] != "x":
            raise measure.MeasureError(f"{cell}: can't read '{line}'")
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model = nets.pop() if nets else ""
        if model not in TERMINALS or len(nets) != TERMINALS[model]:
            raise measure.MeasureError(f"{cell}: unknown device or terminal count in '{line}'")
        devices.append((keyword, model, nets))
    if ports is None:
        raise measure.MeasureError(f"no subcircuit {cell}")
    if not devices:
        raise measure.MeasureError(f"subcircuit {cell} has no devices")
    return ports, devices


# WAVEFORMS

def node(waves, name):
    """A node voltage, written either as v(name) or as name."""
    if f"v({name})" in waves:
        return waves[f"v({name})"]
    return measure.column(waves, name)


def net_wave(waves, instance, ports, connections, net):
    """Waveform of a net of one instance: a port takes the outer net, anything else instance.net."""
    if net in ports:
        outer = connections[ports.index(net)]
        if outer in ("0", "gnd"):
            return np.zeros_like(measure.column(waves, "time"))
        return node(waves, outer)
    return node(waves, f"{instance}.{net}")


def worst_stress(waves, instance, ports, connections, devices, start=0.0, pairs=None, signed=False):
    """(volts, device, net, net, time) of the largest terminal-to-terminal voltage after start.

    With signed set, only the first net above the second counts (forward bias of a junction).
    """
    pairs = PAIRS if pairs is None else pairs
    if len(connections) != len(ports):
        raise measure.MeasureError(f"{instance}: {len(connections)} nets for {len(ports)} ports")
    time = measure.column(waves, "time")
    window = time >= start
    if not np.any(window):
        raise measure.MeasureError(f"the record ends before {start:.4g} s")
    worst = (-np.inf, "", "", "", 0.0)
    for device, model, nets in devices:
        for first, second in pairs.get(model, []):
            if nets[first] == nets[second]:
                continue
            difference = (net_wave(waves, instance, ports, connections, nets[first])
                          - net_wave(waves, instance, ports, connections, nets[second]))[window]
            if not signed:
                difference = np.abs(difference)
            index = int(np.argmax(difference))
            if difference[index] > worst[0]:
                worst = (float(difference[index]), device, nets[first], nets[second], float(time[window][index]))
    return worst


def junction_stress(waves, anode, cathode, start=0.0):
    """(largest voltage either way, largest forward bias, its time) of a junction between two outer nets."""
    time = measure.column(waves, "time")
    window = time >= start
    if not np.any(window):
        raise measure.MeasureError(f"the record ends before {start:.4g} s")
    difference = (node(waves, anode) - node(waves, cathode))[window]
    index = int(np.argmax(difference))
    return float(np.max(np.abs(difference))), float(difference[index]), float(time[window][index])


def parse_instance(text):
    match = re.fullmatch(r"([\w.]+)=([\w.,]+)", text)
    if not match:
        raise measure.MeasureError(f"instance '{text}' is not NAME=net,net,...")
    return match.group(1).lower(), [net.lower() for net in match.group(2).split(",")]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--wave", required=True)
    parser.add_argument("--instance", action="append", required=True, help="NAME=net,net,... in port order")
    parser.add_argument("--junction", action="append", default=[],
                        help="NAME=anode,cathode: a well junction outside the cell, on outer nets")
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--name", default="stress_max_v")
    arguments = parser.parse_args(argv)
    try:
        text = Path(arguments.netlist).read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read {arguments.netlist}: {error}") from None
    ports, devices = read_devices(text, arguments.cell)
    waves = measure.read_waves(arguments.wave)
    figures = {arguments.name: -1.0, "bulk_max_v": -1.0, "forward_max_v": -np.inf}
    for instance, connections in map(parse_instance, arguments.instance):
        for figure, pairs, signed in ((arguments.name, PAIRS, False), ("bulk_max_v", BULK_PAIRS, False),
                                      ("forward_max_v", FORWARD, True)):
            found = worst_stress(waves, instance, ports, connections, devices, arguments.start, pairs, signed)
            print(f"{instance} {figure}: {found[0]:.4f} V on {found[1]} from {found[2]} to {found[3]}"
                  f" at {found[4] * 1e9:.3f} ns")
            figures[figure] = max(figures[figure], found[0])
    for name, nets in map(parse_instance, arguments.junction):
        if len(nets) != 2:
            raise measure.MeasureError(f"junction {name} needs an anode and a cathode")
        both, forward, when = junction_stress(waves, *nets, arguments.start)
        print(f"{name} junction from {nets[0]} to {nets[1]}: {both:.4f} V, forward {forward:.4f} V at {when * 1e9:.3f} ns")
        figures["bulk_max_v"] = max(figures["bulk_max_v"], both)
        figures["forward_max_v"] = max(figures["forward_max_v"], forward)
    measure.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"stress: {error}")
