"""Tests of the start-up bench's measurement on waveforms with a known answer."""

import numpy as np
import pytest

from measure import startup

T_REG = 5e-9
T_RING = 2e-6
VREG = 0.55


def record(tau=0.2e-6, period=250e-12, first=0.3e-9, drift=None, latched=(), window=12e-9,
           swap=False):
    """A start: vreg settling with tau from T_REG, the ring from T_RING + first with the given
    period (drift: a list of period changes, one a cycle from the first), latched stages flat."""
    t_slow = np.linspace(0, T_RING, 4001)
    t_fast = np.linspace(T_RING, T_RING + window, 240001)[1:]
    t = np.concatenate([t_slow, t_fast])
    vreg = np.where(t > T_REG, VREG * (1 - np.exp(-(t - T_REG) / tau)), 0.0)
    # phase of the ring: edges at T_RING + first + cumulative periods
    n = int(window / period) + 4
    periods = np.full(n, period)
    if drift is not None:
        periods[:len(drift)] += np.asarray(drift)
    edges = T_RING + first + np.concatenate([[0.0], np.cumsum(periods)])
    k = np.clip(np.searchsorted(edges, t, side="right") - 1, 0, n - 1)
    frac = np.where(t >= edges[0], (t - edges[k]) / periods[k], -0.25)
    r = {"time": t, "v(vreg)": vreg, "v(vctrl)": np.full_like(t, 0.35)}
    for s in range(4):
        ph = 2 * np.pi * (frac - s / 8.0)
        p = VREG / 2 * (1 + np.sin(ph))
        nn = VREG / 2 * (1 - np.sin(ph))
        p = np.where(t < edges[0], 0.0, p)
        nn = np.where(t < edges[0], VREG, nn)
        if str(s) in latched:
            p = np.where(t > T_RING + window / 2, 0.3, p)
            nn = np.where(t > T_RING + window / 2, 0.3, nn)
        if swap and s == 0:
            p, nn = nn, p
        r[f"v(xtop.p{s})"] = p
        r[f"v(xtop.n{s})"] = nn
    return r


def test_settled_start():
    out = startup.measure(record(), T_REG, T_RING)
    # 1 % band of an exponential: tau ln(100) = 0.921 us
    assert out["vreg_settle_us"] == pytest.approx(0.2 * np.log(100), rel=0.01)
    assert out["ring_first_edge_ns"] == pytest.approx(0.3, abs=0.002)
    assert out["ring_settled_period_ps"] == pytest.approx(250, rel=1e-3)
    assert out["ring_period_err_pct"] < 0.05
    assert out["latched_stages"] == 0
    assert out["startup_ok"] == 1


def test_settle_factor_two():
    a = startup.measure(record(tau=0.2e-6), T_REG, T_RING)["vreg_settle_us"]
    b = startup.measure(record(tau=0.4e-6), T_REG, T_RING)["vreg_settle_us"]
    assert b / a == pytest.approx(2.0, rel=0.02)


def test_vreg_not_settled_at_ring():
    # tau 0.5 us: 1 % takes 2.3 us, after en_ring at 2 us
    out = startup.measure(record(tau=0.5e-6), T_REG, T_RING)
    assert out["vreg_err_at_ring_pct"] > 1.0
    assert out["startup_ok"] == 0


def test_period_error_worst_both_orders():
    # +2 % at cycle 6 and +0.5 % at cycle 9, then the reverse
    d = np.zeros(12)
    d[5], d[8] = 5e-12, 1.25e-12
    out = startup.measure(record(drift=d), T_REG, T_RING)
    assert out["ring_period_err_pct"] == pytest.approx(2.0, rel=0.05)
    assert out["ring_period_err_worst_cycle"] == 6
    assert out["startup_ok"] == 0
    d = np.zeros(12)
    d[5], d[8] = 1.25e-12, 5e-12
    out = startup.measure(record(drift=d), T_REG, T_RING)
    assert out["ring_period_err_pct"] == pytest.approx(2.0, rel=0.05)
    assert out["ring_period_err_worst_cycle"] == 9


def test_early_cycles_not_judged():
    # a slow first four cycles (+5 %) do not count; cycle 5 at +0.5 % passes
    d = np.zeros(12)
    d[:4] = 12.5e-12
    d[4] = 1.25e-12
    out = startup.measure(record(drift=d), T_REG, T_RING)
    assert out["ring_period_err_pct"] == pytest.approx(0.5, rel=0.05)
    assert out["startup_ok"] == 1


def test_swapped_edge_moves_first_edge():
    # p0 and n0 swapped: the first rising crossing of p0 - n0 is half a period later
    out = startup.measure(record(swap=True), T_REG, T_RING)
    assert out["ring_first_edge_ns"] == pytest.approx(0.3 + 0.125, abs=0.003)


def test_latch_found():
    out = startup.measure(record(latched=("2",)), T_REG, T_RING)
    assert out["latched_stages"] == 1
    assert out["startup_ok"] == 0


def test_too_short_run_fails():
    with pytest.raises(ValueError):
        startup.measure(record(window=4e-9), T_REG, T_RING)


def test_missing_node_fails():
    r = record()
    del r["v(xtop.n3)"]
    with pytest.raises(KeyError):
        startup.measure(r, T_REG, T_RING)


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("time v(vreg)\n0 0.1 0.2\n")
    with pytest.raises(ValueError):
        startup.load(str(p))
    p.write_text("")
    with pytest.raises(ValueError):
        startup.load(str(p))


def test_runs_joined():
    r = record()
    t = r["time"]
    cut = np.searchsorted(t, T_RING - 2e-9)
    a = {k: v[:cut + 1] for k, v in r.items()}
    b = {k: v[cut:] for k, v in r.items()}
    b["time"] = b["time"] - t[cut]
    j = startup.joined(a, b, t[cut])
    assert len(j["time"]) == len(t)
    assert np.all(np.diff(j["time"]) > 0)
    out = startup.measure(j, T_REG, T_RING)
    assert out["ring_first_edge_ns"] == pytest.approx(0.3, abs=0.002)
    del b["v(xtop.n3)"]
    with pytest.raises(ValueError):
        startup.joined(a, b, t[cut])


def test_flat_tail_with_noise_is_settled():
    t = np.linspace(0, 4e-6, 4001)
    v = 0.55 + 2e-6 * np.sin(2 * np.pi * t / 0.7e-6)
    assert startup.tail_remaining(t, v, 4e-6, 1e-6) == 0.0
    # a slow tail: 1 mV then 0.5 mV a microsecond leaves 0.5 mV still to go
    v = 0.55 - 2e-3 * 0.5 ** (t / 1e-6)
    assert startup.tail_remaining(t, v, 3e-6, 1e-6) == pytest.approx(0.25e-3 * 2 * 0.5, rel=0.01)
