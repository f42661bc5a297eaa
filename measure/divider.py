"""Divider and output buffer bench measurement."""
import json
import sys
from pathlib import Path

import numpy as np


def load(path):
    """wrdata file -> time vector and the value columns (every vector has its own time column)."""
    d = np.loadtxt(path)
    return d[:, 0], d[:, 1::2]


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def rise_time(t, v, lo, hi, t_edge):
    """10-90 % rise time of the rising edge that crosses 50 % at t_edge."""
    r10 = crossings(t, v, lo + 0.1 * (hi - lo))
    r90 = crossings(t, v, lo + 0.9 * (hi - lo))
    a = r10[r10 <= t_edge]
    b = r90[r90 >= t_edge]
    return b[0] - a[-1]


def divider_run(dirpath, tag, vdd, vreg, cfg):
    """One frequency: four chains (m = 0..3), clk source, rstb, divn out."""
    t, cols = load(dirpath / f"div_{tag}.txt")
    clk, rstb = cols[:, 0], cols[:, 1]
    f_in = cfg["f_ghz"]
    t_clk = crossings(t, clk, vreg / 2)
    t_rst = crossings(t, rstb, vdd / 2)[0]
    figs = {}
    ok = 1
    for m, n in enumerate((12, 14, 16, 18)):
        out = cols[:, 2 + 2 * m]
        q = cols[:, 3 + 2 * m]
        t_out = crossings(t, out, vdd / 2)
        # Skip the power-up of the uic start, where every node starts from 0. From 4 input
        # cycles on, out must stay low until rstb rises.
        pre = t_out[(t_out > 4 / (f_in * 1e9)) & (t_out < t_rst)]
        t_out = t_out[t_out > t_rst]
        if len(pre) or len(t_out) < 3:
            ok = 0
            figs[f"ratio_n{n}_{tag}"] = float("nan") if len(t_out) < 3 else -1
            continue
        # division ratio
        per_out = np.mean(np.diff(t_out[1:]))
        sel = t_clk[(t_clk > t_out[1]) & (t_clk < t_out[-1])]
        per_in = np.mean(np.diff(sel))
        ratio = per_out / per_in
        # every output period must hold exactly n input edges
        counts = [np.count_nonzero((t_clk >= a) & (t_clk < b)) for a, b in zip(t_out[1:-1], t_out[2:])]
        exact = all(c == n for c in counts)
        ok &= int(exact and abs(ratio - n) < 0.01)
        figs[f"ratio_n{n}_{tag}"] = ratio
        # clock cycles from rstb to the first out edge
        t_q = crossings(t, q, vreg / 2)
        figs[f"first_edge_clk_cycles_n{n}_{tag}"] = np.count_nonzero((t_clk > t_rst) & (t_clk < t_out[0]))
        figs[f"first_edge_divclk_cycles_n{n}_{tag}"] = np.count_nonzero((t_q > t_rst) & (t_q < t_out[0]))
        # rstb lead before the divn clock edge that made the first out edge
        figs[f"rstb_lead_ps_n{n}_{tag}"] = 1e12 * (t_q[t_q < t_out[0]][-1] - t_rst)
        # clock to out, rise time and spread, from the last q rise and ring rise before each edge
        tq_c = np.array([t_q[t_q < te][-1] for te in t_out[1:]])
        tc_c = np.array([t_clk[t_clk < x][-1] for x in tq_c])
        lag = t_out[1:] - tc_c
        figs[f"divn_clk_to_out_ps_n{n}_{tag}"] = 1e12 * np.mean(t_out[1:] - tq_c)
        figs[f"clk_to_out_ps_n{n}_{tag}"] = 1e12 * np.mean(lag)
        figs[f"out_rise_ps_n{n}_{tag}"] = 1e12 * np.mean([rise_time(t, out, 0, vdd, te) for te in t_out[1:]])
        figs[f"clk_to_out_spread_ps_n{n}_{tag}"] = 1e12 * (lag.max() - lag.min())
    figs[f"div_ok_{tag}"] = ok
    # Count vreg's current at VDD, because vreg is regulated from VDD.
    p = np.loadtxt(dirpath / f"divpow_{tag}.txt", max_rows=5)[:, 1]
    figs[f"divider_power_uw_{tag}"] = 1e6 * vdd * (p[1] + p[2]) / 4  # four chains: one chain's share
    return figs


def fmax_run(dirpath, vreg, freqs):
    """div2 alone at several input frequencies: highest at which q runs at exactly f/2."""
    t, cols = load(dirpath / "fmax.txt")
    best = 0.0
    for k, f in enumerate(freqs):
        clk, q = cols[:, 2 * k], cols[:, 2 * k + 1]
        tc = crossings(t, clk, vreg / 2)
        tq = crossings(t, q, vreg / 2)
        tq = tq[tq > t[-1] / 3]
        if len(tq) < 4:
            continue
        counts = [np.count_nonzero((tc >= a) & (tc < b)) for a, b in zip(tq[:-1], tq[1:])]
        if all(c == 2 for c in counts):
            best = max(best, f)
    return best


def outbuf_run(dirpath, vdd, vreg, tag="nom"):
    t, cols = load(dirpath / f"outbuf_{tag}.txt")
    vin, vout = cols[:, 0], cols[:, 1]
    start = t[-1] / 2
    tr_in = crossings(t, vin, vreg / 2, True)
    tf_in = crossings(t, vin, vreg / 2, False)
    tr_out = crossings(t, vout, vdd / 2, True)
    tf_out = crossings(t, vout, vdd / 2, False)
    tr_in, tf_in = tr_in[tr_in > start], tf_in[tf_in > start]

    def delay(t_in, t_out):
        return np.mean([t_out[t_out > x][0] - x for x in t_in[:-1]])

    d_r = delay(tr_in, tr_out)
    d_f = delay(tf_in, tf_out)
    r = tr_out[tr_out > start]
    f = tf_out[tf_out > r[0]]
    highs = [f[f > a][0] - a for a in r[:-1]]
    period = np.mean(np.diff(r))
    p = np.loadtxt(dirpath / f"outbuf_pow_{tag}.txt", max_rows=5)[:, 1]
    t_e = tr_out[tr_out > start][1]
    return {
        "outbuf_out_rise_ps": 1e12 * rise_time(t, vout, 0, vdd, t_e),
        "outbuf_delay_rise_ps": 1e12 * d_r,
        "outbuf_delay_fall_ps": 1e12 * d_f,
        "outbuf_delay_ps": 1e12 * (d_r + d_f) / 2,
        "outbuf_rise_fall_mismatch_ps": 1e12 * (d_r - d_f),
        "outbuf_duty_pct": 100 * np.mean(highs) / period,
        "outbuf_power_uw": 1e6 * vdd * (p[1] + p[2]),
        "outbuf_static_ua_in_high": 1e6 * p[3],
        "outbuf_static_ua_in_low": 1e6 * p[4],
    }


def main():
    d = Path(sys.argv[1])
    vdd, vreg = float(sys.argv[2]), float(sys.argv[3])
    cfg = json.loads((d / "config.json").read_text())
    figs = {}
    for tag, c in cfg["runs"].items():
        figs.update(divider_run(d, tag, vdd, vreg, c))
    f = fmax_run(d, vreg, cfg["fmax_ghz"])
    figs["div2_fmax_ghz"] = f
    figs["div_fmax_ok"] = int(f >= 5.5 and figs.get("div_ok_5g5", 0) == 1)
    figs.update(outbuf_run(d, vdd, vreg))
    # delay change for VDD -/+ 20 mV, the supply bench's ripple amplitude
    lo = outbuf_run(d, vdd - 0.02, vreg, "lo")
    hi = outbuf_run(d, vdd + 0.02, vreg, "hi")
    figs["outbuf_vdd40mv_rise_ps"] = hi["outbuf_delay_rise_ps"] - lo["outbuf_delay_rise_ps"]
    figs["outbuf_vdd40mv_fall_ps"] = hi["outbuf_delay_fall_ps"] - lo["outbuf_delay_fall_ps"]
    for k, v in figs.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")


if __name__ == "__main__":
    main()
