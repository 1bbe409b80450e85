# ====================================================================
# thesis.py
# Thesis capacitor sweep from static transfer curves
# ====================================================================

"""Repeats the C1 = C2 sweep of the thesis (section 4.4.1) on the
converter's schematic, and the same curves for the first study's choice
and for the chosen design.

    python3 blocks/tvc/sizing/thesis.py [--premise] [--noise-uv UV] [--reuse]

Every conversion starts from a full reset, so a sample is the static
transfer at its skew plus noise.  The full transfer bench gives the
transfer from -500 to +500 ps in 5 ps steps at tt, and each coherent
record is read off it by interpolation.  Results go to
build/thesis/curves.csv.  --premise also runs the continuous fft bench
on the chosen design and compares it with the same records read off the
transfer.
"""

import argparse
import bisect
import concurrent.futures
import csv
import math
import os
import random
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "tvc", "post"))
sys.path.insert(0, HERE)

import common  # noqa: E402
import fft  # noqa: E402
import study  # noqa: E402

OUT = os.path.join(ROOT, "build", "thesis")

# --------------------------------------------------------------------
# Record and sweeps
# --------------------------------------------------------------------

SAMPLES = 1024
CYCLES = 101

AMPLITUDES_PS = [10.0 * step for step in range(51)]
MAGNITUDES_DB = [-40.0 + 2.0 * step for step in range(16)]
FULL_SCALE_PS = 1000.0

# Short record of the continuous fft bench. Its sine starts pi / N off
# zero, so that no conversion has a skew of exactly zero.
SHORT_SAMPLES = 16
SHORT_CYCLES = 3
SHORT_PHASE = math.pi / SHORT_SAMPLES
PREMISE_DB = [-40.0, -30.0, -20.0, -10.0]

# vn of the noise bench at tt on the chosen design, the fft bench's own
# default, applied to every capacitor
NOISE_UV = 246.7
SEED = 1

# the first study's choice, and the throttle study's
PREVIOUS = {"nf1": 32, "l2": 0.5, "c": 1.5, "mp": 12.8, "mn": 4}
CHOSEN = {"nf1": 32, "nf2": 8, "l2": 1, "c": 1.5, "mp": 16, "mn": 5, "mrp": 5, "mrn": 2.5}

# name, capacitance, overrides of the study's base sizes
DESIGNS = [
    ("c1",       1.0, {"c": 1.0}),
    ("c2",       2.0, {"c": 2.0}),
    ("c3",       3.0, {"c": 3.0}),
    ("c4",       4.0, {"c": 4.0}),
    ("previous", 1.5, PREVIOUS),
    ("chosen",   1.5, CHOSEN),
]

# A sample may land this far past the last grid point through rounding.
EDGE_PS = 1e-6


class ThesisError(Exception):
    pass


def amplitude_ps(magnitude_db):
    """Peak skew of a record whose magnitude is given in dB of 1 ns."""
    return FULL_SCALE_PS * 10.0 ** (magnitude_db / 20.0)


def record(amplitude, samples=SAMPLES, cycles=CYCLES, phase=0.0):
    """Skews of a coherent record: cycles whole periods in samples."""
    if not isinstance(samples, int) or not isinstance(cycles, int):
        raise ThesisError("the record length and the bin must be integers")
    if cycles < 1 or 2 * cycles >= samples:
        raise ThesisError(f"bin {cycles} is not between 1 and {samples} / 2")
    if math.gcd(samples, cycles) != 1:
        raise ThesisError(f"{samples} samples and bin {cycles} share a factor, so the record "
                          f"repeats itself and is not coherent")
    return [amplitude * math.sin(2.0 * math.pi * cycles * k / samples + phase) for k in range(samples)]


# --------------------------------------------------------------------
# Transfer curve
# --------------------------------------------------------------------

def read_transfer(path):
    """Skews (ps) and outputs (mV) of a transfer.dat on a uniform grid."""
    if not os.path.isfile(path):
        raise ThesisError(f"{path} does not exist")
    try:
        table = common.read_table(path, ["skew", "vdiff"])
    except common.PostError as error:
        raise ThesisError(str(error))
    skews = [skew * 1e12 for skew in table["skew"]]
    outputs = [vdiff * 1e3 for vdiff in table["vdiff"]]
    if len(skews) < 4:
        raise ThesisError(f"{path} holds {len(skews)} points, fewer than the 4 a cubic needs")
    pitch = (skews[-1] - skews[0]) / (len(skews) - 1)
    if pitch <= 0:
        raise ThesisError(f"{path}: the skews do not rise")
    for k, skew in enumerate(skews):
        if abs(skew - skews[0] - k * pitch) > 1e-3 * pitch:
            raise ThesisError(f"{path}: skew {skew:g} ps is off the uniform {pitch:g} ps grid")
    return skews, outputs


def read_full(path):
    """A transfer that spans every amplitude of the sweep."""
    skews, outputs = read_transfer(path)
    reach = max(AMPLITUDES_PS)
    if skews[0] > -reach + EDGE_PS or skews[-1] < reach - EDGE_PS:
        raise ThesisError(f"{path} spans {skews[0]:g} to {skews[-1]:g} ps, short of +-{reach:g} ps, "
                          f"so it is not the full form")
    return skews, outputs


class Transfer:
    """Natural cubic spline, or straight lines, through a sampled transfer."""

    def __init__(self, skews, outputs, kind="cubic"):
        if kind not in ("cubic", "linear"):
            raise ThesisError(f"no interpolation named {kind}")
        if len(skews) != len(outputs) or len(skews) < 4:
            raise ThesisError("a transfer needs at least 4 points, as many outputs as skews")
        if any(later <= earlier for earlier, later in zip(skews, skews[1:])):
            raise ThesisError("the skews of a transfer must rise")
        self.skews = list(skews)
        self.outputs = list(outputs)
        self.kind = kind
        self.curvature = self._curvature() if kind == "cubic" else [0.0] * len(skews)

    def _curvature(self):
        x, y = self.skews, self.outputs
        n = len(x)
        lower = [0.0] * n
        diagonal = [1.0] * n
        upper = [0.0] * n
        right = [0.0] * n
        for i in range(1, n - 1):
            before, after = x[i] - x[i - 1], x[i + 1] - x[i]
            lower[i] = before
            diagonal[i] = 2.0 * (before + after)
            upper[i] = after
            right[i] = 6.0 * ((y[i + 1] - y[i]) / after - (y[i] - y[i - 1]) / before)

        # tridiagonal solve, natural ends
        for i in range(1, n):
            factor = lower[i] / diagonal[i - 1]
            diagonal[i] -= factor * upper[i - 1]
            right[i] -= factor * right[i - 1]
        second = [0.0] * n
        second[-1] = right[-1] / diagonal[-1]
        for i in range(n - 2, -1, -1):
            second[i] = (right[i] - upper[i] * second[i + 1]) / diagonal[i]
        return second

    def __call__(self, skew):
        x, y, m = self.skews, self.outputs, self.curvature
        if skew < x[0] - EDGE_PS or skew > x[-1] + EDGE_PS:
            raise ThesisError(f"skew {skew:g} ps is outside the transfer's {x[0]:g} to {x[-1]:g} ps")
        i = min(max(bisect.bisect_right(x, skew) - 1, 0), len(x) - 2)
        h = x[i + 1] - x[i]
        left, right = x[i + 1] - skew, skew - x[i]
        return (m[i] * left ** 3 / (6.0 * h) + m[i + 1] * right ** 3 / (6.0 * h)
                + (y[i] / h - m[i] * h / 6.0) * left + (y[i + 1] / h - m[i + 1] * h / 6.0) * right)


def leave_out_error(skews, outputs, kind):
    """Largest error (mV) at the odd points of an interpolation through
    the even ones, that is on a grid twice as coarse."""
    coarse = Transfer(skews[0::2], outputs[0::2], kind)
    return max(abs(coarse(skews[k]) - outputs[k]) for k in range(1, len(skews) - 1, 2))


def small_signal_gain(skews, outputs, span_ps=100.0):
    """Least-squares gain (mV/ps) within +-span_ps."""
    inside = [(x, y) for x, y in zip(skews, outputs) if abs(x) <= span_ps + EDGE_PS]
    mean_x = sum(x for x, _ in inside) / len(inside)
    mean_y = sum(y for _, y in inside) / len(inside)
    sxx = sum((x - mean_x) ** 2 for x, _ in inside)
    return sum((x - mean_x) * (y - mean_y) for x, y in inside) / sxx


# --------------------------------------------------------------------
# Measurement
# --------------------------------------------------------------------

def measure(transfer, amplitude, noise_mv, seed, samples=SAMPLES, cycles=CYCLES, phase=0.0):
    """Spectrum figures of one record, with the rms values in mV."""
    rng = random.Random(seed)
    volts = [1e-3 * (transfer(skew) + rng.gauss(0.0, noise_mv))
             for skew in record(amplitude, samples, cycles, phase)]
    result = dict(fft.spectrum(volts, cycles))
    for key in ("signal_rms", "distortion_rms", "noise_rms"):
        result[key] *= 1e3
    return result


def seed_of(base, design, kind, value):
    return f"{base}:{design}:{kind}:{value:g}"


def sweep(name, transfer, noise_mv, base_seed, kinds=("amplitude", "magnitude")):
    rows = []
    points = []
    if "amplitude" in kinds:
        points += [("amplitude", value, value) for value in AMPLITUDES_PS]
    if "magnitude" in kinds:
        points += [("magnitude", value, amplitude_ps(value)) for value in MAGNITUDES_DB]
    for kind, value, amplitude in points:
        result = measure(transfer, amplitude, noise_mv, seed_of(base_seed, name, kind, value))
        rows.append({"sweep": kind, "input": value, "amplitude_ps": amplitude, **result})
    return rows


# --------------------------------------------------------------------
# Simulation
# --------------------------------------------------------------------

def bench_block(config_text, bench="transfer"):
    blocks = [block for block in re.findall(r"(\[\[bench\]\][^\[]*)", config_text)
              if re.search(rf'^name\s*=\s*"{bench}"\s*$', block, re.MULTILINE)]
    if len(blocks) != 1:
        raise ThesisError(f"signoff/tvc.toml has {len(blocks)} benches named {bench}, not one")
    return blocks[0].strip() + "\n"


def run_folder(name, prefix="thesis"):
    return os.path.join(ROOT, "build", "signoff", f"{prefix}_{name}.sim.transfer", "spec", "transfer")


def transfer_path(name, corner="tt", prefix="thesis"):
    """The transfer.dat of the design's last full run at one corner."""
    folder = run_folder(name, prefix)
    found = []
    if os.path.isdir(folder):
        found = [entry for entry in sorted(os.listdir(folder))
                 if entry.startswith(f"{corner}_full")]
    if len(found) != 1:
        raise ThesisError(f"{folder} holds {len(found)} full runs at {corner}, not one")
    return os.path.join(folder, found[0], "transfer.dat")


def prepare(name, overrides, base_text, bench_text):
    """Writes the design's netlist and configuration, returns the config."""
    return study.candidate(OUT, "thesis", name, overrides, base_text, bench_text,
                           "blocks/tvc/sizing/thesis.py")


def simulate(name, config):
    command = ["signoff", "sim", os.path.relpath(config, ROOT), "transfer",
               "--schematic", "--corner", "tt", "--at", "full=1"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(OUT, name, "transfer.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + done.stdout + done.stderr)

    # A row that misses its limit makes signoff exit 1 with a good curve,
    # so the figures line decides whether the run gave a transfer.
    if not re.search(r"^transfer tt full=1(\.0)?: gain_mv_per_ps=", done.stdout, re.MULTILINE):
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise ThesisError(f"{name}: the full transfer run gave no figures (exit {done.returncode}):\n{tail}")
    return transfer_path(name)


def reused(name, base_text, overrides):
    path = os.path.join(OUT, name, "tvc.spice")
    expected = study.netlist(base_text, study.sizes(overrides))
    try:
        with open(path) as handle:
            if handle.read() != expected:
                raise ThesisError(f"{path} is not the netlist of {name} any more; run without --reuse")
    except OSError:
        raise ThesisError(f"{name} was never simulated; run without --reuse")
    if os.path.getmtime(transfer_path(name)) < os.path.getmtime(path):
        raise ThesisError(f"{name}: the transfer is older than its netlist; run without --reuse")
    return transfer_path(name)


# --------------------------------------------------------------------
# Premise
# --------------------------------------------------------------------

FFT_LINE = re.compile(r"^fft tt(?: amp=(\S+))?(?: vn=\S+)?: .*?\bsndr_db=([-+0-9.eE]+)", re.MULTILINE)


def fft_bench(config_text, amplitudes_s=None):
    """SNDR of the continuous fft bench, short form, on the chosen design
    at tt: at its own amplitude and noise, or without noise at each of
    amplitudes_s.  Returns {amplitude in s or None: sndr_db}."""
    bench_block(config_text, "fft")
    command = ["signoff", "sim", "signoff/tvc.toml", "fft", "--schematic", "--corner", "tt"]
    if amplitudes_s:
        command += ["--at", "amp=" + ",".join(amplitudes_s), "--at", "vn=0"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = {(float(amplitude) if amplitude else None): float(sndr)
             for amplitude, sndr in FFT_LINE.findall(done.stdout)}
    wanted = [float(amplitude) for amplitude in amplitudes_s] if amplitudes_s else [None]
    missing = [amplitude for amplitude in wanted if amplitude not in found]
    if missing:
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise ThesisError(f"the fft bench gave no sndr_db (exit {done.returncode}):\n{tail}")
    return found


def premise(transfer, noise_mv, seed, config_text=None):
    """The static method on the fft bench's short record, against the
    bench itself when config_text is given."""
    amplitudes_s = [f"{amplitude_ps(value) * 1e-12:.4g}" for value in PREMISE_DB]
    bench = fft_bench(config_text, amplitudes_s) if config_text else {}
    print(f"premise: chosen design at tt, N = {SHORT_SAMPLES}, M = {SHORT_CYCLES}, "
          f"sine phase pi/{SHORT_SAMPLES}, no noise")
    print(f"{'input dB':>9} {'amplitude ps':>13} {'static dB':>10} {'fft bench dB':>13}")
    for value, amplitude in zip(PREMISE_DB, amplitudes_s):
        static = measure(transfer, float(amplitude) * 1e12, 0.0, seed, SHORT_SAMPLES, SHORT_CYCLES, SHORT_PHASE)
        continuous = bench.get(float(amplitude))
        text = "not run" if continuous is None else f"{continuous:.2f}"
        print(f"{value:9g} {float(amplitude) * 1e12:13.4g} {static['sndr_db']:10.2f} {text:>13}")

    # with noise at the bench's default amplitude
    amplitude = float(amplitudes_s[-1]) * 1e12
    short = measure(transfer, amplitude, noise_mv, seed, SHORT_SAMPLES, SHORT_CYCLES, SHORT_PHASE)
    full = measure(transfer, amplitude, noise_mv, seed)
    print(f"premise: {amplitude:.1f} ps with {noise_mv * 1e3:g} uV of noise, static N = {SHORT_SAMPLES} "
          f"{short['sndr_db']:.2f} dB, static N = {SAMPLES} {full['sndr_db']:.2f} dB", end="")
    if config_text:
        print(f", fft bench at its own vn {fft_bench(config_text)[None]:.2f} dB")
    else:
        print("; the fft bench was not run (--premise runs it)")


# --------------------------------------------------------------------
# Output
# --------------------------------------------------------------------

COLUMNS = ["design", "c_pf", "sweep", "input", "amplitude_ps", "signal_mv", "distortion_mv",
           "noise_mv", "sndr_db", "sfdr_db", "thd_db", "added_noise_uv", "noise_from"]


def write_curves(path, table, noise_uv, source):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for name, c_pf, rows in table:
            for row in rows:
                writer.writerow([name, f"{c_pf:g}", row["sweep"], f"{row['input']:g}",
                                 f"{row['amplitude_ps']:.3f}", f"{row['signal_rms']:.5f}",
                                 f"{row['distortion_rms']:.5f}", f"{row['noise_rms']:.5f}",
                                 f"{row['sndr_db']:.2f}", f"{row['sfdr_db']:.2f}",
                                 f"{row['thd_db']:.2f}", f"{noise_uv:g}", source])


def crossing(rows, test):
    """The first amplitude (ps) of the amplitude sweep at which test
    turns true, interpolated between the grid points, or None."""
    points = [row for row in rows if row["sweep"] == "amplitude" and row["amplitude_ps"] > 0]
    for before, after in zip(points, points[1:]):
        low, high = test(before), test(after)
        if low <= 0 < high:
            share = -low / (high - low)
            return before["amplitude_ps"] + share * (after["amplitude_ps"] - before["amplitude_ps"])
    return None


def linear_range(rows):
    """Amplitudes at which the signal falls 1 dB below the gain of the
    smallest record, and at which the THD rises past -40 dB."""
    first = min((row for row in rows if row["sweep"] == "amplitude" and row["amplitude_ps"] > 0),
                key=lambda row: row["amplitude_ps"])
    gain = first["signal_rms"] / first["amplitude_ps"]
    compression = crossing(rows, lambda row: -20 * math.log10(row["signal_rms"] / (gain * row["amplitude_ps"])) - 1.0)
    distortion = crossing(rows, lambda row: row["thd_db"] + 40.0)
    return compression, distortion


def pick(rows, kind, value):
    for row in rows:
        if row["sweep"] == kind and abs(row["input"] - value) < 1e-9:
            return row
    raise ThesisError(f"no {kind} point at {value:g}")


def eight_bit_range(rows, floor_db=48.0):
    """Lowest and highest magnitude (dB) of the run of points around
    the peak whose SNDR is at least floor_db, or None."""
    points = [row for row in rows if row["sweep"] == "magnitude"]
    peak = max(range(len(points)), key=lambda k: points[k]["sndr_db"])
    if points[peak]["sndr_db"] < floor_db:
        return None
    low = high = peak
    while low > 0 and points[low - 1]["sndr_db"] >= floor_db:
        low -= 1
    while high < len(points) - 1 and points[high + 1]["sndr_db"] >= floor_db:
        high += 1
    return points[low]["input"], points[high]["input"]


def summary(table, checks, noise_uv, source, seed):
    print(f"thesis: tt, N = {SAMPLES}, M = {CYCLES}, added noise {noise_uv:g} uV rms ({source}), seed {seed}")
    print()
    print(f"{'design':8} {'C pF':>5} {'gain':>6} {'sat':>6}   {'SNDR (dB) at -40':>16} {'-30':>6} {'-20':>6} "
          f"{'-10':>6}   {'peak':>11}   {'>= 48 dB':>14}")
    for name, c_pf, rows in table:
        gain, saturation = checks[name]["gain"], checks[name]["saturation"]
        sndr = [pick(rows, "magnitude", value)["sndr_db"] for value in (-40, -30, -20, -10)]
        best = max((row for row in rows if row["sweep"] == "magnitude"), key=lambda row: row["sndr_db"])
        span = eight_bit_range(rows)
        reach = f"{span[0]:g} to {span[1]:g} dB" if span else "none"
        print(f"{name:8} {c_pf:5g} {gain:6.3f} {saturation:6.1f}   {sndr[0]:16.1f} {sndr[1]:6.1f} "
              f"{sndr[2]:6.1f} {sndr[3]:6.1f}   {best['sndr_db']:5.1f} {best['input']:3g} dB   {reach:>14}")
    print()
    print(f"{'design':8} {'1 dB compression ps':>19} {'THD -40 dB at ps':>16} {'slope at 500 ps mV/ps':>21}")
    for name, c_pf, rows in table:
        compression, distortion = linear_range(rows)
        text = lambda value: "beyond 500" if value is None else f"{value:.0f}"
        print(f"{name:8} {text(compression):>19} {text(distortion):>16} {checks[name]['end_slope']:21.3f}")
    print()
    print(f"{'design':8} {'input ps':>8} {'signal mV':>10} {'dist mV':>9} {'noise mV':>9} {'SNDR dB':>8}")
    for name, c_pf, rows in table:
        for value in (50, 100, 200, 300, 500):
            row = pick(rows, "amplitude", value)
            print(f"{name:8} {value:8g} {row['signal_rms']:10.2f} {row['distortion_rms']:9.3f} "
                  f"{row['noise_rms']:9.3f} {row['sndr_db']:8.1f}")
    print()
    print("interpolation: largest error at the left-out points of a 10 ps grid, and the largest SNDR")
    print("change of the magnitude sweep on the 10 ps grid and with the other interpolation")
    print(f"{'design':8} {'cubic uV':>10} {'linear uV':>10} {'10 ps grid dB':>14} {'other dB':>10}")
    for name, c_pf, rows in table:
        check = checks[name]
        print(f"{name:8} {1e3 * check['cubic']:10.1f} {1e3 * check['linear']:10.1f} "
              f"{check['coarse_shift']:14.2f} {check['linear_shift']:10.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--noise-uv", type=float, default=None,
                        help=f"rms of the added noise (default {NOISE_UV:g}, the noise bench's vn at tt)")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--interpolation", choices=["cubic", "linear"], default="cubic")
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2)
    parser.add_argument("--reuse", action="store_true",
                        help="read the transfers of the last run instead of simulating")
    parser.add_argument("--premise", action="store_true",
                        help="also run the continuous fft bench on the chosen design, for comparison")
    args = parser.parse_args()
    source = "noise bench" if args.noise_uv is None else "option"
    noise_uv = NOISE_UV if args.noise_uv is None else args.noise_uv
    if noise_uv < 0:
        raise ThesisError("the added noise cannot be negative")

    designs = [design for design in DESIGNS if args.only is None or design[0] in args.only]
    unknown = set(args.only or []) - {design[0] for design in DESIGNS}
    if unknown:
        raise ThesisError(f"no design named {', '.join(sorted(unknown))}")
    if not os.path.isfile(study.NETLIST):
        raise ThesisError(f"{study.NETLIST} is missing; run make tvc first")
    with open(study.NETLIST) as handle:
        base_text = handle.read()
    with open(study.CONFIG) as handle:
        config_text = handle.read()
    bench_text = bench_block(config_text)
    os.makedirs(OUT, exist_ok=True)

    # transfers
    start = time.time()
    paths = {}
    if args.reuse:
        for name, c_pf, overrides in designs:
            paths[name] = reused(name, base_text, overrides)
    else:
        configs = {name: prepare(name, overrides, base_text, bench_text) for name, c_pf, overrides in designs}
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {name: pool.submit(simulate, name, configs[name]) for name in configs}
            for name, job in jobs.items():
                paths[name] = job.result()
    simulated = time.time() - start

    # sweeps
    noise_mv = noise_uv * 1e-3
    table, checks = [], {}
    for name, c_pf, overrides in designs:
        skews, outputs = read_full(paths[name])
        transfer = Transfer(skews, outputs, args.interpolation)
        rows = sweep(name, transfer, noise_mv, args.seed)
        table.append((name, c_pf, rows))

        # interpolation checks on the magnitude sweep
        other = "linear" if args.interpolation == "cubic" else "cubic"
        coarse = sweep(name, Transfer(skews[0::2], outputs[0::2], args.interpolation), noise_mv, args.seed,
                       ["magnitude"])
        swapped = sweep(name, Transfer(skews, outputs, other), noise_mv, args.seed, ["magnitude"])
        magnitudes = [row for row in rows if row["sweep"] == "magnitude"]
        shift = lambda alternative: max(abs(a["sndr_db"] - b["sndr_db"]) for a, b in zip(magnitudes, alternative))
        checks[name] = {"gain": small_signal_gain(skews, outputs),
                        "saturation": max(abs(value) for value in outputs),
                        "end_slope": (outputs[-1] - outputs[-3]) / (skews[-1] - skews[-3]),
                        "cubic": leave_out_error(skews, outputs, "cubic"),
                        "linear": leave_out_error(skews, outputs, "linear"),
                        "coarse_shift": shift(coarse), "linear_shift": shift(swapped)}

    path = os.path.join(OUT, "curves.csv")
    write_curves(path, table, noise_uv, source)
    summary(table, checks, noise_uv, source, args.seed)

    # premise
    if "chosen" in paths:
        skews, outputs = read_full(paths["chosen"])
        print()
        premise(Transfer(skews, outputs, args.interpolation), noise_mv,
                seed_of(args.seed, "chosen", "premise", 0), config_text if args.premise else None)
    elif args.premise:
        raise ThesisError("the premise is checked on the chosen design, which --only left out")

    print()
    print(f"thesis: {len(table)} designs in {path}; simulation {simulated:.0f} s, "
          f"analysis {time.time() - start - simulated:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (ThesisError, common.PostError, ValueError) as error:
        print(f"thesis: {error}", file=sys.stderr)
        sys.exit(1)
