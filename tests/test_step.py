"""Phase-step response tests"""

import numpy as np
import pytest

from model.step import phase_step_error, step_error_pct

LOOP = dict(icp_a=80e-6, kvco_hz_per_v=1.2e9, n=16, r1_ohm=10.5e3, c1_f=9e-12,
            c2_f=0.32e-12, td_s=2.1e-9, fref_hz=250e6)
STEP = 50e-12


def second_order(t, p, step):
    """C2 = 0, Td = 0: E(s) = step s / (s^2 + K tau s + K), K = Icp Kvco / (N C1)."""
    k = p["icp_a"] * p["kvco_hz_per_v"] / (p["n"] * p["c1_f"])
    tau = p["r1_ohm"] * p["c1_f"]
    r = np.roots([1, k * tau, k]).astype(complex)
    return step * np.real((r[0] * np.exp(r[0] * t) - r[1] * np.exp(r[1] * t)) / (r[0] - r[1]))


def euler(t_end, p, step, dt=1e-13):
    """The same loop by forward Euler with a fine step and an exact delay line."""
    lag = int(round(p["td_s"] / dt))
    steps = int(t_end / dt)
    e = np.zeros(steps + 1)
    e[0] = step
    v = vc1 = 0.0
    for k in range(steps):
        i = p["icp_a"] * p["fref_hz"] * e[k - lag] if k >= lag else 0.0
        dv = (i - (v - vc1) / p["r1_ohm"]) / p["c2_f"]
        dvc1 = (v - vc1) / (p["r1_ohm"] * p["c1_f"])
        e[k + 1] = e[k] - dt * p["kvco_hz_per_v"] * v / (p["n"] * p["fref_hz"])
        v += dt * dv
        vc1 += dt * dvc1
    return dt * np.arange(steps + 1), e


def test_second_order_known_answer():
    p = dict(LOOP, c2_f=1e-18, td_s=0.0)
    for c1 in (9e-12, 2e-12):               # overdamped, then underdamped
        q = dict(p, c1_f=c1)
        t = np.linspace(0, 1e-6, 1001)
        assert np.allclose(phase_step_error(t, q, STEP), second_order(t, q, STEP),
                           atol=STEP * 1e-3)


def test_delay_against_fine_euler():
    t, e = euler(0.3e-6, LOOP, STEP)
    pick = slice(0, None, 200)
    assert np.allclose(phase_step_error(t[pick], LOOP, STEP), e[pick], atol=STEP * 5e-3)


def test_starts_at_step_and_settles_to_zero():
    e = phase_step_error([0.0, 3e-6], LOOP, STEP)
    assert e[0] == pytest.approx(STEP, rel=1e-9)
    assert abs(e[1]) < STEP * 1e-4


def test_delay_holds_the_error_until_the_pump_acts():
    e = phase_step_error([LOOP["td_s"] * 0.99], LOOP, STEP)
    assert e[0] == pytest.approx(STEP, rel=1e-9)


def test_sign_follows_the_step():
    t = np.linspace(0, 0.5e-6, 201)
    assert np.allclose(phase_step_error(t, LOOP, -STEP), -phase_step_error(t, LOOP, STEP))


def test_agreement_of_itself_and_of_wrong_loops():
    t = np.linspace(0, 0.5e-6, 501)
    model = phase_step_error(t, LOOP, STEP)
    assert step_error_pct(t, model, LOOP, STEP) == pytest.approx(0, abs=1e-9)
    # a halved pump, or a response of the wrong sign, is far outside 20 %
    halved = phase_step_error(t, dict(LOOP, icp_a=LOOP["icp_a"] / 2), STEP)
    assert step_error_pct(t, halved, LOOP, STEP) > 25
    assert step_error_pct(t, -model, LOOP, STEP) > 150
    # the largest gap, not the mean
    bumped = model.copy()
    bumped[250] += 0.1 * STEP
    assert step_error_pct(t, bumped, LOOP, STEP) == pytest.approx(10, rel=1e-6)


def test_garbled_inputs_fail():
    t = np.linspace(0, 1e-7, 11)
    with pytest.raises(KeyError):
        phase_step_error(t, {k: v for k, v in LOOP.items() if k != "c1_f"}, STEP)
    with pytest.raises(ValueError):
        phase_step_error(t, dict(LOOP, icp_a=float("nan")), STEP)
    with pytest.raises(ValueError):
        phase_step_error(t, dict(LOOP, r1_ohm=-1.0), STEP)
    with pytest.raises(ValueError):
        step_error_pct(t, np.zeros(5), LOOP, STEP)
    with pytest.raises(ValueError):
        step_error_pct(t, np.full(11, np.nan), LOOP, STEP)
    with pytest.raises(ValueError):
        step_error_pct(t, np.zeros(11), LOOP, 0.0)
