"""Lock, static phase error and phase-step response of a closed-loop run, from its wrdata file.

    python3 -m measure.loop FILE --n 16 --vdd 0.7 [--fref 250e6] [--prefix settle_]
        [--before T]
        [--step-at T --step-s S --icp A --kvco HZ_PER_V --r1 OHM --c1 F --c2 F]

prints, each under the prefix: locked (1 or 0), phase_error_mean_ps (mean fb - ref at the
detector's inputs over the last 50 reference cycles judged, fb late > 0), phase_error_pp_ps over
those cycles, vctrl_final_v (where the file has vctrl), and in lock only, lock_time_ns (the first
reference edge of the 50 locked cycles) and static_phase_error_ps (the same mean: the
specification's static phase error is the mean error in lock, so a run that has not locked has
none). With --before, only the reference edges before that time are judged (the run goes on
with a phase step after it).

With --step-at (the run's reference steps step_s earlier from its first edge at or after
step_at), and only where the loop was locked before the step, it also prints
  step_td_ps         the loop's delay: from the first stepped reference edge to the half-way
                     point of vctrl's jump against the cycle before (its peak; the half-way
                     point is the centre of the extra charge), less half the step
  step_cycles        reference cycles compared after the step
  step_error_pct     the largest gap between the transistor loop's fb - ref after the step
                     (less the static error before it) and the linear model's response
                     (model/step.py, from the parameters given and step_td_ps), in per cent of
                     the step
It never prints a figure the waveform does not hold: with too few edges it exits non-zero.

    python3 -m measure.loop pace FILE --vdd 0.7 --out TIMES [--dense T0:T1,...]
        [--pre S --post S --post-fall S --share X --spacing S] [--fine-spacing S --fine-post S]

reads a predicted run of the loop (the behavioural loop from the same start) and writes the
times at which the settling run places a breakpoint, one a line: every `spacing` (5 ps) through
a window about each edge, rising and falling, of ref and of fb, from `pre` (70 ps) before its
mid-point to `post` (250 ps) after it (`post-fall` after a falling edge, default `post`), each
fb window widened on both sides by `share` (0.5) of that edge's distance from the nearest reference edge of the same direction (the transistor
loop's fb strays from the prediction most where the error is large), and through each dense
span given. It prints pace_windows (after merging), pace_paced_ns (their total length) and
pace_points. The windows hold the time step short where the transistor detector switches
(doc/failures/loop-settle-cost.md). With --fine-spacing F --fine-post T the grid is F (finer)
from each window's start to T after its edge, and `spacing` through the rest of the window.
"""

import argparse
import sys

import numpy as np

from measure import waves


def edges(columns, vdd, before=None):
    t = columns["time"]
    ref = waves.crossings(t, columns["v(ref)"], vdd / 2, "rise")
    fb = waves.crossings(t, columns["v(fb)"], vdd / 2, "rise")
    if before is not None:
        ref, fb = ref[ref < before], fb[fb < before + 0.5e-9]
    return ref, fb


def analyse(columns, n, fref, vdd, cycles=50, before=None):
    t = columns["time"]
    ref, fb = edges(columns, vdd, before)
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
        sel = (t >= rt[-cycles]) & (t <= rt[-1])
        out["vctrl_final_v"] = float(np.mean(columns["v(vctrl)"][sel]))
    if start is not None:
        out["lock_time_ns"] = float(rt[start] * 1e9)
        out["static_phase_error_ps"] = out["phase_error_mean_ps"]
    return out


def step_response(columns, vdd, step_at, step_s, static_s):
    """(t, e, td): times of the reference edges from the first stepped one (t = 0 there), fb - ref
    at each less the static error before the step, and the loop delay read from vctrl."""
    t = columns["time"]
    ref, fb = edges(columns, vdd)
    rt, err = waves.phase_errors(ref, fb)
    k = np.nonzero(rt >= step_at - abs(step_s) - 1e-12)[0]
    if len(k) < 4:
        raise ValueError(f"{len(k)} reference edges after the step")
    k0 = k[0]
    tref = float(np.median(np.diff(ref)))
    t0 = rt[k0]
    # vctrl against the same instant a cycle before: the jump is the step's extra charge
    v = columns["v(vctrl)"]
    grid = np.linspace(t0 - 0.1 * tref, t0 + 0.4 * tref, 2001)
    dv = np.interp(grid, t, v) - np.interp(grid - tref, t, v)
    # its peak: after it the charge spreads from C2 into C1 through R1
    final = dv[np.argmax(np.abs(dv))]
    if abs(final) < 1e-6 or np.sign(final) != np.sign(step_s):
        raise ValueError(f"vctrl moved {final * 1e3:.4g} mV on the step, not with its sign")
    half = np.nonzero(np.abs(dv) >= 0.5 * abs(final))[0]
    td = float(grid[half[0]] - t0 - 0.5 * step_s)
    if not 0.0 <= td < 0.25 * tref:
        raise ValueError(f"loop delay {td * 1e12:.4g} ps out of range")
    return rt[k0:] - t0, err[k0:] - static_s, td


def step_figures(columns, vdd, step_at, step_s, static_s, p):
    from model.step import step_error_pct
    ts, e, td = step_response(columns, vdd, step_at, step_s, static_s)
    p = dict(p, td_s=td)
    return {
        "step_td_ps": td * 1e12,
        "step_cycles": len(ts),
        "step_error_first_ps": float(e[0] * 1e12),
        "step_error_pct": step_error_pct(ts, e, p, step_s),
    }


def pace_windows(columns, vdd, dense=(), pre=70e-12, post=250e-12, share=0.5, post_fall=None):
    """Merged windows [(t0, t1), ...] about every edge of ref and fb in a predicted run, and
    about the dense spans given; see the module's text. post_fall (default: post) is the part
    after a falling edge."""
    t = columns["time"]
    spans = [(float(a), float(b)) for a, b in dense]
    for edge, post in (("rise", post), ("fall", post if post_fall is None else post_fall)):
        ref = waves.crossings(t, columns["v(ref)"], vdd / 2, edge)
        fb = waves.crossings(t, columns["v(fb)"], vdd / 2, edge)
        if len(ref) < 2 or len(fb) < 2:
            raise ValueError(f"only {len(ref)} ref and {len(fb)} fb {edge} edges")
        spans += [(r - pre, r + post) for r in ref]
        pos = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
        dist = np.minimum(np.abs(fb - ref[pos - 1]), np.abs(fb - ref[pos]))
        spans += [(f - pre - share * d, f + post + share * d) for f, d in zip(fb, dist)]
    spans.sort()
    merged = [list(spans[0])]
    for a, b in spans[1:]:
        if a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    return [(max(a, 0.0), b) for a, b in merged if b > 0]


def pace_points(windows, spacing=5e-12):
    """Breakpoint times every `spacing` through each window, ends included, strictly rising."""
    pts = []
    for a, b in windows:
        k = int(np.floor((b - a) / spacing + 1e-9))
        pts.extend(a + spacing * np.arange(k + 1))
        if b - pts[-1] > 1e-15:
            pts.append(b)
    pts = np.array(pts)
    return pts[np.concatenate(([True], np.diff(pts) > 1e-16))]


def pace_points_graded(windows, fine_windows, spacing, fine_spacing):
    """Breakpoints every `fine_spacing` through each fine window and every `spacing` through the
    rest of the windows (the grid's points that fall inside a fine window are left out), strictly
    rising, none within a tenth of the finer spacing of the point before."""
    fine = pace_points(fine_windows, fine_spacing)
    coarse = pace_points(windows, spacing)
    keep = np.ones(len(coarse), bool)
    for a, b in fine_windows:
        keep &= (coarse < a) | (coarse > b)
    pts = np.sort(np.concatenate((fine, coarse[keep])))
    out = [pts[0]]
    for x in pts[1:]:
        if x - out[-1] > 0.1 * fine_spacing:
            out.append(x)
    return np.array(out)


def pace_main(argv):
    ap = argparse.ArgumentParser(prog="measure.loop pace")
    ap.add_argument("file")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--dense", default="")
    ap.add_argument("--pre", type=float, default=70e-12)
    ap.add_argument("--post", type=float, default=250e-12)
    ap.add_argument("--post-fall", type=float)
    ap.add_argument("--share", type=float, default=0.5)
    ap.add_argument("--spacing", type=float, default=5e-12)
    ap.add_argument("--fine-spacing", type=float)
    ap.add_argument("--fine-post", type=float)
    a = ap.parse_args(argv)

    def run():
        dense = [tuple(float(x) for x in s.split(":")) for s in a.dense.split(",") if s]
        if any(len(d) != 2 or d[1] <= d[0] for d in dense):
            raise ValueError(f"dense spans are T0:T1 with T1 > T0: {a.dense}")
        try:
            columns = waves.read_wrdata(a.file)
        except OSError as err:
            raise ValueError(str(err)) from err
        w = pace_windows(columns, a.vdd, dense, a.pre, a.post, a.share, a.post_fall)
        if (a.fine_spacing is None) != (a.fine_post is None):
            raise ValueError("--fine-spacing and --fine-post go together")
        if a.fine_spacing is None:
            pts = pace_points(w, a.spacing)
        else:
            if not 0 < a.fine_spacing < a.spacing or not 0 < a.fine_post:
                raise ValueError("the fine grid needs 0 < fine spacing < spacing and a fine post > 0")
            fine = pace_windows(columns, a.vdd, dense, a.pre, a.fine_post, a.share, a.fine_post)
            pts = pace_points_graded(w, fine, a.spacing, a.fine_spacing)
        with open(a.out, "w") as handle:
            handle.write("".join(f"{x:.6e}\n" for x in pts))
        return {"pace_windows": len(w), "pace_paced_ns": sum(b - a for a, b in w) * 1e9,
                "pace_points": len(pts)}

    return waves.report("measure.loop", a.file, run)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["pace"]:
        return pace_main(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("file")
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--fref", type=float, default=250e6)
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--prefix", default="")
    ap.add_argument("--before", type=float)
    ap.add_argument("--step-at", type=float)
    ap.add_argument("--step-s", type=float)
    for name in ("icp", "kvco", "r1", "c1", "c2"):
        ap.add_argument(f"--{name}", type=float)
    a = ap.parse_args(argv)

    def run():
        c = waves.read_wrdata(a.file)
        before = a.before if a.before is not None else a.step_at
        out = analyse(c, a.n, a.fref, a.vdd, before=before)
        if a.step_at is not None and out["locked"]:
            p = {"icp_a": a.icp, "kvco_hz_per_v": a.kvco, "n": a.n, "r1_ohm": a.r1,
                 "c1_f": a.c1, "c2_f": a.c2, "fref_hz": a.fref}
            if any(v is None for v in p.values()) or a.step_s is None:
                raise ValueError("the step needs --step-s, --icp, --kvco, --r1, --c1 and --c2")
            out.update(step_figures(c, a.vdd, a.step_at, a.step_s,
                                    out["static_phase_error_ps"] * 1e-12, p))
        return out

    return waves.report("measure.loop", a.file, run, a.prefix)


if __name__ == "__main__":
    sys.exit(main())
