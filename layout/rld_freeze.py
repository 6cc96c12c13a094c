#!/usr/bin/env python3
"""Layout of rld_freeze, the anti-windup comparators and Cf's switch, on sky130A."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rld_core as core  # noqa: E402
from rld_loff import draw, dummy, mos, small  # noqa: E402

PORTS = ["VDD", "VSS", "SUM", "CF", "VMID", "VBN", "PD"]


def input_row():
    """Both input pairs with the switch and the small NMOS between them.

    Upper comparator, left half: dummy, ref, ref, SUM, ref, ref, dummy. The 1/2 um weak unit
    sits in the middle on a diffusion of its own, with two 2/1 um reference units on each side
    sharing their DU strip, so the four VMID units and the SUM unit share one centroid. The
    lower comparator on the right half is its mirror image about the cell's axis, with the
    roles of SUM and VMID exchanged.
    """
    def reference(drain, gate, tail, swap=False):
        if swap:
            return mos("nfet", 2, 1, 1, tail, gate, drain)
        return mos("nfet", 2, 1, 1, drain, gate, tail)

    upper_ref = reference("DU", "VMID", "TU")
    upper = [dummy(upper_ref, "TU"), upper_ref, reference("DU", "VMID", "TU", swap=True),
             mos("nfet", 1, 2, 1, "OU", "SUM", "TU"),
             reference("DU", "VMID", "TU"), reference("DU", "VMID", "TU", swap=True),
             dummy(upper_ref, "TU")]
    lower_ref = reference("DL", "SUM", "TL")
    lower = [dummy(lower_ref, "TL"), reference("DL", "SUM", "TL"),
             reference("DL", "SUM", "TL", swap=True),
             mos("nfet", 1, 2, 1, "OL", "VMID", "TL"),
             reference("DL", "SUM", "TL"), reference("DL", "SUM", "TL", swap=True),
             dummy(lower_ref, "TL")]
    control = [small("nfet", "UP", "PD", "VSS"),
               small("nfet", "VSS", "PD", "PDB"), small("nfet", "NB", "PD", "VSS"),
               small("nfet", "VBN", "PDB", "NB"),
               small("nfet", "VSS", "UP", "CLOSE"), small("nfet", "CLOSE", "LO", "VSS"),
               small("nfet", "LO", "PD", "VSS")]
    switch = [mos("nfet", 4, 0.5, 1, "SUM", "CLOSE", "CF")]
    return core.Row("input", upper + switch + control + lower, "VSS", None)


def bias_row():
    """Tails and output pull-downs off NB, 2/16 um, mirror images about the axis."""
    def long(drain, source):
        return mos("nfet", 2, 16, 1, drain, "NB", source)

    units = [long("VSS", "UP"), long("TU", "VSS"), long("VSS", "TL"), long("LO", "VSS")]
    return core.Row("bias", units, "VSS", None)


def load_row():
    """PMOS loads, 2/8 um LVT: dummy, diode, mirror on the left for the upper comparator and
    the mirror image on the right for the lower, each pair sharing its VDD strip; the
    standard-threshold PMOS at the ends, each comparator's own on its side."""
    def pmos(drain, gate, source, width=0.42, length=0.5):
        return small("pfet", drain, gate, source, width, length)

    upper_diode = mos("plvt", 2, 8, 1, "VDD", "DU", "DU")
    lower_diode = mos("plvt", 2, 8, 1, "DL", "DL", "VDD")
    loads = [dummy(upper_diode, "DU"), upper_diode, mos("plvt", 2, 8, 1, "OU", "DU", "VDD"),
             mos("plvt", 2, 8, 1, "VDD", "DL", "OL"), lower_diode, dummy(lower_diode, "DL")]
    upper = [pmos("VDD", "PDB", "TU"), pmos("DU", "PDB", "VDD"),
             pmos("UP", "OU", "VDD", 1, 1),
             pmos("OU", "PDB", "VDD"),
             pmos("VDD", "PD", "PDB", 0.84), pmos("NOR", "UP", "VDD", 0.84),
             pmos("CLOSE", "LO", "NOR", 0.84)]
    lower = [pmos("VDD", "OL", "LO", 1, 1), pmos("OL", "PDB", "VDD"),
             pmos("VDD", "PDB", "TL"), pmos("DL", "PDB", "VDD")]
    return core.Row("load", upper + loads + lower, "VDD", "VDD")


def main():
    return draw("rld_freeze", [input_row(), bias_row(), load_row()], PORTS)


if __name__ == "__main__":
    sys.exit(main())
