"""The transistor loop's short runs started in lock: first fb edge, counts, correction sign, power.

    python3 -m measure.inlock first FILE --vdd 0.7 --after 1e-9
        prints fb_first_s: the first rising fb edge after the given time.
    python3 -m measure.inlock check FILE --n 16 --vdd 0.7 [--prefix n16_]
        prints, under the prefix:
        count_min, count_max   rising ck0 edges in each fb period of the reference cycles, from
                               the fb edge paired with the first reference edge (both must be N)
        count_ok               1 when every fb period held exactly N ck0 periods
        cycles                 reference cycles paired with an fb edge
        correction_ok          1 when, in every cycle whose phase error exceeds 5 ps, the charge
                               the pump put on the filter moved with the sign of the error (fb
                               late -> up -> charge added). The charge is C1 v(C1) + C2 v(vctrl)
                               read where the pump is idle, just before each reference edge (in
                               units of C1: --c2c1 is C2/C1), so the R1-C2 ringing after each
                               pulse cannot flip the sign; without the C1 node, vctrl alone
        corrections_checked    how many cycles that judged
        error_first_ps, error_last_ps   fb - ref at the first and last paired edge
        vctrl_step_mv          vctrl's change over the run
        power_mw               VDD times the mean supply current over the last --power-cycles
                               (4) reference cycles and the part-cycle after them (the
                               regulator's start is over within two cycles of the first
                               reference edge: the N = 18 runs of the clean-clone CI of
                               b12f252, schematic, cut to 6.3 cycles, gave with the last four the
                               power of the last eight of 10.3 within 0.05 % at tt and ss_hot)
"""

import argparse
import sys

import numpy as np

from measure import waves


def first_edge(columns, vdd, after):
    t = columns["time"]
    fb = waves.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > after]
    if not len(fb):
        raise ValueError("no fb edge")
    return float(fb[0])


def check(columns, n, vdd, min_error=5e-12, c2c1=0.22 / 9.0, power_cycles=4):
    t = columns["time"]
    ref = waves.crossings(t, columns["v(ref)"], vdd / 2, "rise")
    fb = waves.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    ck = waves.crossings(t, columns["v(ck0)"], vdd / 2, "rise")
    if len(ref) < 4 or len(fb) < 4:
        raise ValueError(f"only {len(ref)} ref and {len(fb)} fb edges")
    rt, err = waves.phase_errors(ref, fb)
    if len(rt) < 3:
        raise ValueError("fewer than three paired cycles")
    tref = float(np.median(np.diff(ref)))
    # the count is judged over the reference cycles only: from the fb edge paired with the first
    # reference edge on (before it, the divider leaves reset and its output may glitch at the
    # run's start from 0 V, which is no division)
    fb_run = fb[fb >= rt[0] + err[0] - 1e-12]
    counts = [int(np.count_nonzero((ck > a) & (ck <= b))) for a, b in zip(fb_run[:-1], fb_run[1:])]
    # vctrl where the pump is idle: 20 % of a period before each reference edge; the last
    # sample closes the last cycle.
    probe = np.append(rt - 0.2 * tref, min(rt[-1] + 0.8 * tref, t[-1]))
    v = np.interp(probe, t, columns["v(vctrl)"])
    if "v(xtop.xlpf.nz)" in columns:
        q = np.interp(probe, t, columns["v(xtop.xlpf.nz)"]) + c2c1 * v
    else:
        q = v
    dv = np.diff(q)
    judged = np.abs(err) > min_error
    agree = np.sign(dv[judged]) == np.sign(err[judged])
    if len(ref) < power_cycles + 1:
        raise ValueError(f"{len(ref)} reference edges, {power_cycles} cycles asked for the power")
    last = t >= ref[-1] - power_cycles * tref
    supply = columns.get("i(vdd)", columns.get("vdd#branch"))
    out = {
        "count_min": min(counts), "count_max": max(counts),
        "count_ok": int(min(counts) == n and max(counts) == n),
        "cycles": len(rt),
        "correction_ok": int(bool(judged.any()) and bool(agree.all())),
        "corrections_checked": int(judged.sum()),
        "error_first_ps": float(err[0] * 1e12), "error_last_ps": float(err[-1] * 1e12),
        "vctrl_step_mv": float((v[-1] - v[0]) * 1e3),
    }
    if supply is not None:
        ts, cur = t[last], supply[last]
        out["power_mw"] = float(-np.trapezoid(cur, ts) / (ts[-1] - ts[0]) * vdd * 1e3)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("what", choices=["first", "check"])
    ap.add_argument("file")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--after", type=float, default=0.0)
    ap.add_argument("--n", type=int)
    ap.add_argument("--prefix", default="")
    ap.add_argument("--c2c1", type=float, default=0.22 / 9.0)
    ap.add_argument("--power-cycles", type=int, default=4)
    a = ap.parse_args(argv)
    if a.what == "first":
        return waves.report("measure.inlock", a.file, lambda: {
            "fb_first_s": first_edge(waves.read_wrdata(a.file), a.vdd, a.after)}, a.prefix, ".12g")
    return waves.report("measure.inlock", a.file,
                        lambda: check(waves.read_wrdata(a.file), a.n, a.vdd, c2c1=a.c2c1,
                                          power_cycles=a.power_cycles), a.prefix)


if __name__ == "__main__":
    sys.exit(main())
