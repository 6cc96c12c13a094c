import pytest

from conftest import assert_fails

NETLIST = ["--netlist", "saturation_cells.sp", "--cell", "rld_core"]
ARGS = ["--instance", "xdut", "--points", "3"] + NETLIST


@pytest.mark.parametrize("name, margin, where", [
    ("saturation_worst_first.txt", 50.0, "0.9 V"),
    ("saturation_worst_last.txt", 40.0, "0.95 V"),
    ("saturation_triode.txt", -69.5, "0.9 V"),
])
def test_least_margin(script, name, margin, where):
    # xm10 is a PMOS at 110 mV, which signed values would read as -110 mV, and the rld_bias
    # and xdut2 devices in triode belong to other instances
    run = script("saturation.py", name, *ARGS)
    assert run.code == 0
    assert run.names() == ["saturation_margin_mv"]
    assert run.figures["saturation_margin_mv"] == pytest.approx(margin, abs=1e-6)
    worst = run.stderr.strip().splitlines()[-1]
    assert worst == f"worst device: m.xdut.x1.xm5.msky130_fd_pr__nfet_01v8, at an input of {where}"
    # the drawn dummy x98, with every terminal on one rail, is left out and counted
    assert run.stderr.count("1 shorted dummies left out") == 3


def test_device_stuck_off_counts(script):
    # no voltage across it and none on its gate, like a dummy, but wired as a signal device
    run = script("saturation.py", "saturation_stuck_off.txt", *ARGS)
    assert run.code == 0
    assert run.figures["saturation_margin_mv"] == pytest.approx(-45.0, abs=1e-6)
    assert "worst device: m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8" in run.stderr


PD_ARGS = ["--instance", "xdut", "--points", "3", "--netlist", "saturation_cells_pd.sp",
           "--cell", "rld_core"]


def test_power_down_switches_left_out(script):
    # the inverter's PMOS is on with nothing across it, at -800 mV, and PD reaches it as OFF
    run = script("saturation.py", "saturation_switches.txt", *PD_ARGS, "--power-down", "PD")
    assert run.code == 0
    assert run.figures["saturation_margin_mv"] == pytest.approx(50.0, abs=1e-6)
    assert run.stderr.count("4 power-down switches left out") == 3


def test_power_down_switches_count_without_the_option(script):
    run = script("saturation.py", "saturation_switches.txt", *PD_ARGS)
    assert run.code == 0
    assert run.figures["saturation_margin_mv"] == pytest.approx(-800.0, abs=1e-6)
    assert "worst device: m.xdut.x2.xinvp.msky130_fd_pr__pfet_01v8" in run.stderr


def test_device_on_a_switched_net_counts(script):
    # NFF is driven by a switch gated by PD, but M14 on NFF is no switch
    run = script("saturation.py", "saturation_switches_stuck.txt", *PD_ARGS, "--power-down", "PD")
    assert run.code == 0
    assert run.figures["saturation_margin_mv"] == pytest.approx(-45.0, abs=1e-6)
    assert "worst device: m.xdut.x2.xm14_1.msky130_fd_pr__nfet_01v8" in run.stderr


@pytest.mark.parametrize("name, args, reason", [
    ("saturation_switches.txt", PD_ARGS + ["--power-down", "VBN"], "no MOSFET has its gate on vbn"),
    ("saturation_switches.txt", ARGS, "not a MOSFET of the netlist"),
    ("saturation_unparsed.txt", ARGS, "unparsed row"),
    ("saturation_cut.txt", ARGS, "has no end"),
    ("saturation_no_table.txt", ARGS, "0 show tables"),
    ("saturation_bias_only.txt", ["--instance", "xdut", "--points", "1"] + NETLIST,
     "no MOSFET under xdut"),
    ("saturation_worst_first.txt", ["--instance", "xdut", "--points", "2"] + NETLIST, "3 show tables"),
    ("saturation_missing.txt", ARGS, "not found"),
    ("saturation_worst_first.txt", ARGS[:4] + ["--netlist", "saturation_none.sp", "--cell", "rld_core"],
     "not found"),
    ("saturation_worst_first.txt", ARGS[:4] + ["--netlist", "saturation_cells_open.sp", "--cell", "rld_core"],
     "has no .ends"),
    ("saturation_worst_first.txt", ARGS[:4] + ["--netlist", "saturation_cells_no_m5.sp", "--cell", "rld_core"],
     "not a MOSFET of the netlist"),
    ("saturation_worst_first.txt", ARGS[:4] + ["--netlist", "saturation_cells.sp", "--cell", "rld_amp"],
     "no subcircuit rld_amp"),
])
def test_bad_input_fails(script, name, args, reason):
    run = script("saturation.py", name, *args)
    assert_fails(run)
    assert reason in run.stderr
