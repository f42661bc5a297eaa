"""Loop and noise model tests"""

import math

import numpy as np
import pytest

from measure import modelbench
from model import loop, noise

ICP, KVCO, N, R1, C1 = 80e-6, 1.2e9, 16, 10.5e3, 9e-12


def exact_crossing(icp, kvco, n, r1, c1):
    """C2 = 0: |G|^2 = (a / w^2)^2 (1 + w^2 tau^2), a = Icp Kvco / (N C1)."""
    a, tau = icp * kvco / (n * c1), r1 * c1
    w2 = (a ** 2 * tau ** 2 + math.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2
    return math.sqrt(w2)


def test_crossover_known_answer():
    w = exact_crossing(ICP, KVCO, N, R1, C1)
    fc, pm = loop.crossover(ICP, KVCO, N, R1, C1, 1e-20, 0.0)
    assert fc == pytest.approx(w / (2 * math.pi), rel=1e-6, abs=0)
    assert pm == pytest.approx(math.degrees(math.atan(w * R1 * C1)), abs=1e-3)


def test_delay_and_pole_take_margin():
    fc, pm0 = loop.crossover(ICP, KVCO, N, R1, C1, 1e-20, 0.0)
    _, pm1 = loop.crossover(ICP, KVCO, N, R1, C1, 1e-20, 2e-9)
    assert pm0 - pm1 == pytest.approx(math.degrees(2 * math.pi * fc * 2e-9), rel=1e-6, abs=0)
    _, pm2 = loop.crossover(ICP, KVCO, N, R1, C1, 0.32e-12, 0.0)
    assert pm2 < pm0 - 5


def test_margin_agrees_with_the_gain_itself():
    fc, pm = loop.crossover(ICP, KVCO, N, R1, C1, 0.32e-12, 2.1e-9)
    g = loop.open_loop_gain(fc, ICP, KVCO, N, R1, C1, 0.32e-12, 2.1e-9)
    assert abs(g) == pytest.approx(1, rel=1e-6, abs=0)
    assert pm == pytest.approx(180 + math.degrees(np.angle(g)), abs=1e-6)


def test_halved_pump_moves_bandwidth_by_about_half():
    fc, _ = loop.crossover(ICP, KVCO, N, R1, C1, 0.32e-12, 2.1e-9)
    fh, _ = loop.crossover(ICP / 2, KVCO, N, R1, C1, 0.32e-12, 2.1e-9)
    assert 0.45 < fh / fc < 0.65


def test_sweep_takes_the_worst_case():
    pts = [dict(n=12, band=3, vctrl=0.25, icp=ICP, kvco=KVCO, c_ring=0.1e-12),
           dict(n=18, band=20, vctrl=0.45, icp=ICP, kvco=KVCO / 3, c_ring=0.1e-12)]
    for order in (pts, pts[::-1]):
        cases = loop.sweep(order, ((1.2, 1.2), (0.8, 0.8)), R1, C1, 0.22e-12, 2.1e-9)
        assert len(cases) == 4
        # Icp R1 holds over the pairs, so the slowest is R and C x 1.2 (zero and pole lowest)
        slow = min(cases, key=lambda c: c["fc"])
        assert slow["n"] == 18 and slow["rfac"] == 1.2
        assert slow["c2"] == pytest.approx(0.22e-12 * 1.2 + 0.1e-12, rel=1e-9, abs=0)
        assert slow["icp"] == pytest.approx(ICP / 1.2, rel=1e-9, abs=0)


def test_pump_current_follows_r1_in_the_crossed_pairs():
    pts = [dict(n=16, band=5, vctrl=0.35, icp=ICP, kvco=KVCO, c_ring=0.1e-12)]
    spreads = ((0.8, 1.2), (1.2, 0.8))
    # measured at rfac 1.2 (ss_hot): R1 x 0.8 runs with 1.5 times the current, Icp R1 held
    cases = loop.sweep(pts, spreads, R1, C1, 0.22e-12, 2.1e-9, 1.2)
    low, high = cases
    assert low["icp"] == pytest.approx(1.5 * ICP, rel=1e-9, abs=0) and high["icp"] == pytest.approx(ICP, rel=1e-9, abs=0)
    assert low["icp"] * low["r1"] == pytest.approx(high["icp"] * high["r1"], rel=1e-9, abs=0)
    fc, pm = loop.crossover(1.5 * ICP, KVCO, 16, 0.8 * R1, 1.2 * C1, 0.22e-12 * 1.2 + 0.1e-12, 2.1e-9)
    assert (low["fc"], low["pm"]) == (pytest.approx(fc, rel=1e-9, abs=0), pytest.approx(pm, rel=1e-9, abs=0))
    # measured at rfac 0.8 (ff_cold): the same pairs, the currents the other way round
    low, high = loop.sweep(pts, spreads, R1, C1, 0.22e-12, 2.1e-9, 0.8)
    assert low["icp"] == pytest.approx(ICP, rel=1e-9, abs=0) and high["icp"] == pytest.approx(ICP / 1.5, rel=1e-9, abs=0)
    # a corner's file without the rfac of its pump run, or a bad one, fails
    p = loop_params()
    for bad in (0.0, -1.0):
        with pytest.raises(ValueError):
            loop.loop_cases(dict(p, rfac=bad))
    del p["rfac"]
    with pytest.raises(KeyError):
        loop.loop_cases(p)


def test_bandwidth_figure_picks_the_nearer_limit_both_ways():
    assert loop.bandwidth_figure(7e6, 11e6) == 7e6      # 17 % above 6 against 27 % below 15
    assert loop.bandwidth_figure(9e6, 14e6) == 14e6
    assert loop.bandwidth_figure(3e6, 14e6) == 3e6      # a miss below
    assert loop.bandwidth_figure(9e6, 20e6) == 20e6     # a miss above


def test_bad_loop_fails():
    with pytest.raises(ValueError):
        loop.crossover(-ICP, KVCO, N, R1, C1, 0.3e-12, 2e-9)
    with pytest.raises(ValueError):
        loop.sweep([], ((1, 1),), R1, C1, 0.2e-12, 2e-9)


def test_fom_round_trip_and_floor_shape():
    l1 = noise.l_of_fom(-153, 4e9, 2e-3)
    assert l1 == pytest.approx(-153 + 20 * math.log10(4000) - 10 * math.log10(2), abs=1e-9)
    assert noise.fom_db(l1, 4e9, 2e-3) == pytest.approx(-153, abs=1e-9)
    f = np.array([1e5, 1e6, 1e7])
    s = noise.ring_sphi(f, -100.0, 0.0)
    assert 10 * np.log10(s / 2) == pytest.approx([-80, -100, -120], abs=1e-9)
    # a 1 MHz flicker corner: 3 dB above the 1/f^2 line at the corner, L(1 MHz) held
    s = noise.ring_sphi(np.array([1e6, 1e5]), -100.0, 1e6)
    assert 10 * np.log10(s[0] / 2) == pytest.approx(-100, abs=1e-9)
    assert 10 * np.log10(s[1] / 2) == pytest.approx(-80 + 10 * math.log10(11 / 2), abs=1e-9)


def test_ltv_formula_and_corner():
    l = noise.ltv_phase_noise_dbc_hz(1e-22, 0.5, 10e-15, 2 * math.pi * 1e6)
    assert l == pytest.approx(10 * math.log10(1e-22 * 0.25 / (2 * 1e-28 * (2 * math.pi * 1e6) ** 2)), rel=1e-9, abs=0)
    assert noise.flicker_corner(1e7, 0.1) == pytest.approx(1e5, rel=1e-9, abs=0)


def test_jitter_of_a_flat_spectrum():
    f = np.linspace(1e4, 1e8, 1001)
    assert noise.jitter_rms(f, np.full_like(f, 1e-30)) == pytest.approx(math.sqrt(1e-30 * (1e8 - 1e4)), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        noise.jitter_rms(f, np.full_like(f, np.nan))


def loop_case():
    return dict(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1, c2=0.32e-12, td=2.1e-9, fref=250e6)


def inputs_case(**over):
    f = noise.grid()
    d = dict(pump_a2_per_hz=np.full_like(f, 1e-22), pump_duty=0.01, detector_sigma_s=50e-15,
             divider_sigma_s=30e-15, r1_v2_per_hz=np.full_like(f, 1.6e-16),
             vreg_v2_per_hz=np.full_like(f, 1e-16), kvreg=3e9, kvreg_f_hz=4e9, ring_l_1mhz=-100.0,
             ring_corner_hz=1e5, ring_f_hz=4e9, head_a2_per_hz=np.full_like(f, 1e-19),
             df_di=1e12, df_di_f_hz=4e9)
    d.update(over)
    return f, d


def test_in_band_source_passes_and_ring_is_high_passed():
    f, d = inputs_case()
    s = noise.sources(f, loop_case(), d)
    # a detector timing error is passed 1:1 well inside the band
    assert s["detector"][0] == pytest.approx(noise.time_psd_sampled(50e-15, 250e6), rel=0.02, abs=0)
    # the ring's own noise is suppressed far inside the band
    free = noise.ring_sphi(f[:1], -100.0, 1e5)[0] / (2 * math.pi * N * 250e6) ** 2
    assert s["ring_isf"][0] < free * 1e-3


def test_doubled_pump_noise_doubles_its_power():
    f, d = inputs_case()
    _, by1, _ = noise.jitter_by_source(f, loop_case(), d)
    _, by2, _ = noise.jitter_by_source(f, loop_case(), dict(d, pump_a2_per_hz=d["pump_a2_per_hz"] * 2))
    assert by2["pump"] / by1["pump"] == pytest.approx(math.sqrt(2), rel=1e-9, abs=0)
    assert by2["ring_isf"] == by1["ring_isf"]


def hand_loop(f, c):
    """H and 1 - H of a loop case, written out from the filter and the gain (not model.loop)."""
    s = 2j * math.pi * f
    r1, c1, c2 = c["r1"], c["c1"], c["c2"]
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    g = c["icp"] / (2 * math.pi) * z * 2 * math.pi * c["kvco"] / s / c["n"] * np.exp(-s * c["td"])
    return abs(g / (1 + g)) ** 2, abs(1 / (1 + g)) ** 2


def test_each_source_known_answer():
    # in band, near crossover and far above it, every source's size and shaping by hand
    f = np.array([1e5, 8e6, 80e6])
    c = loop_case()
    f0 = N * 250e6
    d = dict(pump_a2_per_hz=np.full(3, 4e-22), pump_duty=0.02, detector_sigma_s=60e-15,
             divider_sigma_s=20e-15, r1_v2_per_hz=np.full(3, 2e-16), vreg_v2_per_hz=np.full(3, 3e-16),
             kvreg=5e9, kvreg_f_hz=3.6e9, ring_l_1mhz=-95.0, ring_corner_hz=0.0, ring_f_hz=3.8e9,
             head_a2_per_hz=np.full(3, 2e-19), df_di=9e11, df_di_f_hz=3.7e9)
    h2, e2 = hand_loop(f, c)
    w = 2 * math.pi * f
    want = {
        "pump": 4e-22 * 0.02 / (ICP * 250e6) ** 2 * h2,
        "detector": 2 * (60e-15) ** 2 / 250e6 * h2,
        "divider": 2 * (20e-15) ** 2 / 250e6 * h2,
        "r1": 2e-16 * KVCO ** 2 / f0 ** 2 / w ** 2 * e2,
        # the supply gain measured at 3.6 GHz, referred to f0: Kvreg f0 / 3.6 GHz
        "regulator": 3e-16 * (5e9 / 3.6e9) ** 2 / w ** 2 * e2,
        # L(1 MHz) = -95 dBc/Hz at 3.8 GHz, 20 dB/dec: S_phi = 2 L, times (f0 / 3.8 GHz)^2
        "ring_isf": 2 * 10 ** -9.5 * (1e6 / f) ** 2 * (f0 / 3.8e9) ** 2 / (2 * math.pi * f0) ** 2 * e2,
        # S_f = (df/dI)^2 S_i, S_phi = S_f / f^2, referred from 3.7 GHz
        "bias_fm": (9e11) ** 2 * 2e-19 / f ** 2 * (f0 / 3.7e9) ** 2 / (2 * math.pi * f0) ** 2 * e2,
    }
    got = noise.sources(f, c, d)
    assert set(got) == set(want)
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9, abs=0), k


def test_known_fm_source():
    # 1e-19 A^2/Hz into the rail at 1e12 Hz/A: S_f = 1e5 Hz^2/Hz, L(1 MHz) = 10 log(1e5 / 2e12)
    s_phi = noise.fm_sphi(np.array([1e6]), 1e-19, 1e12)
    assert float(noise.l_of_sphi(s_phi)[0]) == pytest.approx(10 * math.log10(1e5 / 2e12), abs=1e-9)
    # far above the band the loop leaves it alone: the output's L is the free ring's
    f = np.array([1e6, 2e9])
    _, d = inputs_case(head_a2_per_hz=np.full(2, 1e-19), df_di=1e12, df_di_f_hz=4e9)
    d = {k: (v[:2] if isinstance(v, np.ndarray) else v) for k, v in d.items()}
    s = noise.sources(f, loop_case(), d)
    l_out = noise.l_out_dbc_hz(s["bias_fm"][1], 4e9)
    assert l_out == pytest.approx(10 * math.log10(1e5 / (2 * 2e9 ** 2)), abs=0.05)
    # twice the gain, four times the power; the impulse-sensitivity share is untouched
    s2 = noise.sources(f, loop_case(), dict(d, df_di=2e12))
    assert s2["bias_fm"] == pytest.approx(4 * s["bias_fm"], rel=1e-12, abs=0)
    assert np.all(s2["ring_isf"] == s["ring_isf"])


def test_ring_referred_to_each_n():
    assert noise.referred(3e9, 4e9) == pytest.approx(0.5625, rel=1e-9, abs=0)
    f, d = inputs_case()
    # the free ring's time jitter holds across N: the share over |1 - H|^2 is the same
    per_n = []
    for n in (12, 18):
        c = dict(loop_case(), n=n)
        _, e2 = hand_loop(f, c)
        s = noise.sources(f, c, d)
        per_n.append((s["ring_isf"] / e2, s["bias_fm"] / e2, s["regulator"] / e2))
    for a, b in zip(*per_n):
        assert a == pytest.approx(b, rel=1e-9, abs=0)


def test_ring_floor_known_answer():
    l_est, fom, raise_by = noise.ring_floor(-100.0, -100.0, 4e9, 2e-3)
    assert l_est == pytest.approx(-100 + 10 * math.log10(2), abs=1e-9)
    assert fom == pytest.approx(l_est - 20 * math.log10(4000) + 10 * math.log10(2), abs=1e-9)
    assert raise_by == pytest.approx(10 ** ((-153 - fom) / 10), rel=1e-9, abs=0)
    assert raise_by > 1
    # a noisier ring is taken as it is
    assert noise.ring_floor(-80.0, -85.0, 4e9, 2e-3)[2] == 1.0


def test_worst_n_both_orders():
    f, d = inputs_case()
    quiet = dict(loop_case(), n=12)
    noisy = dict(loop_case(), n=18, kvco=0.5 * KVCO)       # slower loop: more ring noise
    for order in ([quiet, noisy], [noisy, quiet]):
        (total, by, _, n), each = noise.worst_n(f, order, d)
        assert n == 18 and total == max(each.values())
        assert each[18] > each[12] * 1.05
    with pytest.raises(ValueError):
        noise.worst_n(f, [], d)


def test_sampled_timing_noise_known_answer():
    assert noise.time_psd_sampled(100e-15, 250e6) == pytest.approx(2 * 1e-26 / 250e6, rel=1e-12, abs=0)
    # integrated over the reference's Nyquist band it gives sigma back
    assert math.sqrt(noise.time_psd_sampled(100e-15, 250e6) * 125e6) == pytest.approx(100e-15, rel=1e-9, abs=0)


def test_pump_noise_units():
    # 1 uV/rtHz across the deck's 1 kohm is 1 nA/rtHz
    assert modelbench.pump_current_noise(np.array([1e-6]))[0] == pytest.approx(1e-18, rel=1e-12, abs=0)


def test_detector_sigma_known_answer(tmp_path):
    path = tmp_path / "noise_pfd.txt"
    f = np.linspace(1e4, 1e9, 101)
    # 10 nV/rtHz flat: sigma_v = 1e-8 sqrt(B); four stages, both inputs: sqrt(8) sigma_v / slew
    np.savetxt(path, np.column_stack([f, np.full_like(f, 1e-8), f * 0, np.full_like(f, 1e-8)]))
    sigma, sigma_v = modelbench.detector_sigma(str(path), 2e10, 4)
    assert sigma_v == pytest.approx(1e-8 * math.sqrt(1e9 - 1e4), rel=1e-9, abs=0)
    assert sigma == pytest.approx(math.sqrt(8) * sigma_v / 2e10, rel=1e-9, abs=0)
    path.write_text("1 2\n")
    with pytest.raises(ValueError):
        modelbench.detector_sigma(str(path), 2e10, 4)


def test_kvreg_of_a_known_step(tmp_path):
    # a ring at 4.00 GHz on 0.54 V and 4.06 GHz on 0.56 V: 3 GHz/V
    path = tmp_path / "kvreg.txt"
    t = np.arange(0, 2.6e-9, 0.5e-12)
    half = 1.3e-9
    fr = np.where(t < half, 4.00e9, 4.06e9)
    phase = np.cumsum(fr) * 0.5e-12
    v = np.sin(2 * math.pi * phase)
    vreg = np.where(t < half, 0.54, 0.56)
    with open(path, "w") as handle:
        handle.write("time v(p0)-v(n0) v(vreg)\n")
        np.savetxt(handle, np.column_stack([t, v, vreg]), fmt="%.12e")
    k, fmid = modelbench.read_kvreg(str(path))
    assert k == pytest.approx(3e9, rel=0.01, abs=0)
    assert fmid == pytest.approx(4.03e9, rel=1e-3, abs=0)


def test_loop_delay_adds_the_detector_delay():
    from model import bench
    p = bench_params()
    assert bench.loop_params(p)["td_s"] == pytest.approx(0.5 / 250e6 + 40e-12, rel=1e-12, abs=0)
    p["td_pd_s"] = [100e-12] * 3
    assert bench.loop_params(p)["td_s"] == pytest.approx(2e-9 + 100e-12, rel=1e-12, abs=0)


def test_read_bias_fm_known_and_bad(tmp_path):
    fm, spec = tmp_path / "bias_fm.txt", tmp_path / "head_noise.txt"
    fm.write_text("df_di_hz_per_a = 9.7e11\ndf_di_f_hz = 4.02e9\n")
    f = np.logspace(4, 8, 41)
    np.savetxt(spec, np.column_stack([f, np.full_like(f, 1.4e-19)]), header="f i2")
    r = modelbench.read_bias_fm(str(fm), str(spec))
    assert r["df_di_hz_per_a"] == 9.7e11 and r["df_di_f_hz"] == 4.02e9
    assert r["head_a2_per_hz"][20] == 1.4e-19
    fm.write_text("df_di_hz_per_a = -9.7e11\ndf_di_f_hz = 4.02e9\n")
    with pytest.raises(ValueError):
        modelbench.read_bias_fm(str(fm), str(spec))
    fm.write_text("df_di_f_hz = 4.02e9\n")
    with pytest.raises(ValueError):
        modelbench.read_bias_fm(str(fm), str(spec))
    fm.write_text("df_di_hz_per_a = 9.7e11\ndf_di_f_hz = 4.02e9\n")
    np.savetxt(spec, np.column_stack([f, np.full_like(f, -1.0)]))
    with pytest.raises(ValueError):
        modelbench.read_bias_fm(str(fm), str(spec))


def test_pick_bands_known_and_garbled():
    codes = [0, 8, 16, 24, 31]
    f = [1 / (1 / 6e9 + k * 10e-12) for k in codes]      # period linear in the code
    target = [1 / (1 / 6e9 + k * 10e-12) for k in (5, 12, 30)]
    assert modelbench.pick_bands(codes, f, target) == [5, 12, 30]
    with pytest.raises(ValueError):
        modelbench.pick_bands(codes, f[::-1], target)


def test_kvco_of_a_known_curve():
    v = [0.25, 0.30, 0.35, 0.40, 0.45]
    f = [4e9 + 1.2e9 * (x - 0.35) - 2e9 * (x - 0.35) ** 2 for x in v]
    assert modelbench.kvco(v, f) == pytest.approx([1.2e9 - 4e9 * (x - 0.35) for x in v], rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        modelbench.kvco(v[:2], f[:2])


LPF = """* lpf
.subckt lpf vctrl vss
R1 vctrl nz {10.5k*rfac}    $ gain
C1 nz vss {9p*cfac}         $ zero
C2 vctrl vss {0.22p*cfac}   $ pole
Cw_nz nz vss {cwire*cfac}
.ends lpf
"""


def test_lpf_values_and_garbled():
    assert modelbench.read_lpf(LPF) == pytest.approx((10.5e3, 9e-12, 0.22e-12), rel=1e-9, abs=0)
    with pytest.raises(ValueError):
        modelbench.read_lpf(LPF.replace("C2 vctrl vss {0.22p*cfac}", "C2 vctrl vss 0.22p"))
    with pytest.raises(ValueError):
        modelbench.read_lpf("* nothing")


def write_pump_case(path, icp_up, icp_dn, delay, vdd=0.7, offs=(0.0, 0.0, 50e-12, -50e-12), tail=0.5e-9):
    """Ideal pump: current Icp from (ref or fb, the earlier) + delay to the later + delay; the
    run ends `tail` past the last cycle's end (the bench's deck: 50 ps past it)."""
    tper, t0, offs = 4e-9, 1e-9, list(offs)
    t = np.arange(0, t0 + len(offs) * tper - 0.5e-9 + tail, 0.25e-12)
    ref = np.zeros_like(t)
    i = np.zeros_like(t)
    up = np.zeros_like(t)
    for j, o in enumerate(offs):
        tr = t0 + j * tper
        ref += np.clip((t - tr) / 20e-12, 0, 1) * (t < tr + tper / 2)
        a, b = tr + delay, tr + o + delay
        if o > 0:
            i += icp_up * ((t >= a) & (t < b))
        elif o < 0:
            i -= icp_dn * ((t >= b) & (t < a))
        up += ((t >= a) & (t < a + 27e-12 + max(o, 0)))
    cols = np.column_stack([t, ref * vdd, i, up * vdd])
    with open(path, "w") as handle:
        handle.write("time v(ref) i(vc035) v(up035)\n")
        np.savetxt(handle, cols, fmt="%.9e")
    return offs


def test_pump_figures_known_and_swapped(tmp_path):
    path = tmp_path / "pump.txt"
    offs = write_pump_case(path, 80e-6, 60e-6, 40e-12)
    r = modelbench.pump_figures(str(path), ["0.35"], 0.7, 4e-9, 1e-9, offs)
    assert r["icp_up_a"][0] == pytest.approx(80e-6, rel=0.01, abs=0)
    assert r["icp_dn_a"][0] == pytest.approx(60e-6, rel=0.01, abs=0)
    assert r["icp_a"][0] == pytest.approx(70e-6, rel=0.01, abs=0)             # the mean of up and down
    assert r["td_pd_s"][0] == pytest.approx(40e-12 - 10e-12, abs=1e-12)   # ref crosses at 10 ps
    # current of the wrong sign (source terminals swapped) must fail
    offs = write_pump_case(path, -80e-6, -60e-6, 40e-12)
    with pytest.raises(ValueError):
        modelbench.pump_figures(str(path), ["0.35"], 0.7, 4e-9, 1e-9, offs)
    with pytest.raises(ValueError):
        modelbench.pump_figures(str(path), ["0.25"], 0.7, 4e-9, 1e-9, offs)


def test_pump_figures_one_zero_cycle(tmp_path):
    # the bench's three cycles (0, +50, -50 ps), the run ending 50 ps past the last one read
    path = tmp_path / "pump.txt"
    offs = write_pump_case(path, 60e-6, 90e-6, 30e-12, offs=(0.0, 50e-12, -50e-12), tail=50e-12)
    r = modelbench.pump_figures(str(path), ["0.35"], 0.7, 4e-9, 1e-9, offs)
    assert r["icp_up_a"][0] == pytest.approx(60e-6, rel=0.01, abs=0)
    assert r["icp_dn_a"][0] == pytest.approx(90e-6, rel=0.01, abs=0)
    assert r["td_pd_s"][0] == pytest.approx(30e-12 - 10e-12, abs=1e-12)
    # the same cycles in the other order: up and down read from their own cycles
    offs = write_pump_case(path, 60e-6, 90e-6, 30e-12, offs=(0.0, -50e-12, 50e-12), tail=50e-12)
    r = modelbench.pump_figures(str(path), ["0.35"], 0.7, 4e-9, 1e-9, offs)
    assert r["icp_up_a"][0] == pytest.approx(60e-6, rel=0.01, abs=0)
    assert r["icp_dn_a"][0] == pytest.approx(90e-6, rel=0.01, abs=0)
    # a run that ends inside its last cycle fails
    offs = write_pump_case(path, 60e-6, 90e-6, 30e-12, offs=(0.0, 50e-12, -50e-12), tail=-1e-9)
    with pytest.raises(ValueError):
        modelbench.pump_figures(str(path), ["0.35"], 0.7, 4e-9, 1e-9, offs)


def test_edge_slew_of_a_known_ramp(tmp_path):
    path = tmp_path / "edge.txt"
    t = np.arange(0, 100e-12, 0.1e-12)
    v = np.clip((t - 20e-12) / 20e-12, 0, 1) * 0.7
    with open(path, "w") as handle:
        handle.write("time v(ref)\n")
        np.savetxt(handle, np.column_stack([t, v]), fmt="%.9e")
    assert modelbench.edge_slew(str(path), "v(ref)", 0.7) == pytest.approx(0.7 / 20e-12, rel=1e-3, abs=0)
    with open(path, "w") as handle:
        handle.write("time v(ref)\n")
        np.savetxt(handle, np.column_stack([t, 0.7 - v]), fmt="%.9e")
    with pytest.raises(ValueError):
        modelbench.edge_slew(str(path), "v(ref)", 0.7)


def bench_params():
    levels = [0.25, 0.35, 0.45]
    f = noise.grid(20)
    return {
        "fref_hz": 250e6, "levels_v": levels, "rfac": 1.0, "cfac": 1.0,
        "lpf_nominal": {"r1_ohm": R1, "c1_f": C1, "c2_f": 0.22e-12},
        "icp_a": [ICP] * 3, "td_pd_s": [40e-12] * 3, "t_on_s": [27e-12] * 3,
        "c_ring_f": [0.1e-12] * 3,
        "bands": {"16": {"band": 8, "kvco_hz_per_v": [1.2e9, 1.2e9, 1.2e9]},
                  "12": {"band": 18, "kvco_hz_per_v": [0.9e9, 0.9e9, 0.6e9]}},
        "kvreg_hz_per_v": 3e9, "kvreg_f_hz": 4e9, "detector_sigma_s": 50e-15,
        "bias_fm": {"df_di_hz_per_a": 1e12, "df_di_f_hz": 4e9, "f_hz": f.tolist(),
                    "head_a2_per_hz": [1e-19] * 20},
        "noise": {"f_hz": f.tolist(), "pump_a2_per_hz": [1e-22] * 20,
                  "r1_v2_per_hz": [1.6e-16] * 20, "vreg_v2_per_hz": [1e-16] * 20},
    }


ISF = dict(gamma_rms=0.5, gamma_dc=0.05, gamma_dc_ratio=0.1, isf_charge_agreement_pct=3.0, q_max_c=20e-15,
           f0_hz=4e9, power_w=2e-3, in2_per_hz=1e-23, flicker_corner_hz=1e6, l_1mhz_dbc_hz=-120.0,
           vco_fom_estimate_db=-160.0)


def quiet_heads(p, scale=1e-6):
    p["bias_fm"]["head_a2_per_hz"] = [x * scale for x in p["bias_fm"]["head_a2_per_hz"]]
    return p


def test_bench_floor_and_worst():
    from model import bench
    # a quiet ring: the floor sets it
    out, _ = bench.figures(quiet_heads(bench_params()), ISF)
    assert out["vco_fom_estimate_db"] < -153
    assert out["vco_fom_used_db"] == -153.0
    assert out["gamma_rms"] == 0.5 and out["gamma_dc"] == 0.05
    used = noise.l_of_fom(-153.0, 4e9, 2e-3)
    assert out["ring_l_1mhz_used_dbc_hz"] == pytest.approx(used, abs=1e-6)
    # a noisy ring is taken as estimated, and its jitter grows
    out2, _ = bench.figures(bench_params(), dict(ISF, l_1mhz_dbc_hz=-70.0))
    assert out2["vco_fom_used_db"] == pytest.approx(out2["vco_fom_estimate_db"], rel=1e-9, abs=0)
    assert out2["vco_fom_used_db"] > -153
    assert out2["jitter_ring_isf_ps"] > out["jitter_ring_isf_ps"] * 3
    # the smallest bandwidth is N = 12's band at 0.45 V with R and C x 1.2 (Icp / 1.2)
    assert out["bw_min_at_n"] == 12 and out["bw_min_at_vctrl_v"] == 0.45
    assert out["bw_min_at_rfac"] == 1.2 and out["bw_min_at_cfac"] == 1.2
    fc, _ = loop.crossover(ICP / 1.2, 0.6e9, 12, R1 * 1.2, C1 * 1.2, 0.22e-12 * 1.2 + 0.1e-12,
                           0.5 / 250e6 + 40e-12)
    assert out["bandwidth_min_mhz"] == pytest.approx(fc / 1e6, rel=1e-6, abs=0)
    total = math.sqrt(sum(out[f"jitter_{k}_ps"] ** 2 for k in
                          ("pump", "detector", "divider", "r1", "regulator", "ring_isf", "bias_fm")))
    assert out["jitter_rms_ps"] == pytest.approx(total, rel=1e-9, abs=0)


def test_bench_bias_fm_known_answer():
    from model import bench
    # 1e-19 A^2/Hz at 1e12 Hz/A, read at the ring's own frequency: L(1 MHz) = 10 log(1e5 / 2e12)
    out, _ = bench.figures(bench_params(), ISF)
    assert out["ring_l_1mhz_bias_fm_dbc_hz"] == pytest.approx(10 * math.log10(1e5 / 2e12), abs=1e-6)
    assert out["ring_l_1mhz_estimate_dbc_hz"] == pytest.approx(
        10 * math.log10(1e5 / 2e12 + 1e-12), abs=1e-6)
    assert out["vco_fom_used_db"] == pytest.approx(out["vco_fom_estimate_db"], rel=1e-9, abs=0)
    # read at 2 GHz, the same noise at a 4 GHz ring is 6 dB higher
    p = bench_params()
    p["bias_fm"]["df_di_f_hz"] = 2e9
    out2, _ = bench.figures(p, ISF)
    assert out2["ring_l_1mhz_bias_fm_dbc_hz"] - out["ring_l_1mhz_bias_fm_dbc_hz"] == pytest.approx(
        20 * math.log10(2), abs=1e-6)
    assert out2["jitter_bias_fm_ps"] == pytest.approx(2 * out["jitter_bias_fm_ps"], rel=1e-9, abs=0)


def test_bench_jitter_at_the_worst_n_both_orders():
    from model import bench
    for slow in ("12", "16"):
        p = bench_params()
        for n in p["bands"]:
            p["bands"][n]["kvco_hz_per_v"] = [1.2e9] * 3
        p["bands"][slow]["kvco_hz_per_v"] = [0.4e9] * 3     # that N's loop is the slowest
        for order in (sorted(p["bands"]), sorted(p["bands"], reverse=True)):
            q = dict(p, bands={n: p["bands"][n] for n in order})
            out, _ = bench.figures(q, ISF)
            each = {n: out[f"jitter_n{n}_ps"] for n in (12, 16)}
            assert out["jitter_at_n"] == int(slow)
            assert out["jitter_rms_ps"] == pytest.approx(max(each.values()), rel=1e-9, abs=0)
            assert max(each.values()) > 1.05 * min(each.values())


def test_bench_fails_on_missing_isf_figure(tmp_path):
    from model import bench
    path = tmp_path / "isf.txt"
    path.write_text("".join(f"{k} = {v}\n" for k, v in ISF.items() if k != "q_max_c"))
    with pytest.raises(ValueError):
        bench.read_isf(str(path))
    p = bench_params()
    p["bands"]["16"]["kvco_hz_per_v"][1] = -1e8
    with pytest.raises(ValueError):
        bench.figures(p, ISF)


def loop_params(kvco16=KVCO, kvco12=KVCO):
    return {"fref_hz": 250e6, "td_s": 2.1e-9, "levels_v": [0.25, 0.35, 0.45],
            "icp_a": [ICP] * 3, "rfac": 1.0, "c_ring_f": [0.1e-12] * 3,
            "lpf_nominal": {"r1_ohm": R1, "c1_f": C1, "c2_f": 0.22e-12},
            "bands": {"16": {"band": 5, "kvco_hz_per_v": [kvco16] * 3},
                      "12": {"band": 9, "kvco_hz_per_v": [kvco12] * 3}}}


def test_worst_sensitivity_known_answer():
    # every case alike but for the passive pair: the worst is the max of the four, by hand
    p = loop_params()
    f = 50e6
    want_s, want_h = 0.0, 0.0
    for n in (12, 16):
        for rf, cf in loop.SPREADS:
            c2 = 0.22e-12 * cf + 0.1e-12
            g = loop.open_loop_gain(f, ICP / rf, KVCO, n, R1 * rf, C1 * cf, c2, 2.1e-9)
            want_s, want_h = max(want_s, abs(1 / (1 + g))), max(want_h, abs(g / (1 + g)))
    s, h = loop.worst_sensitivity(f, p)
    assert s == pytest.approx(want_s, rel=1e-9, abs=0) and h == pytest.approx(want_h, rel=1e-9, abs=0)
    # far above the band the loop does nothing; far inside it the output follows the input
    assert loop.worst_sensitivity(5e9, p)[0] == pytest.approx(1, abs=0.02)
    assert loop.worst_sensitivity(20e3, p)[1] == pytest.approx(1, abs=0.01)
    assert loop.worst_sensitivity(20e3, p)[0] < 0.01


def test_worst_sensitivity_takes_the_worst_band_both_ways():
    f = 30e6
    hi = loop.worst_sensitivity(f, loop_params(kvco16=2 * KVCO))
    lo = loop.worst_sensitivity(f, loop_params(kvco12=2 * KVCO))
    one = loop.worst_sensitivity(f, loop_params())
    # doubling one band's gain raises the peaking near crossover, whichever N it is
    assert hi[0] > one[0] * 1.05
    assert lo[0] > one[0] * 1.05
    # N = 12 with twice the gain is the faster loop of the two
    assert lo[0] > hi[0]


def test_worst_sensitivity_bad_input_fails(tmp_path):
    p = loop_params(kvco16=-KVCO)
    with pytest.raises(ValueError):
        loop.worst_sensitivity(50e6, p)
    with pytest.raises(OSError):
        loop.corner_params("nocorner", folder=str(tmp_path))
    p = loop_params()
    del p["lpf_nominal"]
    (tmp_path / "tt.json").write_text(__import__("json").dumps(p))
    net = tmp_path / "lpf.sp"
    net.write_text(".subckt lpf vctrl vss\nR1 vctrl nz {21k*rfac}\nC1 nz vss {9p*cfac}\n"
                   "C2 vctrl vss {0.22p*cfac}\n.ends lpf\n")
    q = loop.corner_params("tt", netlist=str(net), folder=str(tmp_path))
    assert q["lpf_nominal"]["r1_ohm"] == pytest.approx(21e3, rel=1e-9, abs=0)
    net.write_text(".subckt lpf vctrl vss\nR1 vctrl nz 21k\n.ends lpf\n")
    with pytest.raises(ValueError):
        loop.corner_params("tt", netlist=str(net), folder=str(tmp_path))


def test_size_score_and_judge():
    from model import size
    # margins in per cent of each limit; the worst of the three, a miss negative
    assert size.score(60.0, 7e6, 12e6, 55.0, (6e6, 15e6)) == pytest.approx(100 * 5 / 55, rel=1e-9, abs=0)
    assert size.score(60.0, 5e6, 12e6, 55.0, (6e6, 15e6)) == pytest.approx(-100 / 6, rel=1e-9, abs=0)
    assert size.score(70.0, 9e6, 16.5e6, 55.0, (6e6, 15e6)) == pytest.approx(-10, rel=1e-9, abs=0)
    p = loop_params()
    pm, lo, hi = size.judge(p, R1, C1, 0.22e-12)
    cases = loop.loop_cases(p)
    assert pm == pytest.approx(min(c["pm"] for c in cases), rel=1e-9, abs=0)
    assert (lo, hi) == (min(c["fc"] for c in cases), max(c["fc"] for c in cases))
    # twice the pump current: the slowest loop is faster
    assert size.judge(p, R1, C1, 0.22e-12, 2.0)[1] > lo * 1.5


def test_size_search_finds_a_better_loop():
    from model import size
    p = loop_params(kvco16=0.6e9, kvco12=0.6e9)        # half the gain: the plan's filter is slow
    now = size.score(*size.judge(p, R1, C1, 0.22e-12), 55.0, (6e6, 15e6))
    best = size.search(p, points=4)
    assert best[0] > now and best[0] > 0
    pm, lo, hi = size.judge(p, best[1], best[2], best[3], best[4])
    assert pm >= 55 and 6e6 <= lo and hi <= 15e6


def test_size_search_holds_c2_and_the_zero():
    from model import size
    p = loop_params(kvco16=0.6e9, kvco12=0.6e9)
    best = size.search(p, points=4, c2_held=0.3e-12, tau_max=80e-9)
    assert best[3] == 0.3e-12
    assert best[1] * best[2] <= 80e-9
    free = size.search(p, points=4)
    assert free[1] * free[2] > 80e-9          # the bound binds on this grid
    assert best[0] <= free[0]


def test_size_bad_input_fails(tmp_path):
    from model import size
    assert size.main([str(tmp_path / "none.json")]) == 2
    bad = tmp_path / "bad.json"
    bad.write_text('{"fref_hz": 250e6}')
    assert size.main([str(bad)]) == 2


def test_bench_regulator_share_known():
    from model import bench
    # the bench's regulator share is the noise sum's with the measured supply gain as it is
    p = bench_params()
    out, _ = bench.figures(p, ISF)
    n = out["jitter_at_n"]
    kvco = p["bands"][str(n)]["kvco_hz_per_v"][1]
    c = dict(icp=ICP, kvco=kvco, n=n, r1=R1, c1=C1, c2=0.22e-12 + 0.1e-12,
             td=0.5 / 250e6 + 40e-12, fref=250e6)
    f = noise.grid()
    s = noise.sources(f, c, dict(inputs_case()[1], vreg_v2_per_hz=np.full_like(f, 1e-16), kvreg=3e9,
                                 kvreg_f_hz=4e9))
    assert out["jitter_regulator_ps"] == pytest.approx(noise.jitter_rms(f, s["regulator"]) * 1e12, rel=1e-6, abs=0)


def test_phase_noise_csv_and_plot(tmp_path):
    # a file of two sources written and read back: the total is their power sum
    f = np.logspace(4, 8, 5)
    by = {"pump": np.full(5, 1e-30), "ring_isf": np.full(5, 3e-30)}
    csv = tmp_path / "phase_noise.csv"
    noise.write_csv(str(csv), f, by, 4e9, "model bench at tt")
    names, data, notes = noise.read_csv(str(csv))
    assert names == ["f_hz", "pump", "ring_isf", "total"]
    assert notes == ["model bench at tt"]
    assert data[0, 3] - data[0, 1] == pytest.approx(10 * math.log10(4), abs=1e-3)
    assert data[0, 2] > data[0, 1]
    png = tmp_path / "pn.png"
    assert noise.main(["plot", str(csv), str(png), "signoff sim, model bench, tt, on commit abc1234"]) == 0
    assert png.stat().st_size > 1000
    # no run named, or a garbled file: no plot
    assert noise.main(["plot", str(csv), str(tmp_path / "x.png"), " "]) == 2
    assert noise.main(["plot", str(csv), str(tmp_path / "x.png")]) == 2
    csv.write_text("# note\nf_hz,pump,total\n1e4,-100\n1e5,-110,-109\n")
    assert noise.main(["plot", str(csv), str(tmp_path / "x.png"), "run"]) == 2
    assert not (tmp_path / "x.png").exists()
