"""Impulse sensitivity of the ring from charge kicks, and the phase noise it predicts."""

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
        # the after-line keeps the period of the before-line: its offset is the mean residual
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
    corner f1f: white part in2 Gamma_rms^2 / (2 q_max^2 dw^2) a node, times (1 + f_1/f^3 / df)."""
    dw = 2.0 * math.pi * df_hz
    white = nodes * in2 * gamma_rms ** 2 / (2.0 * q_max ** 2 * dw ** 2)
    corner = f1f_hz * (gamma_dc / gamma_rms) ** 2
    return 10.0 * math.log10(white * (1.0 + corner / df_hz)), corner


def fom_db(l_dbc_hz, f0_hz, df_hz, power_w):
    """FoM = L(df) - 20 log(f0/df) + 10 log(P / 1 mW): lower is better."""
    return l_dbc_hz - 20.0 * math.log10(f0_hz / df_hz) + 10.0 * math.log10(power_w / 1e-3)


def white_and_corner(freq, in2):
    """White level (the spectrum's top decade, median) and flicker corner (where the 1/f
    part, fitted at the lowest point, equals it) of a current-noise spectrum."""
    freq = np.asarray(freq, float)
    in2 = np.asarray(in2, float)
    if len(freq) < 3 or not np.all(np.isfinite(in2)) or np.any(in2 <= 0):
        raise ValueError("noise spectrum empty or not positive")
    top = freq >= freq[-1] / 10.0
    white = float(np.median(in2[top]))
    excess = max(in2[0] - white, 0.0)
    return white, excess * freq[0] / white


def read_params(path):
    """`name = value` lines the bench writes (q_max_c, f0 hint, power, ...)."""
    out = {}
    with open(path) as handle:
        for line in handle:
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


def measure(run_dir, edge="rise"):
    """Figures of a run folder: isf_q1.txt/isf_q2.txt (v(p0)-v(n0)), their *_kicks.txt,
    isf_params.txt (q_max_c, nodes, power_w) and noise_*.txt (freq, A^2/Hz)."""
    p = read_params(os.path.join(run_dir, "isf_params.txt"))
    q_max = p["q_max_c"]
    res = {}
    per_q = []
    for tag in ("q1", "q2"):
        edges = edges_of(os.path.join(run_dir, f"isf_{tag}.txt"), edge)
        kt, kq = read_kicks(os.path.join(run_dir, f"isf_{tag}_kicks.txt"))
        x, g, period = gamma(edges, kt, kq, q_max)
        per_q.append((x, g, period, isf_figures(x, g)))
        np.savetxt(os.path.join(run_dir, f"gamma_{tag}.txt"), np.column_stack([x, g]),
                   header="x_cycles gamma", fmt="%.6g")
    x, g, period, fig = per_q[0]
    res.update(fig)
    res["gamma_rms_q2"] = per_q[1][3]["gamma_rms"]
    res["isf_charge_agreement_pct"] = charge_agreement_pct(fig["gamma_rms"], res["gamma_rms_q2"])
    res["q_max_c"] = q_max
    res["f0_hz"] = 1.0 / period
    res["power_w"] = p["power_w"]
    nz = np.loadtxt(os.path.join(run_dir, "noise_p0.txt"), ndmin=2)
    white, f1f = white_and_corner(nz[:, 0], nz[:, 1])
    res["in2_white_a2_per_hz"] = white
    res["device_flicker_corner_mhz"] = f1f / 1e6
    L, corner = phase_noise_dbc_hz(white, fig["gamma_rms"], fig["gamma_dc"], q_max,
                                   int(p["nodes"]), f1f, 1e6)
    res["flicker_corner_mhz"] = corner / 1e6
    res["L_1mhz_dbc_hz"] = L
    res["fom_estimate_db"] = fom_db(L, res["f0_hz"], 1e6, p["power_w"])
    return res


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: isf.py RUN_DIR", file=sys.stderr)
        return 2
    res = measure(argv[0])
    print("# phase noise, flicker corner and FoM: estimates (ISF x .noise; ngspice devices are "
          "silent in transient)")
    for k, v in res.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
