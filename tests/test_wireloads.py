"""Wire-load table."""

import pytest

from measure import wireloads

CONFIG = """include = "signoff/lim.toml"
[[spec]]
name = "band_step"
figure = "tuning.band_step_max_v"
max = 0.15
"""
LIMITS = """[[spec]]
name = "range_high"
figure = "tuning.fmax_ghz"
min = 4.5
[[spec]]
name = "stretchy"
figure = "x.y"
max = 3
stretch = true
"""
HEAD = "row,where,value,unit,netlist\n"


def setup(tmp_path, nominal, doubled):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "p.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "lim.toml").write_text(LIMITS)
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "tuning.nominal.csv").write_text(HEAD + nominal)
    (runs / "tuning.doubled.csv").write_text(HEAD + doubled)
    said = {"range_high": "missed", "band_step": "met"}
    (runs / "tuning.doubled.txt").write_text("".join(
        f"row {r}, {w} on the schematic: 1 (x) at tt cwire=3e-16\n" for r, w in said.items()))
    return str(runs), str(tmp_path / "signoff" / "p.toml")


def test_limits_follow_include_and_skip_stretch(tmp_path):
    _, cfg = setup(tmp_path, "", "")
    lim = wireloads.limits(cfg)
    assert lim == {"band_step": ("max", 0.15, "tuning"), "range_high": ("min", 4.5, "tuning")}


def test_margin_change_and_miss(tmp_path):
    runs, cfg = setup(
        tmp_path,
        "range_high,ss_hot temp=0,4.60,GHz,schematic\nband_step,tt temp=0,0.10,V,schematic\n",
        "range_high,ss_hot temp=0 cwire=3e-16,4.40,GHz,schematic\n"
        "band_step,tt temp=0 cwire=3e-16,0.12,V,schematic\n")
    text, misses = wireloads.table(runs, cfg, "abc1234")
    rows = {l.split("|")[1].strip(): l for l in text.splitlines()[4:]}
    assert "-0.2 GHz" in rows["range_high"] and "| missed on the schematic |" in rows["range_high"]
    assert "-0.02 V" in rows["band_step"] and "| met on the schematic |" in rows["band_step"]
    assert misses == 1 and text.startswith("Runs: abc1234.")


def test_row_missing_in_one_run_counts(tmp_path):
    runs, cfg = setup(tmp_path, "range_high,tt temp=0,4.9,GHz,schematic\n",
                      "band_step,tt temp=0 cwire=3e-16,0.1,V,schematic\n")
    text, misses = wireloads.table(runs, cfg, "abc1234")
    assert text.count("| missing |") == 2 and misses == 2


def test_garbled_values_fail(tmp_path):
    runs, cfg = setup(tmp_path, "range_high,tt,4.9,GHz,schematic\n", "nonsense\n")
    with pytest.raises(ValueError):
        wireloads.table(runs, cfg, "abc1234")


def test_nominal_from_a_whole_run(tmp_path):
    runs, cfg = setup(tmp_path, "", "range_high,tt temp=0 cwire=3e-16,4.8,GHz,schematic\n")
    (tmp_path / "runs" / "tuning.nominal.csv").unlink()
    (tmp_path / "runs" / "all.nominal.csv").write_text(HEAD + "range_high,tt temp=0,4.9,GHz,schematic\n")
    text, misses = wireloads.table(runs, cfg, "abc1234")
    assert "| 4.9 GHz | 4.8 GHz | -0.1 GHz | missed on the schematic |" in text and misses == 1


def test_no_verdict_is_open(tmp_path):
    runs, cfg = setup(tmp_path, "band_step,tt temp=0,0.10,V,schematic\n",
                      "band_step,tt temp=0 cwire=3e-16,0.12,V,schematic\n")
    (tmp_path / "runs" / "tuning.doubled.txt").write_text("crash\n")
    text, misses = wireloads.table(runs, cfg, "abc1234")
    assert "no verdict printed" in text and misses == 1


def test_header_only_table_is_empty_not_garbled(tmp_path):
    runs, cfg = setup(tmp_path, "range_high,tt temp=0,4.9,GHz,schematic\n", "")
    text, misses = wireloads.table(runs, cfg, "abc1234")
    assert "| 4.9 GHz | missing |" in text and misses == 1


def test_rows_of_benches_not_rerun_and_stretch_rows_left_out(tmp_path):
    runs, cfg = setup(tmp_path, "range_high,tt temp=0,4.9,GHz,schematic\n"
                                "stretchy,tt,1,ps,schematic\n",
                      "range_high,tt temp=0 cwire=3e-16,4.8,GHz,schematic\n")
    (tmp_path / "runs" / "tuning.doubled.txt").unlink()
    with pytest.raises(ValueError):
        wireloads.table(runs, cfg, "abc1234")
    (tmp_path / "runs" / "tuning.doubled.txt").write_text("")
    text, _ = wireloads.table(runs, cfg, "abc1234")
    assert "| range_high |" in text and "stretchy" not in text
