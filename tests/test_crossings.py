# ----------------------------------------------------------------------------
# test_crossings.py  row lines, values and digest of the crossings
# ----------------------------------------------------------------------------

import csv
from pathlib import Path

import pytest

import crossings
from crossings import CrossingError, Entry

CASE = Path(__file__).resolve().parent / "cases" / "crossings"
ROWS = crossings.load_rows("crossings.toml", CASE)


def judged(name):
    folder = CASE / name
    code = int((folder / "exit").read_text())
    return crossings.judge((folder / "stdout.txt").read_text(), code, folder, ROWS)


def only(entries):
    assert len(entries) == 1
    return entries[0]


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def test_rows_of_the_included_file_are_read():
    assert ROWS["ota_phase_margin"] == {"stretch": False, "min": 45, "max": None, "unit": "deg"}
    assert ROWS["reference_current"]["stretch"]
    assert ROWS["temperature_drift"] == {"stretch": True, "min": -6.0, "max": 6.0, "unit": "%"}


def test_project_configuration_holds_the_missed_row():
    rows = crossings.load_rows(crossings.CONFIG)
    assert rows["ota_phase_margin"]["min"] == 45
    assert rows["reference_current"]["stretch"]


# ----------------------------------------------------------------------------
# Row lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, expected, limit", [
    ("met", ("reference_loop_margin", "met", [66.0826], "deg"), "at least 45 deg"),
    ("reported", ("reference_current", "reported", [23.41924], "uA"), "no limit"),
])
def test_row_with_one_value(case, expected, limit):
    entry = only(judged(case))
    assert (entry.row, entry.status, entry.values, entry.unit) == expected
    assert entry.limit == limit


def test_missed_row_keeps_its_figure():
    entry = only(judged("missed"))
    assert (entry.row, entry.status, entry.unit) == ("ota_phase_margin", "missed", "deg")
    assert (min(entry.values), max(entry.values)) == (43.9, 79.5)
    assert entry.worst == 43.9
    assert entry.margin(entry.worst) == pytest.approx(-1.1)


def test_stretch_row_outside_its_limits_is_reported_not_missed():
    entry = only(judged("reported_limit"))
    assert (entry.status, entry.note) == ("reported", "missed")
    assert entry.margin(entry.worst) == pytest.approx(-1.25)


def test_run_with_no_row_lines_fails():
    entry = only(judged("no_rows"))
    assert (entry.row, entry.status) == ("-", "failed")
    assert "exit 2" in entry.note and "no bench otaa" in entry.note


@pytest.mark.parametrize("name", ["garbled", "unknown_word"])
def test_unread_row_line_fails(name):
    entry = only(judged(name))
    assert (entry.row, entry.status, entry.values) == ("ota_phase_margin", "failed", [])


def test_unread_row_line_raises():
    with pytest.raises(CrossingError, match="unread row line"):
        crossings.read_line("row ota_phase_margin missed 44.2 deg")
    with pytest.raises(CrossingError, match="unknown status"):
        crossings.read_line("row ota_phase_margin, waived: 44.2 deg (at least 45) at tt")
    with pytest.raises(CrossingError, match="unread figure"):
        crossings.read_line("row ota_phase_margin, met: 44.2 deg at tt")
    with pytest.raises(CrossingError, match="unread limits"):
        crossings.read_line("row ota_phase_margin, met: 46 deg (at best 45) at tt")


def test_row_line_without_unit_and_with_a_spread():
    said = crossings.read_line("row reference_startup, met on the schematic: 1 (at least 1) at ss_rlow temp=-40.0 "
                               "vdd=1.98; 4 values from 1 to 1")
    assert (said["unit"], said["low"], said["high"], said["count"]) == ("", 1.0, None, 4)


def test_row_not_measured_fails():
    entry = only(judged("not_measured"))
    assert (entry.row, entry.status) == ("reference_startup", "failed")
    assert "no value of started" in entry.note


def test_missing_values_file_fails():
    entry = only(judged("no_values"))
    assert (entry.row, entry.status) == ("reference_loop_margin", "failed")
    assert "values.csv: no such file" in entry.note


def test_row_without_value_in_values_file_fails():
    entry = only(judged("no_row_value"))
    assert (entry.row, entry.status) == ("powerdown_current", "failed")
    assert "no value in values.csv" in entry.note


def test_exit_code_without_a_missed_row_fails_the_run():
    entries = judged("exit_unexplained")
    assert [entry.status for entry in entries] == ["met", "failed"]
    assert entries[1].row == "-"


def test_missed_row_with_exit_zero_fails_the_run():
    folder = CASE / "missed"
    entries = crossings.judge((folder / "stdout.txt").read_text(), 0, folder, ROWS)
    assert [entry.status for entry in entries] == ["missed", "failed"]


def test_row_outside_the_configuration_fails():
    line = "row ghost_row, met: 1 V (at least 0) at tt temp=27.0 vdd=1.8"
    entry = only(crossings.judge(line + "\n", 0, CASE / "met", ROWS))
    assert entry.status == "failed" and "no such row" in entry.note


def test_limits_unlike_the_configuration_fail():
    line = "row reference_loop_margin, met on the schematic: 66.0826 deg (at least 40) at ss_rlow temp=-40.0 vdd=1.98"
    entry = only(crossings.judge(line + "\n", 0, CASE / "met", ROWS))
    assert entry.status == "failed" and "configured" in entry.note


def test_count_of_values_unlike_the_line_fails():
    line = ("row reference_loop_margin, met on the schematic: 66.0826 deg (at least 45) at ss_rlow temp=-40.0 "
            "vdd=1.98; 2 values from 66.0826 to 70")
    entry = only(crossings.judge(line + "\n", 0, CASE / "met", ROWS))
    assert entry.status == "failed" and "1 values in values.csv, 2 in its line" in entry.note


# ----------------------------------------------------------------------------
# Worst figure
# ----------------------------------------------------------------------------

def minimum_row(values):
    return Entry("ota_phase_margin", "met", values, "deg", 45, None)


def maximum_row(values):
    return Entry("powerdown_current", "met", values, "nA", None, 100)


@pytest.mark.parametrize("values", [[61.0, 44.0, 80.0], [44.0, 80.0, 61.0], [80.0, 61.0, 44.0]])
def test_worst_of_a_minimum_row_is_its_least_value(values):
    assert minimum_row(values).worst == 44.0


@pytest.mark.parametrize("values", [[3.7, 88.0, 12.0], [88.0, 12.0, 3.7], [12.0, 3.7, 88.0]])
def test_worst_of_a_maximum_row_is_its_greatest_value(values):
    assert maximum_row(values).worst == 88.0


@pytest.mark.parametrize("values, worst, margin", [([-3.5, 2.0], -3.5, 0.5), ([2.0, 3.75], 3.75, 0.25)])
def test_worst_of_a_two_sided_row_is_nearer_its_bar(values, worst, margin):
    entry = Entry("trim_error", "met", values, "%", -4.0, 4.0)
    assert entry.worst == worst
    assert entry.margin(worst) == pytest.approx(margin)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_crossings_of_a_minimum_row(order):
    items = [("ss_1.98v_-40c_rlow", minimum_row([61.0, 44.0])), ("ff_1.62v_85c_rhigh", minimum_row([52.5]))][::order]
    assert crossings.worst_of(items) == ("44 deg (margin -1)", "ss_1.98v_-40c_rlow")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_crossings_of_a_maximum_row(order):
    items = [("ff_1.98v_85c_rlow", maximum_row([88.0])), ("ss_1.62v_-40c_rhigh", maximum_row([3.7, 12.0]))][::order]
    assert crossings.worst_of(items) == ("88 nA (margin +12)", "ff_1.98v_85c_rlow")


@pytest.mark.parametrize("order", [1, -1])
def test_row_without_limit_gives_least_and_greatest(order):
    items = [("tt_1.62v_85c_rhigh", Entry("reference_current", "reported", [23.4], "uA")),
             ("ss_1.98v_-40c_rlow", Entry("reference_current", "reported", [18.1, 19.0], "uA"))][::order]
    assert crossings.worst_of(items) == ("18.1 to 23.4 uA", "least at ss_1.98v_-40c_rlow, greatest at tt_1.62v_85c_rhigh")


def test_failed_entries_have_no_worst():
    assert crossings.worst_of([("tt_1.62v_85c_rhigh", Entry("ota_phase_margin", "failed", note="x"))]) == ("-", "-")


# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------

CASES = [("refloop", "ss_1.98v_-40c_rlow", "met"), ("ota", "ss_1.98v_-40c_rlow", "missed"),
         ("ota", "tt_1.62v_85c_rhigh", "garbled"), ("reference", "tt_1.62v_85c_rhigh", "reported"),
         ("model", "tt_1.80v_27c_rlow", "reported_limit"), ("ota", "ff_1.98v_85c_rlow", "no_rows")]


def records():
    return [(bench, where, entry) for bench, where, name in CASES for entry in judged(name)]


def test_counts_of_the_cases():
    assert crossings.summary_line(records()) == "6 runs, 1 rows met, 1 rows missed, 2 rows reported, 2 runs failed"


def test_digest_of_the_cases_gives_the_known_text():
    assert crossings.digest(records()) == (CASE / "expected_digest.md").read_text()


# ----------------------------------------------------------------------------
# Whole script, with the runs read from the cases
# ----------------------------------------------------------------------------

def fake_run(cases):
    def run(bench, crossing, out):
        folder = CASE / cases[bench]
        return bench, crossing, int((folder / "exit").read_text()), (folder / "stdout.txt").read_text(), folder
    return run


def sweep(tmp_path, monkeypatch, ota_case):
    """Exit code of the script over the ota and refloop cases at one crossing."""
    monkeypatch.setattr(crossings, "run", fake_run({"ota": ota_case, "refloop": "met"}))
    monkeypatch.setattr(crossings, "ROOT", CASE)
    monkeypatch.setattr(crossings, "CONFIG", "crossings.toml")
    return crossings.main([str(tmp_path), "--benches", "ota,refloop", "--only", "ss_1.98v_-40c_rlow", "--jobs", "1"])


def test_script_reports_a_missed_row_and_exits_zero(tmp_path, monkeypatch, capsys):
    code = sweep(tmp_path, monkeypatch, "missed")
    assert code == 0
    assert capsys.readouterr().out.startswith("2 runs, 1 rows met, 1 rows missed, 0 rows reported, 0 runs failed;")
    with (tmp_path / "summary.csv").open() as handle:
        lines = list(csv.DictReader(handle))
    missed = [line for line in lines if line["bench"] == "ota"]
    assert len(missed) == 1
    assert {key: missed[0][key] for key in ("row", "status", "least", "greatest", "unit", "margin")} == {
        "row": "ota_phase_margin", "status": "missed", "least": "43.9", "greatest": "79.5", "unit": "deg",
        "margin": "-1.1"}
    assert "| ota_phase_margin | ota | at least 45 deg | 0 | 1 | 0 | 0 |" in (tmp_path / "summary.md").read_text()


def test_script_exits_non_zero_on_a_failed_run(tmp_path, monkeypatch, capsys):
    code = sweep(tmp_path, monkeypatch, "no_rows")
    assert code == 1
    out = capsys.readouterr().out
    assert "failed: ota at ss_1.98v_-40c_rlow: no row lines, exit 2" in out
    assert "2 runs, 1 rows met, 0 rows missed, 0 rows reported, 1 runs failed;" in out


def test_unknown_crossing_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        crossings.main([str(tmp_path), "--benches", "ota", "--only", "ss_1.8v_27c_rlow"])
