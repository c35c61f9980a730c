#!/usr/bin/env python3
"""Draws the datasheet's response plot, doc/response.png, from a sign-off run.

Usage: python3 scripts/plot_datasheet.py [RUN_FOLDER]   (default build/signoff/ruftune)

It reads the ac bench's response at each corner (spec/ac/CORNER/response.txt,
written by benches/ac.tcl: frequency in Hz, gain in dB, schematic level) and
the ideal response of the specification's coefficients (scripts/synth.py), and
writes doc/response.png: the whole response and the passband. Needs matplotlib.
"""

import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = []
    with open(path) as fh:
        for line in fh:
            if line.strip() and not line.startswith("#"):
                words = line.split()
                rows.append((float(words[0]), float(words[1]), float(words[-1])))
    return rows


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ruftune"
    os.makedirs("build/synth", exist_ok=True)
    subprocess.run([sys.executable, "scripts/synth.py", "build/synth/response.txt"], check=True, stdout=subprocess.DEVNULL)
    ideal = read("build/synth/response.txt")
    fig, (whole, passband) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for axis in (whole, passband):
        axis.semilogx([r[0] for r in ideal], [r[2] for r in ideal], "k--", lw=1, label="ideal")
    for corner in ("tt", "ss_hot", "ss_cold", "ff_cold"):
        path = os.path.join(run, "spec", "ac", corner, "response.txt")
        if not os.path.exists(path):
            continue
        rows = read(path)
        for axis in (whole, passband):
            axis.semilogx([r[0] for r in rows], [r[1] for r in rows], lw=1, label=corner)
    whole.set(xlim=(100, 1e5), ylim=(-70, 5), xlabel="Hz", ylabel="dB", title="response after calibration (schematic)")
    whole.axhline(-36, color="grey", lw=0.5)
    passband.set(xlim=(100, 5000), ylim=(-1.5, 0.5), xlabel="Hz", title="passband")
    passband.axhline(-0.5, color="grey", lw=0.5)
    for axis in (whole, passband):
        axis.grid(True, which="both", lw=0.3)
    passband.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig("doc/response.png")
    print("wrote doc/response.png from", run)


if __name__ == "__main__":
    main()
