import os

import numpy as np
import pytest

from conftest import CASES, assert_fails
import seeds
from make_cases import SEED_ERRORS_MV
from wrdata import MeasureError

ARGUMENTS = ["--bench", "cm_loop", "--corner", "ss_1v60_m20c", "--samples", "4"]


def test_meas_print_and_echo_lines():
    figures = seeds.read_figures(os.path.join(
        CASES, "seeds_good/spec/cm_loop/ss_1v60_m20c_sample_2/run.log"))
    assert figures["error_high"] == pytest.approx(2.002e-3)
    assert figures["error_low"] == pytest.approx(1.998e-3)
    assert figures["error_mv"] == pytest.approx(2.002)
    assert figures["idd"] == pytest.approx(85.5e-6)
    assert figures["rejection_db"] == pytest.approx(33.227394411)


def test_statistics_of_samples(script):
    run = script("seeds.py", "seeds_good", *ARGUMENTS, "--figure", "error_high",
                 "--scale", "1000", "--limit", "5")
    assert run.code == 0
    values = np.array(SEED_ERRORS_MV) + 2e-3
    assert run.names() == ["count", "mean", "sigma", "least", "largest", "worst", "within"]
    assert run.figures["count"] == 4
    assert run.figures["mean"] == pytest.approx(np.mean(values), abs=1e-4)
    assert run.figures["sigma"] == pytest.approx(np.std(values, ddof=1), abs=1e-4)
    assert run.figures["least"] == pytest.approx(-5.998, abs=1e-4)
    assert run.figures["largest"] == pytest.approx(5.502, abs=1e-4)
    # the largest magnitude is the negative seed, and only two lie within 5 mV
    assert run.figures["worst"] == pytest.approx(5.998, abs=1e-4)
    assert run.figures["within"] == 2


@pytest.mark.parametrize("values", [[-6.0, 2.0, 4.0], [4.0, 2.0, -6.0]])
def test_worst_in_both_orders(values):
    result = seeds.summary(values, 5.0)
    assert result["least"] == -6.0
    assert result["largest"] == 4.0
    assert result["worst"] == 6.0
    assert result["within"] == 2


@pytest.mark.parametrize("folder", ["seeds_missing", "seeds_extra", "seeds_none"])
def test_wrong_sample_set_fails(script, folder):
    assert_fails(script("seeds.py", folder, *ARGUMENTS, "--figure", "error_mv"))


def test_figure_not_printed_fails(script):
    assert_fails(script("seeds.py", "seeds_good", *ARGUMENTS, "--figure", "mirror_ratio"))


@pytest.mark.parametrize("name", ["seeds_twice.log", "seeds_garbled.log", "seeds_none.log"])
def test_bad_log_fails(name):
    with pytest.raises(MeasureError):
        seeds.read_figures(os.path.join(CASES, name))


def test_one_sample_fails():
    with pytest.raises(MeasureError):
        seeds.summary([1.0])


def test_named_log(script):
    named = script("seeds.py", "seeds_good", *ARGUMENTS, "--figure", "error_high",
                   "--scale", "1000", "--log", "run.log")
    plain = script("seeds.py", "seeds_good", *ARGUMENTS, "--figure", "error_high",
                   "--scale", "1000")
    assert named.code == 0
    assert named.figures == plain.figures


def test_named_log_missing_fails(script):
    assert_fails(script("seeds.py", "seeds_good", *ARGUMENTS, "--figure", "error_high",
                        "--log", "post.log"))
