"""Loop gain, phase margin and bandwidth."""

import numpy as np
from scipy.optimize import brentq

F_SEARCH = (1e4, 1e10)


def filter_impedance(s, r1, c1, c2):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop_gain(f, icp, kvco, n, r1, c1, c2, td):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N e^(-s Td), at s = j 2 pi f."""
    s = 2j * np.pi * np.asarray(f, float)
    return (icp / (2 * np.pi)) * filter_impedance(s, r1, c1, c2) * (2 * np.pi * kvco / s) / n \
        * np.exp(-s * td)


def crossover(icp, kvco, n, r1, c1, c2, td):
    """Unity-gain frequency (Hz) and phase margin (deg) of one loop.

    |G| falls monotonically for this filter, so the crossing is unique."""
    if min(icp, kvco, n, r1, c1, c2) <= 0 or td < 0:
        raise ValueError("loop parameters must be positive")
    mag = lambda f: np.log(abs(open_loop_gain(f, icp, kvco, n, r1, c1, c2, 0.0)))
    lo, hi = F_SEARCH
    if mag(lo) < 0 or mag(hi) > 0:
        raise ValueError("no unity-gain crossing between 10 kHz and 10 GHz")
    fc = brentq(mag, lo, hi, xtol=1e-3, rtol=1e-10)
    # PM = 180 + arg G = atan(w R1 C1) - atan(w R1 C1 C2 / (C1 + C2)) - w Td
    w = 2 * np.pi * fc
    pm = np.degrees(np.arctan(w * r1 * c1) - np.arctan(w * r1 * c1 * c2 / (c1 + c2)) - w * td)
    return fc, float(pm)


def closed_loop(f, icp, kvco, n, r1, c1, c2, td):
    """H = G / (1 + G) (in-band 1, input to output time) and 1 - H = 1 / (1 + G)."""
    g = open_loop_gain(f, icp, kvco, n, r1, c1, c2, td)
    return g / (1 + g), 1 / (1 + g)


def sweep(points, spreads, r1, c1, c2_filter, td, rfac_measured=1.0):
    """PM and unity-gain bandwidth of every case.

    points: dicts with n, band, vctrl, icp, kvco, c_ring (one a measured vctrl of a band), icp
    measured at rfac_measured; spreads: (rfac, cfac) pairs applied to R1, C1 and the filter's C2
    (the ring's C is a transistor's, measured at the corner, and is not spread) and to the pump's
    current as rfac ** ICP_RFAC_POWER. Returns a list of dicts."""
    out = []
    for p in points:
        for rf, cf in spreads:
            icp = p["icp"] * (rf / rfac_measured) ** ICP_RFAC_POWER
            c2 = c2_filter * cf + p["c_ring"]
            fc, pm = crossover(icp, p["kvco"], p["n"], r1 * rf, c1 * cf, c2, td)
            out.append(dict(p, icp=icp, rfac=rf, cfac=cf, r1=r1 * rf, c1=c1 * cf, c2=c2, fc=fc, pm=pm))
    if not out:
        raise ValueError("no loop case to judge")
    return out


def bandwidth_figure(bw_min, bw_max, lo=6e6, hi=15e6):
    """The one bandwidth figure for the limits lo..hi: whichever of the smallest and the largest
    bandwidth lies nearer its limit (or further beyond it), judged by its margin in per cent of
    that limit, so that a miss at either end shows in the one figure."""
    low_margin = (bw_min - lo) / lo
    high_margin = (hi - bw_max) / hi
    return bw_min if low_margin <= high_margin else bw_max


# the passive spread: (rfac, cfac) pairs applied to R1, C1 and the filter's C2
SPREADS = ((1.2, 1.2), (0.8, 0.8), (1.2, 0.8), (0.8, 1.2))

# The pump's current goes as 1/rfac: the bias block sets it by a temperature-flat voltage across
# a resistor of the filter's kind, so the model moves it with R1 in the crossed pairs.
ICP_RFAC_POWER = -1.0


def loop_cases(p):
    """Every loop the product can run in, from the model bench's loop parameters `p`: one case
    per N, measured vctrl level of that N's band (the window vlo, vpre, vhi) and passive pair.

    p: fref_hz, td_s, levels_v, icp_a (a level each, measured at the corner's rfac), c_ring_f
    (a level each), rfac, lpf_nominal (r1_ohm, c1_f, c2_f) and bands {N: {band, kvco_hz_per_v
    (a level each)}}."""
    pts = []
    for n, b in sorted(p["bands"].items(), key=lambda x: int(x[0])):
        for k, v in enumerate(p["levels_v"]):
            pts.append(dict(n=int(n), band=b["band"], vctrl=v, icp=p["icp_a"][k],
                            kvco=b["kvco_hz_per_v"][k], c_ring=p["c_ring_f"][k]))
    bad = [(pt["n"], pt["vctrl"]) for pt in pts if pt["kvco"] <= 0]
    if bad:
        raise ValueError(f"ring gain not positive at (N, vctrl) {bad}")
    lpf = p["lpf_nominal"]
    if not p["rfac"] > 0:
        raise ValueError(f"rfac {p['rfac']} not positive")
    return sweep(pts, SPREADS, lpf["r1_ohm"], lpf["c1_f"], lpf["c2_f"], p["td_s"], p["rfac"])


def worst_sensitivity(f, p=None):
    """Worst |1/(1+G)| and worst |G/(1+G)| at f (Hz) over every case of loop_cases.

    p: the loop parameters (see loop_cases); by default the corner's, corner_params()."""
    if p is None:
        p = corner_params()
    s_worst, h_worst = 0.0, 0.0
    for c in loop_cases(p):
        h, e = closed_loop(f, c["icp"], c["kvco"], c["n"], c["r1"], c["c1"], c["c2"], p["td_s"])
        s_worst, h_worst = max(s_worst, float(abs(e))), max(h_worst, float(abs(h)))
    return s_worst, h_worst


def corner_params(corner=None, netlist=None, folder=None):
    """The loop parameters the model bench measured at `corner` (default: $SIGNOFF_CORNER, else
    $FCPLL_CORNER, else tt), from <folder>/<corner>.json (default model/corners), with R1, C1 and C2 read from the
    loop filter's netlist as it stands ($SIGNOFF_NETLIST when it holds the filter, else
    blocks/lpf.sp). The pump's and ring's figures are those of the run the file names."""
    import json
    import os
    import re
    corner = corner or os.environ.get("SIGNOFF_CORNER") or os.environ.get("FCPLL_CORNER") or "tt"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(folder or os.path.join(root, "model", "corners"), f"{corner}.json")
    with open(path) as handle:
        p = json.load(handle)
    texts = []
    if netlist is None and os.environ.get("SIGNOFF_NETLIST"):
        netlist = os.environ["SIGNOFF_NETLIST"]
    for name in (netlist, os.path.join(root, "blocks", "lpf.sp")):
        if name:
            with open(name) as handle:
                text = handle.read()
            if re.search(r"^\.subckt\s+lpf\b", text, re.M | re.I):
                texts.append(text)
    if not texts:
        raise ValueError("no loop filter netlist")
    from measure.modelbench import read_lpf
    r1, c1, c2 = read_lpf(texts[0])
    p["lpf_nominal"] = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}
    return p
