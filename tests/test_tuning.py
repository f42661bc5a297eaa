"""Tuning measurement tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import tuning

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_tuning_waves as waves  # noqa: E402


def lock_of(folder, f):
    runs, _, _ = tuning.load(folder)
    return tuning.lock_band({k: v[0] for k, v in runs.items()})


def test_known_curve(tmp_path):
    waves.write_set(tmp_path)
    b = lock_of(tmp_path, waves.curve)
    # 4 GHz at 0.35 V: 6 / (1 + 0.05 b) nearest 4.0 at b = 10
    assert b == 10
    waves.write_run(tmp_path / f"w_trim_{b}.txt", waves.curve(b, 0.35) + 0.02, vreg=0.57)
    out = tuning.figures(*tuning.load(tmp_path))
    assert out["fmin_ghz"] == pytest.approx(6.0 / 2.55 * (1 - 0.045), rel=1e-3)
    assert out["fmax_ghz"] == pytest.approx(6.0 * 1.045, rel=1e-3)
    assert out["kvco_ratio_max"] == pytest.approx(1.0, abs=2e-3)
    assert out["kvco_ghz_per_v"] == pytest.approx(4.0 * 0.3, rel=2e-3)
    assert out["kvco_reading_error_pct"] == pytest.approx(0.0, abs=0.2)
    assert not out["kvco_settled"]
    # +20 MHz for +10 mV: 2 GHz/V, positive
    assert out["kvreg_ghz_per_v"] == pytest.approx(2.0, rel=2e-2)


@pytest.mark.parametrize("gains", [(1.0, 2.0), (2.0, 1.0)])
def test_worst_ratio_either_order(tmp_path, gains):
    # band 12 bends: chord gains g1 over 0.25-0.35 V and g2 over 0.35-0.45 V, ratio 2 either way
    def f(b, v):
        if b != 12:
            return waves.curve(b, v)
        base = waves.curve(12, 0.35)
        g1, g2 = gains
        return base + (g1 * (v - 0.35) if v <= 0.35 else g2 * (v - 0.35))

    waves.write_set(tmp_path, f)
    b = lock_of(tmp_path, f)
    waves.write_run(tmp_path / f"w_trim_{b}.txt", f(b, 0.35) + 0.01, vreg=0.57)
    out = tuning.figures(*tuning.load(tmp_path))
    assert out["kvco_ratio_max"] == pytest.approx(2.0, rel=1e-2)
    assert out["kvco_ratio_band"] == 12


def test_third_period_from_the_start():
    # rising crossings at 0, 300, 500, 700 and 1000 ps: the third period (500-700 ps) is 5 GHz,
    # whatever the start and what follows; it is 0 % off the period before
    tc = np.array([-200.0, 0.0, 300.0, 500.0, 700.0, 1000.0, 1300.0]) * 1e-12
    t = np.arange(-10e-12, 1200e-12, 1e-12)
    x = np.sin(2 * np.pi * np.interp(t, tc, np.arange(len(tc))))
    f, drift = tuning.frequency(t, x)
    assert f == pytest.approx(5e9, rel=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-3)
    # second period 200 ps, third 250 ps: 4 GHz, 25 % longer than the one before
    tc = np.array([-200.0, 0.0, 300.0, 500.0, 750.0, 1000.0]) * 1e-12
    t = np.arange(-10e-12, 900e-12, 1e-12)
    x = np.sin(2 * np.pi * np.interp(t, tc, np.arange(len(tc))))
    f, drift = tuning.frequency(t, x)
    assert f == pytest.approx(4e9, rel=1e-3)
    assert drift == pytest.approx(-0.25, rel=1e-2)
    # three rising crossings hold no third period: no figure
    f, _ = tuning.frequency(t[t < 600e-12], x[t < 600e-12])
    assert np.isnan(f)


def test_falling_chord_is_infinite():
    assert tuning.kvco_ratio([4.0, 4.1, 4.05]) == float("inf")
    assert tuning.kvco_ratio([4.0, 4.1, 4.3]) == pytest.approx(2.0)


def test_missing_window_point_fails(tmp_path):
    # band 9 holds some of 3.0-4.5 GHz and has no settled runs: its 0.45 V point is missing
    waves.write_set(tmp_path, skip={(9, 0.45)})
    waves.write_run(tmp_path / "w_trim_10.txt", 4.02, vreg=0.57)
    with pytest.raises(ValueError, match="band 9"):
        tuning.figures(*tuning.load(tmp_path))
    # band 10 (the lock band) with neither a short nor a settled run at 0.45 V
    for f in tmp_path.iterdir():
        f.unlink()
    waves.write_set(tmp_path, skip={(10, 0.45), ("settled", 10, 0.45)})
    waves.write_run(tmp_path / "w_trim_10.txt", 4.02, vreg=0.57)
    with pytest.raises(ValueError, match="band 10"):
        tuning.figures(*tuning.load(tmp_path))


def test_settled_run_gives_the_third_period(tmp_path):
    # the lock band's 0.25 and 0.45 V points from their settled runs alone, as the bench runs
    # them: third period 260 / 240 ps (3.846 / 4.167 GHz), settled 250 / 232 ps
    waves.write_set(tmp_path, skip={(10, 0.25), (10, 0.45)})
    for v, third, last in ((0.25, 260.0, 250.0), (0.45, 240.0, 232.0)):
        waves.write_wave(tmp_path / ("w_settled_%.2f_10.txt" % v),
                         [330, 262, third, 255] + [last] * 12)
    runs, _, steady = tuning.load(tmp_path)
    assert runs[(10, 0.25)][0] == pytest.approx(1e3 / 260.0, rel=5e-4)
    assert runs[(10, 0.45)][0] == pytest.approx(1e3 / 240.0, rel=5e-4)
    assert steady[(10, 0.25)][0] == pytest.approx(1e3 / 250.0, rel=5e-4)
    assert steady[(10, 0.45)][0] == pytest.approx(1e3 / 232.0, rel=5e-4)
    # a short run where there is one: its own third period, not the settled run's, whichever
    # file is read first
    waves.write_run(tmp_path / "w_0.25_10.txt", 3.9)
    runs, _, _ = tuning.load(tmp_path)
    assert runs[(10, 0.25)][0] == pytest.approx(3.9, rel=1e-3)
    assert runs[(10, 0.45)][0] == pytest.approx(1e3 / 240.0, rel=5e-4)


def test_missing_trim_run_fails(tmp_path):
    waves.write_set(tmp_path)
    with pytest.raises(ValueError, match="trim"):
        tuning.figures(*tuning.load(tmp_path))


def test_missing_band_fails(tmp_path):
    waves.write_set(tmp_path)
    (tmp_path / "w_0.50_31.txt").unlink()
    waves.write_run(tmp_path / "w_trim_10.txt", 4.02, vreg=0.57)
    with pytest.raises(ValueError, match="32 bands"):
        tuning.figures(*tuning.load(tmp_path))


def test_garbled_file_fails(tmp_path):
    p = tmp_path / "w_0.20_3.txt"
    p.write_text(" time v(p0)-v(n0) v(vreg)\n 1.0 2.0\n 3.0 x 0.5\n")
    with pytest.raises(ValueError):
        tuning.load(tmp_path)
    p.write_text("")
    with pytest.raises(ValueError):
        tuning.load(tmp_path)


def test_no_oscillation_fails(tmp_path):
    waves.write_set(tmp_path)
    p = tmp_path / "w_0.20_5.txt"
    p.write_text(" time v(p0)-v(n0) v(vreg)\n" + "".join(" %g 0.1 0.56\n" % (i * 1e-12) for i in range(100)))
    waves.write_run(tmp_path / "w_trim_10.txt", 4.02, vreg=0.57)
    with pytest.raises(ValueError, match="no oscillation"):
        tuning.figures(*tuning.load(tmp_path))


def test_settled_known_answer(tmp_path):
    # four start periods, then 250.4 ps for the drift check and 250 ps for the eight measured:
    # 4 GHz, the check 0.16 % slow (within 0.2 %); the start periods count for nothing
    p = tmp_path / "w_settled_0.35_3.txt"
    waves.write_wave(p, [330, 262, 258, 254] + [250.4] * 4 + [250.0] * 8)
    f, drift = tuning.read_settled(p)
    assert f == pytest.approx(4.0, rel=2e-4)
    assert drift == pytest.approx(0.0016, abs=1e-4)
    # the window is the last twelve periods: four more start periods move nothing
    waves.write_wave(p, [330, 262, 258, 254, 252, 251, 251, 250.5] + [250.2] * 4 + [250.0] * 8)
    f, drift = tuning.read_settled(p)
    assert f == pytest.approx(4.0, rel=2e-4)


@pytest.mark.parametrize("step", [0.0006, -0.0006])
def test_settled_drift_fails(tmp_path, step):
    # periods lengthening (or shortening) 0.06 % a period: the check's mean lies 0.36 % off,
    # over the 0.2 % allowed
    periods = [300, 260, 255, 252] + [250.0 * (1 + step * k) for k in range(12)]
    p = tmp_path / "w_settled_0.35_3.txt"
    waves.write_wave(p, periods)
    with pytest.raises(ValueError, match="drifting"):
        tuning.read_settled(p)
    r = subprocess.run([sys.executable, "-m", "measure.tuning", "--settled", str(p)], capture_output=True, text=True,
                       cwd=Path(__file__).resolve().parents[1])
    assert r.returncode != 0 and "drifting" in r.stderr


def test_settled_too_short_fails(tmp_path):
    p = tmp_path / "w_settled_0.35_3.txt"
    waves.write_wave(p, [300, 260, 255, 252] + [250.0] * 11)
    with pytest.raises(ValueError, match="rising crossings"):
        tuning.read_settled(p)


def bend_at(delta):
    """Settled frequencies of band 10 (the band holding 4 GHz) delta GHz off at 0.45 V."""
    return lambda b, v: waves.curve(b, v) + (delta if (b == 10 and v == 0.45) else 0.0)


@pytest.mark.parametrize("delta,error", [(0.012, 100 * 0.12 / 1.32), (-0.012, 100 * 0.12 / 1.08)])
def test_reading_error_known(tmp_path, delta, error):
    # band 10's chord gains are 1.2 GHz/V from third periods; settled, the upper one is
    # 1.32 or 1.08 GHz/V, so the reading is 9.1 or 11.1 % off the settled gain
    waves.write_set(tmp_path, settled=bend_at(delta))
    waves.write_run(tmp_path / "w_trim_10.txt", waves.curve(10, 0.35) + 0.02, vreg=0.57)
    runs, trim, steady = tuning.load(tmp_path)
    freq = {k: v[0] for k, v in runs.items()}
    assert tuning.reading_error(freq, steady, 10) == pytest.approx(error, rel=1e-2)
    # over 2 % with only band 10 settled: no kvco_ratio from third periods
    with pytest.raises(ValueError, match="settled runs"):
        tuning.figures(runs, trim, steady)


@pytest.mark.parametrize("delta,ratio", [(0.012, 1.1), (-0.012, 1.2 / 1.08)])
def test_ratio_from_settled_runs(tmp_path, delta, ratio):
    # every band of the window settled: the ratio is the settled one (band 10 bent)
    bands = [b for b in range(32) if waves.holds(waves.curve, b)]
    waves.write_set(tmp_path, settled=bend_at(delta), settled_bands=bands)
    waves.write_run(tmp_path / "w_trim_10.txt", waves.curve(10, 0.35) + 0.02, vreg=0.57)
    out = tuning.figures(*tuning.load(tmp_path))
    assert out["kvco_settled"]
    assert out["kvco_ratio_max"] == pytest.approx(ratio, rel=5e-3)
    assert out["kvco_ratio_band"] == 10
    assert out["kvco_ghz_per_v"] == pytest.approx((0.24 + delta) / 0.2, rel=5e-3)


def test_small_reading_error_keeps_third_periods(tmp_path):
    # settled 0.5 % faster everywhere: the chord gains 0.5 % up, under 2 %
    waves.write_set(tmp_path, settled=lambda b, v: 1.005 * waves.curve(b, v))
    waves.write_run(tmp_path / "w_trim_10.txt", waves.curve(10, 0.35) + 0.02, vreg=0.57)
    out = tuning.figures(*tuning.load(tmp_path))
    assert out["kvco_reading_error_pct"] == pytest.approx(100 * 0.005 / 1.005, rel=0.05)
    assert not out["kvco_settled"]


def test_missing_settled_run_fails(tmp_path):
    waves.write_set(tmp_path, skip={("settled", 10, 0.35)})
    waves.write_run(tmp_path / "w_trim_10.txt", waves.curve(10, 0.35) + 0.02, vreg=0.57)
    with pytest.raises(ValueError, match="band 10"):
        tuning.figures(*tuning.load(tmp_path))
