"""Supply-induced jitter from two open-loop runs, with and without ripple on VDD."""

import argparse
import sys

import numpy as np

from measure.modelbench import pump_figures, read_lpf
from measure.regulator import tone_fit
from measure.waves import crossings, read_wrdata
from model import loop

FM = 50e6          # ripple frequency
RIPPLE = 0.02      # ripple amplitude on VDD (specification, section 3)
DRIFT_TOL = 0.10   # largest spread of the tone's amplitude over the window's cycles
FREF = 250e6
F_LOCK = 4.0e9        # the lock point the run is set to (N = 16)
F_LOCK_TOL_PCT = 2.0  # a run further off than this is not at the lock point


def tie(edges, fm=FM):
    """Time-interval error of a free-running clock whose phase carries a tone at fm.

    The ideal clock is a + b k + c k^2 fitted jointly with the tone (sin and cos at fm), so
    a window that is not a whole number of tone cycles, or a frequency still drifting as the
    regulator settles, does not bend it. Returns the residual from the ideal clock alone: TIE
    in seconds, one value an edge."""
    t = np.asarray(edges, float)
    if len(t) < 8:
        raise ValueError(f"{len(t)} edges: too few for a TIE")
    k = np.arange(len(t), dtype=float)
    x = k / k[-1]
    w = 2 * np.pi * fm
    A = np.column_stack([np.ones_like(k), k, x * x, np.sin(w * t), np.cos(w * t)])
    coef, *_ = np.linalg.lstsq(A, t, rcond=None)
    return t - coef[0] - coef[1] * k - coef[2] * x * x


def tie_pp(edges, fm=FM):
    e = tie(edges, fm)
    return float(e.max() - e.min())


def tone(t, v, f, t0, ncyc):
    """Amplitude of v's component at f over ncyc whole cycles from t0 (Fourier, on a fine grid)."""
    t1 = t0 + ncyc / f
    if t1 > t[-1] * (1 + 1e-9) or t0 < t[0]:
        raise ValueError("window outside the waveform")
    g = np.linspace(t0, t1, 4000 * ncyc, endpoint=False)
    y = np.interp(g, t, v)
    return float(2 * abs(np.mean(y * np.exp(-2j * np.pi * f * g))))


def fm_amplitude(edges, fm=FM):
    """Peak frequency deviation (Hz) of a clock from its edges' tone at fm."""
    t = np.asarray(edges, float)
    k = np.arange(len(t), dtype=float)
    w = 2 * np.pi * fm
    x = k / k[-1]
    A = np.column_stack([np.ones_like(k), k, x * x, np.sin(w * t), np.cos(w * t)])
    coef, *_ = np.linalg.lstsq(A, t, rcond=None)
    f0 = 1.0 / coef[1]
    return float(np.hypot(coef[3], coef[4]) * w * f0)


def loop_factors(icp, kvco, n, r1, c1, c2, td, f=FM):
    """|1/(1+G)|, |G/(1+G)| and |G| at f for one loop (model.loop's G: the filter R1, C1 and C2
    with the ring's control capacitance in C2, Icp in A, Kvco in Hz/V, the delay Td in s)."""
    if min(icp, kvco, n, r1, c1, c2) <= 0 or td < 0:
        raise ValueError("loop parameters must be positive")
    g = complex(loop.open_loop_gain(f, icp, kvco, n, r1, c1, c2, td))
    h, e = loop.closed_loop(f, icp, kvco, n, r1, c1, c2, td)
    return float(abs(e)), float(abs(h)), abs(g)


def jitter_figure(ck_pp, div_pp, sens, h):
    """The row's figure: the outputs' open-loop TIE through 1/(1+G), the divider's through H."""
    return ck_pp * sens + div_pp * h


def edge_difference(ripple, quiet):
    """Edge times of the rippled run less those of the quiet run, edge k against edge k.

    Both runs start from the same state and differ only in the ripple, so their k-th edges are
    the same edge and the start's deterministic tail cancels in the difference. Returns
    (t, d): the quiet run's times and the differences. Unequal counts, too few edges, values
    that are not finite or a difference near half a period (edges that do not pair) fail."""
    a = np.asarray(ripple, float)
    b = np.asarray(quiet, float)
    if a.ndim != 1 or b.ndim != 1 or len(a) != len(b):
        raise ValueError(f"{a.size} rippled against {b.size} quiet edges: the runs do not pair")
    if len(b) < 8:
        raise ValueError(f"{len(b)} edges: too few for a difference")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("edge times not finite")
    half = 0.5 * np.median(np.diff(b))
    if not half > 0:
        raise ValueError("quiet edges not increasing")
    d = a - b
    if np.max(np.abs(d)) > 0.5 * half:
        raise ValueError(f"the runs' edges differ by up to {1e12 * np.max(np.abs(d)):.1f} ps: "
                         "they do not pair")
    return b, d


def paired_window(ripple, quiet, t0, t1):
    """The edges of both runs inside [t0, t1], bounded half a period around the quiet run's
    edges so that a sub-picosecond shift at the window's ends cannot drop an edge of one run."""
    q = np.asarray(quiet, float)
    r = np.asarray(ripple, float)
    qs = q[(q >= t0) & (q <= t1)]
    if len(qs) < 8:
        raise ValueError(f"{len(qs)} quiet edges in the window: too few")
    half = 0.5 * np.median(np.diff(qs))
    rs = r[(r > qs[0] - half) & (r < qs[-1] + half)]
    return rs, qs


def tone_fit_seq(t, y, fm=FM, order=2):
    """A sequence y(t) fitted with a polynomial of `order` in t and the tone at fm. Returns
    (amplitude, residual), the residual being y less the polynomial alone."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if len(t) != len(y) or len(t) < order + 5:
        raise ValueError(f"{len(t)} points: too few for the tone's fit")
    x = (t - t[0]) / (t[-1] - t[0])
    w = 2 * np.pi * fm
    cols = [x ** p for p in range(order + 1)] + [np.sin(w * t), np.cos(w * t)]
    A = np.column_stack(cols)
    coef, *_ = np.linalg.lstsq(A, y, rcond=None)
    base = A[:, :order + 1] @ coef[:order + 1]
    return float(np.hypot(coef[-2], coef[-1])), y - base


def diff_tie_pp(ripple, quiet, fm=FM):
    """Peak-to-peak TIE that the ripple adds: the difference of the two runs' edges, less its
    fitted quadratic (the ripple's own shift of the mean frequency)."""
    t, d = edge_difference(ripple, quiet)
    _, e = tone_fit_seq(t, d, fm)
    return float(e.max() - e.min())


def cycle_tones(t, y, t0, ncyc, fm=FM):
    """Amplitude of the tone at fm in each whole cycle from t0: the points of one cycle fitted
    alone with a line and the tone."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    out = []
    for j in range(ncyc):
        a, b = t0 + j / fm, t0 + (j + 1) / fm
        m = (t >= a) & (t < b)
        if m.sum() < 8:
            raise ValueError(f"{int(m.sum())} edges in tone cycle {j}: too few")
        out.append(tone_fit_seq(t[m], y[m], fm, order=1)[0])
    return out


def drift_check(t, y, t0, ncyc, tol=DRIFT_TOL, fm=FM):
    """The spread of the tone's amplitude over the window's cycles, in per cent of their mean;
    a sequence that has not settled (a spread above tol) fails."""
    if ncyc < 3:
        raise ValueError(f"{ncyc} tone cycles: the fit needs at least three")
    amp = cycle_tones(t, y, t0, ncyc, fm)
    spread = (max(amp) - min(amp)) / np.mean(amp)
    if not spread <= tol:
        raise ValueError(f"the tone moves {100 * spread:.1f} % over the window's cycles "
                         f"({', '.join(f'{1e12 * a:.3f}' for a in amp)} ps): not settled")
    return 100 * spread, amp


def div_delays(ring_edges, fb_edges, n):
    """The divider path's delay: each fb edge less the ring edge n back. Returns (index of the
    first ring edge paired, delays)."""
    r = np.asarray(ring_edges, float)
    fb = np.asarray(fb_edges, float)
    fb = fb[fb > r[0] + 1e-12]
    if len(fb) < 4:
        raise ValueError(f"{len(fb)} divider edges: too few")
    j0 = np.searchsorted(r, fb[0]) - 1
    idx = j0 + n * np.arange(len(fb))
    keep = idx < len(r)
    d = fb[keep] - r[idx[keep]]
    if len(d) < 4:
        raise ValueError("too few paired divider edges")
    if d.max() - d.min() > 0.5 * np.median(np.diff(r)):
        raise ValueError("divider edges do not pair with ring edges n apart")
    return int(j0), d


def div_delay_pp(ring_edges, fb_edges, n):
    """Peak-to-peak of the divider path's delay."""
    d = div_delays(ring_edges, fb_edges, n)[1]
    return float(d.max() - d.min())


def diff_div_delay_pp(ring_r, fb_r, ring_q, fb_q, n):
    """Peak-to-peak of the divider delay that the ripple adds: the rippled run's delays less
    the quiet run's, paired on the same ring edges."""
    j_r, d_r = div_delays(ring_r, fb_r, n)
    j_q, d_q = div_delays(ring_q, fb_q, n)
    if j_r != j_q or len(d_r) != len(d_q):
        raise ValueError("the two runs' divider edges do not pair")
    d = d_r - d_q
    return float(d.max() - d.min())


def wave_difference(tr, vr, tq, vq):
    """The rippled run's waveform less the quiet run's, on the rippled run's time points."""
    if tq[0] > tr[0] or tq[-1] < tr[-1] * (1 - 1e-9):
        raise ValueError("the runs do not cover the same time")
    return vr - np.interp(tr, tq, vq)


def detrended_pp(t, y, fm=FM):
    """Peak-to-peak of a sequence y(t) less its fitted quadratic (fitted jointly with the tone
    at fm, so that the tone stays in the residual)."""
    _, e = tone_fit_seq(t, y, fm)
    return float(e.max() - e.min())


def single_div_delay_pp(ring_edges, fb_edges, n, fm=FM):
    """Peak-to-peak of the divider path's delay in one run, less its fitted quadratic (the
    start's slow drift of the delay); the tone stays in it."""
    j0, d = div_delays(ring_edges, fb_edges, n)
    fb = np.asarray(fb_edges, float)
    fb = fb[fb > np.asarray(ring_edges, float)[0] + 1e-12][:len(d)]
    return detrended_pp(fb, d, fm)


def loop_figures(out, kvco, n, loop_values):
    """The loop at the lock point and the row's figure, added to `out` (which holds the
    outputs' and the divider's TIE)."""
    lv = loop_values
    sens, h, g = loop_factors(lv["icp"], kvco, n, lv["r1"], lv["c1"], lv["c2"], lv["td"])
    out["icp_ua"] = lv["icp"] * 1e6
    out["td_ns"] = lv["td"] * 1e9
    out["c2_with_ring_pf"] = lv["c2"] * 1e12
    out["g_50mhz"] = g
    out["loop_sens_50mhz"] = sens
    out["h_50mhz"] = h
    ck_pp = max(out[f"{ck}_{e}_pp_ps"] for ck in ("ck0", "ck90") for e in ("rise", "fall"))
    out["share_ring_ps"] = out["ring_p0_pp_ps"] * sens
    out["share_buffers_ps"] = max(ck_pp - out["ring_p0_pp_ps"], 0.0) * sens
    out["share_divider_ps"] = out["div_delay_pp_ps"] * h
    out["jitter_pp_ps"] = jitter_figure(ck_pp, out["div_delay_pp_ps"], sens, h)
    return out


def f0_checked(out, ring_edges):
    """f0 and its offset from the lock point, added to `out`; a run off the lock point fails.
    Returns the drift (ppm) between the run's two halves."""
    out["f0_ghz"] = 1e-9 * (len(ring_edges) - 1) / (ring_edges[-1] - ring_edges[0])
    out["f0_offset_pct"] = 100 * (out["f0_ghz"] * 1e9 / F_LOCK - 1)
    if abs(out["f0_offset_pct"]) > F_LOCK_TOL_PCT:
        raise ValueError(f"the ring runs at {out['f0_ghz']:.4f} GHz: not at the 4.0 GHz lock point")
    half = len(ring_edges) // 2
    f_a = (half - 1) / (ring_edges[half - 1] - ring_edges[0])
    f_b = (len(ring_edges) - half - 1) / (ring_edges[-1] - ring_edges[half])
    return 1e6 * (f_b / f_a - 1)


def lock_figures(out, ring_edges, kvco, vctrl_lock):
    """f0 and its check against the lock point, added to `out`."""
    out["f_drift_ppm"] = f0_checked(out, ring_edges)
    out["kvco_ghz_per_v"] = kvco * 1e-9
    out["vctrl_lock_v"] = vctrl_lock
    return out


def measure_single(path, n, t0, ncyc, vctrl_lock, kvco, loop_values):
    """Figures of one open-loop run with the ripple, started with its slow nodes at their
    running values: every edge sequence is read against its own ideal clock (a quadratic in
    the edge count) fitted jointly with the tone, after a drift check on the ring's tone over
    the window's cycles. loop_values as for measure()."""
    w = read_wrdata(path)
    t1 = t0 + ncyc / FM
    tr = w["time"]
    if t1 > tr[-1] * (1 + 1e-9):
        raise ValueError(f"the run ends at {tr[-1]:.4g} s, before the window's end {t1:.4g} s")
    win = (tr >= t0) & (tr <= t1)
    p0 = w["v(xtop.p0)"]
    mid_ring = 0.5 * (p0[win].max() + p0[win].min())
    lvl = 0.5 * np.median(w["v(vdd)"])
    out = {}

    ring_all = crossings(tr, p0, mid_ring, "rise")
    ring = ring_all[(ring_all >= t0) & (ring_all <= t1)]
    if len(ring) < 8:
        raise ValueError(f"{len(ring)} ring edges in the window: too few")
    grid = ring[0] + np.arange(len(ring)) * np.median(np.diff(ring))
    out["drift_spread_pct"], amp = drift_check(ring, ring - grid, t0, ncyc)
    for j, a in enumerate(amp):
        out[f"ring_tone_cycle{j}_ps"] = a * 1e12
    out["ring_p0_pp_ps"] = tie_pp(ring) * 1e12

    for ck in ("ck0", "ck90"):
        for edge in ("rise", "fall"):
            e = crossings(tr, w[f"v({ck})"], lvl, edge)
            e = e[(e >= t0) & (e <= t1)]
            out[f"{ck}_{edge}_pp_ps"] = tie_pp(e) * 1e12

    fb = crossings(tr, w["v(fb)"], lvl, "rise")
    fb = fb[(fb >= t0) & (fb <= t1)]
    ring2 = ring_all[(ring_all >= t0 - 2e-9) & (ring_all <= t1)]
    out["div_delay_pp_ps"] = single_div_delay_pp(ring2, fb, n) * 1e12

    vr, vreg_mean, drift = tone_fit(tr, w["v(vreg)"], FM, t0, t1)
    if not vr > 0:
        raise ValueError("no 50 MHz tone on vreg")
    out["vreg_v"] = vreg_mean
    out["vreg_drift_mv"] = drift * 1e3
    out["vreg_50mhz_mv"] = vr * 1e3
    out["psrr_50mhz_db"] = 20 * np.log10(RIPPLE / vr)
    lock_figures(out, ring, kvco, vctrl_lock)
    out["kvreg_ghz_per_v"] = fm_amplitude(ring) * 1e-9 / vr
    out["kvreg_over_kvco"] = out["kvreg_ghz_per_v"] / out["kvco_ghz_per_v"]
    out["vctrl_50mhz_mv"] = tone_fit(tr, w["v(vctrl)"], FM, t0, t1)[0] * 1e3
    return loop_figures(out, kvco, n, loop_values)


def measure(ripple_path, quiet_path, n, t0, ncyc, vctrl_lock, kvco, loop_values):
    """Figures of the two open-loop runs, rippled and quiet, from the same start; loop_values:
    icp, n, r1, c1, c2 (with the ring's control capacitance) and td of the loop at the lock
    point."""
    wr = read_wrdata(ripple_path)
    wq = read_wrdata(quiet_path)
    t1 = t0 + ncyc / FM
    for name, w in (("rippled", wr), ("quiet", wq)):
        if t1 > w["time"][-1] * (1 + 1e-9):
            raise ValueError(f"the {name} run ends at {w['time'][-1]:.4g} s, before the window's "
                             f"end {t1:.4g} s")
    tr, tq = wr["time"], wq["time"]
    win = tq >= t0
    p0q = wq["v(xtop.p0)"]
    mid_ring = 0.5 * (p0q[win].max() + p0q[win].min())
    lvl = 0.5 * np.median(wq["v(vdd)"])
    out = {}

    # ring: the difference's tone, its drift check, and the quiet run's own tail
    ring_r_all = crossings(tr, wr["v(xtop.p0)"], mid_ring, "rise")
    ring_q_all = crossings(tq, p0q, mid_ring, "rise")
    ring_r, ring_q = paired_window(ring_r_all, ring_q_all, t0, t1)
    t_ring, d_ring = edge_difference(ring_r, ring_q)
    out["drift_spread_pct"], amp = drift_check(t_ring, d_ring, t0, ncyc)
    for j, a in enumerate(amp):
        out[f"ring_tone_cycle{j}_ps"] = a * 1e12
    grid = ring_q[0] + np.arange(len(ring_q)) * np.median(np.diff(ring_q))
    for j, a in enumerate(cycle_tones(ring_q, ring_q - grid, t0, ncyc)):
        out[f"quiet_tone_cycle{j}_ps"] = a * 1e12
    out["single_run_p0_pp_ps"] = tie_pp(ring_r) * 1e12
    out["ring_p0_pp_ps"] = diff_tie_pp(ring_r, ring_q) * 1e12

    # outputs
    for ck in ("ck0", "ck90"):
        for edge in ("rise", "fall"):
            er, eq = paired_window(crossings(tr, wr[f"v({ck})"], lvl, edge),
                                   crossings(tq, wq[f"v({ck})"], lvl, edge), t0, t1)
            out[f"{ck}_{edge}_pp_ps"] = diff_tie_pp(er, eq) * 1e12

    # divider path
    fb_r, fb_q = paired_window(crossings(tr, wr["v(fb)"], lvl, "rise"),
                               crossings(tq, wq["v(fb)"], lvl, "rise"), t0, t1)
    ring_r2, ring_q2 = paired_window(ring_r_all, ring_q_all, t0 - 2e-9, t1)
    out["div_delay_pp_ps"] = diff_div_delay_pp(ring_r2, fb_r, ring_q2, fb_q, n) * 1e12

    # supplies and control
    vr, _, _ = tone_fit(tr, wave_difference(tr, wr["v(vreg)"], tq, wq["v(vreg)"]), FM, t0, t1)
    _, vreg_mean, drift = tone_fit(tq, wq["v(vreg)"], FM, t0, t1)
    out["vreg_v"] = vreg_mean
    out["quiet_vreg_drift_mv"] = drift * 1e3
    out["vreg_50mhz_mv"] = vr * 1e3
    if not vr > 0:
        raise ValueError("no 50 MHz tone on vreg")
    out["psrr_50mhz_db"] = 20 * np.log10(RIPPLE / vr)
    out["quiet_f_drift_ppm"] = f0_checked(out, ring_q)
    a_ring, _ = tone_fit_seq(t_ring, d_ring)
    out["kvreg_ghz_per_v"] = a_ring * 2 * np.pi * FM * out["f0_ghz"] / vr
    out["kvco_ghz_per_v"] = kvco * 1e-9
    out["kvreg_over_kvco"] = out["kvreg_ghz_per_v"] / out["kvco_ghz_per_v"]
    out["vctrl_lock_v"] = vctrl_lock
    out["vctrl_50mhz_mv"] = tone_fit(tr, wave_difference(tr, wr["v(vctrl)"], tq, wq["v(vctrl)"]),
                                     FM, t0, t1)[0] * 1e3

    # the loop at the lock point
    return loop_figures(out, kvco, n, loop_values)


def step_frequencies(t, v, level, windows):
    """Frequency (Hz) in each window from the rising edges inside it: edges minus one over
    their span. Two edges (one period) are enough for a slow band; fewer fail."""
    e = crossings(t, v, level, "rise")
    out = []
    for a, b in windows:
        s = e[(e >= a) & (e <= b)]
        if len(s) < 2:
            raise ValueError(f"{len(s)} rising edges in {a:g}..{b:g} s: no frequency")
        out.append((len(s) - 1) / (s[-1] - s[0]))
    return out


def main_steps(argv):
    """supply.py steps run.txt level a:b,c:d,...: frequency and vreg's mean in each window."""
    path, level, wins = argv
    w = read_wrdata(path)
    windows = [tuple(float(x) for x in p.split(":")) for p in wins.split(",")]
    f = step_frequencies(w["time"], w["v(ck0)"], float(level), windows)
    for k, ((a, b), fk) in enumerate(zip(windows, f)):
        m = (w["time"] >= a) & (w["time"] <= b)
        print(f"f_{k} = {fk:.9g}")
        print(f"vreg_{k} = {np.mean(w['v(vreg)'][m]):.6g}")


RING_NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
AMMETER = "v.xtop.vam#branch"


def running_period(t, v):
    """The last whole period of a running node: (start, end) between its last two rising
    crossings of its mid level."""
    mid = 0.5 * (v.max() + v.min())
    e = crossings(t, v, mid, "rise")
    if len(e) < 3:
        raise ValueError(f"{len(e)} rising edges: the ring is not running")
    return float(e[-2]), float(e[-1])


def start_values(path, t_a):
    """From a short whole-IP run: the load current on vreg (the ammeter's mean from t_a to the
    end, whole periods of p0), and each ring node's waveform over p0's last whole period as a
    repeating PWL (time from 0, the last point equal to the first). Returns (i_load, {node:
    (pwl text, mean)}, p0's frequency over its rising edges from t_a)."""
    w = read_wrdata(path)
    t = w["time"]
    for name in ("v(xtop.p0)", AMMETER):
        if name not in w:
            raise ValueError(f"no {name} in {path}")
    m = t >= t_a
    if m.sum() < 50:
        raise ValueError(f"too few points after {t_a:g} s in {path}")
    a, b = running_period(t[m], w["v(xtop.p0)"][m])
    e = crossings(t[m], w["v(xtop.p0)"][m], 0.5 * (w["v(xtop.p0)"][m].max() + w["v(xtop.p0)"][m].min()), "rise")
    a0 = float(e[0])
    mm = (t >= a0) & (t <= b)
    i_load = float(np.trapezoid(w[AMMETER][mm], t[mm]) / (t[mm][-1] - t[mm][0]))
    if not i_load > 0:
        raise ValueError(f"load current {i_load:g} A: the ring draws nothing from vreg")
    g = np.linspace(a, b, 49)
    f_ring = (len(e) - 1) / (e[-1] - e[0])
    out = {}
    for node in RING_NODES:
        v = np.interp(g, t, w[f"v(xtop.{node})"])
        v[-1] = v[0]
        pts = " ".join(f"{x - a:.5e} {y:.6f}" for x, y in zip(g, v))
        out[node] = (f"PWL({pts}) r=0", float(np.mean(v[:-1])))
    return i_load, out, float(f_ring)


def plate_values(path, settle_tol=0.5e-3):
    """The bank's plates from its run on the repeating ring waveforms: over the last quarter of
    the run (whole periods of p0, on a uniform grid), each plate's mean, its slope on its ring
    node (k) and that node's mean. A plate whose mean over the last half of that span differs
    from the half before by more than settle_tol has not settled and fails. Returns {plate:
    (mean, k, node mean)}."""
    w = read_wrdata(path)
    t = w["time"]
    if "v(p0)" not in w:
        raise ValueError(f"no v(p0) in {path}")
    p0 = w["v(p0)"]
    e = crossings(t, p0, 0.5 * (p0.max() + p0.min()), "rise")
    e = e[e >= t[0] + 0.75 * (t[-1] - t[0])]
    if len(e) < 5:
        raise ValueError(f"{len(e)} periods of the drive in the last quarter of {path}: too few")
    half = (len(e) - 1) // 2
    spans = [(e[0], e[half]), (e[half], e[2 * half])]
    grids = [np.linspace(a, b, 400 * half, endpoint=False) for a, b in spans]
    g = np.concatenate(grids)
    out = {}
    for node in RING_NODES:
        if f"v({node})" not in w:
            raise ValueError(f"no v({node}) in {path}")
        x = np.interp(g, t, w[f"v({node})"])
        for bit in range(5):
            name = f"v(xbank.m{bit}{node})"
            if name not in w:
                raise ValueError(f"no {name} in {path}")
            y = np.interp(g, t, w[name])
            m1, m2 = (np.mean(np.interp(gr, t, w[name])) for gr in grids)
            if not abs(m2 - m1) <= settle_tol:
                raise ValueError(f"plate m{bit}{node} still moves {1e3 * (m2 - m1):.2f} mV: "
                                 "not settled")
            xq = x - np.mean(x)
            k = float(np.dot(xq, y - np.mean(y)) / np.dot(xq, xq))
            out[f"m{bit}{node}"] = (float(np.mean(y)), k, float(np.mean(x)))
    return out


def main_start(argv):
    """supply.py start run.txt t_a: the load current and the ring nodes' PWLs (Tcl lines)."""
    path, t_a = argv
    i_load, nodes, f_ring = start_values(path, float(t_a))
    print(f"i_load {i_load:.6e}")
    print(f"f_ring {f_ring:.6e}")
    for node, (pwl, mean) in nodes.items():
        print(f"node {node} {mean:.6f} {{{pwl}}}")


def main_plates(argv):
    """supply.py plates plates.txt: each plate's mean, k and its node's mean (Tcl lines)."""
    for plate, (p, k, n) in plate_values(argv[0]).items():
        print(f"plate {plate} {p:.6f} {k:.5f} {n:.6f}")


def loop_at_lock(pump_path, level, vdd, lpf_path, rfac, cfac, cring, tper=4e-9, t0=1e-9,
                 offs=(0.0, 0.0, 50e-12, -50e-12)):
    """The loop's Icp, R1, C1, C2 (with the ring's) and Td = Tref/2 + the detector-and-pump
    delay, from the pump run at the lock point and the filter's netlist at the corner."""
    p = pump_figures(pump_path, [level], vdd, tper, t0, list(offs))
    with open(lpf_path) as handle:
        r1, c1, c2 = read_lpf(handle.read())
    return {"icp": p["icp_a"][0], "icp_up": p["icp_up_a"][0], "icp_dn": p["icp_dn_a"][0],
            "r1": r1 * rfac, "c1": c1 * cfac, "c2": c2 * cfac + cring,
            "td": 0.5 / FREF + p["td_pd_s"][0]}


def main():
    if len(sys.argv) > 1 and sys.argv[1] in ("steps", "start", "plates"):
        return {"steps": main_steps, "start": main_start, "plates": main_plates}[sys.argv[1]](sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", help="the run with the ripple")
    ap.add_argument("--quiet", help="the same run without the ripple (a check: the figures of "
                    "the two runs' difference are printed beside the row's as two_run_*)")
    for name in ("n", "ncyc"):
        ap.add_argument(f"--{name}", type=int, required=True)
    for name in ("t0", "kvco", "cring", "vdd", "rfac", "cfac"):
        ap.add_argument(f"--{name}", type=float, required=True)
    for name in ("vctrl", "pump", "lpf"):
        ap.add_argument(f"--{name}", required=True)
    ap.add_argument("--pump-vctrl", help="vctrl of the pump run, where it is not --vctrl")
    a = ap.parse_args()
    lv = loop_at_lock(a.pump, a.pump_vctrl or a.vctrl, a.vdd, a.lpf, a.rfac, a.cfac, a.cring)
    out = measure_single(a.run, a.n, a.t0, a.ncyc, float(a.vctrl), a.kvco, lv)
    print(f"# run {a.run} (schematic, open loop, the ripple on VDD, started with its slow nodes at "
          "their running values); every edge sequence read against its own ideal clock")
    print("# 1/(1+G) and H of the loop at the lock point, from this bench's pump run, C(vctrl) and "
          "the filter at the corner")
    print("# ring share: p0's TIE; buffers: the worst output's TIE less p0's; both x |1/(1+G)|")
    print("# kvreg: p0's 50 MHz FM over vreg's 50 MHz amplitude (an estimate: vctrl's own 50 MHz")
    print("# content is counted in it); kvco: slope of the measured curve at the lock point")
    print(f"icp_up_ua = {lv['icp_up'] * 1e6:.4g}")
    print(f"icp_dn_ua = {lv['icp_dn'] * 1e6:.4g}")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")
    if a.quiet:
        two = measure(a.run, a.quiet, a.n, a.t0, a.ncyc, float(a.vctrl), a.kvco, lv)
        print(f"# check: the difference of {a.run} and {a.quiet} (the same start without the ripple)")
        for k, v in two.items():
            print(f"two_run_{k} = {v:.4g}")
        print(f"single_less_two_run_ps = {out['jitter_pp_ps'] - two['jitter_pp_ps']:.4g}")


if __name__ == "__main__":
    main()
