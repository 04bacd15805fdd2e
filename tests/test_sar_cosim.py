# ----------------------------------------------------------------------------
# test_sar_cosim.py  SAR library through d_cosim and its bridges
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "cosim" / "seabias_sar_cosim.so"
LOGIC = ROOT / "ip" / "seabias_logic.sp"

# RST_N rises at 2 us and the first CLK edge after it is at 2.5 us, so edge k
# falls at 1.5 + k us. PD pulses are placed between edges.
DECK = """seabias_logic through d_cosim
.include {logic}
.param vdd = 1.8
.param thr = {threshold}
.param icalen = {icalen}

vdda vdda 0 {{vdd}}
vclk clk_source 0 pulse(0 {{vdd}} 0.5u 5n 5n 495n 1u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 2u 0 2.005u {{vdd}})
rrst rst_source rst_n 1k
vpd1 pd_source pd_mid pwl(0 0 {pd_on} 0 {pd_on_edge} {{vdd}} {pd_off} {{vdd}} {pd_off_edge} 0)
vpd2 pd_mid 0 pwl(0 0 {hold_on} 0 {hold_on_edge} {{vdd}} {hold_off} {{vdd}} {hold_off_edge} 0)
rpd pd_source pd 1k
vicalen icalen_source 0 {{icalen*vdd}}
ricalen icalen_source icalen 1k

xlogic vdda 0 clk rst_n pd cmp b0 b1 b2 b3 b4 b5 half strobe done sat icalen cmppd icalon
+ seabias_logic

* stand-in comparator, high when code + HALF/2 is above the threshold
blevel level 0 v = (v(b0)>0.9) + 2*(v(b1)>0.9) + 4*(v(b2)>0.9) + 8*(v(b3)>0.9)
+ + 16*(v(b4)>0.9) + 32*(v(b5)>0.9) + 0.5*(v(half)>0.9)
bcmp cmp_raw 0 v = (v(level) > thr) * vdd
rcmp cmp_raw cmp 1k
ccmp cmp 0 10p

.control
set num_threads=1
tran 10n {stop}
meas tran first_edge when v(clk)=1.26 rise=3
meas tran done_time when v(done)=0.9 rise=1
meas tran level_done find v(level) at={check}
meas tran level_min min v(level) from={check} to={end}
meas tran level_max max v(level) from={check} to={end}
meas tran sat_end find v(sat) at={end}
meas tran half_end find v(half) at={end}
meas tran strobe_pd max v(strobe) from={pd_on_late} to={pd_off}
meas tran cmppd_pd min v(cmppd) from={pd_on_late} to={pd_off}
meas tran cmppd_search max v(cmppd) from={search} to={last_trial}
meas tran cmppd_end min v(cmppd) from={check} to={end}
meas tran icalon_search min v(icalon) from={search} to={last_trial}
meas tran icalon_end find v(icalon) at={end}
.endc
.end
"""

FIGURES = ("first_edge", "done_time", "level_done", "level_min", "level_max",
           "sat_end", "half_end", "strobe_pd", "cmppd_pd", "cmppd_search", "cmppd_end",
           "icalon_search", "icalon_end")


def simulate(folder, threshold, pd_pulse=None, library=LIBRARY, icalen=1):
    """Run the logic with a stand-in comparator and return its figures."""
    pd_on, pd_off = pd_pulse if pd_pulse else (0.5e-6, 0.8e-6)
    done_time = 32.5e-6 if pd_pulse is None else 62.5e-6
    hold_on = done_time + 3e-6
    times = {
        "pd_on": pd_on, "pd_on_edge": pd_on + 5e-9,
        "pd_on_late": pd_on + 20e-9,
        "pd_off": pd_off, "pd_off_edge": pd_off + 5e-9,
        "hold_on": hold_on, "hold_on_edge": hold_on + 5e-9,
        "hold_off": hold_on + 5e-6, "hold_off_edge": hold_on + 5.005e-6,
        "check": done_time + 1e-6, "end": hold_on + 8e-6, "stop": hold_on + 9e-6,
        "search": done_time - 28e-6, "last_trial": done_time - 1e-6,
    }
    logic = LOGIC.read_text().replace("$ROOT/build/cosim/seabias_sar_cosim.so",
                                      str(library))
    (folder / "seabias_logic.sp").write_text(logic)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    deck = DECK.format(logic="seabias_logic.sp", threshold=threshold, icalen=icalen,
                       **{name: f"{value:.9g}" for name, value in times.items()})
    (folder / "check.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    log = run.stdout + run.stderr

    # d_cosim reports a library it cannot load and lets the run go on.
    if run.returncode != 0 or "failed to load" in log:
        raise RuntimeError(f"ngspice run failed:\n{log}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
        if match is None:
            raise RuntimeError(f"{name} missing from the ngspice output:\n{log}")
        figures[name] = float(match.group(1))
    figures["done_edge"] = round((figures["done_time"] - figures["first_edge"]) / 1e-6) + 1
    return figures


@pytest.mark.parametrize("threshold, code, sat, icalen", [
    (41.6, 41, 0, 1),
    (20.3, 20, 0, 0),
    (20.7, 20, 0, 1),
    (63.7, 63, 1, 0),
    (63.3, 63, 0, 1),
    (-0.5, 0, 1, 0),
    (0.7, 0, 0, 1),
])
def test_search(tmp_path, threshold, code, sat, icalen):
    figures = simulate(tmp_path, threshold, icalen=icalen)
    assert figures["done_edge"] == 31
    assert figures["level_done"] == code + 0.5
    assert figures["level_min"] == figures["level_max"] == code + 0.5
    assert figures["half_end"] > 1.7
    assert (figures["sat_end"] > 0.9) == bool(sat)
    assert figures["cmppd_search"] < 0.1
    assert figures["cmppd_end"] > 1.7
    assert figures["icalon_search"] > 1.7
    assert (figures["icalon_end"] > 0.9) == bool(icalen)


@pytest.mark.parametrize("pd_pulse, done_edge", [
    ((12.1e-6, 12.4e-6), 41),
    ((31.8e-6, 32.1e-6), 61),
])
def test_short_power_down_restarts(tmp_path, pd_pulse, done_edge):
    figures = simulate(tmp_path, 41.6, pd_pulse)
    assert figures["done_edge"] == done_edge
    assert figures["level_min"] == figures["level_max"] == 41.5
    assert figures["strobe_pd"] < 0.1
    assert figures["cmppd_pd"] > 1.7


def test_missing_library_fails(tmp_path):
    with pytest.raises(RuntimeError):
        simulate(tmp_path, 20.3, library=tmp_path / "absent.so")
