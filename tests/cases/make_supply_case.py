"""Generator of tests/cases/supply_rise_only.txt: a 4 GHz clock whose rising edges carry a
3 ps tone at 50 MHz and whose falling edges do not (written by this script)."""

import os

import numpy as np

T, A, FM = 250e-12, 3e-12, 50e6
rise = 1e-9 + np.arange(160) * T
rise = rise + A * np.sin(2 * np.pi * FM * rise)
fall = 1e-9 + T / 2 + np.arange(160) * T
t, v = [0.0], [0.0]
for r, f in zip(rise, fall):
    t += [r - 10e-12, r + 10e-12, f - 10e-12, f + 10e-12]
    v += [0.0, 0.7, 0.7, 0.0]
out = os.path.join(os.path.dirname(os.path.abspath(__file__)), "supply_rise_only.txt")
with open(out, "w") as h:
    h.write("time v(ck0)\n")
    for a, b in zip(t, v):
        h.write(f"{a:.6e} {b:.4f}\n")
