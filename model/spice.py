"""Reading what ngspice wrote: wrdata tables and 'print all' listings of an operating point.

Every reader is strict: a missing file, a wrong number of columns, a non-finite number or an empty
table raises ModelError, so a bench built on them can never take a garbled run for a result.
"""
import math
import os
import re
import warnings

import numpy as np

from . import ModelError


def table(path, columns):
    """A wrdata table as a float array of shape (rows, columns)."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file (the simulation wrote nothing)")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")          # an empty file warns; here it is an error
            data = np.loadtxt(path, ndmin=2)
    except (ValueError, UserWarning) as err:
        raise ModelError(f"{path}: not a table of numbers ({err})") from err
    if data.shape[0] == 0 or data.shape[1] != columns:
        raise ModelError(f"{path}: {data.shape[0]} rows of {data.shape[1] if data.size else 0} columns, "
                         f"expected {columns} columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not a finite number")
    return data


def complex_table(path, count):
    """A wrdata table of `count` complex vectors of an AC run: (frequency, [vectors])."""
    data = table(path, 3 * count)
    f = data[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ModelError(f"{path}: frequencies are not positive and rising")
    return f, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def real_table(path, count):
    """A wrdata table of `count` real vectors: (abscissa, [vectors])."""
    data = table(path, 2 * count)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def op_control(path):
    """The control lines of an operating point whose node voltages operating_point(path) reads, at 12
    digits (the node sets of the later decks start from them)."""
    return f"""op
set numdgt=12
print all > {path}"""


def operating_point(path):
    """The node voltages of a 'print all > file' listing of an op plot, as {node: volts}. Branch
    currents and device-internal quantities (names with '#') are left out."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file (the operating point wrote nothing)")
    nodes = {}
    for line in open(path):
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if "#" in name:
            continue
        try:
            volts = float(value)
        except ValueError as err:
            raise ModelError(f"{path}: {name} = {value} is not a number") from err
        if not math.isfinite(volts):
            raise ModelError(f"{path}: {name} = {value} is not finite")
        nodes[name] = volts
    if len(nodes) < 10:
        raise ModelError(f"{path}: only {len(nodes)} node voltages listed")
    return nodes


def nodesets(nodes, leave=()):
    """.nodeset lines that start a later solve at an operating point already found, but none on the
    nodes named in leave (lower case)."""
    return "\n".join(f".nodeset v({name})={volts:.12g}" for name, volts in sorted(nodes.items())
                     if name.lower() not in leave)


def source_nodes(deck):
    """The top-level nodes of a deck that a voltage source ties to ground (V<name> <node> 0 ...), in
    lower case. Such a node needs no node set, and KLU refuses one on a node that only sources and
    inductors touch, since no matrix entry of its own exists there (the fixture's supply nodes)."""
    held, depth = set(), 0
    for line in deck.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            depth += 1
        elif words[0].lower() == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "vV" and len(words) > 2 and words[2] == "0":
            held.add(words[1].lower())
    return held
