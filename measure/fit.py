"""Least-squares polynomial about a point."""

import argparse
import sys

import numpy as np


def fit(x, y, about, order=2):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) <= order:
        raise ValueError(f"{len(x)} points for order {order}")
    coef = np.polyfit(x - about, y, order)[::-1]
    resid = y - np.polyval(coef[::-1], x - about)
    return list(coef) + [0.0] * (3 - len(coef)), float(np.sqrt(np.mean(resid ** 2)) / np.mean(y))


def main(argv=None):
    ap = argparse.ArgumentParser(description="y = c0 + c1 (x - about) + c2 (x - about)^2; prints c0, c1, c2 and rms_rel, the fit's rms error over the mean of y.")
    ap.add_argument("--x", required=True, help="comma-separated")
    ap.add_argument("--y", required=True, help="comma-separated")
    ap.add_argument("--about", type=float, default=0.0)
    ap.add_argument("--order", type=int, default=2)
    a = ap.parse_args(argv)
    try:
        coef, rms = fit([float(v) for v in a.x.split(",")], [float(v) for v in a.y.split(",")], a.about, a.order)
    except ValueError as err:
        print(f"measure.fit: {err}", file=sys.stderr)
        return 2
    for k, c in enumerate(coef[:3]):
        print(f"c{k} = {c:.9g}")
    print(f"rms_rel = {rms:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
