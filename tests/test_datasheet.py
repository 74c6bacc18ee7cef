import hashlib
import json
import statistics

import pytest

from doc import datasheet
from doc.datasheet import DatasheetError

MODEL_PASS = """ code  1.9 V MHz
   5  20.1 21.0 20.5  0.123
code = 5
spread = 0.123 %
c_n = 1.2345 V
gm_ratio = 1.260
verdict: pass, gm ratio 1.260 at code 5 is within 1.5
"""
MODEL_FAIL = MODEL_PASS.replace("gm_ratio = 1.260", "gm_ratio = 1.620").replace(
    "verdict: pass, gm ratio 1.260 at code 5 is within 1.5", "verdict: FAIL, gm ratio 1.620 at code 5 is above 1.5")


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def openloop_log(levels=67, code=5, extra=""):
    lines = ["trim 0 1.6E+07 1.4E+07 4.2E+06 0.46", f"code = {code}",
             "openloop level_v gm_us ugb_mhz pm_deg gain_db vos_mv"]
    lines += [f"openloop {index * 0.05:g} {100 + index} 22.4 83.3 100.5 -0.29" for index in range(levels)]
    return "\n".join(lines) + "\n" + extra


# sign-off run

def test_fresh_inputs_pass_and_changed_ones_are_named(tmp_path):
    (tmp_path / "a.sp").write_text("one")
    (tmp_path / "b.sp").write_text("two")
    inputs = {"a.sp": digest("one"), "b.sp": digest("two")}
    assert datasheet.stale_inputs(inputs, tmp_path) == []
    (tmp_path / "b.sp").write_text("changed")
    inputs["c.sp"] = digest("three")
    assert datasheet.stale_inputs(inputs, tmp_path) == ["b.sp", "c.sp (missing)"]
    with pytest.raises(DatasheetError, match="no inputs"):
        datasheet.stale_inputs({}, tmp_path)


def test_report_must_exist_be_whole_and_fresh(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_report(run, tmp_path)
    (run / "report.json").write_text("{not json")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_report(run, tmp_path)
    (tmp_path / "deck.sp").write_text("deck")
    report = {"version": "1", "verdict": "OPEN", "inputs": {"deck.sp": digest("deck")}}
    (run / "report.json").write_text(json.dumps(report))
    assert datasheet.read_report(run, tmp_path)["verdict"] == "OPEN"
    (tmp_path / "deck.sp").write_text("edited deck")
    with pytest.raises(DatasheetError, match="stale.*deck.sp"):
        datasheet.read_report(run, tmp_path)


def test_values_are_read_and_garbled_ones_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,81.16,deg,schematic\n")
    assert datasheet.read_values(path) == [("phase_margin", "tt", 81.16, "deg")]
    path.write_text("row,where,value,unit,netlist\nphase_margin,tt,abc,deg,schematic\n")
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_values(path)
    path.write_text("row,where,value\nphase_margin,tt,81.16\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path)


def test_table_needs_its_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit |\n|---|---|\n| a | b |\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_table(path)
    header = "| " + " | ".join(datasheet.TABLE_HEADER) + " |\n|" + "---|" * 8 + "\n"
    path.write_text(header + "| a | at most 1.5 | 1.2 |  | tt | 1.2 | 1.2 | met |\n| broken |\n")
    with pytest.raises(DatasheetError, match="garbled"):
        datasheet.read_table(path)


def test_places_split_corner_and_condition():
    assert datasheet.place("tt") == ("tt", "")
    assert datasheet.place("slow_cold ramp_us=1000") == ("slow_cold", "ramp_us=1000")
    assert datasheet.place("tt temp=0 vdd=3.27, mean of 50 samples") == ("tt", "temp=0 vdd=3.27")


def test_row_extremes_in_both_orders():
    spec = {"name": "phase_margin", "min": 55, "unit": "deg", "corners": ["tt", "fast_hot"]}
    values = [("phase_margin", "tt", 81.2, "deg"), ("phase_margin", "fast_hot", 74.9, "deg")]
    for ordered in (values, values[::-1]):
        assert datasheet.extremes(datasheet.row_values(spec, ordered)) == (74.9, 81.2)
    assert datasheet.limit_text(spec) == "at least 55 deg"


def test_row_without_values_or_corner_fails():
    with pytest.raises(DatasheetError, match="no value for model_agreement"):
        datasheet.row_values({"name": "model_agreement", "max": 10}, [("phase_margin", "tt", 81.2, "deg")])
    spec = {"name": "phase_margin", "min": 55, "corners": ["tt", "fast_hot"]}
    with pytest.raises(DatasheetError, match="no value at fast_hot"):
        datasheet.row_values(spec, [("phase_margin", "tt", 81.2, "deg")])


# openloop logs and offsets

def test_openloop_log_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(openloop_log(71, code=7))
    code, rows = datasheet.read_openloop(path)
    assert code == 7 and len(rows) == 67
    assert rows[2] == (0.1, 102.0, 22.4, 83.3, 100.5, -0.29)


@pytest.mark.parametrize("text, message", [
    (openloop_log(60), "fewer than"),
    (openloop_log(extra="openloop 1.0 abc 22 83 100 0\n"), "garbled"),
    (openloop_log(extra="openloop: no figures, an operating point failed its check\n"), "operating point"),
    (openloop_log(extra="code = 6\n"), "2 code lines"),
])
def test_bad_openloop_logs_fail(tmp_path, text, message):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_openloop(path)


def test_offset_samples_and_sigma(tmp_path):
    lows = [1.0, 2.0, 3.0, 4.0]
    for sample, low in enumerate(lows, start=1):
        folder = tmp_path / "spec" / "openloop" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"vos_lo_mv = {low}\nvos_hi_mv = {-low}\n")
    low, high = datasheet.offset_samples(tmp_path, count=4)
    assert low == lows and high == [-value for value in lows]
    assert datasheet.sigma(low) == pytest.approx(statistics.stdev(lows))
    assert datasheet.sigma(low) == pytest.approx(1.2909944, rel=1e-6)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.offset_samples(tmp_path, count=5)
    (tmp_path / "spec" / "openloop" / "tt_sample_2" / "run.log").write_text("vos_lo_mv = nan\nvos_hi_mv = 1\n")
    with pytest.raises(DatasheetError, match="not finite"):
        datasheet.offset_samples(tmp_path, count=4)


# tester and model

def test_model_trim_lines_are_read():
    found = datasheet.parse_model_trim(MODEL_PASS)
    assert found == {"code": 5, "spread_pct": 0.123, "c_n": 1.2345, "gm_ratio": 1.26, "passed": True, "bar": 1.5}
    failed = datasheet.parse_model_trim(MODEL_FAIL)
    assert failed["passed"] is False and failed["gm_ratio"] == 1.62


@pytest.mark.parametrize("text, message", [
    (MODEL_PASS.replace("c_n = 1.2345 V\n", ""), "0 c_n lines"),
    (MODEL_PASS.replace("is within", "is above"), "contradicts"),
    (MODEL_PASS.replace("at code 5", "at code 6"), "another code"),
    (MODEL_PASS.replace("verdict: pass", "verdict: maybe"), "no verdict"),
    (MODEL_PASS + "code = 6\n", "2 code lines"),
])
def test_garbled_model_trim_fails(text, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.parse_model_trim(text)


def test_model_trim_exit_code_must_match_its_verdict():
    run = {"command": "tester/trim.py --model --corner tt", "stderr": ""}
    assert datasheet.read_model_trim({**run, "exit": 0, "stdout": MODEL_PASS}, "tt")["code"] == 5
    assert datasheet.read_model_trim({**run, "exit": 1, "stdout": MODEL_FAIL}, "tt")["passed"] is False
    with pytest.raises(DatasheetError, match="exited 1 on a pass"):
        datasheet.read_model_trim({**run, "exit": 1, "stdout": MODEL_PASS}, "tt")
    with pytest.raises(DatasheetError, match="exited 2"):
        datasheet.read_model_trim({**run, "exit": 2, "stdout": "",
                                   "stderr": "trim: unrecognized arguments: --model"}, "tt")


def test_transistor_trim_code():
    run = {"command": "tester/trim.py --corner tt", "stderr": ""}
    assert datasheet.read_trim({**run, "exit": 0, "stdout": "netlist: x\ncode = 5\n"}, "tt") == 5
    with pytest.raises(DatasheetError, match="exited 1"):
        datasheet.read_trim({**run, "exit": 1, "stdout": "code = 5\n"}, "tt")
    with pytest.raises(DatasheetError, match="0 code lines"):
        datasheet.read_trim({**run, "exit": 0, "stdout": "netlist: x\n"}, "tt")


def test_ugb_file_and_its_worst_error(tmp_path):
    path = tmp_path / "ugb.csv"
    rows = ["0.0,10.0,11.0", "0.5,20.0,19.0", "1.0,20.0,20.5", "1.5,20.0,20.0", "2.0,20.0,20.0"]
    for ordered in (rows, rows[::-1]):
        path.write_text("level_v,transistor_ugb_mhz,model_ugb_mhz\n" + "\n".join(ordered) + "\n")
        assert datasheet.ugb_error(datasheet.read_ugb(path)) == pytest.approx(10.0)
    path.write_text("level,ugb\n0,1\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_ugb(path)
    path.write_text("level_v,transistor_ugb_mhz,model_ugb_mhz\n" + "\n".join(rows[:4]) + "\n0.3,x,1\n")
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.read_ugb(path)
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_ugb(tmp_path / "none.csv")


# characterisation and the whole

def test_stale_characterisation_fails(tmp_path):
    (tmp_path / "deck.sp").write_text("deck")
    data = {"inputs": {"deck.sp": digest("old deck")}, "commit": "abc", "decks": {}, "idd": {}, "corner_idd": {},
            "trim": {}}
    path = tmp_path / "characterise.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="characterisation is stale"):
        datasheet.read_characterisation(path, tmp_path)
    data["inputs"]["deck.sp"] = digest("deck")
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="no noise run"):
        datasheet.read_characterisation(path, tmp_path)


def test_missing_runs_are_all_reported(tmp_path):
    data, errors = datasheet.gather(run=tmp_path / "run", characterisation=tmp_path / "characterise.json")
    text = "\n".join(errors)
    assert "report.json" in text and "characterise.json" in text and "ugb.csv" in text
    assert "tt_sample_1" in text


def test_figures_are_formatted_to_their_digits():
    assert datasheet.fmt(13.3729) == "13.4"
    assert datasheet.fmt(0.000412, 2) == "0.00041"
    assert datasheet.fmt(237.281, 4) == "237.3"
    assert datasheet.fmt(-0.29) == "-0.290"


# the project's own rows

CASES = datasheet.ROOT / "tests" / "cases"
PROJECT_CONFIG = CASES / "datasheet_project_rows.toml"
PROJECT_VALUES = CASES / "datasheet_project_values.csv"
PROJECT_WORST = {"enable_off_current": 0.0215, "enable_out_leakage": 14.2, "enable_out_capacitance": 0.215,
                 "enable_wake_up": 4.6, "overload_recovery": 121.3, "model_follower_error": 0.115}


def project_inputs():
    specs = datasheet.project_specs(PROJECT_CONFIG)
    values = datasheet.read_values(PROJECT_VALUES)
    report = {"figures": {f"spec.{name}": worst for name, worst in PROJECT_WORST.items()}}
    table_rows = [{"Row": spec["about"], "Status": "met on the schematic"} for spec in specs]
    return specs, values, report, table_rows


def test_project_rows_are_read_in_order():
    specs = datasheet.project_specs(PROJECT_CONFIG)
    assert [spec["name"] for spec in specs] == list(datasheet.PROJECT_ROWS)
    assert [datasheet.limit_text(spec) for spec in specs] == [
        "at most 1 uA", "at most 100 nA", "at most 0.3 pF", "at most 10 us", "at most 150 ns", "at most 2 mV"]


def test_project_rows_have_their_known_values():
    rows = datasheet.project_rows(*project_inputs())
    assert datasheet.extremes(rows["enable_off_current"]) == (0.0004, 0.0215)
    assert rows["enable_out_capacitance"]["fast_hot"] == [("freq_mhz=1", 0.212), ("freq_mhz=20", 0.207)]
    assert sorted(rows["overload_recovery"]) == ["fast_hot", "slow_cold", "tt"]
    assert datasheet.cell(rows["enable_wake_up"]["slow_cold"]) == "4.600"
    assert datasheet.extremes(rows["model_follower_error"]) == (0.033, 0.115)


@pytest.mark.parametrize("name", sorted(datasheet.PROJECT_ROWS))
def test_project_row_missing_from_the_configuration_fails(name, tmp_path):
    text = PROJECT_CONFIG.read_text().replace(f'name = "{name}"', 'name = "renamed"')
    (tmp_path / "rutlev.toml").write_text(text)
    with pytest.raises(DatasheetError, match=f"no row {name}"):
        datasheet.project_specs(tmp_path / "rutlev.toml")


def test_project_row_reading_another_figure_fails(tmp_path):
    text = PROJECT_CONFIG.read_text().replace('"enable.wake_us"', '"enable.wake_ns"')
    (tmp_path / "rutlev.toml").write_text(text)
    with pytest.raises(DatasheetError, match="enable_wake_up reads enable.wake_ns"):
        datasheet.project_specs(tmp_path / "rutlev.toml")
    text = PROJECT_CONFIG.read_text().replace("max = 150\n", "")
    (tmp_path / "rutlev.toml").write_text(text)
    with pytest.raises(DatasheetError, match="overload_recovery needs exactly one of max and min"):
        datasheet.project_specs(tmp_path / "rutlev.toml")


@pytest.mark.parametrize("name", sorted(datasheet.PROJECT_ROWS))
def test_missing_report_figure_fails(name):
    specs, values, report, table_rows = project_inputs()
    del report["figures"][f"spec.{name}"]
    with pytest.raises(DatasheetError, match=f"no figure for {name}"):
        datasheet.project_rows(specs, values, report, table_rows)


@pytest.mark.parametrize("name", sorted(datasheet.PROJECT_ROWS))
def test_missing_values_fail(name):
    specs, values, report, table_rows = project_inputs()
    with pytest.raises(DatasheetError, match=f"no value for {name}"):
        datasheet.project_rows(specs, [value for value in values if value[0] != name], report, table_rows)


def test_missing_corner_status_or_odd_figure_fails():
    specs, values, report, table_rows = project_inputs()
    without = [value for value in values if value[:2] != ("enable_wake_up", "fast_hot")]
    with pytest.raises(DatasheetError, match="enable_wake_up has no value at fast_hot"):
        datasheet.project_rows(specs, without, report, table_rows)
    with pytest.raises(DatasheetError, match="no status for enable_out_leakage"):
        datasheet.project_rows(specs, values, report, [row for row in table_rows if "leakage" not in row["Row"]])
    report["figures"]["spec.enable_out_leakage"] = 12.6
    with pytest.raises(DatasheetError, match="enable_out_leakage: the report gives 12.6, its values 14.2"):
        datasheet.project_rows(specs, values, report, table_rows)
    report["figures"]["spec.enable_out_leakage"] = None
    with pytest.raises(DatasheetError, match="no number"):
        datasheet.project_rows(specs, values, report, table_rows)
    with pytest.raises(DatasheetError, match="no figures"):
        datasheet.project_rows(specs, values, {}, table_rows)


def test_enable_pin_follows_the_trim_pins():
    assert [pin for pin, _, _ in datasheet.PINS][-2:] == ["TRIM0 to TRIM3", "EN"]


def test_characterisation_needs_every_corner_deck(tmp_path):
    (tmp_path / "deck.sp").write_text("deck")
    decks = {deck: {corner: {} for corner in datasheet.PLOT_CORNERS} for deck in ("noise", "rejection", "swing",
                                                                                  "slew")}
    decks.update({deck: {corner: {} for corner in datasheet.CORNERS} for deck in ("full_step", "kickback", "load")})
    decks["trim_glitch"] = {corner: {} for corner in datasheet.CORNERS if corner != "ff_hot_low_supply"}
    data = {"inputs": {"deck.sp": digest("deck")}, "commit": "abc", "decks": decks, "idd": {}, "corner_idd": {},
            "trim": {}}
    path = tmp_path / "characterise.json"
    path.write_text(json.dumps(data))
    with pytest.raises(DatasheetError, match="no trim_glitch run at ff_hot_low_supply"):
        datasheet.read_characterisation(path, tmp_path)
    decks["trim_glitch"]["ff_hot_low_supply"] = {}
    path.write_text(json.dumps(data))
    assert datasheet.read_characterisation(path, tmp_path)["commit"] == "abc"
