# Tests of the spur bench's measurement code
import numpy as np
import pytest

from measure import spur


def test_sideband_known():
    # beta = Kvco V / fref = 1e9 * 1e-3 / 250e6 = 4e-3: sideband beta/2 = 2e-3 -> -53.98 dBc
    assert spur.sideband_dbc(1e9, 1e-3) == pytest.approx(-53.979, abs=1e-3)
    # twice the ripple: +6.02 dB, not +3 or +12
    assert spur.sideband_dbc(1e9, 2e-3) - spur.sideband_dbc(1e9, 1e-3) == pytest.approx(6.0206, abs=1e-3)


def test_ripple_pure_capacitor():
    # 1 uA peak at 250 MHz into C2 alone (R1 huge): V = I / (w C)
    t = np.arange(0, 4e-9, 0.5e-12)
    i = 1e-6 * np.cos(2 * np.pi * 250e6 * t)
    v = spur.ripple(t, i, 1e15, 1e-12, 0.2e-12)
    assert v == pytest.approx(1e-6 / (2 * np.pi * 250e6 * 0.2e-12), rel=1e-3)


def test_balance_sign():
    # charge -1 fC at 0 and +1 fC at +10 ps: balance at +5 ps; reversed order: -5 ps
    assert spur.balance(-1e-15, 1e-15, 10e-12) == pytest.approx(5e-12)
    assert spur.balance(1e-15, 3e-15, 10e-12) == pytest.approx(-5e-12)


def test_phase_stats():
    assert spur.phase_stats([1.0, 3.0]) == pytest.approx(2.0 + 3 * np.sqrt(2.0))
    assert spur.phase_stats([-1.0, -3.0]) == pytest.approx(2.0 + 3 * np.sqrt(2.0))


def test_garbled_input_fails(tmp_path):
    p = tmp_path / "held.txt"
    p.write_text(" time i(vc)\n 1.0 2.0 3.0\n")
    with pytest.raises(ValueError):
        spur.load(p)
    with pytest.raises(FileNotFoundError):
        spur.load(tmp_path / "none.txt")
