"""Band bank measurement tests"""
import numpy as np
import pytest

from measure import bank

F = 4e9


def write_code(path, c_farad, f=F, nodes=bank.NODES, spread=None):
    """One AC run: every node a capacitance c (F), driven at 1 V in the ring's phase."""
    head = ["frequency"] + [x for n in nodes for x in (f"i(v{n})", f"i(v{n})")]
    row = [f]
    for k, n in enumerate(nodes):
        c = c_farad * (1 + (spread[k] if spread else 0.0))
        v = np.exp(1j * np.radians(bank.PHASE_DEG[n]))
        i = -1j * 2 * np.pi * f * c * v
        row += [i.real, i.imag]
    path.write_text(" ".join(head) + "\n" + " ".join("%.9e" % x for x in row) + "\n")


def write_bank(folder, c_of_code):
    for code in range(32):
        write_code(folder / f"ac_{code}.txt", c_of_code(code))


def binary(code, weights=(1, 2, 4, 8, 16), c0=8e-15, unit=15e-15):
    return c0 + unit * sum(w for k, w in enumerate(weights) if (code >> k) & 1)


def test_known_bank(tmp_path):
    # 8 fF and 15 fF a unit: every step one unit
    write_bank(tmp_path, binary)
    out = bank.figures(bank.capacitances(tmp_path))
    assert out["c0_ff"] == pytest.approx(8.0, rel=1e-6)
    assert out["c_unit_ff"] == pytest.approx(15.0, rel=1e-6)
    assert out["step_ratio_min"] == pytest.approx(1.0, rel=1e-6)
    assert out["step_ratio_max"] == pytest.approx(1.0, rel=1e-6)


def test_swapped_bits(tmp_path):
    # bits 1 and 2 swapped: 1, 3, 1, -3 units in turn; the smallest step is -3 (code 3 to 4,
    # and again every eight codes)
    write_bank(tmp_path, lambda code: binary(code, weights=(1, 4, 2, 8, 16)))
    out = bank.figures(bank.capacitances(tmp_path))
    assert out["step_ratio_min"] == pytest.approx(-3.0, rel=1e-6)
    assert out["step_ratio_max"] == pytest.approx(3.0, rel=1e-6)
    assert out["worst_code"] in (3, 11, 19, 27)


@pytest.mark.parametrize("weak", [2, 29])
def test_weak_step_either_end(tmp_path, weak):
    # one step half a unit short, near either end: found at that code
    c = np.array([binary(k) for k in range(32)])
    c[weak + 1:] -= 7.5e-15
    out = bank.figures(c)
    unit = (c[-1] - c[0]) / 31
    assert out["worst_code"] == weak
    assert out["step_ratio_min"] == pytest.approx(7.5e-15 / unit, rel=1e-6)


def test_phase_is_taken(tmp_path):
    # a run written with every node at 0 deg reads a different capacitance on the shifted nodes
    p = tmp_path / "ac_0.txt"
    write_code(p, 10e-15)
    assert bank.node_capacitance(p) == pytest.approx([10e-15] * 8, rel=1e-6)
    head = p.read_text().splitlines()[0]
    row = [F]
    for _ in bank.NODES:
        i = -1j * 2 * np.pi * F * 10e-15
        row += [i.real, i.imag]
    p.write_text(head + "\n" + " ".join("%.9e" % x for x in row) + "\n")
    c = bank.node_capacitance(p)
    assert c[0] == pytest.approx(10e-15, rel=1e-6)
    assert c[2] == pytest.approx(0.0, abs=1e-20)
    assert c[4] == pytest.approx(-10e-15, rel=1e-6)


def test_nodes_disagree_fails(tmp_path):
    write_bank(tmp_path, binary)
    write_code(tmp_path / "ac_7.txt", binary(7), spread=[0, 0, 0, 0.05, 0, 0, 0, 0])
    with pytest.raises(ValueError, match="code 7"):
        bank.capacitances(tmp_path)


def test_missing_code_fails(tmp_path):
    write_bank(tmp_path, binary)
    (tmp_path / "ac_31.txt").unlink()
    with pytest.raises(ValueError, match="code 31"):
        bank.capacitances(tmp_path)


def test_garbled_run_fails(tmp_path):
    write_bank(tmp_path, binary)
    p = tmp_path / "ac_4.txt"
    lines = p.read_text().splitlines()
    p.write_text(lines[0] + "\n" + lines[1].replace("e", "x", 1) + "\n")
    with pytest.raises(ValueError):
        bank.capacitances(tmp_path)
    p.write_text("")
    with pytest.raises(ValueError):
        bank.capacitances(tmp_path)
    write_code(p, binary(4), nodes=bank.NODES[:7])
    with pytest.raises(ValueError):
        bank.capacitances(tmp_path)


def test_falling_bank_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bank.figures([binary(31 - k) for k in range(32)])
    with pytest.raises(ValueError):
        bank.figures([binary(k) for k in range(31)])
