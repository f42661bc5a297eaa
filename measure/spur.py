"""Spur bench measurement: ring gain, charge balance, spur, dump tracking, mismatch seeds.

    python3 measure/spur.py nominal DIR R1 C1 C2   (R1, C1, C2 with the corner's rfac, cfac)
    python3 measure/spur.py step DIR
    python3 measure/spur.py final DIR
"""
import json
import re
import sys
from pathlib import Path

import numpy as np

TPER = 4e-9
T0 = 1e-9
FREF = 250e6
POINTS = (0.25, 0.35, 0.45)
OFFS = (0.0, 0.0, 10e-12, 20e-12, -20e-12, 100e-12, -100e-12)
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


def cycle(t, y, k):
    """One reference cycle k, resampled on a 0.5 ps grid from 0.5 ns before its ref edge."""
    g = T0 + k * TPER - 0.5e-9 + np.arange(0, TPER, 0.5e-12)
    if g[-1] > t[-1] or g[0] < t[0]:
        raise ValueError(f"cycle {k} is not in the run")
    return g, np.interp(g, t, y)


def charge(t, i):
    """Net charge of a cycle's current (positive into vctrl)."""
    return _trapz(i, t)


def balance(q0, q1, d1):
    """fb offset of zero net charge from charges q0 at offset 0 and q1 at offset d1 (linear)."""
    if q1 == q0:
        raise ValueError("no slope")
    return -q0 * d1 / (q1 - q0)


def grid(o):
    """An fb offset on the 1 ps grid of the seed runs (edges closer than that stall ngspice)."""
    return np.floor(o * 1e12 + 0.5) * 1e-12


def newton(oa, qa, slope):
    """Next offset on the grid from (oa, qa) and a slope, at least one grid step from oa."""
    o = grid(oa - qa / slope)
    if abs(o - oa) < 0.5e-12:
        o = oa + (1e-12 if qa < 0 else -1e-12)
    return o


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


def pulse_gains(q, q0):
    """Charge per pulse over its error (A), for each pulse of PULSES; q: cycle -> charge."""
    out = {}
    for name, c in PULSES.items():
        o = OFFS[c]
        out[name] = (q[c] - q0) / o
    return out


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


def seed_charges(path):
    """Charges of cycles 0 and 1 per (seed, vc) of a seed run: dict -> (q0, q1)."""
    w = load(path)
    t = w["time"]
    out = {}
    for name, col in w.items():
        m = re.fullmatch(r"i\(vcs(\d+)_(\d+)\)", name)
        if not m:
            continue
        vc = f"0.{m.group(2)[1:]}" if m.group(2).startswith("0") else m.group(2)
        i = col                      # into the source's + node: the pump's current into vctrl
        out[(m.group(1), vc)] = tuple(charge(*cycle(t, i, c)) for c in (0, 1))
    if not out:
        raise ValueError(f"{path}: no seed currents")
    return out


def nominal(d, r1, c1, c2):
    cring = json.loads((d / "cring.json").read_text())
    kv = load(d / "kvco.txt")
    w = load(d / "load.txt")
    t = w["time"]
    spur, track, spread, lines = {}, {}, {}, []
    for vc in POINTS:
        k = key(vc)
        cr = cring[str(vc)]
        fm = frequency(kv["time"], kv[f"v(p0_{k}m)"], 0.26)
        fp = frequency(kv["time"], kv[f"v(p0_{k}p)"], 0.26)
        kvco = (fp - fm) / 0.05
        i = w[f"i(vm{k})"]
        q = {c: charge(*cycle(t, i, c)) for c in range(len(OFFS))}
        g, i0 = cycle(t, i, 1)
        _, i1 = cycle(t, i, 2)
        b = balance(q[1], q[2], OFFS[2])
        slope = (q[2] - q[1]) / OFFS[2]
        ib = i0 + (i1 - i0) * b / OFFS[2]
        v = ripple(g, ib, r1, c1, c2 + cr)
        spur[vc] = sideband_dbc(kvco, v)
        gains = pulse_gains(q, q[1])
        spread[vc] = gain_spread(gains)
        dv = w[f"v(xc{k}.dump)"] - w[f"v(vc{k})"]
        tr = {}
        for name, c in PULSES.items():
            _, e = cycle(t, dv, c)
            tr[name] = np.max(np.abs(e))
        track[vc] = max(tr.values())
        p = f"vctrl {vc:.2f} V:"
        print(f"{p} kvco_ghz_per_v = {kvco/1e9:.3f}")
        print(f"{p} c_ring_ff = {cr*1e15:.1f}")
        print(f"{p} lpf_pole_mhz = {pole_hz(r1, c1, c2 + cr)/1e6:.1f}")
        print(f"{p} balance_offset_ps = {b*1e12:.3f}")
        print(f"{p} balance_slope_ua = {slope*1e6:.2f}")
        print(f"{p} ripple_uv = {v*1e6:.2f}")
        print(f"{p} ref_spur_dbc = {spur[vc]:.2f}")
        for name, c in PULSES.items():
            print(f"{p} charge_{name}_fc = {(q[c] - q[1])*1e15:.3f}")
            print(f"{p} gain_{name}_ua = {gains[name]*1e6:.2f}")
            print(f"{p} dump_tracking_{name}_mv = {tr[name]*1e3:.2f}")
        print(f"{p} pump_gain_spread_pct = {spread[vc]:.2f}")
        lines += [f"{vc} offset {b:.6e}", f"{vc} slope {slope:.6e}"]
    (d / "nominal.txt").write_text("\n".join(lines) + "\n")
    print(f"ref_spur_dbc = {worst(spur)[1]:.2f}")
    print(f"dump_tracking_mv = {worst(track)[1]*1e3:.2f}")
    print(f"pump_gain_spread_pct = {worst(spread)[1]:.2f}")


def step(d):
    """Newton step of each seed from its charge at the nominal balance; writes step.txt."""
    nom = read_table(d / "nominal.txt")
    q = seed_charges(d / "seeds1.txt")
    lines, est = [], {}
    for v in sorted({pv for _, pv in q}):
        vc = float(v)
        b, s = nom[(v, "offset")], nom[(v, "slope")]
        if s <= 0:
            raise ValueError(f"vctrl {v}: slope of the wrong sign")
        o = {}
        for (seed, pv), (_, q1) in q.items():
            if pv == v:
                o[seed] = newton(grid(b), q1, s)
        if "0" not in o or len(o) < 3:
            raise ValueError(f"vctrl {v}: seeds missing")
        settle = max(abs(q0 - q1) for (seed, pv), (q0, q1) in q.items() if pv == v) / s
        print(f"vctrl {vc:.2f} V: settle_ps = {settle*1e12:.3f}")
        est[vc] = phase_stats(relative({k: x * 1e12 for k, x in o.items()}, b * 1e12))
        print(f"vctrl {vc:.2f} V: newton_3sigma_ps = {est[vc]:.2f} (on the 1 ps grid)")
        lines += [f"{seed} {v} {x:.6e}" for seed, x in sorted(o.items(), key=lambda kv: int(kv[0]))]
    (d / "step.txt").write_text("\n".join(lines) + "\n")


def final(d):
    """Secant step of each seed through its two runs; |mean| + 3 sigma, worst point."""
    nom = read_table(d / "nominal.txt")
    st = read_table(d / "step.txt")
    qa = seed_charges(d / "seeds1.txt")
    qb = seed_charges(d / "seeds2.txt")
    res, moved = {}, 0.0
    for (seed, v), ob in st.items():
        if (seed, v) not in qa or (seed, v) not in qb:
            raise ValueError(f"seed {seed} at {v}: no charge")
        oa = grid(nom[(v, "offset")])
        b = secant(oa, qa[(seed, v)][1], ob, qb[(seed, v)][1])
        moved = max(moved, abs(b - ob))
        res.setdefault(float(v), {})[seed] = b * 1e12
    stats = {}
    for vc in sorted(res):
        if "0" not in res[vc]:
            raise ValueError(f"vctrl {vc}: no nominal seed")
        b0 = nom[(str(vc), "offset")] * 1e12
        o = relative(res[vc], b0)
        print(f"vctrl {vc:.2f} V: held_minus_loaded_ps = {res[vc]['0'] - b0:.3f}")
        stats[vc] = phase_stats(o)
        p = f"vctrl {vc:.2f} V:"
        print(f"{p} static_phase_error_mean_ps = {np.mean(o):.3f}")
        print(f"{p} static_phase_error_sigma_ps = {np.std(o, ddof=1):.3f}")
        print(f"{p} static_phase_error_3sigma_ps = {stats[vc]:.3f}")
        print(f"{p} seeds = {len(o)}")
    vc, s3 = worst(stats)
    print(f"secant_step_max_ps = {moved*1e12:.3f}")
    print(f"static_phase_error_worst_vctrl_v = {vc:.2f}")
    print(f"static_phase_error_3sigma_ps = {s3:.3f}")


def main(argv):
    mode, d = argv[1], Path(argv[2])
    if mode == "nominal":
        nominal(d, *(float(x) for x in argv[3:6]))
    elif mode == "step":
        step(d)
    elif mode == "final":
        final(d)
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main(sys.argv)
