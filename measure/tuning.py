#!/usr/bin/env python3
"""Ring tuning curves"""
import csv
import glob
import os
import re
import sys

import numpy as np

VLO, VHI = 0.20, 0.50
WINDOW = (0.25, 0.35, 0.45)
VLOCK = 0.35
FBAND = (3.0, 4.5)
FLOCK = 4.0


# Read the third period counted from the start, because the first carries the start and the
# second is still up to 0.5 % short. A window opening at a fixed time took the second period
# in some runs and the third in others, a step of a few tenths of a percent along a curve.
MEASURED = 3   # the period measured, counted from the start (1: the start itself)
START, CHECK, COUNT = 4, 4, 8   # settled runs: start periods, drift check, periods measured
DRIFT_MAX = 2e-3
READING_MAX_PCT = 2.0


def frequency(t, x, period=MEASURED):
    """Frequency of the given period counted from the start, between rising zero crossings
    `period` and `period` + 1 (linear interpolation), and its relative difference from the
    period before (settling check); nan where fewer crossings."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0][:period + 1]
    if len(i) < period + 1 or period < 2:
        return float("nan"), float("nan")
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    p = np.diff(tc)
    return 1 / p[-1], (p[-2] - p[-1]) / p[-2]


def settled(t, x):
    """Frequency over the last COUNT periods of a run and the drift check: the relative
    difference of the CHECK periods before them from them. Fails on a run with fewer than
    START + CHECK + COUNT periods or with a drift over DRIFT_MAX."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(i) < START + CHECK + COUNT + 1:
        raise ValueError(f"{len(i)} rising crossings, {START + CHECK + COUNT + 1} needed")
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    p = np.diff(tc)[-(CHECK + COUNT):]
    measured = p[CHECK:].mean()
    drift = (p[:CHECK].mean() - measured) / measured
    if not abs(drift) <= DRIFT_MAX:
        raise ValueError("the %d periods before the last %d differ from them by %.3f %%: still drifting"
                         % (CHECK, COUNT, 100 * drift))
    return 1 / measured, drift


def read_wave(path):
    """(time, v(p0)-v(n0), v(vreg) or None) of one waveform file."""
    with open(path) as fh:
        head = fh.readline().split()
        rows = [line.split() for line in fh if line.strip()]
    if len(head) < 2 or not rows:
        raise ValueError(f"{path}: empty or no header")
    try:
        d = np.array(rows, dtype=float)
    except ValueError as err:
        raise ValueError(f"{path}: a line does not parse") from err
    if d.ndim != 2 or d.shape[1] != len(head):
        raise ValueError(f"{path}: {d.shape} against {len(head)} columns")
    return d[:, 0], d[:, 1], (d[:, 2] if d.shape[1] > 2 else None)


def read_run(path):
    """(f in GHz, settling drift, mean vreg or nan) of one waveform file."""
    t, x, v = read_wave(path)
    f, drift = frequency(t, x)
    return f / 1e9, drift, (float(np.mean(v)) if v is not None else float("nan"))


def read_settled(path):
    """(f in GHz, drift check) of one settled run."""
    t, x, _ = read_wave(path)
    try:
        f, drift = settled(t, x)
    except ValueError as err:
        raise ValueError(f"{path}: {err}") from err
    return f / 1e9, drift


def load(run_dir):
    """{(band, vctrl): (f, drift, vreg)}, {band: (f, drift, vreg)} of the trim runs and
    {(band, vctrl): (f, drift)} of the settled runs. A point with a settled run and no short run
    takes its third period from the settled run."""
    runs, trim, steady, long_runs = {}, {}, {}, {}
    for path in glob.glob(os.path.join(run_dir, "w_*.txt")):
        name = os.path.basename(path)
        m = re.match(r"w_([0-9.]+)_([0-9]+)\.txt$", name)
        k = re.match(r"w_trim_([0-9]+)\.txt$", name)
        s = re.match(r"w_settled_([0-9.]+)_([0-9]+)\.txt$", name)
        if m:
            runs[(int(m.group(2)), round(float(m.group(1)), 3))] = read_run(path)
        elif k:
            trim[int(k.group(1))] = read_run(path)
        elif s:
            key = (int(s.group(2)), round(float(s.group(1)), 3))
            steady[key] = read_settled(path)
            long_runs[key] = read_run(path)
        else:
            raise ValueError(f"{path}: not a tuning run")
    for key, value in long_runs.items():
        runs.setdefault(key, value)
    return runs, trim, steady


def holding(lo, hi, span=FBAND):
    """Whether a band from lo to hi holds some of the span."""
    return max(lo, hi) >= span[0] and min(lo, hi) <= span[1]


def window_bands(freq):
    return [b for b in sorted({b for b, _ in freq})
            if (b, VLO) in freq and (b, VHI) in freq and holding(freq[(b, VLO)], freq[(b, VHI)])]


def chords(fs, vs=WINDOW):
    return np.diff(fs) / np.diff(vs)


def kvco_ratio(fs, vs=WINDOW):
    """Largest over smallest chord gain of one band; inf where a chord does not rise."""
    g = chords(fs, vs)
    if np.any(g <= 0):
        return float("inf")
    return float(g.max() / g.min())


def lock_band(freq):
    """The band whose frequency at VLOCK is nearest FLOCK."""
    at = {b: f for (b, v), f in freq.items() if abs(v - VLOCK) < 1e-6}
    if not at:
        raise ValueError(f"no run at {VLOCK} V")
    return min(at, key=lambda b: abs(at[b] - FLOCK))


def range_figures(freq, codes):
    lo = np.array([freq[(c, VLO)] for c in codes])
    hi = np.array([freq[(c, VHI)] for c in codes])
    span = hi - lo
    if np.any(span <= 0):
        raise ValueError("frequency does not rise with vctrl in bands %s"
                         % [codes[i] for i in np.where(span <= 0)[0]])
    overlap, step_v = [], []
    for k in range(len(codes) - 1):
        ov = min(hi[k], hi[k + 1]) - max(lo[k], lo[k + 1])
        overlap.append(100.0 * ov / min(span[k], span[k + 1]))
        gain = 0.5 * (span[k] + span[k + 1]) / (VHI - VLO)
        step_v.append(abs(0.5 * (lo[k] + hi[k]) - 0.5 * (lo[k + 1] + hi[k + 1])) / gain)
    return {"fmin_ghz": float(min(lo.min(), hi.min())), "fmax_ghz": float(max(lo.max(), hi.max())),
            "band_overlap_pct": float(min(overlap)), "band_step_max_v": float(max(step_v))}


def reading_error(freq, steady, band):
    """Largest difference of the band's chord gains read from third periods (freq) against
    settled runs (steady), per cent of the settled gain."""
    missing = [v for v in WINDOW if (band, v) not in steady or (band, v) not in freq]
    if missing:
        raise ValueError(f"band {band} has no third-period and settled runs at {missing} V")
    g3 = chords([freq[(band, v)] for v in WINDOW])
    gs = chords([steady[(band, v)][0] for v in WINDOW])
    if np.any(gs <= 0):
        raise ValueError(f"settled chord gains of band {band} do not rise: {gs}")
    return float(100 * np.max(np.abs(g3 - gs) / gs))


def figures(runs, trim, steady, subset=False):
    freq = {k: v[0] for k, v in runs.items()}
    bad = sorted(k for k, f in freq.items() if not np.isfinite(f))
    if bad:
        raise ValueError(f"no oscillation in runs {bad}")
    codes = sorted({c for c, v in freq if v in (VLO, VHI)})
    if not subset and (codes != list(range(32)) or any((c, v) not in freq for c in codes for v in (VLO, VHI))):
        raise ValueError("expected all 32 bands at 0.20 and 0.50 V")
    out = range_figures(freq, codes)
    b = lock_band(freq)
    err = reading_error(freq, steady, b)
    bands = window_bands(freq)
    if not bands:
        raise ValueError("no band holds any of 3.0-4.5 GHz")
    # chord gains from settled runs where every band of the window has them
    source = {k: v[0] for k, v in steady.items()}
    if any((c, v) not in source for c in bands for v in WINDOW):
        if err > READING_MAX_PCT:
            raise ValueError("third periods read the chord gains of band %d %.2f %% off and not every band "
                             "of the window has settled runs" % (b, err))
        source = freq
    ratios = {}
    for c in bands:
        missing = [v for v in WINDOW if (c, v) not in source]
        if missing:
            raise ValueError(f"band {c} holds some of 3.0-4.5 GHz but has no run at {missing} V")
        ratios[c] = kvco_ratio([source[(c, v)] for v in WINDOW])
    out["kvco_ratio_max"] = max(ratios.values())
    out["kvco_reading_error_pct"] = err
    out["kvco_settled"] = source is not freq
    if b not in trim:
        raise ValueError(f"no trim run of the band holding 4 GHz ({b})")
    out["lock_band"] = b
    out["kvco_ghz_per_v"] = (steady[(b, WINDOW[-1])][0] - steady[(b, WINDOW[0])][0]) / (WINDOW[-1] - WINDOW[0])
    f0, _, v0 = runs[(b, VLOCK)]
    f1, _, v1 = trim[b]
    if not np.isfinite(f1) or not abs(v1 - v0) > 1e-3:
        raise ValueError(f"trim run of band {b}: f {f1}, vreg {v0} -> {v1}")
    out["kvreg_ghz_per_v"] = (f1 - f0) / (v1 - v0)
    out["kvco_ratio_band"] = max(ratios, key=ratios.get)
    return out


def write_csv(path, runs):
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["band", "vctrl", "f_ghz"])
        for (b, v) in sorted(runs):
            w.writerow([b, "%.3f" % v, "%.5f" % runs[(b, v)][0]])


def main(argv):
    if argv[:1] == ["--settled"]:
        if len(argv) != 2:
            sys.exit("tuning.py: --settled FILE")
        try:
            f, drift = read_settled(argv[1])
        except (OSError, ValueError) as err:
            sys.exit(f"tuning.py: {err}")
        print("%.6f %.6f" % (f, drift))
        return
    run_dir = argv[0] if argv else "."
    subset = bool(os.environ.get("FCPLL_TUNING_CODES"))
    try:
        runs, trim, steady = load(run_dir)
    except ValueError as err:
        sys.exit(f"tuning.py: {err}")
    if not runs:
        sys.exit(f"tuning.py: no runs in {run_dir}")
    freq = {k: v[0] for k, v in runs.items()}
    if "--bands" in argv:
        print(" ".join(str(b) for b in window_bands(freq)))
        return
    if "--lock" in argv:
        print(lock_band(freq))
        return
    try:
        if "--reading-error" in argv:
            print("%.4f" % reading_error(freq, steady, lock_band(freq)))
            return
        out = figures(runs, trim, steady, subset)
    except ValueError as err:
        sys.exit(f"tuning.py: {err}")
    for (b, v), (f, drift, _) in sorted(runs.items()):
        if not abs(drift) < 0.01:
            print("tuning.py: band %d at %.2f V: its measured period %.1f %% faster than the one before" % (b, v, 100 * drift),
                  file=sys.stderr)
    write_csv(os.path.join(run_dir, "tuning.csv"), runs)
    print("tuning.py: lock band %d, worst Kvco ratio in band %d, from %s" % (
        out.pop("lock_band"), out.pop("kvco_ratio_band"),
        "settled runs" if out.pop("kvco_settled") else "third periods"), file=sys.stderr)
    for k in ("fmin_ghz", "fmax_ghz", "band_overlap_pct", "band_step_max_v", "kvco_ratio_max",
              "kvco_reading_error_pct", "kvco_ghz_per_v", "kvreg_ghz_per_v"):
        print("%s = %.4f" % (k, out[k]))


if __name__ == "__main__":
    main(sys.argv[1:])
