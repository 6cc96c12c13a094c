import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

SYMBOL = os.path.join(ROOT, "xschem", "rld_driver.sym")
SCHEMATIC = os.path.join(CASES, "rld_driver_place.sch")
NETLIST = os.path.join(ROOT, "ip", "rld_driver.sp")


def subckt_ports():
    with open(NETLIST, encoding="ascii") as handle:
        for line in handle:
            fields = line.split()
            if fields[:2] == [".subckt", "rld_driver"]:
                return fields[2:]
    pytest.fail(f"{NETLIST}: no .subckt rld_driver line")


def symbol_pins(path):
    with open(path, encoding="ascii") as handle:
        return re.findall(r"^B 5 .*\{name=(\w+) ", handle.read(), re.MULTILINE)


def netlist(tmp_path, library):
    """Netlist the placing schematic with xschem in batch mode and return its lines."""
    xschem = shutil.which("xschem")
    if xschem is None:
        pytest.fail("xschem is not on PATH")

    # xschem can exit without a netlist where HOME has no .xschem folder
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    out = tmp_path / "out"
    out.mkdir()
    completed = subprocess.run(
        [xschem, "-q", "-x", "-r", "-n", "-s", "-o", str(out),
         "--tcl", f"append XSCHEM_LIBRARY_PATH :{library}", SCHEMATIC],
        cwd=tmp_path, env=dict(os.environ, HOME=str(home)), stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=120)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    path = out / "rld_driver_place.spice"
    assert path.exists(), completed.stdout + completed.stderr
    return path.read_text(encoding="ascii").splitlines()


def instance(lines):
    found = [line for line in lines if line.startswith("xrld ")]
    assert len(found) == 1, lines
    return found[0].split()


def test_symbol_pins_in_subckt_order():
    assert symbol_pins(SYMBOL) == subckt_ports() == ["VDD", "VSS", "ELA", "ERA", "RLD", "VMID", "PD", "LOFF"]


def test_placed_symbol_netlists_in_subckt_order(tmp_path):
    lines = netlist(tmp_path, os.path.join(ROOT, "xschem"))
    expected = ["xrld"] + [f"net_{port.lower()}" for port in subckt_ports()] + ["rld_driver"]
    assert instance(lines) == expected
    assert f".include {os.path.realpath(NETLIST)}" in [line.strip() for line in lines]


def test_swapped_pin_names_change_the_line(tmp_path):
    # RLD and VMID named on each other's pins
    library = tmp_path / "swapped"
    library.mkdir()
    text = open(SYMBOL, encoding="ascii").read()
    text = text.replace("{name=RLD ", "{name=TEMP ").replace("{name=VMID ", "{name=RLD ")
    text = text.replace("{name=TEMP ", "{name=VMID ")
    text = text.replace("[file dirname [abs_sym_path rld_driver.sym]]/../ip", os.path.join(ROOT, "ip"))
    (library / "rld_driver.sym").write_text(text, encoding="ascii")
    words = instance(netlist(tmp_path, str(library)))
    assert words[5:7] == ["net_vmid", "net_rld"]
