"""Model parameters from the model bench"""

import argparse
import json
import math
import os
import re
import sys

import numpy as np

from measure import waves

K_BOLTZ = 1.380649e-23
_trapz = getattr(np, "trapezoid", None) or np.trapz


def csv_floats(text):
    return [float(x) for x in text.split(",") if x.strip()]


def pick_bands(codes, freqs, targets):
    """The band whose frequency at vpre lies nearest each target. The bank adds capacitance in
    equal steps, so the period is close to linear in the code: 1/f is interpolated between the
    scanned codes, then rounded to the nearest code."""
    order = np.argsort(codes)
    codes = np.asarray(codes, float)[order]
    period = 1 / np.asarray(freqs, float)[order]
    if len(codes) < 2 or np.any(np.diff(codes) <= 0) or np.any(np.diff(period) <= 0):
        raise ValueError("scan must rise in code and fall in frequency")
    out = []
    for f in targets:
        k = np.interp(1 / f, period, codes)
        out.append(int(min(codes[-1], max(codes[0], round(float(k))))))
    return out


def kvco(levels, freqs):
    """df/dvctrl at each level: centred differences inside, one-sided at the ends."""
    v = np.asarray(levels, float)
    f = np.asarray(freqs, float)
    if len(v) < 3 or len(v) != len(f) or np.any(np.diff(v) <= 0):
        raise ValueError("need three or more rising levels, one frequency each")
    return np.gradient(f, v, edge_order=2)


def read_cring(path, levels, fac=100e6):
    """C = Im(I) / (2 pi f) for each level's source (wrdata of ac: f, re, im per vector)."""
    row = np.loadtxt(path, ndmin=2)[0]
    if len(row) != 3 * len(levels):
        raise ValueError(f"{path}: {len(row)} columns for {len(levels)} levels")
    im = row[2::3]
    c = np.abs(im) / (2 * math.pi * fac)
    if np.any(c <= 0) or np.any(c > 10e-12):
        raise ValueError(f"{path}: capacitance out of range {c}")
    return c


def read_lpf(text):
    """R1, C1, C2 of the loop filter at rfac = cfac = 1, from its subcircuit."""
    m = re.search(r"\.subckt\s+lpf\b(.*?)\.ends", text, re.S | re.I)
    if not m:
        raise ValueError("no lpf subcircuit")
    body = m.group(1)
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}
    out = {}
    for name in ("R1", "C1", "C2"):
        mm = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([0-9.]+)(meg|[fpnumk]?)\s*\*\s*[rc]fac\s*\}}",
                       body, re.M | re.I)
        if not mm:
            raise ValueError(f"lpf: no {name} of the form {{value*fac}}")
        out[name] = float(mm.group(1)) * scale[mm.group(2).lower()]
    return out["R1"], out["C1"], out["C2"]


def read_kvreg(path, vdd_level=0.0):
    """Supply gain from the two-step vreg run: frequency in each step's second half."""
    w = waves.read_wrdata(path)
    t = w["time"]
    sig = [k for k in w if k != "time" and "vreg" not in k][0]
    edges = waves.crossings(t, w[sig], 0.0, "rise")
    vreg = w[[k for k in w if "vreg" in k][0]]
    half = t[-1] / 2
    out = []
    for a, b in ((0.3 * half, half), (half + 0.3 * half, 2 * half)):
        e = edges[(edges > a) & (edges < b)]
        if len(e) < 3:
            raise ValueError(f"{path}: ring does not oscillate in {a:.3g}..{b:.3g} s")
        out.append(((len(e) - 1) / (e[-1] - e[0]), float(np.mean(vreg[(t > a) & (t < b)]))))
    (f1, v1), (f2, v2) = out
    if v2 == v1:
        raise ValueError("vreg did not step")
    return (f2 - f1) / (v2 - v1), 0.5 * (f1 + f2)


def pump_figures(path, levels, vdd, tper, t0, offs, delta=50e-12):
    """Icp (up, down and their mean), the detector-and-pump delay and the on time in lock.

    Charge of each reference cycle into vctrl (the held source's current, negated); the
    current's gain per second of error from the cycles at +-delta against zero; the delay
    from the ref edge to the centroid of the extra charge, less half the error; the on time
    from the up pulse's width at zero error."""
    w = waves.read_wrdata(path)
    t = w["time"]
    ref = waves.crossings(t, w["v(ref)"], vdd / 2, "rise")
    need = {0.0, delta, -delta}
    if not need <= set(offs) or len(ref) < len(offs):
        raise ValueError(f"{path}: the cycles {sorted(need)} or their ref edges are missing")
    grid = np.arange(0, tper, 0.25e-12)
    # Require the run to reach the last cycle's end, because np.interp would hold the last value
    # beyond it. Each cycle is read from 0.5 ns before its ref edge for one period.
    if t[-1] < t0 + (len(offs) - 1) * tper - 0.5e-9 + grid[-1]:
        raise ValueError(f"{path}: ends at {t[-1]:.4g} s, before the last cycle's end")
    out = {"icp_a": [], "icp_up_a": [], "icp_dn_a": [], "td_pd_s": [], "t_on_s": []}
    for vc in levels:
        k = vc.strip().replace(".", "")      # the deck's names, from the level as written
        col = f"i(vc{k})"
        if col not in w:
            raise ValueError(f"{path}: no {col}")
        i = w[col]                           # into the held source: the pump's current into vctrl
        cycles = {}
        for j, o in enumerate(offs):
            if o in cycles and o == 0.0:
                continue                     # of two zero cycles, the last is the reference
            g = t0 + j * tper - 0.5e-9 + grid
            cycles[o] = (g - (t0 + j * tper), np.interp(g, t, i), ref[j])
        # take the last zero cycle as reference
        j0 = [j for j, o in enumerate(offs) if o == 0.0][-1]
        g0 = t0 + j0 * tper - 0.5e-9 + grid
        x0, i0 = g0 - (t0 + j0 * tper), np.interp(g0, t, i)
        q0 = _trapz(i0, x0)
        up = (_trapz(cycles[delta][1], x0) - q0) / delta
        dn = (_trapz(cycles[-delta][1], x0) - q0) / -delta
        if up <= 0 or dn <= 0:
            raise ValueError(f"vctrl {vc}: charge of the wrong sign (up {up:.3g}, down {dn:.3g} A)")
        delays = []
        for o in (delta, -delta):
            x, ii, tr = cycles[o]
            extra = ii - i0
            centroid = _trapz(extra * x, x) / _trapz(extra, x)
            ref_edge = tr - (t0 + offs.index(o) * tper)
            delays.append(centroid - ref_edge - o / 2)
        up_pulse = w[f"v(up{k})"]
        j = j0
        seg = (t > t0 + j * tper - 0.5e-9) & (t < t0 + (j + 1) * tper - 0.5e-9)
        r = waves.crossings(t[seg], up_pulse[seg], vdd / 2, "rise")
        fl = waves.crossings(t[seg], up_pulse[seg], vdd / 2, "fall")
        if len(r) < 1 or len(fl) < 1 or fl[0] <= r[0]:
            raise ValueError(f"vctrl {vc}: no up pulse at zero error")
        out["icp_up_a"].append(up)
        out["icp_dn_a"].append(dn)
        out["icp_a"].append(0.5 * (up + dn))
        out["td_pd_s"].append(float(np.mean(delays)))
        out["t_on_s"].append(fl[0] - r[0])
    return out


# the pump's noise deck reads its current as the voltage across this noiseless resistor
PUMP_NOISE_R_OHM = 1e3


def pump_current_noise(onoise_v):
    """The pump's current noise (A^2/Hz) from the noise voltage (V/rtHz) across PUMP_NOISE_R_OHM."""
    return (np.asarray(onoise_v, float) / PUMP_NOISE_R_OHM) ** 2


def read_bias_fm(path, spectrum_path):
    """The heads' noise as FM: df/dI of the running ring and the frequency it was read at
    (`name = value` lines), and the whole head current's noise (f, A^2/Hz)."""
    vals = {}
    with open(path) as handle:
        for line in handle:
            if "=" in line and not line.lstrip().startswith("#"):
                k, v = line.split("=", 1)
                vals[k.strip()] = float(v)
    for k in ("df_di_hz_per_a", "df_di_f_hz"):
        if k not in vals or not math.isfinite(vals[k]) or vals[k] <= 0:
            raise ValueError(f"{path}: no positive {k}")
    data = noise_spectrum(spectrum_path)
    if np.any(data[:, 1] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{spectrum_path}: head noise not positive on rising frequencies")
    return {"df_di_hz_per_a": vals["df_di_hz_per_a"], "df_di_f_hz": vals["df_di_f_hz"],
            "control_gm_a_per_v": vals.get("control_gm_a_per_v", math.nan),
            "f_hz": data[:, 0].tolist(), "head_a2_per_hz": data[:, 1].tolist()}


def noise_spectrum(path, columns=2):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: garbled or short noise spectrum")
    return data


def detector_sigma(path, slew_v_per_s, stages):
    """Timing noise of the detector: the input stage's output noise integrated over its band,
    over the slew at that node, for each of `stages` alike stages, both inputs (ref, fb)."""
    data = noise_spectrum(path, 4)
    f, onoise = data[:, 0], data[:, 1]
    sigma_v = math.sqrt(_trapz(onoise ** 2, f))
    return math.sqrt(2 * stages) * sigma_v / slew_v_per_s, sigma_v


def edge_slew(path, node, vdd):
    """Slew of the first rising edge of `node`, 20 to 80 % of vdd (V/s)."""
    w = waves.read_wrdata(path)
    t, v = w["time"], w[node]
    lo = waves.crossings(t, v, 0.2 * vdd, "rise")
    hi = waves.crossings(t, v, 0.8 * vdd, "rise")
    if len(lo) < 1 or len(hi) < 1 or hi[0] <= lo[0]:
        raise ValueError(f"{path}: no rising edge of {node}")
    return 0.6 * vdd / (hi[0] - lo[0])


def collect(a):
    levels = csv_floats(a.levels)
    offs = csv_floats(a.offs)
    d = a.dir
    p = {"fref_hz": a.fref, "vdd": a.vdd, "levels_v": levels,
         "lpf_nominal": {"r1_ohm": a.r1, "c1_f": a.c1, "c2_f": a.c2},
         "rfac": a.rfac, "cfac": a.cfac}
    # pump at fewer levels (its gain moves little), interpolated onto the ring's
    pump_levels = csv_floats(a.pump_levels)
    pump = pump_figures(os.path.join(d, "pump.txt"), a.pump_levels.split(","), a.vdd, a.tper, a.t0, offs)
    p["pump_levels_v"] = pump_levels
    p["pump_measured"] = pump
    for k, v in pump.items():
        p[k] = np.interp(levels, pump_levels, v).tolist()
    p["c_ring_f"] = read_cring(os.path.join(d, "cring.txt"), levels).tolist()
    f = csv_floats(a.f)
    vreg = csv_floats(a.vreg)
    if len(f) != len(a.band) * len(levels) or len(vreg) != len(f):
        raise ValueError("one frequency and vreg per band and level needed")
    p["bands"] = {}
    for k, item in enumerate(a.band):
        n, band = (int(x) for x in item.split(":"))
        fk = f[k * len(levels):(k + 1) * len(levels)]
        p["bands"][str(n)] = {"band": band, "f_hz": fk, "kvco_hz_per_v": kvco(levels, fk).tolist(),
                              "vreg_v": vreg[k * len(levels):(k + 1) * len(levels)]}
    p["scan"] = {"codes": csv_floats(a.scan_codes), "f_hz": csv_floats(a.scan_f)}
    out = {"icp_ua_vpre": p["icp_a"][len(levels) // 2] * 1e6,
           "td_pd_ps": float(np.mean(p["td_pd_s"])) * 1e12}
    if a.loop_only:
        with open(os.path.join(d, "params.json"), "w") as handle:
            json.dump(p, handle, indent=1)
        return out
    p["kvreg_hz_per_v"], p["kvreg_f_hz"] = read_kvreg(os.path.join(d, "kvreg.txt"))
    p["bias_fm"] = read_bias_fm(os.path.join(d, "bias_fm.txt"), os.path.join(d, "head_noise.txt"))
    pump = noise_spectrum(os.path.join(d, "noise_pump.txt"))
    r1 = noise_spectrum(os.path.join(d, "noise_r1.txt"))
    reg = noise_spectrum(os.path.join(d, "noise_reg.txt"))
    p["noise"] = {"f_hz": pump[:, 0].tolist(),
                  "pump_a2_per_hz": pump_current_noise(pump[:, 1]).tolist(),
                  "r1_v2_per_hz": np.interp(pump[:, 0], r1[:, 0], r1[:, 1] ** 2).tolist(),
                  "vreg_v2_per_hz": np.interp(pump[:, 0], reg[:, 0], reg[:, 1] ** 2).tolist()}
    slew = edge_slew(os.path.join(d, "pump.txt"), "v(ref)", a.vdd)
    p["detector_stages"] = DETECTOR_STAGES
    p["detector_sigma_s"], p["detector_sigma_v"] = detector_sigma(
        os.path.join(d, "noise_pfd.txt"), slew * DETECTOR_GAIN_SLEW, DETECTOR_STAGES)
    with open(os.path.join(d, "params.json"), "w") as handle:
        json.dump(p, handle, indent=1)
    out["kvreg_ghz_per_v"] = p["kvreg_hz_per_v"] / 1e9
    return out


# Detector path: two input inverters, the set NAND3 and the output latch. Each stage is taken
# as noisy as the first, whose output slews as the reference's edge (20 to 80 %) times
# DETECTOR_GAIN_SLEW. This is an estimate, and the figure says so.
DETECTOR_STAGES = 4
DETECTOR_GAIN_SLEW = 1.0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("bands", help="the band nearest each target frequency")
    b.add_argument("--codes", required=True)
    b.add_argument("--f", required=True)
    b.add_argument("--targets", required=True)
    c = sub.add_parser("cring", help="the ring's control capacitance at each level")
    c.add_argument("file")
    c.add_argument("--levels", required=True)
    lp = sub.add_parser("lpf", help="R1, C1 and C2 of the loop filter's netlist")
    lp.add_argument("netlist")
    co = sub.add_parser("collect", help="every parameter, written to DIR/params.json")
    co.add_argument("dir")
    for name in ("levels", "pump_levels", "offs", "f", "vreg", "scan_codes", "scan_f"):
        co.add_argument("--" + name.replace("_", "-"), dest=name, required=True)
    for name in ("vdd", "fref", "tper", "t0", "r1", "c1", "c2", "rfac", "cfac"):
        co.add_argument("--" + name, type=float, required=True)
    co.add_argument("--band", action="append", required=True, help="N:code")
    co.add_argument("--loop-only", action="store_true", help="the loop's figures alone (no noise runs)")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "bands":
            out = {f"band_{k}": v for k, v in enumerate(
                pick_bands(csv_floats(a.codes), csv_floats(a.f), csv_floats(a.targets)))}
        elif a.cmd == "cring":
            c = read_cring(a.file, csv_floats(a.levels))
            out = {f"c_ring_f_{k}": v for k, v in enumerate(c)}
        elif a.cmd == "lpf":
            with open(a.netlist) as handle:
                r1, c1, c2 = read_lpf(handle.read())
            out = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}
        else:
            out = collect(a)
    except (OSError, ValueError, KeyError, IndexError) as exc:
        print(f"measure.modelbench: {exc}", file=sys.stderr)
        return 2
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
