#!/usr/bin/env python3
"""Wrap Yosys's write_spice netlist of bgr_ctrl in one subcircuit with supply pins."""

import argparse
import os
import pathlib
import re
import sys

# subcircuit port, Yosys net name
PORTS = (
    [(f"TRIM{k}", f"trim_{k}_") for k in range(7)]
    + [("RANGE", "range_sel"), ("LOAD", "load"), ("RST_N", "rst_n"), ("POR_N", "por_n")]
    + [(f"TH{k}", f"th_{k}_") for k in range(7)]
    + [(f"BN{k}", f"bn_{k}_") for k in range(4)]
    + [("RNG", "rng")]
)
SUPPLIES = ("VDDD", "VSS")

# write_spice's names for constant nets, should a constant survive hilomap
CONSTANTS = {"vdd": "VDDD", "vss": "VSS"}

KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class NetlistError(Exception):
    pass


def kit_ports(path):
    """Logic ports of every kit cell, in subcircuit order, with VDD and VSS checked last."""
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
            if [p.upper() for p in ports[-2:]] != ["VDD", "VSS"]:
                raise NetlistError(f"{path}: {name} does not end in VDD VSS")
            cells[name] = ports[:-2]
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def net_name(net, ports):
    if net in ports:
        return ports[net]
    if net.lower() in CONSTANTS:
        return CONSTANTS[net.lower()]
    if re.fullmatch(r"\d+", net):
        return f"n{net}"
    if net.upper() in {p for p, _ in PORTS} | set(SUPPLIES):
        raise NetlistError(f"internal net {net} collides with a port name")
    return net


def convert(text, cells):
    ports = {yosys: port for port, yosys in PORTS}
    seen = set()
    instances = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if not words[0].upper().startswith("X"):
            raise NetlistError(f"line {number}: cannot place element {words[0]}")
        cell, nets = words[-1], words[1:-1]
        if cell not in cells:
            raise NetlistError(f"line {number}: {cell} is not a kit standard cell")
        if len(nets) != len(cells[cell]):
            raise NetlistError(f"line {number}: {cell} takes {len(cells[cell])} logic pins "
                               f"({' '.join(cells[cell])}), got {len(nets)}")
        renamed = [net_name(net, ports) for net in nets]
        seen.update(renamed)
        instances.append(f"X{words[0][1:]} {' '.join(renamed)} {' '.join(SUPPLIES)} {cell}")
    if not instances:
        raise NetlistError("no cell instances")
    missing = [port for port, _ in PORTS if port not in seen]
    if missing:
        raise NetlistError(f"ports not connected to any cell: {' '.join(missing)}")
    header = f".subckt bgr_ctrl {' '.join(port for port, _ in PORTS)} {' '.join(SUPPLIES)}"
    return "\n".join(["* bgr_ctrl gates from Yosys with supply pins", header]
                     + instances + [".ends bgr_ctrl"]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("yosys_spice", type=pathlib.Path)
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--cells", type=pathlib.Path,
                        help="kit standard-cell SPICE, default from PDK_ROOT")
    args = parser.parse_args()
    try:
        cells_path = args.cells
        if cells_path is None:
            if "PDK_ROOT" not in os.environ:
                raise NetlistError("PDK_ROOT is not set and no --cells given")
            cells_path = pathlib.Path(os.environ["PDK_ROOT"]) / KIT_CELLS
        netlist = convert(args.yosys_spice.read_text(), kit_ports(cells_path))
    except (NetlistError, OSError) as error:
        print(f"ctrl_netlist: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(netlist)
    return 0


if __name__ == "__main__":
    sys.exit(main())
