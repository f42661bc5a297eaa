#!/usr/bin/env python3
"""Tuning curves of the ring and band bank from the tuning bench's waveforms.

Reads w_<vctrl>_<code>.txt (time, v(p0)-v(n0)[, i(vreg)]) from the run folder, takes the
frequency from the rising zero crossings of the differential p0-n0 over the whole saved
window (the bench saves it from one cycle after the start), and writes tuning.csv (band, vctrl, f_ghz).

Figures (printed as `name = number`):
  fmin_ghz          lowest frequency over all bands and both vctrl ends
  fmax_ghz          highest frequency
  band_overlap_pct  least overlap of adjacent bands, as a share of the narrower band's span
  band_step_max_v   worst band step as locked-vctrl volts: the gap between the centres of two
                    adjacent bands divided by their mean gain (span / 0.3 V)
"""
import glob
import os
import re
import sys

import numpy as np

VLO, VHI = 0.20, 0.50


def frequency(t, x):
    """Mean frequency from the rising zero crossings (linear interpolation), and the
    relative difference between the first and second half of the cycles (settling check)."""
    i = np.where((x[:-1] < 0) & (x[1:] >= 0))[0]
    if len(i) < 4:
        return float("nan"), float("nan")
    tc = t[i] - x[i] * (t[i + 1] - t[i]) / (x[i + 1] - x[i])
    n = len(tc) - 1
    f = n / (tc[-1] - tc[0])
    h = n // 2
    f1 = h / (tc[h] - tc[0])
    f2 = (n - h) / (tc[-1] - tc[h])
    return f, (f2 - f1) / f


def main(run_dir):
    freq = {}
    cur = {}
    unsettled = []
    for path in glob.glob(os.path.join(run_dir, "w_*_*.txt")):
        m = re.match(r"w_([0-9.]+)_([0-9]+)\.txt$", os.path.basename(path))
        vc, code = float(m.group(1)), int(m.group(2))
        d = np.loadtxt(path, skiprows=1)
        f, drift = frequency(d[:, 0], d[:, 1])
        freq[(code, vc)] = f / 1e9
        if not abs(drift) < 0.01:
            unsettled.append((code, vc, drift))
        if d.shape[1] > 2:
            cur[(code, vc)] = -np.mean(d[:, 2]) * 1e3
    codes = sorted({c for c, _ in freq})
    if os.environ.get("FCPLL_TUNING_CODES"):
        pass
    elif codes != list(range(32)) or len(freq) != 64:
        sys.exit("tuning.py: expected 32 bands x 2 vctrl, got %d runs" % len(freq))
    bad = [k for k, v in freq.items() if not np.isfinite(v)]
    if bad:
        sys.exit("tuning.py: no oscillation in runs %s" % sorted(bad))
    for code, vc, drift in unsettled:
        print("tuning.py: band %d at %.2f V drifts %.1f %% between halves" % (code, vc, 100 * drift),
              file=sys.stderr)

    with open(os.path.join(run_dir, "tuning.csv"), "w") as fh:
        fh.write("band,vctrl,f_ghz" + (",i_vreg_ma" if cur else "") + "\n")
        for code in codes:
            for vc in (VLO, VHI):
                fh.write("%d,%.2f,%.5f" % (code, vc, freq[(code, vc)]))
                if cur:
                    fh.write(",%.4f" % cur[(code, vc)])
                fh.write("\n")

    lo = np.array([freq[(c, VLO)] for c in codes])
    hi = np.array([freq[(c, VHI)] for c in codes])
    if np.any(hi <= lo):
        print("tuning.py: frequency does not rise with vctrl in bands %s"
              % list(np.where(hi <= lo)[0]), file=sys.stderr)
    span = hi - lo
    overlap = []
    step_v = []
    for k in range(len(codes) - 1):
        ov = min(hi[k], hi[k + 1]) - max(lo[k], lo[k + 1])
        overlap.append(100.0 * ov / min(span[k], span[k + 1]))
        gain = 0.5 * (span[k] + span[k + 1]) / (VHI - VLO)
        step_v.append(abs(0.5 * (lo[k] + hi[k]) - 0.5 * (lo[k + 1] + hi[k + 1])) / gain)
    kvco_f0 = np.log(hi / lo) / (VHI - VLO)
    print("tuning.py: Kvco/f0 (log-average over the window) %.3f..%.3f /V; worst overlap at "
          "bands %d/%d; worst step at bands %d/%d"
          % (kvco_f0.min(), kvco_f0.max(), int(np.argmin(overlap)), int(np.argmin(overlap)) + 1,
             int(np.argmax(step_v)), int(np.argmax(step_v)) + 1), file=sys.stderr)
    print("fmin_ghz = %.4f" % min(lo.min(), hi.min()))
    print("fmax_ghz = %.4f" % max(lo.max(), hi.max()))
    print("band_overlap_pct = %.2f" % min(overlap))
    print("band_step_max_v = %.4f" % max(step_v))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ".")
