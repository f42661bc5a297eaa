"""Lock, static phase error and power of a closed-loop run, from its wrdata file.

    python3 -m measure.loop FILE --n 16 [--fref 250e6] [--vdd 0.7] [--prefix settle_]

prints, each under the prefix: locked (1 or 0), phase_error_mean_ps (mean fb - ref at the
detector's inputs over the last 50 reference cycles of the run, fb late > 0),
phase_error_pp_ps over those cycles, vctrl_final_v (where the file has vctrl), and in lock
only, lock_time_ns (the first reference edge of the 50 locked cycles) and
static_phase_error_ps (the same mean: the specification's static phase error is the mean
error in lock, so a run that has not locked has none). It never prints a figure the waveform does not hold: with too few edges it
exits non-zero.
"""

import argparse
import sys

import numpy as np

from measure import waves


def analyse(columns, n, fref, vdd, cycles=50):
    t = columns["time"]
    ref = waves.crossings(t, columns["v(ref)"], vdd / 2, "rise")
    fb = waves.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    if len(ref) < cycles + 2 or len(fb) < cycles + 2:
        raise ValueError(f"only {len(ref)} ref and {len(fb)} fb edges")
    start = waves.lock_point(ref, fb, n, fref, cycles=cycles)
    rt, err = waves.phase_errors(ref, fb)
    last = err[-cycles:]
    out = {
        "locked": int(start is not None),
        "phase_error_mean_ps": float(np.mean(last) * 1e12),
        "phase_error_pp_ps": float((last.max() - last.min()) * 1e12),
    }
    if "v(vctrl)" in columns:
        out["vctrl_final_v"] = float(np.mean(columns["v(vctrl)"][t >= rt[-cycles]]))
    if start is not None:
        out["lock_time_ns"] = float(rt[start] * 1e9)
        out["static_phase_error_ps"] = out["phase_error_mean_ps"]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--fref", type=float, default=250e6)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--prefix", default="")
    a = ap.parse_args(argv)
    return waves.report("measure.loop", a.file,
                        lambda: analyse(waves.read_wrdata(a.file), a.n, a.fref, a.vdd), a.prefix)

if __name__ == "__main__":
    sys.exit(main())
