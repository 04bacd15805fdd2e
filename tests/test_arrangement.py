# ----------------------------------------------------------------------------
# test_arrangement.py  matched arrangements of the drawn blocks
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

import arrangement
from arrangement import ArrangementError

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds"
IP = ROOT / "ip"
CASES = ROOT / "tests" / "cases" / "arrangement"
FAULT = ROOT / "tests" / "faults" / "dac_bit0_off_centre.patch"

# DAC unit L, um
UNIT_L = 8.0


@pytest.fixture(scope="module")
def drawn():
    return {block: arrangement.extract(GDS / f"{block}.gds") for block in arrangement.JUDGES}


@pytest.fixture(scope="module")
def schematics():
    return {block: arrangement.read_schematic(IP / f"{block}.sp", block) for block in arrangement.JUDGES}


def judge(block, drawn, schematics, fingers=None, strips=None, leaves=None):
    own_fingers, own_strips = drawn[block]
    return arrangement.JUDGES[block](own_fingers if fingers is None else fingers,
                                     own_strips if strips is None else strips,
                                     schematics[block] if leaves is None else leaves)


def dac_grid(fingers):
    units = arrangement.island_units([f for f in fingers if f.kind == "nfet_01v8" and f.l == UNIT_L])
    return arrangement.Grid(units, "test")


def swap(fingers, first, second):
    """Fingers with two units exchanged in place."""
    a, b = set(first.fingers), set(second.fingers)
    dx, dy = second.x - first.x, second.y - first.y
    moved = []
    for finger in fingers:
        if finger in a:
            finger = replace(finger, x=finger.x + dx, y=finger.y + dy)
        elif finger in b:
            finger = replace(finger, x=finger.x - dx, y=finger.y - dy)
        moved.append(finger)
    return moved


def without(fingers, unit):
    return [f for f in fingers if f not in unit.fingers]

# ----------------------------------------------------------------------------
# Drawn blocks
# ----------------------------------------------------------------------------


def test_drawn_blocks_hold_their_arrangements(drawn, schematics):
    for block in arrangement.JUDGES:
        report = judge(block, drawn, schematics)
        assert report.failures == [], block


def test_drawn_figures(drawn, schematics):
    dac = judge("seabias_dac", drawn, schematics).figures
    assert dac["sites"] == (7, 41)
    assert dac["dummies"] == 94
    assert dac["ring sites"] == 92
    assert dac["B0 site"] == (0, 0)
    assert dac["half cell sites"] == [(0, -1), (0, 1)]
    assert dac["largest offset um"] < arrangement.TOLERANCE

    mirror = judge("seabias_mirror", drawn, schematics).figures
    assert mirror["unit order"] == "IREP IREP IREP IOUT1 IOUT2 IT ICAL IOUT3 IOUT4 IREP IREP IREP"
    assert mirror["cascode order"] == mirror["unit order"]
    assert mirror["dummy positions"] == [0, 13]

    reference = judge("seabias_ref", drawn, schematics).figures
    assert reference["MN1 site"] == (0, 0)
    assert reference["PMOS units"] == 16
    assert reference["PMOS dummy positions"] == [0, 17]
    assert reference["strips"] == 51
    assert reference["strip widths um"] == [0.69]
    assert reference["strip chains"] == [(8, "VR-VSSA"), (41, "VSSA-X")]

# ----------------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("step", [(0, 1), (0, -1), (1, 0), (-1, 0)])
def test_bit0_one_site_off(drawn, schematics, step):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    moved = swap(fingers, grid.sites[(0, 0)], grid.sites[step])
    report = judge("seabias_dac", drawn, schematics, fingers=moved)

    dx, dy = report.figures["B0 offset um"]
    assert dx == pytest.approx(step[1] * grid.pitch[0], abs=1e-6)
    assert dy == pytest.approx(step[0] * grid.pitch[1], abs=1e-6)
    assert report.figures["B0 site"] == step
    assert any(failure.startswith("B0: unit at site") for failure in report.failures)
    assert report.figures["largest offset in"] == "B0"


def test_base_unit_one_row_off(drawn, schematics):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    base = next(site for site, unit in grid.sites.items() if unit.drain == "IT" and site[0] > 0)
    below = (base[0] - 1, base[1])
    other = grid.sites[below].drain
    moved = swap(fingers, grid.sites[base], grid.sites[below])
    report = judge("seabias_dac", drawn, schematics, fingers=moved)

    dx, dy = report.figures["base offset um"]
    assert dx == pytest.approx(0, abs=1e-6)
    assert dy == pytest.approx(-grid.pitch[1] / 48, abs=1e-6)
    assert any(failure.startswith("base: centroid") for failure in report.failures)
    if other != "IT":
        assert any(failure.startswith("base: sites") for failure in report.failures)


def test_half_cell_device_one_row_off(drawn, schematics):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    report = judge("seabias_dac", drawn, schematics, fingers=swap(fingers, grid.sites[(0, -1)], grid.sites[(-1, -1)]))
    assert report.figures["half cell sites"] == [(-1, -1), (0, 1)]
    assert report.figures["half cell offset um"] == pytest.approx((0, -grid.pitch[1] / 2), abs=1e-6)
    assert "half cell: devices at sites [(-1, -1), (0, 1)], not either side of the centre" in report.failures
    assert report.figures["B0 site"] == (0, 0)


def test_missing_unit_is_a_count_error(drawn, schematics):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    unit = next(u for u in grid.sites.values() if u.drain not in ("IR", "IT", "VSSA")
                and arrangement.code_input(u.drain, [(f.gate, (f.left, f.right)) for f in fingers]) == "B3")
    with pytest.raises(ArrangementError, match="units of B3: 7 drawn, the schematic has 8"):
        judge("seabias_dac", drawn, schematics, fingers=without(fingers, unit))


def test_schematic_count_differs(drawn, schematics):
    leaves = [replace(leaf, m=2) if leaf.name == "XU0.XM" else leaf for leaf in schematics["seabias_dac"]]
    with pytest.raises(ArrangementError, match="units of B0: 1 drawn, the schematic has 2"):
        judge("seabias_dac", drawn, schematics, leaves=leaves)


def test_missing_dummy_breaks_the_grid(drawn, schematics):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    with pytest.raises(ArrangementError, match="286 units on a 41 by 7 grid"):
        judge("seabias_dac", drawn, schematics, fingers=without(fingers, grid.sites[(20, 3)]))


def test_loose_dummy_and_turned_unit(drawn, schematics):
    fingers = drawn["seabias_dac"][0]
    grid = dac_grid(fingers)
    dummy, unit = grid.sites[(-20, 0)], grid.sites[(5, 1)]
    changed = []
    for finger in fingers:
        if finger in dummy.fingers:
            finger = replace(finger, left="$1" if finger.left == "VSSA" and finger.x > dummy.x else finger.left,
                             right="$1" if finger.right == "VSSA" and finger.x < dummy.x else finger.right)
        elif finger in unit.fingers:
            finger = replace(finger, head="bottom")
        changed.append(finger)
    report = judge("seabias_dac", drawn, schematics, fingers=changed)
    assert report.figures["unit shapes"] == 2
    assert "dummies not tied to VSSA at [(-20, 0)]" in report.failures

# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------


def mirror_parts(fingers):
    row = [f for f in fingers if f.kind == "pfet_01v8" and math.isclose(f.l, 2.7)]
    gates = arrangement.MIRROR_CASCODE_GATES
    cascodes = sorted((f for f in fingers if f.gate in gates and math.isclose(f.l, 0.5)
                       and f.left not in gates and f.right not in gates), key=lambda f: f.x)
    units = arrangement.row_units(row, "VDDA")
    pairs = [arrangement.Unit(tuple(cascodes[k:k + 2]), "", "", "") for k in range(0, len(cascodes), 2)]
    return units, pairs


def test_input_moved_to_the_end(drawn, schematics):
    fingers = drawn["seabias_mirror"][0]
    units, cascodes = mirror_parts(fingers)
    moved = swap(swap(fingers, units[6], units[12]), cascodes[5], cascodes[11])
    report = judge("seabias_mirror", drawn, schematics, fingers=moved)
    assert report.figures["unit order"].split()[-1] == "IT"
    assert report.figures["unit order"] == report.figures["cascode order"]
    assert any(failure.startswith("ICAL and IOUT1 to IOUT4 are not one block") for failure in report.failures)


def test_cascodes_out_of_order(drawn, schematics):
    fingers = drawn["seabias_mirror"][0]
    _, cascodes = mirror_parts(fingers)
    report = judge("seabias_mirror", drawn, schematics, fingers=swap(fingers, cascodes[3], cascodes[4]))
    assert report.figures["cascode order"].split()[3:5] == ["IOUT2", "IOUT1"]
    assert "the cascodes are not in the order of their units" in report.failures


def test_mirror_without_end_dummy(drawn, schematics):
    fingers = drawn["seabias_mirror"][0]
    units, _ = mirror_parts(fingers)
    report = judge("seabias_mirror", drawn, schematics, fingers=without(fingers, units[-1]))
    assert report.figures["dummy positions"] == [0]
    assert "the unit row has no dummy at each end" in report.failures


def test_mirror_count_differs(drawn, schematics):
    fingers = drawn["seabias_mirror"][0]
    units, cascodes = mirror_parts(fingers)
    with pytest.raises(ArrangementError, match="mirror units of IREP: 5 drawn, the schematic has 6"):
        judge("seabias_mirror", drawn, schematics, fingers=without(without(fingers, units[1]), cascodes[0]))

# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------


def reference_grid(fingers):
    array = [f for f in fingers if f.kind == "nfet_01v8" and f.l == 2.0 and f.gate != "VSSA"
             and (f.gate in (f.left, f.right) or "VSSA" not in (f.left, f.right))]
    units = arrangement.island_units([f for f in array if f.gate == next(g.gate for g in array
                                                                         if g.gate in (g.left, g.right))])
    return arrangement.Grid(units, "test")


@pytest.mark.parametrize("corner", [(-1, -1), (1, 1), (-1, 1)])
def test_mn1_in_a_corner(drawn, schematics, corner):
    fingers = drawn["seabias_ref"][0]
    grid = reference_grid(fingers)
    report = judge("seabias_ref", drawn, schematics, fingers=swap(fingers, grid.sites[(0, 0)], grid.sites[corner]))
    dx, dy = report.figures["MN2 offset um"]
    assert dx == pytest.approx(-corner[1] * 9 / 8 * grid.pitch[0], abs=1e-6)
    assert dy == pytest.approx(-corner[0] * 9 / 8 * grid.pitch[1], abs=1e-6)
    assert f"MN1 at site {corner}, not at the centre" in report.failures


def test_strips_of_unequal_width_or_out_of_line(drawn, schematics):
    strips = sorted(drawn["seabias_ref"][1], key=lambda s: s.x)
    wide = [replace(s, w=s.w * 2) if k == 20 else s for k, s in enumerate(strips)]
    report = judge("seabias_ref", drawn, schematics, strips=wide)
    assert report.figures["strip widths um"] == [0.69, 1.38]
    assert any(failure.startswith("strips of widths") for failure in report.failures)

    raised = [replace(s, y=s.y + 1.0) if k == 20 else s for k, s in enumerate(strips)]
    report = judge("seabias_ref", drawn, schematics, strips=raised)
    assert "the strips are not side by side at one pitch" in report.failures


def test_strip_bank_without_dummy(drawn, schematics):
    strips = sorted(drawn["seabias_ref"][1], key=lambda s: s.x)
    report = judge("seabias_ref", drawn, schematics, strips=strips[1:])
    assert "the strip bank has no dummy at each end" in report.failures


def test_r2_strip_count_differs(drawn, schematics):
    strips = sorted(drawn["seabias_ref"][1], key=lambda s: s.x)
    shorted = [replace(s, ends=(s.ends[0], s.ends[0])) if k == 30 else s for k, s in enumerate(strips)]
    with pytest.raises(ArrangementError, match="strip chains"):
        judge("seabias_ref", drawn, schematics, strips=shorted)

# ----------------------------------------------------------------------------
# Worst offset
# ----------------------------------------------------------------------------


def test_worst_offset_in_both_orders():
    small, large = (0.0, 0.5), (-3.0, 4.0)
    assert arrangement.worst({"B1": small, "B2": large}) == ("B2", pytest.approx(5.0))
    assert arrangement.worst({"B2": large, "B1": small}) == ("B2", pytest.approx(5.0))
    assert arrangement.worst({"B1": (0.2, 0.0), "B2": (-0.3, 0.0)})[0] == "B2"
    with pytest.raises(ArrangementError):
        arrangement.worst({})

# ----------------------------------------------------------------------------
# Inputs that cannot be read
# ----------------------------------------------------------------------------


def test_missing_files(tmp_path):
    with pytest.raises(ArrangementError, match="no such layout"):
        arrangement.check_block("seabias_dac", tmp_path / "seabias_dac.gds", IP / "seabias_dac.sp")
    with pytest.raises(ArrangementError, match="no such schematic"):
        arrangement.read_schematic(tmp_path / "seabias_dac.sp", "seabias_dac")


def test_garbled_schematics():
    with pytest.raises(ArrangementError, match="cannot read 'units of bit 0 follow'"):
        arrangement.read_schematic(CASES / "garbled.sp", "seabias_dac")
    with pytest.raises(ArrangementError, match="no usable w"):
        arrangement.read_schematic(CASES / "no_width.sp", "seabias_dac")
    with pytest.raises(ArrangementError, match="no subcircuit seabias_ota"):
        arrangement.read_schematic(IP / "seabias_dac.sp", "seabias_ota")


def stripped(tmp_path, layer):
    """A copy of the mirror's GDS with one layer and datatype emptied."""
    layout = db.Layout()
    layout.read(str(GDS / "seabias_mirror.gds"))
    layout.clear_layer(layout.find_layer(*layer))
    path = tmp_path / "seabias_mirror.gds"
    layout.write(str(path))
    return path


def test_missing_layer(tmp_path):
    with pytest.raises(ArrangementError, match="no shapes on met2"):
        arrangement.extract(stripped(tmp_path, arrangement.LAYERS["met2"]))


def test_unlabelled_nets(tmp_path):
    path = stripped(tmp_path, arrangement.PINS["met3"])
    with pytest.raises(ArrangementError, match="no net labelled IT, IBMIR, VDDA"):
        arrangement.check_block("seabias_mirror", path, IP / "seabias_mirror.sp")


def test_garbled_gds(tmp_path):
    path = tmp_path / "seabias_dac.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ArrangementError, match="cannot read"):
        arrangement.extract(path)

# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------


def test_bit0_off_centre_patch(tmp_path, drawn, schematics):
    assert FAULT.read_text().startswith("Deliberate test bug")
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "seabias_core.py", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=tmp_path, check=True)
    subprocess.run([sys.executable, "layout/seabias_core.py", "gds", "seabias_dac"], cwd=tmp_path, check=True,
                   capture_output=True)

    report = arrangement.check_block("seabias_dac", tmp_path / "gds" / "seabias_dac.gds", IP / "seabias_dac.sp")
    pitch = report.figures["pitch um"]
    assert report.figures["B0 site"] == (1, -1)
    assert report.figures["B0 offset um"] == pytest.approx((-pitch[0], pitch[1]), abs=1e-6)
    assert report.figures["largest offset um"] == pytest.approx(math.hypot(*pitch), abs=1e-6)
    assert "B0: unit at site (1, -1), not at the centre site" in report.failures
    assert judge("seabias_dac", drawn, schematics).failures == []
