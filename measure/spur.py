"""Measure the spur bench (benches/spur.tcl): ring gain, charge balance, reference spur, dump tracking.

    python3 measure/spur.py DIR R1 C1 C2   (R1, C1, C2 with the corner's rfac, cfac)
"""
import json
import sys
from pathlib import Path

import numpy as np

TPER = 4e-9
T0 = 1e-9
FREF = 250e6
POINTS = (0.25, 0.35, 0.45)
OFFS = (0.0, 0.0, 10e-12, 20e-12, -20e-12, 100e-12, -100e-12)
_trapz = getattr(np, "trapezoid", None) or np.trapz


def load(path):
    """wrdata file (wr_singlescale, wr_vecnames) -> dict name -> column."""
    with open(path) as f:
        names = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    data = np.array(rows, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise ValueError(f"{path}: garbled or empty")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def frequency(t, v, level):
    """Mean frequency over the last half of the rising crossings of `level`."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.nonzero((a < 0) & (b >= 0))[0]
    tc = t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])
    tc = tc[len(tc) // 2:]
    if len(tc) < 3:
        raise ValueError("ring does not oscillate")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def cycle(t, y, k):
    """One reference cycle k, resampled on a 0.5 ps grid from 0.5 ns before its ref edge."""
    g = T0 + k * TPER - 0.5e-9 + np.arange(0, TPER, 0.5e-12)
    return g, np.interp(g, t, y)


def charge(t, i):
    """Net charge of a cycle's current (into the pump: sign as the source sees it)."""
    return _trapz(i, t)


def balance(q0, q1, d1):
    """fb offset of zero net charge from charges q0 at offset 0 and q1 at offset d1 (linear)."""
    if q1 == q0:
        raise ValueError("no slope")
    return -q0 * d1 / (q1 - q0)


def sideband_dbc(kvco, vpk, fref=FREF):
    """Narrow-band FM: one sideband = beta / 2 = Kvco V / (2 fref)."""
    return 20 * np.log10(kvco * vpk / (2 * fref))


def ripple(t, i, r1, c1, c2, f=FREF):
    """Peak vctrl ripple at f: the current's f component through the filter's impedance."""
    span = t[-1] - t[0] + (t[1] - t[0])
    ik = 2 * np.sum(i * np.exp(-2j * np.pi * f * t)) * (t[1] - t[0]) / span
    w = 2 * np.pi * f
    z = 1 / (1 / (r1 + 1 / (1j * w * c1)) + 1j * w * c2)
    return abs(ik * z)


def phase_stats(offsets_ps):
    o = np.asarray(offsets_ps, dtype=float)
    if len(o) < 2:
        raise ValueError("need seeds")
    return abs(o.mean()) + 3 * o.std(ddof=1)


def main(argv):
    d = Path(argv[1])
    r1, c1, c2 = (float(x) for x in argv[2:5])
    cring = json.loads((d / "cring.json").read_text())
    kv = load(d / "kvco.txt")
    held = load(d / "held.txt")
    t = held["time"]
    out = {}
    worst_spur, worst_track = -1e9, 0.0
    for vc in POINTS:
        k = str(vc).replace(".", "")
        fm = frequency(kv["time"], kv[f"v(p0_{k}m)"], 0.26)
        fp = frequency(kv["time"], kv[f"v(p0_{k}p)"], 0.26)
        kvco = (fp - fm) / 0.05
        i = -held[f"i(vcs0_{k})"]
        g, i0 = cycle(t, i, 1)
        _, i1 = cycle(t, i, 2)
        b = balance(charge(g, i0), charge(g, i1), 10e-12)
        ib = i0 + (i1 - i0) * b / 10e-12
        v = ripple(g, ib, r1, c1, c2 + cring[str(vc)])
        spur = sideband_dbc(kvco, v)
        qs = [charge(*cycle(t, i, c)) for c in (1, 5, 6)]
        gain = (qs[1] - qs[0]) / (qs[0] - qs[2]) - 1
        print(f"vctrl {vc:.2f} V: up_dn_gain_diff_pct_100ps = {gain*100:.2f}")
        dump = held[f"v(xcs0_{k}.dump)"]
        track = 0.0
        for c in range(3, len(OFFS)):
            _, dv = cycle(t, dump - vc, c)
            track = max(track, np.max(np.abs(dv)))
        print(f"vctrl {vc:.2f} V: kvco_ghz_per_v = {kvco/1e9:.3f}")
        print(f"vctrl {vc:.2f} V: c_ring_ff = {cring[str(vc)]*1e15:.1f}")
        print(f"vctrl {vc:.2f} V: balance_offset_ps = {b*1e12:.3f}")
        print(f"vctrl {vc:.2f} V: ripple_uv = {v*1e6:.2f}")
        print(f"vctrl {vc:.2f} V: ref_spur_dbc = {spur:.2f}")
        print(f"vctrl {vc:.2f} V: dump_tracking_mv = {track*1e3:.2f}")
        worst_spur = max(worst_spur, spur)
        worst_track = max(worst_track, track)
    print(f"ref_spur_dbc = {worst_spur:.2f}")
    print(f"dump_tracking_mv = {worst_track*1e3:.2f}")


if __name__ == "__main__":
    main(sys.argv)
