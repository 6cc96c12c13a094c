#!/usr/bin/env python3
"""Least VDS - VDSAT over every MOSFET of one instance, from `show m : vds vgs vdsat` tables in a run log."""

import argparse
import sys

from showlog import read_lines, show_tables
from wrdata import MeasureError, run

KIT_MOSFET = "sky130_fd_pr__"


def read_subcircuits(lines):
    """{subcircuit: (ports, [(instance, nets, model)])} of every X line, continuation lines
    joined."""
    joined = []
    for line in lines:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())

    subcircuits = {}
    current = None
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise MeasureError(f"netlist: unexpected line {line!r}")
            current = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            subcircuits[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise MeasureError("netlist: .ends outside a subcircuit")
            current = None
        elif keyword.startswith("x") and current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasureError(f"netlist: unparsed instance {line!r}")
            subcircuits[current][1].append(
                (keyword, [n.lower() for n in nodes[:-1]], nodes[-1].lower()))
    if current is not None:
        raise MeasureError(f"netlist: subcircuit {current} has no .ends")
    return subcircuits


def core_mosfets(subcircuits, cell):
    """{instance path below the cell: (drain, gate, source, polarity)} of every kit MOSFET,
    through the hierarchy, with each net named as seen from the cell: its own nets by name,
    a subcircuit's inner nets by their path."""
    if cell.lower() not in subcircuits:
        raise MeasureError(f"netlist: no subcircuit {cell}")
    found = {}

    def walk(name, prefix, outer, depth):
        if depth > 20:
            raise MeasureError(f"netlist: {name} nests too deep")
        for instance, nets, model in subcircuits[name][1]:
            path = prefix + instance
            nets = [outer.get(net, prefix + net) for net in nets]
            if model.startswith(KIT_MOSFET) and "fet" in model:
                if len(nets) != 4:
                    raise MeasureError(f"netlist: {path} has {len(nets)} terminals")
                found[path] = (*nets[:3], "p" if "pfet" in model else "n")
            elif model in subcircuits:
                ports = subcircuits[model][0]
                if len(ports) != len(nets):
                    raise MeasureError(f"netlist: {path} has {len(nets)} nets for the "
                                       f"{len(ports)} ports of {model}")
                walk(model, path + ".", dict(zip(ports, nets)), depth + 1)
            elif not model.startswith(KIT_MOSFET):
                raise MeasureError(f"netlist: {path} instantiates unknown {model}")

    top_ports = subcircuits[cell.lower()][0]
    walk(cell.lower(), "", {port: port for port in top_ports}, 0)
    return found


def power_down_switches(mosfets, port):
    """Paths of the MOSFETs gated by the cell's power-down input or by its inverter, whose
    output is a net that both a PMOS and an NMOS gated by the input drive."""
    if port is None:
        return set()
    port = port.lower()
    gated = [values for values in mosfets.values() if values[1] == port]
    if not gated:
        raise MeasureError(f"netlist: no MOSFET has its gate on {port}")
    inverted = {drain for drain, _, _, polarity in gated if polarity == "p"} & \
        {drain for drain, _, _, polarity in gated if polarity == "n"}
    return {path for path, values in mosfets.items() if values[1] in inverted | {port}}


def device_margins(table, instance, mosfets, switches=frozenset()):
    """(margin in volts, device) for every MOSFET under the instance, magnitudes throughout,
    and the counts of dummies and power-down switches left out."""
    prefix = f"m.{instance.lower()}."
    margins = []
    dummies = 0
    skipped = 0
    for device, values in table.items():
        if not device.startswith(prefix):
            continue
        if "vds" not in values or "vdsat" not in values or "vgs" not in values:
            raise MeasureError(f"{device}: no vds, vgs or vdsat in the table")
        path = device[len(prefix):].rsplit(".", 1)[0]
        if path not in mosfets:
            raise MeasureError(f"{device}: not a MOSFET of the netlist")

        # A drawn dummy has gate, drain and source on one net, so it has no margin to keep.
        # It is told by its wiring, never by its voltages, so a device stuck off still counts.
        drain, gate, source, _ = mosfets[path]
        if drain == gate == source:
            dummies += 1
            continue

        # Power-down switches and their inverter sit fully on or fully off while the
        # amplifier runs, so they are left out by their gate's wiring in the same way.
        if path in switches:
            skipped += 1
            continue
        margins.append((abs(values["vds"]) - abs(values["vdsat"]), device))
    return margins, dummies, skipped


def measure_log(path, instance, points, netlist, cell, power_down=None):
    mosfets = core_mosfets(read_subcircuits(read_lines(netlist)), cell)
    switches = power_down_switches(mosfets, power_down)
    try:
        tables = show_tables(read_lines(path))
        if len(tables) != points:
            raise MeasureError(f"{len(tables)} show tables, expected {points}")
        worst = []
        for label, table in tables:
            margins, dummies, skipped = device_margins(table, instance, mosfets, switches)
            if not margins:
                raise MeasureError(f"table {label!r} lists no MOSFET under {instance}")
            margin, device = min(margins)
            note = f", {skipped} power-down switches left out" if power_down else ""
            print(f"{label}: least margin {margin * 1e3:.1f} mV in {device}, "
                  f"{dummies} shorted dummies left out{note}", file=sys.stderr)
            worst.append((margin, device, label))
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}")

    margin, device, label = min(worst)
    print(f"worst device: {device}, {label}", file=sys.stderr)
    return [("saturation_margin_mv", margin * 1e3)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--instance", required=True, help="instance name of the cell, e.g. xdut")
    parser.add_argument("--points", type=int, required=True,
                        help="number of operating points, one table each")
    parser.add_argument("--netlist", required=True, help="the cells' netlist, to tell drawn dummies")
    parser.add_argument("--cell", required=True, help="subcircuit of the instance, e.g. rld_core")
    parser.add_argument("--power-down", help="the cell's power-down input, e.g. PD; the MOSFETs "
                        "gated by it or by its inverter are left out")
    args = parser.parse_args(argv)
    return run(lambda: measure_log(args.log, args.instance, args.points, args.netlist, args.cell,
                                   args.power_down))


if __name__ == "__main__":
    sys.exit(main())
