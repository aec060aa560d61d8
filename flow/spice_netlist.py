#!/usr/bin/env python3
"""Types a flat gate-level Verilog netlist out as the kit's sg13g2 cells in SPICE."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*({IDENTIFIER}(?:\s*\[\d+\])?)?\s*\)")


class NetlistError(Exception):
    pass


def read_kit(text):
    """Port order and device count of every subcircuit in the kit's SPICE library."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith((".", "+")):
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError("no subcircuit in the kit's library")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def read_verilog(text):
    """Module name, ports in order and instances (cell, name, {pin: net}) of one flat module."""
    text = strip_comments(text)
    modules = re.findall(r"\bmodule\b", text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    header = re.search(rf"\bmodule\s+({IDENTIFIER})\s*\(([^;]*)\)\s*;(.*)\bendmodule\b", text, re.S)
    if not header:
        raise NetlistError("no module header or no endmodule")
    name, port_list, body = header.groups()
    ports = [port.strip() for port in port_list.split(",") if port.strip()]

    # Verilog escaped names end at whitespace, so statements are split on ';' outside them
    statements = re.findall(r"(?:\\\S+\s|[^;\\])+", body)
    instances = []
    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if statement.split()[1].startswith("["):
                raise NetlistError(f"bus declaration not handled: {statement}")
            continue
        if keyword == "assign":
            raise NetlistError(f"assign not handled: {statement}")
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unparsed statement: {statement}")
        cell, instance, body_text = match.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body_text):
            if pin in pins:
                raise NetlistError(f"{instance}: pin {pin} connected twice")
            pins[pin] = net.strip() if net else None
        leftover = CONNECTION.sub("", body_text).replace(",", "").strip()
        if leftover:
            raise NetlistError(f"{instance}: unparsed connection {leftover}")
        if re.search(r"\d+'[bhd]", body_text):
            raise NetlistError(f"{instance}: constant on a pin")
        instances.append((cell, instance, pins))
    return name, ports, instances


def node_name(net):
    """A SPICE node for a Verilog net: escaped names lose the backslash and brackets become _."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\").strip())


def type_netlist(verilog_text, kit_text, source, ports=None):
    kit = read_kit(kit_text)
    module, module_ports, instances = read_verilog(verilog_text)
    if ports is None:
        ports = module_ports
    elif sorted(ports) != sorted(module_ports):
        raise NetlistError(f"ports {' '.join(ports)} differ from the module's {' '.join(module_ports)}")

    nodes = {}
    # SPICE names are case-insensitive, so names are compared in lower case
    used = {name.lower() for name in SUPPLIES.values()} | {node_name(port).lower() for port in module_ports}

    def node(net):
        if net in nodes:
            return nodes[net]
        base = node_name(net)
        candidate = base
        count = 1
        while candidate.lower() in used:
            candidate = f"{base}_{count}"
            count += 1
        used.add(candidate.lower())
        nodes[net] = candidate
        return candidate

    for port in module_ports:
        nodes[port] = node_name(port)

    lines = []
    skipped = 0
    for cell, instance, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{instance}: cell {cell} is not in the kit's library")
        kit_ports = kit[cell]["ports"]
        unknown = set(pins) - set(kit_ports)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        if kit[cell]["devices"] == 0:
            skipped += 1
            continue
        terminals = []
        for port in kit_ports:
            if port in SUPPLIES:
                terminals.append(SUPPLIES[port])
            elif pins.get(port):
                terminals.append(node(pins[port]))
            else:
                terminals.append(node(f"{instance}.{port}.open"))
        lines.append(f"X{node_name(instance)} {' '.join(terminals)} {cell}")

    names = [line.split()[0].lower() for line in lines]
    if len(set(names)) != len(names):
        raise NetlistError("two instances map to one SPICE name")
    if not lines:
        raise NetlistError("no cell with devices in the netlist")

    header = [
        f"* {module} as the kit's sg13g2 cells, generated by flow/spice_netlist.py from {source}",
        f"* {len(lines)} cells; {skipped} fill cells without devices left out",
        f".subckt {module} {' '.join(node_name(port) for port in ports)} VDDD VSS",
    ]
    return "\n".join(header + lines + [f".ends {module}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    parser.add_argument("--kit", help="the kit's stdcell SPICE library")
    parser.add_argument("--ports", nargs="+", help="subcircuit ports in this order")
    args = parser.parse_args(argv)

    kit_path = args.kit
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            print("spice_netlist: PDK_ROOT is not set", file=sys.stderr)
            return 1
        kit_path = Path(os.environ["PDK_ROOT"]) / KIT_SPICE
    try:
        verilog_text = Path(args.verilog).read_text()
        kit_text = Path(kit_path).read_text()
        spice = type_netlist(verilog_text, kit_text, Path(args.verilog).name, args.ports)
    except (OSError, NetlistError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice)
    return 0


if __name__ == "__main__":
    sys.exit(main())
