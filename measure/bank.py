#!/usr/bin/env python3
"""Band bank capacitance per code."""
import csv
import os
import sys

import numpy as np

NODES = ("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3")
PHASE_DEG = {n: 45.0 * k for k, n in enumerate(("p0", "p1", "p2", "p3", "n0", "n1", "n2", "n3"))}
CODES = 32
SPREAD_MAX = 0.01


def node_capacitance(path):
    """Capacitance (F) of each node, in NODES order, from one AC run."""
    with open(path) as fh:
        head = fh.readline().split()
        rows = [line.split() for line in fh if line.strip()]
    if len(head) != 1 + 2 * len(NODES) or len(rows) != 1:
        raise ValueError(f"{path}: expected a header of {1 + 2 * len(NODES)} columns and one row")
    names = head[1::2]
    if names != [f"i(v{n})" for n in NODES]:
        raise ValueError(f"{path}: columns {names}")
    try:
        d = np.array(rows[0], dtype=float)
    except ValueError as err:
        raise ValueError(f"{path}: a value does not parse") from err
    if d.shape != (len(head),) or not np.all(np.isfinite(d)):
        raise ValueError(f"{path}: {d.shape} values against {len(head)} columns, or not finite")
    f = d[0]
    if not f > 0:
        raise ValueError(f"{path}: frequency {f}")
    # The source's current flows into its positive node, so the node's admittance is -i / v.
    i = d[1::2] + 1j * d[2::2]
    v = np.exp(1j * np.radians([PHASE_DEG[n] for n in NODES]))
    return np.imag(-i / v) / (2 * np.pi * f)


def capacitances(run_dir):
    """Capacitance (F) of each code, the mean over the eight nodes."""
    out = []
    for code in range(CODES):
        path = os.path.join(run_dir, f"ac_{code}.txt")
        if not os.path.exists(path):
            raise ValueError(f"no AC run of code {code} ({path})")
        c = node_capacitance(path)
        mean = c.mean()
        if not mean > 0 or np.ptp(c) > SPREAD_MAX * mean:
            raise ValueError(f"code {code}: node capacitances {c * 1e15} fF")
        out.append(mean)
    return np.array(out)


def figures(c):
    """c0, unit and the smallest and largest step over the unit, from the capacitance per code."""
    c = np.asarray(c, dtype=float)
    if c.shape != (CODES,):
        raise ValueError(f"{c.shape} codes, {CODES} expected")
    unit = (c[-1] - c[0]) / (CODES - 1)
    if not unit > 0:
        raise ValueError(f"the bank's capacitance does not rise from code 0 to {CODES - 1}: {unit}")
    steps = np.diff(c) / unit
    return {"c0_ff": c[0] * 1e15, "c_unit_ff": unit * 1e15,
            "step_ratio_min": float(steps.min()), "step_ratio_max": float(steps.max()),
            "worst_code": int(np.argmin(steps))}


def main(argv):
    if len(argv) != 1:
        sys.exit("bank.py RUN_DIR")
    run_dir = argv[0]
    try:
        c = capacitances(run_dir)
        out = figures(c)
    except ValueError as err:
        sys.exit(f"bank.py: {err}")
    with open(os.path.join(run_dir, "bank.csv"), "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["code", "c_ff"])
        for code, value in enumerate(c):
            w.writerow([code, "%.4f" % (value * 1e15)])
    k = out.pop("worst_code")
    print("bank.py: smallest step from code %d to %d" % (k, k + 1), file=sys.stderr)
    for name in ("c0_ff", "c_unit_ff", "step_ratio_min", "step_ratio_max"):
        print("%s = %.4f" % (name, out[name]))


if __name__ == "__main__":
    main(sys.argv[1:])
