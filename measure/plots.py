"""The datasheet's plots."""

import csv
import sys

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import waves  # noqa: E402


def tuning(path, out, title="tuning bench at tt, schematic"):
    rows = list(csv.DictReader(open(path)))
    bands = sorted({int(r["band"]) for r in rows})
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b in bands:
        pts = sorted((float(r["vctrl"]), float(r["f_ghz"])) for r in rows if int(r["band"]) == b)
        x, y = zip(*pts)
        ax.plot(x, y, "-", lw=0.8, color=plt.cm.viridis(b / max(bands)))
    ax.axhspan(3.0, 4.5, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


def lock(path, out, vdd=0.7, title="loop settling run at tt: pump, detector, filter on transistors, ring and dividers behavioural"):
    c = waves.read_wrdata(path)
    t = c["time"]
    ref = waves.crossings(t, c["v(ref)"], vdd / 2, "rise")
    fb = waves.crossings(t, c["v(fb)"], vdd / 2, "rise")
    rt, err = waves.phase_errors(ref, fb)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    a1.plot(rt * 1e9, err * 1e12, ".-", ms=2, lw=0.6)
    a1.axhspan(-25, 25, color="0.9", zorder=0)
    a1.set_ylabel("fb - ref (ps)")
    a1.set_ylim(min(-100, err.min() * 1.1e12), max(100, err.max() * 1.1e12))
    a2.plot(t * 1e9, c["v(vctrl)"], lw=0.5)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (ns)")
    a1.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


def ripple(folder, out, title="ripple sweep, 20 mV on VDD: schematic sensitivities, the loop's model"):
    from measure import ripple as rp
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    drawn = 0
    for corner, color in zip(rp.CORNERS, ("C0", "C3", "C2")):
        try:
            run = rp.read_run(folder, corner)
        except OSError:
            continue
        if run["table"] is None:
            continue
        t = run["table"]
        ax.loglog(t[:, 0] / 1e6, t[:, 1] * 1e12, "-", lw=1.2, color=color, label=corner)
        ax.loglog(t[:, 0] / 1e6, t[:, 2] * 1e12, ":", lw=0.8, color=color)
        ax.axvline(run["fig"]["loop_bandwidth_mhz"], color=color, lw=0.6, ls="--")
        drawn += 1
    if not drawn:
        raise ValueError(f"{folder}: no corner's sweep")
    ax.axhline(rp.LIMIT_PP * 1e12, color="0.3", lw=0.8)
    for axis in (ax.xaxis, ax.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda v, _: f"{v:g}"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xlabel("ripple frequency (MHz)")
    ax.set_ylabel("jitter (ps pp)")
    ax.set_title(title + "\nsolid: total, dotted: ring path, dashed: loop bandwidth", fontsize=8)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)


USAGE = """usage: python3 -m measure.plots tuning TUNING_CSV OUT.png [TITLE]
       python3 -m measure.plots lock SETTLE_TXT OUT.png [TITLE]
       python3 -m measure.plots ripple RIPPLE_RUNS_FOLDER OUT.png [TITLE]"""


def main(argv):
    if len(argv) not in (3, 4) or argv[0] not in ("tuning", "lock", "ripple"):
        print(USAGE, file=sys.stderr)
        return 2
    kind, src, out = argv[:3]
    fn = {"tuning": tuning, "lock": lock, "ripple": ripple}[kind]
    if len(argv) > 3:
        fn(src, out, title=argv[3])
    else:
        fn(src, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
