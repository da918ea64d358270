"""Largest voltage across any terminal pair of any device, from a transient record."""

import itertools
import re

import numpy as np

MOS_TERMINALS = ("d", "g", "s", "b")
CAP_TERMINALS = ("c0", "c1")
GROUND = {"0", "gnd"}


class StressError(ValueError):
    pass


def device_kind(model):
    model = model.lower()
    if re.search(r"__[np]fet_", model):
        return MOS_TERMINALS
    if "__cap_mim" in model:
        return CAP_TERMINALS
    return None


def _statements(text):
    statements = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise StressError("a continuation line comes first")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return [statement.lower().split() for statement in statements]


def subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, [(device, model, nodes)])}."""
    cells = {}
    current = None
    for words in _statements(text):
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends outside a subcircuit")
            current = None
        elif current is not None and words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise StressError(f"instance {words[0]} has no nodes")
            model, nodes = positional[-1], positional[:-1]
            terminals = device_kind(model)
            if terminals is None:
                continue
            if len(nodes) != len(terminals):
                raise StressError(f"{words[0]} ({model}) has {len(nodes)} nodes, {len(terminals)} expected")
            cells[current][1].append((words[0], model, nodes))
    if current is not None:
        raise StressError(f"subcircuit {current} is not closed")
    return cells


def instances(text, cell):
    """Top-level instances of a cell as {instance: [nodes]}."""
    found = {}
    for words in _statements(text):
        if words[0].startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if positional and positional[-1] == cell.lower():
                found[words[0]] = positional[:-1]
    return found


def flatten(cells, cell, instance, nodes):
    """Devices of one instance with their terminals named as in the top level."""
    if cell not in cells:
        raise StressError(f"no subcircuit {cell}")
    ports, devices = cells[cell]
    if len(ports) != len(nodes):
        raise StressError(f"{instance} connects {len(nodes)} nodes to the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nodes))

    def outer(node):
        if node in GROUND:
            return "0"
        return names.get(node, f"{instance}.{node}")

    flat = []
    for device, model, terminals in devices:
        flat.append((f"{instance}.{device}", model, [outer(node) for node in terminals]))
    return flat


def worst(waves, devices, vdd):
    """Return (ratio, device, pair, index) of the largest |v| / vdd over every terminal pair."""
    if not vdd > 0:
        raise StressError("vdd must be positive")
    if not devices:
        raise StressError("no devices to check")

    lengths = {np.asarray(wave).shape for wave in waves.values()}
    if len(lengths) != 1:
        raise StressError("the waves differ in length")

    def wave(node):
        if node == "0":
            return 0.0
        if node not in waves:
            raise StressError(f"node {node} is not in the record")
        return np.asarray(waves[node], dtype=float)

    best = (-1.0, None, None, None)
    for device, model, nodes in devices:
        terminals = device_kind(model)
        for (first, first_node), (second, second_node) in itertools.combinations(zip(terminals, nodes), 2):
            across = np.abs(wave(first_node) - wave(second_node))
            if np.ndim(across) == 0:
                continue
            if not np.all(np.isfinite(across)):
                raise StressError(f"non-finite voltage on {device}")
            index = int(np.argmax(across))
            if across[index] > best[0]:
                best = (float(across[index]), device, f"{first}-{second}", index)
    if best[1] is None:
        raise StressError("no terminal pair was checked")
    return best[0] / vdd, best[1], best[2], best[3]
