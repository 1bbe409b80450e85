# ====================================================================
# study.py
# Sizing study of the converter on its schematic
# ====================================================================

"""Runs the converter's benches through `signoff sim --schematic` for a
set of candidate sizes at every corner, and writes one table.

    python3 blocks/tvc/sizing/study.py [--only NAME ...] [--jobs 2]

Each candidate is the netlisted schematic build/tvc/tvc.spice with the
sizes of M1/M3, M2/M4, the four capacitors and the switches replaced.
Results go to build/study/results.csv.  --jobs candidates run side by
side, and each `signoff sim` is held to 4 / jobs cores (`-j`), so that
no more than four ngspice runs share the machine.  The throttle study,
throttle.py, runs its candidates through the same procedures.
"""

import argparse
import concurrent.futures
import csv
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
OUT = os.path.join(ROOT, "build", "study")
NETLIST = os.path.join(ROOT, "build", "tvc", "tvc.spice")
CONFIG = os.path.join(ROOT, "signoff", "tvc.toml")

# capacitor units: 0.5 pF plates, and one 0.25 pF plate for the smallest
UNIT_UM = 15.66
SMALL_UM = 11.04

# mrp and mrn are the reset driver's widths, which the schematic has
# held at 4 and 2 um since the first study.
BASE = {"c": 1.0, "nf1": 16, "w1": 5, "l1": 0.15, "nf2": 16, "w2": 5, "l2": 0.15, "mp": 6.4, "mn": 2,
        "mrp": 4, "mrn": 2}

CANDIDATES = {
    "base":      {},
    "c0p25":     {"c": 0.25},
    "c0p5":      {"c": 0.5},
    "c2":        {"c": 2.0},
    "c3":        {"c": 3.0},
    "c4":        {"c": 4.0},
    "m1nf8":     {"nf1": 8},
    "m1nf32":    {"nf1": 32},
    "m1l0p3":    {"l1": 0.3},
    "m2nf8":     {"nf2": 8},
    "m2nf32":    {"nf2": 32},
    "m2l0p3":    {"l2": 0.3},
    "m2l0p5":    {"l2": 0.5},
    "m2l1":      {"l2": 1.0},
    "sw":        {"mp": 9.6, "mn": 3},
    "q32":       {"nf1": 32, "nf2": 32, "mp": 9.6, "mn": 3},
    "q32l0p3":   {"nf1": 32, "nf2": 32, "l2": 0.3, "mp": 9.6, "mn": 3},
    "q32l0p5":   {"nf1": 32, "nf2": 32, "l2": 0.5, "mp": 9.6, "mn": 3},
    "w10":       {"w1": 10, "w2": 10, "mp": 9.6, "mn": 3},
    "w10l0p3":   {"w1": 10, "w2": 10, "l2": 0.3, "mp": 9.6, "mn": 3},
    "w10l0p5":   {"w1": 10, "w2": 10, "l2": 0.5, "mp": 9.6, "mn": 3},
    "w10l0p5c2": {"w1": 10, "w2": 10, "l2": 0.5, "c": 2.0, "mp": 12.8, "mn": 4},
    "l0p3sw":    {"l2": 0.3, "mp": 12.8, "mn": 4},
    "l0p4sw":    {"l2": 0.4, "mp": 12.8, "mn": 4},
    "c1p5l0p3":  {"c": 1.5, "l2": 0.3, "mp": 12.8, "mn": 4},
    "c2l0p3":    {"c": 2.0, "l2": 0.3, "mp": 12.8, "mn": 4},
    "m1nf32l0p3": {"nf1": 32, "l2": 0.3, "mp": 12.8, "mn": 4},
    "m1nf32l0p5": {"nf1": 32, "l2": 0.5, "mp": 12.8, "mn": 4},
    "m1nf24l0p3": {"nf1": 24, "l2": 0.3, "mp": 12.8, "mn": 4},
    "m1nf32l0p3c1p5": {"nf1": 32, "l2": 0.3, "c": 1.5, "mp": 12.8, "mn": 4},
    "m1nf32l0p4c1p5": {"nf1": 32, "l2": 0.4, "c": 1.5, "mp": 12.8, "mn": 4},
    "m1nf32l0p5c1p5": {"nf1": 32, "l2": 0.5, "c": 1.5, "mp": 12.8, "mn": 4},
    "m1nf32l0p3c2":   {"nf1": 32, "l2": 0.3, "c": 2.0, "mp": 12.8, "mn": 4},
}

BENCHES = ["transfer", "offset", "cycle", "supply"]

# ngspice runs at once over the whole study, one thread each
CORES = 4


def sizes(overrides):
    merged = dict(BASE)
    merged.update(overrides)
    return merged


def cap_units(c_pf):
    if abs(c_pf - 0.25) < 1e-9:
        return SMALL_UM, 1
    units = c_pf / 0.5
    if abs(units - round(units)) > 1e-9 or units < 1:
        raise ValueError(f"capacitance {c_pf} pF is not a whole number of 0.5 pF units")
    return UNIT_UM, int(round(units))


def number(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text


def netlist(base_text, size):
    """The schematic's netlist with the candidate's sizes."""
    plate, count = cap_units(size["c"])
    lines = []
    seen = set()
    for line in base_text.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name in ("XM1", "XM3"):
            line = re.sub(r"w=\S+ l=\S+ mult=\S+ m=\S+",
                          f"w={number(size['w1'])} l={number(size['l1'])} mult={size['nf1']} m={size['nf1']}", line)
            seen.add(name)
        elif name in ("XM2", "XM4"):
            line = re.sub(r"w=\S+ l=\S+ mult=\S+ m=\S+",
                          f"w={number(size['w2'])} l={number(size['l2'])} mult={size['nf2']} m={size['nf2']}", line)
            seen.add(name)
        elif name in ("XMP1", "XMP2", "XMP1D", "XMP2D", "XMN1", "XMN2", "XMN1D", "XMN2D"):
            width = size["mp"] if name.startswith("XMP") else size["mn"]
            if name.endswith("D"):
                width = width / 2
            line = re.sub(r"w=\S+ l=", f"w={number(width)} l=", line)
            seen.add(name)
        elif name in ("XMRP", "XMRN"):
            width = size["mrp"] if name == "XMRP" else size["mrn"]
            line = re.sub(r"w=\S+ l=", f"w={number(width)} l=", line)
            seen.add(name)
        elif name in ("XC1A", "XC2A", "XC1B", "XC2B"):
            line = re.sub(r"w=\S+ l=\S+ mult=\S+ m=\S+",
                          f"w={number(plate)} l={number(plate)} mult={count} m={count}", line)
            seen.add(name)
        lines.append(line)
    missing = {"XM1", "XM2", "XM3", "XM4", "XC1A", "XC2A", "XC1B", "XC2B",
               "XMP1", "XMP2", "XMP1D", "XMP2D", "XMN1", "XMN2", "XMN1D", "XMN2D", "XMRP", "XMRN"} - seen
    if missing:
        raise ValueError(f"the netlist has no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def bench_blocks(config_text):
    """The [[bench]] tables of the converter's configuration, as text."""
    blocks = re.findall(r"(\[\[bench\]\][^\[]*)", config_text)
    if not blocks:
        raise ValueError("signoff/tvc.toml has no [[bench]]")
    return "\n".join(block.strip() + "\n" for block in blocks)


# switch and driver widths up to which the plan's 300 um2 holds
SWITCH_UM = 2 * (12.8 + 6.4 + 4 + 2) + 4 + 2


def area_um2(size):
    """The plan's area estimate: capacitor plates at 2 fF/um2 with 5 %
    for spacing, strip and routing 600 um2, the quad and its ring scaled
    from 400 um2 by gate pitch area, switches and driver 300 um2, scaled
    by their total width where it passes that of MP 12.8 um, MN 4 um and
    the 4 and 2 um driver."""
    plates = 4 * size["c"] * 1000.0 / 2.0 * 1.05
    pitch = lambda nf, w, l: nf * w * (l + 0.28)
    quad = 400.0 * (pitch(size["nf1"], size["w1"], size["l1"]) + pitch(size["nf2"], size["w2"], size["l2"])) \
        / (2 * pitch(16, 5, 0.15))
    switches = 2 * 1.5 * (size["mp"] + size["mn"]) + size.get("mrp", 4) + size.get("mrn", 2)
    return plates + 600.0 + quad + 300.0 * max(1.0, switches / SWITCH_UM)


FIGURE = re.compile(r"^(\w+) (\w+)((?: [\w.+-]+=\S+)*): (.*)$")


def parse(output, point=""):
    """Figures of `signoff sim` lines 'bench corner: name=value, ...', or
    of the lines 'bench corner point: ...' of one point of --at, such as
    'full=1'."""
    found = {}
    wanted = sorted(point.split())
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        bench, corner, at, rest = match.groups()
        given = sorted(word.replace("=1.0", "=1") for word in at.split())
        if given != wanted:
            continue
        for item in rest.split(","):
            if "=" not in item:
                continue
            key, value = item.split("=", 1)
            try:
                found[(bench, corner, key.strip())] = float(value.strip().split()[0])
            except ValueError:
                continue
    return found


def candidate(out, prefix, name, overrides, base_text, benches_text, maker):
    """Writes a candidate's netlist into out/name and its configuration
    out/name.toml, named prefix_name; returns the configuration's path."""
    folder = os.path.join(out, name)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "tvc.spice"), "w") as handle:
        handle.write(netlist(base_text, sizes(overrides)))
    config = os.path.join(out, f"{name}.toml")
    with open(config, "w") as handle:
        handle.write(f'# Generated by {maker}; not committed.\n'
                     f'include = "signoff/tvc.limits.toml"\n'
                     f'name = "{prefix}_{name}"\n\n'
                     f'[library]\ncells = ["tvc"]\nlayout = ""\n'
                     f'schematic = "{os.path.relpath(folder, ROOT)}/tvc.spice"\n\n{benches_text}')
    return config


def sim(config, benches, cores, *options):
    """One `signoff sim` of a candidate's configuration on its schematic,
    held to cores parallel ngspice runs.  Returns (command, output)."""
    command = ["signoff", "sim", os.path.relpath(config, ROOT), *benches, "--schematic",
               "-j", str(cores), *options]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return command, done.stdout + done.stderr


def run(name, overrides, base_text, benches_text, cores=CORES):
    folder = os.path.join(OUT, name)
    size = sizes(overrides)
    config = candidate(OUT, "study", name, overrides, base_text, benches_text,
                       "blocks/tvc/sizing/study.py")
    figures = {}
    log = []
    for bench in BENCHES:
        command, output = sim(config, [bench], cores)
        log.append(output)
        figures.update(parse(output))
    command, output = sim(config, ["offset"], cores, "--corner", "tt", "--samples", "30")
    log.append(output)
    samples = parse_samples(output, name)
    with open(os.path.join(folder, "study.log"), "w") as handle:
        handle.write("\n".join(log))
    with open(os.path.join(folder, "figures.json"), "w") as handle:
        json.dump({"size": size, "samples": samples,
                   "figures": [[bench, corner, key, value] for (bench, corner, key), value in figures.items()]},
                  handle, indent=1)
    return name, size, figures, samples


def stored(name):
    """A candidate's figures from an earlier run, or None."""
    path = os.path.join(OUT, name, "figures.json")
    if not os.path.exists(path):
        return None
    with open(path) as handle:
        data = json.load(handle)
    figures = {(bench, corner, key): value for bench, corner, key, value in data["figures"]}
    return name, data["size"], figures, data["samples"]


def parse_samples(output, name, prefix="study"):
    """Mean +- 3 sigma bounds and sigma of the 30-sample offset run."""
    bounds = []
    values = os.path.join(ROOT, "build", "signoff", f"{prefix}_{name}.sim.offset", "spec", "values.csv")
    if os.path.exists(values):
        with open(values) as handle:
            for row in csv.DictReader(handle):
                if row["row"] == "offset_3sigma":
                    bounds.append(float(row["value"]))
    sigma = None
    match = re.search(r"offset tt mismatch: offset_ps=\S+\(sigma ([-+0-9.eE]+)\)", output)
    if match:
        sigma = float(match.group(1))
    if len(bounds) != 2 or sigma is None:
        return None
    return {"low": min(bounds), "high": max(bounds), "sigma": sigma}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--jobs", type=int, choices=[1, 2], default=2,
                        help="candidates at once; each signoff sim gets 4 / jobs cores")
    args = parser.parse_args()

    with open(NETLIST) as handle:
        base_text = handle.read()
    with open(CONFIG) as handle:
        benches_text = bench_blocks(handle.read())
    names = args.only or list(CANDIDATES)
    for name in names:
        if name not in CANDIDATES:
            sys.exit(f"study: no candidate named {name}")

    os.makedirs(OUT, exist_ok=True)
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        jobs = [pool.submit(run, name, CANDIDATES[name], base_text, benches_text, CORES // args.jobs)
                for name in names]
        for job in jobs:
            results.append(job.result())

    # The table holds every candidate run so far, in the listed order.
    done = {result[0] for result in results}
    for name in CANDIDATES:
        if name not in done and stored(name):
            results.append(stored(name))
    order = list(CANDIDATES)
    results.sort(key=lambda result: order.index(result[0]))

    rows = []
    failed = False
    for name, size, figures, samples in results:
        corners = sorted({corner for (bench, corner, key) in figures})
        for corner in corners:
            row = {"candidate": name, "corner": corner, **size, "area_um2": round(area_um2(size), 1)}
            for (bench, where, key), value in figures.items():
                if where == corner:
                    row[f"{bench}.{key}"] = value
            rows.append(row)
        if samples is None:
            print(f"study: {name}: the 30-sample offset run gave no figure", file=sys.stderr)
            failed = True
        else:
            rows.append({"candidate": name, "corner": "tt_mc30", **size,
                         "offset.low_ps": samples["low"], "offset.high_ps": samples["high"],
                         "offset.sigma_ps": samples["sigma"]})
    keys = []
    for row in rows:
        for key in row:
            if key not in keys:
                keys.append(key)
    with open(os.path.join(OUT, "results.csv"), "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=keys)
        writer.writeheader()
        writer.writerows(rows)
    print(f"study: {len(results)} candidates, {len(rows)} rows in {os.path.join(OUT, 'results.csv')}")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
