"""Head noise measurement tests"""

import numpy as np
import pytest

from measure import headnoise

F = np.logspace(4, 8, 41)


def write_raw(path, devices, total=None):
    """An ngspice ASCII raw of a noise plot: each device's total and one generator under it."""
    names = ["frequency", "inoise_spectrum"]
    cols = [F, F * 0 + 1]
    for d, amp in devices.items():
        names += [f"onoise_{d}", f"onoise_{d}_id"]
        cols += [amp, amp]
    if total is None:
        total = np.sqrt(sum(a ** 2 for a in devices.values()))
    names.append("onoise_spectrum")
    cols.append(total)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(F)}", "Variables:"]
    lines += [f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names)]
    lines.append("Values:")
    for i in range(len(F)):
        lines.append(f" {i}\t{cols[0][i]:.9e}")
        lines += [f"\t{c[i]:.9e}" for c in cols[1:]]
    path.write_text("\n".join(lines) + "\n")


def devices():
    # 0.3 nA/rtHz flat from one device, 0.4 from another with 1/f below 1 MHz
    return {"n.xheads.nr1": np.full_like(F, 0.3e-9),
            "n.xheads.npy1": 0.4e-9 * np.sqrt(1 + 1e6 / F)}


def write_case(tmp_path, gm=(1.6e-4, 1.67e-3)):
    write_raw(tmp_path / "head_devices.raw", devices())
    for k, amp in enumerate((0.5e-9, 0.02e-9)):
        with open(tmp_path / f"head_{k}.txt", "w") as handle:
            handle.write(" frequency onoise_spectrum\n")
            np.savetxt(handle, np.column_stack([F, np.full_like(F, amp)]))
    (tmp_path / "head_gm.txt").write_text(
        " frequency i(Vh0) i(Vh0) i(Vh1) i(Vh1)\n 1e6 " + f"{gm[0]} 0 {gm[1]} 0\n")


def test_shares_known_answer(tmp_path):
    write_raw(tmp_path / "r.raw", devices())
    names, data = headnoise.read_ascii_raw(str(tmp_path / "r.raw"))
    assert set(headnoise.device_totals(names)) == {"n.xheads.nr1", "n.xheads.npy1"}
    f, total, rows = headnoise.shares(names, data)
    (f1, t1, s1), (f2, t2, s2), _ = rows
    # at 1 MHz: 0.09 + 0.16 x 2 = 0.41 (1e-18 A^2/Hz); nr1's share 0.09 / 0.41
    assert t2 == pytest.approx(0.41e-18, rel=1e-3, abs=0)
    assert s2["n.xheads.nr1"] == pytest.approx(0.09 / 0.41, rel=1e-3, abs=0)
    assert s2["n.xheads.npy1"] == pytest.approx(0.32 / 0.41, rel=1e-3, abs=0)
    # at 10 kHz the 1/f device takes more
    assert s1["n.xheads.npy1"] == pytest.approx(0.16 * 101 / (0.09 + 0.16 * 101), rel=1e-3, abs=0)


def test_shares_must_sum(tmp_path):
    write_raw(tmp_path / "r.raw", devices(), total=np.full_like(F, 1e-9))
    names, data = headnoise.read_ascii_raw(str(tmp_path / "r.raw"))
    with pytest.raises(ValueError):
        headnoise.shares(names, data)


def test_measure_names_the_control_head_both_ways(tmp_path):
    write_case(tmp_path)
    out, text = headnoise.measure(str(tmp_path), ["Nhf2", "Nhc"])
    assert out["fixed_head_na_rthz_1e6"] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert out["control_head_na_rthz_1e6"] == pytest.approx(0.02, rel=1e-9, abs=0)
    assert out["head_total_na_rthz_1e6"] == pytest.approx(np.sqrt(0.41), rel=1e-3, abs=0)
    assert "Nhc, the control head" in " ".join(text)
    spectrum = np.loadtxt(tmp_path / "head_noise.txt")
    assert spectrum[20, 1] == pytest.approx(0.41e-18, rel=1e-3, abs=0)
    # the heads the other way round: the larger gain from vctrl is the control head
    write_case(tmp_path, gm=(1.67e-3, 1.6e-4))
    out, text = headnoise.measure(str(tmp_path), ["Nhc", "Nhf2"])
    assert out["control_head_na_rthz_1e6"] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert "Nhc, the control head" in " ".join(text)


def test_missing_or_garbled_input_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "head_devices.raw").write_text("Title: x\nNo. Variables: 3\n")
    with pytest.raises(ValueError):
        headnoise.measure(str(tmp_path), ["Nhf2", "Nhc"])
    write_case(tmp_path)
    (tmp_path / "head_1.txt").unlink()
    with pytest.raises(OSError):
        headnoise.measure(str(tmp_path), ["Nhf2", "Nhc"])
    write_case(tmp_path)
    with pytest.raises(ValueError):
        headnoise.measure(str(tmp_path), ["Nhf2", "Nhc", "Nx"])
    assert headnoise.main([str(tmp_path / "none"), "--heads", "a,b"]) == 2
