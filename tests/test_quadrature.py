"""Unit tests of measure/quadrature.py on synthetic clocks with known spacings."""

import subprocess

import numpy as np
import pytest

from measure import quadrature

F = 4e9
T = np.arange(0, 10 / F, 1 / F / 200)
LEVEL = 0.35


def clock(delay_deg, duty=0.5, t=T):
    ph = (t * F - np.asarray(delay_deg) / 360.0) % 1.0
    return np.where(ph < duty, 0.7, 0.0) + 0.0 * t


def smooth(v):
    # 20 % rise time: edges by interpolation, not sample placement
    k = np.ones(9) / 9
    return np.convolve(v, k, mode="same")


def outs(d=(0, 90, 180, 270)):
    return [smooth(clock(x)) for x in d]


def test_known_spacings():
    s, _ = quadrature.spacings(T, outs((0, 93.6, 180, 270)), LEVEL, start=1 / F)
    assert s.mean(axis=0) == pytest.approx([93.6, 86.4, 90, 90], abs=0.05)


def test_swapped_order_fails():
    with pytest.raises(ValueError):
        quadrature.spacings(T, outs((0, 270, 180, 90)), LEVEL, start=1 / F)


def test_inverted_output_fails():
    o = outs()
    o[2] = 0.7 - o[2]
    with pytest.raises(ValueError):
        quadrature.spacings(T, o, LEVEL, start=1 / F)


def test_duty():
    v = smooth(clock(0, 0.46))
    assert quadrature.duty(T, v, LEVEL, start=1 / F) == pytest.approx(46.0, abs=0.2)


def test_three_sigma_signed_not_folded():
    # errors +1, -1 alternating: folding absolute values first gives 1 + 0 = 1 deg; the signed
    # error has mean 0 and std 1.017 (ddof 1), so 3.05 deg
    e = [1.0, -1.0] * 15
    assert quadrature.three_sigma(e) == pytest.approx(3 * np.std(e, ddof=1), rel=1e-9)
    assert quadrature.three_sigma(e) == pytest.approx(3.051, abs=0.01)
    # a mean of the wrong sign counts by its size
    assert quadrature.three_sigma([-2.0, -2.0, -2.0]) == pytest.approx(2.0)


def test_three_sigma_needs_seeds():
    with pytest.raises(ValueError):
        quadrature.three_sigma([1.0])
    with pytest.raises(ValueError):
        quadrature.three_sigma([1.0, float("nan")])


def seeds_with(spread, k, n=12, base=90.0):
    """n seeds of four spacings, spacing k spread by +-spread (zero mean), the others +-0.1."""
    sign = np.tile([1.0, -1.0], n // 2)
    s = np.full((n, 4), base) + 0.1 * sign[:, None]
    s[:, k] = base + spread * sign
    return s


@pytest.mark.parametrize("k", [0, 1, 2, 3])
def test_worst_spacing_each_position(k):
    worst, f, kk, mean, std, by_f = quadrature.statistics({"4.0": seeds_with(1.0, k)})
    assert kk == k
    assert worst == pytest.approx(3 * 1.0 * np.sqrt(12 / 11), rel=1e-6)


@pytest.mark.parametrize("order", [("4.0", "4.5"), ("4.5", "4.0")])
@pytest.mark.parametrize("big", ["4.0", "4.5"])
def test_worst_frequency_both_orders(order, big):
    # the larger spread at one frequency, in either place of the dict, wins; a max replaced by
    # the first frequency fails one of these
    per = {}
    for f in order:
        per[f] = seeds_with(1.0 if f == big else 0.5, 2 if f == big else 1)
    worst, f, k, mean, std, by_f = quadrature.statistics(per)
    assert f == big and k == (2)
    assert by_f["4.0"] != by_f["4.5"]


def test_worst_spacing_both_orders_across_spacings():
    a = seeds_with(0.5, 0)
    a[:, 3] = 90 + 0.8 * np.tile([1.0, -1.0], 6)
    b = a[:, ::-1].copy()
    assert quadrature.statistics({"4.0": a})[2] == 3
    assert quadrature.statistics({"4.0": b})[2] == 0
    assert quadrature.statistics({"4.0": a})[0] == pytest.approx(quadrature.statistics({"4.0": b})[0])


def test_signed_mean_counts():
    # every seed +0.6 on spacing 1 and -0.6 on spacing 2, no spread: 0.6 deg; with the
    # spacings' errors pooled by absolute value first the spread would vanish the same way,
    # but spacing 3 at +-0.3 about 0 must read 3 std, not its mean absolute value
    s = np.full((10, 4), 90.0)
    s[:, 0] += 0.6
    s[:, 1] -= 0.6
    s[:, 2] += 0.3 * np.tile([1.0, -1.0], 5)
    worst, f, k, mean, std, _ = quadrature.statistics({"4.5": s})
    assert k == 2 and worst == pytest.approx(3 * 0.3 * np.sqrt(10 / 9), rel=1e-6)


# ---- the whole measurement on a synthetic chain run -------------------------------------
def sclock(delay_deg, duty, t, freq=F):
    """A smooth clock (0..0.7 V) at freq rising at phase delay_deg, high for duty of the cycle:
    edges placed by the waveform, not by the samples."""
    c = np.cos(np.pi * np.asarray(duty))
    a = np.arcsin(c)
    ph = 2 * np.pi * (t * freq - np.asarray(delay_deg) / 360.0)
    return 0.35 + 0.35 * np.tanh(8.0 * (np.sin(ph + a) - c))


TS = 1e-12
SEG = 1.5e-9


def write_chain(folder, f="4.0", delays=None, duties=None, ramp=None, vreg=0.55, load=3e-3,
                curve=((1e-3, 0.56), (5e-3, 0.54)), freq=None):
    """seg_<f>.txt and w_<f>.txt: nominal, seeds 1..n and return, each SEG long, ck90's delay
    in each segment from `delays` (deg, its first and last entries the nominal and return);
    the clocks at freq (Hz, default the chain's own f)."""
    fr = float(f) * 1e9 if freq is None else freq
    n = len(delays)
    t = np.arange(0, n * SEG, TS)
    d90 = np.zeros_like(t)
    dut = np.full_like(t, 0.5)
    with open(folder / f"seg_{f}.txt", "w") as fh:
        fh.write("# segment t0_s t1_s band vctrl_v vreg_v\n")
        for j, dl in enumerate(delays):
            name = "nominal" if j == 0 else ("return" if j == n - 1 else str(10 + j))
            fh.write(f"{name} {j * SEG} {(j + 1) * SEG} 3 0.35 {vreg}\n")
            m = (t >= j * SEG) & (t < (j + 1) * SEG)
            d90[m] = dl
            if ramp is not None and j == ramp:
                d90[m] += 2.0 * (t[m] - j * SEG) / SEG
            if duties is not None:
                dut[m] = duties[j]
    cols = [sclock(0, 0.5, t, fr), sclock(90 + d90, 0.5, t, fr), sclock(180, dut, t, fr),
            sclock(270, 0.5, t, fr)]
    pn = cols[0] - 0.35
    with open(folder / f"w_{f}.txt", "w") as fh:
        fh.write("time v(ck0) v(ck90) v(ck180) v(ck270) v(p0) v(n0) vvreg#branch\n")
        for i in range(len(t)):
            fh.write("%.6e %s %.4f %.4f %.6e\n" % (t[i], " ".join("%.4f" % c[i] for c in cols),
                                                   pn[i], -pn[i], -load))
    np.savetxt(folder / "vreg_curve.txt", np.array(curve))


def test_measure_known_answer(tmp_path):
    # ck90 late by +1, -1, +1, -1 deg in four seeds: spacing 1 errors +1, -1, ...; spacing 2 the
    # opposite; mean 0, std 1.1547: 3.464 deg at spacing 1 (the first of two equal)
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0], duties=[0.5, 0.5, 0.47, 0.5, 0.5, 0.5])
    res = quadrature.measure(str(tmp_path), LEVEL)
    assert res["error_3sigma_deg"] == pytest.approx(3 * np.std([1, -1, 1, -1], ddof=1), abs=0.02)
    assert res["worst_spacing"] in (1, 2)
    assert res["seeds_4.0"] == 4
    assert res["duty_min_pct"] == pytest.approx(47.0, abs=0.3)
    assert res["duty_pct_ck180"] == pytest.approx(49.25, abs=0.3)
    assert res["vreg_check_mv"] == pytest.approx(0.0, abs=0.01)


def test_measure_worst_frequency_both_orders(tmp_path):
    for big, small in (("4.0", "4.5"), ("4.5", "4.0")):
        d = tmp_path / big
        d.mkdir()
        write_chain(d, big, delays=[0, 2, -2, 2, -2, 0])
        write_chain(d, small, delays=[0, 1, -1, 1, -1, 0])
        res = quadrature.measure(str(d), LEVEL)
        assert res["worst_f_ghz"] == float(big)
        assert res["error_3sigma_deg"] == pytest.approx(3 * np.std([2, -2, 2, -2], ddof=1), abs=0.03)


def test_nominal_frequency_known_and_off_target_fails(tmp_path):
    # clocks at 4.45 and 4.52 GHz in the 4.5 GHz chain: read to 1 MHz, 0.5 % off passes
    write_chain(tmp_path, "4.5", delays=[0, 1, -1, 1, -1, 0], freq=4.52e9)
    assert quadrature.measure(str(tmp_path), LEVEL)["f_nominal_ghz_4.5"] == pytest.approx(4.52, abs=1e-3)
    write_chain(tmp_path, "4.5", delays=[0, 1, -1, 1, -1, 0], freq=4.45e9)
    with pytest.raises(ValueError, match="target"):
        quadrature.measure(str(tmp_path), LEVEL)
    # a chain set for 4.0 GHz whose clocks run at 4.5 fails the same way
    d = tmp_path / "other"
    d.mkdir()
    write_chain(d, "4.0", delays=[0, 1, -1, 1, -1, 0], freq=4.5e9)
    with pytest.raises(ValueError, match="target"):
        quadrature.measure(str(d), LEVEL)


def test_drift_fails(tmp_path):
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0], ramp=2)
    with pytest.raises(ValueError, match="still moving"):
        quadrature.measure(str(tmp_path), LEVEL)


def test_return_must_match_nominal(tmp_path):
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0.5])
    with pytest.raises(ValueError, match="again"):
        quadrature.measure(str(tmp_path), LEVEL)


def test_vreg_off_the_regulator_fails(tmp_path):
    # the regulator gives 0.550 V at 3 mA; a run on 0.555 V fails
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0], vreg=0.550)
    assert quadrature.measure(str(tmp_path), LEVEL)["vreg_check_mv"] < 0.01
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0], vreg=0.555)
    with pytest.raises(ValueError, match="vreg"):
        quadrature.measure(str(tmp_path), LEVEL)


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises((ValueError, OSError)):
        quadrature.measure(str(tmp_path / "none"), LEVEL)
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0])
    (tmp_path / "w_4.0.txt").write_text("time v(ck0)\n0 0.1 oops\n")
    with pytest.raises(ValueError):
        quadrature.measure(str(tmp_path), LEVEL)
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0])
    (tmp_path / "seg_4.0.txt").write_text("nominal 0 1e-9\n")
    with pytest.raises(ValueError):
        quadrature.measure(str(tmp_path), LEVEL)
    write_chain(tmp_path, delays=[0, 1, -1, 1, -1, 0])
    (tmp_path / "vreg_curve.txt").unlink()
    with pytest.raises((ValueError, OSError)):
        quadrature.measure(str(tmp_path), LEVEL)


def test_alter_draws_match_copies(tmp_path):
    # the chain deck's alter lines carry the same value on every device as the seed's copies
    script = tmp_path / "m.tcl"
    root = __file__.rsplit("/tests/", 1)[0]
    script.write_text(f"""
source {root}/benches/lib/common.tcl
source {root}/benches/lib/mismatch.tcl
set srcs {{}}
foreach c {{ring bandbank outbuf div2}} {{ lappend srcs {root}/blocks/$c.sp }}
set insts {{xring ring xob0 outbuf xdiv2 div2}}
fcpll::mismatch_write $srcs 23 {tmp_path}/c.sp $insts
puts [join [fcpll::mismatch_alters $srcs 23 $insts] \\n]
""")
    out = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, check=True).stdout
    import re
    alt = dict(re.findall(r"alter @n\.(\S+)\[delvtrand\]=(\S+)", out))
    subs, cur = {}, None
    for line in (tmp_path / "c.sp").read_text().splitlines():
        m = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if m:
            cur = m.group(1)
            subs[cur] = []
        elif cur:
            subs[cur].append(line)
    vals = {}

    def walk(sub, path):
        for line in subs[sub]:
            m = re.match(r"\s*(N\S+)\s.*delvtrand=(\S+)", line)
            if m:
                vals[(path + "." + m.group(1)).lower()] = m.group(2)
                continue
            m = re.match(r"\s*(x\S+)\s+.*\s(\S+)\s*$", line, re.I)
            if m and m.group(2) in subs:
                walk(m.group(2), path + "." + m.group(1))

    for inst, cell in (("xring", "ring"), ("xob0", "outbuf"), ("xdiv2", "div2")):
        walk(f"{cell}__{inst}", inst)
    assert len(vals) > 100 and vals == alt
    assert any(".xheads." in k for k in alt)
