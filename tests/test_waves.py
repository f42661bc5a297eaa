"""Waveform measurements on synthetic cases"""

import os

import numpy as np
import pytest

from measure import loop, waves

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
VDD = 0.7


def case(name):
    return waves.read_wrdata(os.path.join(CASES, name))


def test_known_period():
    c = case("clock_4ghz.txt")
    edges = waves.crossings(c["time"], c["v(ck0)"], VDD / 2, "rise")
    assert len(edges) == 20
    assert np.allclose(waves.periods(edges), 250e-12, atol=1e-15)
    assert waves.frequency(c["time"], c["v(ck0)"], VDD / 2) == pytest.approx(4e9, rel=1e-6)


def test_edge_time_is_interpolated_not_sampled():
    c = case("clock_4ghz.txt")
    # the first rising edge is centred at a quarter period, 62.5 ps, between breakpoints
    first = waves.crossings(c["time"], c["v(ck0)"], VDD / 2, "rise")[0]
    assert first == pytest.approx(62.5e-12, abs=1e-16)


def test_known_phase_step():
    c = case("phase_step.txt")
    ref = waves.crossings(c["time"], c["v(ref)"], VDD / 2, "rise")
    fb = waves.crossings(c["time"], c["v(fb)"], VDD / 2, "rise")
    _, err = waves.phase_errors(ref, fb)
    assert len(err) == 40
    assert np.allclose(err[:20], 30e-12, atol=1e-15)
    assert np.allclose(err[20:], -10e-12, atol=1e-15)


def test_falling_edge_is_not_a_rising_one():
    c = case("falling_only.txt")
    assert len(waves.crossings(c["time"], c["v(x)"], VDD / 2, "rise")) == 0
    fall = waves.crossings(c["time"], c["v(x)"], VDD / 2, "fall")
    assert fall == pytest.approx([1.0e-9], abs=1e-16)


def test_swapped_edge_does_not_pass():
    """A feedback clock taken on its falling edge must not give the known phase error."""
    c = case("phase_step.txt")
    ref = waves.crossings(c["time"], c["v(ref)"], VDD / 2, "rise")
    wrong = waves.crossings(c["time"], c["v(fb)"], VDD / 2, "fall")
    _, err = waves.phase_errors(ref, wrong)
    assert not np.allclose(err[:20], 30e-12, atol=5e-12)


def test_tie_of_known_jitter():
    c = case("jitter_2ps.txt")
    edges = waves.crossings(c["time"], c["v(ck0)"], VDD / 2, "rise")
    tie = waves.tie(edges, 250e-12)
    assert tie.max() - tie.min() == pytest.approx(4e-12, rel=0.02)


def test_lock_point_and_loop_figures():
    c = case("lock_after_30.txt")
    res = loop.analyse(c, n=16, fref=250e6, vdd=VDD)
    assert res["locked"] == 1
    # the error is within 25 ps from the cycle where 200 exp(-k/6) ps < 25 ps, k = 13
    assert res["lock_time_ns"] == pytest.approx((13 + 0.25) * 4.0, abs=1e-3)
    assert res["static_phase_error_ps"] == pytest.approx(0.0, abs=0.1)
    assert res["phase_error_pp_ps"] == pytest.approx(4.0, abs=0.01)


def test_no_static_error_without_lock():
    c = case("ringing_no_lock.txt")
    res = loop.analyse(c, n=16, fref=250e6, vdd=VDD)
    assert res["locked"] == 0
    assert "static_phase_error_ps" not in res and "lock_time_ns" not in res
    assert res["phase_error_pp_ps"] == pytest.approx(120.0, abs=1.0)


def test_no_lock_without_enough_cycles():
    c = case("phase_step.txt")
    ref = waves.crossings(c["time"], c["v(ref)"], VDD / 2, "rise")
    fb = waves.crossings(c["time"], c["v(fb)"], VDD / 2, "rise")
    assert waves.lock_point(ref, fb, 16, 250e6) is None


def test_bad_file_is_an_error(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("time v(x)\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(str(p))
