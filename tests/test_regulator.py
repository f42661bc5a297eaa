"""Regulator bench measurement tests"""

import numpy as np
import pytest

from measure import regulator


def wave(amp, drift=0.0, f=50e6, n=20001, t1=40e-9, tau=6e-9):
    t = np.linspace(0, t1, n)
    v = 0.55 + amp * np.sin(2 * np.pi * f * t + 0.7) + drift * np.exp(-t / tau)
    return t, v


def test_known_tone():
    t, v = wave(0.2e-3)
    a, mean, drift = regulator.tone_fit(t, v, 50e6, 12e-9, 32e-9)
    assert a == pytest.approx(0.2e-3, rel=0.01)
    assert mean == pytest.approx(0.55, abs=1e-5)


def test_factor_two():
    a1 = regulator.tone_fit(*wave(0.1e-3), 50e6, 12e-9, 32e-9)[0]
    a2 = regulator.tone_fit(*wave(0.2e-3), 50e6, 12e-9, 32e-9)[0]
    assert a2 / a1 == pytest.approx(2.0, rel=0.01)


def test_settling_drift_removed():
    # 1.3 mV still settling (10 ns) over the window under a 0.1 mV tone: the fit keeps the tone
    t, v = wave(0.1e-3, drift=4e-3, tau=10e-9)
    a, _, drift = regulator.tone_fit(t, v, 50e6, 12e-9, 32e-9)
    # (a plain Fourier sum over the window reads 0.28 mV here)
    assert a == pytest.approx(0.1e-3, rel=0.2)
    assert drift < 0


def test_summary_worst_both_orders():
    s = regulator.summary({0: 40.0, 11: 38.0, 12: 42.0})
    assert s["worst"] == 38.0 and s["worst_seed"] == 11
    s = regulator.summary({0: 40.0, 11: 42.0, 12: 38.0})
    assert s["worst"] == 38.0 and s["worst_seed"] == 12
    s = regulator.summary({0: 37.0, 11: 42.0, 12: 38.0})
    assert s["worst"] == 37.0
    assert s["mean_minus_3sigma"] == pytest.approx(40.0 - 3 * np.std([42.0, 38.0], ddof=1))


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(ValueError):
        regulator.summary({11: 40.0, 12: 41.0})
    p = tmp_path / "bad.dat"
    p.write_text("time v(vreg)\n0 0.55\n1e-12 x\n")
    with pytest.raises(ValueError):
        regulator.load(str(p))
    with pytest.raises(FileNotFoundError):
        regulator.load(str(tmp_path / "none.dat"))
    t, v = wave(0.1e-3)
    with pytest.raises(ValueError):
        regulator.tone_fit(t, v, 50e6, 30e-9, 50e-9)


def test_unsettled_run_fails(tmp_path):
    t = np.linspace(0, 32e-9, 3001)
    vreg = 0.55 + 20e-3 * t / 32e-9
    p0 = 0.3 + 0.25 * np.sign(np.sin(2 * np.pi * 4e9 * t))
    path = tmp_path / "r.dat"
    rows = np.column_stack([t, vreg, 0.7 + 0 * t, 0.55 + 0 * t, p0])
    np.savetxt(path, rows, header="time v(vreg) v(vdd) v(vref) v(p0)", comments="")
    with pytest.raises(ValueError):
        regulator.ripple_run(str(path), "ring", 12e-9, 1)
