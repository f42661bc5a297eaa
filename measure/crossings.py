#!/usr/bin/env python3
"""Crossings table"""
import csv
import glob
import os
import subprocess
import sys
import tomllib

CROSSING_WORDS = {
    "ss_0C": "slow devices at 0 C",
    "ff_100C_0v665": "fast devices at 100 C and 0.665 V",
    "ff_rc1v2": "fast devices with R and C x1.2",
    "ss_rc0v8": "slow devices with R and C x0.8",
}
CROSSING_ORDER = list(CROSSING_WORDS)
BENCH_ORDER = ["bias", "pump", "bank", "regulator", "startup", "tuning", "quadrature", "loop"]
BENCH_NOTES = {
    "bias": "The bench sweeps 0-100 C itself, so at the crossings with a temperature set only the "
            "supply and the passives differ from its corner's run.",
    "tuning": "Its rows run at 0 and 100 C at every corner, so slow devices at 0 C repeats ss_hot's "
              "0 C run. With a temperature set, signoff sim runs that temperature only; at the "
              "passive crossings both temperatures run.",
}


class RunError(ValueError):
    pass


def read_config(path):
    """Every [[spec]] row of a configuration and its includes: name -> dict."""
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    rows = {}
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    for inc in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        rows.update(read_config(os.path.join(root, inc)))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_cells(path):
    """Each [[bench]]'s simulated cells: name -> list."""
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    return {b["name"]: (b["cell"] if isinstance(b.get("cell"), list) else [b["cell"]] if b.get("cell") else [])
            for b in data.get("bench", [])}


def relevant_changes(files, bench, cells):
    """The changed files that bear on a bench: its cells, the top level, its script and the
    benches' library, measurement and RTL."""
    out = []
    for f in files:
        stem = os.path.splitext(os.path.basename(f))[0]
        if f == "measure/crossings.py":
            continue
        if f.startswith("blocks/") and stem in list(cells) + ["fcpll"]:
            out.append(f)
        elif f.startswith("benches/lib/") or f == f"benches/{bench}.tcl":
            out.append(f)
        elif f.split("/", 1)[0] in ("measure", "rtl"):
            out.append(f)
    return out


def design_changes(commit, bench, cells):
    """Files a bench depends on that differ between the run's commit and the tree's HEAD (None
    where git cannot tell)."""
    try:
        res = subprocess.run(["git", "diff", "--name-only", commit, "HEAD", "--", "blocks", "benches",
                              "measure", "rtl"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return [f for f in relevant_changes(res.stdout.split(), bench, cells)
            if not (f.endswith(".sp") and same_netlist(show(commit, f), show("HEAD", f)))]


def show(commit, path):
    res = subprocess.run(["git", "show", f"{commit}:{path}"], capture_output=True, text=True)
    return res.stdout if res.returncode == 0 else None


def netlist_lines(text):
    """A SPICE file's lines without comments ('*' lines and '$' tails) or blank lines."""
    out = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            out.append(" ".join(line.split()))
    return out


def same_netlist(a, b):
    return a is not None and b is not None and netlist_lines(a) == netlist_lines(b)


def bench_rows(rows, bench):
    """The rows whose figure the bench prints, in the configuration's order."""
    return [r for r in rows.values() if r["figure"].split(".", 1)[0] == bench]


def margin(row, value):
    """Distance from the limit, positive when met (the tighter side where both are set)."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise ValueError(f"row {row['name']} has no limit")
    return min(sides)


def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return ", ".join(parts)


def read_text(folder, name):
    path = os.path.join(folder, name)
    if not os.path.exists(path):
        raise RunError(f"{path}: missing")
    with open(path) as fh:
        return fh.read().strip()


def read_run(folder):
    """One run's record: args, commit, rc, CPU seconds, values (row -> [(where, value)])."""
    commit = read_text(folder, "commit").split()
    if len(commit) != 2 or commit[1] not in ("clean", "dirty"):
        raise RunError(f"{folder}/commit: garbled")
    try:
        rc = int(read_text(folder, "rc"))
        cpu = sum(float(x) for x in read_text(folder, "cpu").split()[-2:])
    except ValueError as exc:
        raise RunError(f"{folder}: rc or cpu garbled ({exc})") from exc
    run = {"folder": folder, "args": read_text(folder, "args"), "commit": commit[0], "dirty": commit[1] == "dirty",
           "rc": rc, "cpu_s": cpu, "stdout": read_text(folder, "stdout"), "values": {}}
    path = os.path.join(folder, "values.csv")
    if os.path.exists(path):
        with open(path, newline="") as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RunError(f"{path}: no row, where and value columns")
            for rec in reader:
                try:
                    value = float(rec["value"])
                except (TypeError, ValueError) as exc:
                    raise RunError(f"{path}: value {rec['value']!r} of {rec['row']}") from exc
                run["values"].setdefault(rec["row"], []).append((rec["where"], value))
    return run


def printed_figures(bench, stdout):
    """The figures signoff sim listed for the run, one line a run ("BENCH WHERE: name=value, ...")."""
    out = []
    for line in stdout.splitlines():
        if line.startswith(bench + " ") and ": " in line:
            where, text = line[len(bench) + 1:].split(": ", 1)
            if all("=" in x for x in text.split(", ")):
                out.append(f"{where}: {text}")
    return "; ".join(out)


WORDS = ("error", "failed", "fails", "exited with", "no ", "stopped", "time-out", "timed out")


def failure_reason(stdout, folder=None):
    """The lines of a run's output, and of its bench's own log, that say why it stopped."""
    lines = [x.strip() for x in stdout.splitlines() if x.strip()]
    said = [x for x in lines if any(w in x.lower() for w in WORDS) and not x.startswith("row ")]
    for log in sorted(glob.glob(os.path.join(folder, "run", "spec", "*", "*", "command.log"))) if folder else []:
        with open(log, errors="replace") as fh:
            errors = [x.strip() for x in fh if "error" in x.lower()]
        said += errors[-1:]
    return "; ".join(dict.fromkeys(said[-4:])) if said else (lines[-1] if lines else "no output")


def judge(rows, bench, crossing, run):
    """Lines of the table for one run: dicts of row, where, limit, value, margin, status."""
    out = []
    for row in bench_rows(rows, bench):
        found = run["values"].get(row["name"], [])
        if not found:
            out.append({"row": row["name"], "where": "", "limit": limit_text(row), "value": None,
                        "margin": None, "status": "not measured", "unit": row.get("unit", "")})
            continue
        for where, value in found:
            m = margin(row, value)
            status = "met" if m >= 0 else ("missed (stretch)" if row.get("stretch") else "missed")
            out.append({"row": row["name"], "where": where, "limit": limit_text(row), "value": value,
                        "margin": m, "status": status, "unit": row.get("unit", "")})
    return out


def collect(runs_dir, rows):
    """Every run found: (bench, crossing) -> (run, judged lines)."""
    if not os.path.isdir(runs_dir):
        raise RunError(f"{runs_dir}: no runs")
    found = {}
    for bench in sorted(os.listdir(runs_dir)):
        bdir = os.path.join(runs_dir, bench)
        if not os.path.isdir(bdir):
            continue
        for crossing in sorted(os.listdir(bdir)):
            if crossing not in CROSSING_WORDS:
                continue
            run = read_run(os.path.join(bdir, crossing))
            found[(bench, crossing)] = (run, judge(rows, bench, crossing, run))
    if not found:
        raise RunError(f"{runs_dir}: no runs")
    return found


def worst(found):
    """Each row's least margin over the crossings: row -> (bench, crossing, line)."""
    out = {}
    for (bench, crossing), (_, lines) in found.items():
        for line in lines:
            if line["margin"] is None:
                continue
            key = line["row"]
            if key not in out or line["margin"] < out[key][2]["margin"]:
                out[key] = (bench, crossing, line)
    return out


def number(x):
    return "" if x is None else f"{x:.4g}"


def order(items, ranking):
    return sorted(items, key=lambda x: (ranking.index(x) if x in ranking else len(ranking), x))


def render(found, cells=None):
    benches = order({b for b, _ in found}, BENCH_ORDER)
    crossings = order({c for _, c in found}, CROSSING_ORDER)
    doc = ["# Crossings", "",
           "The corners pair slow devices with heat and fast devices with cold, and the passives "
           "with the devices. The crossings take the other pairings that the specification's ranges "
           "allow, and each block's shortest bench runs once at each of them with `signoff sim`, "
           "outside CI. `make crossings` runs them and writes this page from build/crossings/; a "
           "row missed here stands in signoff/pending under `crossings`.", "",
           "| crossing | signoff sim arguments |", "|---|---|"]
    args = {}
    for (_, c), (run, _) in found.items():
        args.setdefault(c, run["args"])
    for c in crossings:
        doc.append(f"| {CROSSING_WORDS[c]} (`{c}`) | `{args[c]}` |")
    doc += ["", "Figures are from the schematic (transistor netlists in ngspice, pre-layout). A margin "
            "is the distance from the limit, positive where the row is met. The run column gives the "
            "commit the run was made on, and whether the files the bench simulates or runs (its cells, "
            "the top level, the benches, measurement and RTL) differ on the tree this page was written "
            "from; a run on a tree with uncommitted changes is marked so.", ""]

    # rows of each bench
    for bench in benches:
        doc += [f"## {bench}", ""]
        if bench in BENCH_NOTES:
            doc += [BENCH_NOTES[bench], ""]
        doc += ["| crossing | row | where | limit | figure | margin | status | run |",
                "|---|---|---|---|---|---|---|---|"]
        notes = []
        for c in crossings:
            if (bench, c) not in found:
                continue
            run, lines = found[(bench, c)]
            tag = f"{bench}, {c}, {run['commit']}" + (" (uncommitted changes)" if run["dirty"] else "")
            if cells is not None:
                changed = design_changes(run["commit"], bench, cells.get(bench, []))
                tag += ("; design not compared" if changed is None else
                        "; same design as this tree" if not changed else
                        "; before this tree's " + ", ".join(changed))
            for line in lines:
                doc.append(f"| {c} | {line['row']} | {line['where']} | {line['limit']} | "
                           f"{number(line['value'])} | {number(line['margin'])} | {line['status']} | {tag} |")
            if not lines:
                doc.append(f"| {c} | (no row) | | | | | {'ran' if run['rc'] == 0 else 'failed'} | {tag} |")
            if any(x["status"] == "not measured" for x in lines) or (not lines and run["rc"] != 0):
                notes.append(f"At {c} the run stopped (exit {run['rc']}): {failure_reason(run['stdout'], run['folder'])}")
            elif printed_figures(bench, run["stdout"]):
                notes.append(f"At {c} the bench printed: {printed_figures(bench, run['stdout'])}")
        doc.append("")
        for n in notes:
            doc += [n, ""]

    # worst of each row
    doc += ["## Least margin of each row", "", "| row | crossing | where | figure | limit | margin | status |",
            "|---|---|---|---|---|---|---|"]
    for key, (bench, c, line) in sorted(worst(found).items()):
        doc.append(f"| {key} | {c} | {line['where']} | {number(line['value'])} | {line['limit']} | "
                   f"{number(line['margin'])} | {line['status']} |")
    doc.append("")

    # cost
    doc += ["## Cost", "", "CPU of each `signoff sim` call (user and system, ngspice with its Tcl bench and "
            "Python measurement, one ngspice thread at a time), in core-minutes.", "",
            "| bench | " + " | ".join(crossings) + " |", "|---|" + "---|" * len(crossings)]
    for bench in benches:
        cells = [f"{found[(bench, c)][0]['cpu_s'] / 60:.2f}" if (bench, c) in found else "not run"
                 for c in crossings]
        doc.append(f"| {bench} | " + " | ".join(cells) + " |")
    doc.append("")
    return "\n".join(doc)


USAGE = "Usage: python3 -m measure.crossings RUNS DOC [CONFIG]"


def main(argv):
    if len(argv) not in (3, 4):
        print(USAGE, file=sys.stderr)
        return 2
    config = argv[3] if len(argv) == 4 else "signoff/fcpll.toml"
    rows = read_config(config)
    cells = read_cells(config)
    try:
        found = collect(argv[1], rows)
    except RunError as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        return 3
    with open(argv[2], "w") as fh:
        fh.write(render(found, cells))
    missed = not_measured = 0
    for (bench, c), (run, lines) in sorted(found.items()):
        for line in lines:
            print(f"{bench} {c} {line['row']} {line['where']}: {number(line['value'])} ({line['limit']}) {line['status']}")
            missed += line["status"] == "missed"
            not_measured += line["status"] == "not measured"
        if not lines and run["rc"] != 0:
            not_measured += 1
    print(f"crossings: {len(found)} runs, {missed} rows missed, {not_measured} not measured; wrote {argv[2]}")
    return 1 if missed or not_measured else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
