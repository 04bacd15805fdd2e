# ----------------------------------------------------------------------------
# test_sar_logic.py  SAR bench and reset test under Icarus
# ----------------------------------------------------------------------------

import pytest

import sar_bench
from sar_bench import BenchError, run, summary

FINISHED_LOG = """miss code: threshold 20.25 code 19, expected 20 at 1.750 us
group code     checks   284  failures 12
checks = 16872
failures = 12
bench finished
"""

# A stand-in whose outputs are never driven, so every bit stays unknown.
SILENT_RTL = """module seabias_sar (
    input  logic       clk, rst_n, pd, cmp, icalen,
    output logic [5:0] code,
    output logic       half, strobe, done, sat, cmp_pd, ical_on
);
endmodule
"""

RTL = sar_bench.RTL.read_text()
CMP_PD_LINE = "assign cmp_pd  = done | restart;"
ICAL_ON_LINE = "assign ical_on = icalen | ~done;"

# Gates that a slip could leave behind, each with the check group that must catch it.
BROKEN_GATES = [
    (CMP_PD_LINE, "assign cmp_pd  = done;", "cmp_pd"),
    (CMP_PD_LINE, "assign cmp_pd  = restart;", "cmp_pd"),
    (ICAL_ON_LINE, "assign ical_on = icalen;", "ical_on"),
    (ICAL_ON_LINE, "assign ical_on = ~done;", "ical_on"),
    (ICAL_ON_LINE, "assign ical_on = 1'b1;", "ical_on"),
]


# ----------------------------------------------------------------------------
# Summary line
# ----------------------------------------------------------------------------

def test_summary_known_answer():
    assert summary(FINISHED_LOG, "failures") == 12
    assert summary(FINISHED_LOG, "checks") == 16872


def test_summary_missing_line_fails():
    with pytest.raises(BenchError):
        summary(FINISHED_LOG.replace("failures = 12\n", ""), "failures")


def test_summary_two_lines_fail():
    with pytest.raises(BenchError):
        summary(FINISHED_LOG.replace("failures = 12\n", "failures = 12\nfailures = 0\n"), "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -3", "failures =", "failures: 12"])
def test_summary_garbled_number_fails(line):
    with pytest.raises(BenchError):
        summary(FINISHED_LOG.replace("failures = 12", line), "failures")


def test_summary_needs_the_end_of_the_run():
    with pytest.raises(BenchError):
        summary(FINISHED_LOG.replace("bench finished\n", ""), "failures")
    with pytest.raises(BenchError):
        summary("bench finished\nfailures = 0\n", "failures")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    failures, log = run("sar_bench", "failures", tmp_path)
    assert failures == 0
    assert summary(log, "checks") > 16000


def test_reset_test_passes(tmp_path):
    unknown, log = run("sar_reset", "unknown_outputs", tmp_path)
    assert unknown == 0
    assert summary(log, "samples") == 58


def test_reset_test_counts_every_bit(tmp_path):
    rtl = tmp_path / "silent.sv"
    rtl.write_text(SILENT_RTL)
    unknown, log = run("sar_reset", "unknown_outputs", tmp_path, rtl=rtl)
    assert unknown == 12 * summary(log, "samples")


@pytest.mark.parametrize("line, broken, group", BROKEN_GATES)
def test_bench_counts_a_broken_gate(tmp_path, line, broken, group):
    assert RTL.count(line) == 1
    rtl = tmp_path / "broken_gate.sv"
    rtl.write_text(RTL.replace(line, broken))
    failures, log = run("sar_bench", "failures", tmp_path, rtl=rtl)
    assert failures > 0
    assert f"miss {group}:" in log


def test_compile_error_fails(tmp_path):
    rtl = tmp_path / "broken.sv"
    rtl.write_text(SILENT_RTL.replace("endmodule", ""))
    with pytest.raises(BenchError):
        run("sar_bench", "failures", tmp_path, rtl=rtl)


def test_time_limit_fails(tmp_path):
    with pytest.raises(BenchError):
        run("sar_bench", "failures", tmp_path, plusargs=["+time_limit=100000"])


def test_main_exits_non_zero_without_its_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sar_bench.main("sar_bench", "failures") != 0
    assert "failures =" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError):
        run("sar_reset", "unknown_outputs", tmp_path)
