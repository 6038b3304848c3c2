"""Threshold mismatch of block copies."""

import re

import numpy as np

SIGMA_ONE_FIN_V = 0.015


class Subcircuit:
    def __init__(self, name, ports, lines):
        self.name = name
        self.ports = ports
        self.lines = lines

    def devices(self):
        """Index and fin count of every device line."""
        found = []
        for index, line in enumerate(self.lines):
            first = line.split()[0].upper()
            if first.startswith(("M", "X")):
                raise ValueError(f"{self.name}: {line.split()[0]} takes no per-instance mismatch here")
            if not first.startswith("N"):
                continue
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise ValueError(f"{self.name}: {line.split()[0]} already sets delvtrand")
            fins = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.IGNORECASE)
            if not fins or int(fins.group(1)) < 1:
                raise ValueError(f"{self.name}: {line.split()[0]} has no numeric fin count")
            found.append((index, int(fins.group(1))))
        return found

    def copy(self, name, offsets):
        """Text of the subcircuit under a new name, each device's threshold offset in volts."""
        devices = self.devices()
        if len(offsets) != len(devices):
            raise ValueError(f"{self.name}: {len(offsets)} offsets for {len(devices)} devices")
        lines = list(self.lines)
        for (index, _), offset in zip(devices, offsets):
            lines[index] = f"{lines[index]} delvtrand={offset:.6e}"
        return "\n".join([f".subckt {name} {' '.join(self.ports)}", *lines, f".ends {name}"])


def subcircuits(text):
    """Subcircuits of a netlist by lower-case name, comments dropped and continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current.name} has no .ends")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1].lower(), ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current.name} has no .ends")
    return found


def draw(seed, cells, instances, scope):
    """Threshold offsets of every device of one copy, by instance, from the copy's own seed.

    instances lists (instance, cell) in the order of the draw, and scope
    names the cells whose offsets are kept. Every device is drawn whatever
    the scope, so a scope keeps the same values on the devices that it
    leaves on, and two lists that share their first instances give those
    instances the same values.
    """
    rng = np.random.default_rng(seed)
    offsets = {}
    for instance, cell in instances:
        fins = np.array([count for _, count in cells[cell].devices()], dtype=float)
        values = rng.standard_normal(fins.size) * SIGMA_ONE_FIN_V / np.sqrt(fins)
        offsets[instance] = values if cell in scope else np.zeros(fins.size)
    return offsets


def local_cell(cells, cell, name, values):
    """Definition and name of a cell for one instance: its own copy where it has offsets, else the cell itself."""
    if np.any(values != 0):
        return cells[cell].copy(name, values), name
    return "", cells[cell].name


def connect(cell, ports, nets, what):
    """Nets of a cell's ports in the cell's own port order, by port name."""
    unknown = [port for port in ports if port.upper() not in nets]
    if unknown:
        raise ValueError(f"{cell} has ports {unknown} that the {what} does not drive")
    return " ".join(nets[port.upper()] for port in ports)
