"""Synthetic tuning-bench waveforms (time, v(p0)-v(n0), v(vreg)) for tests/test_tuning.py.

The tests call write_run and write_set into a temporary folder, so nothing is stored here: each
run is a sine of the given frequency, 100 samples a cycle, 4.5 cycles, 0.3 V amplitude.
"""
import numpy as np


def write_run(path, f_ghz, vreg=0.56, phase=0.3):
    t = np.arange(0, 4.5 / (f_ghz * 1e9), 1 / (100 * f_ghz * 1e9))
    x = 0.3 * np.sin(2 * np.pi * f_ghz * 1e9 * t + phase)
    with open(path, "w") as fh:
        fh.write(" time v(p0)-v(n0) v(vreg)\n")
        for a, b in zip(t, x):
            fh.write(" %.9e %.9e %.9e\n" % (a, b, vreg))


def curve(band, v):
    """A plan-like curve: 6 GHz at band 0, 5 % a band, Kvco/f0 0.3 /V, linear in vctrl."""
    return 6.0 / (1 + 0.05 * band) * (1 + 0.3 * (v - 0.35))


def write_set(folder, f=curve, window=(0.25, 0.35, 0.45), skip=()):
    """All 32 bands at 0.20 and 0.50 V; the window points in the bands holding 3.0-4.5 GHz."""
    for b in range(32):
        lo, hi = f(b, 0.20), f(b, 0.50)
        for v in (0.20, 0.50):
            write_run(folder / ("w_%.2f_%d.txt" % (v, b)), f(b, v))
        if max(lo, hi) >= 3.0 and min(lo, hi) <= 4.5:
            for v in window:
                if (b, v) not in skip:
                    write_run(folder / ("w_%.2f_%d.txt" % (v, b)), f(b, v))
