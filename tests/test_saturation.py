# ----------------------------------------------------------------------------
# test_saturation.py  outcome of a boot from its record
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import boot
import saturation
from measure import MeasureError

VDD = 1.8


def write(path, code, done, sat):
    time = np.linspace(0, 38e-6, 381)
    columns = {"v(done)": np.where(time > 34e-6, VDD * done, 0.0), "v(sat)": np.where(time > 34e-6, VDD * sat, 0.0)}
    columns |= {f"v(xdut.b{bit})": np.full_like(time, VDD * (code >> bit & 1)) for bit in range(6)}
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows))
    return path


@pytest.mark.parametrize("code, done, sat", [(0, 1, 1), (63, 1, 0), (21, 0, 0)])
def test_outcome(tmp_path, code, done, sat):
    found = saturation.outcome(write(tmp_path / "case.txt", code, done, sat), VDD)
    assert found == {"done": done, "sat": sat, "code": code}


def test_outcome_needs_its_record(tmp_path):
    with pytest.raises(MeasureError):
        saturation.outcome(tmp_path / "missing.txt", VDD)


def test_cases_set_the_resistor():
    for case, resistance in saturation.CASES.items():
        text = boot.deck(case, {"rcal": resistance}, "header.spice", "cells.spice", "logic.sp", saturation.STOP)
        assert f".param rcal={resistance}" in text
    assert float(saturation.CASES["open"]) > 1e9
    assert float(saturation.CASES["short"].replace("m", "e-3")) < 1
