"""Loop filter and pump sizing"""

import argparse
import copy
import json
import sys

import numpy as np

from model import loop


def judge(p, r1, c1, c2, icp_scale=1.0):
    """Worst phase margin (deg) and the smallest and largest bandwidth (Hz) over loop_cases,
    of one corner's parameters `p` or of each of a list of them."""
    cases = []
    for one in (p if isinstance(p, list) else [p]):
        q = copy.deepcopy(one)
        q["lpf_nominal"] = {"r1_ohm": r1, "c1_f": c1, "c2_f": c2}
        q["icp_a"] = [i * icp_scale for i in one["icp_a"]]
        cases += loop.loop_cases(q)
    return (min(c["pm"] for c in cases), min(c["fc"] for c in cases), max(c["fc"] for c in cases))


def score(pm, lo, hi, pm_min, bw):
    """The worst margin to the limits, each in per cent of its limit (negative: a miss)."""
    return min(100 * (pm - pm_min) / pm_min, 100 * (lo - bw[0]) / bw[0], 100 * (bw[1] - hi) / bw[1])


def search(p, pm_min=55.0, bw=(6e6, 15e6), icp_scales=(1.0,), points=9, c2_held=None, tau_max=None):
    """Best (score, r1, c1, c2, icp_scale, pm, bw_lo, bw_hi) on a grid around a zero at
    bandwidth / 6 and a pole at 7 x bandwidth; C2 held at c2_held and R1 C1 at most tau_max
    where given."""
    best = None
    fc = np.sqrt(bw[0] * bw[1])
    every, p = p, (p[0] if isinstance(p, list) else p)
    for s in icp_scales:
        icp = s * float(np.median(p["icp_a"]))
        kv = float(np.median([np.median(b["kvco_hz_per_v"]) for b in p["bands"].values()]))
        n = float(np.median([int(k) for k in p["bands"]]))
        r0 = 2 * np.pi * n * fc / (icp * kv)
        for r1 in r0 * np.geomspace(0.6, 1.6, points):
            for zk in np.geomspace(3, 10, points):          # zero at fc / zk
                c1 = zk / (2 * np.pi * r1 * fc)
                if tau_max is not None and r1 * c1 > tau_max:
                    continue
                for pk in np.geomspace(3, 12, points) if c2_held is None else (None,):
                    # pole at pk fc (with the ring's C)
                    c2 = c2_held if pk is None else 1 / (2 * np.pi * r1 * pk * fc) - float(np.median(p["c_ring_f"]))
                    if c2 <= 0:
                        continue
                    try:
                        pm, lo, hi = judge(every, r1, c1, c2, s)
                    except ValueError:
                        continue
                    sc = score(pm, lo, hi, pm_min, bw)
                    if best is None or sc > best[0]:
                        best = (sc, r1, c1, c2, s, pm, lo, hi)
    if best is None:
        raise ValueError("no loop on the grid has a crossing")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("params", nargs="+", help="the model bench's loop_params.json, one a corner")
    ap.add_argument("--pm", type=float, default=55.0, help="least phase margin (deg)")
    ap.add_argument("--bw", default="6e6,15e6", help="bandwidth range (Hz), comma-separated")
    ap.add_argument("--c2", type=float, help="hold C2 at this value (F)")
    ap.add_argument("--tau-max", type=float, help="largest R1 C1 (s)")
    a = ap.parse_args(argv)
    try:
        every = []
        for name in a.params:
            with open(name) as handle:
                every.append(json.load(handle))
        p = every[0]
        bw = tuple(float(x) for x in a.bw.split(","))
        lpf = p["lpf_nominal"]
        now = judge(every, lpf["r1_ohm"], lpf["c1_f"], lpf["c2_f"])
        rows = [("now", 1.0, (score(*now, a.pm, bw), lpf["r1_ohm"], lpf["c1_f"], lpf["c2_f"], 1.0) + now)]
        rows.append(("filter", 1.0, search(every, a.pm, bw, c2_held=a.c2, tau_max=a.tau_max)))
        rows.append(("filter_and_icp", 0.0, search(every, a.pm, bw, icp_scales=(0.5, 0.7, 1.0, 1.4, 2.0),
                                                    c2_held=a.c2, tau_max=a.tau_max)))
    except (OSError, ValueError, KeyError) as exc:
        print(f"model.size: {exc}", file=sys.stderr)
        return 2
    icp0 = float(np.median(p["icp_a"]))
    for tag, _, (sc, r1, c1, c2, s, pm, lo, hi) in rows:
        print(f"{tag}_r1_ohm = {r1:.4g}")
        print(f"{tag}_c1_f = {c1:.4g}")
        print(f"{tag}_c2_f = {c2:.4g}")
        print(f"{tag}_icp_a = {icp0 * s:.4g}")
        print(f"{tag}_pm_deg = {pm:.4g}")
        print(f"{tag}_bw_min_mhz = {lo / 1e6:.4g}")
        print(f"{tag}_bw_max_mhz = {hi / 1e6:.4g}")
        print(f"{tag}_worst_margin_pct = {sc:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
