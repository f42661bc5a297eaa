"""Tuning case reader tests"""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model.plant import read_curve  # noqa: E402

spec = importlib.util.spec_from_file_location("make_tuning_cases", ROOT / "tests" / "cases" / "make_tuning_cases.py")
mtc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mtc)


def measured(path, bands=range(32), grid=(0.2, 0.5), skip=None, garble=None, header="band,vctrl,f_ghz"):
    """A tuning bench CSV: band b at vctrl v runs at 6 - 0.1 b + 2 (v - 0.2) GHz."""
    lines = [header]
    for b in bands:
        for v in grid:
            if (b, v) == skip:
                continue
            f = f"{6 - 0.1 * b + 2 * (v - 0.2):.4f}" if (b, v) != garble else "nan?"
            lines.append(f"{b},{v},{f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_curve(tmp_path):
    rows = mtc.read_measured(measured(tmp_path / "tuning.csv", grid=(0.2, 0.35, 0.5)))
    out = tmp_path / "tuning_tt.csv"
    mtc.write(out, rows, "the tuning bench's measured curve tuning.csv, corner tt")
    vgrid, f = read_curve(out)
    assert list(vgrid) == [0.2, 0.35, 0.5]
    assert f[0, 0] == pytest.approx(6.0e9) and f[31, 2] == pytest.approx(3.5e9)
    assert f[7, 1] == pytest.approx((6 - 0.7 + 0.3) * 1e9)
    assert f[0, 2] > f[0, 0] and f[0, 0] > f[1, 0]          # rises with vctrl, falls with band
    assert "measured" in out.read_text().splitlines()[0] and "not measured" not in out.read_text()


def test_extra_points_dropped(tmp_path):
    path = measured(tmp_path / "tuning.csv")
    with open(path, "a") as f:                     # bands 15-17 at one more point
        for b in (15, 16, 17):
            f.write(f"{b},0.35,{6 - 0.1 * b + 0.3:.4f}\n")
    rows = mtc.read_measured(path)
    assert sorted({v for _, v, _ in rows}) == [0.2, 0.5]
    assert len(rows) == 64


@pytest.mark.parametrize("kwargs", [
    {"bands": range(31)},                          # band 31 missing
    {"skip": (12, 0.5)},                           # one point missing
    {"garble": (3, 0.2)},                          # unparsed frequency
    {"grid": (0.3,)},                              # one vctrl point
    {"header": "band,v,f"},                        # wrong columns
])
def test_incomplete_fails(tmp_path, kwargs):
    with pytest.raises(ValueError):
        mtc.read_measured(measured(tmp_path / "tuning.csv", **kwargs))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        mtc.main(["--corner", "tt", str(tmp_path / "none.csv")])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        mtc.main(["--corner", "nokit", str(measured(tmp_path / "tuning.csv"))])


def test_committed_cases_say_not_measured():
    for corner in mtc.CORNERS:
        first = (ROOT / "tests" / "cases" / f"tuning_{corner}.csv").read_text().splitlines()[0]
        assert "not measured" in first or "measured curve" in first
        vgrid, f = read_curve(ROOT / "tests" / "cases" / f"tuning_{corner}.csv")
        assert np.all(np.diff(f[:, 0]) < 0)                # band 0 fastest
