"""Tests of the supply bench's measurement on edges with a known tone."""

import os

import numpy as np
import pytest

from measure import supply, waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
T = 250e-12


def edges(amp, n=400, fm=50e6, phase=0.3, t0=1e-9, period=T):
    k = np.arange(n)
    t = t0 + k * period
    return t + amp * np.sin(2 * np.pi * fm * t + phase)


def test_known_sinusoidal_tie():
    assert supply.tie_pp(edges(3e-12)) == pytest.approx(6e-12, rel=0.01)


def test_factor_two():
    a, b = supply.tie_pp(edges(1e-12)), supply.tie_pp(edges(2e-12))
    assert b / a == pytest.approx(2.0, rel=0.01)


def test_part_cycle_window_and_frequency_offset():
    # 1.3 tone cycles, clock 2 % off: the jointly fitted line does not bend the answer
    assert supply.tie_pp(edges(2e-12, n=104, period=T * 1.02)) == pytest.approx(4e-12, rel=0.03)


def test_fm_amplitude():
    # phase amplitude A s at fm: peak deviation A w f0
    a = 2e-12
    f = supply.fm_amplitude(edges(a))
    assert f == pytest.approx(a * 2 * np.pi * 50e6 / T, rel=0.01)


def test_edge_swap_in_waveform():
    # ck0 rising carries the tone, falling edges do not: the measure must tell them apart
    c = waves.read_wrdata(os.path.join(CASES, "supply_rise_only.txt"))
    rise = waves.crossings(c["time"], c["v(ck0)"], 0.35, "rise")
    fall = waves.crossings(c["time"], c["v(ck0)"], 0.35, "fall")
    assert supply.tie_pp(rise) == pytest.approx(6e-12, rel=0.05)
    assert supply.tie_pp(fall) < 0.3e-12


def test_divider_delay():
    ring = edges(0.0, n=800)
    k = np.arange(0, 800, 16)[:-1]
    d = 120e-12 + 1.5e-12 * np.sin(2 * np.pi * 50e6 * ring[k])
    assert supply.div_delay_pp(ring, ring[k] + d, 16) == pytest.approx(3e-12, rel=0.02)
    # the same edges paired at the wrong ratio fail
    with pytest.raises(ValueError):
        supply.div_delay_pp(ring, ring[k] + d, 12)


def test_tone_amplitude():
    t = np.linspace(0, 100e-9, 20001)
    v = 0.55 + 0.5e-3 * np.sin(2 * np.pi * 50e6 * t + 1.0) + 2e-3 * np.sin(2 * np.pi * 4e9 * t)
    assert supply.tone(t, v, 50e6, 20e-9, 3) == pytest.approx(0.5e-3, rel=0.01)


def hand_loop(icp, kvco, n, r1, c1, c2, td, f=50e6):
    """G = Icp Kvco Z(s) / (N s) e^(-s Td), Z = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    s = 2j * np.pi * f
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return icp * kvco * z / (n * s) * np.exp(-s * td)


LOOP = dict(icp=80e-6, kvco=1.5e9, n=16, r1=7.8e3, c1=10.9e-12, c2=0.3965e-12, td=2.045e-9)


def test_loop_factors_against_the_equations():
    g = hand_loop(**LOOP)
    sens, h, mag = supply.loop_factors(**LOOP)
    assert sens == pytest.approx(abs(1 / (1 + g)), rel=1e-9)
    assert h == pytest.approx(abs(g / (1 + g)), rel=1e-9)
    assert mag == pytest.approx(abs(g), rel=1e-9)
    # the figures of this loop, typed: 1/(1+G) 1.1491, H 0.1507, |G| 0.1312
    assert sens == pytest.approx(1.1491, abs=1e-4)
    assert h == pytest.approx(0.1507, abs=1e-4)


def test_loop_factors_follow_each_value():
    # twice the pump current or the ring gain doubles |G|; twice N halves it; the delay turns it
    base = supply.loop_factors(**LOOP)[2]
    assert supply.loop_factors(**dict(LOOP, icp=160e-6))[2] == pytest.approx(2 * base, rel=1e-9)
    assert supply.loop_factors(**dict(LOOP, kvco=3e9))[2] == pytest.approx(2 * base, rel=1e-9)
    assert supply.loop_factors(**dict(LOOP, n=32))[2] == pytest.approx(base / 2, rel=1e-9)
    g0 = hand_loop(**dict(LOOP, td=0.0))
    assert supply.loop_factors(**dict(LOOP, td=0.0))[0] == pytest.approx(abs(1 / (1 + g0)), rel=1e-9)
    with pytest.raises(ValueError):
        supply.loop_factors(**dict(LOOP, icp=-80e-6))


def test_halved_loop_factor_fails():
    # the row's figure: TIE x |1/(1+G)| plus the divider's TIE x |H|, from the equations
    g = hand_loop(**LOOP)
    sens, h, _ = supply.loop_factors(**LOOP)
    want = 2.0 * abs(1 / (1 + g)) + 0.5 * abs(g / (1 + g))
    assert supply.jitter_figure(2.0, 0.5, sens, h) == pytest.approx(want, rel=1e-9)
    assert supply.jitter_figure(2.0, 0.5, sens / 2, h) != pytest.approx(want, rel=0.05)
    # swapped factors (the ring through H, the divider through 1/(1+G)) do not pass either
    assert supply.jitter_figure(2.0, 0.5, h, sens) != pytest.approx(want, rel=0.05)


def tone_edges(amp, ncyc, tail=0.0, tau=4e-9, fm=50e6, t0=10e-9):
    # a 4 GHz clock from t0 whose phase carries a tone, and a frequency offset that decays
    # (tail: the relative offset at t0)
    n = int(ncyc / fm / T) + 2
    k = np.arange(n)
    t = t0 + k * T
    t = t - tail * tau * (1 - np.exp(-(t - t0) / tau))
    return t + amp * np.sin(2 * np.pi * fm * t + 0.4)


def residual(t):
    # edges less a uniform 4 GHz grid: the sequence the drift check reads for one run alone
    return t - (t[0] + np.arange(len(t)) * T)


def test_drift_check_settled_and_not():
    t = tone_edges(0.5e-12, 3)
    spread, amp = supply.drift_check(t, residual(t), 10e-9, 3)
    assert spread < 1.0
    assert all(a == pytest.approx(0.5e-12, rel=0.02) for a in amp)
    # a decaying frequency offset of 1e-3 at the window's start: the first cycle reads wrong
    t = tone_edges(0.5e-12, 3, tail=1e-3)
    with pytest.raises(ValueError):
        supply.drift_check(t, residual(t), 10e-9, 3)
    # fewer than three cycles, or a window past the edges, fail
    t = tone_edges(0.5e-12, 3)
    with pytest.raises(ValueError):
        supply.drift_check(t, residual(t), 10e-9, 2)
    t = tone_edges(0.5e-12, 2)
    with pytest.raises(ValueError):
        supply.drift_check(t, residual(t), 10e-9, 3)


def test_difference_gives_the_tone_back():
    # two runs share the start's tail (1e-3 decaying offset, which alone fails the drift
    # check); the tone is in the rippled run only, and the difference reads it back
    quiet = tone_edges(0.0, 3, tail=1e-3)
    rippled = tone_edges(0.5e-12, 3, tail=1e-3)
    t, d = supply.edge_difference(rippled, quiet)
    spread, amp = supply.drift_check(t, d, 10e-9, 3)
    assert spread < 2.0
    assert all(a == pytest.approx(0.5e-12, rel=0.03) for a in amp)
    assert supply.diff_tie_pp(rippled, quiet) == pytest.approx(1e-12, rel=0.03)
    # twice the tone reads twice; the runs given in the other order read the same size
    assert supply.diff_tie_pp(tone_edges(1e-12, 3, tail=1e-3), quiet) == pytest.approx(2e-12, rel=0.03)
    assert supply.diff_tie_pp(quiet, rippled) == pytest.approx(1e-12, rel=0.03)
    # the same sequences read alone carry the tail
    with pytest.raises(ValueError):
        supply.drift_check(rippled, residual(rippled), 10e-9, 3)


def test_difference_that_drifts_fails():
    # a tail in the rippled run alone (the ripple changes the start) stays in the difference
    quiet = tone_edges(0.0, 3)
    rippled = tone_edges(0.5e-12, 3, tail=1e-3)
    t, d = supply.edge_difference(rippled, quiet)
    with pytest.raises(ValueError):
        supply.drift_check(t, d, 10e-9, 3)


def test_difference_bad_input_fails():
    quiet = tone_edges(0.0, 3)
    rippled = tone_edges(0.5e-12, 3)
    # unequal lengths, in both orders
    with pytest.raises(ValueError):
        supply.edge_difference(rippled[:-1], quiet)
    with pytest.raises(ValueError):
        supply.edge_difference(rippled, quiet[:-1])
    # short
    with pytest.raises(ValueError):
        supply.edge_difference(rippled[:5], quiet[:5])
    # garbled: not a number, or one edge missing inside (the rest pair one edge off)
    bad = rippled.copy()
    bad[40] = np.nan
    with pytest.raises(ValueError):
        supply.edge_difference(bad, quiet)
    with pytest.raises(ValueError):
        supply.edge_difference(np.append(np.delete(rippled, 40), rippled[-1] + T), quiet)


def test_paired_window():
    # a rippled edge a fraction of a picosecond outside the window's bound is still paired
    quiet = tone_edges(0.0, 3)
    rippled = quiet + 0.4e-12
    t0 = quiet[10] - 0.2e-12
    r, q = supply.paired_window(rippled, quiet, t0, t0 + 60e-9)
    assert len(r) == len(q)
    assert r[0] == pytest.approx(quiet[10] + 0.4e-12)


def test_divider_delay_difference():
    ring = edges(0.0, n=800)
    k = np.arange(0, 800, 16)[:-1]
    base = 120e-12 + 0.1e-12 * np.arange(len(k)) / len(k)
    d = base + 1.5e-12 * np.sin(2 * np.pi * 50e6 * ring[k])
    got = supply.diff_div_delay_pp(ring, ring[k] + d, ring, ring[k] + base, 16)
    assert got == pytest.approx(3e-12, rel=0.02)
    # the quiet run's divider a ring edge later does not pair
    with pytest.raises(ValueError):
        supply.diff_div_delay_pp(ring, ring[k] + d, ring, ring[k + 1] + base, 16)


def test_loop_at_lock_missing_or_garbled_input_fails(tmp_path):
    lpf = tmp_path / "lpf.sp"
    lpf.write_text(".subckt lpf vctrl vss\nR1 vctrl nz {7.8k*rfac}\n.ends lpf\n")
    with pytest.raises((OSError, ValueError)):
        supply.loop_at_lock(str(tmp_path / "none.txt"), "0.35", 0.7, str(lpf), 1.0, 1.0, 6e-15)
    pump = tmp_path / "pump.txt"
    pump.write_text("time v(ref) v(fb) i(vc035)\n0 0 0 0\n1e-12 0.1 0 oops\n")
    with pytest.raises(ValueError):
        supply.loop_at_lock(str(pump), "0.35", 0.7, str(lpf), 1.0, 1.0, 6e-15)


def test_garbled_input_fails(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("time v(ck0)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(str(p))
    with pytest.raises(ValueError):
        supply.tie_pp(np.array([1e-9, 2e-9, 3e-9]))
    with pytest.raises(ValueError):
        supply.tone(np.linspace(0, 10e-9, 100), np.zeros(100), 50e6, 0, 1)


def test_drifting_frequency_does_not_count():
    # the clock's frequency still drifts 0.2 % over the window as the regulator settles:
    # only the 50 MHz tone (3 ps amplitude) is jitter
    k = np.arange(90)
    t = 1e-9 + k * T * (1 + 1e-3 * k / 90)
    t = t + 3e-12 * np.sin(2 * np.pi * 50e6 * t + 0.3)
    assert supply.tie_pp(t) == pytest.approx(6e-12, rel=0.05)


def test_step_frequencies():
    # 4 GHz then 2.5 GHz: each window reads its own, one period is enough, none fails
    t = np.linspace(0, 4e-9, 40001)
    f = np.where(t < 2e-9, 4e9, 2.5e9)
    v = 0.35 + 0.3 * np.sin(2 * np.pi * np.cumsum(f) * (t[1] - t[0]))
    got = supply.step_frequencies(t, v, 0.35, [(0.2e-9, 1.9e-9), (2.4e-9, 3.3e-9)])
    assert got[0] == pytest.approx(4e9, rel=1e-3)
    assert got[1] == pytest.approx(2.5e9, rel=1e-3)
    with pytest.raises(ValueError):
        supply.step_frequencies(t, v, 0.35, [(2.4e-9, 2.6e-9)])
