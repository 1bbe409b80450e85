# ====================================================================
# plots.py
# Plots of the thesis sweep for the datasheet
# ====================================================================

"""Draws the curves of build/thesis/curves.csv, written by thesis.py.

    python3 blocks/tvc/sizing/plots.py [--out doc/img]
"""

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
CURVES = os.path.join(ROOT, "build", "thesis", "curves.csv")

SWEEP = ["c1", "c2", "c3", "c4"]
DPI = 90
EIGHT_BIT_DB = 48.0


def load(path):
    if not os.path.isfile(path):
        sys.exit(f"plots: {path} is missing; run python3 blocks/tvc/sizing/thesis.py first")
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (row["design"], row["sweep"])
            curves.setdefault(key, []).append(row)
    return curves


def series(curves, design, sweep, column):
    rows = curves.get((design, sweep))
    if not rows:
        sys.exit(f"plots: {CURVES} has no {sweep} sweep of {design}")
    return [float(row["input"]) for row in rows], [float(row[column]) for row in rows]


def caption(curves):
    row = next(iter(curves.values()))[0]
    noise = float(row["added_noise_uv"])
    if row["noise_from"] == "noise bench":
        command = "python3 blocks/tvc/sizing/thesis.py --premise"
        noise_text = f"added noise {noise:g} uV rms (noise bench, tt)"
    else:
        command = f"python3 blocks/tvc/sizing/thesis.py --premise --noise-uv {noise:g}"
        noise_text = f"added noise {noise:g} uV rms"
    return (f"Made by {command}; python3 blocks/tvc/sizing/plots.py\n"
            f"Schematic at tt, static transfer in 5 ps steps, N = 1024, M = 101, {noise_text}")


def label(curves, design):
    rows = curves[(design, "amplitude")]
    return f"C1 = C2 = {float(rows[0]['c_pf']):g} pF"


def finish(figure, text, path):
    figure.text(0.5, 0.01, text, ha="center", va="bottom", fontsize=7.5)
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


# --------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------

def signal_figure(curves, designs, title, text, path):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.9))
    panels = [("signal_mv", "signal (mV rms)", False),
              ("distortion_mv", "distortion (mV rms)", True),
              ("noise_mv", "noise (mV rms)", True)]
    for axis, (column, name, logarithmic) in zip(axes, panels):
        for design in designs:
            inputs, values = series(curves, design, "amplitude", column)
            if logarithmic:
                inputs, values = zip(*[(x, y) for x, y in zip(inputs, values) if x > 0])
            axis.plot(inputs, values, label=label(curves, design))
        if logarithmic:
            axis.set_yscale("log")
        axis.set_xlabel("input amplitude (ps)")
        axis.set_ylabel(name)
        axis.set_xlim(0, 500)
        axis.grid(True, which="major", alpha=0.4)
    axes[0].legend(fontsize=8)
    figure.suptitle(title, fontsize=10)
    finish(figure, text, path)


def sndr_figure(curves, designs, title, text, path):
    figure, axis = plt.subplots(figsize=(7.2, 4.6))
    for design in designs:
        inputs, values = series(curves, design, "magnitude", "sndr_db")
        axis.plot(inputs, values, marker="o", markersize=3, label=label(curves, design))
    axis.axhline(EIGHT_BIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.text(-10.5, EIGHT_BIT_DB + 0.8, "48 dB (8 bits)", fontsize=7.5, color="grey", ha="right")
    axis.set_xlabel("input magnitude (dB of 1 ns)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_xlim(-40, -10)
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    axis.set_title(title, fontsize=10)
    finish(figure, text, path)


# The first study's choice is drawn thin and grey behind the chosen design.
COMPARED = [("chosen", "chosen", {}),
            ("previous", "first study", {"color": "grey", "linewidth": 0.9, "alpha": 0.8})]


def chosen_figure(curves, title, text, path):
    figure, axes = plt.subplots(1, 3, figsize=(11, 3.9))
    for design, name, style in COMPARED:
        inputs, signal = series(curves, design, "amplitude", "signal_mv")
        axes[0].plot(inputs, signal, label=name, **style)
    axes[0].set_ylabel("signal (mV rms)")
    axes[0].legend(fontsize=8)
    for design, name, style in COMPARED:
        for column, kind, dashes in (("distortion_mv", "distortion", "-"), ("noise_mv", "noise", ":")):
            inputs, values = series(curves, design, "amplitude", column)
            inputs, values = zip(*[(x, y) for x, y in zip(inputs, values) if x > 0])
            axes[1].plot(inputs, values, linestyle=dashes, label=f"{kind}, {name}", **style)
    axes[1].set_yscale("log")
    axes[1].set_ylabel("distortion and noise (mV rms)")
    axes[1].legend(fontsize=7)
    for axis in axes[:2]:
        axis.set_xlabel("input amplitude (ps)")
        axis.set_xlim(0, 500)
        axis.grid(True, alpha=0.4)
    for design, name, style in COMPARED:
        inputs, sndr = series(curves, design, "magnitude", "sndr_db")
        axes[2].plot(inputs, sndr, marker="o", markersize=3, label=name, **style)
    axes[2].legend(fontsize=8)
    axes[2].axhline(EIGHT_BIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axes[2].set_xlabel("input magnitude (dB of 1 ns)")
    axes[2].set_ylabel("SNDR (dB)")
    axes[2].set_xlim(-40, -10)
    axes[2].grid(True, alpha=0.4)
    figure.suptitle(title, fontsize=10)
    finish(figure, text, path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "img"))
    args = parser.parse_args()

    curves = load(CURVES)
    text = caption(curves)
    os.makedirs(args.out, exist_ok=True)
    signal_figure(curves, SWEEP, "Signal, distortion and noise, C1 = C2 sweep (16 x 5 um / 0.15 um, Tr = 250 ps)",
                  text, os.path.join(args.out, "tvc_thesis_signal.png"))
    sndr_figure(curves, SWEEP, "SNDR, C1 = C2 sweep (16 x 5 um / 0.15 um, Tr = 250 ps)",
                text, os.path.join(args.out, "tvc_thesis_sndr.png"))
    chosen_figure(curves, "Chosen design (M1 32 x 5 / 0.15 um, M2 8 x 5 / 1 um, C1 = C2 = 1.5 pF) "
                          "against the first study's (M2 16 x 5 / 0.5 um)",
                  text, os.path.join(args.out, "tvc_chosen.png"))


if __name__ == "__main__":
    main()
