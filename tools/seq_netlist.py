#!/usr/bin/env python3
"""Write a Yosys gate-level JSON netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

POWER_PINS = {"VDD", "VSS"}


class NetlistError(Exception):
    pass


def default_kit_spice():
    root = os.environ.get("PDK_ROOT", "")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_kit_ports(path):
    """Return {cell name: [pins in .subckt order]} from a SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE library not found: {path}")

    # Join continuation lines first, so a long port list is read whole.
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def read_module(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from None
    modules = design.get("modules", {})
    if top not in modules:
        raise NetlistError(f"module {top} not found in {path}")
    return modules[top]


def spice_name(name):
    """Make a name SPICE can read, keeping clear of node 0 and gnd."""
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if not name or name[0].isdigit() or name.lower() == "gnd":
        name = "n" + name
    return name


def port_name(name):
    """Name a port bit for SPICE: a bus bit such as WADDR[3] becomes WADDR_3."""
    return spice_name(re.sub(r"\[(\d+)\]$", r"_\1", name))


def name_nets(module):
    """Map each bit number to a net name: ports first, then public wires, then n<bit>."""
    names = {}
    taken = set()

    def claim(bit, wanted):
        if bit in names or isinstance(bit, str):
            return
        name = wanted
        suffix = 1
        while name.lower() in taken:
            name = f"{wanted}_{suffix}"
            suffix += 1
        names[bit] = name
        taken.add(name.lower())

    for port, info in module["ports"].items():
        if len(info["bits"]) != 1:
            raise NetlistError(f"port {port} is {len(info['bits'])} bits wide, split it first (splitnets -ports)")
        if info["bits"][0] in names:
            raise NetlistError(f"port {port} is wired straight to port {names[info['bits'][0]]}, insert a buffer (insbuf)")
        claim(info["bits"][0], port_name(port))

    public = sorted((name, info) for name, info in module["netnames"].items() if not info.get("hide_name"))
    for name, info in public:
        for index, bit in enumerate(info["bits"]):
            label = spice_name(name if len(info["bits"]) == 1 else f"{name}_{index}")
            claim(bit, label)

    for info in module["netnames"].values():
        for bit in info["bits"]:
            claim(bit, f"n{bit}")
    return names, taken


def map_cell(instance, cell, kit_ports, net_names, taken, supply, ground):
    """Return the nets of one cell instance in the kit's .subckt port order."""
    kind = cell["type"]
    if kind not in kit_ports:
        raise NetlistError(f"cell {kind} (instance {instance}) is not in the kit SPICE library")
    pins = kit_ports[kind]
    connections = cell.get("connections", {})
    directions = cell.get("port_directions", {})

    for pin in connections:
        if pin not in pins:
            raise NetlistError(f"pin {pin} of {kind} (instance {instance}) has no match in the kit's .subckt {kind}")

    nets = []
    for pin in pins:
        if pin in POWER_PINS and pin not in connections:
            nets.append(supply if pin == "VDD" else ground)
            continue
        bits = connections.get(pin)
        if not bits:
            if directions.get(pin) != "output":
                raise NetlistError(f"input pin {pin} of {kind} (instance {instance}) is not connected")
            name = f"{instance}_{pin}_open"
            while name.lower() in taken:
                name += "_"
            taken.add(name.lower())
            nets.append(name)
            continue
        if len(bits) != 1:
            raise NetlistError(f"pin {pin} of {kind} (instance {instance}) is {len(bits)} bits wide")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(
                f"pin {pin} of {kind} (instance {instance}) is tied to constant {bit!r}, map constants to tie cells (hilomap)"
            )
        nets.append(net_names[bit])
    return nets


def write_subckt(module, top, kit_ports, ports=None, supply="VDDL", ground="VSS", source="", script="tools/seq_netlist.py"):
    module_ports = [port_name(port) for port in module["ports"]]
    if ports is None:
        ports = module_ports
    if sorted(ports) != sorted(module_ports):
        raise NetlistError(f"port list {' '.join(ports)} does not match module ports {' '.join(module_ports)}")

    net_names, taken = name_nets(module)
    for rail in (supply, ground):
        if rail.lower() in taken:
            raise NetlistError(f"net name {rail} is already used in {top}")
        taken.add(rail.lower())

    lines = [
        f"* Generated by {script}{' from ' + source if source else ''}. Do not edit.",
        f".subckt {top} {' '.join(ports)} {supply} {ground}",
    ]
    used = set()
    for name in sorted(module["cells"], key=lambda name: (len(name), name)):
        cell = module["cells"][name]
        instance = "X" + spice_name(name)
        while instance.lower() in used:
            instance += "_"
        used.add(instance.lower())
        nets = map_cell(instance, cell, kit_ports, net_names, taken, supply, ground)
        lines.append(f"{instance} {' '.join(nets)} {cell['type']}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="seq")
    parser.add_argument("--ports", nargs="+", help="subcircuit port order (default: module order)")
    parser.add_argument("--supply", default="VDDL")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--kit-spice", default=None, help="kit standard-cell SPICE library")
    args = parser.parse_args(argv)

    try:
        kit_ports = read_kit_ports(args.kit_spice or default_kit_spice())
        module = read_module(args.netlist, args.top)
        text = write_subckt(module, args.top, kit_ports, args.ports, args.supply, args.ground, source=args.netlist)
    except NetlistError as error:
        print(f"seq_netlist: error: {error}", file=sys.stderr)
        return 1

    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
