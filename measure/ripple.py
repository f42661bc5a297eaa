#!/usr/bin/env python3
"""Supply-ripple jitter against frequency."""

import json
import sys

import numpy as np

from model import loop

AMP = 0.020          # ripple amplitude on VDD (V)
F_LO, F_HI = 0.1e6, 100e6


def read_ac(path):
    """Frequency and complex vreg/vdd from a wrdata file of an AC run (freq, re, im columns)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise ValueError(f"{path}: not an AC table of frequency, real and imaginary parts")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies not rising")
    return f, data[:, 1] + 1j * data[:, 2]


def ring_pp(f, amp, hreg, kvreg, f0):
    """Open-loop TIE (s pp) of the ring for a ripple amp at f reaching vreg through hreg.

    The ring's frequency moves by Kvreg |hreg| amp, so its phase by that over f (rad), and its
    edges by that over 2 pi f0."""
    return 2 * kvreg * np.abs(hreg) * amp / (2 * np.pi * f0 * np.asarray(f, float))


def sweep(f, hreg, p, amp=AMP):
    """Rows (f, total, ring, buffers, divider) in s pp.

    The ring's TIE passes 1/(1+G), the dividers' H; the output buffers are outside the loop.
    The three paths are summed in magnitude (their phases are not measured), an upper bound."""
    lp = p["loop"]
    args = (lp["icp"], lp["kvco"], lp["n"], lp["r1"], lp["c1"], lp["c2"], lp["td"])
    h, e = loop.closed_loop(f, *args)
    ring = ring_pp(f, amp, hreg, p["kvreg"], p["f0"]) * np.abs(e)
    buf = np.full(len(f), 2 * abs(p["kbuf_s_per_v"]) * amp)
    div = 2 * abs(p["kdiv_s_per_v"]) * amp * np.abs(h)
    return np.column_stack([f, ring + buf + div, ring, buf, div])


def worst(rows, lo=F_LO, hi=F_HI):
    """The row of the largest total within lo..hi; fails when fewer than two rows lie there."""
    sel = rows[(rows[:, 0] >= lo * 0.999) & (rows[:, 0] <= hi * 1.001)]
    if len(sel) < 2:
        raise ValueError("the AC run does not span 0.1-100 MHz")
    return sel, sel[int(np.argmax(sel[:, 1]))]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 measure/ripple.py PARAMS.json AC.txt", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            p = json.load(fh)
        f, hreg = read_ac(argv[2])
        sel, top = worst(sweep(f, hreg, p))
    except (OSError, ValueError, KeyError) as err:
        print(f"measure/ripple.py: {err}", file=sys.stderr)
        return 1
    for r in sel:
        print(f"ripple {r[0]:.4g} Hz: {r[1] * 1e12:.4g} ps pp (ring {r[2] * 1e12:.4g}, "
              f"buffers {r[3] * 1e12:.4g}, dividers {r[4] * 1e12:.4g})")
    print(f"ripple_jitter_pp_max_ps = {top[1] * 1e12:.4g}")
    print(f"ripple_worst_f_mhz = {top[0] / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
