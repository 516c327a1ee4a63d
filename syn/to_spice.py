"""Write a Yosys JSON netlist of kit cells as a SPICE subcircuit, with ports connected by name."""

import argparse
import json
import re
from pathlib import Path


def cell_ports(kit_spice):
    """Port order of every kit cell, from its .subckt line."""
    ports = {}
    text = Path(kit_spice).read_text()
    for line in re.findall(r"^\.subckt\s+(.*)$", text, re.M | re.I):
        words = line.split()
        ports[words[0]] = words[1:]
    return ports


def net_name(name, index, width):
    return f"{name}{index}" if width > 1 else name


def cell_outputs(modules, cell_type):
    """Output pins of a cell type, if the netlist carries its blackbox."""
    ports = modules.get(cell_type, {}).get("ports", {})
    return {pin for pin, port in ports.items() if port.get("direction") == "output"}


def convert(netlist, top, kit_spice, supply="vdd", ground="vss", order=None):
    modules = json.loads(Path(netlist).read_text())["modules"]
    if top not in modules:
        raise SystemExit(f"to_spice: no module {top} in {netlist}")
    module = modules[top]
    ports = cell_ports(kit_spice)

    # top ports in the order the benches wire them
    names_in_order = list(module["ports"])
    if order is not None:
        if sorted(order) != sorted(names_in_order):
            raise SystemExit(f"to_spice: ports {names_in_order} of {top} do not match {order}")
        names_in_order = list(order)

    names = {0: ground, 1: supply, "0": ground, "1": supply}
    port_list = []
    for name in names_in_order:
        port = module["ports"][name]
        bits = port["bits"]
        offset = port.get("offset", 0)
        for position, bit in enumerate(bits):
            names[bit] = net_name(name, offset + position, len(bits))
            port_list.append(names[bit])

    lines = [f".subckt {top}_cells " + " ".join(port_list + [supply, ground])]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), 1):
        if cell["type"] not in ports:
            raise SystemExit(f"to_spice: {cell['type']} is not a kit cell")
        outputs = cell_outputs(modules, cell["type"])
        nodes = []
        for pin in ports[cell["type"]]:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            else:
                bits = cell["connections"].get(pin, [])

                # clock-tree dummy loads leave their output open
                if not bits and pin in outputs:
                    nodes.append(f"open{number}_{pin}")
                    continue

                if len(bits) != 1:
                    raise SystemExit(f"to_spice: pin {pin} of {instance} is not connected once")
                nodes.append(names.get(bits[0], f"net{bits[0]}"))
        lines.append(f"Xcell{number} " + " ".join(nodes) + f" {cell['type']}")
    lines.append(f".ends {top}_cells")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("top")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--ports", help="top ports in subcircuit order, separated by commas")
    args = parser.parse_args()
    order = args.ports.split(",") if args.ports else None
    text = convert(args.netlist, args.top, args.kit_spice, order=order)
    Path(args.output).write_text(f"* written by syn/to_spice.py from {args.netlist}\n" + text)
