"""Model figures from the model bench's parameters"""

import json
import math
import os
import sys

import numpy as np

from model import loop, noise

# Divider timing noise at each fb edge is an estimate, not simulated: about one inverter's
# jitter for each of the tap, div2 and divn's retiming stages, on a quiet vreg.
DIVIDER_SIGMA_S = 30e-15


def read_isf(path):
    out = {}
    with open(path) as handle:
        for line in handle:
            if "=" in line and not line.lstrip().startswith("#"):
                k, v = line.split("=", 1)
                out[k.strip()] = float(v)
    need = ("gamma_rms", "gamma_dc", "gamma_dc_ratio", "isf_charge_agreement_pct", "q_max_c", "f0_hz",
            "power_w", "in2_per_hz", "flicker_corner_hz", "l_1mhz_dbc_hz", "vco_fom_estimate_db")
    missing = [k for k in need if k not in out or not math.isfinite(out[k])]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return out


def loop_params(p):
    """The loop's parameters from the bench's (params.json): what model.loop.loop_cases takes."""
    fref = p["fref_hz"]
    return {"fref_hz": fref, "td_s": 0.5 / fref + float(np.mean(p["td_pd_s"])),
            "levels_v": p["levels_v"], "icp_a": p["icp_a"], "rfac": p["rfac"], "c_ring_f": p["c_ring_f"],
            "lpf_nominal": p["lpf_nominal"],
            "bands": {n: {"band": b["band"], "kvco_hz_per_v": b["kvco_hz_per_v"]}
                      for n, b in p["bands"].items()}}


def loop_figures(p):
    """Phase margin and bandwidth over every case of model.loop.loop_cases."""
    lp = loop_params(p)
    td = lp["td_s"]
    cases = loop.loop_cases(lp)
    worst_pm = min(cases, key=lambda c: c["pm"])
    bw_min = min(cases, key=lambda c: c["fc"])
    bw_max = max(cases, key=lambda c: c["fc"])
    out = {
        "phase_margin_deg": worst_pm["pm"],
        "bandwidth_mhz": loop.bandwidth_figure(bw_min["fc"], bw_max["fc"]) / 1e6,
        "bandwidth_min_mhz": bw_min["fc"] / 1e6,
        "bandwidth_max_mhz": bw_max["fc"] / 1e6,
        "td_ns": td * 1e9,
    }
    for tag, c in (("pm", worst_pm), ("bw_min", bw_min), ("bw_max", bw_max)):
        out[f"{tag}_at_n"] = c["n"]
        out[f"{tag}_at_vctrl_v"] = c["vctrl"]
        out[f"{tag}_at_rfac"] = c["rfac"]
        out[f"{tag}_at_cfac"] = c["cfac"]
    return out


def loop_verdict(out, limits):
    """Lines that judge the loop's figures against the limits file's phase_margin and
    loop_bandwidth rows, and whether both hold."""
    rows = {r["name"]: r for r in limits.get("spec", [])}
    lines, ok = [], True
    for name, key in (("phase_margin", "phase_margin_deg"), ("loop_bandwidth", "bandwidth_mhz")):
        if name not in rows:
            raise ValueError(f"limits: no row {name}")
        r, v = rows[name], out[key]
        met = r.get("min", -math.inf) <= v <= r.get("max", math.inf)
        ok &= met
        lines.append(f"{name} {'met' if met else 'missed'}: {v:.4g} against "
                     f"{r.get('min', '-')}..{r.get('max', '-')}")
    return lines, ok


def figures(p, isf):
    fref = p["fref_hz"]
    lpf = p["lpf_nominal"]
    td = loop_params(p)["td_s"]
    out = loop_figures(p)

    # ring: the stages' own noise (impulse sensitivity) and the heads' noise as FM, at their
    # measured frequencies; together never better than the FoM floor
    nz = p["noise"]
    fm = p["bias_fm"]
    f_isf = isf["f0_hz"]
    s_i_1mhz = float(np.interp(noise.F_FOM, fm["f_hz"], fm["head_a2_per_hz"]))
    l_fm = float(noise.l_of_sphi(noise.fm_sphi(noise.F_FOM, s_i_1mhz, fm["df_di_hz_per_a"])
                                 * noise.referred(f_isf, fm["df_di_f_hz"])))
    l_isf = isf["l_1mhz_dbc_hz"]
    l_est, fom_est, raise_by = noise.ring_floor(l_isf, l_fm, f_isf, isf["power_w"])
    fom_used = max(fom_est, noise.FOM_FLOOR_DB)
    out.update(vco_fom_estimate_db=fom_est, vco_fom_used_db=fom_used,
               vco_fom_isf_db=noise.fom_db(l_isf, f_isf, isf["power_w"]),
               ring_l_1mhz_isf_dbc_hz=l_isf, ring_l_1mhz_bias_fm_dbc_hz=l_fm,
               ring_l_1mhz_estimate_dbc_hz=l_est, ring_l_1mhz_used_dbc_hz=l_est + 10 * math.log10(raise_by),
               ring_f_isf_ghz=f_isf / 1e9, df_di_hz_per_a=fm["df_di_hz_per_a"],
               head_noise_na_rthz_1mhz=math.sqrt(s_i_1mhz) * 1e9,
               isf_charge_agreement_pct=isf["isf_charge_agreement_pct"],
               gamma_rms=isf["gamma_rms"], gamma_dc=isf["gamma_dc"],
               flicker_corner_mhz=isf["flicker_corner_hz"] / 1e6,
               gamma_dc_ratio=isf["gamma_dc_ratio"])
    # a cross-check of df/dI, not used: Kvco over the control head's gm (high by the start-up
    # share of the control current that feeds the reference)
    gm = fm.get("control_gm_a_per_v", math.nan)
    if math.isfinite(gm) and gm > 0 and "16" in p["bands"]:
        out["df_di_kvco_over_gm_hz_per_a"] = p["bands"]["16"]["kvco_hz_per_v"][len(p["levels_v"]) // 2] / gm
    for k in ("p0_rise_ps", "p0_fall_ps"):
        if k in isf:
            out[k] = isf[k]

    # jitter at each N's band, vctrl at vpre (the middle level), the corner's own passives
    f = noise.grid()
    k_mid = len(p["levels_v"]) // 2
    inputs = dict(
        pump_a2_per_hz=np.interp(f, nz["f_hz"], nz["pump_a2_per_hz"]),
        pump_duty=p["t_on_s"][k_mid] * fref,
        detector_sigma_s=p["detector_sigma_s"], divider_sigma_s=DIVIDER_SIGMA_S,
        r1_v2_per_hz=np.interp(f, nz["f_hz"], nz["r1_v2_per_hz"]),
        vreg_v2_per_hz=np.interp(f, nz["f_hz"], nz["vreg_v2_per_hz"]),
        kvreg=abs(p["kvreg_hz_per_v"]), kvreg_f_hz=p["kvreg_f_hz"],
        ring_l_1mhz=l_isf, ring_corner_hz=isf["flicker_corner_hz"], ring_f_hz=f_isf,
        head_a2_per_hz=np.interp(f, fm["f_hz"], fm["head_a2_per_hz"]),
        df_di=fm["df_di_hz_per_a"], df_di_f_hz=fm["df_di_f_hz"], ring_raise=raise_by)
    loops = []
    for n, b in p["bands"].items():
        loops.append(dict(icp=p["icp_a"][k_mid], kvco=b["kvco_hz_per_v"][k_mid], n=int(n),
                          r1=lpf["r1_ohm"] * p["rfac"], c1=lpf["c1_f"] * p["cfac"],
                          c2=lpf["c2_f"] * p["cfac"] + p["c_ring_f"][k_mid], td=td, fref=fref))
    (total, by, spectra, n_worst), each = noise.worst_n(f, loops, inputs)
    out["jitter_rms_ps"] = total * 1e12
    out["jitter_at_n"] = n_worst
    for k, v in by.items():
        out[f"jitter_{k}_ps"] = v * 1e12
    for n in sorted(each):
        out[f"jitter_n{n}_ps"] = each[n] * 1e12
        out[f"ring_scale_n{n}"] = noise.referred(n * fref, f_isf)
    # L(1 MHz) at the output by source, worst N
    k1 = int(np.argmin(abs(f - noise.F_FOM)))
    for k, v in spectra.items():
        out[f"l_1mhz_{k}_dbc_hz"] = float(noise.l_out_dbc_hz(v[k1], n_worst * fref))
    out["l_1mhz_total_dbc_hz"] = float(noise.l_out_dbc_hz(sum(spectra.values())[k1], n_worst * fref))
    return out, (f, spectra, n_worst * fref)


USAGE = """usage: python3 -m model.bench DIR          (reads DIR/params.json and DIR/isf.txt)
       python3 -m model.bench DIR --loop   (the loop's figures alone, judged; exit 1 when missed)"""


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2 and argv[1] == "--loop":
        return main_loop(argv[0])
    if len(argv) != 1:
        print(USAGE, file=sys.stderr)
        return 2
    d = argv[0]
    try:
        with open(os.path.join(d, "params.json")) as handle:
            p = json.load(handle)
        isf = read_isf(os.path.join(d, "isf.txt"))
        with open(os.path.join(d, "loop_params.json"), "w") as handle:
            json.dump(loop_params(p), handle, indent=1)
        out, (f, spectra, f0) = figures(p, isf)
    except (OSError, ValueError, KeyError) as exc:
        print(f"model.bench: {exc}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER") or os.environ.get("FCPLL_CORNER") or "tt"
    note = (f"model bench at {corner}, N = {int(round(f0 / p['fref_hz']))}, {f0 / 1e9:.2f} GHz, "
            f"vctrl at vpre; reference noise excluded; ring at FoM {out['vco_fom_used_db']:.1f} dB")
    noise.write_csv(os.path.join(d, "phase_noise.csv"), f, spectra, f0, note)
    print("# model figures; jitter 10 kHz-100 MHz excludes the reference's own noise; "
          "noise figures are estimates (.noise and the impulse sensitivity; ngspice devices are "
          f"silent in transient); divider timing noise is an estimate of "
          f"{DIVIDER_SIGMA_S * 1e15:.0f} fs rms an edge, not simulated")
    print("# the ring: its stages' own noise through the impulse sensitivity (ring_isf) and its heads' "
          "current noise as FM through df/dI (bias_fm), each referred from its measured frequency to "
          "N fref by (N fref / f)^2 (ring_scale_nN), raised together to FoM -153 dB where better; "
          "the supply gain is referred likewise; jitter_rms_ps is the worst N's")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


def main_loop(d):
    """The loop's figures alone, judged against the locked limits: exit 1 where one is missed."""
    import tomllib
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        with open(os.path.join(d, "params.json")) as handle:
            p = json.load(handle)
        with open(os.path.join(root, "signoff", "fcpll.limits.toml"), "rb") as handle:
            limits = tomllib.load(handle)
        out = loop_figures(p)
        lines, ok = loop_verdict(out, limits)
    except (OSError, ValueError, KeyError) as exc:
        print(f"model.bench: {exc}", file=sys.stderr)
        return 2
    print("# loop figures of the model (the model bench's loop-gain runs alone)")
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    for line in lines:
        print(line)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
