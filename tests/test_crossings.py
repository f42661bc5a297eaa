"""Crossings table tests"""

import pytest

from measure import crossings

CONFIG = """
[[spec]]
name = "drift"
figure = "bias.drift_pct"
max = 1.0
unit = "%"

[[spec]]
name = "step"
figure = "bank.step_ratio_min"
min = 0.5

[[spec]]
name = "range_high"
figure = "tuning.fmax_ghz"
min = 4.5
unit = "GHz"
"""


def config(tmp_path):
    (tmp_path / "signoff").mkdir()
    path = tmp_path / "signoff" / "fcpll.toml"
    path.write_text(CONFIG)
    return crossings.read_config(str(path))


def make_run(root, bench, crossing, values, rc=0, cpu="30.0 6.0", commit="abc1234\nclean",
             csv_text=None):
    d = root / bench / crossing
    d.mkdir(parents=True)
    (d / "args").write_text("--corner ss_hot --at temp=0\n")
    (d / "commit").write_text(commit + "\n")
    (d / "rc").write_text(f"{rc}\n")
    (d / "cpu").write_text(cpu + "\n")
    (d / "stdout").write_text("bench output\nngspice failed on deck.sp: timestep too small\n")
    if csv_text is not None:
        (d / "values.csv").write_text(csv_text)
    elif values is not None:
        lines = ["row,where,value,unit,netlist"]
        lines += [f"{row},{where},{value},%,schematic" for row, where, value in values]
        (d / "values.csv").write_text("\n".join(lines) + "\n")
    return d


def test_margin_and_status_both_sides(tmp_path):
    rows = config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "bias", "ff_rc1v2", [("drift", "ff_cold rfac=1.2", 1.76)], rc=1)
    make_run(runs, "bank", "ss_0C", [("step", "ss_hot temp=0", 0.9)])
    found = crossings.collect(str(runs), rows)
    bias = found[("bias", "ff_rc1v2")][1][0]
    bank = found[("bank", "ss_0C")][1][0]
    # a max row: limit minus figure; a min row: figure minus limit
    assert bias["margin"] == pytest.approx(-0.76)
    assert bias["status"] == "missed"
    assert bank["margin"] == pytest.approx(0.4)
    assert bank["status"] == "met"
    assert found[("bias", "ff_rc1v2")][0]["cpu_s"] == pytest.approx(36.0)


@pytest.mark.parametrize("first,second", [(0.4, 0.9), (0.9, 0.4)])
def test_worst_either_order(tmp_path, first, second):
    rows = config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "bias", "ss_0C", [("drift", "a", first)])
    make_run(runs, "bias", "ss_rc0v8", [("drift", "b", second)])
    bench, crossing, line = crossings.worst(crossings.collect(str(runs), rows))["drift"]
    assert line["value"] == pytest.approx(0.9)
    assert crossing == ("ss_0C" if first == 0.9 else "ss_rc0v8")


@pytest.mark.parametrize("low,high", [(4.6, 4.4), (4.4, 4.6)])
def test_two_temperatures_one_run(tmp_path, low, high):
    # one run, the row at two temperatures: both judged, the lower one missed
    rows = config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "tuning", "ss_rc0v8", [("range_high", "temp=0", low), ("range_high", "temp=100", high)])
    lines = crossings.collect(str(runs), rows)[("tuning", "ss_rc0v8")][1]
    assert [x["status"] for x in lines] == ["met" if low > 4.5 else "missed", "met" if high > 4.5 else "missed"]
    assert crossings.worst(crossings.collect(str(runs), rows))["range_high"][2]["value"] == pytest.approx(4.4)


def test_failed_run_is_not_measured(tmp_path, capsys):
    rows = config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "bias", "ss_0C", None, rc=3)
    found = crossings.collect(str(runs), rows)
    assert found[("bias", "ss_0C")][1][0]["status"] == "not measured"
    doc = crossings.render(found)
    assert "timestep too small" in doc
    # the bench's own log names the error
    log = runs / "bias" / "ss_0C" / "run" / "spec" / "bias" / "ss_hot"
    log.mkdir(parents=True)
    (log / "command.log").write_text("Traceback\nValueError: 18 periods; need 20\n")
    assert "ValueError: 18 periods; need 20" in crossings.render(crossings.collect(str(runs), rows))
    assert crossings.main(["x", str(runs), str(tmp_path / "out.md"), str(tmp_path / "signoff" / "fcpll.toml")]) == 1


def test_garbled_inputs_fail(tmp_path):
    rows = config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "bias", "ss_0C", None, csv_text="row,where,value\ndrift,a,n/a\n")
    with pytest.raises(crossings.RunError):
        crossings.collect(str(runs), rows)
    runs2 = tmp_path / "runs2"
    d = make_run(runs2, "bias", "ss_0C", [("drift", "a", 0.1)])
    (d / "rc").unlink()
    with pytest.raises(crossings.RunError):
        crossings.collect(str(runs2), rows)
    with pytest.raises(crossings.RunError):
        crossings.collect(str(tmp_path / "none"), rows)


def test_all_met_exits_zero(tmp_path):
    config(tmp_path)
    runs = tmp_path / "runs"
    make_run(runs, "bias", "ss_0C", [("drift", "a", 0.06)])
    out = tmp_path / "out.md"
    assert crossings.main(["x", str(runs), str(out), str(tmp_path / "signoff" / "fcpll.toml")]) == 0
    text = out.read_text()
    assert "| ss_0C | drift | a | <= 1 % | 0.06 | 0.94 | met | bias, ss_0C, abc1234; design not compared |" in text
    assert "| bias | 0.60 |" in text


def test_printed_figures():
    out = "bias ff_cold rfac=1.2: vref_v_0c=0.50197, vref_drift_pct=1.7593\nrow vref_drift, missed\n"
    assert crossings.printed_figures("bias", out) == "ff_cold rfac=1.2: vref_v_0c=0.50197, vref_drift_pct=1.7593"
    two = "tuning ff_cold temp=0: fmax_ghz=4.1\ntuning ff_cold temp=100: fmax_ghz=4.4\n"
    assert crossings.printed_figures("tuning", two) == "ff_cold temp=0: fmax_ghz=4.1; ff_cold temp=100: fmax_ghz=4.4"
    assert crossings.printed_figures("bias", "bias ff_cold: the command of bench bias exited with 3\n") == ""
    assert crossings.printed_figures("bank", out) == ""


def test_relevant_changes():
    files = ["blocks/ring.sp", "blocks/bias.sp", "blocks/fcpll.sp", "doc/x.md", "benches/lib/common.tcl",
             "measure/crossings.py", "measure/startup.py", "README.md"]
    assert crossings.relevant_changes(files, "bias", ["bias", "ladder"]) == [
        "blocks/bias.sp", "blocks/fcpll.sp", "benches/lib/common.tcl", "measure/startup.py"]
    assert crossings.relevant_changes(["blocks/ring.sp", "benches/regulator.tcl"], "bias", ["bias"]) == []
    assert crossings.relevant_changes(["benches/regulator.tcl"], "regulator", ["ldo"]) == ["benches/regulator.tcl"]


def test_netlist_comments_only():
    a = "* title\nN1 a b c d nmos nfin=4 $ four fins\n"
    assert crossings.same_netlist(a, "* other title\nN1 a b c d  nmos nfin=4 $ reason changed\n")
    assert not crossings.same_netlist(a, "N1 a b c d nmos nfin=8 $ four fins\n")
    assert not crossings.same_netlist(a, None)
