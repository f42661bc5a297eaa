"""Pump bench measurement."""
import sys
from pathlib import Path

import numpy as np

TPER = 4e-9          # reference period of the bench (250 MHz)
T0 = 1e-9            # first reference edge (start of its 20 ps ramp)
EDGE_MID = 10e-12    # the source's 50 % point after the start of its ramp
_trapz = getattr(np, "trapezoid", None) or np.trapz


def load(path, names):
    """wrdata file (wr_singlescale, wr_vecnames) -> dict name -> column, plus 'time'."""
    with open(path) as f:
        f.readline()
        data = np.array([line.split() for line in f if line.strip()], dtype=float)
    if data.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {len(names) + 1}")
    out = {n: data[:, i + 1] for i, n in enumerate(names)}
    out["time"] = data[:, 0]
    return out


def crossings(t, v, level, rising=True):
    """Times where v crosses level in the given direction, linearly interpolated."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] - a[idx] * (t[idx + 1] - t[idx]) / (b[idx] - a[idx])


def first_after(times, t):
    later = times[times >= t]
    return later[0] if len(later) else np.nan


def mean_between(t, v, a, b):
    """Time average of v over [a, b] (trapezoids on the simulator's own points)."""
    sel = (t >= a) & (t <= b)
    return _trapz(v[sel], t[sel]) / (t[sel][-1] - t[sel][0])


def integral(t, v, a, b):
    sel = (t >= a) & (t <= b)
    return _trapz(v[sel], t[sel])


def icp_figures(d, figs):
    """Deck 1: up pulses in cycles 0 and 1 (ref leads fb by 1.5 ns), dn in cycles 2 and 3."""
    w = load(d / "icp.txt", ["ref", "fb", "i025", "i035", "i045"])
    t = w["time"]
    for tag in ("025", "035", "045"):
        # Note that the source's branch current flows from + through it, so the pump's output
        # current is +i(Vc).
        i = w["i" + tag]
        up = [mean_between(t, i, T0 + k * TPER + 0.5e-9, T0 + k * TPER + 1.3e-9) for k in (0, 1)]
        dn = [-mean_between(t, i, T0 + k * TPER - 1.3e-9, T0 + k * TPER - 0.5e-9) for k in (2, 3)]
        iu, idn = np.mean(up) * 1e6, np.mean(dn) * 1e6
        figs[f"icp_up_ua_{tag}"] = iu
        figs[f"icp_dn_ua_{tag}"] = idn
        if not (iu > 0 and idn > 0):
            raise ValueError(f"deck 1 at vctrl 0.{tag[1:]} V: up {iu:.3g} uA, down {idn:.3g} uA")
        figs[f"icp_mismatch_pct_{tag}"] = 100 * (iu - idn) / (0.5 * (iu + idn))
    ends = {0.25: figs["icp_mismatch_pct_025"], 0.45: figs["icp_mismatch_pct_045"]}
    worst = max(ends, key=lambda v: abs(ends[v]))
    figs["icp_mismatch_ends_max_pct"] = abs(ends[worst])
    figs["icp_mismatch_ends_worst_v"] = worst


def loop_figures(d, vdd, figs):
    """Deck 2: pfd + cp + lpf, six cycles at zero offset, then +20, +100, -20, -100 ps."""
    names = ["ref", "fb", "up", "upb", "dn", "dnb", "inwin", "vctrl", "dump", "im", "ivdd"]
    w = load(d / "loop.txt", names)
    t = w["time"]
    h = vdd / 2
    e = {n: (crossings(t, w[n], h, True), crossings(t, w[n], h, False))
         for n in ("ref", "fb", "up", "upb", "dn", "dnb", "inwin")}
    resets, up_dly, dn_dly, skew_u, skew_d = [], [], [], [], []
    for k in range(2, 6):          # zero offset, after two cycles of start-up
        ts = T0 + k * TPER
        tr = first_after(e["ref"][0], ts)
        tf = first_after(e["fb"][0], ts)
        ur, uf = first_after(e["up"][0], ts), first_after(e["up"][1], ts)
        dr, df = first_after(e["dn"][0], ts), first_after(e["dn"][1], ts)
        # reset pulse, both outputs high
        resets.append(min(uf, df) - max(ur, dr))
        up_dly.append(ur - tr)
        dn_dly.append(dr - tf)
        skew_u.append(first_after(e["upb"][1], ts) - ur)
        skew_d.append(first_after(e["dnb"][1], ts) - dr)
    figs["reset_pulse_ps"] = np.mean(resets) * 1e12
    figs["up_delay_ps"] = np.mean(up_dly) * 1e12
    figs["dn_delay_ps"] = np.mean(dn_dly) * 1e12
    figs["updn_delay_mismatch_ps"] = (np.mean(up_dly) - np.mean(dn_dly)) * 1e12
    figs["upb_skew_ps"] = np.mean(skew_u) * 1e12
    figs["dnb_skew_ps"] = np.mean(skew_d) * 1e12

    # net charge per cycle at zero offset (cycles 2..5, up positive)
    a, b = T0 + 2 * TPER - 0.5e-9, T0 + 6 * TPER - 0.5e-9
    q = integral(t, w["im"], a, b) / 4
    figs["net_charge_fc"] = q * 1e15
    icp = figs.get("icp_up_ua_035")
    if icp:
        figs["net_charge_ps"] = q / (icp * 1e-6) * 1e12   # as a timing offset at Icp
    sel = (t >= a) & (t <= b)
    err = w["dump"][sel] - w["vctrl"][sel]
    figs["dump_offset_mv"] = mean_between(t[sel], err, a, b) * 1e3     # replica buffer, DC
    figs["dump_peak_mv"] = np.max(np.abs(err)) * 1e3                    # spikes at the edges
    figs["vctrl_ripple_mv"] = (np.max(w["vctrl"][sel]) - np.min(w["vctrl"][sel])) * 1e3
    figs["power_uw"] = -mean_between(t, w["ivdd"], a, b) * vdd * 1e6

    # inwin 3 ns after each comparison: cycles 6-7 (+20 ps), 8-9 (+100), 10-11 (-20), 12-13 (-100)
    def inwin_at(k):
        i = np.searchsorted(t, T0 + k * TPER + 3e-9)
        return 1 if w["inwin"][i] > h else 0
    for tag, ks in (("20ps", (6, 7)), ("100ps", (8, 9)), ("m20ps", (10, 11)), ("m100ps", (12, 13))):
        figs[f"inwin_{tag}"] = min(inwin_at(k) for k in ks) if tag.endswith("20ps") else \
            max(inwin_at(k) for k in ks)
    figs["inwin_0ps"] = min(inwin_at(k) for k in range(2, 6))


def preset_figures(d, figs):
    w = load(d / "preset.txt", ["preset", "va", "nz", "vb", "id", "ie", "if"])
    t = w["time"]
    ton = crossings(t, w["preset"], 0.5 * np.max(w["preset"]))[0]
    for tag, n in (("10p", "vb"), ("lpf_vctrl", "va"), ("lpf_c1", "nz")):
        off = np.abs(w[n] - 0.35) > 5e-3
        last = t[np.nonzero(off)[0][-1]] if off.any() else ton
        if last < t[-1] - 1e-9:              # settled inside the run
            figs[f"preset_settle_ns_{tag}"] = (last - ton) * 1e9
    figs["preset_leak_na_025"] = w["id"][-1] * 1e9
    figs["preset_leak_na_045"] = w["ie"][-1] * 1e9
    figs["icp_en_off_na"] = abs(w["if"][-1]) * 1e9


def vwin_figures(d, vdd, figs):
    """Deck 4: DC sweep of vctrl; a trip point is where an output crosses VDD/2."""
    w = load(d / "vwin.txt", ["vc_lo", "vc_hi", "ivdd"])
    v = w["time"]                           # the swept source's value, rising
    for n, thr in (("vc_lo", 0.25), ("vc_hi", 0.45)):
        y = w[n] - vdd / 2
        i = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
        if len(i) == 1:                     # one clean transition over the sweep
            k = i[0]
            x = v[k] - y[k] * (v[k + 1] - v[k]) / (y[k + 1] - y[k])
            figs[f"vwin_{n[3:]}_offset_mv"] = (x - thr) * 1e3
    figs["vwin_supply_ua"] = -np.mean(w["ivdd"]) * 1e6


DECKS = ("icp", "loop", "preset", "vwin")


def figures(d, vdd, decks=DECKS):
    """Every figure of the decks named, as a dict; a missing or garbled file raises."""
    for k in decks:
        if k not in DECKS:
            raise ValueError(f"no deck {k!r}")
    figs = {}
    if "icp" in decks:
        icp_figures(d, figs)
    if "loop" in decks:
        loop_figures(d, vdd, figs)
    if "preset" in decks:
        preset_figures(d, figs)
    if "vwin" in decks:
        vwin_figures(d, vdd, figs)
    return figs


USAGE = """usage: python3 measure/pump.py DIR VDD [DECKS]
DECKS: the decks that ran, comma-separated (icp, loop, preset, vwin; default all four)."""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    d, vdd = Path(argv[0]), float(argv[1])
    decks = argv[2].split(",") if len(argv) == 3 else DECKS
    try:
        figs = figures(d, vdd, decks)
    except (OSError, ValueError, KeyError, IndexError) as err:
        print(f"measure/pump.py: {err}", file=sys.stderr)
        return 1
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
