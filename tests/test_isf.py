"""Impulse sensitivity on a synthetic oscillator"""

import math
import os

import numpy as np
import pytest

from measure import isf

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
Q_MAX = 100e-15
RMS = math.sqrt(0.04 + 0.18 + 0.03125)


def known(x):
    return 0.2 + 0.6 * np.cos(2 * np.pi * x) + 0.25 * np.sin(4 * np.pi * x)


def run(tag, edge="rise"):
    edges = isf.edges_of(os.path.join(CASES, f"isf_{tag}.txt"), edge)
    kt, kq = isf.read_kicks(os.path.join(CASES, f"isf_{tag}_kicks.txt"))
    return isf.gamma(edges, kt, kq, Q_MAX)


def test_known_gamma_pointwise():
    x, g, period = run("q1")
    assert period == pytest.approx(250e-12, rel=1e-6, abs=0)
    assert len(x) == 24
    assert np.allclose(g, known(x), atol=2e-3)


def test_known_rms_dc_and_ratio():
    x, g, _ = run("q1")
    fig = isf.isf_figures(x, g)
    assert fig["gamma_rms"] == pytest.approx(RMS, rel=0.01, abs=0)
    assert fig["gamma_dc"] == pytest.approx(0.2, abs=0.005)
    assert fig["gamma_dc_ratio"] == pytest.approx(0.2 / RMS, rel=0.03, abs=0)


def test_two_charges_agree():
    r1 = isf.isf_figures(*run("q1")[:2])["gamma_rms"]
    r2 = isf.isf_figures(*run("q2")[:2])["gamma_rms"]
    assert isf.charge_agreement_pct(r1, r2) < 0.5
    assert isf.charge_agreement_pct(1.0, 1.2) == pytest.approx(100 * 0.2 / 1.1, rel=1e-6, abs=0)
    assert isf.charge_agreement_pct(1.2, 1.0) == pytest.approx(100 * 0.2 / 1.1, rel=1e-6, abs=0)


def test_swapped_edge_is_caught():
    # x counted from falling edges is half a cycle off: the cos term flips
    x, g, _ = run("q1", edge="fall")
    assert not np.allclose(g, known(x), atol=0.05)


def test_sign_of_a_kick():
    # the largest Gamma (x near 0, rising edge) advances the phase: positive
    x, g, _ = run("q1")
    assert g[np.argmin(np.abs(x - 0.02))] > 0.7
    assert g[np.argmin(np.abs(x - 0.5))] < -0.3


def test_factor_of_two_in_charge_is_seen():
    edges = isf.edges_of(os.path.join(CASES, "isf_q1.txt"))
    kt, kq = isf.read_kicks(os.path.join(CASES, "isf_q1_kicks.txt"))
    x, g, _ = isf.gamma(edges, kt, 2 * kq, Q_MAX)
    assert isf.isf_figures(x, g)["gamma_rms"] == pytest.approx(RMS / 2, rel=0.01, abs=0)


def test_phase_noise_and_fom_formulas():
    # one node, in2 1e-22 A^2/Hz, Gamma_rms 0.5, q_max 100 fC, no flicker, 1 MHz
    L, corner = isf.phase_noise_dbc_hz(1e-22, 0.5, 0.0, 100e-15, 1, 0.0, 1e6)
    expect = 10 * math.log10(1e-22 * 0.25 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2))
    assert L == pytest.approx(expect, abs=1e-9)
    assert corner == 0.0
    _, corner = isf.phase_noise_dbc_hz(1e-22, 0.5, 0.1, 100e-15, 1, 5e6, 1e6)
    assert corner == pytest.approx(5e6 * 0.04, rel=1e-6, abs=0)
    assert isf.fom_db(-100.0, 4e9, 1e6, 1e-3) == pytest.approx(-100.0 - 20 * math.log10(4000), rel=1e-6, abs=0)


def test_white_and_corner():
    f = np.logspace(3, 10, 36)
    white, f1f = isf.white_and_corner(f, 1e-22 * (1 + 1e6 / f))
    assert white == pytest.approx(1e-22, rel=1e-3, abs=0)
    assert f1f == pytest.approx(1e6, rel=0.01, abs=0)
    with pytest.raises(ValueError):
        isf.white_and_corner(f, np.zeros_like(f))


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(OSError):
        isf.read_kicks(str(tmp_path / "none.txt"))
    bad = tmp_path / "bad.txt"
    bad.write_text("1e-9 1e-15 7\n")
    with pytest.raises(ValueError):
        isf.read_kicks(str(bad))
    bad.write_text("2e-9 1e-15\n1e-9 1e-15\n")
    with pytest.raises(ValueError):
        isf.read_kicks(str(bad))
    bad.write_text("# nothing\n")
    with pytest.raises(ValueError):
        isf.read_kicks(str(bad))
    wave = tmp_path / "w.txt"
    wave.write_text("time v(p0)-v(n0)\n0 0.1\n1e-12 x\n")
    with pytest.raises(ValueError):
        isf.edges_of(str(wave))
    # a kick at the end of the record has no settled edges after it
    edges = isf.edges_of(os.path.join(CASES, "isf_q1.txt"))
    with pytest.raises(ValueError):
        isf.gamma(edges, np.array([edges[-2]]), np.array([1e-15]), Q_MAX)


# ---- a whole run folder: reference run, drift, bias points, noise ----------------------------

RUN = os.path.join(CASES, "isf_run")
RUN_Q_MAX = 500e-15 * 0.35
WHITE = np.array([5e-22, 6e-22, 5e-22, 4e-22, 8e-22, 9e-22, 8e-22, 5e-22])
F_CORNER = 2e5


def lin_db(x):
    return 10 * math.log10(x)


def test_run_folder_known_figures():
    res = isf.measure(RUN)
    assert res["gamma_rms"] == pytest.approx(RMS, rel=0.005, abs=0)
    assert res["gamma_rms_q2"] == pytest.approx(RMS, rel=0.005, abs=0)
    assert res["gamma_dc"] == pytest.approx(0.2, abs=0.003)
    assert res["isf_charge_agreement_pct"] < 0.1
    assert res["q_max_c"] == pytest.approx(RUN_Q_MAX, rel=1e-6, abs=0)
    assert res["swing_v"] == pytest.approx(0.35, rel=1e-6, abs=0)
    assert res["f0_hz"] == pytest.approx(4e9, rel=3e-4, abs=0)
    assert res["power_w"] == pytest.approx(5e-3 * 0.56, rel=1e-4, abs=0)
    assert res["power_vdd_w"] == pytest.approx(5e-3 * 0.7, rel=1e-4, abs=0)
    assert res["in2_per_hz"] == pytest.approx(WHITE.mean(), rel=0.01, abs=0)
    assert res["device_flicker_corner_hz"] == pytest.approx(F_CORNER, rel=0.02, abs=0)
    corner = F_CORNER * (0.2 / RMS) ** 2
    assert res["flicker_corner_hz"] == pytest.approx(corner, rel=0.03, abs=0)
    dw = 2 * math.pi * 1e6
    L = lin_db(8 * WHITE.mean() * RMS ** 2 / (2 * RUN_Q_MAX ** 2 * dw ** 2) * (1 + corner / 1e6))
    assert res["l_1mhz_dbc_hz"] == pytest.approx(L, abs=0.05)
    assert res["vco_fom_estimate_db"] == pytest.approx(L - lin_db(4000 ** 2) + lin_db(2.8), abs=0.05)
    xb = (np.arange(8) + 0.5) / 8
    Lc = lin_db(8 * np.mean(known(xb) ** 2 * WHITE) / (2 * RUN_Q_MAX ** 2 * dw ** 2) * (1 + corner / 1e6))
    assert res["l_1mhz_cyclostationary_dbc_hz"] == pytest.approx(Lc, abs=0.5)


def test_drift_is_taken_out_by_the_reference():
    # the same kicks read without the reference: the drift swamps Gamma
    edges = isf.edges_of(os.path.join(RUN, "isf_q1.txt"))
    kt, kq = isf.read_kicks(os.path.join(RUN, "isf_q1_kicks.txt"))
    x, g, _ = isf.gamma(edges, kt, kq, RUN_Q_MAX)
    assert isf.isf_figures(x, g)["gamma_rms"] > 1.2 * RMS
    ref = isf.edges_of(os.path.join(RUN, "isf_q1.txt"))  # any run alike pairs
    e2, k2 = isf.drift_corrected(edges, ref, kt)
    assert np.allclose(e2 - edges, e2[0] - edges[0])


def test_reference_must_pair():
    edges = isf.edges_of(os.path.join(RUN, "isf_q1.txt"))
    kt, _ = isf.read_kicks(os.path.join(RUN, "isf_q1_kicks.txt"))
    with pytest.raises(ValueError):
        isf.drift_corrected(edges, edges[1:] - 125e-12, kt)
    with pytest.raises(ValueError):
        isf.drift_corrected(edges[:5], edges[:5], kt)


def test_bias_points_of_the_reference():
    from measure import waves
    rows = isf.bias_points(waves.read_wrdata(os.path.join(RUN, "isf_ref.txt")), 8)
    expect = np.loadtxt(os.path.join(RUN, "bias_points.txt"))
    assert np.allclose(rows, expect, atol=1e-6, rtol=0)
    # p0 high in the first half cycle after its rising edge, low in the second
    assert np.all(rows[:4, 2] > 0.4) and np.all(rows[4:, 2] < 0.1)


def test_charge_swing():
    v = np.array([0.1, 0.3, 0.2, 0.4])
    assert isf.charge_swing(v, np.full(4, 2e-13)) == pytest.approx(2e-13 * 0.3, rel=1e-6, abs=0)
    # C linear in v: the integral is exact, in any order of the points
    c = 1e-13 * (1 + v)
    expect = 1e-13 * (0.3 + 0.5 * (0.4 ** 2 - 0.1 ** 2))
    assert isf.charge_swing(v, c) == pytest.approx(expect, rel=1e-6, abs=0)
    assert isf.charge_swing(v[::-1], c[::-1]) == pytest.approx(expect, rel=1e-6, abs=0)
    with pytest.raises(ValueError):
        isf.charge_swing(v, -c)
    with pytest.raises(ValueError):
        isf.charge_swing(np.full(4, 0.2), c)


def test_cyclostationary_weighting():
    # Gamma = cos, noise 1 + cos(4 pi x): the noise peaks where |Gamma| does, mean 0.75
    x = (np.arange(40) + 0.5) / 40
    g = np.cos(2 * np.pi * x)
    xb = (np.arange(8) + 0.5) / 8
    g2in2, mean = isf.cyclostationary_in2(x, g, xb, 1 + np.cos(4 * np.pi * xb))
    assert mean == pytest.approx(1.0, rel=1e-6, abs=0)
    assert g2in2 == pytest.approx(0.75, rel=0.03, abs=0)
    g2in2, _ = isf.cyclostationary_in2(x, g, xb, 1 - np.cos(4 * np.pi * xb))
    assert g2in2 == pytest.approx(0.25, rel=0.1, abs=0)


def test_white_band_must_hold_points():
    f = np.logspace(3, 10, 36)
    white, _ = isf.white_and_corner(f, 1e-22 * (1 + 1e5 / f) + 1e-31 * f, (1e8, 1e9))
    # the median of the six points from 1e8 to 1e9 Hz, where the rising term adds a third
    band = f[(f >= 1e8) & (f <= 1e9)]
    assert len(band) == 6
    assert white == pytest.approx(np.median(1e-22 * (1 + 1e5 / band) + 1e-31 * band), rel=1e-9, abs=0)
    assert 1.2e-22 < white < 1.4e-22
    with pytest.raises(ValueError):
        isf.white_and_corner(f, 1e-22 * np.ones_like(f), (2e10, 3e10))


def test_run_folder_missing_or_garbled(tmp_path):
    import shutil
    for i, (name, text) in enumerate((("noise_3.txt", None), ("cnode.txt", "0 5e-13\n1 5e-13\n"),
                       ("cnode.txt", "0 5e-13 x\n"), ("isf_ref.txt", "time v(p0)-v(n0)\n0 0\n1e-9 1\n"),
                       ("isf_params.txt", "nodes = 8\n"), ("isf_q2_kicks.txt", None))):
        d = tmp_path / f"case{i}"
        shutil.copytree(RUN, d)
        if text is None:
            os.remove(d / name)
        else:
            (d / name).write_text(text)
        with pytest.raises((OSError, ValueError, KeyError)):
            isf.measure(str(d))
    assert isf.main([str(tmp_path / "case0")]) == 2


# ---- the band search of the bench, on model banks --------------------------------------------

BAND_CHECK = r"""
source [file join $root benches lib common.tcl]
source [file join $root benches lib isf.tcl]
proc fcpll::isf_op {dir band vctrl} { return {} }
proc fcpll::isf_freqs {dir bands vctrl vreg ops tag} {
    set out {}
    foreach b $bands { incr ::runs; dict set out $b [model $b] }
    return $out
}
foreach {f0 a bow} {6.6e9 0.055 0.0 5.6e9 0.06 -0.03 7.6e9 0.05 0.05} {
    proc model {k} "expr {$f0 / (1 + $a * \$k + $bow * sin(\$k / 5.0))}"
    foreach target {3.0e9 3.6e9 4.0e9 4.5e9} {
        set runs 0
        set ops {}
        lassign [fcpll::isf_band . 0.35 0.56 $target ops] band f
        set best 0
        for {set k 1} {$k < 32} {incr k} {
            if {abs([model $k] - $target) < abs([model $best] - $target)} { set best $k }
        }
        puts "$target $band $best $runs [expr {$f == [model $band]}]"
    }
}
"""


def test_band_search_finds_the_nearest_band():
    import subprocess
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    out = subprocess.run(["tclsh"], input=f"set root {root}\n" + BAND_CHECK, capture_output=True,
                         text=True, check=True).stdout
    rows = [line.split() for line in out.splitlines() if line and line[0].isdigit()]
    assert len(rows) == 12
    for target, band, best, runs, same in rows:
        assert band == best, f"target {target}: band {band}, nearest {best}"
        assert 3 <= int(runs) <= 6 and same == "1"


def test_edge_times_known_and_swapped():
    # a trapezoid wave: 0.1 to 0.4 V, rise 30 ps and fall 20 ps (0-100 %), so 20-80 % takes 18 / 12 ps
    t = np.arange(0, 1e-9, 0.05e-12)
    x = t % 250e-12
    v = np.interp(x, [0, 30e-12, 125e-12, 145e-12, 250e-12], [0.1, 0.4, 0.4, 0.1, 0.1])
    rise, fall = isf.edge_times(t, v)
    assert rise == pytest.approx(18e-12, rel=1e-3, abs=0)
    assert fall == pytest.approx(12e-12, rel=1e-3, abs=0)
    rise2, fall2 = isf.edge_times(t, 0.5 - v)
    assert (rise2, fall2) == (pytest.approx(12e-12, rel=1e-3, abs=0), pytest.approx(18e-12, rel=1e-3, abs=0))
    with pytest.raises(ValueError):
        isf.edge_times(t, np.full_like(t, 0.3))
