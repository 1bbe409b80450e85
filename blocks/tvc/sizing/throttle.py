# ====================================================================
# throttle.py
# Throttle sizing study of the converter on its schematic
# ====================================================================

"""Sweeps the length and the finger count of the throttles M2/M4
together on the converter's schematic, with the switches resized to the
gate load that a throttle puts on the other half's C1.

    python3 blocks/tvc/sizing/throttle.py [--stage coarse|refine|all] [--only NAME ...] [--jobs 2]
    python3 blocks/tvc/sizing/throttle.py --table

Figures of each candidate go to build/throttle/NAME/figures.json.
--table writes the committed throttle.csv (every corner) and throttle.md
(worst corners) beside this script from those figures.
"""

import argparse
import concurrent.futures
import csv
import json
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "blocks", "tvc", "post"))
sys.path.insert(0, HERE)

import study  # noqa: E402
import thesis  # noqa: E402

OUT = os.path.join(ROOT, "build", "throttle")
TABLE_CSV = os.path.join(HERE, "throttle.csv")
TABLE_MD = os.path.join(HERE, "throttle.md")
PREFIX = "throttle"
MAKER = "blocks/tvc/sizing/throttle.py"

CORNERS = ["tt", "tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SHORT = ["transfer", "offset", "cycle", "supply", "fft"]

# Acceptance of this study: worst-corner gain and cycle.
GAIN_MIN = 0.8
CYCLE_MAX = 10.0
SNDR_STRETCH = 30.0

# the stretch input, 10 dB below 1 ns
INPUT_DB = -10.0

# --------------------------------------------------------------------
# Sizes
# --------------------------------------------------------------------

# the choice before this study
PREVIOUS = {"c": 1.5, "nf1": 32, "w1": 5, "l1": 0.15, "nf2": 16, "w2": 5, "l2": 0.5,
          "mp": 12.8, "mn": 4, "mrp": 4, "mrn": 2}

# Gate capacitance of nfet_01v8 per area (tox 4.15 nm), pF/um2.
COX_PF_UM2 = 8.3e-3

# While the switches reset, M2's channel is on (gate VC1B at VDD, source
# VC2A near VSS), so its whole gate capacitance loads both C1B and C2A.
# The previous choice reset 1.5 pF plus 0.33 pF of gate in 4.79 ns at
# ss_hot; the switches and the driver grow with that load, and with
# MARGIN for a reset near 3.9 ns.
MARGIN = 1.25


def load_pf(size):
    return size["c"] + COX_PF_UM2 * size["nf2"] * size["w2"] * size["l2"]


def switched(margin=MARGIN, **overrides):
    """The previous choice with overrides, and the switches and reset
    driver scaled to the node load, rounded up to 0.1 um."""
    size = dict(PREVIOUS)
    size.update(overrides)
    scale = margin * load_pf(size) / load_pf(PREVIOUS)
    up = lambda width: math.ceil(width * scale * 10 - 1e-6) / 10
    for key in ("mp", "mn", "mrp", "mrn"):
        if key not in overrides:
            size[key] = up(PREVIOUS[key])
    return size


# Coarse pass: lengths of 1 to 4 um at two ratios W/L of the throttle,
# 40 and 20 (16 x 5 um / 2 um is 40), against the previous choice (160)
# with its switches resized the same way.
COARSE = {
    "ref":     switched(),
    "l1nf8":   switched(l2=1, nf2=8),
    "l1nf4":   switched(l2=1, nf2=4),
    "l2nf16":  switched(l2=2, nf2=16),
    "l2nf8":   switched(l2=2, nf2=8),
    "l3nf24":  switched(l2=3, nf2=24),
    "l3nf12":  switched(l2=3, nf2=12),
    "l4nf32":  switched(l2=4, nf2=32),
    "l4nf16":  switched(l2=4, nf2=16),
}

# Refinement. The coarse pass gave the SNDR mostly by the throttle's W/L
# (about 24 dB at 40, 27.5 to 31 dB at 20, best at the longer L) and the
# gain at ss_hot mostly by W/L and the gate load, so that only L = 1 um at
# W/L 40 kept 0.8 mV/ps. The refinement tries W/L between 30 and 40 near
# L = 1 um, M1 at half its fingers, and W/L 20 to 30 with C cut to 1 pF to
# buy the gain back. From L = 2 um the reset came out 0.3 to 2.6 ns slower
# than the rule gave, so those candidates take a larger margin.
REFINE = {
    "l1nf7":     switched(l2=1, nf2=7),
    "l1p5nf10":  switched(l2=1.5, nf2=10),
    "l0p75nf6":  switched(l2=0.75, nf2=6),
    "l1nf8m16":  switched(l2=1, nf2=8, nf1=16),
    "l1nf6c1":   switched(l2=1, nf2=6, c=1.0),
    "l2nf12":    switched(1.5, l2=2, nf2=12),
    "l2nf8c1":   switched(1.5, l2=2, nf2=8, c=1.0),
    "l3nf12c1":  switched(1.5, l2=3, nf2=12, c=1.0),
}

# Of the candidates that count, l1nf8 has the best worst-corner SNDR.
CHOICE = "l1nf8"

STAGES = {"coarse": COARSE, "refine": REFINE}
CANDIDATES = {**COARSE, **REFINE}


def describe(size):
    return (f"C {size['c']:g} pF, M1 {size['nf1']} x {size['w1']:g} / {size['l1']:g}, "
            f"M2 {size['nf2']} x {size['w2']:g} / {size['l2']:g}, MP {size['mp']:g}, MN {size['mn']:g}, "
            f"driver {size['mrp']:g} / {size['mrn']:g}")


# --------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------

def commit():
    """The commit of the tree, with -dirty when the study's files differ
    from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "blocks/tvc/sizing", "blocks/tvc/tvc.sch",
                            "blocks/tvc/bench", "blocks/tvc/post", "signoff/tvc.toml", "signoff/tvc.limits.toml"],
                           cwd=ROOT, capture_output=True, text=True).stdout
    changed = [line for line in dirty.splitlines()
               if not line.endswith(("throttle.csv", "throttle.md"))]
    return head + ("-dirty" if changed else "")


def runs_made(name):
    """ngspice runs that signoff made for the candidate, one folder each."""
    count = 0
    base = os.path.join(ROOT, "build", "signoff")
    for entry in os.listdir(base) if os.path.isdir(base) else []:
        if not entry.startswith(f"{PREFIX}_{name}.sim."):
            continue
        spec = os.path.join(base, entry, "spec")
        for bench in os.listdir(spec) if os.path.isdir(spec) else []:
            folder = os.path.join(spec, bench)
            if os.path.isdir(folder):
                count += sum(os.path.isdir(os.path.join(folder, run)) for run in os.listdir(folder))
    return count


def static_sndr(name, corner):
    """SNDR at -10 dB by the static method on the corner's full transfer,
    and the output limit within +-500 ps."""
    skews, outputs = thesis.read_full(thesis.transfer_path(name, corner, PREFIX))
    transfer = thesis.Transfer(skews, outputs)
    result = thesis.measure(transfer, thesis.amplitude_ps(INPUT_DB), thesis.NOISE_UV * 1e-3,
                            thesis.seed_of(thesis.SEED, name, corner, INPUT_DB))
    return {"sndr_db": result["sndr_db"], "thd_db": result["thd_db"],
            "limit_mv": max(abs(value) for value in outputs),
            "gain_mv_per_ps": thesis.small_signal_gain(skews, outputs)}


def run(name, size, base_text, benches_text, cores):
    folder = os.path.join(OUT, name)
    config = study.candidate(OUT, PREFIX, name, size, base_text, benches_text, MAKER)
    made_at = commit()
    start = time.time()
    log = []

    # short forms at seven corners
    command, output = study.sim(config, SHORT, cores, "--samples", "0")
    log.append(" ".join(command) + "\n" + output)
    short = study.parse(output)

    # full transfer, +-500 ps, at seven corners
    command, output = study.sim(config, ["transfer"], cores, "--at", "full=1")
    log.append(" ".join(command) + "\n" + output)
    full = study.parse(output, "full=1")

    # mismatch
    command, output = study.sim(config, ["offset"], cores, "--corner", "tt", "--samples", "30")
    log.append(" ".join(command) + "\n" + output)
    samples = study.parse_samples(output, name, PREFIX)

    with open(os.path.join(folder, "throttle.log"), "w") as handle:
        handle.write("\n".join(log))

    corners = {}
    for corner in CORNERS:
        figures = {f"{bench}.{key}": value for (bench, where, key), value in short.items() if where == corner}
        figures.update({f"full.{key}": value for (bench, where, key), value in full.items() if where == corner})
        corners[corner] = figures
    record = {"name": name, "size": size, "commit": made_at, "seconds": round(time.time() - start),
              "runs": runs_made(name), "samples": samples, "corners": corners}
    return score(record)


def score(record):
    """Adds the static SNDR of every corner's full transfer to a record,
    lists what it lacks, and stores it."""
    name = record["name"]
    problems = []
    for corner, figures in record["corners"].items():
        try:
            figures.update({f"static.{key}": value for key, value in static_sndr(name, corner).items()})
        except thesis.ThesisError as error:
            problems.append(f"{corner}: {error}")
    needed = ["transfer.gain_mv_per_ps", "transfer.inl_pct", "cycle.cycle_ns", "supply.iavg_ua",
              "fft.sndr_db", "full.sat_mv", "static.sndr_db", "offset.offset_ps"]
    for corner, figures in record["corners"].items():
        missing = [key for key in needed if key not in figures]
        if missing:
            problems.append(f"{corner} lacks {', '.join(missing)}")
    if record["samples"] is None:
        problems.append("the 30-sample offset run gave no figure")
    record["problems"] = problems
    with open(os.path.join(OUT, name, "figures.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"throttle: {name} in {record['seconds']} s, {record['runs']} ngspice runs"
          + (f"; {'; '.join(problems)}" if problems else ""), flush=True)
    return record


def stored(name):
    path = os.path.join(OUT, name, "figures.json")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        return json.load(handle)


# --------------------------------------------------------------------
# Table
# --------------------------------------------------------------------

def worst(record, key, pick=min):
    """(value, corner) of the worst corner of one figure."""
    found = [(figures[key], corner) for corner, figures in record["corners"].items() if key in figures]
    if not found:
        return None, ""
    return pick(found, key=lambda item: item[0])


def summary(record):
    size = record["size"]
    gain = worst(record, "transfer.gain_mv_per_ps", min)
    cycle = worst(record, "cycle.cycle_ns", max)
    samples = record["samples"] or {}
    offset = max(abs(samples.get("low", math.nan)), abs(samples.get("high", math.nan)))
    return {
        "candidate": record["name"],
        "sizes": describe(size),
        "gain": gain,
        "gain_max": worst(record, "transfer.gain_mv_per_ps", max),
        "inl": worst(record, "transfer.inl_pct", max),
        "cycle": cycle,
        "reset": worst(record, "cycle.reset_ns", max),
        "supply": worst(record, "supply.iavg_ua", max),
        "offset": offset,
        "sigma": samples.get("sigma", math.nan),
        "static": worst(record, "static.sndr_db", min),
        "fft": worst(record, "fft.sndr_db", min),
        "limit": worst(record, "full.sat_mv", min),
        "area": study.area_um2(size),
        "counts": gain[0] is not None and cycle[0] is not None
        and gain[0] >= GAIN_MIN and cycle[0] <= CYCLE_MAX,
        "stretch": all(figures.get("fft.sndr_db", -math.inf) >= SNDR_STRETCH
                       and figures.get("static.sndr_db", -math.inf) >= SNDR_STRETCH
                       for figures in record["corners"].values()),
    }


def write_table(records):
    stages = []
    for stage, table in STAGES.items():
        commits = sorted({record["commit"] for record in records if record["name"] in table})
        if commits:
            stages.append(f"`python3 blocks/tvc/sizing/throttle.py --stage {stage}` at commit {', '.join(commits)}")
    runs = sum(record["runs"] for record in records)
    seconds = sum(record["seconds"] for record in records)
    stamp = (f"Generated by `python3 blocks/tvc/sizing/throttle.py --table` from the runs of "
             f"{' and '.join(stages)}: "
             f"{len(records)} candidates, {runs} ngspice runs, {seconds / 60:.0f} min summed over "
             f"the candidates, two at a time with two ngspice jobs each.")

    # every corner
    keys = ["candidate", "stage", "corner"] + list(PREVIOUS) + ["area_um2"]
    rows = []
    for record in records:
        stage = next(name for name, table in STAGES.items() if record["name"] in table)
        common = {"candidate": record["name"], "stage": stage, **{key: record["size"][key] for key in PREVIOUS},
                  "area_um2": round(study.area_um2(record["size"]), 1)}
        for corner in CORNERS:
            row = dict(common, corner=corner)
            row.update(record["corners"].get(corner, {}))
            rows.append(row)
        samples = record["samples"] or {}
        rows.append(dict(common, corner="tt_mc30", **{f"offset.{key}_ps": value for key, value in samples.items()}))
    for row in rows:
        for key in row:
            if key not in keys:
                keys.append(key)
    with open(TABLE_CSV, "w", newline="") as handle:
        handle.write(f"# {stamp}\n")
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value)
                             for key, value in row.items()})

    # worst corners
    number = lambda pair, digits: f"{pair[0]:.{digits}f} {pair[1]}" if pair[0] is not None else "none"
    lines = [
        "<!-- throttle.md: generated, do not edit -->",
        "",
        "# Throttle study of the converter",
        "",
        stamp,
        "",
        f"Worst corner of seven for each figure. A candidate counts with worst-corner gain at least "
        f"{GAIN_MIN:g} mV/ps and cycle at most {CYCLE_MAX:g} ns. SNDR at {INPUT_DB:g} dB "
        f"({thesis.amplitude_ps(INPUT_DB):.1f} ps): static method on the full transfer (N = "
        f"{thesis.SAMPLES}, M = {thesis.CYCLES}, {thesis.NOISE_UV:g} uV) and the fft bench's short form. "
        f"Limit: smallest over the corners of the largest |VC2A - VC2B| within +-500 ps. "
        f"Offset: larger magnitude of mean -+ 3 sigma, 30 samples at tt.",
        "",
        "| candidate | sizes (um) | gain min (mV/ps) | gain max | INL max (%) | cycle max (ns) | "
        "supply max (uA) | offset 3 sigma (ps) | SNDR static min (dB) | SNDR fft min (dB) | "
        "limit min (mV) | area (um2) | counts |",
        "|---" * 13 + "|",
    ]
    for record in records:
        s = summary(record)
        lines.append(
            f"| {s['candidate']} | {s['sizes']} | {number(s['gain'], 3)} | {number(s['gain_max'], 3)} | "
            f"{number(s['inl'], 2)} | {number(s['cycle'], 2)} | {number(s['supply'], 1)} | "
            f"{s['offset']:.2f} | {number(s['static'], 2)} | {number(s['fft'], 2)} | "
            f"{number(s['limit'], 0)} | {s['area']:.0f} | "
            f"{'yes' if s['counts'] else 'no'}{', 30 dB' if s['stretch'] else ''}"
            f"{', chosen' if record['name'] == CHOICE else ''} |")
    lines += ["", "SNDR at -10 dB at every corner, static / fft bench (dB):", "",
              "| candidate | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for record in records:
        cells = []
        for corner in CORNERS:
            figures = record["corners"].get(corner, {})
            cells.append(f"{figures.get('static.sndr_db', math.nan):.2f} / {figures.get('fft.sndr_db', math.nan):.2f}")
        lines.append(f"| {record['name']} | " + " | ".join(cells) + " |")
    with open(TABLE_MD, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"throttle: {len(records)} candidates, {runs} ngspice runs; wrote "
          f"{os.path.relpath(TABLE_CSV, ROOT)} and {os.path.relpath(TABLE_MD, ROOT)}")


# --------------------------------------------------------------------
# Command line
# --------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stage", choices=[*STAGES, "all"], default="all")
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2,
                        help="candidates at once; each signoff sim gets 4 / jobs cores")
    parser.add_argument("--table", action="store_true",
                        help="write the committed table from the stored figures, and run nothing")
    parser.add_argument("--rescore", action="store_true",
                        help="read the static SNDR again off the stored full transfers, and run nothing")
    args = parser.parse_args()

    if args.rescore:
        for name in args.only or list(CANDIDATES):
            if stored(name):
                score(stored(name))
        return

    if args.table:
        records = [stored(name) for name in CANDIDATES]
        records = [record for record in records if record]
        if not records:
            sys.exit("throttle: no candidate has been run; run without --table first")
        write_table(records)
        return

    names = args.only or [name for stage, table in STAGES.items()
                          if args.stage in (stage, "all") for name in table]
    unknown = [name for name in names if name not in CANDIDATES]
    if unknown:
        sys.exit(f"throttle: no candidate named {', '.join(unknown)}")
    if not os.path.isfile(study.NETLIST):
        sys.exit(f"throttle: {study.NETLIST} is missing; run make tvc first")
    with open(study.NETLIST) as handle:
        base_text = handle.read()
    with open(study.CONFIG) as handle:
        benches_text = study.bench_blocks(handle.read())
    os.makedirs(OUT, exist_ok=True)

    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, name, CANDIDATES[name], base_text, benches_text, study.CORES // args.jobs)
                for name in names]
        for job in jobs:
            failed |= bool(job.result()["problems"])
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
