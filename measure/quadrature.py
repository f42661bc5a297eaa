#!/usr/bin/env python3
"""Quadrature of the four output clocks from the quadrature bench's chain runs.

The bench writes, for each frequency f, w_<f>.txt (time, v(ck0), v(ck90), v(ck180), v(ck270),
v(p0), v(n0), vvreg#branch) of one run whose mismatch changes at each segment's start, and
seg_<f>.txt (segment t0 t1 band vctrl vreg): the nominal segment first, one a named seed, and
`return` (nominal again) last. Every edge is a rising crossing of level, interpolated.

Each segment is measured over its last two whole ck0 cycles (div2 loads p0 every other cycle,
so two cycles are one whole period of the waveform). The drift check compares them with the
two cycles one cycle earlier; a spacing that moved by more than DRIFT_DEG fails the run, and so
does a return segment more than RETURN_DEG away from the nominal one.

Figures (printed as `name = number`):
  error_3sigma_deg      worst over the four spacings and the frequencies of abs(mean) + 3 std
                        (ddof 1), over the seeds, of the signed spacing error (spacing - 90 deg)
  worst_spacing         which spacing set it: 1 ck0->ck90, 2 ck90->ck180, 3 ck180->ck270,
                        4 ck270->ck0; worst_f_ghz the frequency
  worst_mean_deg, worst_std_deg  that spacing's mean error and std
  error_3sigma_deg_<f>  the worst over spacings at each frequency
  duty_pct_ck0 .. ck270 each output's mean duty over the seeds at the worst frequency
  duty_min_pct, duty_max_pct  over all outputs, seeds and frequencies
  nominal_error_deg     largest departure without mismatch, worst over frequencies
  f_nominal_ghz_<f>     ck0's frequency in the nominal segment; more than FREQ_PCT from the
                        frequency the chain was set for fails the run
  drift_max_deg         largest drift seen by the drift check
  vreg_check_mv         largest gap between the vreg a chain ran on and the regulator's
                        vreg at that chain's measured load (nominal segment)
"""
import glob
import os
import re
import sys

import numpy as np

from measure import waves

ORDER = ("v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)")
SPACINGS = ("ck0->ck90", "ck90->ck180", "ck180->ck270", "ck270->ck0")
CYCLES = 2          # cycles measured (one period of the tap's divide-by-two)
DRIFT_DEG = 0.15    # largest move of a spacing between two windows one cycle apart: the
                    # residual of a seed's tail is then within about 0.2 deg (its time
                    # constant about 1.4 cycles at 4 GHz); a single cycle reads within about
                    # 0.05 deg of its neighbours at a 1 ps step
RETURN_DEG = 0.1    # largest gap between the return segment and the nominal one
VREG_MV = 2.0       # largest gap between the vreg run on and the regulator's at that load
FREQ_PCT = 0.5      # largest gap of the nominal segment's frequency from the chain's target (%)
SPAN = 1.5e-9       # a segment's cycles are read over at most its last SPAN (s): the nominal
                    # segment's first cycles are the ring's start, whose edges are not in order


def next_edge(edges, after):
    """First edge strictly later than after."""
    i = np.searchsorted(edges, after, side="right")
    if i >= len(edges):
        raise ValueError("no edge after %.4g s" % after)
    return edges[i]


def spacings(t, outs, level, start=0.0, stop=np.inf):
    """Spacings ck0->ck90->ck180->ck270->ck0 in degrees, one row a ck0 cycle that starts at or
    after start and ends by stop; also the cycles' start times.

    The chain of next edges must close within one ck0 period; a swapped output or an
    inverted one makes it overrun the period and fails."""
    if len(outs) != 4:
        raise ValueError("four outputs, ck0 to ck270")
    edges = [waves.crossings(t, v, level, "rise") for v in outs]
    e0 = edges[0][(edges[0] >= start) & (edges[0] <= stop)]
    rows, starts = [], []
    for a, b in zip(e0[:-1], e0[1:]):
        tk = [a]
        try:
            for e in edges[1:]:
                tk.append(next_edge(e, tk[-1]))
        except ValueError:
            break
        tk.append(b)
        if tk[-2] >= b:
            raise ValueError("edges out of order at %.4g s: not ck0, ck90, ck180, ck270" % a)
        rows.append(360.0 * np.diff(tk) / (b - a))
        starts.append(a)
    if not rows:
        raise ValueError("no whole cycle of the four outputs")
    return np.array(rows), np.array(starts)


def duty(t, v, level, start=0.0, stop=np.inf):
    """High time over period, in %, from rising edge to rising edge within start..stop."""
    r = waves.crossings(t, v, level, "rise")
    f = waves.crossings(t, v, level, "fall")
    r = r[(r >= start) & (r <= stop)]
    if len(r) < 2:
        raise ValueError("fewer than two rising edges: no duty")
    hi = []
    for a, b in zip(r[:-1], r[1:]):
        fa = f[(f > a) & (f < b)]
        if len(fa) != 1:
            raise ValueError("not one falling edge in the cycle at %.4g s" % a)
        hi.append((fa[0] - a) / (b - a))
    return 100.0 * float(np.mean(hi))


def settled(rows, cycles=CYCLES):
    """Mean spacings of the last `cycles` rows, and the drift: the largest change of a spacing
    against the `cycles` rows one row earlier."""
    if len(rows) < cycles + 1:
        raise ValueError(f"{len(rows)} whole cycles: the drift check needs {cycles + 1}")
    last = rows[-cycles:].mean(axis=0)
    before = rows[-cycles - 1:-1].mean(axis=0)
    return last, float(np.max(np.abs(last - before)))


def segment(w, t0, t1, level):
    """Settled spacings (deg), drift (deg), the four duties (%), the mean load current (A) and
    ck0's frequency (Hz) of one segment, over its last CYCLES whole ck0 cycles."""
    t = w["time"]
    outs = [w[k] for k in ORDER]
    rows, starts = spacings(t, outs, level, max(t0, t1 - SPAN), t1)
    s, drift = settled(rows)
    a = starts[-CYCLES]
    b = next_edge(waves.crossings(t, outs[0], level, "rise"), starts[-1])
    duties = [duty(t, v, level, a, b + 1e-15) for v in outs]
    m = (t >= a) & (t <= b)
    i = -float(np.trapezoid(w["vvreg#branch"][m], t[m]) / (t[m][-1] - t[m][0]))
    return s, drift, duties, i, CYCLES / (b - a)


def three_sigma(errors):
    """abs(mean) + 3 std (ddof 1) of signed errors over the seeds."""
    x = np.asarray(errors, float)
    if x.ndim != 1 or len(x) < 2:
        raise ValueError("fewer than two seeds")
    if not np.all(np.isfinite(x)):
        raise ValueError("an error is not a number")
    return abs(float(x.mean())) + 3.0 * float(x.std(ddof=1))


def statistics(per_freq):
    """per_freq: {f: array (seeds x 4) of spacings in deg}. For each spacing and frequency the
    3 sigma point of the signed error; returns (worst, f, spacing index, mean, std, by_f)."""
    best = None
    by_f = {}
    for f, s in per_freq.items():
        s = np.asarray(s, float)
        if s.ndim != 2 or s.shape[1] != 4:
            raise ValueError(f"{f} GHz: spacings are not four a seed")
        worst_f = None
        for k in range(4):
            e = s[:, k] - 90.0
            v = three_sigma(e)
            worst_f = v if worst_f is None else max(worst_f, v)
            if best is None or v > best[0]:
                best = (v, f, k, float(e.mean()), float(e.std(ddof=1)))
        by_f[f] = worst_f
    if best is None:
        raise ValueError("no frequency")
    return best + (by_f,)


def read_segments(path):
    segs = []
    with open(path) as fh:
        for line in fh:
            if line.startswith("#") or not line.strip():
                continue
            p = line.split()
            if len(p) != 6:
                raise ValueError(f"{path}: a segment line needs six fields: {line.strip()}")
            segs.append((p[0], float(p[1]), float(p[2]), float(p[5])))
    if len(segs) < 4 or segs[0][0] != "nominal" or segs[-1][0] != "return":
        raise ValueError(f"{path}: not nominal, seeds, return")
    return segs


def read_curve(path):
    c = np.loadtxt(path, ndmin=2)
    if c.shape[1] != 2 or len(c) < 2 or np.any(np.diff(c[:, 0]) <= 0):
        raise ValueError(f"{path}: not a curve of current and vreg")
    return c


def measure(folder, level):
    curve = read_curve(os.path.join(folder, "vreg_curve.txt"))
    per_freq, duties, res = {}, {}, {}
    nom, drift_max, vreg_gap = [], 0.0, 0.0
    segfiles = sorted(glob.glob(os.path.join(folder, "seg_*.txt")))
    if not segfiles:
        raise ValueError(f"{folder}: no runs")
    for sp in segfiles:
        f = re.match(r"seg_([0-9.]+)\.txt$", os.path.basename(sp)).group(1)
        w = waves.read_wrdata(os.path.join(folder, f"w_{f}.txt"))
        rows, drows, nominal = [], [], None
        for name, t0, t1, vreg in read_segments(sp):
            s, drift, d, i, fseg = segment(w, t0, t1, level)
            print(f"f={f} {name} spacings_deg={' '.join('%.3f' % x for x in s)} "
                  f"drift_deg={drift:.3f} duty_pct={' '.join('%.2f' % x for x in d)} "
                  f"load_ma={i * 1e3:.3f}", file=sys.stderr)
            if drift > DRIFT_DEG:
                raise ValueError(f"{f} GHz, {name}: spacings still moving ({drift:.3f} deg "
                                 f"between windows one cycle apart, limit {DRIFT_DEG})")
            drift_max = max(drift_max, drift)
            if name == "nominal":
                nominal = s
                res[f"f_nominal_ghz_{f}"] = fseg / 1e9
                if abs(fseg / (float(f) * 1e9) - 1.0) > FREQ_PCT / 100.0:
                    raise ValueError(f"{f} GHz: the nominal segment runs at {fseg / 1e9:.4f} GHz, "
                                     f"more than {FREQ_PCT} % from the chain's target")
                if not curve[0, 0] <= i <= curve[-1, 0]:
                    raise ValueError(f"{f} GHz: load {i:.4g} A outside the regulator's curve")
                gap = 1e3 * abs(float(np.interp(i, curve[:, 0], curve[:, 1])) - vreg)
                if gap > VREG_MV:
                    raise ValueError(f"{f} GHz: ran on vreg {vreg:.4f} V, the regulator gives "
                                     f"{gap:.1f} mV away at the measured load")
                vreg_gap = max(vreg_gap, gap)
            elif name == "return":
                back = float(np.max(np.abs(s - nominal)))
                res[f"return_gap_deg_{f}"] = back
                if back > RETURN_DEG:
                    raise ValueError(f"{f} GHz: the nominal segment run again reads {back:.3f} deg "
                                     f"away from the first")
            else:
                rows.append(s)
                drows.append(d)
        per_freq[f] = np.array(rows)
        duties[f] = np.array(drows)
        nom.append(float(np.max(np.abs(nominal - 90.0))))
        res[f"seeds_{f}"] = len(rows)
    worst, wf, k, mean, std, by_f = statistics(per_freq)
    res["error_3sigma_deg"] = worst
    res["worst_spacing"] = k + 1
    res["worst_f_ghz"] = float(wf)
    res["worst_mean_deg"] = mean
    res["worst_std_deg"] = std
    for f, v in by_f.items():
        res[f"error_3sigma_deg_{f}"] = v
    for j, name in enumerate(ORDER):
        res["duty_pct_" + name[2:-1]] = float(duties[wf][:, j].mean())
    alld = np.concatenate([d.ravel() for d in duties.values()])
    res["duty_min_pct"] = float(alld.min())
    res["duty_max_pct"] = float(alld.max())
    res["nominal_error_deg"] = max(nom)
    res["drift_max_deg"] = drift_max
    res["vreg_check_mv"] = vreg_gap
    print(f"quadrature: worst {SPACINGS[k]} at {wf} GHz: {worst:.3f} deg "
          f"(mean {mean:+.3f}, std {std:.3f}); duty at {wf} GHz "
          + " ".join(f"{n[2:-1]} {res['duty_pct_' + n[2:-1]]:.2f} %" for n in ORDER), file=sys.stderr)
    return res


def osc(path):
    """Frequency (GHz) of v(p0)-v(n0), the mean load current (A) and the ring's mean level
    (V, vcm: (v(p0) + v(n0)) / 2) over its whole cycles."""
    w = waves.read_wrdata(path)
    t, v = w["time"], w["v(p0)-v(n0)"]
    e = waves.crossings(t, v, 0.0, "rise")
    if len(e) < 2:
        raise ValueError(f"{path}: fewer than two rising edges")
    m = (t >= e[0]) & (t <= e[-1])
    i = -float(np.trapezoid(w["vvreg#branch"][m], t[m]) / (t[m][-1] - t[m][0]))
    mean = float(np.trapezoid(w["vcm"][m], t[m]) / (t[m][-1] - t[m][0]))
    return (len(e) - 1) / (e[-1] - e[0]) / 1e9, i, mean


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "osc":
        try:
            f, i, mean = osc(sys.argv[2])
        except (ValueError, KeyError) as err:
            sys.exit(f"quadrature: {err}")
        print(f"{f:.6f} {i:.6e} {mean:.5f}")
        sys.exit(0)
    if len(sys.argv) != 3:
        sys.exit("usage: quadrature.py FOLDER LEVEL | quadrature.py osc FILE")
    folder, level = sys.argv[1], float(sys.argv[2])
    sys.exit(waves.report("quadrature", folder, lambda: measure(folder, level)))
