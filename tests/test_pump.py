"""Pump bench figures on synthetic runs"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("pump", Path(__file__).parent.parent / "measure" / "pump.py")
pump = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pump)

TPER, T0 = pump.TPER, pump.T0


def write_icp(path, currents, columns=5):
    """icp.txt as the bench writes it: time, v(ref), v(fb), i(Vc025), i(Vc035), i(Vc045).
    currents: {tag: (Iup, Idn)} in uA; up pulses (current out of the pump, +) in cycles 0 and
    1 from the reference edge, down pulses (-) in cycles 2 and 3 up to it, each 1.5 ns long."""
    t = np.arange(0, T0 + 3 * TPER + 0.5e-9, 2e-12)
    cols = [t, np.zeros_like(t), np.zeros_like(t)]
    for tag in ("025", "035", "045"):
        iu, idn = currents[tag]
        i = np.zeros_like(t)
        for k in (0, 1):
            a = T0 + k * TPER
            i[(t >= a) & (t < a + 1.5e-9)] = iu * 1e-6
        for k in (2, 3):
            b = T0 + k * TPER
            i[(t >= b - 1.5e-9) & (t < b)] = -idn * 1e-6
        cols.append(i)
    data = np.column_stack(cols[: columns + 1])
    with open(path / "icp.txt", "w") as f:
        f.write("time v(ref) v(fb) i(vc025) i(vc035) i(vc045)\n")
        np.savetxt(f, data)


@pytest.fixture
def d(tmp_path):
    return tmp_path


def test_known_mismatch_and_worst_end_high(d):
    write_icp(d, {"025": (78, 82), "035": (80, 80), "045": (84, 76)})
    f = pump.figures(d, 0.7, ["icp"])
    assert f["icp_up_ua_045"] == pytest.approx(84, rel=1e-3)
    assert f["icp_dn_ua_045"] == pytest.approx(76, rel=1e-3)
    assert f["icp_mismatch_pct_025"] == pytest.approx(-5.0, abs=0.05)
    assert f["icp_mismatch_pct_045"] == pytest.approx(10.0, abs=0.05)
    assert f["icp_mismatch_ends_max_pct"] == pytest.approx(10.0, abs=0.05)
    assert f["icp_mismatch_ends_worst_v"] == 0.45


def test_worst_end_low_in_the_other_order(d):
    # the larger magnitude at 0.25 V, and negative: -12 % against +3 %
    write_icp(d, {"025": (75.2, 84.8), "035": (80, 80), "045": (81.2, 78.8)})
    f = pump.figures(d, 0.7, ["icp"])
    assert f["icp_mismatch_pct_025"] == pytest.approx(-12.0, abs=0.05)
    assert f["icp_mismatch_ends_max_pct"] == pytest.approx(12.0, abs=0.05)
    assert f["icp_mismatch_ends_worst_v"] == 0.25


def test_missing_deck_file_fails(d):
    assert pump.main([str(d), "0.7", "icp"]) == 1
    write_icp(d, {"025": (80, 80), "035": (80, 80), "045": (80, 80)})
    # a deck named that did not run fails too
    assert pump.main([str(d), "0.7", "icp,vwin"]) == 1
    assert pump.main([str(d), "0.7", "icp,nodeck"]) == 1
    assert pump.main([str(d), "0.7", "icp"]) == 0


def test_garbled_or_dead_pump_fails(d):
    write_icp(d, {"025": (80, 80), "035": (80, 80), "045": (80, 80)}, columns=4)
    assert pump.main([str(d), "0.7", "icp"]) == 1
    write_icp(d, {"025": (80, 0), "035": (80, 80), "045": (80, 80)})
    assert pump.main([str(d), "0.7", "icp"]) == 1
