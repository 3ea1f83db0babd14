import numpy as np

from . import extracted

BRANCHES = 9


class NetworkError(Exception):
    pass


def side_nets(side):
    return [f"bot_{side}{branch}" for branch in range(BRANCHES)] + [f"lowtop_{side}", f"top_{side}"]


def nodal_matrix(capacitors, nets):
    """Capacitance matrix of the nets, every other net an AC ground."""
    matrix = np.zeros((len(nets), len(nets)))
    for a, b, value in capacitors:
        if a == b:
            continue
        for near, far in ((a, b), (b, a)):
            if near in nets:
                row = nets.index(near)
                matrix[row, row] += value
                if far in nets:
                    matrix[row, nets.index(far)] -= value
    return matrix


def capacitance(path, side="p", cap="typ"):
    """Capacitance matrix of one side's bottom plates and top plates from an extracted array, the MIM at a
    capacitance corner; every other net is an AC ground."""
    try:
        parsed = extracted.netlist(path, cap)
    except extracted.NetlistError as error:
        raise NetworkError(str(error)) from None
    nets = side_nets(side)
    matrix = nodal_matrix(parsed.wiring + parsed.devices, nets)
    missing = [net for net, value in zip(nets, np.diag(matrix)) if not value > 0]
    if missing:
        raise NetworkError(f"{path}: no capacitance on {', '.join(missing)}")
    return nets, matrix


def step_response(matrix, conductance, drive, probe, times):
    """Response of node probe to a unit step of the source behind node drive in the RC network
    C dv/dt + G v = g e_drive u(t); floating nodes keep their charge."""
    try:
        lower = np.linalg.cholesky(matrix)
    except np.linalg.LinAlgError:
        raise NetworkError("the capacitance matrix is singular: a node has no capacitance to ground") from None
    inverse = np.linalg.inv(lower)
    symmetric = inverse @ conductance @ inverse.T
    rates, vectors = np.linalg.eigh((symmetric + symmetric.T) / 2)
    drive_vector = np.zeros(len(matrix))
    drive_vector[drive] = conductance[drive, drive]
    into = vectors.T @ (inverse @ drive_vector)
    out = (inverse.T @ vectors)[probe]
    active = rates > rates.max() * 1e-12
    weights = out[active] * into[active] / rates[active]
    return (weights[None, :] * (1 - np.exp(-np.outer(times, rates[active])))).sum(axis=1)


def tail_tau(times, values, fit):
    """Time constant fitted to the log of the distance from the final value, over the part of the tail whose
    distance lies between the two fractions of the whole step in fit."""
    final, initial = values[-1], values[0]
    step = final - initial
    if abs(step) < 1e-12:
        raise NetworkError("no step")
    remaining = (final - values) / step
    upper, lower = fit
    chosen = (remaining <= upper) & (remaining >= lower)
    chosen[:int(np.argmax(remaining <= upper))] = False
    if chosen.sum() < 5:
        raise NetworkError(f"fewer than 5 points of the tail between {upper:g} and {lower:g} of the step")
    slope, _ = np.polyfit(times[chosen], np.log(remaining[chosen]), 1)
    if not slope < 0:
        raise NetworkError("the tail does not decay")
    return -1 / slope


def sampling_tau(matrix, switch_ohm, plate_ohms, plate_loads, lowtop_ohm, top_load, fit, span=80e-9, points=8001):
    """Tail of the top plate as it tracks a step through the sampling switch, the bottom plates held at vcm
    through plate_ohms and loaded by plate_loads, the low-side top plate held through lowtop_ohm."""
    matrix = matrix.copy()
    conductance = np.zeros_like(matrix)
    for index, (ohms, load) in enumerate(zip(plate_ohms, plate_loads)):
        matrix[index, index] += load
        conductance[index, index] = 1 / ohms
    conductance[-2, -2] = 1 / lowtop_ohm
    conductance[-1, -1] = 1 / switch_ohm
    matrix[-1, -1] += top_load
    times = np.linspace(0, span, points)
    top = step_response(matrix, conductance, len(matrix) - 1, len(matrix) - 1, times)
    return tail_tau(times, top, fit)


def branch_tau(matrix, branch, rail_ohm, plate_ohms, plate_loads, top_load, fit, span=20e-9, points=20001):
    """Tail of one bottom plate as its rail switch drives it through rail_ohm, the other bottom plates held at vcm
    through plate_ohms, every plate loaded by plate_loads, and both top plates floating, the high-side one loaded by
    top_load."""
    if len(plate_ohms) != len(matrix) - 2 or len(plate_loads) != len(matrix) - 2:
        raise NetworkError(f"{len(plate_ohms)} plate resistances and {len(plate_loads)} loads given for "
                           f"{len(matrix) - 2} bottom plates")
    matrix = matrix.copy()
    conductance = np.zeros_like(matrix)
    for index, (ohms, load) in enumerate(zip(plate_ohms, plate_loads)):
        matrix[index, index] += load
        conductance[index, index] = 1 / (rail_ohm if index == branch else ohms)
    matrix[-1, -1] += top_load
    times = np.linspace(0, span, points)
    plate = step_response(matrix, conductance, branch, branch, times)
    return tail_tau(times, plate, fit)
