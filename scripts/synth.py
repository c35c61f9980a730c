#!/usr/bin/env python3
"""Ruftune filter synthesis: integer segment counts, MIM sizes, and the rounded response.

The filter is H = k1 T1 * k2 T2 * k3 T3 (architecture, Filter synthesis), normalised
to w0 = 2 pi 3400 rad/s. Every resistor is a chain of n rseg segments, so it is
written here as its segment count n (conductance 1/n in units of one segment).
Capacitors are in units of Cu = 1 / (w0 Rseg). Each biquad is a Tow-Thomas pair
of inverting integrators with a feed-forward notch (no third OTA):

  A (output V1, the section output):  s ca V1 = -(Gq V1 - Gfb V2 + s cf Vin)
  B (output V2, internal):            s cb V2 = -(G12 V1 + G2 Vin)
  =>  V1/Vin = -(cf/ca) (s^2 + Gfb G2/(cf cb)) / (s^2 + s Gq/ca + Gfb G12/(ca cb))

(the minus sign on Gfb is a crossed pair of wires), so
  ca = Gq/a1,  cb = Gfb G12/(b0 ca),  G2/G12 = n12/n2 (the DC gain),
  cf = (G2/G12) (b0/wz^2) ca, so the zero is exact whatever the DC gain.
The three DC gains are integer ratios whose product is exactly 1:
  T1 n12/n2 = 6/12, T2 n12/n2 = 6/7, T3 nq/nin = 7/3.
T1 runs at 2/3 of the gain that gives equal peaks, and T2 makes it up: T1's
output drives T2's input rcells, whose third harmonic T2 raises near its pole.
Each resistor is a distributed RC line: its transfer admittance is
  y21 = -(1/R) theta/sinh(theta),  theta^2 = s R Cch,  about (1/R)(1 - s R Cch/6),
so it carries a negative capacitance -Cch/6 from its driving node into the
virtual ground. A MIM capacitor of Cch/6 across each resistor cancels the typical
part (the rcell's distributed excess phase); what is left follows the ratio of
gate oxide to MIM over corners.

Usage: synth.py [out.txt]   prints the sizes and the rounded response against the
ideal, and writes the response (Hz, dB rounded, dB ideal) for scripts/meas.tcl.
"""

import sys
import numpy as np

F0 = 3400.0
W0 = 2 * np.pi * F0
RSEG = 700e3 / 1.1     # one lvt segment at the calibrated vc, tt (cells/rseg.sp): 636.4 kohm at 1.194 V
CSEG = 75e-15           # its channel capacitance: 0.42 um x 20 um x 8.3 fF/um^2, plus junctions
CU = 1 / (W0 * RSEG)    # unit capacitance, 73.6 pF
TAU_SEG = W0 * RSEG * CSEG   # one segment's R Cch, normalised
GBW = 3e6 / F0          # OTA unity-gain frequency, normalised
A0 = 1000.0             # OTA DC gain (60 dB)
CP = 1.0e-12 / CU       # OTA input and wiring capacitance at each virtual ground

# Specification coefficients (Filter synthesis)
T1 = dict(wz2=3.751549, a1=0.555154, b0=0.628270, k=0.124779)
T2 = dict(wz2=1.801726, a1=0.137258, b0=1.029517, k=0.328889)
T3 = dict(p=0.462118, k=1.077561)

# Integer segment counts per half (chosen for caps near 20 pF, and for the
# node peaks printed below: T1's at 2/3 of the output's, the rest near it).
N1 = dict(q=6, fb=3, n12=6, n2=12)
N2 = dict(q=24, fb=3, n12=6, n2=7)
N3 = dict(q=7, inp=3)


def biquad_caps(t, n):
    ca = (1 / n["q"]) / t["a1"]
    cb = (1 / n["fb"]) * (1 / n["n12"]) / (t["b0"] * ca)
    return dict(ca=ca, cb=cb, cf=(n["n12"] / n["n2"]) * t["b0"] / t["wz2"] * ca)


C1 = biquad_caps(T1, N1)
C2 = biquad_caps(T2, N2)
C3 = dict(c=(1 / N3["q"]) / T3["p"])


def ideal(s):
    h1 = T1["k"] * (s**2 + T1["wz2"]) / (s**2 + T1["a1"] * s + T1["b0"])
    h2 = T2["k"] * (s**2 + T2["wz2"]) / (s**2 + T2["a1"] * s + T2["b0"])
    return h1 * h2 * T3["k"] / (s + T3["p"])


def line(n, s):
    """(y21 magnitude term, end load) of an n-segment rcell: transfer 1/R theta/sinh(theta), ends y11."""
    th = np.sqrt(s * n * n * TAU_SEG)   # R Cch = n^2 Rseg Cseg
    return (1 / n) * th / np.sinh(th), (1 / n) * th / np.tanh(th)


def rounded(s, compensate=True):
    """Nodal solution of the five integrators, with lines, compensation caps, finite OTA gain."""
    a = A0 / (1 + s * A0 / GBW)
    # integrators: 0 = T1.A (V1), 1 = T1.B, 2 = T2.A (V3), 3 = T2.B, 4 = T3 (V5); node -1 = input
    ints = [C1["ca"], C1["cb"], C2["ca"], C2["cb"], C3["c"]]
    res = [  # (to integrator, from node, sign, segments)
        (0, 0, +1, N1["q"]), (0, 1, -1, N1["fb"]), (1, 0, +1, N1["n12"]), (1, -1, +1, N1["n2"]),
        (2, 2, +1, N2["q"]), (2, 3, -1, N2["fb"]), (3, 2, +1, N2["n12"]), (3, 0, +1, N2["n2"]),
        (4, 4, +1, N3["q"]), (4, 2, +1, N3["inp"]),
    ]
    caps = [(0, -1, +1, C1["cf"]), (2, 0, +1, C2["cf"])]   # feed-forward notch caps
    m = np.zeros((5, 5), complex)
    rhs = np.zeros(5, complex)
    # unknowns: output voltages V_i; virtual ground x_i = -V_i / a

    def add(i, j, sign, y_tr, y_end):
        m[i, i] += y_end / a                   # the end load at the virtual ground
        if j < 0:
            rhs[i] -= sign * y_tr
        else:
            m[i, j] += sign * y_tr
    for i, j, sign, n in res:
        y21, y22 = line(n, s)
        comp = s * n * TAU_SEG / 6 if compensate else 0
        add(i, j, sign, y21 + comp, y22 + comp)
    for i, j, sign, c in caps:
        add(i, j, sign, s * c, s * c)
    for i, c in enumerate(ints):
        m[i, i] += s * c * (1 + 1 / a) + s * CP / a
    v = np.linalg.solve(m, rhs)
    return -v[4], v   # the output wires are crossed once more: the filter does not invert


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else None
    print(f"unit capacitance Cu = {CU * 1e12:.3f} pF (Rseg {RSEG / 1e3:.0f} kohm at 3400 Hz)")
    for name, n, c in (("T1", N1, C1), ("T2", N2, C2), ("T3", N3, C3)):
        print(name, "segments", n, "caps pF", {k: round(v * CU * 1e12, 3) for k, v in c.items()},
              "comp fF", {k: round(v * CSEG / 6 * 1e15, 1) for k, v in n.items()})
    dc = (N1["n12"] / N1["n2"]) * (N2["n12"] / N2["n2"]) * (N3["q"] / N3["inp"])
    print(f"DC gain product of the integer ratios: {dc:.6f}")
    f = np.logspace(np.log10(100), np.log10(100e3), 2001)
    rows, worst = [], 0
    peaks = np.zeros(5)
    for fi in f:
        s = 1j * fi / F0
        h, v = rounded(s)
        hi = ideal(s)
        peaks = np.maximum(peaks, abs(v))
        db, dbi = 20 * np.log10(abs(h)), 20 * np.log10(abs(hi))
        if fi < 3600:
            worst = max(worst, abs(db - dbi))
        rows.append((fi, db, dbi))
    print("node peaks (output = 1):", " ".join(f"{p:.3f}" for p in peaks / peaks[4]))
    print(f"largest passband deviation from the ideal (100..3600 Hz): {worst:.4f} dB")
    for fi in (1000, 3000, 3400, 4800):
        s = 1j * fi / F0
        print(f"  {fi:5.0f} Hz: rounded {20 * np.log10(abs(rounded(s)[0])):8.4f} dB,"
              f" uncompensated {20 * np.log10(abs(rounded(s, False)[0])):8.4f} dB, ideal {20 * np.log10(abs(ideal(s))):8.4f} dB")
    if out:
        with open(out, "w") as fh:
            fh.write("# generated by scripts/synth.py: frequency_hz rounded_db ideal_db\n")
            for fi, db, dbi in rows:
                fh.write(f"{fi:.6e} {db:.6e} {dbi:.6e}\n")


if __name__ == "__main__":
    main()
