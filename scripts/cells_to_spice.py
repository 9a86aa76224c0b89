#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

Usage: cells_to_spice.py NETLIST.json TOP OUT.spice

Each cell takes its pin order from the kit's SPICE library. The cells' supply pins go to
the subcircuit's VDD and VSS ports, which follow the module's own ports.
"""

import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_pin_orders(path):
    orders = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def net_names(module):
    """Bit number to net name, preferring public names and ports."""
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0])):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                label = name if len(bits) == 1 else f"{name}[{index}]"
                label = re.sub(r"[^A-Za-z0-9_]", "_", label.lstrip("\\$")).strip("_")
                names[bit] = label if label[:1].isalpha() else f"n{label or bit}"
    return names


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: cells_to_spice.py NETLIST.json TOP OUT.spice")
    source, top, target = Path(argv[1]), argv[2], Path(argv[3])
    orders = kit_pin_orders(Path(os.environ["PDK_ROOT"]) / KIT_SPICE)
    module = json.loads(source.read_text())["modules"][top]
    names = net_names(module)

    ports = []
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            sys.exit(f"port {name} is a bus; the channel top expects single-bit ports")
        ports.append(names[port["bits"][0]])

    lines = [f"* {top}: sky130_fd_sc_hd cells, written by scripts/cells_to_spice.py from {source.name}; do not edit",
             f".subckt {top} {' '.join(ports)} VDD VSS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"cell {name} is {kind}, which the kit's SPICE library lacks")
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            # Hilomap leaves the unused side of a tie cell out of the netlist
            if bits is None and (cell.get("port_directions", {}).get(pin) == "output" or kind.endswith("__conb_1")):
                nodes.append(f"open_{index}_{pin.lower()}")
                continue
            if bits is None:
                sys.exit(f"cell {name} ({kind}) leaves input {pin} unconnected")
            if len(bits) != 1 or not isinstance(bits[0], int):
                sys.exit(f"cell {name} ({kind}) pin {pin} is tied to a constant; map constants to tie cells first")
            nodes.append(names[bits[0]])
        lines.append(f"x{index} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    target.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
