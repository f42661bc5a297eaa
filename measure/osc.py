"""Oscillator frequency in time windows of one run, and the mean of other nodes there.

    python3 -m measure.osc FILE --node v(ck0) --level 0.35 --windows 1e-9:2.5e-9,3e-9:4.5e-9 \
        [--mean v(vreg)] [--prefix f_]

prints, for window k: {prefix}k = frequency in Hz (rising edges of NODE inside the window, edges
minus one over their span), and {node}_k = the mean of each --mean node in the window. A window
with fewer than three edges is an error (exit 2): the run did not oscillate there.
"""

import argparse
import re
import sys

import numpy as np

from measure import waves


def windows_of(text):
    out = []
    for part in text.split(","):
        a, b = part.split(":")
        out.append((float(a), float(b)))
    return out


def measure(columns, node, level, windows, means=()):
    t = columns["time"]
    edges = waves.crossings(t, columns[node.lower()], level, "rise")
    result = []
    for a, b in windows:
        e = edges[(edges >= a) & (edges <= b)]
        if len(e) < 3:
            raise ValueError(f"{len(e)} rising edges of {node} in {a:g}..{b:g} s")
        row = {"f": (len(e) - 1) / (e[-1] - e[0])}
        sel = (t >= a) & (t <= b)
        for name in means:
            row[name] = float(np.trapezoid(columns[name.lower()][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        result.append(row)
    return result


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("file")
    ap.add_argument("--node", default="v(ck0)")
    ap.add_argument("--level", type=float, required=True)
    ap.add_argument("--windows", required=True)
    ap.add_argument("--mean", action="append", default=[])
    ap.add_argument("--prefix", default="f_")
    a = ap.parse_args(argv)
    try:
        rows = measure(waves.read_wrdata(a.file), a.node, a.level, windows_of(a.windows), a.mean)
    except (ValueError, KeyError) as err:
        print(f"measure.osc: {a.file}: {err}", file=sys.stderr)
        return 2
    for k, row in enumerate(rows):
        print(f"{a.prefix}{k} = {row['f']:.9g}")
        for name in a.mean:
            print(f"{re.sub(r'[^a-z0-9]+', '_', name.lower()).strip('_')}_{k} = {row[name]:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
