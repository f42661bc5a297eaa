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
[[spec]]
name = "phase_margin"
figure = "model.phase_margin_deg"
min = 55
unit = "deg"
about = "phase margin (model)"
[[spec]]
name = "flow_route"
figure = "flow.route_violations"
max = 0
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
    assert ("| range_high | >= 4.5 | GHz | 5.06 (100 C), 4.9 (0 C) | - | 5.43 (0 C) |"
            " schematic | tuning |") in text
    assert ("| ref_spur | <= -35 | dBc | not printed | not printed | not printed |"
            " not given | spur |") in text
    assert "run X" in text


def test_garbled_values_fail(tmp_path):
    v, c = write(tmp_path, "range_high,nowhere,5,GHz,schematic\n")
    with pytest.raises(ValueError):
        results.table(v, c, "run X")
    (tmp_path / "v.csv").write_text("nonsense\n")
    with pytest.raises(ValueError):
        results.table(v, c, "run X")


def test_source_column(tmp_path):
    v, c = write(tmp_path, "phase_margin,tt,58.5,deg,schematic\n"
                           "flow_route,tt,0,,configured\n")
    text = results.table(v, c, "run X")
    assert "| phase_margin | >= 55 | deg | 58.5 | - | - | model | model |" in text
    assert "| flow_route | <= 0 |  | 0 | - | - | routed logic | flow |" in text
