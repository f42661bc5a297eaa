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


def test_secant_exact_on_a_line():
    # Q = 80 uA x (o - 3 ps): zero at 3 ps from either pair of points, in either order
    q = lambda o: 80e-6 * (o - 3e-12)
    assert spur.secant(0.0, q(0.0), 5e-12, q(5e-12)) == pytest.approx(3e-12)
    assert spur.secant(5e-12, q(5e-12), -1e-12, q(-1e-12)) == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        spur.secant(1e-12, 1e-16, 1e-12, 1e-16)


def test_relative_to_seed_zero():
    # seeds against seed 0 of the same run, moved to the nominal balance
    assert spur.relative({"0": 2.0, "1": 3.0, "2": 0.5}, -1.0) == pytest.approx([0.0, -2.5])


def test_worst_either_order():
    assert spur.worst({0.25: 4.0, 0.45: 9.0}) == (0.45, 9.0)
    assert spur.worst({0.45: 9.0, 0.25: 4.0}) == (0.45, 9.0)
    assert spur.worst({0.25: -80.0, 0.45: -90.0}) == (0.25, -80.0)
    assert spur.worst({0.45: -90.0, 0.25: -80.0}) == (0.25, -80.0)


def test_pulse_gains_and_spread():
    # ideal 80 uA pump balanced at +1 ps: every pulse's charge over its error is 80 uA
    b = 1e-12
    offs = spur.OFFS
    q = {c: 80e-6 * (offs[c] - b) for c in spur.PULSES.values()}
    g = spur.pulse_gains(q, offs, b)
    assert all(x == pytest.approx(80e-6) for x in g.values())
    # a weak down side at 100 ps shows: half the charge, half the gain
    q[spur.PULSES["dn_100ps"]] /= 2
    g = spur.pulse_gains(q, offs, b)
    assert g["dn_100ps"] == pytest.approx(40e-6)
    assert spur.gain_spread(g) == pytest.approx(100 * 40 / 70)
    # a pulse of the wrong sign fails
    q[spur.PULSES["dn_20ps"]] = 1e-15
    with pytest.raises(ValueError):
        spur.gain_spread(spur.pulse_gains(q, offs, b))


def test_net_width():
    # up 50 ps wide, dn 30 ps: +20 ps; swapped: -20 ps
    t = np.arange(0, 1e-9, 0.5e-12)
    up = np.where((t > 100e-12) & (t < 150e-12), 0.7, 0.0)
    dn = np.where((t > 100e-12) & (t < 130e-12), 0.7, 0.0)
    assert spur.net_width(t, up, dn, 0.35) == pytest.approx(20e-12, abs=1e-12)
    assert spur.net_width(t, dn, up, 0.35) == pytest.approx(-20e-12, abs=1e-12)
    # a pulse that never falls in the cycle fails
    with pytest.raises(ValueError):
        spur.net_width(t, np.where(t > 100e-12, 0.7, 0.0), dn, 0.35)


def test_cycle_short_period():
    # cycle 2 of a 1.5 ns period from 0.6 ns starts 0.5 ns before the edge at 3.6 ns
    t = np.arange(0, 5e-9, 1e-12)
    g, y = spur.cycle(t, t, 2, 1.5e-9, 0.6e-9)
    assert g[0] == pytest.approx(3.1e-9)
    assert g[-1] - g[0] == pytest.approx(1.5e-9 - 0.5e-12)
    with pytest.raises(ValueError):
        spur.cycle(t, t, 3, 1.5e-9, 0.6e-9)


def test_pole():
    # C2 << C1: pole near 1/(2 pi R1 C2) = 68.9 MHz for 10.5 k and 0.22 pF
    assert spur.pole_hz(10.5e3, 9e-12, 0.22e-12) == pytest.approx(70.6e6, rel=1e-3)


def test_seed_charges(tmp_path):
    # 1 uA from the pump into vctrl flows into the holding source's + node: 1.5 fC a 1.5 ns
    # cycle; seed 3 carries the current in cycle 2 only
    t = np.arange(0, 4.601e-9, 1e-12)
    p = tmp_path / "seeds025.txt"
    i3 = np.where(t > 3.1e-9, 1e-6, 0.0)
    cols = np.column_stack([t, 1e-6 * np.ones_like(t), np.zeros_like(t), i3])
    p.write_text("time i(vcs0) i(vcs1) i(vcs3)\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in cols) + "\n")
    q = spur.seed_charges(p, 1.5e-9, 0.6e-9)
    assert sorted(q) == ["0", "1", "3"]
    assert q["0"][0] == pytest.approx(1.5e-15, rel=1e-3)
    assert q["3"][0] == pytest.approx(0.0, abs=1e-18)
    assert q["3"][1] == pytest.approx(1.5e-15, rel=1e-2)
    # no seed 0 fails
    p.write_text("time i(vcs1) i(vcs2) i(vcs3)\n" + "\n".join(" ".join(f"{x:.6e}" for x in r) for r in cols) + "\n")
    with pytest.raises(ValueError):
        spur.seed_charges(p, 1.5e-9, 0.6e-9)


def test_garbled_table(tmp_path):
    p = tmp_path / "step.txt"
    p.write_text("3 0.25 1e-12\n4 0.25\n")
    with pytest.raises(ValueError):
        spur.read_table(p)
