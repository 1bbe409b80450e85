#!/usr/bin/env python3
# ====================================================================
# linear.py
# Linearised noise equation along the noiseless conversion
# ====================================================================

import bisect
import json
import math
import os
import sys

import common

# Integration step of the covariance equation
STEP_S = 1e-12


# --------------------------------------------------------------------
# Small dense matrices
# --------------------------------------------------------------------

def identity(size):
    return [[1.0 if row == column else 0.0 for column in range(size)] for row in range(size)]


def inverse(matrix):
    size = len(matrix)
    work = [list(row) + identity(size)[index] for index, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if work[pivot][column] == 0.0:
            raise common.PostError("a capacitance or step matrix is singular")
        work[column], work[pivot] = work[pivot], work[column]
        lead = work[column][column]
        work[column] = [value / lead for value in work[column]]
        for row in range(size):
            factor = work[row][column]
            if row != column and factor != 0.0:
                work[row] = [a - factor * b for a, b in zip(work[row], work[column])]
    return [row[size:] for row in work]


def product(left, right):
    columns = list(zip(*right))
    return [[sum(a * b for a, b in zip(row, column)) for column in columns] for row in left]


def sandwich(outer, middle):
    """outer middle outer^T"""
    return product(product(outer, middle), [list(row) for row in zip(*outer)])


def combine(left, right, factor=1.0):
    return [[a + factor * b for a, b in zip(row, other)] for row, other in zip(left, right)]


def scaled(matrix, factor):
    return [[value * factor for value in row] for row in matrix]


def blend(times, matrices, time):
    """Linear interpolation between tabulated matrices, held at the ends."""
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        return matrices[0]
    if index >= len(times) - 1:
        return matrices[-1]
    share = (time - times[index]) / (times[index + 1] - times[index])
    return [[a + share * (b - a) for a, b in zip(row, other)]
            for row, other in zip(matrices[index], matrices[index + 1])]


# --------------------------------------------------------------------
# Covariance along the trajectory
# --------------------------------------------------------------------

def covariance(model, stop, sources_until=None, step=STEP_S):
    """Node-voltage covariance at stop.

    The state is the charge on each node, dQ/dt = -G C^-1 Q + noise, and
    its covariance P follows dP/dt = A P + P A^T + N with A = -G C^-1 and
    N the two-sided noise intensity. The trapezoidal step keeps the
    stationary variance of every mode exact, however stiff.
    """
    times = model["times"]
    size = len(model["nodes"])
    drift = [scaled(product(conductance, inverse(capacitance)), -1.0)
             for conductance, capacitance in zip(model["conductance"], model["capacitance"])]

    unit = identity(size)
    state = [[0.0] * size for _ in range(size)]
    count = max(1, int(round(stop / step)))
    step = stop / count
    earlier = blend(times, drift, 0.0)
    for index in range(count):
        later_time = (index + 1) * step
        later = blend(times, drift, later_time)
        implicit = inverse(combine(unit, later, -step / 2))
        transition = product(implicit, combine(unit, earlier, step / 2))
        middle = later_time - step / 2
        state = sandwich(transition, state)
        if sources_until is None or middle <= sources_until:
            state = combine(state, sandwich(implicit, intensity(model, middle)), step)
        earlier = later
    return sandwich(inverse(blend(times, model["capacitance"], stop)), state)


def intensity(model, time):
    """Two-sided noise intensity matrix of every device at one instant."""
    size = len(model["nodes"])
    matrix = [[0.0] * size for _ in range(size)]
    for device in model["devices"]:
        density = one_sided(model, device, time) / 2
        ends = [(index, sign) for index, sign in device["incidence"]]
        for row, first in ends:
            for column, second in ends:
                matrix[row][column] += first * second * density
    return matrix


def one_sided(model, device, time):
    """One-sided current noise density from the device's envelope."""
    times = model["envelope_times"]
    amplitudes = device["envelope"]
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        value = amplitudes[0]
    elif index >= len(times) - 1:
        value = amplitudes[-1]
    else:
        share = (time - times[index]) / (times[index + 1] - times[index])
        value = amplitudes[index] + share * (amplitudes[index + 1] - amplitudes[index])
    return 2 * model["noise_step"] * value * value


def output_variance(model, stop, sources_until=None, step=STEP_S):
    matrix = covariance(model, stop, sources_until, step)
    index = {name: position for position, name in enumerate(model["nodes"])}
    positive, negative = model["output"]
    variance = matrix[index[positive]][index[positive]]
    if negative is not None:
        variance += matrix[index[negative]][index[negative]] - 2 * matrix[index[positive]][index[negative]]
    return variance


# --------------------------------------------------------------------
# Tables
# --------------------------------------------------------------------

def read_model(folder):
    """The model the transient-noise bench leaves in its run folder."""
    path = os.path.join(folder, "linear.json")
    try:
        with open(path) as handle:
            settings = json.load(handle)
    except (OSError, ValueError) as error:
        raise common.PostError(f"cannot read {path}: {error}")
    for key in ("nodes", "devices", "output", "sample", "noise_step"):
        if key not in settings:
            raise common.PostError(f"{path} has no entry {key}")
    nodes = settings["nodes"]
    if not nodes or len(set(nodes)) != len(nodes):
        raise common.PostError(f"{path}: the node list is empty or repeats a node")
    output = settings["output"]
    if len(output) != 2 or output[0] not in nodes or (output[1] is not None and output[1] not in nodes):
        raise common.PostError(f"{path}: the output {output} is not a pair of listed nodes")

    # admittance at each instant
    admittance_path = os.path.join(folder, "admittance.dat")
    columns = ["time", "row", "column", "conductance", "capacitance"]
    table = common.read_table(admittance_path, columns)
    size = len(nodes)
    times = []
    entries = {}
    for time, row, column, conductance, capacitance in zip(*(table[name] for name in columns)):
        if row != int(row) or column != int(column) or not (0 <= row < size and 0 <= column < size):
            raise common.PostError(f"{admittance_path}: entry ({row:g}, {column:g}) lies outside "
                                   f"{size} nodes")
        if not times or time != times[-1]:
            if times and time < times[-1]:
                raise common.PostError(f"{admittance_path}: time runs backwards at {time:g} s")
            times.append(time)
            entries[time] = ({}, {})
        entries[time][0][(int(row), int(column))] = conductance
        entries[time][1][(int(row), int(column))] = capacitance
    if len(times) < 2:
        raise common.PostError(f"{admittance_path} holds fewer than two instants")
    conductance, capacitance = [], []
    for time in times:
        found_g, found_c = entries[time]
        if len(found_g) != size * size:
            raise common.PostError(f"{admittance_path}: the matrix at {time:g} s holds "
                                   f"{len(found_g)} of {size * size} entries")
        conductance.append([[found_g[(row, column)] for column in range(size)] for row in range(size)])
        capacitance.append([[found_c[(row, column)] for column in range(size)] for row in range(size)])

    # envelopes of the noise currents
    envelope_path = os.path.join(folder, "envelope.dat")
    names = [device["name"] for device in settings["devices"]]
    envelope = common.read_table(envelope_path, ["time"] + names)
    common.check_time(envelope_path, envelope["time"])
    devices = []
    for device in settings["devices"]:
        incidence = []
        for node, sign in ((device["d"], 1.0), (device["s"], -1.0)):
            if node in nodes:
                incidence.append((nodes.index(node), sign))
        if any(value < 0 for value in envelope[device["name"]]):
            raise common.PostError(f"{envelope_path}: the envelope of {device['name']} is negative")
        devices.append({"name": device["name"], "incidence": incidence,
                        "envelope": envelope[device["name"]]})

    if settings["sample"] <= 0 or settings["noise_step"] <= 0:
        raise common.PostError(f"{path}: the sample time and the noise step must be positive")
    return {"nodes": nodes, "times": times, "conductance": conductance,
            "capacitance": capacitance, "devices": devices, "output": output,
            "envelope_times": envelope["time"], "noise_step": settings["noise_step"],
            "sample": settings["sample"], "sources_until": settings.get("sources_until")}


def figures(model):
    variance = output_variance(model, model["sample"])
    if variance <= 0:
        raise common.PostError(f"the linearised variance came out as {variance:g} V^2")
    result = [("vn_lin_uv", math.sqrt(variance) * 1e6)]
    if model["sources_until"] is not None:
        early = output_variance(model, model["sample"], model["sources_until"])
        result.append(("vn_lin_reset_uv", math.sqrt(max(early, 0.0)) * 1e6))
    return result


def main():
    if len(sys.argv) != 2:
        raise common.PostError("usage: linear.py RUN_FOLDER")
    return figures(read_model(sys.argv[1]))


if __name__ == "__main__":
    common.run("linear", main)
