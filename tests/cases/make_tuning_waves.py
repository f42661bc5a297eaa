"""Synthetic tuning-bench waveforms"""
import numpy as np


# Sine of the given frequency, 0.3 V amplitude, 100 samples a cycle. The tests write the runs
# into a temporary folder, so none is stored here.
def write_run(path, f_ghz, vreg=0.56, phase=0.3, cycles=4.5):
    t = np.arange(0, cycles / (f_ghz * 1e9), 1 / (100 * f_ghz * 1e9))
    x = 0.3 * np.sin(2 * np.pi * f_ghz * 1e9 * t + phase)
    write_columns(path, t, x, vreg)


def write_wave(path, periods_ps, vreg=0.56, samples=100):
    """A run with the given periods between its rising crossings (the first 0.3 of the first
    period in), 0.3 period past its last crossing."""
    p = np.asarray(periods_ps, dtype=float) * 1e-12
    tc = 0.3 * p[0] + np.concatenate(([0.0], np.cumsum(p)))
    knots = np.concatenate(([0.0], tc, [tc[-1] + 0.3 * p[-1]]))
    phase = np.concatenate(([-0.3], np.arange(len(tc)), [len(tc) - 0.7]))
    t = np.arange(0, knots[-1], p.min() / samples)
    x = 0.3 * np.sin(2 * np.pi * np.interp(t, knots, phase))
    write_columns(path, t, x, vreg)


def write_columns(path, t, x, vreg):
    with open(path, "w") as fh:
        fh.write(" time v(p0)-v(n0) v(vreg)\n")
        for a, b in zip(t, x):
            fh.write(" %.9e %.9e %.9e\n" % (a, b, vreg))


def curve(band, v):
    """A plan-like curve: 6 GHz at band 0, 5 % a band, Kvco/f0 0.3 /V, linear in vctrl."""
    return 6.0 / (1 + 0.05 * band) * (1 + 0.3 * (v - 0.35))


def holds(f, b):
    lo, hi = f(b, 0.20), f(b, 0.50)
    return max(lo, hi) >= 3.0 and min(lo, hi) <= 4.5


def write_set(folder, f=curve, window=(0.25, 0.35, 0.45), skip=(), settled=None, settled_bands=None):
    """All 32 bands at 0.20 and 0.50 V; the window points in the bands holding 3.0-4.5 GHz;
    settled runs (frequencies from `settled`, default f) of the band nearest 4 GHz at 0.35 V,
    or of settled_bands."""
    for b in range(32):
        for v in (0.20, 0.50):
            write_run(folder / ("w_%.2f_%d.txt" % (v, b)), f(b, v))
        if holds(f, b):
            for v in window:
                if (b, v) not in skip:
                    write_run(folder / ("w_%.2f_%d.txt" % (v, b)), f(b, v))
    fs = settled or f
    if settled_bands is None:
        settled_bands = [min((b for b in range(32) if holds(f, b)), key=lambda b: abs(f(b, 0.35) - 4.0))]
    for b in settled_bands:
        for v in window:
            if ("settled", b, v) not in skip:
                write_run(folder / ("w_settled_%.2f_%d.txt" % (v, b)), fs(b, v), cycles=20.5)
