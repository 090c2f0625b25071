"""Writes Yosys's JSON gate netlist as a SPICE subcircuit of kit cells.

    python3 rtl/spice_ports.py NETLIST.json KIT_CELLS.spice OUT.spice PORT...

Ports: VDD VSS, then the PORTs in the order given, buses LSB first with the bit number
appended (CODE_IN[3] -> CODE_IN3). Yosys keeps no declared port order (read_slang puts D
first), so the order, which the decks rely on, is given here and must name every port.
Each instance's nets follow the port order of the kit's .subckt; VPWR and VPB go to VDD,
VGND and VNB to VSS. Yosys's write_spice takes the order from the Liberty cells, which
have no supply pins, hence this script.
"""
import json
import re
import sys

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def kit_ports(path):
    """{cell: [ports]} of the kit's SPICE."""
    found = {}
    for line in open(path):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            found[words[1]] = words[2:]
    return found


def main(netlist, kit, out, *order):
    ports_of = kit_ports(kit)
    (top, module), = [(n, m) for n, m in json.load(open(netlist))["modules"].items()
                      if m.get("attributes", {}).get("top")]
    if sorted(order) != sorted(module["ports"]):
        sys.exit(f"the port order {' '.join(order)} does not name the ports {' '.join(module['ports'])}")
    names, pins = {}, []
    for port in order:
        bits, first = module["ports"][port]["bits"], module["netnames"][port].get("offset", 0)
        for index, bit in enumerate(bits, first):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int) or bit in names:
                sys.exit(f"port {name} is a constant or shares its net with {names.get(bit)}: add a cell between them")
            names[bit] = name
            pins.append(name)
    for net, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(entry["bits"]):
            if isinstance(bit, int) and bit not in names:
                label = re.sub(r"\W", "_", net.lstrip("\\$")) if not entry.get("hide_name") else f"n{bit}"
                names[bit] = label + (f"_{index}" if len(entry["bits"]) > 1 else "")
    lines = [f"* {top}: gates from rtl/tdac_ctrl.sv by rtl/synth.tcl on sky130_fd_sc_hd. Generated; do not edit.",
             f".subckt {top} VDD VSS {' '.join(pins)}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind, connections = cell["type"], cell["connections"]
        if kind not in ports_of:
            sys.exit(f"{name}: {kind} is not a subcircuit of {kit}")
        nets = []
        for port in ports_of[kind]:
            if port in SUPPLY:
                nets.append(SUPPLY[port])
            elif len(connections.get(port, [])) == 1 and isinstance(connections[port][0], int):
                nets.append(names[connections[port][0]])
            else:
                sys.exit(f"{name}: pin {port} of {kind} is unconnected or tied to a constant")
        if extra := set(connections) - set(ports_of[kind]):
            sys.exit(f"{name}: {kind} has no pins {sorted(extra)} in the kit SPICE")
        lines.append(f"x{number} {' '.join(nets)} {kind}")
    lines.append(f".ends {top}")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
