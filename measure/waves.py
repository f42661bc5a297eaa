"""Clock waveform edges and intervals"""

import sys

import numpy as np


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    Returns a dict name -> numpy array; the first column is 'time'. Fails on an empty file or a
    line that does not parse, so a broken run never reads as a waveform."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no header line")
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: no samples")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    columns = {name.lower(): data[:, i] for i, name in enumerate(names)}
    columns["time"] = columns.pop(names[0].lower())
    return columns


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level in the given direction ('rise' or 'fall').

    Each time is interpolated between the two samples that straddle the level, so it does not
    depend on where the simulator placed its time points."""
    if edge not in ("rise", "fall"):
        raise ValueError("edge is 'rise' or 'fall'")
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Successive differences of edge times."""
    return np.diff(np.asarray(edges, float))


def frequency(t, v, level, start=0.0, edge="rise"):
    """Mean frequency from the rising edges after start: (edges - 1) over the span they cover."""
    e = crossings(t, v, level, edge)
    e = e[e >= start]
    if len(e) < 2:
        raise ValueError("fewer than two edges: no frequency")
    return (len(e) - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the time of the nearest feedback edge minus it (fb late > 0).

    Only reference edges with a feedback edge within half a reference period on either side
    are paired; the result is (ref_times, errors)."""
    ref = np.asarray(ref_edges, float)
    fb = np.asarray(fb_edges, float)
    if len(ref) < 2 or len(fb) == 0:
        raise ValueError("too few edges to pair")
    half = 0.5 * np.median(np.diff(ref))
    pos = np.searchsorted(fb, ref)
    out_t, out_e = [], []
    for r, p in zip(ref, pos):
        near = [fb[k] for k in (p - 1, p) if 0 <= k < len(fb)]
        best = min(near, key=lambda x: abs(x - r))
        if abs(best - r) <= half:
            out_t.append(r)
            out_e.append(best - r)
    return np.array(out_t), np.array(out_e)


def tie(edges, period=None):
    """Time-interval error of each edge against an ideal clock of the given (or mean) period,
    the ideal clock's phase fitted so that the errors have zero mean."""
    e = np.asarray(edges, float)
    n = np.arange(len(e))
    if period is None:
        period, offset = np.polyfit(n, e, 1)
    else:
        offset = np.mean(e - n * period)
    return e - (offset + n * period)


def lock_point(ref_edges, fb_edges, n_ratio, f_ref, window=25e-12, cycles=50, period_tol=1e-3,
               out_edges=None):
    """The first reference edge from which the loop is locked:
    phase error within +-window and mean output period within period_tol of 1/(N fref) for
    `cycles` consecutive reference cycles. The output period is taken from out_edges (output
    clock edges) where given, else from the feedback edges divided by N. Returns the index of the
    first reference edge of the locked run, or None."""
    rt, err = phase_errors(ref_edges, fb_edges)
    target = 1.0 / (n_ratio * f_ref)
    for i in range(0, len(rt) - cycles + 1):
        seg = err[i:i + cycles]
        if np.any(np.abs(seg) > window):
            continue
        t0, t1 = rt[i], rt[i + cycles - 1]
        if out_edges is not None:
            oe = np.asarray(out_edges)
            oe = oe[(oe >= t0) & (oe <= t1)]
            if len(oe) < 2:
                continue
            mean_period = (oe[-1] - oe[0]) / (len(oe) - 1)
        else:
            fe = np.asarray(fb_edges)
            fe = fe[(fe >= t0 - 0.5 / f_ref) & (fe <= t1 + 0.5 / f_ref)]
            if len(fe) < 2:
                continue
            mean_period = (fe[-1] - fe[0]) / (len(fe) - 1) / n_ratio
        if abs(mean_period / target - 1.0) <= period_tol:
            return i
    return None


def report(tool, path, measure, prefix="", fmt=".6g"):
    """Run `measure()` (a dict of figures), print each as `prefix + name = value`, and return
    the exit code: 2, with the reason on stderr, where the waveform could not be read."""
    try:
        res = measure()
    except (ValueError, KeyError) as err:
        print(f"{tool}: {path}: {err}", file=sys.stderr)
        return 2
    for key, value in res.items():
        print(f"{prefix}{key} = {value:{fmt}}")
    return 0
