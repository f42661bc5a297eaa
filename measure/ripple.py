#!/usr/bin/env python3
"""Supply-ripple jitter against frequency."""

import json
import sys

import numpy as np

from measure import supply
from measure.regulator import tone_fit
from measure.waves import crossings, read_wrdata
from model import loop

AMP = 0.020          # ripple amplitude on VDD (V)
F_LO, F_HI = 0.1e6, 100e6
LIMIT_PP = 4e-12     # the specification's supply-induced jitter limit
TOL = 0.25           # largest departure of the sweep from a transient at a check frequency
SKIP = 0.7e-9        # a segment's first part, left out while the step settles


def read_ac(path):
    """Frequency and complex vreg/vdd from a wrdata file of an AC run (freq, re, im columns)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 2:
        raise ValueError(f"{path}: not an AC table of frequency, real and imaginary parts")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{path}: frequencies not rising")
    return f, data[:, 1] + 1j * data[:, 2]


def read_ac_vref(path):
    """vref/vdd of the same AC run (its fourth and fifth columns)."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 5:
        raise ValueError(f"{path}: no vref columns")
    return data[:, 3] + 1j * data[:, 4]


def ring_pp(f, amp, hreg, kvreg, f0, kvdd=0.0):
    """Open-loop TIE (s pp) of the ring for a ripple amp at f reaching vreg through hreg.

    The ring's frequency moves by (Kvreg |hreg| + |Kvdd|) amp, Kvdd being its own direct gain
    from VDD (band bits and enable), so its phase by that over f (rad), and its edges by that
    over 2 pi f0. The two terms add in magnitude: their phases are not measured."""
    dev = (np.abs(kvreg) * np.abs(hreg) + abs(kvdd)) * amp
    return 2 * dev / (2 * np.pi * f0 * np.asarray(f, float))


def sweep(f, hreg, p, amp=AMP):
    """Rows (f, total, ring, buffers, divider) in s pp.

    The ring's TIE passes 1/(1+G), the dividers' H; the output buffers are outside the loop.
    Buffers and dividers each move with VDD directly and with vreg through hreg. Every path
    and term is summed in magnitude (their phases are not measured), an upper bound."""
    lp = p["loop"]
    args = (lp["icp"], lp["kvco"], lp["n"], lp["r1"], lp["c1"], lp["c2"], lp["td"])
    if min(args[:6]) <= 0 or args[6] < 0:
        raise ValueError("loop parameters must be positive")
    h, e = loop.closed_loop(f, *args)
    ring = ring_pp(f, amp, hreg, kvreg_of(f, p), p["f0"], p["kring_vdd_hz_per_v"]) * np.abs(e)
    g = np.abs(hreg)
    buf = 2 * (abs(p["kbuf_s_per_v"]) + abs(p["kbuf_vreg_s_per_v"]) * g) * amp
    div = 2 * (abs(p["kdiv_s_per_v"]) + abs(p["kdiv_vreg_s_per_v"]) * g) * amp * np.abs(h)
    return np.column_stack([f, ring + buf + div, ring, buf, div])


def worst(rows, lo=F_LO, hi=F_HI):
    """The row of the largest total within lo..hi; fails when fewer than two rows lie there."""
    sel = rows[(rows[:, 0] >= lo * 0.999) & (rows[:, 0] <= hi * 1.001)]
    if len(sel) < 2:
        raise ValueError("the AC run does not span 0.1-100 MHz")
    return sel, sel[int(np.argmax(sel[:, 1]))]


def lock_point(levels, freqs, target):
    """vctrl where the piecewise-linear curve through (levels, freqs) crosses target, and its
    slope there (Hz/V). Where the curve misses target, ValueError names the side toward it:
    side -1 when the band runs slow over the whole window (a lower code is faster)."""
    v = np.asarray(levels, float)
    f = np.asarray(freqs, float)
    if len(v) < 2 or len(v) != len(f) or not np.all(np.isfinite(f)) or np.any(np.diff(v) <= 0):
        raise ValueError("the curve needs two or more rising levels with a frequency each")
    for k in range(len(v) - 1):
        f1, f2 = f[k], f[k + 1]
        if (f1 - target) * (f2 - target) <= 0 and f1 != f2:
            return v[k] + (target - f1) * (v[k + 1] - v[k]) / (f2 - f1), (f2 - f1) / (v[k + 1] - v[k])
    side = -1 if f[-1] < target else 1
    raise ValueError(f"the band does not reach {target / 1e9:.3f} GHz: side = {side}")


def mid_level(v):
    """Half-way between a waveform's extremes."""
    return 0.5 * (float(np.max(v)) + float(np.min(v)))


def edge_delays(src, out, t0, t1):
    """Mean delay from each edge of `src` to the first edge of `out` after it, for the `out`
    edges inside [t0, t1]. A delay longer than the source's period does not pair."""
    src = np.asarray(src, float)
    o = np.asarray(out, float)
    o = o[(o >= t0) & (o <= t1)]
    if len(o) < 1 or len(src) < 3:
        raise ValueError(f"{len(o)} output edges in {t0:.4g}..{t1:.4g} s: no delay")
    j = np.searchsorted(src, o) - 1
    if np.any(j < 0):
        raise ValueError("an output edge comes before every input edge")
    d = o - src[j]
    if d.max() > np.median(np.diff(src)):
        raise ValueError("output edges do not pair with input edges")
    return float(np.mean(d))


def rail_crossings(t, v, rail, edge):
    """Crossings of v through half of the rail it swings to (the rail's own value at each time)."""
    return crossings(t, np.asarray(v) - 0.5 * np.asarray(rail), 0.0, edge)


SENS_CLOCKS = (("ck_p0", "p0"), ("ck_p2", "p2"), ("ck_n0", "n0"), ("ck_n2", "n2"))
SEGMENTS = 7         # a start, then vreg up, down, up and VDD up, down, up


def segments(w, starts, dwell, skip=SKIP):
    """The masks of the stepped run's segments after its start, each less its first `skip`,
    with the supplies' means there. dwell: the segments' length, or a list of one a segment."""
    if len(starts) != SEGMENTS:
        raise ValueError(f"{len(starts)} segments: the run has {SEGMENTS}")
    dw = [float(dwell)] * SEGMENTS if np.isscalar(dwell) else [float(x) for x in dwell]
    if len(dw) != SEGMENTS:
        raise ValueError(f"{len(dw)} segment lengths for {SEGMENTS} segments")
    t = w["time"]
    if t[-1] < starts[-1] + dw[-1] * 0.999:
        raise ValueError("the run ends before its last segment")
    out = []
    for a, d in zip(starts[1:], dw[1:]):
        # the steps' 20 ps edges end at the next segment's start: stop 50 ps short of it
        t0, t1 = a + skip, a + d - 50e-12
        m = (t >= t0) & (t <= t1)
        if m.sum() < 20:
            raise ValueError(f"segment {a:.4g} s: too few points")
        out.append({"t0": t0, "t1": t1, "m": m, "vdd": float(np.mean(w["v(vdd)"][m])),
                    "vreg": float(np.mean(w["v(vreg)"][m]))})
    return out


def settling_fit(k, dt, t1):
    """A gain read in three windows dt apart after a step, the first centred t1 after it,
    k1 > k2 > k3, fitted with K + (K0 - K) exp(-t / tau) from the step: returns (K, K0, tau).
    Gains that do not fall geometrically keep the last window's value with no fast part."""
    k1, k2, k3 = k
    if not (k1 > k2 > k3):
        return k3, k3, 0.0
    r = (k2 - k3) / (k1 - k2)
    if not 0 < r < 1:
        return k3, k3, 0.0
    tau = -dt / np.log(r)
    kinf = k3 - (k2 - k3) * r / (1 - r)
    return kinf, kinf + (k1 - kinf) * np.exp(t1 / tau), tau


def kvreg_of(f, p):
    """The ring's gain from vreg at f (Hz/V, complex): its settled value plus the fast part
    that the step's settling leaves above it, a single pole at tau."""
    jwt = 2j * np.pi * np.asarray(f, float) * p["kvreg_tau_s"]
    return p["kvreg"] + (p["kvreg_fast"] - p["kvreg"]) * jwt / (1 + jwt)


def gain(seg, key, rail):
    """The gain of `key` from `rail` (vreg: segments 0-2, vdd: 3-5): the mean of the two up
    segments less the down segment between them, over the same difference of the rail's
    measured means (a linear drift over the three cancels)."""
    i, j, k = (0, 1, 2) if rail == "vreg" else (3, 4, 5)
    dv = 0.5 * (seg[i][rail] + seg[k][rail]) - seg[j][rail]
    if not dv > 0:
        raise ValueError(f"{rail} did not step")
    return (0.5 * (seg[i][key] + seg[k][key]) - seg[j][key]) / dv


def gains(seg, key):
    """The gains of `key` from VDD and from vreg."""
    return gain(seg, key, "vdd"), gain(seg, key, "vreg")


def sensitivities(w, starts, dwell, skip=SKIP):
    """Supply sensitivities from the ring copy's stepped run: the ring's frequency gains from
    VDD (against its twin on a VDD that does not step) and from vreg (Hz/V), the buffers' worst delay gains over the four outputs and both edges,
    and div2's (s/V), and f0 (Hz)."""
    seg = segments(w, starts, dwell, skip)
    t = w["time"]
    keys = [f"{ck}_{e}" for ck, _ in SENS_CLOCKS for e in ("rise", "fall")]
    for r in seg:
        t0, t1, m = r["t0"], r["t1"], r["m"]
        lvl = mid_level(w["v(p0)"][m])
        e = crossings(t, w["v(p0)"], lvl, "rise")
        src = e
        e = e[(e >= t0) & (e <= t1)]
        if len(e) < 4:
            raise ValueError(f"segment {t0:.4g} s: {len(e)} ring edges")
        r["f"] = (len(e) - 1) / (e[-1] - e[0])
        eq = crossings(t, w["v(p0_q)"], mid_level(w["v(p0_q)"][m]), "rise")
        eq = eq[(eq >= t0) & (eq <= t1)]
        if len(eq) < 4:
            raise ValueError(f"segment {t0:.4g} s: {len(eq)} edges of the twin")
        r["fd"] = r["f"] - (len(eq) - 1) / (eq[-1] - eq[0])
        for ck, node in SENS_CLOCKS:
            for edge in ("rise", "fall"):
                s_edges = crossings(t, w[f"v({node})"], mid_level(w[f"v({node})"][m]), edge)
                out = rail_crossings(t, w[f"v({ck})"], w["v(vdd)"], edge)
                r[f"{ck}_{edge}"] = edge_delays(s_edges, out, t0, t1)
        r["div2"] = edge_delays(src, crossings(t, w["v(q)"], mid_level(w["v(q)"][m]), "rise"), t0, t1)
    period = 1 / seg[0]["f"]
    for k in keys + ["div2"]:
        vals = [r[k] for r in seg]
        if max(vals) - min(vals) > 0.25 * period:
            raise ValueError(f"{k}: the delay jumps by a large part of a period between segments")
    # the ring's gain from vreg in three parts of each vreg segment: it settles after a step
    sub = []
    for j in range(3):
        for r in seg[:3]:
            a = r["t0"] + j * (r["t1"] - r["t0"]) / 3
            b = a + (r["t1"] - r["t0"]) / 3
            e = crossings(t, w["v(p0)"], mid_level(w["v(p0)"][r["m"]]), "rise")
            e = e[(e >= a) & (e <= b)]
            if len(e) < 3:
                raise ValueError(f"segment {r['t0']:.4g} s: {len(e)} ring edges in a third of it")
            r[f"f{j}"] = (len(e) - 1) / (e[-1] - e[0])
        sub.append(gain(seg, f"f{j}", "vreg"))
    width = (seg[0]["t1"] - seg[0]["t0"]) / 3
    buf = {k: gains(seg, k) for k in keys}
    kvreg_whole = gain(seg, "f", "vreg")
    kring_vdd = gain(seg, "fd", "vdd")
    kvreg, kvreg_fast, tau = settling_fit(sub, width, seg[0]["t0"] - starts[1] + width / 2)
    div_vdd, div_vreg = gains(seg, "div2")
    out = {"f0": float(np.mean([r["f"] for r in seg[3:]])),
           "kvreg": kvreg, "kvreg_fast": kvreg_fast, "kvreg_tau_s": tau,
           "kvreg_thirds": sub, "kvreg_whole": kvreg_whole, "kring_vdd_hz_per_v": kring_vdd,
           "kbuf_s_per_v": max((b[0] for b in buf.values()), key=abs),
           "kbuf_vreg_s_per_v": max((b[1] for b in buf.values()), key=abs),
           "kbuf_worst": max(buf, key=lambda k: abs(buf[k][0])),
           "kdiv2_s_per_v": div_vdd, "kdiv2_vreg_s_per_v": div_vreg}
    if not out["kvreg"] > 0:
        raise ValueError(f"the ring's frequency falls with vreg ({out['kvreg']:.4g} Hz/V)")
    return out


def divn_sensitivity(w, starts, dwell, skip=0.3e-9):
    """divn's delay gains from VDD and vreg (s/V): fb's rising edge (at half of VDD) from the
    clock's last rising edge before it (at half of vreg), in each segment."""
    seg = segments(w, starts, dwell, skip)
    t = w["time"]
    clk = rail_crossings(t, w["v(q)"], w["v(vreg)"], "rise")
    fb = rail_crossings(t, w["v(fb)"], w["v(vdd)"], "rise")
    for r in seg:
        r["div"] = edge_delays(clk, fb, r["t0"], r["t1"])
    vals = [r["div"] for r in seg]
    if max(vals) - min(vals) > 0.25 * np.median(np.diff(clk)):
        raise ValueError("divn: the delay jumps by a large part of a period between segments")
    return gains(seg, "div")


def ring_load(w, starts, dwell, skip=SKIP):
    """The running ring's and bank's mean current from vreg (A) at the nominal vreg and its
    slope against vreg (S), from the ring copy's stepped run."""
    seg = segments(w, starts, dwell, skip)
    for r in seg:
        r["i"] = float(np.mean(w["i(vmr)"][r["m"]]))
    _, g = gains(seg, "i")
    i0 = float(np.mean([r["i"] for r in seg[3:]]))
    v0 = float(np.mean([r["vreg"] for r in seg[3:]]))
    if not (i0 > 0 and g > 0):
        raise ValueError("the ring's current does not rise with vreg")
    return v0, i0, g


def at(f, rows, fq):
    """rows (columns f, ...) interpolated at fq on a log frequency scale."""
    if not rows[0, 0] <= fq <= rows[-1, 0]:
        raise ValueError(f"{fq:.4g} Hz is outside the sweep")
    lf = np.log(rows[:, 0])
    return np.array([np.interp(np.log(fq), lf, rows[:, k]) for k in range(rows.shape[1])])


def hreg_at(f, hreg, fq):
    """|hreg| at fq, interpolated on log scales."""
    if not f[0] <= fq <= f[-1]:
        raise ValueError(f"{fq:.4g} Hz is outside the AC run")
    return float(np.exp(np.interp(np.log(fq), np.log(f), np.log(np.abs(hreg)))))


def agreement(swept, tran, tol=TOL):
    """swept / tran - 1; fails beyond tol either way, or on a transient figure that is not
    positive."""
    if not tran > 0:
        raise ValueError(f"transient figure {tran:.4g}: no tone measured")
    d = swept / tran - 1
    if not abs(d) <= tol:
        raise ValueError(f"the sweep reads {100 * d:+.1f} % from the transient (tolerance "
                         f"{100 * tol:.0f} %)")
    return d


def check_hi(c, p, f, hreg, amp=AMP):
    """The supply bench's method at fm: two open-loop runs of the regulator, ring, bank, buffers
    and div2, with and without the ripple, their edge differences fitted with the tone over one
    cycle from t0; the outputs' TIE through 1/(1+G), plus the dividers' share at the sweep's own
    delay gains (divn is not in these runs). Returns the figures, the sweep's beside them."""
    fm, t0 = c["fm"], c["t0"]
    t1 = t0 + 1 / fm
    wr, wq = read_wrdata(c["ripple"]), read_wrdata(c["quiet"])
    for name, w in (("rippled", wr), ("quiet", wq)):
        if w["time"][-1] < t1 * (1 - 1e-9):
            raise ValueError(f"the {name} run ends before the tone's cycle")
    tr, tq = wr["time"], wq["time"]
    lvl = mid_level(wq["v(p0)"][tq >= t0])
    er, eq = supply.paired_window(crossings(tr, wr["v(p0)"], lvl, "rise"),
                                  crossings(tq, wq["v(p0)"], lvl, "rise"), t0, t1)
    out = {"ring_open_pp": supply.diff_tie_pp(er, eq, fm)}
    ck = []
    for name, _ in SENS_CLOCKS:
        for edge in ("rise", "fall"):
            er, eq = supply.paired_window(rail_crossings(tr, wr[f"v({name})"], wr["v(vdd)"], edge),
                                          rail_crossings(tq, wq[f"v({name})"], wq["v(vdd)"], edge),
                                          t0, t1)
            ck.append(supply.diff_tie_pp(er, eq, fm))
    out["ck_open_pp"] = max(ck)
    out["vreg_tone_v"] = tone_fit(tr, supply.wave_difference(tr, wr["v(vreg)"], tq, wq["v(vreg)"]),
                                  fm, t0, t1)[0]
    g = hreg_at(f, hreg, fm)
    out["vreg_tone_ac_v"] = g * amp
    lp = p["loop"]
    sens, _, _ = supply.loop_factors(lp["icp"], lp["kvco"], lp["n"], lp["r1"], lp["c1"], lp["c2"],
                                     lp["td"], f=fm)
    row = sweep(np.array([fm]), np.array([g]), p, amp)[0]
    out["swept_pp"] = row[1]
    out["tran_pp"] = out["ck_open_pp"] * sens + row[4]
    out["swept_ring_open_pp"] = float(ring_pp(fm, amp, g, kvreg_of(fm, p), p["f0"], p["kring_vdd_hz_per_v"]))
    return out


def check_lo(c, p, f, hreg, amp=AMP):
    """A transient of the regulator with the ripple at fm (inside the loop's bandwidth), the ring
    and bank stood in for by their running current and its slope against vreg: vreg's tone over
    one cycle from t0 against the AC run's |hreg| amp, and the sweep's figure there with the
    transient's vreg/vdd in place of the AC run's."""
    fm, t0 = c["fm"], c["t0"]
    t1 = t0 + 1 / fm
    w = read_wrdata(c["ripple"])
    t = w["time"]
    if t[-1] < t1 * (1 - 1e-9):
        raise ValueError("the run ends before the tone's cycle")
    vdd_tone = tone_fit(t, w["v(vdd)"], fm, t0, t1)[0]
    if not vdd_tone > 0.5 * amp:
        raise ValueError(f"VDD carries {1e3 * vdd_tone:.3g} mV at {fm / 1e6:g} MHz: no ripple")
    out = {"vreg_tone_v": tone_fit(t, w["v(vreg)"], fm, t0, t1)[0]}
    g_ac = hreg_at(f, hreg, fm)
    g_tr = out["vreg_tone_v"] / amp
    out["vreg_tone_ac_v"] = g_ac * amp
    out["swept_ring_open_pp"] = float(ring_pp(fm, amp, g_ac, kvreg_of(fm, p), p["f0"], p["kring_vdd_hz_per_v"]))
    out["ring_open_pp"] = float(ring_pp(fm, amp, g_tr, kvreg_of(fm, p), p["f0"], p["kring_vdd_hz_per_v"]))
    out["swept_pp"] = sweep(np.array([fm]), np.array([g_ac]), p, amp)[0, 1]
    out["tran_pp"] = sweep(np.array([fm]), np.array([g_tr]), p, amp)[0, 1]
    return out


def main_load(argv):
    """ripple.py load SENS.txt START,START,.. LENGTH,LENGTH,..: the ring's running load on vreg."""
    path, starts, dwell = argv
    try:
        v, i, g = ring_load(read_wrdata(path), [float(x) for x in starts.split(",")],
                            [float(x) for x in dwell.split(",")])
    except (OSError, ValueError, KeyError) as err:
        print(f"measure/ripple.py load: {err}", file=sys.stderr)
        return 1
    print(f"ring_load_vreg_v = {v:.6g}")
    print(f"ring_load_a = {i:.6g}")
    print(f"ring_load_s = {g:.6g}")
    return 0


def bandwidth(p):
    """Unity-gain frequency (Hz) and phase margin (deg) of the loop at the lock point."""
    lp = p["loop"]
    return loop.crossover(lp["icp"], lp["kvco"], lp["n"], lp["r1"], lp["c1"], lp["c2"], lp["td"])


def window(rows, fc, limit=LIMIT_PP):
    """The rows below the loop's bandwidth fc whose total exceeds the limit."""
    return rows[(rows[:, 0] < fc) & (rows[:, 1] > limit)]


def bench(c):
    """Every figure of one corner's ripple bench from its configuration `c` (benches/ripple.tcl).
    Writes the sweep's table and the parameters; returns (figures, failures)."""
    w = read_wrdata(c["sens"]["path"])
    s = sensitivities(w, c["sens"]["starts"], c["sens"]["dwell"])
    d = c["divn"]
    kdivn_vdd, kdivn_vreg = divn_sensitivity(read_wrdata(d["path"]), d["starts"], d["dwell"])
    s["kdiv_s_per_v"] = s["kdiv2_s_per_v"] + kdivn_vdd
    s["kdiv_vreg_s_per_v"] = s["kdiv2_vreg_s_per_v"] + kdivn_vreg
    lv = supply.loop_at_lock(c["pump"], c["vctrl"], c["vdd"], c["lpf"], c["rfac"], c["cfac"],
                             c["cring"])
    p = dict(s, loop={"icp": lv["icp"], "kvco": c["kvco"], "n": c["n"], "r1": lv["r1"],
                      "c1": lv["c1"], "c2": lv["c2"], "td": lv["td"]})
    f, hreg = read_ac(c["ac"])
    sel, top = worst(sweep(f, hreg, p, c["amp"]))
    lp = p["loop"]
    h, e = loop.closed_loop(sel[:, 0], lp["icp"], lp["kvco"], lp["n"], lp["r1"], lp["c1"], lp["c2"],
                            lp["td"])
    span = (f >= F_LO * 0.999) & (f <= F_HI * 1.001)
    vref = np.abs(read_ac_vref(c["ac"])[span])
    table = np.column_stack([sel, np.abs(hreg[span]), np.abs(e), np.abs(h), vref])
    np.savetxt(c["table"], table, delimiter=",", fmt="%.6g",
               header="f_hz,total_s,ring_s,buffers_s,dividers_s,vreg_over_vdd,loop_sens,loop_h,vref_over_vdd",
               comments="")
    with open(c["params"], "w") as fh:
        json.dump({k: v for k, v in p.items() if k != "kbuf_worst"}, fh, indent=1, default=float)
    fc, pm = bandwidth(p)
    fig = {"ripple_jitter_pp_max_ps": top[1] * 1e12, "ripple_worst_f_mhz": top[0] / 1e6,
           "loop_bandwidth_mhz": fc / 1e6, "phase_margin_deg": pm,
           "vctrl_lock_v": float(c["vctrl"]), "kvco_ghz_per_v": c["kvco"] * 1e-9,
           "kvreg_ghz_per_v": s["kvreg"] * 1e-9, "kvreg_fast_ghz_per_v": s["kvreg_fast"] * 1e-9,
           "kvreg_tau_ns": s["kvreg_tau_s"] * 1e9, "kvreg_whole_ghz_per_v": s["kvreg_whole"] * 1e-9,
           "kvreg_third1_ghz_per_v": s["kvreg_thirds"][0] * 1e-9,
           "kvreg_third3_ghz_per_v": s["kvreg_thirds"][2] * 1e-9,
           "kvreg_50mhz_ghz_per_v": float(abs(kvreg_of(50e6, p))) * 1e-9,
           "kring_vdd_ghz_per_v": s["kring_vdd_hz_per_v"] * 1e-9,
           "f0_ghz": s["f0"] * 1e-9,
           "kbuf_ps_per_10mv": s["kbuf_s_per_v"] * 1e10, "kbuf_vreg_ps_per_10mv": s["kbuf_vreg_s_per_v"] * 1e10,
           "kdiv_ps_per_10mv": s["kdiv_s_per_v"] * 1e10, "kdiv_vreg_ps_per_10mv": s["kdiv_vreg_s_per_v"] * 1e10,
           "icp_ua": lv["icp"] * 1e6, "td_ns": lv["td"] * 1e9, "c2_with_ring_pf": lv["c2"] * 1e12}
    win = window(sel, fc)
    fig["window_rows"] = len(win)
    fig["window_max_ps"] = float(win[:, 1].max() * 1e12) if len(win) else 0.0
    below = sel[sel[:, 0] < fc]
    fig["below_bw_max_ps"] = float(below[:, 1].max() * 1e12)
    fig["below_bw_max_f_mhz"] = float(below[int(np.argmax(below[:, 1])), 0] / 1e6)
    fails = []
    for tag, fn in (("check_hi", check_hi), ("check_lo", check_lo)):
        r = fn(c[tag], p, f, hreg, c["amp"])
        mhz = c[tag]["fm"] / 1e6
        for k, v in r.items():
            scale = 1e3 if k.endswith("_v") else 1e12
            unit = "mv" if k.endswith("_v") else "ps"
            fig[f"{tag}_{k[:-2] if k.endswith('_v') else k}_{unit}"] = v * scale
        fig[f"{tag}_f_mhz"] = mhz
        for what, a, b in (("figure", r["swept_pp"], r["tran_pp"]),
                           ("ring", r["swept_ring_open_pp"], r["ring_open_pp"])):
            try:
                fig[f"{tag}_{what}_gap_pct"] = 100 * agreement(a, b)
            except ValueError as err:
                fig[f"{tag}_{what}_gap_pct"] = 100 * (a / b - 1) if b > 0 else float("nan")
                fails.append(f"{mhz:g} MHz, {what}: {err}")
    return fig, fails, sel, s["kbuf_worst"]


def main_bench(argv):
    """ripple.py bench CONFIG.json: the corner's sweep and its two check points."""
    with open(argv[0]) as fh:
        c = json.load(fh)
    try:
        fig, fails, sel, kworst = bench(c)
    except (OSError, ValueError, KeyError) as err:
        print(f"measure/ripple.py: {err}", file=sys.stderr)
        return 1
    print(f"# corner {c['corner']}: schematic sensitivities, AC regulator and the loop measured "
          "at the lock point; the sweep from model.loop's 1/(1+G) and H")
    print(f"# every path summed in magnitude; the buffers' worst output and edge: {kworst}")
    for r in sel:
        print(f"ripple {r[0]:.4g} Hz: {r[1] * 1e12:.4g} ps pp (ring {r[2] * 1e12:.4g}, "
              f"buffers {r[3] * 1e12:.4g}, dividers {r[4] * 1e12:.4g})")
    for k, v in fig.items():
        print(f"{k} = {v:.4g}")
    for msg in fails:
        print(f"ripple: check failed at {msg}", file=sys.stderr)
    print(f"ripple_checks_failed = {len(fails)}")
    return 1 if fails else 0


CORNERS = ("tt", "ss_hot", "ff_cold")
TABLE_STEP = 4       # every fourth point of the sweep's 20 a decade: 5 a decade in the table


def read_figures(path):
    """The `name = value` lines of a bench's output, as floats."""
    out = {}
    with open(path) as fh:
        for line in fh:
            parts = line.split(" = ")
            if len(parts) == 2 and " " not in parts[0].strip():
                try:
                    out[parts[0].strip()] = float(parts[1])
                except ValueError:
                    pass
    return out


def read_run(folder, corner):
    """One corner's run of `make ripple`: its commit, exit code, figures and sweep table
    (None where the run wrote none)."""
    import os
    base = os.path.join(folder, corner)
    run = {"corner": corner}
    if not os.path.exists(base + ".rc"):
        return dict(run, commit="not run", rc="none", fig={}, table=None)
    with open(base + ".commit") as fh:
        run["commit"] = " ".join(fh.read().split())
    with open(base + ".rc") as fh:
        run["rc"] = int(fh.read().strip())
    run["fig"] = read_figures(base + ".txt")
    run["table"] = np.loadtxt(base + ".csv", delimiter=",", skiprows=1, ndmin=2) \
        if os.path.exists(base + ".csv") and run["rc"] in (0, 4) else None
    return run


PATHS = ("ring", "buffers", "dividers")


def doc_text(runs):
    """doc/ripple.md from the runs of each corner."""
    have = [r for r in runs if r["table"] is not None]
    if not have:
        raise ValueError("no corner wrote a sweep")
    f = have[0]["table"][:, 0]
    for r in have:
        if r["table"].shape[0] != len(f) or np.any(np.abs(r["table"][:, 0] / f - 1) > 1e-4):
            raise ValueError(f"{r['corner']}: the sweep's frequencies differ from the others'")
    ps = lambda x: f"{x * 1e12:.2f}"
    L = ["<!-- generated by make ripple (measure/ripple.py doc); do not edit -->", "",
         "# Supply ripple against frequency", "",
         "The sweep gives the jitter that 20 mV of ripple on VDD adds at the outputs, from 0.1 to "
         "100 MHz, at each corner. Each corner's run measures on the schematic, at the 4.0 GHz lock "
         "point it finds itself (N = 16): the regulator's transfer from VDD to vreg (an AC run of bias, "
         "ladder and regulator at the mismatch seed that passes the most ripple at 50 MHz, loaded by "
         "the ring and its bank enabled at their operating point), the ring's frequency gain from vreg "
         "and from VDD, the buffers' and div2's delay per volt of VDD and of vreg (one ring copy with "
         "its buffers, the clock driver's inputs and div2, the supplies stepped), divn's (divn alone, "
         "clocked from a 0..vreg source), and the loop's pump current, delay and control "
         "capacitance. The ring's gain from vreg falls for some nanoseconds after a step, so it is "
         "read in three parts of each 4 ns vreg step and fitted with a settled value and a fast "
         "part that decays with one time constant; the sweep takes it as a single pole there, the "
         "settled value below it. A slower tail than the 4 ns steps show would not be seen. The jitter is then the model's: the "
         "ring's TIE passes 1/(1+G), the dividers' delay passes H and the buffers' adds straight, with "
         "G of the loop measured at the corner. The three paths and the two supply terms of each are "
         "added in magnitude, so each figure is an upper bound.", "",
         "| f (MHz) | " + " | ".join(f"{r['corner']} (ps pp)" for r in runs) + " | worst corner | worst path |",
         "|---|" + "---|" * len(runs) + "---|---|"]
    for i in range(0, len(f), TABLE_STEP):
        cells = []
        best = None
        for r in runs:
            if r["table"] is None:
                cells.append("not measured")
                continue
            row = r["table"][i]
            cells.append(ps(row[1]))
            if best is None or row[1] > best[1][1]:
                best = (r["corner"], row)
        path = PATHS[int(np.argmax(best[1][2:5]))]
        L.append(f"| {f[i] / 1e6:.3g} | " + " | ".join(cells) + f" | {best[0]} | {path} |")
    L += ["", "![jitter against ripple frequency](plots/ripple.png)", "",
          "## The window below the loop's bandwidth", "",
          "The design review of the plan (R4) asks whether the ladder's and the regulator's corners "
          "open a window below the loop's bandwidth, where the loop no longer suppresses the ring's "
          "TIE enough and the jitter exceeds the specification's 4 ps pp. The bandwidth here is the "
          "unity-gain frequency of G at the lock point (model, from the measured loop).", "",
          "| corner | bandwidth (MHz) | phase margin (deg) | largest below the bandwidth (ps pp) | at (MHz) | points above 4 ps below the bandwidth |",
          "|---|---|---|---|---|---|"]
    for r in runs:
        g = r["fig"]
        if r["table"] is None:
            L.append(f"| {r['corner']} | not measured (exit code: {r['rc']}) | | | | |")
            continue
        L.append(f"| {r['corner']} | {g['loop_bandwidth_mhz']:.2f} | {g['phase_margin_deg']:.1f} | "
                 f"{g['below_bw_max_ps']:.2f} | {g['below_bw_max_f_mhz']:.3g} | {int(g['window_rows'])} |")
    opened = [r["corner"] for r in have if r["fig"]["window_rows"] > 0]
    missing = [r["corner"] for r in runs if r["table"] is None]
    if opened:
        L += ["", "The window is open at " + ", ".join(opened) + ": the jitter exceeds 4 ps pp "
              "below the loop's bandwidth there."]
    else:
        L += ["", "No window opens at " + ", ".join(r["corner"] for r in have) + ": below the "
              "loop's bandwidth the jitter stays under 4 ps pp at every point of the sweep."]
    if missing:
        L += ["", "Not measured: " + ", ".join(missing) + ", so the window is not known there."]
    L += ["", "The regulator's and the ladder's transfer from VDD (AC, at the seed and lock point "
          "above, dB):", "",
          "| f (MHz) | " + " | ".join(f"{r['corner']} vreg / vref" for r in have) + " |",
          "|---|" + "---|" * len(have)]
    db = lambda x: f"{20 * np.log10(x):.1f}"
    for i in range(0, len(f), 2 * TABLE_STEP):
        L.append(f"| {f[i] / 1e6:.3g} | " + " | ".join(
            f"{db(r['table'][i, 5])} / {db(r['table'][i, 8])}" for r in have) + " |")
    L += ["", "## Check points", "",
          "Each run checks its own sweep against transients of its own (schematic, the regulator "
          "at the same seed and trim). At 50 MHz it uses the supply bench's method on the "
          "regulator, the ring and bank at the lock point, the eight buffers with the clock driver's "
          "inputs and div2, open loop with vctrl held through the filter: two runs from the same "
          "start, with and without the ripple, the difference of their edges fitted with the tone "
          "over one cycle after 4 ns (the supply bench fits three cycles of the whole IP after its "
          "drift check), the outputs' TIE times |1/(1+G)|. divn is not in these runs, so their "
          "figure takes the dividers' share from the sweep's own delay gains. At 2 MHz, inside the "
          "bandwidth, the regulator runs alone with the ripple, the ring and bank stood in for by "
          "their running current and its slope against vreg (from the stepped ring copy): its vreg "
          "tone is held against the AC run's, and the figure and the ring's open-loop TIE are the "
          "sweep's with that tone in place of the AC transfer. A gap "
          f"beyond {100 * TOL:.0f} % either way fails the run.", "",
          "| corner | f (MHz) | figure, sweep (ps pp) | figure, transient (ps pp) | gap (%) | ring open loop, sweep (ps pp) | ring open loop, transient (ps pp) | gap (%) | vreg tone, AC / transient (mV) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for r in have:
        g = r["fig"]
        for tag in ("check_hi", "check_lo"):
            try:
                L.append(f"| {r['corner']} | {g[tag + '_f_mhz']:g} | {g[tag + '_swept_pp_ps']:.3f} | "
                         f"{g[tag + '_tran_pp_ps']:.3f} | {g[tag + '_figure_gap_pct']:+.1f} | "
                         f"{g[tag + '_swept_ring_open_pp_ps']:.3f} | {g[tag + '_ring_open_pp_ps']:.3f} | "
                         f"{g[tag + '_ring_gap_pct']:+.1f} | {g[tag + '_vreg_tone_ac_mv']:.4f} / "
                         f"{g[tag + '_vreg_tone_mv']:.4f} |")
            except KeyError:
                L.append(f"| {r['corner']} | {tag} | not measured | | | | | | |")
    failed = [r for r in have if r["fig"].get("ripple_checks_failed", 1) > 0]
    for r in failed:
        k = int(r["fig"].get("ripple_checks_failed", 0))
        L += ["", f"At {r['corner']} {k} of the four comparisons {'fails' if k == 1 else 'fail'} "
              "the tolerance, so the sweep is not confirmed there."]
    if not failed:
        L += ["", "Every comparison holds within the tolerance at every corner measured."]
    L += ["", "## Measured at the lock point", "",
          "| corner | vctrl (V) | Kvco (GHz/V) | Kvreg settled / at 50 MHz / fast (GHz/V), tau (ns) | ring from VDD (GHz/V) | buffers, VDD / vreg (ps per 10 mV) | dividers, VDD / vreg (ps per 10 mV) | Icp (uA) | Td (ns) | C2 with the ring (pF) | regulator seed | rejection at 50 MHz (dB) |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in have:
        g = r["fig"]
        L.append(f"| {r['corner']} | {g['vctrl_lock_v']:.4f} | {g['kvco_ghz_per_v']:.3f} | "
                 f"{g['kvreg_ghz_per_v']:.3f} / {g['kvreg_50mhz_ghz_per_v']:.3f} / "
                 f"{g['kvreg_fast_ghz_per_v']:.3f}, {g['kvreg_tau_ns']:.2f} | {g['kring_vdd_ghz_per_v']:+.4f} | "
                 f"{g['kbuf_ps_per_10mv']:+.3f} / {g['kbuf_vreg_ps_per_10mv']:+.3f} | "
                 f"{g['kdiv_ps_per_10mv']:+.3f} / {g['kdiv_vreg_ps_per_10mv']:+.3f} | {g['icp_ua']:.1f} | "
                 f"{g['td_ns']:.3f} | {g['c2_with_ring_pf']:.3f} | {int(g['regulator_worst_seed'])} | "
                 f"{g['regulator_worst_rejection_50mhz_ac_db']:.2f} |")
    L += ["", "## Runs", "",
          "Every column comes from `make ripple` (benches/ripple.tcl by hand, one corner after "
          "another). Random jitter is not part of these figures: the devices are silent in transient.",
          "", "| bench | corner | commit | exit | CPU (core-minutes) |", "|---|---|---|---|---|"]
    for r in runs:
        cpu = r["fig"].get("ripple_cpu_min")
        L.append(f"| ripple | {r['corner']} | {r['commit']} | {r['rc']} | "
                 f"{'' if cpu is None else f'{cpu:.2f}'} |")
    return "\n".join(L) + "\n"


def main_doc(argv):
    """ripple.py doc RUNS_FOLDER OUT.md"""
    folder, out = argv
    try:
        text = doc_text([read_run(folder, c) for c in CORNERS])
    except (OSError, ValueError, KeyError) as err:
        print(f"measure/ripple.py doc: {err}", file=sys.stderr)
        return 1
    with open(out, "w") as fh:
        fh.write(text)
    print(f"wrote {out}")
    return 0


def main_lock(argv):
    """ripple.py lock TARGET V1,V2,.. F1,F2,..: the lock point, or exit 5 with the side."""
    target, lv, fs = argv
    try:
        v, k = lock_point([float(x) for x in lv.split(",")], [float(x) for x in fs.split(",")],
                          float(target))
    except ValueError as err:
        print(err)
        return 5
    print(f"vctrl_lock_v = {v:.4f}")
    print(f"kvco_hz_per_v = {k:.6g}")
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "lock":
        return main_lock(argv[2:])
    if len(argv) > 1 and argv[1] == "load":
        return main_load(argv[2:])
    if len(argv) > 1 and argv[1] == "doc":
        return main_doc(argv[2:])
    if len(argv) > 1 and argv[1] == "bench":
        return main_bench(argv[2:])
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
