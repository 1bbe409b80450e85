#!/usr/bin/env python3
# ====================================================================
# fit.py
# Fits the sizing model's devices to kit sweeps
# ====================================================================

import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, HERE)

import device  # noqa: E402

LIMITS = os.path.join(ROOT, "signoff", "tvc.limits.toml")
DECK = os.path.join(HERE, "fit.spice")
OUTPUT = os.path.join(HERE, "params.json")

# Finger widths and lengths in um.  The model interpolates between
# them and refuses sizes outside.
WIDTHS = (1.0, 3.0, 5.0, 7.0, 10.0)
LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)

# Capacitance scales with width to a few percent, so it is tabulated
# per um at one finger width for each length.
CAP_WIDTH = 5.0

FREQUENCY = 1e8
MIM_SIDE = 15.66

DC_START = {
    "vt0": 0.6, "gamma": 0.3, "n0": 1.5, "nb": 0.3, "beta": None,
    "a": 1.0, "theta": 1.0, "kv": 0.5, "lam": 0.05, "eta0": 0.03,
    "etab": 0.01,
}
DC_BOUNDS = {
    "vt0": (0.0, 1.5), "gamma": (0.0, 2.0), "n0": (1.0, 3.0),
    "nb": (-1.0, 2.0), "beta": (1e-8, 1.0), "a": (0.3, 3.0),
    "theta": (0.0, 20.0), "kv": (0.0, 100.0), "lam": (-0.5, 5.0),
    "eta0": (-0.2, 0.5), "etab": (-0.5, 0.5),
}

# RMS error of ln(I) at which a fit is taken without trying other
# starts, and beyond which the run fails.
GOOD_FIT = 0.08
POOR_FIT = 0.25

# Currents this far below the device's largest current carry no
# charge that the converter could notice, and are left out.
FLOOR = 4e-7


class FitError(Exception):
    pass


def rounded(value):
    """Six significant digits, so that the stored file stays small."""
    if isinstance(value, float):
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {k: rounded(v) for k, v in value.items()}
    if isinstance(value, list):
        return [rounded(v) for v in value]
    return value


def serialise(value, depth=0):
    """JSON with one line for each list of numbers."""
    pad = " " * (depth + 1)
    if isinstance(value, dict):
        items = [f"{pad}{json.dumps(k)}: {serialise(v, depth + 1)}"
                 for k, v in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + " " * depth + "}"
    if isinstance(value, list) and any(isinstance(v, (list, dict)) for v in value):
        items = [pad + serialise(v, depth + 1) for v in value]
        return "[\n" + ",\n".join(items) + "\n" + " " * depth + "]"
    return json.dumps(value)


def geometry_key(width, length):
    return f"w{width:g}_l{length:g}"


# --------------------------------------------------------------------
# Kit files
# --------------------------------------------------------------------

def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    combined = os.path.join(pdk_root, "sky130A", "libs.tech", "combined")
    library = os.path.join(combined, "sky130.lib.spice")
    if not os.path.isfile(library):
        raise FitError(f"no kit library at {library}")
    return pdk_root, combined, library


def library_sections(library):
    with open(library) as handle:
        return set(re.findall(r"^\.lib\s+(\S+)", handle.read(), re.MULTILINE))


def read_mismatch(combined):
    """nfet_01v8 threshold mismatch constant and its geometry factors.

    The kit adds to the threshold (models_fet.spice, subcircuit
    sky130_fd_pr__nfet_01v8, parameters swx_vth and delvto)
        sw_mm_vth0_sky130_fd_pr__nfet_01v8 * AGAUSS / sqrt(l*w*mult)
    times (A*B/l + C) * (D*E/w + F) * (G*H/(w*l) + I), with the constant
    from models_global.spice (sw_mm_vth0_sky130_fd_pr__nfet_01v8).
    """
    with open(os.path.join(combined, "continuous", "models_global.spice")) as handle:
        text = handle.read()
    match = re.search(r"sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise FitError("models_global.spice: no sw_mm_vth0_sky130_fd_pr__nfet_01v8")
    constant = float(match.group(1))

    with open(os.path.join(combined, "continuous", "models_fet.spice")) as handle:
        text = handle.read()
    start = text.find(".subckt  sky130_fd_pr__nfet_01v8  ")
    if start < 0:
        start = text.find(".subckt sky130_fd_pr__nfet_01v8 ")
    end = text.find(".ends", start)
    body = text[start:end]
    number = r"([-+0-9.eE]+)"
    pattern = (r"delvto\s*=\s*\{swx_vth\*\(" + number + r"\*" + number + r"/l\+"
               + number + r"\)\*\(" + number + r"\*" + number + r"/w\+" + number
               + r"\)\*\(" + number + r"\*" + number + r"/\(w\*l\)\+" + number + r"\)\}")
    match = re.search(pattern, body)
    if start < 0 or not match or "sw_mm_vth0_sky130_fd_pr__nfet_01v8*" not in body:
        raise FitError("models_fet.spice: nfet_01v8 delvto is not in the expected form")
    values = [float(v) for v in match.groups()]
    return {
        "constant_v_um": constant,
        "length": [values[0] * values[1], values[2]],
        "width": [values[3] * values[4], values[5]],
        "area": [values[6] * values[7], values[8]],
        "source": "models_global.spice sw_mm_vth0_sky130_fd_pr__nfet_01v8; "
                  "models_fet.spice sky130_fd_pr__nfet_01v8 swx_vth, delvto",
    }


def read_corners():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    corners = []
    for corner in limits.get("corner", []):
        corners.append({
            "name": corner["name"],
            "process": corner["process"],
            "temp": float(corner["temp"]),
            "vdd": float(corner["vdd"]),
            "cap": {"high": "high", "low": "low"}.get(corner.get("cap"), "nom"),
        })
    if not corners:
        raise FitError(f"{LIMITS}: no corner")
    return corners


# --------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------

def devices_text():
    lines = ["* fitted devices, one finger each"]
    saves = ["v(g)", "v(d)", "v(b)", "i(vcm)"]
    for index, (width, length) in enumerate(
            (w, l) for w in WIDTHS for l in LENGTHS):
        lines += [
            f"vg{index}  g  g{index}  0",
            f"vd{index}  d  d{index}  0",
            f"vs{index}  s  s{index}  0",
            f"x{index}  d{index} g{index} s{index} b  sky130_fd_pr__nfet_01v8"
            f"  w={width:g} l={length:g} mult=1 m=1",
        ]
        saves += [f"i(vg{index})", f"i(vd{index})", f"i(vs{index})"]
    lines += [
        "* one MIM unit on the gate node gives the corner's capacitor scale",
        "vcm  g  gm  0",
        f"xcm  gm 0  sky130_fd_pr__cap_mim_m3_1  w={MIM_SIDE} l={MIM_SIDE} mult=1 m=1",
        ".save " + " ".join(saves),
    ]
    return "\n".join(lines) + "\n"


def run_deck(corner, combined, library, folder):
    deck = os.path.join(folder, "run.spice")
    with open(deck, "w") as handle:
        handle.write(f"* sizing fit sweeps at {corner['name']}\n")
        handle.write(f".lib {library} {corner['process']}\n")
        # The capacitor corner rides on top of the fet section; it moves
        # the MIM unit only.
        handle.write(f".include {combined}/continuous/parameters_cap_{corner['cap']}.spice\n")
        handle.write(f".temp {corner['temp']:g}\n")
        handle.write(".include devices.spice\n")
        handle.write(f".include {DECK}\n")
        handle.write(".end\n")
    with open(os.path.join(folder, "devices.spice"), "w") as handle:
        handle.write(devices_text())
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
        env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    if result.returncode != 0 or "fit: sweeps done" not in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise FitError(f"ngspice failed at {corner['name']}:\n{tail}")
    for name in ("dc.raw", "charge.raw"):
        if not os.path.isfile(os.path.join(folder, name)):
            raise FitError(f"ngspice wrote no {name} at {corner['name']}")


# --------------------------------------------------------------------
# Fits
# --------------------------------------------------------------------

def fit_dc(plots, index, width, length, ut, neighbours):
    name = f"i(vd{index})"
    largest = max(abs(i) for plot in plots for i in plot[name])
    floor = FLOOR * largest
    points = []
    for plot in plots:
        vsb = -plot["v(b)"][0]
        for vgs, vds, ids in zip(plot["v(g)"], plot["v(d)"], plot[name]):
            step_g = round(vgs / 0.03)
            step_d = round(vds / 0.1)
            if step_g % 2 or step_d not in (1, 2, 4, 6, 9, 12, 15, 18):
                continue
            if abs(ids) > floor:
                points.append((vgs, vds, vsb, abs(ids)))
    if len(points) < 50:
        raise FitError(f"too few DC points for {geometry_key(width, length)}")
    small = 0.1 * floor

    def residuals(params):
        return [math.log((device.current(params, vgs, vds, vsb, ut) + small)
                         / (ids + small))
                for vgs, vds, vsb, ids in points]

    # A fit that stops short from the generic start is tried again from
    # the neighbouring geometries' results, and the best one is kept.
    beta = device.DC_NAMES.index("beta")
    start = [DC_START[n] for n in device.DC_NAMES]
    start[beta] = 3e-4 * width / length
    starts = [start]
    for other_width, other_length, other in neighbours:
        moved = list(other)
        moved[beta] *= (width / other_width) * (other_length / length)
        starts.append(moved)
    bounds = [DC_BOUNDS[n] for n in device.DC_NAMES]
    free = list(range(len(start)))
    best = None
    for start in starts:
        params, cost = device.least_squares(residuals, start, free, bounds)
        params, cost = device.least_squares(residuals, params, free, bounds)
        if best is None or cost < best[1]:
            best = params, cost
        if math.sqrt(cost / len(points)) < GOOD_FIT:
            break
    params, cost = best
    errors = residuals(params)
    return params, {
        "points": len(points),
        "rms_log": math.sqrt(cost / len(points)),
        "worst_log": max(abs(e) for e in errors),
    }


TERMINALS = "gds"


def charge_tables(plots, index, width):
    """Capacitance matrix dQt/dVj of one device over bias, fF per um.

    Terminal t takes the charge, terminal j is driven; t and j run over
    gate, drain and source with the body at AC ground.  The matrix is
    not symmetric, because the kit's charge model is not.
    """
    omega = 2 * math.pi * FREQUENCY
    grid = {}
    for plot in plots:
        bias = tuple(round(plot[name][0].real, 6)
                     for name in ("bias_vsb", "bias_vds", "bias_vgs"))
        drive = TERMINALS[round(plot["bias_drive"][0].real)]
        for taker in TERMINALS:
            value = plot[f"i(v{taker}{index})"][0].imag / omega / width
            grid[bias + (taker + drive,)] = round(value * 1e15, 3)
    axes = [sorted({key[k] for key in grid}) for k in range(3)]
    tables = {"vsb": axes[0], "vds": axes[1], "vgs": axes[2]}
    for taker in TERMINALS:
        for drive in TERMINALS:
            name = taker + drive
            try:
                tables[name] = [[[grid[(vsb, vds, vgs, name)] for vgs in axes[2]]
                                 for vds in axes[1]] for vsb in axes[0]]
            except KeyError:
                raise FitError("capacitance sweep is not a full grid")
    return tables


def fit_corner(corner):
    pdk_root, combined, library = kit_paths()
    started = time.time()
    folder = tempfile.mkdtemp(prefix=f"sizing_fit_{corner['name']}_")
    try:
        run_deck(corner, combined, library, folder)
        simulated = time.time() - started
        dc_plots = device.read_raw(os.path.join(folder, "dc.raw"))
        charge_plots = device.read_raw(os.path.join(folder, "charge.raw"))
    finally:
        shutil.rmtree(folder, ignore_errors=True)

    ut = device.thermal_voltage(corner["temp"])
    omega = 2 * math.pi * FREQUENCY
    first = charge_plots[0]
    if round(first["bias_drive"][0].real) != 0:
        raise FitError("the first capacitance plot does not drive the gate")
    mim = first["i(vcm)"][0].imag / omega
    geometries = {}
    capacitance = {}
    fitted = {}
    index = 0
    previous_width = None
    for width in WIDTHS:
        previous_length = None
        for length in LENGTHS:
            before = [(w, l) for w, l in ((width, previous_length),
                                          (previous_width, length))
                      if (w, l) in fitted]
            neighbours = [(w, l, fitted[(w, l)]) for w, l in before]
            dc, quality = fit_dc(dc_plots, index, width, length, ut, neighbours)
            if quality["rms_log"] > POOR_FIT:
                raise FitError(f"{corner['name']} {geometry_key(width, length)}: "
                               f"rms error of ln(I) {quality['rms_log']:.3f} "
                               f"exceeds {POOR_FIT}")
            fitted[(width, length)] = dc
            previous_length = length
            geometries[geometry_key(width, length)] = {
                "w": width,
                "l": length,
                "dc": dict(zip(device.DC_NAMES, dc)),
                "quality": quality,
            }
            if width == CAP_WIDTH:
                capacitance[f"l{length:g}"] = charge_tables(charge_plots, index, width)
            index += 1
        previous_width = width
    result = {
        "process": corner["process"],
        "temp": corner["temp"],
        "vdd": corner["vdd"],
        "cap": corner["cap"],
        "mim_unit_f": mim,
        "devices": geometries,
        "capacitance": capacitance,
    }
    return corner["name"], result, simulated, time.time() - started


# --------------------------------------------------------------------
# Main
# --------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the sizing model to kit sweeps")
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--corners", help="comma-separated subset of the spec's corners")
    parser.add_argument("--jobs", type=int, default=min(7, os.cpu_count() or 1))
    args = parser.parse_args(argv)

    try:
        if shutil.which("ngspice") is None:
            raise FitError("ngspice is not on PATH")
        _, combined, library = kit_paths()
        corners = read_corners()
        if args.corners:
            wanted = args.corners.split(",")
            unknown = sorted(set(wanted) - {c["name"] for c in corners})
            if unknown:
                raise FitError(f"unknown corner {', '.join(unknown)}")
            corners = [c for c in corners if c["name"] in wanted]
        sections = library_sections(library)
        missing = sorted({c["process"] for c in corners} - sections)
        if missing:
            raise FitError(f"{library} has no section {', '.join(missing)}")
        mismatch = read_mismatch(combined)

        started = time.time()
        results = {}
        jobs = max(1, min(args.jobs, len(corners)))
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            for name, result, simulated, total in pool.map(fit_corner, corners):
                results[name] = result
                print(f"fit: {name} in {total:.1f} s, ngspice {simulated:.1f} s",
                      flush=True)
    except (FitError, device.RawError, OSError, KeyError, ValueError) as error:
        print(f"fit: error: {error}", file=sys.stderr)
        return 2

    library_shown = library.replace(os.environ.get("PDK_ROOT", "/opt/pdk"), "$PDK_ROOT")
    params = {
        "generated": "by blocks/tvc/sizing/fit.py from DC and AC sweeps of the "
                     "kit's nfet_01v8; do not edit, regenerate with "
                     "`python3 blocks/tvc/sizing/fit.py`",
        "library": library_shown,
        "model": {"dc": device.DC_NAMES, "phi": device.PHI,
                  "capacitance": "dQt/dVj in fF per um of finger width, "
                                 "t and j in gate, drain, source, AC at 100 MHz"},
        "grid": {"w": list(WIDTHS), "l": list(LENGTHS)},
        "mim_side_um": MIM_SIDE,
        "mismatch": rounded(mismatch),
        "corners": {c["name"]: rounded(results[c["name"]]) for c in corners},
    }
    with open(args.output + ".tmp", "w") as handle:
        handle.write(serialise(params) + "\n")
    os.replace(args.output + ".tmp", args.output)
    print(f"fit: wrote {args.output} in {time.time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
