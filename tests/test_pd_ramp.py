import numpy as np
import pytest

from conftest import assert_fails
from make_cases import RAMP_BIAS, RAMP_BUMP, RAMP_CAPACITANCE, RAMP_FLOOR, RAMP_SUPPLY


def test_displacement_taken_out(script):
    run = script("pd_ramp.py", "pd_ramp_fast.txt", "pd_ramp_slow.txt")
    assert run.code == 0
    assert run.names() == ["idd_ramp_na", "idd_ramp_vdd_v", "idd_total_na",
                           "rld_peak_mv", "vbn_peak_mv", "rld_ramp_na", "idd_bias_ramp_na"]
    conduction = (RAMP_FLOOR + RAMP_BUMP["peak"]) * 1e9
    assert run.figures["idd_ramp_na"] == pytest.approx(conduction, abs=2)
    assert run.figures["idd_ramp_vdd_v"] == pytest.approx(RAMP_BUMP["centre"], abs=0.01)
    # the 1 ms ramp puts 900 nA of displacement on top, and the release's edge far more
    displacement = RAMP_CAPACITANCE * RAMP_SUPPLY / 1e-3 * 1e9
    assert run.figures["idd_total_na"] == pytest.approx(conduction + displacement, abs=2)
    assert run.figures["rld_peak_mv"] == pytest.approx(1e3 * RAMP_BUMP["rld"], abs=1)
    assert run.figures["vbn_peak_mv"] == pytest.approx(1e3 * RAMP_BUMP["vbn"], abs=1)
    # RLD's bump into 1 MOhm and 120 pF, from its exact derivative on a dense grid
    time = np.linspace(0, 1e-3, 200001)
    shape = (RAMP_SUPPLY * time / 1e-3 - RAMP_BUMP["centre"]) / RAMP_BUMP["width"]
    rld = RAMP_BUMP["rld"] * np.exp(-0.5 * shape ** 2)
    slope = -rld * shape / RAMP_BUMP["width"] * RAMP_SUPPLY / 1e-3
    output = np.max(np.abs(rld / 1e6 + 120e-12 * slope)) * 1e9
    assert output > 1.5 * 1e3 * RAMP_BUMP["rld"]
    assert run.figures["rld_ramp_na"] == pytest.approx(output, rel=0.01)
    # the bias's 36 nA of displacement on the 1 ms ramp is taken out as well
    assert run.figures["idd_bias_ramp_na"] == pytest.approx(
        (RAMP_BIAS["floor"] + RAMP_BIAS["peak"]) * 1e9, abs=1)


@pytest.mark.parametrize("files", [
    ["pd_ramp_fast.txt", "pd_ramp_rate.txt"],
    ["pd_ramp_slow.txt", "pd_ramp_fast.txt"],
    ["pd_ramp_fast.txt", "pd_ramp_held.txt"],
    ["pd_ramp_fast.txt", "pd_ramp_late.txt"],
    ["pd_ramp_fast.txt", "pd_ramp_garbled.txt"],
    ["pd_ramp_fast.txt", "pd_ramp_truncated.txt"],
    ["pd_ramp_fast.txt", "pd_ramp_missing.txt"],
])
def test_bad_input_fails(script, files):
    assert_fails(script("pd_ramp.py", *files))
