"""Current noise of the ring's heads"""

import argparse
import os
import sys

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import waves  # noqa: E402

REPORT_HZ = (1e4, 1e6, 1e7)


def read_ascii_raw(path):
    """Names and a (points, variables) array of the first plot of an ngspice ASCII raw file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        v0 = lines.index("Variables:")
        d0 = next(i for i, l in enumerate(lines) if l.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise ValueError(f"{path}: not an ngspice ASCII raw file")
    names = [lines[v0 + 1 + k].split()[1] for k in range(nvar)]
    tokens = " ".join(lines[d0 + 1:]).split()
    if len(tokens) < npts * (nvar + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {npts} points of {nvar} variables")
    data = np.array(tokens[:npts * (nvar + 1)], float).reshape(npts, nvar + 1)[:, 1:]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values not finite")
    return names, data


def device_totals(names):
    """Indexes of the per-device totals among ngspice's noise vectors: onoise_<device>, the
    vectors of whose name each generator's vector (onoise_<device>_<generator>) extends."""
    out = {}
    for k, n in enumerate(names):
        if not n.startswith("onoise_") or n == "onoise_spectrum":
            continue
        if any(m.startswith(n + "_") for m in names) and n not in out:
            out[n[len("onoise_"):]] = k
    return out


def shares(names, data, freqs=REPORT_HZ):
    """Total current noise (A^2/Hz) and each device's share of it at each of `freqs`.

    The output is 1 V per A of vtop current, so each contribution's square is its A^2/Hz.
    The devices' powers must sum to the total within 2 %."""
    f = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")] ** 2
    dev = device_totals(names)
    if not dev:
        raise ValueError("no per-device noise vectors")
    power = {d: data[:, k] ** 2 for d, k in dev.items()}
    summed = sum(power.values())
    if np.any(np.abs(summed - total) > 0.02 * total):
        raise ValueError("the devices' noise does not sum to the total")
    rows = []
    for fq in freqs:
        if not f[0] <= fq <= f[-1]:
            raise ValueError(f"{fq:.3g} Hz outside the noise sweep")
        t = float(np.exp(np.interp(np.log(fq), np.log(f), np.log(total))))
        s = {d: float(np.exp(np.interp(np.log(fq), np.log(f), np.log(p + 1e-300)))) / t
             for d, p in power.items()}
        rows.append((fq, t, s))
    return f, total, rows


def read_gm(path, count):
    """|i| of each head per volt of vctrl (one AC point: f, then re and im a head)."""
    rows = [l for l in open(path) if l.strip() and not l.lstrip()[0].isalpha()]
    if len(rows) != 1:
        raise ValueError(f"{path}: one AC point expected")
    x = np.array(rows[0].split(), float)
    if len(x) == 1 + 2 * count:
        re, im = x[1::2], x[2::2]
    elif len(x) == 3 * count:
        re, im = x[1::3], x[2::3]
    else:
        raise ValueError(f"{path}: {len(x)} columns for {count} heads")
    return np.hypot(re, im)


def head_spectrum(path):
    w = waves.read_wrdata(path)
    names = [n for n in w if n != "time"]
    if len(names) != 1 or len(w["time"]) < 10:
        raise ValueError(f"{path}: one noise spectrum expected")
    return w["time"], w[names[0]] ** 2


def measure(run_dir, heads):
    names, data = read_ascii_raw(os.path.join(run_dir, "head_devices.raw"))
    f, total, rows = shares(names, data)
    gm = read_gm(os.path.join(run_dir, "head_gm.txt"), len(heads))
    control = int(np.argmax(gm))
    out, text = {}, []
    for k, h in enumerate(heads):
        fk, sk = head_spectrum(os.path.join(run_dir, f"head_{k}.txt"))
        role = "control" if k == control else "fixed"
        out[f"head_{k}_gm_a_per_v"] = float(gm[k])
        text.append(f"# head {k}: {h}, the {role} head ({gm[k] * 1e3:.3g} mA/V from vctrl)")
        for fq in REPORT_HZ:
            v = float(np.sqrt(np.exp(np.interp(np.log(fq), np.log(fk), np.log(sk)))))
            key = f"{role}_head_na_rthz_{fq:.0e}".replace("+0", "").replace("+", "")
            if role == "fixed" and key in out:
                key = f"fixed{k}_head_na_rthz_{fq:.0e}".replace("+0", "").replace("+", "")
            out[key] = v * 1e9
    for fq, t, s in rows:
        tag = f"{fq:.0e}".replace("+0", "").replace("+", "")
        out[f"head_total_na_rthz_{tag}"] = float(np.sqrt(t)) * 1e9
        top = sorted(s.items(), key=lambda x: -x[1])
        text.append(f"# shares at {fq:.3g} Hz: " + ", ".join(f"{d} {100 * v:.1f} %" for d, v in top if v >= 0.005))
    np.savetxt(os.path.join(run_dir, "head_noise.txt"), np.column_stack([f, total]),
               header="f_hz i2_a2_per_hz (whole vtop current, .noise)", fmt="%.6e")
    return out, text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("dir", help="the head-noise deck's run folder; DIR/head_noise.txt is written")
    ap.add_argument("--heads", required=True, help="the heads' device names, comma-separated")
    a = ap.parse_args(argv)
    heads = [h for h in a.heads.split(",") if h]
    try:
        out, text = measure(a.dir, heads)
    except (OSError, ValueError, KeyError, IndexError) as exc:
        print(f"measure.headnoise: {exc}", file=sys.stderr)
        return 2
    for line in text:
        print(line)
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
