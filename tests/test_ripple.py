"""Supply-ripple sweep."""

import numpy as np
import pytest

from measure import ripple

LOOP = dict(icp=80e-6, kvco=1.5e9, n=16, r1=7.8e3, c1=10.9e-12, c2=0.4e-12, td=2.2e-9)
P = dict(f0=4e9, kvreg=5e9, kvreg_fast=5e9, kvreg_tau_s=0.0, kring_vdd_hz_per_v=0.0, kbuf_s_per_v=0.3e-12 / 0.01,
         kbuf_vreg_s_per_v=0.0, kdiv_s_per_v=2e-12 / 0.01, kdiv_vreg_s_per_v=0.0, loop=LOOP)


def test_ring_open_loop_known_answer():
    # 5 GHz/V x 1 % of 20 mV = 1 MHz of frequency at a 1 MHz ripple: 1/(2 pi 4 GHz) s, pp x 2
    pp = ripple.ring_pp(1e6, 0.02, 0.01, 5e9, 4e9)
    assert pp == pytest.approx(2 / (2 * np.pi * 4e9), rel=1e-9)


def test_paths_at_low_frequency():
    f = np.array([0.1e6, 0.2e6])
    rows = ripple.sweep(f, np.full(2, 0.01 + 0j), P)
    # type-2 loop: 1/(1+G) goes as f^2 below the zero, the ring's open loop as 1/f
    assert rows[1, 2] / rows[0, 2] == pytest.approx(2.0, rel=0.02)
    # the dividers pass H (1 in band), the buffers pass straight
    assert rows[0, 4] == pytest.approx(2 * 2e-12 / 0.01 * 0.02, rel=1e-3)
    assert rows[0, 3] == pytest.approx(2 * 0.3e-12 / 0.01 * 0.02, rel=1e-12)
    assert rows[0, 1] == pytest.approx(rows[0, 2] + rows[0, 3] + rows[0, 4], rel=1e-12)


def test_worst_in_both_orders():
    f = np.geomspace(0.1e6, 100e6, 7)
    for hi_first in (True, False):
        tot = np.arange(7.0)[::-1] if hi_first else np.arange(7.0)
        rows = np.column_stack([f, tot, tot, 0 * f, 0 * f])
        _, top = ripple.worst(rows)
        assert top[0] == (f[0] if hi_first else f[-1])


def test_short_span_fails():
    rows = np.column_stack([[200e6, 300e6], [1, 2], [1, 2], [0, 0], [0, 0]])
    with pytest.raises(ValueError):
        ripple.worst(rows)


def test_garbled_ac_fails(tmp_path):
    bad = tmp_path / "ac.txt"
    bad.write_text("1e5 0.01\n2e5 0.01\n")
    with pytest.raises(ValueError):
        ripple.read_ac(str(bad))
    bad.write_text("2e5 0.01 0\n1e5 0.01 0\n")
    with pytest.raises(ValueError):
        ripple.read_ac(str(bad))


def test_main_prints_the_worst(tmp_path, capsys):
    f = np.geomspace(0.1e6, 100e6, 31)
    (tmp_path / "ac.txt").write_text("\n".join(f"{x:.6e} 0.01 0" for x in f))
    import json
    (tmp_path / "p.json").write_text(json.dumps(P))
    assert ripple.main(["x", str(tmp_path / "p.json"), str(tmp_path / "ac.txt")]) == 0
    out = capsys.readouterr().out
    assert "ripple_jitter_pp_max_ps = " in out and "ripple_worst_f_mhz = " in out


def test_ring_direct_vdd_gain_adds():
    # 5 GHz/V x 1 % plus 0.05 GHz/V direct: twice the deviation of either alone
    pp = ripple.ring_pp(1e6, 0.02, 0.01, 5e9, 4e9, kvdd=-0.05e9)
    assert pp == pytest.approx(2 * 2 / (2 * np.pi * 4e9), rel=1e-9)


def test_ring_through_the_loop_known_answer():
    # 1/(1+G) at 1 MHz written out here from the filter and the ring's gain
    f = 1e6
    lp = LOOP
    s = 2j * np.pi * f
    z = (1 + s * lp["r1"] * lp["c1"]) / (s * (lp["c1"] + lp["c2"])
                                         * (1 + s * lp["r1"] * lp["c1"] * lp["c2"] / (lp["c1"] + lp["c2"])))
    g = lp["icp"] / (2 * np.pi) * z * 2 * np.pi * lp["kvco"] / s / lp["n"] * np.exp(-s * lp["td"])
    rows = ripple.sweep(np.array([f]), np.array([0.01 + 0j]), P)
    open_pp = 2 * 5e9 * 0.01 * 0.02 / (2 * np.pi * 4e9 * f)
    assert rows[0, 2] == pytest.approx(open_pp / abs(1 + g), rel=1e-9)
    assert rows[0, 4] == pytest.approx(2 * 2e-10 * 0.02 * abs(g / (1 + g)), rel=1e-9)


def test_halved_loop_factor_moves_the_ring():
    half = dict(P, loop=dict(LOOP, icp=LOOP["icp"] / 2))
    f = np.array([1e6])
    a = ripple.sweep(f, np.array([0.01 + 0j]), P)[0, 2]
    b = ripple.sweep(f, np.array([0.01 + 0j]), half)[0, 2]
    assert b / a == pytest.approx(2.0, rel=0.1)


def test_vreg_paths_of_buffers_and_dividers():
    p = dict(P, kbuf_s_per_v=0.0, kdiv_s_per_v=0.0, kbuf_vreg_s_per_v=-1e-10, kdiv_vreg_s_per_v=3e-10)
    rows = ripple.sweep(np.array([0.1e6]), np.array([0.1 + 0j]), p)
    assert rows[0, 3] == pytest.approx(2 * 1e-10 * 0.1 * 0.02, rel=1e-12)
    assert rows[0, 4] == pytest.approx(2 * 3e-10 * 0.1 * 0.02, rel=1e-2)


def test_bad_loop_fails():
    with pytest.raises(ValueError):
        ripple.sweep(np.array([1e6]), np.array([0.01]), dict(P, loop=dict(LOOP, icp=-1e-6)))
    with pytest.raises(KeyError):
        ripple.sweep(np.array([1e6]), np.array([0.01]), {k: v for k, v in P.items() if k != "kdiv_vreg_s_per_v"})


def test_lock_point():
    v, k = ripple.lock_point([0.2, 0.3, 0.4], [3.8e9, 3.9e9, 4.1e9], 4.0e9)
    assert v == pytest.approx(0.35) and k == pytest.approx(2e9)
    for fs, side in (([3.5e9, 3.6e9, 3.7e9], -1), ([4.2e9, 4.3e9, 4.4e9], 1)):
        with pytest.raises(ValueError, match=f"side = {side}"):
            ripple.lock_point([0.2, 0.3, 0.4], fs, 4.0e9)
    with pytest.raises(ValueError):
        ripple.lock_point([0.2, 0.3], [4e9], 4e9)
    assert ripple.main_lock(["4e9", "0.2,0.3", "3e9,3.1e9"]) == 5


def test_agreement():
    assert ripple.agreement(1.1, 1.0) == pytest.approx(0.1)
    for a, b in ((1.3, 1.0), (0.7, 1.0), (1.0, 0.0)):
        with pytest.raises(ValueError):
            ripple.agreement(a, b)


def test_hreg_at_and_window():
    f = np.array([1e5, 1e6, 1e7])
    assert ripple.hreg_at(f, np.array([0.1, 0.01, 0.001]), 10 ** 5.5) == pytest.approx(10 ** -1.5)
    with pytest.raises(ValueError):
        ripple.hreg_at(f, np.ones(3), 2e7)
    for lo_first in (True, False):
        tot = np.array([5e-12, 1e-12, 6e-12]) if lo_first else np.array([1e-12, 5e-12, 6e-12])
        rows = np.column_stack([f, tot])
        win = ripple.window(rows, 5e6)
        assert len(win) == 1 and win[0, 0] == (1e5 if lo_first else 1e6)


# ---- the stepped runs, synthesised: known gains ---------------------------------------------
STARTS = [0.0, 1.6e-9, 5.6e-9, 9.6e-9, 13.6e-9, 15.6e-9, 17.6e-9]
DWELL = [1.6e-9, 4e-9, 4e-9, 4e-9, 2e-9, 2e-9, 2e-9]
VDD_OF = [0.7, 0.7, 0.7, 0.7, 0.72, 0.68, 0.72]
VREG_OF = [0.55, 0.56, 0.54, 0.56, 0.55, 0.55, 0.55]
KNOWN = dict(kvreg=5e9, kvdd=0.3e9, kbuf=5e-11, kbuf_vreg=-1e-10, kdiv2=2e-11, kdiv2_vreg=3e-11,
             kdivn=4e-11, kdivn_vreg=-2e-11, g=0.05)
sq = lambda x: np.tanh(np.sin(2 * np.pi * x) / 0.05)


def levels(t, starts, order):
    seg = np.searchsorted(starts, t, side="right") - 1
    k = np.array(order)[seg]
    return np.array(VDD_OF)[k], np.array(VREG_OF)[k]


def stepped_run(order=tuple(range(7)), drift=0.0, twin_drift=0.0):
    dt = 0.25e-12
    t = np.arange(0, STARTS[-1] + DWELL[-1], dt)
    vdd, vreg = levels(t, STARTS, order)
    f = 4e9 + KNOWN["kvreg"] * (vreg - 0.55) + KNOWN["kvdd"] * (vdd - 0.7) + drift * t ** 2
    ph = np.concatenate([[0.0], np.cumsum(f[:-1] * dt)])
    dbuf = 30e-12 + KNOWN["kbuf"] * (vdd - 0.7) + KNOWN["kbuf_vreg"] * (vreg - 0.55)
    ddiv = 20e-12 + KNOWN["kdiv2"] * (vdd - 0.7) + KNOWN["kdiv2_vreg"] * (vreg - 0.55)
    w = {"time": t, "v(vdd)": vdd, "v(vreg)": vreg, "i(vmr)": 1e-3 + KNOWN["g"] * (vreg - 0.55)}
    for node, off in (("p0", 0.0), ("p2", 0.25), ("n0", 0.5), ("n2", 0.75)):
        w[f"v({node})"] = 0.3 + 0.25 * sq(ph - off)
        w[f"v(ck_{node})"] = 0.5 * vdd * (1 + sq(np.interp(t - dbuf, t, ph) - off))
    w["v(q)"] = 0.5 * vreg * (1 + sq(np.interp(t - ddiv, t, ph) / 2))
    fq = f - KNOWN["kvdd"] * (vdd - 0.7) + twin_drift * t ** 2
    w["v(p0_q)"] = 0.3 + 0.25 * sq(np.concatenate([[0.0], np.cumsum(fq[:-1] * dt)]))
    return w


DSTARTS = [0.0] + [1.6e-9 + 4.5e-9 * k for k in range(6)]


def divn_run(order=tuple(range(7))):
    dt = 0.5e-12
    t = np.arange(0, DSTARTS[-1] + 4.5e-9, dt)
    vdd, vreg = levels(t, DSTARTS, order)
    ph = 2e9 * t
    d = 80e-12 + KNOWN["kdivn"] * (vdd - 0.7) + KNOWN["kdivn_vreg"] * (vreg - 0.55)
    return {"time": t, "v(vdd)": vdd, "v(vreg)": vreg, "v(q)": 0.5 * vreg * (1 + sq(ph)),
            "v(fb)": 0.5 * vdd * (1 + sq(np.interp(t - d, t, ph) / 8))}


def test_sensitivities_known_answer():
    s = ripple.sensitivities(stepped_run(), STARTS, DWELL)
    assert s["kvreg"] == pytest.approx(KNOWN["kvreg"], rel=0.02)
    assert s["kring_vdd_hz_per_v"] == pytest.approx(KNOWN["kvdd"], rel=0.05)
    assert s["kbuf_s_per_v"] == pytest.approx(KNOWN["kbuf"], rel=0.05)
    assert s["kbuf_vreg_s_per_v"] == pytest.approx(KNOWN["kbuf_vreg"], rel=0.05)
    assert s["kdiv2_s_per_v"] == pytest.approx(KNOWN["kdiv2"], rel=0.05)
    assert s["kdiv2_vreg_s_per_v"] == pytest.approx(KNOWN["kdiv2_vreg"], rel=0.05)
    assert s["f0"] == pytest.approx(4e9, rel=1e-3)


def test_settling_fit_and_gain_against_frequency():
    # 1.5 + 1.0 exp(-t / 1 ns), read at 1, 2 and 3 ns
    k = [1.5 + np.exp(-x) for x in (1.0, 2.0, 3.0)]
    kinf, k0, tau = ripple.settling_fit(k, 1e-9, 1e-9)
    assert (kinf, k0, tau) == pytest.approx((1.5, 2.5, 1e-9), rel=1e-9)
    assert ripple.settling_fit([2.0, 2.0, 2.0], 1e-9, 1e-9) == (2.0, 2.0, 0.0)
    p = dict(kvreg=1.5e9, kvreg_fast=2.5e9, kvreg_tau_s=1e-9)
    assert abs(ripple.kvreg_of(1e3, p)) == pytest.approx(1.5e9, rel=1e-5)
    assert abs(ripple.kvreg_of(1e12, p)) == pytest.approx(2.5e9, rel=1e-3)
    assert ripple.kvreg_of(1 / (2 * np.pi * 1e-9), p) == pytest.approx(1.5e9 + 1e9 * 1j / (1 + 1j))


def test_sensitivities_read_the_vdd_gain_against_the_twin():
    # a settling drift of 40 MHz over the run, curved, common to the ring and its twin
    s = ripple.sensitivities(stepped_run(drift=40e6 / 19.6e-9 ** 2), STARTS, DWELL)
    assert s["kring_vdd_hz_per_v"] == pytest.approx(KNOWN["kvdd"], rel=0.05)
    # the twin drifting apart reads as a VDD gain: the bench relies on the twin
    s = ripple.sensitivities(stepped_run(twin_drift=-400e6 / 19.6e-9 ** 2), STARTS, DWELL)
    assert abs(s["kring_vdd_hz_per_v"] / KNOWN["kvdd"] - 1) > 0.1
    with pytest.raises(KeyError):
        ripple.sensitivities({k: v for k, v in stepped_run().items() if k != "v(p0_q)"}, STARTS, DWELL)


def test_divn_known_answer_and_load():
    kv, kr = ripple.divn_sensitivity(divn_run(), DSTARTS, 4.5e-9)
    assert kv == pytest.approx(KNOWN["kdivn"], rel=0.05)
    assert kr == pytest.approx(KNOWN["kdivn_vreg"], rel=0.05)
    v0, i0, g = ripple.ring_load(stepped_run(), STARTS, DWELL)
    assert (v0, i0, g) == pytest.approx((0.55, 1e-3, KNOWN["g"]), rel=1e-3)


def test_sensitivities_swapped_steps_fail():
    # vreg's steps swapped: the ring reads slower with more vreg, which the bench refuses
    with pytest.raises(ValueError):
        ripple.sensitivities(stepped_run((0, 2, 1, 2, 4, 5, 6)), STARTS, DWELL)
    # VDD's steps swapped: the gains are read against the measured supplies, which refuse it
    with pytest.raises(ValueError):
        ripple.sensitivities(stepped_run((0, 1, 2, 3, 5, 4, 5)), STARTS, DWELL)
    with pytest.raises(ValueError):
        ripple.divn_sensitivity(divn_run((0, 1, 2, 3, 5, 4, 5)), DSTARTS, 4.5e-9)


def test_sensitivities_garbled_fails():
    w = stepped_run()
    with pytest.raises(ValueError):
        ripple.sensitivities(w, STARTS[:6], DWELL)
    with pytest.raises(ValueError):
        ripple.sensitivities(w, STARTS, DWELL[:6])
    short = {k: v[: len(v) // 2] for k, v in w.items()}
    with pytest.raises(ValueError):
        ripple.sensitivities(short, STARTS, DWELL)
    flat = dict(w, **{"v(q)": np.zeros_like(w["time"])})
    with pytest.raises(ValueError):
        ripple.sensitivities(flat, STARTS, DWELL)
    with pytest.raises(KeyError):
        ripple.sensitivities({k: v for k, v in w.items() if k != "v(ck_n2)"}, STARTS, DWELL)


def test_edge_delays():
    src = np.arange(10) * 250e-12
    assert ripple.edge_delays(src, src[2:] + 40e-12, 0, 3e-9) == pytest.approx(40e-12)
    with pytest.raises(ValueError):
        ripple.edge_delays(src, np.array([]), 0, 3e-9)


def test_check_lo_known_answer(tmp_path):
    # vreg carries 0.2 mV at 5 MHz, 1 % of VDD's 20 mV: at 5 GHz/V the 4 GHz ring swings 1 MHz,
    # 2 x 1 MHz / (2 pi 5 MHz 4 GHz) = 15.9 ps pp open loop, as the AC run's 1 % predicts
    fm, f0, df = 5e6, 4e9, 1e6
    t = np.arange(0, 205e-9, 0.1e-9)
    rows = np.column_stack([t, 0.55 + 2e-4 * np.sin(2 * np.pi * fm * t), 0.7 + 0.02 * np.sin(2 * np.pi * fm * t)])
    path = tmp_path / "r5.txt"
    np.savetxt(path, rows, header="time v(vreg) v(vdd)", comments="", fmt="%.12e")
    f = np.geomspace(1e5, 1e8, 61)
    out = ripple.check_lo({"ripple": str(path), "fm": fm, "t0": 4e-9}, P, f, np.full(61, 0.01 + 0j))
    assert out["ring_open_pp"] == pytest.approx(2 * df / (2 * np.pi * fm * f0), rel=0.01)
    assert out["tran_pp"] == pytest.approx(out["ring_open_pp"] * abs(ripple.loop.closed_loop(
        fm, *[LOOP[k] for k in ("icp", "kvco", "n", "r1", "c1", "c2", "td")])[1]) + 2 * 0.3e-12 / 0.01 * 0.02
        + 2 * 2e-12 / 0.01 * 0.02 * abs(ripple.loop.closed_loop(
            fm, *[LOOP[k] for k in ("icp", "kvco", "n", "r1", "c1", "c2", "td")])[0]), rel=1e-6)
    assert out["swept_ring_open_pp"] == pytest.approx(out["ring_open_pp"], rel=0.01)
    assert out["vreg_tone_v"] == pytest.approx(2e-4, rel=1e-3)
    assert ripple.agreement(out["swept_pp"], out["tran_pp"]) == pytest.approx(0, abs=0.01)
    # the same run against an AC transfer twice as large is out of tolerance
    double = ripple.check_lo({"ripple": str(path), "fm": fm, "t0": 4e-9}, P, f, np.full(61, 0.02 + 0j))
    with pytest.raises(ValueError):
        ripple.agreement(double["swept_ring_open_pp"], double["ring_open_pp"])


def test_check_lo_short_run_fails(tmp_path):
    t = np.arange(0, 50e-9, 1e-12)
    rows = np.column_stack([t, 0.55 + 0 * t, 0.7 + 0.02 * np.sin(2 * np.pi * 5e6 * t)])
    path = tmp_path / "r5.txt"
    np.savetxt(path, rows, header="time v(vreg) v(vdd)", comments="", fmt="%.12e")
    with pytest.raises(ValueError):
        ripple.check_lo({"ripple": str(path), "fm": 5e6, "t0": 4e-9}, P, np.geomspace(1e5, 1e8, 61),
                        np.full(61, 0.01))


def test_doc_needs_matching_sweeps(tmp_path):
    f = np.geomspace(1e5, 1e8, 61)
    runs = []
    for k, c in enumerate(ripple.CORNERS):
        tab = np.column_stack([f * (1 + 0.01 * k)] + [np.full(61, 1e-12)] * 7)
        runs.append({"corner": c, "commit": "abc1234 clean", "rc": 0, "fig": {}, "table": tab})
    with pytest.raises(ValueError):
        ripple.doc_text(runs)
    with pytest.raises(ValueError):
        ripple.doc_text([dict(r, table=None) for r in runs])


def test_doc_marks_a_corner_not_run(tmp_path):
    f = np.geomspace(1e5, 1e8, 61)
    tab = np.column_stack([f, np.full(61, 5e-12), np.full(61, 4e-12), np.full(61, 0.5e-12),
                           np.full(61, 0.5e-12), np.full(61, 0.014), np.ones(61), np.ones(61),
                           np.full(61, 0.008)])
    np.savetxt(tmp_path / "tt.csv", tab, delimiter=",", header="h", comments="")
    (tmp_path / "tt.commit").write_text("abc1234\nclean\n")
    (tmp_path / "tt.rc").write_text("0\n")
    figs = dict(loop_bandwidth_mhz=8.0, phase_margin_deg=60.0, below_bw_max_ps=5.0,
                below_bw_max_f_mhz=4.0, window_rows=3, ripple_checks_failed=0)
    for k in ("vctrl_lock_v", "kvco_ghz_per_v", "kvreg_ghz_per_v", "kvreg_50mhz_ghz_per_v",
              "kvreg_fast_ghz_per_v", "kvreg_tau_ns", "kring_vdd_ghz_per_v", "kbuf_ps_per_10mv",
              "kbuf_vreg_ps_per_10mv", "kdiv_ps_per_10mv", "kdiv_vreg_ps_per_10mv", "icp_ua", "td_ns",
              "c2_with_ring_pf", "regulator_worst_seed", "regulator_worst_rejection_50mhz_ac_db"):
        figs[k] = 1.0
    (tmp_path / "tt.txt").write_text("".join(f"{k} = {v}\n" for k, v in figs.items()))
    runs = [ripple.read_run(str(tmp_path), c) for c in ripple.CORNERS]
    assert runs[1]["table"] is None and runs[0]["table"].shape == (61, 9)
    text = ripple.doc_text(runs)
    assert "The window is open at tt" in text and "Not measured: ss_hot, ff_cold" in text
