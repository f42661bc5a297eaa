# Tests of the tuning bench's measurement code
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import tuning

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import make_tuning_waves as waves  # noqa: E402


def lock_of(folder, f):
    runs, _ = tuning.load(folder)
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
    waves.write_set(tmp_path, skip={(10, 0.45)})
    waves.write_run(tmp_path / "w_trim_10.txt", 4.02, vreg=0.57)
    with pytest.raises(ValueError, match="band 10"):
        tuning.figures(*tuning.load(tmp_path))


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
