"""Tests of the supply bench's single run: its reading, its start values and the plates."""

import numpy as np
import pytest

from measure import supply, waves

F0 = 4.0e9
FM = 50e6
LOOP = dict(icp=80e-6, n=16, r1=7.8e3, c1=10.9e-12, c2=0.39e-12 + 6e-15, td=2.05e-9)


def write(path, cols):
    names = list(cols)
    data = np.column_stack([cols[k] for k in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
    return str(path)


def ring_phase(t, a, tail=0.0, tau=4e-9, t0=3e-9):
    # cycles of a 4 GHz clock whose edges carry a tone of `a` seconds at 50 MHz, and a
    # relative frequency offset `tail` at t0 that decays with tau
    drift = tail * tau * np.exp(-(t - t0) / tau)
    return F0 * (t - a * np.sin(2 * np.pi * FM * t + 0.4) + drift)


def single_run(path, a=0.4e-12, b=0.1e-12, c=1e-12, tail=0.0, drop=None):
    # one run as the bench writes it: p0 carries a; ck0 and ck90 carry a + b (the buffers
    # add b); fb is the ring divided by 16, 30 ps late, with a delay tone of c
    t = np.arange(0, 63.2e-9, 2e-12)
    th = ring_phase(t, a, tail)
    thb = ring_phase(t, a + b, tail)
    thd = ring_phase(t - 30e-12 - c * np.sin(2 * np.pi * FM * t + 1.0), a, tail)
    cols = {"time": t,
            "v(ck0)": 0.35 + 0.35 * np.sin(2 * np.pi * thb),
            "v(ck90)": 0.35 + 0.35 * np.sin(2 * np.pi * (thb - 0.25)),
            "v(fb)": 0.35 + 0.35 * np.sin(2 * np.pi * thd / 16),
            "v(vreg)": 0.548 + 0.25e-3 * np.sin(2 * np.pi * FM * t),
            "v(vdd)": 0.7 + 0.02 * np.sin(2 * np.pi * FM * t),
            "v(vctrl)": 0.39 + 0.05e-3 * np.sin(2 * np.pi * FM * t),
            "v(xtop.p0)": 0.22 + 0.15 * np.sin(2 * np.pi * th)}
    if drop:
        del cols[drop]
    return write(path, cols)


def read(path):
    return supply.measure_single(path, 16, 3e-9, 3, 0.39, 1.3e9, LOOP)


def test_single_run_reads_the_tones(tmp_path):
    out = read(single_run(tmp_path / "run.txt"))
    assert out["ring_p0_pp_ps"] == pytest.approx(0.8, rel=0.03)
    for ck in ("ck0", "ck90"):
        for e in ("rise", "fall"):
            assert out[f"{ck}_{e}_pp_ps"] == pytest.approx(1.0, rel=0.03)
    # the delay's tone of 1 ps is sampled at the divider's 250 MHz edges, five a tone cycle
    w = waves.read_wrdata(str(tmp_path / "run.txt"))
    fb = waves.crossings(w["time"], w["v(fb)"], 0.35, "rise")
    fb = fb[(fb >= 3e-9) & (fb <= 63e-9)]
    s = np.sin(2 * np.pi * FM * (fb - 30e-12) + 1.0)
    assert out["div_delay_pp_ps"] == pytest.approx(s.max() - s.min(), rel=0.03)
    assert out["vreg_50mhz_mv"] == pytest.approx(0.25, rel=0.01)
    assert out["psrr_50mhz_db"] == pytest.approx(20 * np.log10(0.02 / 0.25e-3), abs=0.1)
    assert out["vctrl_50mhz_mv"] == pytest.approx(0.05, rel=0.02)
    assert out["f0_ghz"] == pytest.approx(4.0, rel=1e-4)
    assert out["drift_spread_pct"] < 2.0
    sens, h, _ = supply.loop_factors(LOOP["icp"], 1.3e9, LOOP["n"], LOOP["r1"], LOOP["c1"],
                                     LOOP["c2"], LOOP["td"])
    assert out["jitter_pp_ps"] == pytest.approx(1.0 * sens + 2.0 * h, rel=0.03)
    # twice the ring's tone reads twice
    out2 = read(single_run(tmp_path / "run2.txt", a=0.8e-12, b=0.2e-12))
    assert out2["ring_p0_pp_ps"] == pytest.approx(1.6, rel=0.03)


def test_single_run_with_a_start_tail_fails(tmp_path):
    # a start that has not settled (a 1e-3 frequency offset decaying over 4 ns from the
    # window's start) fails the drift check instead of reading a tone
    with pytest.raises(ValueError):
        read(single_run(tmp_path / "run.txt", tail=1e-3))


def test_single_run_missing_or_short_input_fails(tmp_path):
    with pytest.raises((KeyError, ValueError)):
        read(single_run(tmp_path / "run.txt", drop="v(fb)"))
    with pytest.raises(ValueError):
        supply.measure_single(single_run(tmp_path / "run2.txt"), 16, 3e-9, 4, 0.39, 1.3e9, LOOP)


def test_single_div_delay_drops_the_drift():
    ring = 1e-9 + np.arange(800) / F0
    k = np.arange(0, 800, 16)[:-1]
    d = 120e-12 + 1.5e-12 * np.sin(2 * np.pi * FM * ring[k]) + 5e-12 * np.arange(len(k)) / len(k)
    assert supply.single_div_delay_pp(ring, ring[k] + d, 16) == pytest.approx(3e-12, rel=0.03)
    with pytest.raises(ValueError):
        supply.single_div_delay_pp(ring, ring[k] + d, 12)


def test_worst_output_in_either_order():
    base = {"ring_p0_pp_ps": 0.8, "div_delay_pp_ps": 0.2}
    a = dict(base, ck0_rise_pp_ps=1.2, ck0_fall_pp_ps=0.9, ck90_rise_pp_ps=0.9, ck90_fall_pp_ps=1.0)
    b = dict(base, ck0_rise_pp_ps=1.0, ck0_fall_pp_ps=0.9, ck90_rise_pp_ps=0.9, ck90_fall_pp_ps=1.2)
    fa = supply.loop_figures(a, 1.3e9, 16, LOOP)["jitter_pp_ps"]
    fb = supply.loop_figures(b, 1.3e9, 16, LOOP)["jitter_pp_ps"]
    assert fa == pytest.approx(fb, rel=1e-12)
    assert a["share_buffers_ps"] == pytest.approx(0.4 * a["loop_sens_50mhz"], rel=1e-9)


def short_run(path, i_load=3.6e-3, flat=False, drop=None):
    t = np.arange(0, 3e-9, 1e-12)
    cols = {"time": t}
    for j, node in enumerate(supply.RING_NODES):
        cols[f"v(xtop.{node})"] = 0.22 + (0 if flat else 0.15) * np.sin(2 * np.pi * F0 * t - j * np.pi / 4)
    cols[supply.AMMETER] = i_load + 1e-3 * np.sin(2 * np.pi * 2 * F0 * t)
    if drop:
        del cols[drop]
    return write(path, cols)


def test_start_values(tmp_path):
    i, nodes, f = supply.start_values(short_run(tmp_path / "s.txt"), 1.5e-9)
    assert i == pytest.approx(3.6e-3, rel=2e-3)
    assert f == pytest.approx(F0, rel=1e-3)
    assert set(nodes) == set(supply.RING_NODES)
    for node, (pwl, mean) in nodes.items():
        assert pwl.startswith("PWL(0.00000e+00 ") and pwl.endswith(") r=0")
        vals = pwl[4:-5].split()
        assert vals[1] == vals[-1]
        assert float(vals[-2]) == pytest.approx(1 / F0, rel=1e-3)
        assert mean == pytest.approx(0.22, abs=2e-3)
    # p1 lags p0 by an eighth of a period: its PWL starts where p0's does not
    assert float(nodes["p1"][0][4:-5].split()[1]) != pytest.approx(float(nodes["p0"][0][4:-5].split()[1]), abs=0.01)


def test_start_values_bad_input_fails(tmp_path):
    with pytest.raises(ValueError):
        supply.start_values(short_run(tmp_path / "a.txt", drop=supply.AMMETER), 1.5e-9)
    with pytest.raises(ValueError):
        supply.start_values(short_run(tmp_path / "b.txt", i_load=-1e-3 - 1e-3), 1.5e-9)
    with pytest.raises(ValueError):
        supply.start_values(short_run(tmp_path / "c.txt", flat=True), 1.5e-9)


PLATES = {0: (0.3e-3, 0.026), 1: (0.3e-3, 0.026), 2: (0.5206, 0.9836), 3: (0.5194, 0.9866),
          4: (0.5172, 0.9877)}


def plate_run(path, drift=0.0, drop=None):
    t = np.arange(0, 30e-9, 2e-12)
    cols = {"time": t}
    for j, node in enumerate(supply.RING_NODES):
        x = 0.22 + 0.15 * np.sin(2 * np.pi * F0 * t - j * np.pi / 4)
        cols[f"v({node})"] = x
        for bit, (p, k) in PLATES.items():
            cols[f"v(xbank.m{bit}{node})"] = p + k * (x - 0.22)
    cols["v(xbank.m4n3)"] = cols["v(xbank.m4n3)"] + drift * t / t[-1]
    if drop:
        del cols[drop]
    return write(path, cols)


def test_plate_values(tmp_path):
    got = supply.plate_values(plate_run(tmp_path / "p.txt"))
    assert len(got) == 40
    for node in supply.RING_NODES:
        for bit, (p, k) in PLATES.items():
            pm, km, nm = got[f"m{bit}{node}"]
            assert pm == pytest.approx(p, abs=0.2e-3)
            assert km == pytest.approx(k, rel=0.01)
            assert nm == pytest.approx(0.22, abs=1e-3)


def test_plates_not_settled_or_missing_fail(tmp_path):
    # one plate still moving 8 mV over the run (1 mV over the read span's halves)
    with pytest.raises(ValueError):
        supply.plate_values(plate_run(tmp_path / "p.txt", drift=8e-3))
    with pytest.raises(ValueError):
        supply.plate_values(plate_run(tmp_path / "q.txt", drop="v(xbank.m2p1)"))
