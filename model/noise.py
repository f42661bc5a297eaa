"""Phase noise by source and integrated jitter"""

import math
import sys

import numpy as np

from model.loop import closed_loop

F_LO, F_HI = 10e3, 100e6          # jitter integration band (the reference's own noise excluded)
FOM_FLOOR_DB = -153.0             # the ring is never taken better than this FoM at 1 MHz
F_FOM = 1e6
_trapz = getattr(np, "trapezoid", None) or np.trapz


def grid(points=400):
    return np.logspace(math.log10(F_LO), math.log10(F_HI), points)


def fom_db(l_dbc_hz, f0, power_w, df=F_FOM):
    """FoM = L(df) - 20 log(f0 / df) + 10 log(P / 1 mW)."""
    return l_dbc_hz - 20 * math.log10(f0 / df) + 10 * math.log10(power_w / 1e-3)


def l_of_fom(fom, f0, power_w, df=F_FOM):
    return fom + 20 * math.log10(f0 / df) - 10 * math.log10(power_w / 1e-3)


def ltv_phase_noise_dbc_hz(in2_per_hz, gamma_rms, q_max, dw):
    """L(dw) = 10 log(i_n^2/df Gamma_rms^2 / (2 q_max^2 dw^2)), one node's source, 1/f^2 region."""
    return 10 * math.log10(in2_per_hz * gamma_rms ** 2 / (2 * q_max ** 2 * dw ** 2))


def flicker_corner(w_device_1f, gamma_dc_ratio):
    """w_1/f^3 = w_1/f (Gamma_dc / Gamma_rms)^2."""
    return w_device_1f * gamma_dc_ratio ** 2


def ring_sphi(f, l_1mhz, corner_hz):
    """One-sided phase PSD (rad^2/Hz) of the free ring: L falls 20 dB/dec, 30 below the corner,
    and L(1 MHz) = l_1mhz."""
    shape = (F_FOM / f) ** 2 * (1 + corner_hz / f) / (1 + corner_hz / F_FOM)
    return 2 * 10 ** (l_1mhz / 10) * shape


def fm_sphi(f, s_i, df_di):
    """One-sided phase PSD (rad^2/Hz) of the free ring from a current noise s_i (A^2/Hz) into
    the rail that every stage shares: S_f = (df/dI)^2 S_i, S_phi = S_f / f^2."""
    return df_di ** 2 * s_i / f ** 2


def l_of_sphi(s_phi):
    """L (dBc/Hz) of a one-sided phase PSD: L = S_phi / 2."""
    return 10 * np.log10(np.asarray(s_phi) / 2)


def referred(f0, f_measured):
    """Scale of a free oscillator's phase PSD from the frequency it was measured at to f0, at
    equal power and FoM: (f0 / f_measured)^2. Its time jitter then holds across bands."""
    return (f0 / f_measured) ** 2


def time_psd_sampled(sigma_s, fref):
    """One-sided PSD (s^2/Hz) of a white timing error of sigma_s rms a reference cycle."""
    return 2 * sigma_s ** 2 / fref


def ring_floor(l_isf_1mhz, l_fm_1mhz, f0, power_w):
    """The ring's L(1 MHz) as estimated (the stages' own noise through the impulse sensitivity
    plus the heads' noise as FM, both at f0), its FoM, and the factor (>= 1) by which both are
    raised so that the ring is never better than an oscillator of FOM_FLOOR_DB."""
    l_est = 10 * math.log10(10 ** (l_isf_1mhz / 10) + 10 ** (l_fm_1mhz / 10))
    fom_est = fom_db(l_est, f0, power_w)
    raise_by = 10 ** (max(0.0, FOM_FLOOR_DB - fom_est) / 10)
    return l_est, fom_est, raise_by


def sources(f, loop, inputs):
    """Output time-deviation PSD (s^2/Hz) of each source at frequencies f.

    loop: icp, kvco, n, r1, c1, c2, td, fref. inputs, each spectrum on f:
      pump_a2_per_hz (both sources on), pump_duty, detector_sigma_s, divider_sigma_s
      r1_v2_per_hz (at vctrl, loop open); vreg_v2_per_hz, kvreg, kvreg_f_hz
      ring_l_1mhz, ring_corner_hz, ring_f_hz: the stages' own noise (impulse sensitivity)
      head_a2_per_hz, df_di, df_di_f_hz: the heads' current noise into the top rail
      ring_raise: the FoM floor's factor on both ring shares (ring_floor)
    The ring's shares and the supply gain were measured at their own frequencies and are
    referred to N fref; the other figures hold for every N."""
    icp, kvco, n, fref = loop["icp"], loop["kvco"], loop["n"], loop["fref"]
    f0 = n * fref
    h, e = closed_loop(f, icp, kvco, n, loop["r1"], loop["c1"], loop["c2"], loop["td"])
    h2, e2 = abs(h) ** 2, abs(e) ** 2
    w = 2 * np.pi * f
    to_time = 1 / (2 * np.pi * f0) ** 2
    kvreg = inputs["kvreg"] * f0 / inputs["kvreg_f_hz"]
    raise_by = inputs.get("ring_raise", 1.0)
    # input-referred: a timing error at the detector, through H
    pump_in = inputs["pump_a2_per_hz"] * inputs["pump_duty"] / (icp * fref) ** 2
    out = {
        "pump": pump_in * h2,
        "detector": time_psd_sampled(inputs["detector_sigma_s"], fref) * h2,
        "divider": time_psd_sampled(inputs["divider_sigma_s"], fref) * h2,
        # at vctrl or on vreg, loop open: t = (K / f0) integral of v, through 1 - H
        "r1": inputs["r1_v2_per_hz"] * (kvco / f0) ** 2 / w ** 2 * e2,
        "regulator": inputs["vreg_v2_per_hz"] * (kvreg / f0) ** 2 / w ** 2 * e2,
        # the free ring, referred to f0, through 1 - H
        "ring_isf": raise_by * ring_sphi(f, inputs["ring_l_1mhz"], inputs["ring_corner_hz"])
        * referred(f0, inputs["ring_f_hz"]) * to_time * e2,
        "bias_fm": raise_by * fm_sphi(f, inputs["head_a2_per_hz"], inputs["df_di"])
        * referred(f0, inputs["df_di_f_hz"]) * to_time * e2,
    }
    return out


def jitter_rms(f, s_t):
    """sqrt of the integral of a time PSD over f (s rms)."""
    if np.any(~np.isfinite(s_t)) or np.any(s_t < 0):
        raise ValueError("noise spectrum not finite and non-negative")
    return math.sqrt(_trapz(s_t, f))


def jitter_by_source(f, loop, inputs):
    s = sources(f, loop, inputs)
    by = {k: jitter_rms(f, v) for k, v in s.items()}
    total = math.sqrt(sum(v ** 2 for v in by.values()))
    return total, by, s


def worst_n(f, loops, inputs):
    """The loop (one a value of N) whose total jitter is the largest, and every N's total:
    (total, by source, spectra, n), {n: total}."""
    if not loops:
        raise ValueError("no loop to judge")
    worst, each = None, {}
    for lp in loops:
        total, by, spectra = jitter_by_source(f, lp, inputs)
        each[lp["n"]] = total
        if worst is None or total > worst[0]:
            worst = (total, by, spectra, lp["n"])
    return worst, each


def l_out_dbc_hz(s_t, f0):
    """SSB phase noise at the output frequency f0 from a time PSD: L = (2 pi f0)^2 S_t / 2."""
    return 10 * np.log10((2 * np.pi * f0) ** 2 * s_t / 2 + 1e-300)


def write_csv(path, f, by_source, f0, note):
    names = list(by_source)
    cols = [f] + [l_out_dbc_hz(by_source[k], f0) for k in names]
    cols.append(l_out_dbc_hz(sum(by_source.values()), f0))
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        handle.write(",".join(["f_hz"] + names + ["total"]) + "\n")
        for row in np.column_stack(cols):
            handle.write(",".join(f"{x:.6g}" for x in row) + "\n")


def read_csv(path):
    with open(path) as handle:
        lines = [l for l in handle if l.strip()]
    notes = [l[1:].strip() for l in lines if l.startswith("#")]
    body = [l for l in lines if not l.startswith("#")]
    if len(body) < 3:
        raise ValueError(f"{path}: no phase-noise rows")
    names = body[0].strip().split(",")
    data = np.array([[float(x) for x in l.split(",")] for l in body[1:]])
    if data.shape[1] != len(names) or names[0] != "f_hz":
        raise ValueError(f"{path}: garbled header or rows")
    return names, data, notes


def plot(csv_path, png_path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    if not run.strip():
        raise ValueError("the plot needs the run that made its file")
    names, data, notes = read_csv(csv_path)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for i, name in enumerate(names[1:], start=1):
        style = dict(color="k", lw=2) if name == "total" else dict(lw=1.2)
        ax.semilogx(data[:, 0], data[:, i], label=name, **style)
    top = np.max(data[:, 1:])
    ax.set_ylim(top - 80, top + 5)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("L at the output (dBc/Hz), model estimate")
    title = "Phase noise by source, an estimate from the model (%s)" % run.strip()
    ax.set_title(title + ("\n" + notes[0] if notes else ""), fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(png_path)
    print(f"model.noise: wrote {png_path}")


USAGE = "usage: python3 -m model.noise plot PHASE_NOISE_CSV PNG RUN"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4 or argv[0] != "plot":
        print(USAGE, file=sys.stderr)
        return 2
    try:
        plot(argv[1], argv[2], argv[3])
    except (OSError, ValueError) as exc:
        print(f"model.noise: {exc}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
