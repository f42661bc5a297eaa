"""Supply-induced jitter from the open-loop run on a rippled VDD."""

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


def div_delay_pp(ring_edges, fb_edges, n):
    """Peak-to-peak of the divider path's delay: each fb edge less the ring edge n back."""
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
    return float(d.max() - d.min())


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


def cycle_tones(edges, t0, ncyc, fm=FM):
    """Amplitude (s) of the tone at fm in each whole cycle from t0: the edges of one cycle
    fitted alone with a line and the tone."""
    t = np.asarray(edges, float)
    w = 2 * np.pi * fm
    out = []
    for j in range(ncyc):
        a, b = t0 + j / fm, t0 + (j + 1) / fm
        s = t[(t >= a) & (t < b)]
        if len(s) < 8:
            raise ValueError(f"{len(s)} edges in tone cycle {j}: too few")
        k = np.arange(len(s), dtype=float)
        A = np.column_stack([np.ones_like(k), k, np.sin(w * s), np.cos(w * s)])
        coef, *_ = np.linalg.lstsq(A, s, rcond=None)
        out.append(float(np.hypot(coef[2], coef[3])))
    return out


def drift_check(edges, t0, ncyc, tol=DRIFT_TOL, fm=FM):
    """The spread of the tone's amplitude over the window's cycles, in per cent of their mean;
    a start that has not settled (a spread above tol) fails."""
    if ncyc < 3:
        raise ValueError(f"{ncyc} tone cycles: the fit needs at least three")
    amp = cycle_tones(edges, t0, ncyc, fm)
    spread = (max(amp) - min(amp)) / np.mean(amp)
    if not spread <= tol:
        raise ValueError(f"the tone moves {100 * spread:.1f} % over the window's cycles "
                         f"({', '.join(f'{1e12 * a:.3f}' for a in amp)} ps): the start has not settled")
    return 100 * spread, amp


def measure(path, n, t0, ncyc, vctrl_lock, kvco, loop_values):
    """Figures of the open-loop run at `path`; loop_values: icp, n, r1, c1, c2 (with the
    ring's control capacitance) and td of the loop at the lock point."""
    w = read_wrdata(path)
    t = w["time"]
    t1 = t0 + ncyc / FM
    if t1 > t[-1] * (1 + 1e-9):
        raise ValueError(f"the run ends at {t[-1]:.4g} s, before the window's end {t1:.4g} s")
    sel = lambda e: e[(e >= t0) & (e <= t1)]
    vreg = w["v(vreg)"]
    win = (t >= t0)
    mid_ring = 0.5 * (w["v(xtop.p0)"][win].max() + w["v(xtop.p0)"][win].min())
    out = {}
    ring_all = crossings(t, w["v(xtop.p0)"], mid_ring, "rise")
    ring = sel(ring_all)
    out["drift_spread_pct"], amp = drift_check(ring, t0, ncyc)
    for j, a in enumerate(amp):
        out[f"ring_tone_cycle{j}_ps"] = a * 1e12
    for ck in ("ck0", "ck90"):
        v = w[f"v({ck})"]
        lvl = 0.5 * np.median(w["v(vdd)"])
        for edge in ("rise", "fall"):
            out[f"{ck}_{edge}_pp_ps"] = tie_pp(sel(crossings(t, v, lvl, edge))) * 1e12
    out["ring_p0_pp_ps"] = tie_pp(ring) * 1e12
    fb_all = crossings(t, w["v(fb)"], 0.5 * np.median(w["v(vdd)"]), "rise")
    out["div_delay_pp_ps"] = div_delay_pp(ring_all[ring_all >= t0 - 2e-9], sel(fb_all), n) * 1e12
    vr, vreg_mean, drift = tone_fit(t, vreg, FM, t0, t1)
    out["vreg_v"] = vreg_mean
    out["vreg_drift_mv"] = drift * 1e3
    out["vreg_50mhz_mv"] = vr * 1e3
    out["psrr_50mhz_db"] = 20 * np.log10(RIPPLE / vr)
    out["f0_ghz"] = 1e-9 * (len(ring) - 1) / (ring[-1] - ring[0])
    out["f0_offset_pct"] = 100 * (out["f0_ghz"] * 1e9 / F_LOCK - 1)
    if abs(out["f0_offset_pct"]) > F_LOCK_TOL_PCT:
        raise ValueError(f"the ring runs at {out['f0_ghz']:.4f} GHz: not at the 4.0 GHz lock point")
    out["kvreg_ghz_per_v"] = fm_amplitude(ring) / vr * 1e-9
    out["kvco_ghz_per_v"] = kvco * 1e-9
    out["kvreg_over_kvco"] = out["kvreg_ghz_per_v"] / out["kvco_ghz_per_v"]
    out["vctrl_lock_v"] = vctrl_lock
    out["vctrl_50mhz_mv"] = tone_fit(t, w["v(vctrl)"], FM, t0, t1)[0] * 1e3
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
    if len(sys.argv) > 1 and sys.argv[1] == "steps":
        return main_steps(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run")
    for name in ("n", "ncyc"):
        ap.add_argument(f"--{name}", type=int, required=True)
    for name in ("t0", "kvco", "cring", "vdd", "rfac", "cfac"):
        ap.add_argument(f"--{name}", type=float, required=True)
    for name in ("vctrl", "pump", "lpf"):
        ap.add_argument(f"--{name}", required=True)
    a = ap.parse_args()
    lv = loop_at_lock(a.pump, a.vctrl, a.vdd, a.lpf, a.rfac, a.cfac, a.cring)
    out = measure(a.run, a.n, a.t0, a.ncyc, float(a.vctrl), a.kvco, lv)
    print(f"# run {a.run} (schematic, open loop); 1/(1+G) and H of the loop at the lock point, "
          "from this bench's pump run, C(vctrl) and the filter at the corner")
    print("# ring share: p0's TIE; buffers: the worst output's TIE less p0's; both x |1/(1+G)|")
    print("# kvreg: all of p0's 50 MHz FM over vreg's 50 MHz amplitude (an estimate: vctrl's own")
    print("# 50 MHz content is counted in it); kvco: slope of the measured curve at the lock point")
    print(f"icp_up_ua = {lv['icp_up'] * 1e6:.4g}")
    print(f"icp_dn_ua = {lv['icp_dn'] * 1e6:.4g}")
    for k, v in out.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
