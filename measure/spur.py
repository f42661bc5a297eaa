"""Spur bench measurement: ring gain, charge balance, spur, dump tracking, mismatch seeds.

    python3 measure/spur.py nominal DIR VDD R1 C1 C2   (R1, C1, C2 with the corner's rfac, cfac)
    python3 measure/spur.py seeds DIR TSEED T0SEED
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

TPER = 4e-9
T0 = 1e-9
LEAD = 0.5e-9
FREF = 250e6
POINTS = (0.25, 0.35, 0.45)
OFFS = (0.0, -3e-12, 3e-12, 20e-12, -20e-12, 100e-12, -100e-12)
BAL = (1, 2)
PULSES = {"up_20ps": 3, "dn_20ps": 4, "up_100ps": 5, "dn_100ps": 6}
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


def key(vc):
    return f"{vc:.2f}".replace(".", "")


def frequency(t, v, level):
    """Mean frequency over the last half of the rising crossings of `level`."""
    a, b = v[:-1] - level, v[1:] - level
    i = np.nonzero((a < 0) & (b >= 0))[0]
    tc = t[i] - a[i] * (t[i + 1] - t[i]) / (b[i] - a[i])
    tc = tc[len(tc) // 2:]
    if len(tc) < 3:
        raise ValueError("ring does not oscillate")
    return (len(tc) - 1) / (tc[-1] - tc[0])


def cycle(t, y, k, tper=TPER, t0=T0):
    """Reference cycle k, resampled on a 0.5 ps grid from LEAD before its ref edge."""
    g = t0 + k * tper - LEAD + 0.5e-12 * np.arange(int(round(tper / 0.5e-12)))
    if g[-1] > t[-1] * (1 + 1e-9) or g[0] < t[0]:
        raise ValueError(f"cycle {k} is not in the run")
    return g, np.interp(g, t, y)


def charge(t, i):
    """Net charge of a cycle's current (positive into vctrl)."""
    return _trapz(i, t)


def net_width(t, up, dn, level):
    """Width of the up pulse minus that of the dn pulse (s); each must rise and fall once."""
    w = []
    for v in (up, dn):
        a, b = v[:-1] - level, v[1:] - level
        r = np.nonzero((a < 0) & (b >= 0))[0]
        f = np.nonzero((a >= 0) & (b < 0))[0]
        if len(r) != 1 or len(f) != 1 or f[0] < r[0]:
            raise ValueError("a pulse does not rise and fall once in its cycle")
        tr = t[r[0]] - a[r[0]] * (t[r[0] + 1] - t[r[0]]) / (b[r[0]] - a[r[0]])
        tf = t[f[0]] - a[f[0]] * (t[f[0] + 1] - t[f[0]]) / (b[f[0]] - a[f[0]])
        w.append(tf - tr)
    return w[0] - w[1]


def secant(oa, qa, ob, qb):
    """Offset of zero charge on the line through (oa, qa) and (ob, qb)."""
    if qb == qa or ob == oa:
        raise ValueError("no slope")
    return oa - qa * (ob - oa) / (qb - qa)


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


def pole_hz(r1, c1, c2):
    """The filter's pole, 1 / (2 pi R1 C1 C2 / (C1 + C2))."""
    return (c1 + c2) / (2 * np.pi * r1 * c1 * c2)


def pulse_gains(q, offs, b):
    """Charge per error (A) of each pulse of PULSES against the balance b (where q = 0)."""
    return {name: q[c] / (offs[c] - b) for name, c in PULSES.items()}


def gain_spread(gains):
    """Largest minus smallest pulse gain, per cent of their mean."""
    g = np.array(list(gains.values()), dtype=float)
    if len(g) < 2 or np.any(g <= 0):
        raise ValueError("a pulse gain of the wrong sign")
    return 100 * (g.max() - g.min()) / g.mean()


def phase_stats(offsets_ps):
    """|mean| + 3 sigma over the seeds."""
    o = np.asarray(offsets_ps, dtype=float)
    if len(o) < 2 or not np.all(np.isfinite(o)):
        raise ValueError("need seeds")
    return abs(o.mean()) + 3 * o.std(ddof=1)


def relative(offsets, nominal):
    """Each seed's offset against seed 0 of the same run, added to the nominal balance."""
    return [nominal + x - offsets["0"] for k, x in offsets.items() if k != "0"]


def worst(figures, larger=True):
    """(key, value) of the largest (or smallest) figure of a dict."""
    if not figures:
        raise ValueError("no figures")
    k = (max if larger else min)(figures, key=figures.get)
    return k, figures[k]


def read_table(path):
    """Lines 'a b value' -> dict (a, b) -> float."""
    out = {}
    for line in Path(path).read_text().splitlines():
        f = line.split()
        if len(f) != 3:
            raise ValueError(f"{path}: garbled line {line!r}")
        out[(f[0], f[1])] = float(f[2])
    return out


def seed_charges(path, tper, t0):
    """Charges of cycles 1 and 2 per seed of a seed run: dict seed -> (q1, q2)."""
    w = load(path)
    t = w["time"]
    out = {}
    for name, col in w.items():
        m = re.fullmatch(r"i\(vcs(\d+)\)", name)
        if not m:
            continue
        # into the source's + node: the pump's current into vctrl
        out[m.group(1)] = tuple(charge(*cycle(t, col, c, tper, t0)) for c in (1, 2))
    if "0" not in out or len(out) < 3:
        raise ValueError(f"{path}: seeds missing")
    return out


def nominal(d, vdd, r1, c1, c2):
    cring = json.loads((d / "cring.json").read_text())
    kv = load(d / "kvco.txt")
    spur, track, spread, wspread, lines = {}, {}, {}, {}, []
    for vc in POINTS:
        k = key(vc)
        w = load(d / f"load{k}.txt")
        t = w["time"]
        cr = cring[str(vc)]
        fm = frequency(kv["time"], kv[f"v(p0_{k}m)"], 0.26)
        fp = frequency(kv["time"], kv[f"v(p0_{k}p)"], 0.26)
        kvco = (fp - fm) / 0.05
        i = w["i(vm)"]
        q = {c: charge(*cycle(t, i, c)) for c in range(len(OFFS))}
        nw = {}
        for c in range(1, len(OFFS)):
            g, up = cycle(t, w["v(up)"], c)
            _, dn = cycle(t, w["v(dn)"], c)
            nw[c] = net_width(g, up, dn, vdd / 2)
        c1_, c2_ = BAL
        b = secant(OFFS[c1_], q[c1_], OFFS[c2_], q[c2_])
        x = (b - OFFS[c1_]) / (OFFS[c2_] - OFFS[c1_])
        slope = (q[c2_] - q[c1_]) / (OFFS[c2_] - OFFS[c1_])
        g, i1 = cycle(t, i, c1_)
        _, i2 = cycle(t, i, c2_)
        v = ripple(g, i1 + (i2 - i1) * x, r1, c1, c2 + cr)
        spur[vc] = sideband_dbc(kvco, v)
        wb = nw[c1_] + (nw[c2_] - nw[c1_]) * x
        gains = pulse_gains(q, OFFS, b)
        wgains = {name: q[c] / (nw[c] - wb) for name, c in PULSES.items()}
        spread[vc] = gain_spread(gains)
        wspread[vc] = gain_spread(wgains)
        dv = w["v(xc.dump)"] - w["v(vc)"]
        tr = {}
        p = f"vctrl {vc:.2f} V:"
        print(f"{p} kvco_ghz_per_v = {kvco/1e9:.3f}")
        print(f"{p} c_ring_ff = {cr*1e15:.1f}")
        print(f"{p} lpf_pole_mhz = {pole_hz(r1, c1, c2 + cr)/1e6:.1f}")
        print(f"{p} balance_offset_ps = {b*1e12:.3f}")
        print(f"{p} balance_slope_ua = {slope*1e6:.2f}")
        print(f"{p} ripple_uv = {v*1e6:.2f}")
        print(f"{p} ref_spur_dbc = {spur[vc]:.2f}")
        for name, c in PULSES.items():
            _, e = cycle(t, dv, c)
            _, dm = cycle(t, w["v(xc.dump)"], c)
            _, vv = cycle(t, w["v(vc)"], c)
            tr[name] = np.max(np.abs(e))
            print(f"{p} charge_{name}_fc = {q[c]*1e15:.3f}")
            print(f"{p} gain_{name}_ua = {gains[name]*1e6:.2f}")
            print(f"{p} detector_width_gain_{name} = {(nw[c] - wb) / (OFFS[c] - b):.3f}")
            print(f"{p} gain_per_width_{name}_ua = {wgains[name]*1e6:.2f}")
            print(f"{p} dump_tracking_{name}_mv = {tr[name]*1e3:.2f}")
            print(f"{p} dump_swing_{name}_mv = {(dm.max() - dm.min())*1e3:.2f}")
            print(f"{p} vctrl_swing_{name}_mv = {(vv.max() - vv.min())*1e3:.2f}")
        track[vc] = max(tr.values())
        print(f"{p} pulse_gain_spread_pct = {spread[vc]:.2f}")
        print(f"{p} pump_width_gain_spread_pct = {wspread[vc]:.2f}")
        lines += [f"{vc} offset {b:.6e}", f"{vc} slope {slope:.6e}"]
    (d / "nominal.txt").write_text("\n".join(lines) + "\n")
    print(f"ref_spur_dbc = {worst(spur)[1]:.2f}")
    print(f"dump_tracking_mv = {worst(track)[1]*1e3:.2f}")
    print(f"pulse_gain_spread_pct = {worst(spread)[1]:.2f}")
    print(f"pump_width_gain_spread_pct = {worst(wspread)[1]:.2f}")


def seeds(d, tper, t0):
    """Each seed's balance by the secant of its two cycles; |mean| + 3 sigma, worst point."""
    nom = read_table(d / "nominal.txt")
    stats = {}
    for line in (d / "grid.txt").read_text().strip().splitlines():
        f = line.split()
        if len(f) != 3:
            raise ValueError(f"grid.txt: garbled line {line!r}")
        v, lo, hi = f[0], float(f[1]), float(f[2])
        vc = float(v)
        q = seed_charges(d / f"seeds{key(vc)}.txt", tper, t0)
        res = {s: secant(lo, qa, hi, qb) * 1e12 for s, (qa, qb) in q.items()}
        b0 = nom[(v, "offset")] * 1e12
        o = relative(res, b0)
        p = f"vctrl {vc:.2f} V:"
        print(f"{p} held_minus_loaded_ps = {res['0'] - b0:.3f}")
        print(f"{p} seed_balance_outside_grid = {sum(1 for x in res.values() if not lo * 1e12 - 3 <= x <= hi * 1e12 + 3)}")
        stats[vc] = phase_stats(o)
        print(f"{p} static_phase_error_mean_ps = {np.mean(o):.3f}")
        print(f"{p} static_phase_error_sigma_ps = {np.std(o, ddof=1):.3f}")
        print(f"{p} static_phase_error_3sigma_ps = {stats[vc]:.3f}")
        print(f"{p} seeds = {len(o)}")
    if len(stats) != len(POINTS):
        raise ValueError("a point has no seed run")
    vc, s3 = worst(stats)
    print(f"static_phase_error_worst_vctrl_v = {vc:.2f}")
    print(f"static_phase_error_3sigma_ps = {s3:.3f}")


def main(argv):
    mode, d = argv[1], Path(argv[2])
    if mode == "nominal":
        nominal(d, *(float(x) for x in argv[3:7]))
    elif mode == "seeds":
        seeds(d, float(argv[3]), float(argv[4]))
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main(sys.argv)
