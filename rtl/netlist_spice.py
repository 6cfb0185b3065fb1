#!/usr/bin/env python3
import argparse
import json
import re
import sys

PORT_ORDER = [
    "CLK", "PD", "STB", "OUTP", "OUTN", "RDY", "GLOWP", "GLOWN", "CLKC",
    "SWP_T", "SWP_B", "SWP_M", "SWN_T", "SWN_B", "SWN_M", "DOUT", "DONE",
]
SUPPLY = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
WIRE_ESTIMATE = "5f"


def read_kit(path):
    """Return {cell: (pins, text)} for every subcircuit in the kit file."""
    cells = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            block = [line]
            header = line.split()
            index += 1
            while index < len(lines) and lines[index].startswith("+"):
                block.append(lines[index])
                header += lines[index][1:].split()
                index += 1
            while index < len(lines):
                block.append(lines[index])
                if lines[index].lower().startswith(".ends"):
                    break
                index += 1
            pins = [pin for pin in header[2:] if "=" not in pin]
            cells[header[1]] = (pins, "\n".join(block))
        index += 1
    return cells


def output_pins(liberty, kinds):
    """Return {cell: set of output pins} from the Liberty file."""
    text = open(liberty).read()
    outputs = {}
    for kind in kinds:
        start = text.find(f'cell ("{kind}")')
        if start < 0:
            sys.exit(f"{kind} is not in the Liberty file")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        outputs[kind] = set(re.findall(r'pin \("(\w+)"\) \{\s*[^}]*?direction : "output"', block))
    return outputs


def node_names(module):
    """Map every net bit to a SPICE node, port bits named like SWP_T8."""
    names = {}
    for port in PORT_ORDER:
        bits = module["ports"][port]["bits"]
        if len(bits) == 1:
            names[bits[0]] = port
        else:
            for offset, bit in enumerate(bits):
                names[bit] = f"{port}{offset}"
    # an inner net that synthesis was told to keep visible, the register clock, keeps its name
    for name, net in module["netnames"].items():
        if not net.get("hide_name") and name not in module["ports"] and len(net["bits"]) == 1:
            names.setdefault(net["bits"][0], name)
    for bit in sorted(
        {b for cell in module["cells"].values() for net in cell["connections"].values() for b in net},
        key=str,
    ):
        if bit in ("0", "1", "x", "z"):
            sys.exit(f"constant {bit} on a cell pin; tie cells are expected")
        names.setdefault(bit, f"n{bit}")
    return names


def port_nodes(module, names):
    nodes = []
    for port in PORT_ORDER:
        if port not in module["ports"]:
            sys.exit(f"port {port} missing from the netlist")
        bits = module["ports"][port]["bits"]
        nodes += [names[bit] for bit in reversed(bits)]
    if len(set(nodes)) != len(nodes):
        sys.exit("two ports share one net; SPICE needs them apart")
    return nodes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit")
    parser.add_argument("liberty")
    parser.add_argument("netlist")
    parser.add_argument("cells")
    parser.add_argument("--no-wire", action="store_true", help="leave out the output wire estimates")
    parser.add_argument("--name", default="umasar_sar", help="subcircuit name")
    args = parser.parse_args()

    module = json.load(open(args.json))["modules"]["umasar_sar"]
    kit = read_kit(args.kit)
    names = node_names(module)
    ports = port_nodes(module, names)
    outputs = output_pins(args.liberty, {cell["type"] for cell in module["cells"].values()})

    if set(module["ports"]) != set(PORT_ORDER):
        sys.exit(f"unexpected ports: {sorted(set(module['ports']) ^ set(PORT_ORDER))}")

    lines = [f".subckt {args.name} {' '.join(ports)} VDDD VSSD"]
    used = []
    transistors = 0
    flops = 0
    for number, (name, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"{name}: {kind} is not a kit cell")
        if kind not in used:
            used.append(kind)
        pins, _ = kit[kind]
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"{name}: pin {pin} is a bus")
                nodes.append(names[bits[0]])
            elif pin in outputs[kind]:
                nodes.append(f"open{number}_{pin}")
            else:
                sys.exit(f"{name}: input {pin} of {kind} is not connected")
        label = f"X{number}"
        if not cell.get("hide_name"):
            label += "_" + re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
        lines.append(f"{label} {' '.join(nodes)} {kind}")
        transistors += sum(1 for row in kit[kind][1].splitlines() if row[:1] in "XxMm")
        flops += kind.split("__")[1].startswith(("df", "edf", "sdf"))

    if not args.no_wire:
        lines.append("* wire estimates on the outputs")
        for port in PORT_ORDER:
            if module["ports"][port]["direction"] != "output":
                continue
            for bit in module["ports"][port]["bits"]:
                lines.append(f"Cwire_{names[bit]} {names[bit]} VSSD {WIRE_ESTIMATE}")
    lines.append(f".ends {args.name}")

    with open(args.netlist, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(args.cells, "w") as handle:
        handle.write("* kit cells used by umasar_sar, copied from the kit's cell netlist\n")
        for kind in sorted(used):
            handle.write(kit[kind][1] + "\n\n")
    print(f"umasar_sar: {len(module['cells'])} cells, {flops} flip-flops, {transistors} transistors")


if __name__ == "__main__":
    main()
