#!/usr/bin/env python3
"""Regulator bench measurement: vreg's 50 MHz component and its DC shift with VDD.

psrr_50mhz_db     = 20 log10(20 mV / |vreg(50 MHz)|), Fourier over whole ripple cycles
line_rejection_db = 20 log10(0.070 V / |vreg(0.735) - vreg(0.665)|), averages over a window
Reads the wrdata files written by benches/regulator.tcl.
"""
import sys
import numpy as np

F_RIPPLE = 50e6
AMP = 0.020
T_SETTLE_RIPPLE = 100e-9
N_CYCLES = 5
T_AVG = (100e-9, 150e-9)


def load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n: data[:, i] for i, n in enumerate(names)}


def fourier(t, v, f, t0, n):
    """Complex amplitude of the component at f over n whole cycles from t0 (trapezoid)."""
    t1 = t0 + n / f
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    w = 2 * np.pi * f
    return 2.0 / (t1 - t0) * np.trapezoid(vv * np.exp(-1j * w * tt), tt)


def window_mean(t, v, a, b):
    m = (t >= a) & (t <= b)
    return np.trapezoid(v[m], t[m]) / (t[m][-1] - t[m][0])


def main():
    d, load_kind = sys.argv[1], sys.argv[2]
    r = load(f"{d}/ripple.dat")
    t = r["time"]
    vreg = r["v(vreg)"]
    if load_kind != "res":
        # the figure means nothing unless the ring runs: check p0 swings over the window
        m = t >= T_SETTLE_RIPPLE
        swing = np.ptp(r["v(p0)"][m])
        if swing < 0.2:
            sys.stderr.write(f"ring does not oscillate (p0 swing {swing:.3f} V)\n")
            sys.exit(5)
    a_reg = abs(fourier(t, vreg, F_RIPPLE, T_SETTLE_RIPPLE, N_CYCLES))
    a_vdd = abs(fourier(t, r["v(vdd)"], F_RIPPLE, T_SETTLE_RIPPLE, N_CYCLES))
    a_ref = abs(fourier(t, r["v(vref)"], F_RIPPLE, T_SETTLE_RIPPLE, N_CYCLES))
    lo, hi = load(f"{d}/lo.dat"), load(f"{d}/hi.dat")
    v_lo = window_mean(lo["time"], lo["v(vreg)"], *T_AVG)
    v_hi = window_mean(hi["time"], hi["v(vreg)"], *T_AVG)
    sys.stderr.write(
        f"vreg(50MHz) {a_reg*1e3:.4f} mV, vdd node(50MHz) {a_vdd*1e3:.3f} mV, "
        f"vref(50MHz) {a_ref*1e6:.2f} uV, vreg mean {window_mean(t, vreg, T_SETTLE_RIPPLE, T_SETTLE_RIPPLE + N_CYCLES / F_RIPPLE):.4f} V, "
        f"vreg(0.665) {v_lo:.5f} V, vreg(0.735) {v_hi:.5f} V\n")
    print(f"psrr_50mhz_db = {20 * np.log10(AMP / a_reg):.2f}")
    print(f"line_rejection_db = {20 * np.log10(0.070 / abs(v_hi - v_lo)):.2f}")


if __name__ == "__main__":
    main()
