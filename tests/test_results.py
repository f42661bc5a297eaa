"""Datasheet results table."""

import pytest

from measure import results

CONFIG = """[[spec]]
name = "range_high"
figure = "tuning.fmax_ghz"
min = 4.5
unit = "GHz"
[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -35
unit = "dBc"
"""
HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, values):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "p.toml").write_text(CONFIG)
    (tmp_path / "v.csv").write_text(HEAD + values)
    return str(tmp_path / "v.csv"), str(tmp_path / "signoff" / "p.toml")


def test_corners_in_their_columns(tmp_path):
    v, c = write(tmp_path, "range_high,ff_cold temp=0,5.43,GHz,schematic\n"
                           "range_high,tt temp=100,5.06,GHz,schematic\n"
                           "range_high,tt temp=0,4.90,GHz,schematic\n")
    text = results.table(v, c, "run X")
    assert "| range_high | >= 4.5 | GHz | 5.06 (100 C), 4.9 (0 C) | - | 5.43 (0 C) |" in text
    assert "| ref_spur | <= -35 | dBc | not printed | not printed | not printed |" in text
    assert "run X" in text


def test_garbled_values_fail(tmp_path):
    v, c = write(tmp_path, "range_high,nowhere,5,GHz,schematic\n")
    with pytest.raises(ValueError):
        results.table(v, c, "run X")
    (tmp_path / "v.csv").write_text("nonsense\n")
    with pytest.raises(ValueError):
        results.table(v, c, "run X")
