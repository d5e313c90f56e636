import re

import numpy as np

from measure import MeasureError

MOS = re.compile(r"sky130_fd_pr__[np]fet_")
KIT_PRIMITIVE = "sky130_fd_pr__"


def logical_lines(text):
    """SPICE lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("continuation line with nothing before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def instance_parts(line):
    line = re.sub(r"'[^']*'|\{[^}]*\}", "x", line)
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3:
        raise MeasureError(f"unreadable instance: {line}")
    return positional[0], positional[1:-1], positional[-1]


def parse_subckts(text):
    """Subcircuits of a netlist as name -> (ports, [(instance, nodes, cell)])."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0]
        if word == ".subckt":
            tokens = [token for token in line.split()[1:] if "=" not in token]
            current = tokens[0]
            subckts[current] = (tokens[1:], [])
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            subckts[current][1].append(instance_parts(line))
    return subckts


def flatten(subckts, top_instance, top_nodes, cell):
    """MOS devices under one instance as (path, drain, gate, source, bulk), with
    ngspice's hierarchical node names."""
    if cell not in subckts:
        raise MeasureError(f"no subcircuit {cell}")
    ports, instances = subckts[cell]
    if len(ports) != len(top_nodes):
        raise MeasureError(f"{top_instance}: {len(top_nodes)} nodes for {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, top_nodes))

    def net(name):
        if name in mapping:
            return mapping[name]
        if name in ("0", "gnd"):
            return "0"
        return f"{top_instance}.{name}"

    devices = []
    for name, nodes, child in instances:
        path = f"{top_instance}.{name}"
        if MOS.match(child):
            if len(nodes) != 4:
                raise MeasureError(f"{path}: a MOS device needs 4 nodes")
            devices.append((path, *[net(node) for node in nodes]))
        elif child.startswith(KIT_PRIMITIVE):
            continue
        else:
            devices.extend(flatten(subckts, path, [net(node) for node in nodes], child))
    return devices


def worst_stress(devices, voltages):
    """Largest |VGS|, |VGD| and |VDS| of every device over the record.
    voltages maps a node name to its waveform; node 0 is ground."""
    def wave(node):
        if node == "0":
            return 0.0
        for key in (f"v({node})", node):
            if key in voltages:
                return voltages[key]
        raise MeasureError(f"no waveform for node {node}")

    results = []
    for path, drain, gate, source, _ in devices:
        vd, vg, vs = wave(drain), wave(gate), wave(source)
        results.append((path,
                        float(np.max(np.abs(np.asarray(vg - vs)))),
                        float(np.max(np.abs(np.asarray(vg - vd)))),
                        float(np.max(np.abs(np.asarray(vd - vs))))))
    return results


def over_limit(results, limit):
    """Devices whose largest VGS, VGD or VDS passes limit, worst first."""
    over = [row for row in results if max(row[1:]) > limit]
    return sorted(over, key=lambda row: max(row[1:]), reverse=True)
