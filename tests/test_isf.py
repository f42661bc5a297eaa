"""Tests of the impulse-sensitivity measurement on a synthetic oscillator of known Gamma."""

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
    assert period == pytest.approx(250e-12, rel=1e-6)
    assert len(x) == 24
    assert np.allclose(g, known(x), atol=2e-3)


def test_known_rms_dc_and_ratio():
    x, g, _ = run("q1")
    fig = isf.isf_figures(x, g)
    assert fig["gamma_rms"] == pytest.approx(RMS, rel=0.01)
    assert fig["gamma_dc"] == pytest.approx(0.2, abs=0.005)
    assert fig["gamma_dc_ratio"] == pytest.approx(0.2 / RMS, rel=0.03)


def test_two_charges_agree():
    r1 = isf.isf_figures(*run("q1")[:2])["gamma_rms"]
    r2 = isf.isf_figures(*run("q2")[:2])["gamma_rms"]
    assert isf.charge_agreement_pct(r1, r2) < 0.5
    assert isf.charge_agreement_pct(1.0, 1.2) == pytest.approx(100 * 0.2 / 1.1)
    assert isf.charge_agreement_pct(1.2, 1.0) == pytest.approx(100 * 0.2 / 1.1)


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
    assert isf.isf_figures(x, g)["gamma_rms"] == pytest.approx(RMS / 2, rel=0.01)


def test_phase_noise_and_fom_formulas():
    # one node, in2 1e-22 A^2/Hz, Gamma_rms 0.5, q_max 100 fC, no flicker, 1 MHz
    L, corner = isf.phase_noise_dbc_hz(1e-22, 0.5, 0.0, 100e-15, 1, 0.0, 1e6)
    expect = 10 * math.log10(1e-22 * 0.25 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2))
    assert L == pytest.approx(expect, abs=1e-9)
    assert corner == 0.0
    _, corner = isf.phase_noise_dbc_hz(1e-22, 0.5, 0.1, 100e-15, 1, 5e6, 1e6)
    assert corner == pytest.approx(5e6 * 0.04)
    assert isf.fom_db(-100.0, 4e9, 1e6, 1e-3) == pytest.approx(-100.0 - 20 * math.log10(4000))


def test_white_and_corner():
    f = np.logspace(3, 10, 36)
    white, f1f = isf.white_and_corner(f, 1e-22 * (1 + 1e6 / f))
    assert white == pytest.approx(1e-22, rel=1e-3)
    assert f1f == pytest.approx(1e6, rel=0.01)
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
