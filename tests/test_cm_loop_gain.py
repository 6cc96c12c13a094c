import pytest

from conftest import assert_fails
from test_loop_gain import two_pole_closed_form

GRID = {("10k", "100p"): 8e3, ("10k", "400p"): 3e3, ("1meg", "100p"): 5e3, ("1meg", "400p"): 1.5e3}


@pytest.mark.parametrize("relec, cbody", [
    (["10k", "1meg"], ["100p", "400p"]),
    (["1meg", "10k"], ["400p", "100p"]),
])
def test_least_margin(script, relec, cbody):
    # the least margin comes last in one order and first in the other
    run = script("cm_loop_gain.py", "cm_grid", "--celec", "47n", "--relec", *relec, "--cbody", *cbody)
    assert run.code == 0
    margins = {}
    for (r, c), p2 in GRID.items():
        ugf, margin = two_pole_closed_form(1e5, 0.02, p2)
        assert run.figures[f"pm_47n_{r}_{c}_deg"] == pytest.approx(margin, abs=0.3)
        assert run.figures[f"fc_47n_{r}_{c}_khz"] == pytest.approx(ugf / 1e3, rel=0.005)
        margins[(r, c)] = margin
    assert run.figures["pm_least_deg"] == pytest.approx(min(margins.values()), abs=0.3)
    assert "least phase margin at 47n_1meg_400p" in run.stderr


@pytest.mark.parametrize("arguments", [
    ["--celec", "47n", "1p", "--relec", "10k", "--cbody", "100p"],
    ["--celec", "47n", "--relec", "10k;x", "--cbody", "100p"],
])
def test_bad_grid_fails(script, arguments):
    assert_fails(script("cm_loop_gain.py", "cm_grid", *arguments))
