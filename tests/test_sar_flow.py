# ----------------------------------------------------------------------------
# test_sar_flow.py  report parsing of the SAR flow bench
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import sar_flow
from sar_flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "sar_flow"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Flow reports
# ----------------------------------------------------------------------------

def test_make_variables():
    text = "RESULTS_DIR: /tmp/run/results\nSLOW_LIB_FILES: /pdk/ss.lib \nmake: Nothing to be done.\n"
    found = sar_flow.make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found == {"RESULTS_DIR": "/tmp/run/results", "SLOW_LIB_FILES": "/pdk/ss.lib"}


def test_make_variables_empty_fails():
    with pytest.raises(FlowError):
        sar_flow.make_variables("RESULTS_DIR: /tmp\nFAST_LIB_FILES: \n", ["RESULTS_DIR", "FAST_LIB_FILES"])


def test_synth_cells():
    assert sar_flow.synth_cells(case("synth_stat.txt")) == 116


@pytest.mark.parametrize("text", ["", "116 cells here\n", "   116 1.16E+03 cells\n    58 5.8E+02 cells\n"])
def test_synth_cells_garbled_fails(text):
    with pytest.raises(FlowError):
        sar_flow.synth_cells(text)


def test_log_errors():
    text = ("[INFO GRT-0012] Found 0 antenna violations.\n[ERROR GRT-0118] Routing congestion too high.\n"
            "ERROR: Module `seabias_sar' not found!\nError: timing_slow.tcl, 2 invalid command name\n"
            "[WARNING DRT-0349] LEF58_ENCLOSURE with no CUTCLASS is not supported.\n")
    assert len(sar_flow.log_errors(text)) == 3
    assert sar_flow.log_errors("[INFO DRT-0199]   Number of violations = 0.\n") == []


def test_route_violations_last_iteration():
    assert sar_flow.route_violations(case("route.json"), case("route.log")) == 3


def test_route_violations_disagree_fails():
    with pytest.raises(FlowError):
        sar_flow.route_violations(case("route.json").replace('"detailedroute__route__drc_errors": 3',
                                                             '"detailedroute__route__drc_errors": 0'), case("route.log"))


@pytest.mark.parametrize("metrics, log", [
    ('{"detailedroute__route__net": 139}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": "none"}', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": 0', "[INFO DRT-0199]   Number of violations = 0.\n"),
    ('{"detailedroute__route__drc_errors": 0}', "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_route_violations_missing_fails(metrics, log):
    with pytest.raises(FlowError):
        sar_flow.route_violations(metrics, log)


# ----------------------------------------------------------------------------
# Timing reports
# ----------------------------------------------------------------------------

def test_worst_slack_sides():
    text = case("timing.log")
    assert sar_flow.worst_slack(text, "max") == pytest.approx(19.546)
    assert sar_flow.worst_slack(text, "min") == pytest.approx(0.145)


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max nan\n", "worst slack max 1.2.3\n",
                                  "worst slack max 1.0\nworst slack max 2.0\n"])
def test_worst_slack_garbled_fails(text):
    with pytest.raises(FlowError):
        sar_flow.worst_slack(text, "max")


def test_worst_slack_negative():
    assert sar_flow.worst_slack("worst slack min -0.0312\n", "min") == pytest.approx(-0.0312)


@pytest.mark.parametrize("slacks", [{"slow": 0.145, "fast": 0.094}, {"fast": 0.094, "slow": 0.145}])
def test_worst_corner_either_order(slacks):
    assert sar_flow.worst_corner(slacks) == ("fast", 0.094)


@pytest.mark.parametrize("slacks", [{"slow": -0.2, "fast": 0.3}, {"fast": 0.3, "slow": -0.2}])
def test_worst_corner_negative(slacks):
    assert sar_flow.worst_corner(slacks) == ("slow", -0.2)


def test_worst_corner_none_fails():
    with pytest.raises(FlowError):
        sar_flow.worst_corner({})


def test_sections():
    text = case("timing.log")
    for name in ("sdc", "check_setup", "electrical"):
        assert sar_flow.section(text, name) == ""
    warned = text.replace("@@ end check_setup", "Warning: There are 2 input ports missing set_input_delay.\n@@ end check_setup")
    assert sar_flow.section(warned, "check_setup").startswith("Warning")
    with pytest.raises(FlowError):
        sar_flow.section(text.replace("@@ end electrical\n", ""), "electrical")


# ----------------------------------------------------------------------------
# Derate read back
# ----------------------------------------------------------------------------

def test_derate_folded():
    assert sar_flow.derate_pct(case("derate.sdc")) == pytest.approx(5.0)


def test_derate_by_kind_takes_the_least():
    text = ("set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -early -net_delay 0.9700\n"
            "set_timing_derate -late -cell_delay 1.0500\nset_timing_derate -late -net_delay 1.0800\n"
            "set_timing_derate -late -cell_check 1.0000\n")
    assert sar_flow.derate_pct(text) == pytest.approx(3.0)


def test_derate_swapped_is_negative():
    text = "set_timing_derate -early 1.0500\nset_timing_derate -late 0.9500\n"
    assert sar_flow.derate_pct(text) == pytest.approx(-5.0)


@pytest.mark.parametrize("text", [
    "set_timing_derate -early 0.9500\n",
    "set_timing_derate -early -cell_delay 0.9500\nset_timing_derate -late 1.0500\n",
    "set_timing_derate -early 0.9500\nset_timing_derate -late one\n",
    "set_timing_derate 0.9500\nset_timing_derate -late 1.0500\n",
    "",
])
def test_derate_missing_or_garbled_fails(text):
    with pytest.raises(FlowError):
        sar_flow.derate_pct(text)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def test_leakage_column():
    assert sar_flow.leakage_nw(case("power.txt")) == pytest.approx(0.6096281, rel=1e-6)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("Leakage", "Leak"),
    lambda text: text.replace("Total                1.008036e-04", "Sum                  1.008036e-04"),
    lambda text: text.replace("6.096281e-10 1.388748e-04", "nan 1.388748e-04"),
    lambda text: text.replace("6.096281e-10 1.388748e-04", "0.000000e+00 1.388748e-04"),
    lambda text: "",
])
def test_leakage_garbled_fails(edit):
    with pytest.raises(FlowError):
        sar_flow.leakage_nw(edit(case("power.txt")))
