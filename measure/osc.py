"""Oscillator frequency in time windows."""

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
    ap = argparse.ArgumentParser(description="Frequency of NODE in each window (PREFIX0, PREFIX1, ...), from its rising edges there (edges minus one over their span), and the mean of each --mean node. A window with fewer than three edges fails (exit 2).")
    ap.add_argument("file", help="wrdata file of the run")
    ap.add_argument("--node", default="v(ck0)")
    ap.add_argument("--level", type=float, required=True, help="threshold (V)")
    ap.add_argument("--windows", required=True, help="start:stop pairs in s, comma-separated")
    ap.add_argument("--mean", action="append", default=[], help="a node averaged in each window, printed as NODE_k")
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
