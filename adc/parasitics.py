"""Capacitance on the trim bridge nodes, read from the cell netlist that a bench simulates."""

import re

from adc import measure

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}
HALVES = ("xseta_xhalfp", "xseta_xhalfn", "xsetb_xhalfp", "xsetb_xhalfn")


def value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnuma]?)f?", text.lower())
    if not match:
        raise measure.MeasurementError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subcircuit(netlist, name):
    lines = netlist.replace("\n+", " ").splitlines()
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(words)
    return None


def node_capacitance(body, node, exclude=()):
    """Sum of the plain capacitors on node, leaving out those whose other end is in exclude."""
    total = 0.0
    for words in body:
        if not words or words[0][0].lower() != "c" or len(words) < 4:
            continue
        ends = words[1:3]
        if node not in ends:
            continue
        other = ends[1] if ends[0] == node else ends[0]
        if other in exclude:
            continue
        total += value(words[3])
    return total


def bridge_capacitance(netlist):
    """Extracted capacitance on each half's bridge node, in fF, in total and without the
    coupling to the half's own trim bottom plates (which scales with the units like the array).

    A netlist with the core still schematic gives the capacitor set's own wire estimate.
    """
    core = subcircuit(netlist, "mdac_core")
    if core is not None and any(f"{half}_bridge" in words for words in core for half in HALVES):
        result = {}
        for half in HALVES:
            node = f"{half}_bridge"
            bits = {f"{half}_bit{bit}" for bit in range(6)}
            result[half] = (1e15 * node_capacitance(core, node), 1e15 * node_capacitance(core, node, bits))
        return "extracted", result
    half = subcircuit(netlist, "capset_half")
    if half is None:
        raise measure.MeasurementError("the netlist holds neither an extracted mdac_core nor capset_half")
    estimate = 1e15 * node_capacitance(half, "bridge")
    if estimate <= 0:
        raise measure.MeasurementError("capset_half has no capacitance on its bridge node")
    return "schematic", {name: (estimate, estimate) for name in HALVES}
