#!/usr/bin/env python3
# ====================================================================
# noise_tran.py
# Held-output noise from transient-noise runs
# ====================================================================

import bisect
import json
import math
import os
import re
import subprocess
import sys

import common
import linear

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

DECKS = {"rc":        "build/tvc/bench/noise_rc.spice",
         "converter": "build/tvc/bench/noise_tran.spice"}
TABLES = {"rc": "noise_rc.dat", "converter": "noise_tran.dat"}
RUNS = {"rc": (1600, 1600), "converter": (2, 400)}
TAPS = {"rc": 4, "converter": 1}

# trrandom grid against the stimulus corners, as a share of the step
GRID_OFFSET = 0.31

ENVELOPE_TOLERANCE = 0.02
ENVELOPE_GAP_S = 250e-12
ADMITTANCE_SWING_V = 0.02
ADMITTANCE_GAP_S = 250e-12
ADMITTANCE_LEAST_S = 10e-12
ADMITTANCE_HZ = 1e6

RC_AGREEMENT = 0.10
LINEAR_AGREEMENT = 0.20

# The schematic's converter has 8 state nodes; the extracted one some 300.
LINEAR_NODES_MOST = 64

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
FET = re.compile(r"sky130_fd_pr__[np]fet_\w+")


# --------------------------------------------------------------------
# Netlist and deck
# --------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise common.PostError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise common.PostError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def split_deck(text):
    """Circuit cards, control block and parameters of a netlisted bench.

    xschem writes its own copy of the converter after the control block;
    it is left out, because signoff supplies the netlist to simulate.
    """
    lines = text.splitlines()
    if not lines:
        raise common.PostError("the bench deck is empty")
    circuit, control, inside, depth = [], [], False, 0
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith(".subckt"):
            depth += 1
            continue
        if word.startswith(".ends"):
            depth -= 1
            continue
        if depth:
            continue
        if word == ".control":
            inside = True
        if inside:
            control.append(line)
        elif word not in (".end",) and not word.startswith("**"):
            circuit.append(line)
        if word == ".endc":
            inside = False
    if not control or control[-1].strip().lower() != ".endc":
        raise common.PostError("the bench deck has no complete control block")
    parameters = {}
    for card in cards("\n".join(circuit)):
        if card.lower().startswith(".param "):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", card[7:]):
                parameters[name.lower()] = value
    return circuit, control, parameters


def subcircuit(text, name):
    """Ports and cards of one subcircuit of a netlist."""
    found, ports, body = False, None, []
    for card in cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            found, ports = True, [word.lower() for word in words[2:] if "=" not in word]
            continue
        if found and words[0].lower().startswith(".ends"):
            return ports, body
        if found:
            body.append(card)
    raise common.PostError(f"the netlist holds no complete subcircuit {name}")


def devices(circuit, netlist):
    """Every transistor of the bench and of its converter, with probe names."""
    found = []
    top = cards("\n".join(circuit))
    for card in top:
        words = card.split()
        if len(words) > 5 and words[0][0] in "xX" and FET.fullmatch(words[5].lower()):
            found.append(device(words, words[0].lower(), lambda net: net.lower()))
    for card in top:
        words = card.split()
        if words[0].lower() == "xdut":
            if netlist is None:
                raise common.PostError("the bench holds the converter but no netlist was given")
            nets = [word.lower() for word in words[1:-1]]
            ports, body = subcircuit(netlist, words[-1].lower())
            if len(ports) != len(nets):
                raise common.PostError(f"the converter has {len(ports)} ports and the bench "
                                       f"connects {len(nets)}")
            outside = dict(zip(ports, nets))

            def place(net, outside=outside):
                net = net.lower()
                return outside.get(net, f"xdut.{net}")

            for inner in body:
                parts = inner.split()
                if len(parts) > 5 and parts[0][0] in "xX" and FET.fullmatch(parts[5].lower()):
                    found.append(device(parts, f"xdut.{parts[0].lower()}", place))
    kept = [entry for entry in found if entry["d"] != entry["s"]]
    if not kept:
        raise common.PostError("the bench and its converter hold no transistor")
    return kept


def device(words, path, place):
    model = words[5].lower()
    return {"name": path.replace(".", "_"), "path": path, "model": model,
            "d": place(words[1]), "g": place(words[2]), "s": place(words[3]),
            "b": place(words[4]), "parameters": " ".join(words[6:])}


def probe(entry, quantity):
    return f"@m.{entry['path']}.m{entry['model']}[{quantity}]"


def driven_nets(circuit):
    nets = {"0"}
    for card in cards("\n".join(circuit)):
        words = card.split()
        if words[0][0] in "vV" and len(words) > 3:
            nets.update(word.lower() for word in words[1:3])
    return nets


def sources(circuit):
    """Voltage sources of the bench, name and nets."""
    found = []
    for card in cards("\n".join(circuit)):
        words = card.split()
        if words[0][0] in "vV" and len(words) > 3:
            found.append((words[0].lower(), words[1].lower(), words[2].lower()))
    return found


def state_nodes(entries, circuit):
    driven = driven_nets(circuit)
    nodes = []
    for entry in entries:
        for net in (entry["d"], entry["g"], entry["s"], entry["b"]):
            if net not in driven and net not in nodes:
                nodes.append(net)
    return nodes


# --------------------------------------------------------------------
# Noise envelopes
# --------------------------------------------------------------------

def density(current, conductance, series, kelvin):
    """One-sided channel noise of a transistor, forward plus reverse shot noise.

    2 q (I_F + I_R) equals 2 q |I| + 4 kT gds in weak inversion, the
    thermal noise 4 kT gds of a switch at zero drain voltage, and 2 q |I|
    in saturation. gds is taken at the terminals, through the device's
    source and drain resistance, so that a closed switch gives exactly
    kT/C.
    """
    terminal = max(conductance, 0.0) / (1 + max(conductance, 0.0) * series)
    return 2 * CHARGE * abs(current) + 4 * BOLTZMANN * kelvin * terminal


def grid(start, stop, step):
    """Instants halfway between the trrandom steps, start to stop."""
    first = GRID_OFFSET * step + step / 2
    count = int(math.floor((stop - first) / step)) + 1
    return [first + index * step for index in range(max(count, 0)) if first + index * step >= start]


def interpolate(times, values, time):
    index = bisect.bisect_right(times, time) - 1
    if index < 0:
        return values[0]
    if index >= len(times) - 1:
        return values[-1]
    share = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + share * (values[index + 1] - values[index])


def envelopes(table, entries, series, kelvin, step, stop):
    """Amplitude of each noise source, sqrt(S / 2 step), on a thinned grid.

    A point is kept where some envelope has moved by the tolerance since
    the last one kept, and at least every ENVELOPE_GAP_S.
    """
    times = table["time"]
    candidates = [0.0] + grid(0.0, stop, step)
    full = {}
    for entry in entries:
        current = table[probe(entry, "id")]
        conductance = table[probe(entry, "gds")]
        full[entry["name"]] = [
            math.sqrt(density(interpolate(times, current, time),
                              interpolate(times, conductance, time), series[entry["name"]],
                              kelvin) / (2 * step))
            for time in candidates]
    kept = [0]
    for index in range(1, len(candidates)):
        last = kept[-1]
        moved = any(abs(values[index] - values[last]) > ENVELOPE_TOLERANCE * max(values[index], values[last])
                    for values in full.values())
        if moved or candidates[index] - candidates[last] >= ENVELOPE_GAP_S or index == len(candidates) - 1:
            if index - 1 > last:
                kept.append(index - 1)
            kept.append(index)
    kept = sorted(set(kept))
    return [candidates[index] for index in kept], {name: [values[index] for index in kept]
                                                    for name, values in full.items()}


def noise_cards(entries, times, amplitudes, step):
    lines = ["* --- Noise currents, one for each transistor -----------------------"]
    for entry in entries:
        name = entry["name"]
        points = " ".join(f"{time:.9e} {value:.6e}" for time, value in zip(times, amplitudes[name]))
        lines.append(f"vrand_{name} rand_{name} 0 trrandom(2 {step:.6e} {GRID_OFFSET * step:.6e} 1 0)")
        lines.append(f"venv_{name} env_{name} 0 pwl({points})")
        lines.append(f"bnoise_{name} {entry['d']} {entry['s']} i = v(rand_{name}) * v(env_{name})")
    return lines


# --------------------------------------------------------------------
# Decks
# --------------------------------------------------------------------

def assemble(title, header, netlist, circuit, extra, control):
    parts = [title, f".include {header}"]
    if netlist is not None:
        parts.append(f".include {netlist}")
    return "\n".join(parts + circuit + extra + control + [".end"]) + "\n"


def export_control(entries, nodes, stop, limit):
    quantities = [probe(entry, name) for entry in entries for name in ("id", "gds")]
    voltages = [f"v({node})" for node in nodes]
    return [".control", "set wr_singlescale", "set wr_vecnames",
            "save " + " ".join(quantities + voltages),
            f"tran {limit:.6e} {stop:.6e} 0 {limit:.6e}",
            "wrdata export.dat " + " ".join(quantities + voltages), ".endc"]


def admittance_points(table, nodes, stop):
    times = table["time"]
    columns = [table[f"v({node})"] for node in nodes]
    kept = [0]
    for index in range(1, len(times)):
        last = kept[-1]
        gap = times[index] - times[last]
        swing = max(abs(column[index] - column[last]) for column in columns)
        if gap >= ADMITTANCE_GAP_S or (swing > ADMITTANCE_SWING_V and gap >= ADMITTANCE_LEAST_S):
            kept.append(index)
    points = [times[index] for index in kept if times[index] < stop]
    return points + [stop]


def admittance_control(table, states, bench_sources, points):
    lines = [".control", "set height=1000000"]
    for time in points:
        for name, positive, negative in bench_sources:
            value = voltage(table, positive, time) - voltage(table, negative, time)
            lines.append(f"alter {name} dc = {value:.12g}")
        for index, node in enumerate(states):
            lines.append(f"alter vforce_{index} dc = {voltage(table, node, time):.12g}")
        lines.append("op")
        for column in range(len(states)):
            lines.append(f"alter vforce_{column} ac = 1")
            lines.append(f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}")
            for row in range(len(states)):
                lines.append(f"let y_{row} = -i(vforce_{row})")
            lines.append("print " + " ".join(f"real(y_{row}) imag(y_{row})" for row in range(len(states)))
                         + " >> admittance.txt")
            lines.append(f"alter vforce_{column} ac = 0")
            lines.append("destroy all")
    return lines + [".endc"]


def forcing_cards(states):
    lines = ["* --- Nodes held for the admittance ---------------------------------"]
    for index, node in enumerate(states):
        lines.append(f"rforce_{index} {node} force_{index} 1e-6")
        lines.append(f"vforce_{index} force_{index} 0 dc 0 ac 0")
    return lines


def voltage(table, node, time):
    if node == "0":
        return 0.0
    return interpolate(table["time"], table[f"v({node})"], time)


def read_printed(path):
    """Values of the 'name = value' lines that ngspice printed to a file."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if "=" in line]
    except OSError as error:
        raise common.PostError(f"cannot read {path}: {error}")
    return [common.parse_number(line.split("=", 1)[1].strip(), path) for line in lines]


def read_admittance(path, count, size):
    values = read_printed(path)
    if len(values) != count * size * size * 2:
        raise common.PostError(f"{path} holds {len(values)} values, where {count} instants of "
                               f"{size} nodes give {count * size * size * 2}")
    return values


def series_deck(title, header, entries, supply):
    """Each transistor alone, fully on at zero drain voltage."""
    lines = [title, f".include {header}"]
    for index, entry in enumerate(entries):
        low, high = ("0", f"{supply:.9g}") if "nfet" in entry["model"] else (f"{supply:.9g}", "0")
        lines += [f"vd{index} d{index} 0 dc {low} ac 1", f"vs{index} s{index} 0 dc {low}",
                  f"vg{index} g{index} 0 dc {high}",
                  f"x{index} d{index} g{index} s{index} s{index} {entry['model']} {entry['parameters']}"]
    lines += [".control", "set height=1000000", "op"]
    lines.append("print " + " ".join(f"{probe(dict(entry, path=f'x{index}'), 'gds')}"
                                     for index, entry in enumerate(entries)) + " > series.txt")
    lines += [f"ac lin 1 {ADMITTANCE_HZ:g} {ADMITTANCE_HZ:g}"]
    lines.append("print " + " ".join(f"real(-i(vd{index}))" for index in range(len(entries)))
                 + " >> series.txt")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def series_resistance(path, entries):
    """Source plus drain resistance, 1/G - 1/gds, of each transistor."""
    values = read_printed(path)
    count = len(entries)
    if len(values) != 2 * count:
        raise common.PostError(f"{path} holds {len(values)} values, where {count} transistors give "
                               f"{2 * count}")
    found = {}
    for entry, intrinsic, terminal in zip(entries, values[:count], values[count:]):
        if intrinsic <= 0 or terminal <= 0:
            raise common.PostError(f"{path}: {entry['path']} does not conduct when fully on")
        found[entry["name"]] = max(1 / terminal - 1 / intrinsic, 0.0)
    return found


def slope_deck(title, header, throttle, drain, source, kelvin):
    """Gate sweep of the throttle at its held drain and source voltages."""
    return "\n".join([
        title, f".include {header}",
        f"vd d 0 {drain:.9g}", f"vs s 0 {source:.9g}", "vg g 0 0",
        f"xthrottle d g s 0 {throttle['model']} {throttle['parameters']}",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"dc vg {source:.9g} {source + 0.6:.9g} 1m",
        "let id = -i(vd)", "wrdata slope.dat id", ".endc", ".end"]) + "\n"


def slope_factor(gates, currents, kelvin):
    """Least dVg / d ln Id, in thermal voltages, over the subthreshold sweep."""
    thermal = BOLTZMANN * kelvin / CHARGE
    best = math.inf
    for index in range(1, len(gates)):
        low, high = currents[index - 1], currents[index]
        if low <= 0 or high <= low:
            continue
        best = min(best, (gates[index] - gates[index - 1]) / math.log(high / low) / thermal)
    if not math.isfinite(best) or best < 1:
        raise common.PostError(f"the throttle's sweep gives no subthreshold slope factor ({best:g})")
    return best


# --------------------------------------------------------------------
# Statistics
# --------------------------------------------------------------------

def spread(values, taps=1):
    """Variance about the mean of each tap, pooled over the taps.

    A run samples its output taps times, and a tap's mean may still carry
    the last of the settling, which is no noise.
    """
    if taps < 1 or len(values) % taps:
        raise common.PostError(f"{len(values)} held values do not split into {taps} taps")
    if len(values) < 2 * taps:
        raise common.PostError(f"{len(values)} held values, where a spread needs two a tap")
    total = 0.0
    for tap in range(taps):
        group = values[tap::taps]
        mean = sum(group) / len(group)
        total += sum((value - mean) ** 2 for value in group)
    return total / (len(values) - taps)


def agrees(ratio, window):
    return 1.0 if abs(ratio - 1.0) <= window else 0.0


def held_values(path, column, expected):
    table = common.read_table(path, [column])
    values = table[column]
    if len(values) != expected:
        raise common.PostError(f"{path} holds {len(values)} held values, where the deck runs {expected}")
    return values


def hand_variance(kelvin, c1a, c2a, c1b, c2b, slope):
    """n / (n - 1) times the two halves' kT C1 / (C2 (C1 + C2))."""
    if slope <= 1:
        raise common.PostError(f"a slope factor of {slope:g} leaves n / (n - 1) undefined")
    thermal = BOLTZMANN * kelvin * (c1a / (c2a * (c1a + c2a)) + c1b / (c2b * (c1b + c2b)))
    return thermal, thermal * slope / (slope - 1)


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def simulate(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    with open(os.path.join(folder, name + ".log")) as log:
        text = log.read()
    if result.returncode != 0 or re.search(r"^\s*Error\b|Timestep too small|failed!", text, re.MULTILINE):
        raise common.PostError(f"ngspice failed on {path}, see {name}.log")


def environment():
    found = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise common.PostError(f"{key} is not set, so the bench cannot run outside signoff")
        found[key] = os.environ[key]
    found["SIGNOFF_NETLIST"] = os.environ.get("SIGNOFF_NETLIST")
    found["full"] = os.environ.get("SIGNOFF_FULL", "0")
    return found


def solves_linear(kind, full, count):
    """Whether a run solves the linearised noise equation: the calibration
    always, the converter in its full form, and never over more state
    nodes than LINEAR_NODES_MOST."""
    wanted = kind == "rc" or full
    if wanted and count > LINEAR_NODES_MOST:
        raise common.PostError(f"the linearised noise equation takes at most {LINEAR_NODES_MOST} state "
                               f"nodes and this netlist has {count}; run the full form on the "
                               "schematic (signoff sim ... --schematic)")
    return wanted


def run(kind, settings):
    """Figures of one deck, worked in its own folder under the run's."""
    folder = os.path.join(settings["SIGNOFF_DIR"], kind)
    os.makedirs(folder, exist_ok=True)
    kelvin = spice_number(settings["SIGNOFF_TEMP"]) + ZERO_CELSIUS
    full = spice_number(settings["full"]) > 0
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICEINIT) + "\n")

    try:
        with open(DECKS[kind]) as handle:
            text = handle.read()
    except OSError as error:
        raise common.PostError(f"cannot read {DECKS[kind]}: {error} (make tvc builds it)")
    circuit, control, parameters = split_deck(text)
    circuit = [re.sub(r"^\.param\s+full\s*=.*$", f".param full={1 if full else 0}", line.strip(),
                      flags=re.IGNORECASE) for line in circuit]
    step = spice_number(parameters.get("step", "")) if "step" in parameters else None
    if step is None or step <= 0:
        raise common.PostError("the bench deck sets no positive noise step")
    netlist = settings["SIGNOFF_NETLIST"] if kind == "converter" else None
    if kind == "converter" and not netlist:
        raise common.PostError("SIGNOFF_NETLIST is not set, so the converter cannot be read")
    netlist_text = None
    if netlist:
        with open(netlist) as handle:
            netlist_text = handle.read()
    entries = devices(circuit, netlist_text)
    states = state_nodes(entries, circuit)
    title = f"* {kind} transient noise"
    header = settings["SIGNOFF_HEADER"]

    if kind == "converter":
        lead = spice_number(parameters.get("lead", "0"))
        sample = 6.625e-9 + lead
        stop = sample + 0.075e-9
        sources_until = 1.5e-9 + lead
        output = ["vc2a", "vc2b"]
    else:
        sample, stop, sources_until = 2e-9, 2.05e-9, None
        output = ["top", None]

    # source and drain resistance
    series_path = os.path.join(folder, "series.txt")
    if os.path.exists(series_path):
        os.remove(series_path)
    simulate(folder, "series", series_deck(title, header, entries, spice_number(settings["SIGNOFF_VDD"])))
    series = series_resistance(series_path, entries)

    # noiseless run
    nets = states + sorted({net for _, positive, negative in sources(circuit)
                            for net in (positive, negative) if net != "0"} - set(states))
    simulate(folder, "export", assemble(title, header, netlist, circuit, [],
                                        export_control(entries, nets, stop, step / 2)))
    table = common.read_table(os.path.join(folder, "export.dat"),
                              ["time"] + [probe(entry, name) for entry in entries for name in ("id", "gds")]
                              + [f"v({net})" for net in nets])
    common.check_time("export.dat", table["time"])
    times, amplitudes = envelopes(table, entries, series, kelvin, step, stop)
    with open(os.path.join(folder, "envelope.dat"), "w") as handle:
        handle.write(" ".join(["time"] + [entry["name"] for entry in entries]) + "\n")
        for index, time in enumerate(times):
            handle.write(" ".join([f"{time:.12e}"] + [f"{amplitudes[entry['name']][index]:.9e}"
                                                      for entry in entries]) + "\n")

    # The linearised noise equation, from the admittance along the
    # noiseless run, for the calibration and for the converter's full
    # form.  It takes one ac analysis for each state node at each point,
    # so the short form of the converter, which signoff runs on the
    # extracted netlist with its nets in pieces, leaves it out.
    linear_form = solves_linear(kind, full, len(states))
    if linear_form:
        points = admittance_points(table, states, sample)
        stripped = [line for line in circuit if not re.match(r"^\s*v", line, re.IGNORECASE)]
        held_sources = [f"{name} {positive} {negative} dc 0" for name, positive, negative in sources(circuit)]
        admittance = os.path.join(folder, "admittance.txt")
        if os.path.exists(admittance):
            os.remove(admittance)
        simulate(folder, "admittance", assemble(title, header, netlist, stripped + held_sources,
                                                forcing_cards(states),
                                                admittance_control(table, states, sources(circuit), points)))
        values = read_admittance(admittance, len(points), len(states))
        size = len(states)
        omega = 2 * math.pi * ADMITTANCE_HZ
        with open(os.path.join(folder, "admittance.dat"), "w") as handle:
            handle.write("time row column conductance capacitance\n")
            for instant, time in enumerate(points):
                for column in range(size):
                    for row in range(size):
                        base = ((instant * size + column) * size + row) * 2
                        handle.write(f"{time:.12e} {row} {column} {values[base]:.10e} "
                                     f"{values[base + 1] / omega:.10e}\n")
        with open(os.path.join(folder, "linear.json"), "w") as handle:
            json.dump({"nodes": states, "output": output, "sample": sample, "noise_step": step,
                       "sources_until": sources_until,
                       "devices": [{"name": entry["name"], "d": entry["d"], "s": entry["s"]}
                                   for entry in entries]}, handle, indent=1)
        model = linear.read_model(folder)
        lin_variance = linear.output_variance(model, sample)

    # noisy runs
    data = os.path.join(folder, TABLES[kind])
    if os.path.exists(data):
        os.remove(data)
    simulate(folder, "noisy", assemble(title, header, netlist, circuit,
                                       noise_cards(entries, times, amplitudes, step), control))
    expected = RUNS[kind][1 if full else 0]
    column = "vdiff" if kind == "converter" else "vtop"
    variance = spread(held_values(data, column, expected), TAPS[kind])
    if not linear_form:
        return [("vn_tran_uv", math.sqrt(variance) * 1e6), ("runs", float(expected))]
    last = model["capacitance"][-1]

    if kind == "rc":
        node = states.index("top")
        ktc = BOLTZMANN * kelvin / last[node][node]
        ratio = variance / ktc
        return [("rc_vn_uv", math.sqrt(variance) * 1e6), ("rc_ktc_uv", math.sqrt(ktc) * 1e6),
                ("rc_lin_uv", math.sqrt(lin_variance) * 1e6), ("rc_variance_ratio", ratio),
                ("rc_agrees", agrees(ratio, RC_AGREEMENT)), ("rc_samples", float(expected))]

    # hand estimate
    place = {node: states.index(node) for node in ("xdut.vc1a", "xdut.na", "vc2a", "xdut.vc1b",
                                                   "xdut.nb", "vc2b")}

    def block(names):
        return sum(last[place[row]][place[column]] for row in names for column in names)

    c1a, c1b = block(["xdut.vc1a", "xdut.na"]), block(["xdut.vc1b", "xdut.nb"])
    c2a, c2b = block(["vc2a"]), block(["vc2b"])
    throttles = [entry for entry in entries if entry["g"] == "xdut.vc1b"]
    if len(throttles) != 1:
        raise common.PostError(f"{len(throttles)} transistors have their gate on VC1B, where one throttle is expected")
    throttle = throttles[0]
    simulate(folder, "slope", slope_deck(title, header, throttle, voltage(table, throttle["d"], sample),
                                         voltage(table, throttle["s"], sample), kelvin))
    sweep = common.read_table(os.path.join(folder, "slope.dat"), ["v-sweep", "id"])
    slope = slope_factor(sweep["v-sweep"], sweep["id"], kelvin)
    ktc, hand = hand_variance(kelvin, c1a, c2a, c1b, c2b, slope)
    early = linear.output_variance(model, sample, sources_until)
    ratio = variance / lin_variance
    return [("vn_tran_uv", math.sqrt(variance) * 1e6), ("vn_lin_uv", math.sqrt(lin_variance) * 1e6),
            ("vn_lin_reset_uv", math.sqrt(max(early, 0.0)) * 1e6), ("vn_hand_uv", math.sqrt(hand) * 1e6),
            ("ktc_uv", math.sqrt(ktc) * 1e6), ("slope_n", slope), ("variance_ratio", ratio),
            ("runs", float(expected)), ("lin_agrees", agrees(ratio, LINEAR_AGREEMENT))]


def main():
    if len(sys.argv) != 1:
        raise common.PostError("usage: noise_tran.py, within signoff")
    settings = environment()
    return run("rc", settings) + run("converter", settings)


if __name__ == "__main__":
    common.run("noise_tran", main)
