#!/usr/bin/env python3
"""Wire-load table"""

import csv
import os
import re
import sys
import tomllib

VERDICT = re.compile(r"^row (\S+), (.+?) on the (\w+)")


def limits(config):
    """{row: (kind, limit, bench)} from a configuration and the files it includes."""
    out = {}
    root = os.path.dirname(os.path.dirname(os.path.abspath(config)))
    todo = [config]
    while todo:
        path = todo.pop()
        with open(path, "rb") as f:
            data = tomllib.load(f)
        inc = data.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            todo.append(os.path.join(root, p))
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            bench = row["figure"].split(".")[0]
            if "max" in row:
                out[row["name"]] = ("max", float(row["max"]), bench)
            elif "min" in row:
                out[row["name"]] = ("min", float(row["min"]), bench)
    return out


def where_key(where):
    """The corner and its other settings, without the wire load."""
    return " ".join(t for t in where.split() if not t.startswith("cwire="))


def read_values(path):
    """{(row, where): (value, unit)} from one spec/values.csv; fails on a garbled file."""
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
        raise ValueError(f"{path}: not a values table")
    out = {}
    for r in rows:
        try:
            out[(r["row"], where_key(r["where"]))] = (float(r["value"]), r["unit"])
        except (TypeError, ValueError) as e:
            raise ValueError(f"{path}: unreadable line {r}") from e
    return out


def margin(kind, lim, value):
    """Distance to the limit, positive when met."""
    return lim - value if kind == "max" else value - lim


def verdicts(folder):
    """{row: signoff's word for it} from the doubled runs' printouts (the row's worst corner)."""
    out = {}
    for f in sorted(os.listdir(folder)):
        if f.endswith(".doubled.txt"):
            with open(os.path.join(folder, f)) as fh:
                for line in fh:
                    m = VERDICT.match(line)
                    if m:
                        out[m.group(1)] = f"{m.group(2)} on the {m.group(3)}"
    return out


def merged(folder, kind):
    """Every FILE.KIND.csv of a folder in one table (a bench's runs, or a whole signoff run's)."""
    out = {}
    for f in sorted(os.listdir(folder)):
        if f.endswith(f".{kind}.csv"):
            out.update(read_values(os.path.join(folder, f)))
    return out


def table(folder, config, run):
    lim = limits(config)
    nom, dbl = merged(folder, "nominal"), merged(folder, "doubled")
    if not nom and not dbl:
        raise ValueError(f"{folder}: no runs")
    said = verdicts(folder)
    lines = ["| Row | Limit | Where | 0.15 fF | 0.3 fF | Margin change | signoff at 0.3 fF (row's worst) | Run |",
             "|---|---|---|---|---|---|---|---|"]
    open_rows = set()
    keys = sorted(set(nom) | set(dbl), key=lambda k: (lim.get(k[0], ("", 0, "~"))[2], k))
    for key in keys:
        row, where = key
        kind, limv, bench = lim.get(row, (None, None, "?"))
        lt = "-" if kind is None else f"{'at most' if kind == 'max' else 'at least'} {limv:g}"
        n, d = nom.get(key), dbl.get(key)
        ns = f"{n[0]:.4g} {n[1]}".strip() if n else "missing"
        ds = f"{d[0]:.4g} {d[1]}".strip() if d else "missing"
        ch = "-"
        if n and d and kind:
            dm = margin(kind, limv, d[0]) - margin(kind, limv, n[0])
            ch = f"{dm:+.4g} {d[1]}".strip()
        st = said.get(row, "no verdict printed")
        if not (n and d and st.startswith("met ")):
            open_rows.add(row)
        lines.append(f"| {row} | {lt} | {where} | {ns} | {ds} | {ch} | {st} | {bench} bench, {run} |")
    return "\n".join(lines), len(open_rows)


USAGE = "usage: python3 -m measure.wireloads build/wireloads signoff/fcpll.toml RUN"


def main(argv):
    if len(argv) != 4:
        print(USAGE, file=sys.stderr)
        return 2
    text, misses = table(argv[1], argv[2], argv[3])
    print(text)
    print(f"\nRows not met at 0.3 fF, or with a run missing: {misses}.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
