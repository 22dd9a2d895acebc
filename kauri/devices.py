"""Device terminals from a SPICE netlist and the largest voltage across any two of them."""

from dataclasses import dataclass
from itertools import combinations
import re

import numpy as np


class DeviceError(RuntimeError):
    """A netlist or waveform that can't give a device voltage."""


MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
MIM = re.compile(r"^sky130_fd_pr__cap_mim_m3_[12]$")
GROUND = {"0", "gnd"}


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # mos, mim or c
    model: str
    nodes: tuple


# NETLIST TEXT

def logical_lines(text):
    """Lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.lower().split("\n"):
        line = re.split(r"\s\$\s|\s\$$|;", raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError(f"continuation with nothing to continue: {raw.strip()[:60]!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    """Subcircuits as name -> (ports, body lines)."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise DeviceError(f"subcircuit {words[1]} opens inside {current}")
            if len(words) < 2:
                raise DeviceError("a .subckt line without a name")
            current = words[1]
            subckts[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if current is None:
                raise DeviceError(".ends without .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise DeviceError(f"subcircuit {current} has no .ends")
    return subckts


def instance(line):
    words = line.replace(" = ", "=").split()
    first_parameter = next((i for i, w in enumerate(words) if "=" in w), len(words))
    if first_parameter < 3:
        raise DeviceError(f"instance with too few nodes: {line[:60]!r}")
    return words[0], words[1:first_parameter - 1], words[first_parameter - 1]


# FLATTENING

def flatten(top_lines, subckts, prefix="", ports=None, depth=0):
    """Every MOSFET, MIM and plain capacitor below top_lines, with ngspice's hierarchical node names."""
    if depth > 20:
        raise DeviceError("subcircuits nest more than 20 deep")
    ports = ports or {}

    def net(node):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        return prefix + node

    devices = []
    for line in top_lines:
        if line.startswith("."):
            continue
        letter = line[0]
        if letter == "c":
            words = line.split()
            if len(words) < 3:
                raise DeviceError(f"capacitor with too few nodes: {line[:60]!r}")
            devices.append(Device(prefix + words[0], "c", "c", (net(words[1]), net(words[2]))))
        elif letter == "x":
            name, nodes, model = instance(line)
            nodes = tuple(net(node) for node in nodes)
            full = prefix + name
            if MOSFET.match(model):
                if len(nodes) != 4:
                    raise DeviceError(f"{full}: a MOSFET needs 4 nodes, not {len(nodes)}")
                devices.append(Device(full, "mos", model, nodes))
            elif MIM.match(model):
                if len(nodes) != 2:
                    raise DeviceError(f"{full}: a MIM capacitor needs 2 nodes, not {len(nodes)}")
                devices.append(Device(full, "mim", model, nodes))
            elif model in subckts:
                inner_ports, body = subckts[model]
                if len(inner_ports) != len(nodes):
                    raise DeviceError(f"{full}: {model} has {len(inner_ports)} ports, given {len(nodes)}")
                devices += flatten(body, subckts, full + ".", dict(zip(inner_ports, nodes)), depth + 1)
            elif not model.startswith("sky130_fd_pr__"):
                raise DeviceError(f"{full}: no subcircuit {model}")
    return devices


def input_devices(devices, nodes):
    """Devices on the given nodes or one capacitor beyond them (the input devices of an AC-coupled stage)."""
    start = set(nodes)
    reach = set(start)
    for device in devices:
        if device.kind in ("mim", "c") and start.intersection(device.nodes):
            reach.update(device.nodes)
    reach.discard("0")
    return [d for d in devices if d.kind != "c" and reach.intersection(d.nodes)]


# TERMINAL VOLTAGES

def _wave(waves, node, length):
    if node == "0":
        return np.zeros(length)
    for key in (node, f"v({node})"):
        if key in waves:
            values = np.asarray(waves[key], float)
            if values.shape != (length,):
                raise DeviceError(f"waveform {node} has {values.size} points, time has {length}")
            if not np.all(np.isfinite(values)):
                raise DeviceError(f"waveform {node} holds a value that is not finite")
            return values
    raise DeviceError(f"no waveform for node {node}")


def max_terminal_voltage(devices, waves, start=None):
    """Largest |V(a) - V(b)| over time and every terminal pair of every MOSFET and MIM.

    Returns (volts, device name, node a, node b, time). waves maps node names, plain or as v(name),
    and 'time' to arrays; samples before start are left out.
    """
    checked = [d for d in devices if d.kind in ("mos", "mim")]
    if not checked:
        raise DeviceError("no MOSFET or MIM to check")
    if "time" not in waves:
        raise DeviceError("the waveforms have no time column")
    time = np.asarray(waves["time"], float)
    keep = np.ones(time.size, bool) if start is None else time >= start
    if time.size < 1 or not keep.any():
        raise DeviceError("no samples in the window")
    worst = None
    for device in checked:
        for a, b in combinations(sorted(set(device.nodes)), 2):
            difference = np.abs(_wave(waves, a, time.size) - _wave(waves, b, time.size))[keep]
            index = int(np.argmax(difference))
            if worst is None or difference[index] > worst[0]:
                worst = (float(difference[index]), device.name, a, b, float(time[keep][index]))
    if worst is None:
        worst = (0.0, checked[0].name, checked[0].nodes[0], checked[0].nodes[0], float(time[keep][0]))
    return worst


def needed_nodes(devices):
    """Every non-ground node of the MOSFETs and MIMs, sorted."""
    return sorted({n for d in devices if d.kind in ("mos", "mim") for n in d.nodes} - {"0"})
