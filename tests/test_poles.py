import math

import pytest

from conftest import assert_fails
import make_cases

ARGS = ["--cc", "c.xdut.x2.xcc"]


def test_design_point(script):
    # six unequal Cc units make 12 pF, the same as the nodal model's single Cc
    assert sum(make_cases.POLES_CC_UNITS) == pytest.approx(make_cases.IFPC["cc"])
    run = script("poles.py", "poles_ifpc.txt", *ARGS)
    assert run.code == 0
    assert run.names() == ["z1_mhz", "p1_mhz", "cc_pf", "gmf_over_gm1"]
    p = make_cases.IFPC
    assert run.figures["z1_mhz"] == pytest.approx(make_cases.ifpc_zero_hz() / 1e6, rel=1e-4)
    assert run.figures["p1_mhz"] == pytest.approx(p["gm13"] / p["cl"] / (2 * math.pi) / 1e6, rel=1e-4)
    assert run.figures["cc_pf"] == pytest.approx(12.0, rel=1e-6)
    assert run.figures["gmf_over_gm1"] == pytest.approx(p["n"] / 2 / (1 + p["k"]), rel=1e-4)


@pytest.mark.parametrize("name, reason", [
    ("poles_no_gm13.txt", "not printed: gm13_us"),
    ("poles_no_cc.txt", "no capacitor named c.xdut.x2.xcc"),
    ("poles_right_half_plane.txt", "not in the left half plane"),
    ("poles_no_table.txt", "0 show tables"),
    ("poles_missing.txt", "not found"),
])
def test_bad_input_fails(script, name, reason):
    run = script("poles.py", name, *ARGS)
    assert_fails(run)
    assert reason in run.stderr
