"""The settling run's pacing windows (measure/loop.py pace) on synthetic predicted runs."""

import numpy as np
import pytest

from measure import loop

VDD = 0.7
T = 4e-9


def clock(edges, t):
    """0..VDD pulses with 20 ps edges starting at each of `edges`, a half period high."""
    v = np.zeros_like(t)
    for a in edges:
        v += VDD * (np.clip((t - a) / 20e-12, 0, 1) - np.clip((t - a - T / 2) / 20e-12, 0, 1))
    return v


def run(errors):
    """ref rising at 21 ns + k T; fb the same, later by errors[k]; mid-points 10 ps in."""
    k = np.arange(len(errors))
    ref = 21e-9 + k * T
    fb = ref + np.asarray(errors)
    t = np.arange(0, ref[-1] + T, 1e-12)
    return {"time": t, "v(ref)": clock(ref, t), "v(fb)": clock(fb, t)}, ref + 10e-12


def test_locked_edges_give_one_window_each():
    c, mid = run([0.0] * 6)
    w = loop.pace_windows(c, VDD)
    # rising and falling edges of each cycle, ref and fb together: two windows a cycle
    assert len(w) == 12
    a, b = w[0]
    assert a == pytest.approx(mid[0] - 70e-12, abs=0.5e-12)
    assert b == pytest.approx(mid[0] + 250e-12, abs=0.5e-12)
    a, b = w[1]
    assert a == pytest.approx(mid[0] + T / 2 - 70e-12, abs=0.5e-12)


def test_fb_window_widened_by_its_error_late_and_early():
    for e in (+400e-12, -400e-12):
        c, mid = run([e] * 4)
        w = loop.pace_windows(c, VDD, share=0.5)
        f = mid[1] + e
        # the fb window: 200 ps (half the error) wider on both sides
        hit = [x for x in w if x[0] <= f <= x[1]]
        assert len(hit) == 1
        if e > 0:
            assert hit[0][1] == pytest.approx(f + 250e-12 + 200e-12, abs=1e-12)
            assert hit[0][0] == pytest.approx(mid[1] - 70e-12, abs=1e-12)
        else:
            assert hit[0][0] == pytest.approx(f - 70e-12 - 200e-12, abs=1e-12)
            assert hit[0][1] == pytest.approx(mid[1] + 250e-12, abs=1e-12)


def test_dense_spans_and_points():
    c, mid = run([0.0] * 4)
    w = loop.pace_windows(c, VDD, dense=[(0.0, 2e-9)])
    assert w[0] == (0.0, 2e-9)
    p = loop.pace_points(w, 5e-12)
    assert np.all(np.diff(p) > 0)
    assert np.diff(p).max() == pytest.approx(max(T / 2 - 320e-12, 21e-9 - 2e-9 - 60e-12), rel=1e-6)
    first = p[p <= 2e-9]
    assert len(first) == 401 and first[1] == pytest.approx(5e-12)


def test_no_fb_edges_fails(tmp_path):
    c, mid = run([0.0] * 4)
    c["v(fb)"] = np.zeros_like(c["time"])
    with pytest.raises(ValueError):
        loop.pace_windows(c, VDD)
    f = tmp_path / "pred.txt"
    f.write_text("time v(ref) v(fb)\n0 0 0\n1e-9 0.7 x\n")
    assert loop.main(["pace", str(f), "--vdd", "0.7", "--out", str(tmp_path / "p.txt")]) == 2
    assert loop.main(["pace", str(tmp_path / "none.txt"), "--vdd", "0.7", "--out", str(tmp_path / "p.txt")]) != 0


def test_rising_and_falling_windows_end_apart():
    c, mid = run([0.0] * 4)
    w = loop.pace_windows(c, VDD, post=400e-12, post_fall=250e-12)
    assert w[0][1] == pytest.approx(mid[0] + 400e-12, abs=0.5e-12)
    assert w[1][1] == pytest.approx(mid[0] + T / 2 + 250e-12, abs=0.5e-12)
    # swapped, the falling window is the longer one
    w = loop.pace_windows(c, VDD, post=250e-12, post_fall=400e-12)
    assert w[0][1] == pytest.approx(mid[0] + 250e-12, abs=0.5e-12)
    assert w[1][1] == pytest.approx(mid[0] + T / 2 + 400e-12, abs=0.5e-12)


def test_grid_spacing_reaches_the_file(tmp_path):
    # the 3 ps grid of ff_cold: every gap inside a window is 3 ps (not 5 ps, not 1.5 ps)
    c, mid = run([0.0] * 4)
    f = tmp_path / "pred.txt"
    names = ["time", "v(ref)", "v(fb)"]
    np.savetxt(f, np.column_stack([c[n] for n in names]), header=" ".join(names), comments="")
    out = tmp_path / "p.txt"
    for spacing in (3e-12, 5e-12):
        assert loop.main(["pace", str(f), "--vdd", str(VDD), "--out", str(out), "--spacing", str(spacing)]) == 0
        p = np.loadtxt(out)
        inside = np.diff(p)[(p[:-1] > mid[1] - 60e-12) & (p[1:] < mid[1] + 200e-12)]
        assert len(inside) >= 0.9 * 260e-12 / spacing - 1
        assert inside.max() == pytest.approx(spacing, rel=1e-3)
        assert inside.min() == pytest.approx(spacing, rel=1e-3)


def test_graded_grid_fine_then_coarse(tmp_path):
    # fine 3 ps from 40 ps before the edge to 120 ps after it, then 5 ps to 250 ps after it
    c, mid = run([0.0] * 4)
    f = tmp_path / "pred.txt"
    names = ["time", "v(ref)", "v(fb)"]
    np.savetxt(f, np.column_stack([c[n] for n in names]), header=" ".join(names), comments="")
    out = tmp_path / "p.txt"
    args = ["pace", str(f), "--vdd", str(VDD), "--out", str(out), "--pre", "40e-12", "--post", "250e-12",
            "--post-fall", "250e-12", "--spacing", "5e-12", "--fine-spacing", "3e-12", "--fine-post", "120e-12"]
    assert loop.main(args) == 0
    p = np.loadtxt(out)
    e = mid[1]
    d = np.diff(p)
    fine = d[(p[:-1] >= e - 40e-12) & (p[1:] <= e + 120e-12)]
    coarse = d[(p[:-1] >= e + 125e-12) & (p[1:] <= e + 250e-12)]
    assert len(fine) >= 50 and fine.max() == pytest.approx(3e-12, rel=1e-3)
    assert len(coarse) >= 20 and coarse.min() == pytest.approx(5e-12, rel=1e-3)
    assert coarse.max() == pytest.approx(5e-12, rel=1e-3)
    # the window still ends 250 ps after the edge, and no gap inside it exceeds the coarse grid
    inside = d[(p[:-1] >= e - 40e-12) & (p[1:] <= e + 250e-12 + 1e-15)]
    assert inside.max() <= 5e-12 * (1 + 1e-6)
    assert p[(p > e) & (p < e + 1e-9)].max() == pytest.approx(e + 250e-12, abs=0.5e-12)
    # fewer points than the fine grid throughout the window
    assert loop.main(args[:-4] + ["--spacing", "3e-12"]) == 0
    assert len(p) < 0.9 * len(np.loadtxt(out))


def test_graded_grid_needs_both_and_a_finer_grid(tmp_path):
    c, mid = run([0.0] * 4)
    f = tmp_path / "pred.txt"
    names = ["time", "v(ref)", "v(fb)"]
    np.savetxt(f, np.column_stack([c[n] for n in names]), header=" ".join(names), comments="")
    base = ["pace", str(f), "--vdd", str(VDD), "--out", str(tmp_path / "p.txt"), "--spacing", "5e-12"]
    assert loop.main(base + ["--fine-spacing", "3e-12"]) == 2
    assert loop.main(base + ["--fine-post", "120e-12"]) == 2
    # swapped: a "fine" grid coarser than the window's grid
    assert loop.main(base + ["--fine-spacing", "8e-12", "--fine-post", "120e-12"]) == 2
