"""Ring impulse sensitivity and phase noise"""

import math
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waves  # noqa: E402

K_BOLTZ = 1.380649e-23
# edges used each side of a kick, and edges skipped after it while the phase settles
FIT_EDGES = 3
SETTLE_EDGES = 2


def read_kicks(path):
    """Kick times and charges, one `t q` pair a line ('#' starts a comment)."""
    rows = []
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 2:
                raise ValueError(f"{path}: kick line '{line}' is not 't q'")
            rows.append([float(parts[0]), float(parts[1])])
    if not rows:
        raise ValueError(f"{path}: no kicks")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: kick times not finite and increasing")
    return data[:, 0], data[:, 1]


def _line(n, t):
    """Least-squares t = a + T n."""
    T, a = np.polyfit(n, t, 1)
    return a, T


def phase_shifts(edges, kick_times):
    """Phase (x, in cycles after the edge before the kick) and phase shift (rad, positive
    when the edges come earlier) of every kick, and the unkicked period.

    Each kick: a line through the FIT_EDGES edges before it, another through FIT_EDGES edges
    that start SETTLE_EDGES edges after it; their gap at the kick's edge index, over the
    period before the kick, is the shift."""
    edges = np.asarray(edges, float)
    if len(edges) < 2 * FIT_EDGES + SETTLE_EDGES + 1:
        raise ValueError(f"{len(edges)} edges: too few to measure a kick")
    xs, dphis, periods = [], [], []
    for k, tk in enumerate(kick_times):
        i = int(np.searchsorted(edges, tk))          # first edge after the kick
        nxt = kick_times[k + 1] if k + 1 < len(kick_times) else np.inf
        prv = kick_times[k - 1] if k > 0 else -np.inf
        before = np.arange(i - FIT_EDGES, i)
        after = np.arange(i + SETTLE_EDGES, i + SETTLE_EDGES + FIT_EDGES)
        if before[0] < 0 or after[-1] >= len(edges):
            raise ValueError(f"kick at {tk:.4g} s: not enough edges around it")
        if edges[before[0]] <= prv or edges[after[-1]] >= nxt:
            raise ValueError(f"kick at {tk:.4g} s: kicks too close for the phase to settle")
        a0, T0 = _line(before, edges[before])
        a0 = float(a0)
        # Keep the before-line's period after the kick, so the offset is the mean residual.
        a1 = float(np.mean(edges[after] - T0 * after))
        dt = a1 - a0                                  # later edges: dt > 0
        xs.append(((tk - edges[i - 1]) / T0) % 1.0)
        dphis.append(-2.0 * math.pi * dt / T0)
        periods.append(T0)
    return np.array(xs), np.array(dphis), float(np.median(periods))


def gamma(edges, kick_times, kick_q, q_max):
    """Gamma(x) = dphi * q_max / q, sorted by x, and the unkicked period."""
    x, dphi, period = phase_shifts(edges, kick_times)
    if q_max <= 0 or np.any(np.asarray(kick_q) == 0):
        raise ValueError("q_max and every kick's charge must be non-zero")
    g = dphi * q_max / np.asarray(kick_q, float)
    order = np.argsort(x)
    return x[order], g[order], period


def drift_corrected(edges, ref_edges, times):
    """Edges and kick times of a kicked run put on the time axis of its unkicked reference
    run's straight line: every time minus the reference's departure from its line there (at
    an edge, the departure of the reference edge of the same index; both runs start alike, so
    edge n of one pairs with edge n of the other). The reference's drift is then gone from the
    edges, and each kick keeps its place between them."""
    edges = np.asarray(edges, float)
    ref = np.asarray(ref_edges, float)
    n = min(len(edges), len(ref))
    if n < 2 * FIT_EDGES + SETTLE_EDGES + 1:
        raise ValueError(f"{n} paired edges: too few to measure a kick")
    edges, ref = edges[:n], ref[:n]
    k = np.arange(n)
    T, a = np.polyfit(k, ref, 1)
    if np.any(np.abs(edges - ref) > 0.25 * T):
        raise ValueError("kicked and reference edges do not pair (runs not alike)")
    departure = ref - (a + T * k)
    return edges - departure, np.asarray(times, float) - np.interp(times, ref, departure)


def cycle_mean(x, y):
    """Mean over one cycle of y(x) sampled at sorted x in [0, 1), trapezoids closed
    periodically (uneven spacing is weighted)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    xc = np.concatenate([x, [x[0] + 1.0]])
    yc = np.concatenate([y, [y[0]]])
    return float(np.sum(0.5 * (yc[1:] + yc[:-1]) * np.diff(xc)))


def isf_figures(x, g):
    """Gamma_rms (rms over the cycle, its mean included), Gamma_dc (the mean, c0/2) and
    their ratio."""
    rms = math.sqrt(cycle_mean(x, g * g))
    dc = cycle_mean(x, g)
    return {"gamma_rms": rms, "gamma_dc": dc, "gamma_dc_ratio": abs(dc) / rms}


def charge_agreement_pct(rms1, rms2):
    return 100.0 * abs(rms1 - rms2) / (0.5 * (rms1 + rms2))


def phase_noise_dbc_hz(in2, gamma_rms, gamma_dc, q_max, nodes, f1f_hz, df_hz):
    """L(df) of `nodes` alike nodes, each with white current noise in2 (A^2/Hz) and flicker
    corner f1f: white part in2 Gamma_rms^2 / (2 q_max^2 dw^2) a node, times (1 + f_1/f^3 / df),
    with the 1/f^3 corner f1f (Gamma_dc / Gamma_rms)^2 (lecture notes, lecture 39, "LTV Model"
    and "Flicker Noise"). The nodes' noise adds in power, as from uncorrelated sources."""
    dw = 2.0 * math.pi * df_hz
    white = nodes * in2 * gamma_rms ** 2 / (2.0 * q_max ** 2 * dw ** 2)
    corner = f1f_hz * (gamma_dc / gamma_rms) ** 2
    return 10.0 * math.log10(white * (1.0 + corner / df_hz)), corner


def fom_db(l_dbc_hz, f0_hz, df_hz, power_w):
    """FoM = L(df) - 20 log(f0/df) + 10 log(P / 1 mW): lower is better."""
    return l_dbc_hz - 20.0 * math.log10(f0_hz / df_hz) + 10.0 * math.log10(power_w / 1e-3)


def white_and_corner(freq, in2, band=None):
    """White level and flicker corner of a current-noise spectrum. The white level is the
    median over `band` (Hz, low and high; default the spectrum's top decade); the corner is
    where the 1/f part, fitted at the lowest point, equals it."""
    freq = np.asarray(freq, float)
    in2 = np.asarray(in2, float)
    if len(freq) < 3 or not np.all(np.isfinite(in2)) or np.any(in2 <= 0):
        raise ValueError("noise spectrum empty or not positive")
    if band is None:
        band = (freq[-1] / 10.0, freq[-1])
    sel = (freq >= band[0]) & (freq <= band[1])
    if not np.any(sel):
        raise ValueError(f"no noise point between {band[0]:.3g} and {band[1]:.3g} Hz")
    white = float(np.median(in2[sel]))
    excess = max(in2[0] - white, 0.0)
    return white, excess * freq[0] / white


def periodic_at(x, g, xq):
    """Gamma(xq) by linear interpolation of the sorted samples g(x), periodic in one cycle."""
    return np.interp(np.asarray(xq, float) % 1.0, x, g, period=1.0)


def cyclostationary_in2(x, g, xb, in2b):
    """Gamma_rms^2 times the cycle-mean noise, with the noise's variation over the cycle kept:
    the mean over the bias points xb of Gamma(xb)^2 in2(xb). Returns (that, mean in2)."""
    gb = periodic_at(x, g, xb)
    in2b = np.asarray(in2b, float)
    return float(np.mean(gb * gb * in2b)), float(np.mean(in2b))


def charge_swing(v, c):
    """q_max: the charge a whole swing moves onto the node, the integral of C(v) dv from the
    lowest to the highest bias point (C between points linear in v, the points sorted by v)."""
    v = np.asarray(v, float)
    c = np.asarray(c, float)
    if len(v) < 2 or np.any(c <= 0) or not np.all(np.isfinite(c)):
        raise ValueError("node capacitance missing or not positive")
    order = np.argsort(v)
    v, c = v[order], c[order]
    if v[-1] - v[0] <= 0:
        raise ValueError("no swing between the bias points")
    return float(np.sum(0.5 * (c[1:] + c[:-1]) * np.diff(v)))


def read_params(path):
    """`name = value` lines the bench writes (nodes, vdd, ...)."""
    out = {}
    with open(path) as handle:
        for line in handle:
            line = line.split("#", 1)[0]
            if "=" in line:
                k, v = line.split("=", 1)
                out[k.strip()] = float(v)
    return out


def edges_of(path, edge="rise"):
    w = waves.read_wrdata(path)
    names = [n for n in w if n != "time"]
    if len(names) != 1:
        raise ValueError(f"{path}: expected one signal, found {names}")
    return waves.crossings(w["time"], w[names[0]], 0.0, edge)


def frequencies(path, start):
    """Frequency of every signal of a wrdata file, from its rising zero crossings after
    `start`: {name: Hz}."""
    w = waves.read_wrdata(path)
    out = {}
    for name in [n for n in w if n != "time"]:
        out[name] = waves.frequency(w["time"], w[name], 0.0, start)
    return out


RING = ("v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(n0)", "v(n1)", "v(n2)", "v(n3)")


def bias_points(ref, count):
    """`count` bias points spread over the last whole cycle of the reference run (a dict of
    columns: time, v(p0)-v(n0) and the eight ring nodes): rows of x (cycles after the rising
    edge), t and the eight node voltages."""
    t = ref["time"]
    e = waves.crossings(t, ref["v(p0)-v(n0)"], 0.0, "rise")
    if len(e) < 3:
        raise ValueError("reference run: fewer than three rising edges")
    t0, t1 = e[-2], e[-1]
    rows = []
    for j in range(count):
        x = (j + 0.5) / count
        tj = t0 + x * (t1 - t0)
        rows.append([x, tj] + [float(np.interp(tj, t, ref[n])) for n in RING])
    return np.array(rows)


def read_noise(path):
    """A noise spectrum the bench writes: frequency (Hz) and i_n^2/df (A^2/Hz)."""
    w = waves.read_wrdata(path)
    names = [n for n in w if n != "time"]
    if len(names) != 1:
        raise ValueError(f"{path}: expected one spectrum, found {names}")
    return w["time"], w[names[0]]


def read_cnode(path):
    """Node capacitance (F) at each bias point: `k c` a line."""
    rows = np.loadtxt(path, ndmin=2)
    if rows.shape[1] != 2:
        raise ValueError(f"{path}: lines are not 'k c'")
    return rows[np.argsort(rows[:, 0]), 1]


def reference(run_dir, edge="rise"):
    """Figures of the unkicked reference run isf_ref.txt: its edges, f0 and power from the
    first kick on, the ring node's swing, and the ring current."""
    ref = waves.read_wrdata(os.path.join(run_dir, "isf_ref.txt"))
    for n in ("v(p0)-v(n0)", "i(vmr)", "v(vrr)") + RING:
        if n not in ref:
            raise ValueError(f"isf_ref.txt: no column {n}")
    t = ref["time"]
    edges = waves.crossings(t, ref["v(p0)-v(n0)"], 0.0, edge)
    kt, _ = read_kicks(os.path.join(run_dir, "isf_q1_kicks.txt"))
    e = edges[edges >= kt[0]]
    if len(e) < 3:
        raise ValueError("reference run: too few edges after the first kick")
    f0 = float((len(e) - 1) / (e[-1] - e[0]))
    m = (t >= e[0]) & (t <= e[-1])
    tm = t[m]
    p = ref["v(vrr)"][m] * ref["i(vmr)"][m]
    power = float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(tm)) / (tm[-1] - tm[0]))
    last = (t >= edges[-2]) & (t <= edges[-1])
    swing = float(np.ptp(ref["v(p0)"][last]))
    current = power / float(np.mean(ref["v(vrr)"][m]))
    tail = t >= edges[-5] if len(edges) >= 5 else t >= edges[0]
    rise, fall = edge_times(t[tail], ref["v(p0)"][tail])
    return edges, f0, power, current, swing, rise, fall


def edge_times(t, v):
    """20-80 % rise and fall times of a node, levels from its low and high over the samples
    given, each the mean over the last four edges."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    lo, hi = float(np.min(v)), float(np.max(v))
    if not hi - lo > 0:
        raise ValueError("node does not swing")
    v20, v80 = lo + 0.2 * (hi - lo), lo + 0.8 * (hi - lo)
    out = []
    for edge in ("rise", "fall"):
        a = waves.crossings(t, v, v20 if edge == "rise" else v80, edge)
        b = waves.crossings(t, v, v80 if edge == "rise" else v20, edge)
        d = []
        for x in a[-4:]:
            later = b[b > x]
            if len(later):
                d.append(later[0] - x)
        if not d:
            raise ValueError(f"no {edge} edge to time")
        out.append(float(np.mean(d)))
    return tuple(out)


def q_max_of(run_dir):
    """q_max from the bias points' p0 voltages and node capacitances."""
    bp = np.loadtxt(os.path.join(run_dir, "bias_points.txt"), ndmin=2)
    cn = read_cnode(os.path.join(run_dir, "cnode.txt"))
    if len(cn) != len(bp):
        raise ValueError(f"{len(cn)} node capacitances for {len(bp)} bias points")
    return charge_swing(bp[:, 2], cn), bp


def measure(run_dir, edge="rise", write=False):
    """Figures of a run folder: isf_ref.txt (the unkicked reference run), isf_q1.txt and
    isf_q2.txt (v(p0)-v(n0) of the kicked runs), their *_kicks.txt, bias_points.txt, cnode.txt,
    noise_<k>.txt (one a bias point) and isf_params.txt (nodes, vdd, white_lo_hz,
    white_hi_hz). With `write`, Gamma(x) of each run goes to gamma_<run>.txt there."""
    p = read_params(os.path.join(run_dir, "isf_params.txt"))
    ref_edges, f0, power, current, swing, rise, fall = reference(run_dir, edge)
    q_max, bp = q_max_of(run_dir)

    res = {}
    per_q = []
    for tag in ("q1", "q2"):
        kt, kq = read_kicks(os.path.join(run_dir, f"isf_{tag}_kicks.txt"))
        edges = edges_of(os.path.join(run_dir, f"isf_{tag}.txt"), edge)
        edges, kt = drift_corrected(edges, ref_edges, kt)
        x, g, _ = gamma(edges, kt, kq, q_max)
        per_q.append((x, g, isf_figures(x, g)))
        if write:
            np.savetxt(os.path.join(run_dir, f"gamma_{tag}.txt"), np.column_stack([x, g]),
                       header="x_cycles gamma", fmt="%.6g")
    x, g, fig = per_q[0]
    res.update(fig)
    res["gamma_rms_q2"] = per_q[1][2]["gamma_rms"]
    res["gamma_dc_q2"] = per_q[1][2]["gamma_dc"]
    res["isf_charge_agreement_pct"] = charge_agreement_pct(fig["gamma_rms"], res["gamma_rms_q2"])
    res["q_max_c"] = q_max
    res["c_node_f"] = q_max / swing
    res["swing_v"] = swing
    res["f0_hz"] = f0
    res["power_w"] = power
    res["power_vdd_w"] = current * p["vdd"]
    res["p0_rise_ps"] = rise * 1e12
    res["p0_fall_ps"] = fall * 1e12

    # node noise: white level and flicker corner of each bias point, then their cycle means
    band = (p["white_lo_hz"], p["white_hi_hz"])
    whites, spectra = [], []
    for k in range(len(bp)):
        fr, in2 = read_noise(os.path.join(run_dir, f"noise_{k}.txt"))
        whites.append(white_and_corner(fr, in2, band)[0])
        spectra.append(in2)
    white, f1f = white_and_corner(fr, np.mean(spectra, axis=0), band)
    res["in2_per_hz"] = white
    res["device_flicker_corner_hz"] = f1f
    nodes = int(p["nodes"])
    L, corner = phase_noise_dbc_hz(white, fig["gamma_rms"], fig["gamma_dc"], q_max, nodes, f1f, 1e6)
    res["flicker_corner_hz"] = corner
    res["flicker_corner_mhz"] = corner / 1e6
    res["l_1mhz_dbc_hz"] = L
    g2in2, mean_in2 = cyclostationary_in2(x, g, bp[:, 0], whites)
    Lc, _ = phase_noise_dbc_hz(g2in2 / fig["gamma_rms"] ** 2, fig["gamma_rms"], fig["gamma_dc"],
                               q_max, nodes, f1f, 1e6)
    res["l_1mhz_cyclostationary_dbc_hz"] = Lc
    res["vco_fom_estimate_db"] = fom_db(L, f0, 1e6, power)
    res["vco_fom_estimate_vdd_db"] = fom_db(L, f0, 1e6, res["power_vdd_w"])
    bad = [k for k, v in res.items() if not math.isfinite(v)]
    if bad:
        raise ValueError(f"figures not finite: {bad}")
    return res


def plot(run_dir, png, title):
    """Gamma(x) of both charges and the node's white noise at the bias points."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = read_params(os.path.join(run_dir, "isf_params.txt"))
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for tag, mark in (("q1", "o"), ("q2", "x")):
        x, g = np.loadtxt(os.path.join(run_dir, f"gamma_{tag}.txt"), ndmin=2).T
        ax.plot(x, g, mark + "-", ms=4, lw=0.8, label=f"Gamma, kicks {tag}")
    ax.axhline(0, color="0.6", lw=0.5)
    ax.set_xlabel("x, cycles after the rising edge of p0 - n0")
    ax.set_ylabel("Gamma of p0")
    bp = np.loadtxt(os.path.join(run_dir, "bias_points.txt"), ndmin=2)
    white = [white_and_corner(*read_noise(os.path.join(run_dir, f"noise_{k}.txt")),
                              (p["white_lo_hz"], p["white_hi_hz"]))[0] for k in range(len(bp))]
    ax2 = ax.twinx()
    ax2.plot(bp[:, 0], np.array(white) * 1e22, "s", color="C3", ms=4, label="i_n^2/df")
    ax2.set_ylabel("i_n^2/df of p0, 1e-22 A^2/Hz", color="C3")
    ax2.set_ylim(bottom=0)
    ax.legend(loc="lower left", fontsize=8)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 3 and argv[0] == "--freqs":
            for name, f in frequencies(argv[1], float(argv[2])).items():
                print(f"{name} = {f:.9g}")
            return 0
        if len(argv) == 3 and argv[0] == "--points":
            ref = waves.read_wrdata(os.path.join(argv[1], "isf_ref.txt"))
            rows = bias_points(ref, int(argv[2]))
            np.savetxt(os.path.join(argv[1], "bias_points.txt"), rows, fmt="%.9g",
                       header="x t " + " ".join(RING))
            for r in rows:
                print(" ".join(f"{v:.9g}" for v in r))
            return 0
        if len(argv) == 4 and argv[0] == "--plot":
            plot(argv[1], argv[2], argv[3])
            return 0
        if len(argv) == 2 and argv[0] == "--qmax":
            print(f"q_max_c = {q_max_of(argv[1])[0]:.9g}")
            return 0
        if len(argv) != 1:
            print("usage: isf.py RUN_DIR | --freqs FILE START | --points RUN_DIR COUNT | "
                  "--qmax RUN_DIR | --plot RUN_DIR PNG TITLE", file=sys.stderr)
            return 2
        res = measure(argv[0], write=True)
    except (OSError, ValueError, KeyError) as err:
        print(f"isf: {err}", file=sys.stderr)
        return 2
    print("# Gamma from charge kicks in transient runs (schematic); phase noise, flicker corner "
          "and FoM are estimates from these sensitivities and .noise device noise (ngspice "
          "devices are silent in transient)")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
