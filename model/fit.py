"""Polynomial fits of the blocks' port currents, each kept inside its transistors' saturation."""

import math
import re

import numpy as np

# terms of orders 2 and 3 in three variables, "ijk" for u^i v^j w^k
ORDERS = tuple(f"{i}{j}{total - i - j}" for total in (2, 3) for i in range(total, -1, -1) for j in range(total - i, -1, -1))
DEGREE = 6
# The window's half-width is this share of the smallest Vds - Vdsat at the operating point.
# A corner of the cube moves all three ports at once, and a device's margin can fall by up to
# about three times the step of one port there.
SHARE = 0.3
WIDEST = 0.04
NARROWEST = 0.005
POINTS = 11
FET = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.I)


class FitError(Exception):
    pass


def window(margins, share=SHARE, widest=WIDEST, narrowest=NARROWEST):
    """Half-width of the sweep from each device's Vds - Vdsat at the operating point."""
    if not margins:
        raise FitError("no transistor bounds the fit window")
    for name, margin in margins.items():
        if not math.isfinite(margin):
            raise FitError(f"{name}: Vds - Vdsat is {margin}")
        if margin <= 0:
            raise FitError(f"{name} is out of saturation at the operating point "
                           f"(Vds - Vdsat = {1e3 * margin:.1f} mV), so no fit window stays inside it")
    name = min(margins, key=margins.get)
    half = min(widest, share * margins[name])
    if half < narrowest:
        raise FitError(f"{name} keeps only {1e3 * margins[name]:.1f} mV of Vds - Vdsat, which leaves a fit "
                       f"window of +-{1e3 * half:.1f} mV, under the +-{1e3 * narrowest:.0f} mV that the fit needs")
    return half


def check_saturation(margins, axes, half):
    """Refuse a sweep in which any device leaves saturation.

    margins maps a device to its Vds - Vdsat at each point, and axes maps each swept port to
    its voltage at the same points.
    """
    for name, values in margins.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise FitError(f"{name}: no Vds - Vdsat along the sweep")
        worst = int(np.argmin(values))
        if values[worst] < 0:
            where = ", ".join(f"{port} = {np.asarray(volts)[worst]:.4f} V" for port, volts in axes.items())
            raise FitError(f"the fit window +-{1e3 * half:.1f} mV takes {name} out of saturation "
                           f"(Vds - Vdsat = {1e3 * values[worst]:.1f} mV at {where})")


def polynomial(axes, values, centre, half, degree=DEGREE):
    """Second- and third-order coefficients of values over the swept ports about centre, by
    least squares over every term up to degree, in coordinates scaled by the half-width."""
    axes = [(np.asarray(axis, dtype=float) - middle) / half for axis, middle in zip(axes, centre)]
    values = np.asarray(values, dtype=float)
    terms = [powers for total in range(degree + 1) for powers in exponents(len(axes), total)]
    if any(np.ptp(axis) == 0 for axis in axes):
        raise FitError("the sweep does not move every port")
    if len(values) < 2 * len(terms):
        raise FitError(f"{len(values)} points for {len(terms)} terms")
    matrix = np.column_stack([np.prod([axis ** power for axis, power in zip(axes, powers)], axis=0)
                              for powers in terms])
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise FitError(f"the sweep's {len(values)} points do not fix {len(terms)} terms")
    found = dict(zip(terms, solution))
    return {order: float(found[tuple(int(digit) for digit in order)] / half ** sum(int(digit) for digit in order))
            for order in ORDERS}


def exponents(count, total):
    if count == 1:
        return [(total,)]
    return [(first, *rest) for first in range(total, -1, -1) for rest in exponents(count - 1, total - first)]


def transistors(netlist, cell):
    """Every kit transistor in one subcircuit of a netlist: name, model, drain, gate, source."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell.lower()
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) >= 5 and FET.match(nodes[4]):
                found.append({"name": words[0].lower(), "model": nodes[4].lower(),
                              "drain": nodes[0].lower(), "gate": nodes[1].lower(), "source": nodes[2].lower()})
    return found


def find(devices, cell, gate, drain=None, source=None):
    """The first transistor with its gate on one net and its drain or source on another,
    taken either way round, because extraction may swap a finger's drain and source."""
    channel = drain or source
    wanted, other = ("drain", "source") if drain else ("source", "drain")
    for side in (wanted, other):
        for device in devices:
            if device["gate"] == gate and device[side] == channel:
                return device
    raise FitError(f"no transistor in {cell} with its gate on {gate} and its {wanted} on {channel}")
