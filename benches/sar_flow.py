#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow.py  place and route of the SAR logic, timed per corner
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = ROOT / "rtl" / "flow" / "config.mk"
SDC        = ROOT / "rtl" / "flow" / "seabias_sar.sdc"
NUM_CORES  = 2
MAX_CELLS  = 400
DERATE_PCT = 5
CORNERS    = ("slow", "fast")
TOOLS      = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def make_variables(text, names):
    found = dict(re.findall(r"^(\w+): (.*)$", text, re.M))
    values = {}
    for name in names:
        value = found.get(name, "").strip()
        if not value:
            raise FlowError(f"the flow gives no value for {name}")
        values[name] = value
    return values


def synth_cells(text):
    counts = re.findall(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if len(counts) != 1:
        raise FlowError(f"synthesis statistics hold {len(counts)} cell totals, expected one")
    return int(counts[0])


def log_errors(text):
    pattern = re.compile(r"\[ERROR [A-Z]+-\d+\]|^ERROR:|^Error:|^Traceback ", re.M)
    return [line for line in text.splitlines() if pattern.search(line)]


def route_violations(metrics_text, log_text):
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"detailed router metrics are not JSON: {error}")
    from_metrics = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(from_metrics, int) or isinstance(from_metrics, bool) or from_metrics < 0:
        raise FlowError(f"detailed router metrics give no violation count ({from_metrics!r})")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowError("detailed router log gives no violation count")
    if int(counts[-1]) != from_metrics:
        raise FlowError(f"detailed router log ends on {counts[-1]} violations, its metrics on {from_metrics}")
    return from_metrics


def worst_slack(text, side):
    values = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FlowError(f"{len(values)} worst {side} slack lines, expected one")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"worst {side} slack reads '{values[0]}'")
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst {side} slack reads '{values[0]}', so nothing is constrained")
    return value


def derate_pct(sdc_text):
    # write_sdc folds cell and net derates into one line when they agree.
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:-1] if word.startswith("-")]
        sides = [flag[1:] for flag in flags if flag in ("-early", "-late")]
        kinds = [flag[1:] for flag in flags if flag in ("-cell_delay", "-net_delay", "-cell_check")]
        if len(sides) != 1 or len(kinds) > 1:
            raise FlowError(f"unread derate line: {line.strip()}")
        try:
            value = float(words[-1])
        except ValueError:
            raise FlowError(f"unread derate line: {line.strip()}")
        for kind in kinds or ["cell_delay", "net_delay"]:
            factors.setdefault((sides[0], kind), []).append(value)
    margins = []
    for side, sign in (("early", -1), ("late", 1)):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"no {side} {kind} derate was applied")
            margins += [sign * (value - 1.0) * 100 for value in factors[side, kind]]
    return round(min(margins), 6)


def section(text, name):
    match = re.search(rf"^@@ begin {name}\n(.*?)^@@ end {name}$", text, re.M | re.S)
    if not match:
        raise FlowError(f"the timing log has no {name} section")
    return match.group(1).strip()


def leakage_nw(text):
    header = re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$", text, re.M)
    if not header:
        raise FlowError("the power report has no column header")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text[header.end():], re.M)
    if len(totals) != 1:
        raise FlowError(f"the power report has {len(totals)} total lines, expected one")
    try:
        watts = float(totals[0][2])
    except ValueError:
        raise FlowError(f"the power report's leakage reads '{totals[0][2]}'")
    if not math.isfinite(watts) or watts <= 0:
        raise FlowError(f"the power report's leakage reads '{totals[0][2]}'")
    return watts * 1e9


def worst_corner(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    corner = min(sorted(slacks), key=lambda name: slacks[name])
    return corner, slacks[corner]


# ----------------------------------------------------------------------------
# Timing sessions
# ----------------------------------------------------------------------------

TIMING_TCL = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}

puts "@@ begin sdc"
set ::clock_tree_built 1
read_sdc {sdc}
puts "@@ end sdc"

# The SDC's port loads come after the first SPEF, which it leaves stale.
read_spef {spef}

set_timing_derate -early -cell_delay {early}
set_timing_derate -early -net_delay  {early}
set_timing_derate -late  -cell_delay {late}
set_timing_derate -late  -net_delay  {late}
write_sdc -no_timestamp {readback}

puts "@@ begin check_setup"
check_setup -verbose
puts "@@ end check_setup"

puts "@@ begin electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "@@ end electrical"

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {{slew cap}} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {{slew cap}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "@@ done"
"""

POWER_TCL = """\
read_liberty {lib}
read_db {odb}
report_power -digits 6
report_design_area
puts "@@ done"
"""


def openroad(script, log):
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=script.parent, stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text()
    errors = log_errors(text)
    if done.returncode or errors or "@@ done" not in text:
        raise FlowError(f"openroad failed on {script.name} (exit {done.returncode}), see {log}: "
                        + "; ".join(errors[:3]))
    return text


def time_corner(run, corner, lib, results):
    readback = run / f"derate_{corner}.sdc"
    script = run / f"timing_{corner}.tcl"
    script.write_text(TIMING_TCL.format(
        lib=lib, odb=results / "6_final.odb", spef=results / "6_final.spef", sdc=SDC,
        early=f"{1 - DERATE_PCT / 100:.4f}", late=f"{1 + DERATE_PCT / 100:.4f}", readback=readback))
    text = openroad(script, run / f"timing_{corner}.log")
    for name in ("sdc", "check_setup", "electrical"):
        quiet = section(text, name)
        if quiet:
            raise FlowError(f"{corner} corner, {name}: {quiet.splitlines()[0]}")
    if not readback.is_file():
        raise FlowError(f"{corner} corner wrote no constraints back")
    return worst_slack(text, "max"), worst_slack(text, "min"), derate_pct(readback.read_text())


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def flow_command(work, *targets):
    return ["make", "--no-print-directory", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", *targets]


def run_make(run, work, log_name, *targets):
    # A calling make's flags (-B, -j, -n) must not reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log = run / log_name
    with open(log, "w") as stream:
        done = subprocess.run(flow_command(work, *targets), cwd=run, env=environment,
                              stdout=stream, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode:
        raise FlowError(f"make {' '.join(targets)} exited with {done.returncode}, see {log}")
    return log.read_text()


def require(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FlowError(f"{path} is missing or empty")
    return path


def read(path):
    return require(path).read_text(errors="replace")


def check_logs(folder):
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise FlowError(f"no step logs in {folder}")
    for log in logs:
        errors = log_errors(log.read_text(errors="replace"))
        if errors:
            raise FlowError(f"{log.name}: {errors[0]}")


def main():
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    run = Path(os.environ["SIGNOFF_DIR"]).resolve()
    work = run / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow's own settings
    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "LIB_FILES"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = make_variables(run_make(run, work, "make_variables.log", *[f"print-{name}" for name in names]), names)
    results, logs, reports = (Path(settings[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))
    libs = {corner: settings[f"{corner.upper()}_LIB_FILES"].split() for corner in CORNERS}
    typical = settings["LIB_FILES"].split()
    if any(len(files) != 1 for files in [*libs.values(), typical]):
        raise FlowError(f"each corner must have one Liberty file: {libs}, typical {typical}")

    # synthesis, then the size bound
    start = time.monotonic()
    run_make(run, work, "make_synth.log", "synth")
    check_logs(logs)
    cells = synth_cells(read(reports / "synth_stat.txt"))
    if cells > MAX_CELLS:
        raise FlowError(f"synthesis gave {cells} cells, more than the {MAX_CELLS} this bench places")

    # place and route
    run_make(run, work, "make_finish.log", "finish")
    wall = time.monotonic() - start
    check_logs(logs)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        require(results / name)
    violations = route_violations(read(logs / "5_2_route.json"), read(logs / "5_2_route.log"))
    final = json.loads(read(logs / "6_report.json"))

    # timing, one corner a session
    setup, hold, derates = {}, {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner], derates[corner] = time_corner(run, corner, libs[corner][0], results)
    if len(set(derates.values())) != 1:
        raise FlowError(f"the corners were derated apart: {derates}")

    # leakage at typical
    script = run / "power.tcl"
    script.write_text(POWER_TCL.format(lib=typical[0], odb=results / "6_final.odb"))
    leakage = leakage_nw(openroad(script, run / "power.log"))

    for corner in CORNERS:
        print(f"{corner:5} setup {setup[corner]:9.3f} ns  hold {hold[corner]:7.3f} ns", file=sys.stderr)
    print(f"synthesis {cells} cells, final {final.get('finish__design__instance__count__stdcell')} cells "
          f"on a die of {final.get('finish__design__die__area')} um2, flow {wall:.0f} s", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst_corner(setup)[1]:.4f}")
    print(f"hold_slack_ns = {worst_corner(hold)[1]:.4f}")
    print(f"derate_pct = {derates[CORNERS[0]]:g}")
    print(f"leakage_nw = {leakage:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError, json.JSONDecodeError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
