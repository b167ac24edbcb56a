"""The decoder's routed gate netlist (the flow's 6_final.v) written as SPICE over the kit's cells."""

import os
import re
import sys
from pathlib import Path

DESIGN = "tubsteer_decoder"
SUPPLIES = {"VPWR": "dvdd", "VPB": "dvdd", "VGND": "vss", "VNB": "vss"}
BUSES = {"d": 10, "t": 15, "b": 6}
PORTS = ["dvdd", "vss", "clk", "rst_n"] + [f"{bus}{bit}" for bus, width in BUSES.items() for bit in range(width)]

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "endmodule"}

# the clock tree's dummy loads leave their outputs unconnected; an open input is refused
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}


def kit_spice():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def kit_cells(text):
    """Pin order and device count of every subcircuit in the kit's netlist."""
    cells = {}
    name = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1]
            cells[name] = {"pins": fields[2:], "devices": 0}
        elif keyword == ".ends":
            name = None
        elif name and fields[0][0].lower() in "xmrcd":
            cells[name]["devices"] += 1
    return cells


def net_name(signal):
    signal = signal.strip()
    if re.fullmatch(r"1'b[01]|1'h[01]", signal):
        raise ValueError(f"constant {signal} in the netlist; the flow should have placed a tie cell")
    if signal.startswith("\\"):
        signal = signal[1:]
    bit = re.fullmatch(r"(\w+)\[(\d+)\]", signal)
    if bit and bit.group(1) in BUSES:
        return f"{bit.group(1)}{bit.group(2)}"
    name = re.sub(r"[^\w]", "_", signal).strip("_")
    # ngspice may read a node of digits alone as a number, so such nets get a prefix
    return name if name and not name[0].isdigit() else f"n{name}"


def instance_name(instance):
    return re.sub(r"[^\w]", "_", instance.lstrip("\\")).strip("_")


def netlist(verilog, kit_text):
    module = re.search(rf"\bmodule\s+{DESIGN}\b(.*?)\bendmodule\b", verilog, re.S)
    if not module:
        raise ValueError(f"no module {DESIGN} in the netlist")
    body = module.group(1)
    if re.search(r"^\s*assign\b", body, re.M):
        raise ValueError("the netlist holds assign statements, which this netlister does not write")
    cells = kit_cells(kit_text)
    lines = [f".subckt {DESIGN} {' '.join(PORTS)}"]
    dropped = 0
    open_pins = 0
    used = set()
    for master, instance, connections in INSTANCE.findall(body):
        if master in KEYWORDS:
            continue
        if master not in cells:
            raise ValueError(f"cell {master} of {instance} is not in the kit's netlist")
        if cells[master]["devices"] == 0:
            dropped += 1
            continue
        pins = dict(CONNECTION.findall(connections))
        nodes = []
        for pin in cells[master]["pins"]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin):
                nodes.append(net_name(pins[pin]))
                used.add(nodes[-1])
            elif pin in OUTPUT_PINS:
                open_pins += 1
                nodes.append(f"open_{net_name(instance)}_{pin.lower()}")
            else:
                raise ValueError(f"pin {pin} of {instance} ({master}) is not connected")
        unknown = set(pins) - set(cells[master]["pins"])
        if unknown:
            raise ValueError(f"{instance} ({master}) names pins the kit's cell lacks: {sorted(unknown)}")
        lines.append(f"x{instance_name(instance)} {' '.join(nodes)} {master}")
    missing = [port for port in PORTS[2:] if port not in used]
    if missing:
        raise ValueError(f"ports with no cell on them: {missing}")
    if len(lines) == 1:
        raise ValueError("no cells found in the netlist")
    lines.append(f".ends {DESIGN}")
    return "\n".join(lines) + "\n", len(lines) - 2, dropped


def main(verilog_path, out_path):
    text, count, dropped = netlist(Path(verilog_path).read_text(), kit_spice().read_text())
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {DESIGN}: the routed gate netlist over the cells of sky130_fd_sc_hd\n" + text)
    print(f"{out}: {count} cells, {dropped} without devices left out")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m tubsteer.decoder_netlist FINAL_VERILOG OUT_SPICE")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"decoder netlist: {error}")
