"""Supply-ripple sweep."""

import numpy as np
import pytest

from measure import ripple

LOOP = dict(icp=80e-6, kvco=1.5e9, n=16, r1=7.8e3, c1=10.9e-12, c2=0.4e-12, td=2.2e-9)
P = dict(f0=4e9, kvreg=5e9, kbuf_s_per_v=0.3e-12 / 0.01, kdiv_s_per_v=2e-12 / 0.01, loop=LOOP)


def test_ring_open_loop_known_answer():
    # 5 GHz/V x 1 % of 20 mV = 1 MHz of frequency at a 1 MHz ripple: 1/(2 pi 4 GHz) s, pp x 2
    pp = ripple.ring_pp(1e6, 0.02, 0.01, 5e9, 4e9)
    assert pp == pytest.approx(2 / (2 * np.pi * 4e9), rel=1e-9)


def test_paths_at_low_frequency():
    f = np.array([0.1e6, 0.2e6])
    rows = ripple.sweep(f, np.full(2, 0.01 + 0j), P)
    # type-2 loop: 1/(1+G) goes as f^2 below the zero, the ring's open loop as 1/f
    assert rows[1, 2] / rows[0, 2] == pytest.approx(2.0, rel=0.02)
    # the dividers pass H (1 in band), the buffers pass straight
    assert rows[0, 4] == pytest.approx(2 * 2e-12 / 0.01 * 0.02, rel=1e-3)
    assert rows[0, 3] == pytest.approx(2 * 0.3e-12 / 0.01 * 0.02, rel=1e-12)
    assert rows[0, 1] == pytest.approx(rows[0, 2] + rows[0, 3] + rows[0, 4], rel=1e-12)


def test_worst_in_both_orders():
    f = np.geomspace(0.1e6, 100e6, 7)
    for hi_first in (True, False):
        tot = np.arange(7.0)[::-1] if hi_first else np.arange(7.0)
        rows = np.column_stack([f, tot, tot, 0 * f, 0 * f])
        _, top = ripple.worst(rows)
        assert top[0] == (f[0] if hi_first else f[-1])


def test_short_span_fails():
    rows = np.column_stack([[200e6, 300e6], [1, 2], [1, 2], [0, 0], [0, 0]])
    with pytest.raises(ValueError):
        ripple.worst(rows)


def test_garbled_ac_fails(tmp_path):
    bad = tmp_path / "ac.txt"
    bad.write_text("1e5 0.01\n2e5 0.01\n")
    with pytest.raises(ValueError):
        ripple.read_ac(str(bad))
    bad.write_text("2e5 0.01 0\n1e5 0.01 0\n")
    with pytest.raises(ValueError):
        ripple.read_ac(str(bad))


def test_main_prints_the_worst(tmp_path, capsys):
    f = np.geomspace(0.1e6, 100e6, 31)
    (tmp_path / "ac.txt").write_text("\n".join(f"{x:.6e} 0.01 0" for x in f))
    import json
    (tmp_path / "p.json").write_text(json.dumps(P))
    assert ripple.main(["x", str(tmp_path / "p.json"), str(tmp_path / "ac.txt")]) == 0
    out = capsys.readouterr().out
    assert "ripple_jitter_pp_max_ps = " in out and "ripple_worst_f_mhz = " in out
