#!/usr/bin/env python3
"""Kit-cell SPICE from a Yosys gate netlist"""
import argparse
import json
import os
import re
import sys

SUBCKT_PORTS = ("clk", "rst_n", "gain1", "gain0", "dvdd", "dvss", "phi1", "phi1a", "phi2", "phi2a", "phi2h", "sample",
                "mode2", "mode8")
BUS_PINS = {"gain1": ("gain", 1), "gain0": ("gain", 0)}
SUPPLY_PINS = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "dvss", "VNB": "dvss"}
CONSTANT_NETS = {"0": "dvss", "1": "dvdd"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def default_kit():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT_SPICE)


def read_kit(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the kit SPICE {path}: {error.strerror}") from None

    # Join continuation lines
    statements = []
    for line in text.splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    # Collect the pins of every cell
    cells = {}
    for statement in statements:
        fields = statement.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"no .subckt line in the kit SPICE {path}")
    return cells


def has_attribute(module, name):
    attributes = module.get("attributes") if isinstance(module, dict) else None
    if not isinstance(attributes, dict):
        return False
    return str(attributes.get(name, "0")).strip("0") != ""


def read_top_module(path):
    try:
        with open(path, encoding="utf-8") as handle:
            design = json.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read the netlist {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise NetlistError(f"the netlist {path} is not valid JSON: {error}") from None

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"the netlist {path} has no modules")

    # Take the top module, else the only one that is not a black box
    candidates = [name for name, module in modules.items() if has_attribute(module, "top")]
    if not candidates:
        candidates = [name for name, module in modules.items()
                      if isinstance(module, dict) and not has_attribute(module, "blackbox")]
    if len(candidates) != 1:
        raise NetlistError(f"the netlist {path} has no single top module ({len(candidates)} found)")
    name = candidates[0]
    module = modules[name]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {name} in {path} has no {key}")
    return name, module


def spice_name(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_") or "net"


class NetNames:
    def __init__(self):
        self.by_bit = {}
        self.taken = set(SUPPLY_PINS.values())

    def add(self, bit, candidate):
        if candidate in self.taken:
            candidate = f"{candidate}_n{bit}"
        self.by_bit[bit] = candidate
        self.taken.add(candidate)

    def net(self, bit, where):
        if isinstance(bit, int):
            if bit not in self.by_bit:
                self.add(bit, f"n{bit}")
            return self.by_bit[bit]
        if isinstance(bit, str) and bit in CONSTANT_NETS:
            return CONSTANT_NETS[bit]
        raise NetlistError(f"{where} is connected to the undefined value {bit!r}")


def name_nets(module_name, module):
    names = NetNames()

    # Name the ports after the symbol
    ports = module["ports"]
    pins = [port for port in SUBCKT_PORTS if port not in SUPPLY_PINS.values()]
    expected = sorted({BUS_PINS[pin][0] if pin in BUS_PINS else pin for pin in pins})
    if sorted(ports) != expected:
        raise NetlistError(f"module {module_name} has ports {' '.join(sorted(ports))}, "
                           f"not {' '.join(expected)}")
    widths = {}
    for pin in pins:
        port, index = BUS_PINS.get(pin, (pin, 0))
        widths[port] = max(widths.get(port, 0), index + 1)
    for pin in pins:
        port, index = BUS_PINS.get(pin, (pin, 0))
        bits = ports[port].get("bits") if isinstance(ports[port], dict) else None
        if not isinstance(bits, list) or len(bits) != widths[port]:
            raise NetlistError(f"port {port} must be {widths[port]} bit{'s' if widths[port] > 1 else ''} wide")
        if ports[port].get("upto") or ports[port].get("offset", 0) != 0:
            raise NetlistError(f"port {port} must be numbered from bit 0 upwards ([{widths[port] - 1}:0])")
        bit = bits[index]
        if not isinstance(bit, int):
            raise NetlistError(f"port {pin} is tied to the constant {bit!r}, so it needs a driving cell")
        if bit in names.by_bit:
            raise NetlistError(f"ports {names.by_bit[bit]} and {pin} are the same net")
        names.add(bit, pin)

    # Name internal nets after public wires
    public = sorted((wire, entry) for wire, entry in module["netnames"].items()
                    if isinstance(entry, dict) and not entry.get("hide_name", 0))
    for wire, entry in public:
        bits = entry.get("bits")
        offset = entry.get("offset", 0)
        if not isinstance(bits, list) or not isinstance(offset, int):
            raise NetlistError(f"net {wire} has no list of bits")
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names.by_bit:
                continue
            if len(bits) == 1:
                names.add(bit, spice_name(wire))
            else:
                index = offset + (len(bits) - 1 - position if entry.get("upto") else position)
                names.add(bit, f"{spice_name(wire)}_{index}")
    return names


def cell_lines(module, kit, names):
    lines = []
    for index, (cell_name, cell) in enumerate(module["cells"].items(), start=1):
        if not isinstance(cell, dict):
            raise NetlistError(f"cell {cell_name} is not a JSON object")
        cell_type = cell.get("type")
        if not isinstance(cell_type, str):
            raise NetlistError(f"cell {cell_name} has no type")
        where = f"cell {cell_name} ({cell_type})"
        if cell_type not in kit:
            raise NetlistError(f"{where} is not a cell of the kit")
        connections = cell.get("connections")
        if not isinstance(connections, dict):
            raise NetlistError(f"{where} has no connections")

        # Check the pins against the kit
        pins = kit[cell_type]
        for pin, bits in connections.items():
            if pin not in pins:
                raise NetlistError(f"{where} has pin {pin}, which the kit cell does not have")
            if pin in SUPPLY_PINS:
                raise NetlistError(f"{where} connects supply pin {pin}, which is tied to {SUPPLY_PINS[pin]}")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"{where} pin {pin} must be one bit wide")

        # Write the pins in the kit's order
        nets = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                nets.append(SUPPLY_PINS[pin])
            elif pin in connections:
                nets.append(names.net(connections[pin][0], f"{where} pin {pin}"))
            else:
                raise NetlistError(f"{where} leaves kit pin {pin} unconnected")
        lines.append(f"x{index} {' '.join(nets)} {cell_type}")
    return lines


def convert(netlist_path, kit_path):
    kit = read_kit(kit_path)
    module_name, module = read_top_module(netlist_path)
    names = name_nets(module_name, module)
    body = cell_lines(module, kit, names)
    header = [
        f"* Written by scripts/gates_to_spice.py from the Yosys netlist {os.path.basename(netlist_path)}",
        f".subckt {module_name} {' '.join(SUBCKT_PORTS)}",
    ]
    return "\n".join(header + body + [".ends", ""]), len(body)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a subcircuit of kit cells.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--kit", default=default_kit(), help="kit cell SPICE with the .subckt pin orders")
    arguments = parser.parse_args(argv)

    try:
        text, count = convert(arguments.netlist, arguments.kit)
    except NetlistError as error:
        print(f"gates_to_spice: error: {error}", file=sys.stderr)
        return 1

    sys.stdout.write(text)
    print(f"gates_to_spice: {count} kit cells from {arguments.netlist}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
