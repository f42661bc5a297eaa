#!/usr/bin/env python3
"""Start-up bench measurement."""

import sys

import numpy as np

from measure.regulator import load

SETTLE_PCT = 1.0        # vreg band around its final value
FREQ_PCT = 1.0          # the ring's period error allowed from cycle 5
CYCLES = (5, 12)        # periods judged against the settled one (first period is 1)
SETTLED_CYCLES = 8      # the last periods of the run, averaged: the settled period
FINAL_WINDOW = 2e-9     # vreg's final value and the latch check: the run's last 2 ns
SWING_MIN = 0.5         # a stage's differential must swing this share of vreg, peak to peak
STAGES = ("0", "1", "2", "3")
TAIL_FLAT = 10e-6       # a change under 10 uV over the last spacing reads as settled


def node(r, name):
    for key in (f"v(xtop.{name})", f"v({name})", f"xtop.{name}", name):
        if key in r:
            return r[key]
    raise KeyError(f"no vector for {name}")


def rising_zero(t, d, after):
    """Times where d crosses zero upward after `after`, interpolated."""
    m = t > after
    tt, dd = t[m], d[m]
    k = np.nonzero((dd[:-1] < 0) & (dd[1:] >= 0))[0]
    return tt[k] - dd[k] * (tt[k + 1] - tt[k]) / (dd[k + 1] - dd[k])


def settle_time(t, v, final, t_from, t_until, pct=SETTLE_PCT):
    """Time from t_from until v last enters the band of pct % around final before t_until.

    Returns (seconds, inside): inside says whether v is in the band at t_until; when it is
    not, the time is that of the last entry over the whole record (inf when it never enters)."""
    band = abs(final) * pct / 100.0
    out = np.abs(v - final) > band
    before = t <= t_until
    inside = not out[before][-1]
    if inside:
        k = np.nonzero(out & before)[0]
        t_in = t[k[-1] + 1] if len(k) else t[0]
    else:
        k = np.nonzero(out)[0]
        if k[-1] == len(t) - 1:
            return float("inf"), False
        t_in = t[k[-1] + 1]
    return max(0.0, float(t_in - t_from)), inside


def tail_remaining(t, v, t_end, spacing):
    """What v has still to move after t_end, from three samples `spacing` apart before it,
    taking the tail as geometric (an exponential settle); inf when it does not converge."""
    v0, v1, v2 = np.interp([t_end - 2 * spacing, t_end - spacing, t_end], t, v)
    d1, d2 = v1 - v0, v2 - v1
    if abs(d2) < TAIL_FLAT:
        return 0.0
    q = d2 / d1 if d1 != 0 else np.inf
    if not 0 <= q < 1:
        return float("inf")
    return float(d2 * q / (1 - q))


def period_error(edges, cycles=CYCLES, settled=SETTLED_CYCLES):
    """Worst |T_k - T_settled| / T_settled (%) over periods k in cycles, the settled period,
    and the k that is worst. Periods count from the first edge (T_1 = e_1 - e_0)."""
    periods = np.diff(edges)
    lo, hi = cycles
    if len(periods) < hi + settled:
        raise ValueError(f"{len(periods)} periods; need {hi + settled} (cycles up to {hi} and {settled} settled)")
    t_set = float(np.mean(periods[-settled:]))
    judged = periods[lo - 1:hi]
    err = np.abs(judged - t_set) / t_set * 100.0
    k = int(np.argmax(err))
    return float(err[k]), t_set, lo + k


def latched_stages(t, r, vreg, t_from):
    """Stages whose differential swings less than SWING_MIN x vreg over t >= t_from."""
    m = t >= t_from
    bad = []
    for s in STAGES:
        d = node(r, "p" + s)[m] - node(r, "n" + s)[m]
        if np.ptp(d) < SWING_MIN * vreg:
            bad.append(s)
    return bad


def measure(r, t_reg, t_ring):
    t = r["time"]
    if t[-1] <= t_ring + FINAL_WINDOW:
        raise ValueError("the run ends before the ring's window")
    vreg = node(r, "vreg")
    m_end = t >= t[-1] - FINAL_WINDOW
    k_ring = np.searchsorted(t, t_ring)
    at_ring = float(vreg[min(k_ring, len(t) - 1)])
    # final value: the loaded value at the run's end plus what the unloaded tail had still to
    # settle at en_ring (a run that ends nanoseconds after en_ring cannot show a slow tail)
    remaining = tail_remaining(t, vreg, t_ring, min(1e-6, (t_ring - t_reg) / 4))
    final = float(np.mean(vreg[m_end])) + remaining
    if not np.isfinite(final):
        final = float(np.mean(vreg[m_end]))
    settle, inside = settle_time(t, vreg, final, t_reg, t_ring)
    unloaded = at_ring + remaining
    settle_unloaded = settle_time(t, vreg, unloaded, t_reg, t_ring)[0]
    if not np.isfinite(remaining):
        settle, inside, settle_unloaded = float("inf"), False, float("inf")
    after = t >= t_ring
    dip = float(np.max(np.abs(vreg[after] - final)) / final * 100.0)

    d0 = node(r, "p0") - node(r, "n0")
    edges = rising_zero(t, d0, t_ring)
    if len(edges) == 0:
        raise ValueError("the ring made no edge after en_ring")
    first = float(edges[0] - t_ring)
    err, t_set, k_worst = period_error(edges)
    latched = latched_stages(t, r, final, t[-1] - FINAL_WINDOW)
    vctrl = node(r, "vctrl")
    ok = int(inside and err <= FREQ_PCT and not latched)
    return {
        "vreg_final_v": final,
        "vreg_tail_after_ring_mv": remaining * 1e3,
        "vreg_settle_us": settle * 1e6,
        "vreg_err_at_ring_pct": abs(at_ring - final) / final * 100.0,
        "vreg_unloaded_v": unloaded,
        "vreg_settle_unloaded_us": settle_unloaded * 1e6,
        "vreg_dip_after_ring_pct": dip,
        "ring_first_edge_ns": first * 1e9,
        "ring_settled_period_ps": t_set * 1e12,
        "ring_period_err_pct": err,
        "ring_period_err_worst_cycle": k_worst,
        "ring_cycles_run": len(edges) - 1,
        "vctrl_at_ring_v": float(vctrl[min(k_ring, len(t) - 1)]),
        "vctrl_end_v": float(vctrl[-1]),
        "latched_stages": len(latched),
        "startup_ok": ok,
    }


def joined(a, b, t_b):
    """Run A's record followed by run B's, whose time starts at t_b."""
    if set(a) != set(b):
        raise ValueError("the two runs saved different vectors")
    tb = b["time"] + t_b
    keep = tb > a["time"][-1]
    out = {k: np.concatenate([a[k], b[k][keep]]) for k in a if k != "time"}
    out["time"] = np.concatenate([a["time"], tb[keep]])
    return out


def main(argv):
    if len(argv) != 6:
        print("usage: startup.py RUN_A RUN_B T_B T_REG T_RING", file=sys.stderr)
        return 2
    r = joined(load(argv[1]), load(argv[2]), float(argv[3]))
    out = measure(r, float(argv[4]), float(argv[5]))
    for k, v in out.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
