"""The in-lock runs' figures (measure/inlock.py) on synthetic runs with known answers."""

import numpy as np
import pytest

from measure import inlock

VDD = 0.7
T = 4e-9
N = 18


def pulses(edges, t, high):
    """0..VDD pulses with 5 ps edges rising at each of `edges`, `high` seconds high."""
    v = np.zeros_like(t)
    for a in edges:
        v += VDD * (np.clip((t - a) / 5e-12, 0, 1) - np.clip((t - a - high) / 5e-12, 0, 1))
    return v


def run(cycles=6.3, err0=50e-12, sign=+1, drop_ck=None, i_start=-6e-3, i_lock=-4e-3):
    """A run started in lock: the reference from 1.3 ns, fb late by err0 shrinking 20 % a
    cycle, N ck0 edges in each fb period, vctrl moving with `sign` times the error, the supply
    current i_start over the first two cycles and i_lock after them."""
    t1 = 1.3e-9
    t = np.arange(0, t1 + cycles * T, 1e-12)
    ref = t1 + T * np.arange(int(cycles) + 1)
    err = err0 * 0.8 ** np.arange(len(ref) + 1)
    fb = np.append(ref + err[:-1], ref[-1] + T + err[-1])
    fb = fb[fb < t[-1]]
    ck = np.concatenate([a + (b - a) * np.arange(N) / N for a, b in zip(fb[:-1], fb[1:])] + [fb[-1:]])
    if drop_ck is not None:
        ck = np.delete(ck, drop_ck)
    # vctrl steps once a cycle, at the fb edge, by sign times the error
    v = 0.35 + sum(sign * 1e8 * e * (t > f + 20e-12) for e, f in zip(err, fb))
    cur = np.where(t < ref[2], i_start, i_lock)
    return {"time": t, "v(ref)": pulses(ref, t, T / 2), "v(fb)": pulses(fb, t, T / 2),
            "v(ck0)": pulses(ck, t, T / N / 2), "v(vctrl)": v, "i(vdd)": cur}


def test_counts_sign_and_power_of_a_clean_run():
    r = inlock.check(run(), N, VDD)
    assert r["count_min"] == N and r["count_max"] == N and r["count_ok"] == 1
    assert r["correction_ok"] == 1 and r["corrections_checked"] >= 5
    assert r["error_first_ps"] == pytest.approx(50, abs=0.5)
    # the last four cycles and the part-cycle after them: the lock current alone
    assert r["power_mw"] == pytest.approx(4e-3 * VDD * 1e3, rel=1e-3)


def test_power_window_leaves_out_the_start():
    # over eight cycles of a 10.3-cycle run the start is out too; six cycles asked of a 6.3-cycle
    # run would take in the first two (i_start) and read high
    r = inlock.check(run(cycles=10.3), N, VDD, power_cycles=8)
    assert r["power_mw"] == pytest.approx(2.8, rel=1e-3)
    r = inlock.check(run(), N, VDD, power_cycles=6)
    assert r["power_mw"] > 2.8 * 1.05


def test_too_few_cycles_for_the_power_fails():
    with pytest.raises(ValueError):
        inlock.check(run(cycles=3.3), N, VDD, power_cycles=4)


def test_missing_clock_edge_is_caught():
    r = inlock.check(run(drop_ck=40), N, VDD)
    assert r["count_ok"] == 0 and r["count_min"] == N - 1


def test_wrong_correction_sign_is_caught():
    assert inlock.check(run(sign=-1), N, VDD)["correction_ok"] == 0


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ref) v(fb)\n0 0 0\n1e-9 0.7\n")
    assert inlock.main(["check", str(bad), "--n", "18", "--vdd", "0.7"]) == 2
    with pytest.raises(OSError):
        inlock.main(["check", str(tmp_path / "none.txt"), "--n", "18", "--vdd", "0.7"])
