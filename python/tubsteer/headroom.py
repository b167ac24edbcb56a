"""Saturation margins of the current path and the capacitance of node com, by bit."""

import re

from tubsteer import codes
from tubsteer.waveform import MeasurementError, finite_number

BITS = codes.BITS
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# devices that must stay saturated; the switches and the triode device of the
# vbl generator are meant to be in triode, and the decoupling devices are capacitors
BIAS_SATURATED = {
    "xline_cascode": NFET,
    "xcascode": NFET,
    "xcopy": NFET,
    "xmirror_in": PFET,
    "xmirror_out": PFET,
    "xline_upper": NFET,
}
SWITCH_SATURATED = ("xbl", "xcasp")
COM_BITS = range(3, BITS)
UNIT_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\b", re.I)


def array_devices(netlist_text):
    """Units of tubsteer_array that carry current: every nfet whose drain is not vss."""
    match = re.search(r"^\.subckt\s+tubsteer_array\b.*?^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("no tubsteer_array subcircuit in the netlist")
    units = []
    for line in match.group(0).splitlines():
        found = UNIT_LINE.match(line.strip())
        if found and found.group(2).lower() != "vss":
            units.append((found.group(1).lower(), found.group(2).lower()))
    expected = (1 << BITS) - 1 + 32
    if len(units) != expected:
        raise MeasurementError(f"the array holds {len(units)} conducting units, not {expected}")
    return units


def devices(netlist_text):
    """(label, ngspice path) of every device whose margin is printed."""
    listed = [(f"array {drain} {name}", f"@m.xarray.{name}.m{NFET}") for name, drain in array_devices(netlist_text)]
    for bit in range(BITS):
        for device in SWITCH_SATURATED:
            listed.append((f"switch{bit} {device}", f"@m.xswitch{bit}.{device}.m{NFET}"))
    for device, model in BIAS_SATURATED.items():
        listed.append((f"bias {device}", f"@m.xbias.{device}.m{model}"))
    return listed


def control_lines(listed):
    lines = ["op"]
    for index, (label, path) in enumerate(listed):
        lines.append(f"let margin = {path}[vds] - {path}[vdsat]")
        lines.append(f'echo "margin {index} $&margin"')
    for bit in COM_BITS:
        lines.append(f"alter iprobe{bit} acmag=1")
        for tag, frequency in (("low", "100meg"), ("high", "1g")):
            lines.append(f"ac lin 1 {frequency} {frequency}")
            lines.append(f"let cap = imag(1/v(xswitch{bit}.com))/(2*pi*{frequency.replace('meg', 'e6').replace('g', 'e9')})")
            lines.append(f'echo "com {bit} {tag} $&cap"')
        lines.append(f"alter iprobe{bit} acmag=0")
    return "\n".join(lines) + "\n"


def probes():
    return "".join(f"iprobe{bit} 0 xswitch{bit}.com dc 0 ac 0\n" for bit in COM_BITS)


def read(output, listed):
    """Margins by device label, and com capacitance at 100 MHz and 1 GHz by bit."""
    margins = {}
    capacitance = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["margin"]:
            if len(fields) != 3:
                raise MeasurementError(f"unreadable margin line: {line!r}")
            margins[listed[int(fields[1])][0]] = finite_number(fields[2], line)
        elif fields[:1] == ["com"]:
            if len(fields) != 4 or fields[2] not in ("low", "high"):
                raise MeasurementError(f"unreadable com line: {line!r}")
            capacitance.setdefault(int(fields[1]), {})[fields[2]] = finite_number(fields[3], line)
    missing = [label for label, _ in listed if label not in margins]
    if missing:
        raise MeasurementError(f"no margin for {len(missing)} devices, first {missing[0]}")
    if sorted(capacitance) != list(COM_BITS) or any(len(pair) != 2 for pair in capacitance.values()):
        raise MeasurementError(f"com capacitance incomplete for bits {list(COM_BITS)}")
    return margins, {bit: (pair["low"], pair["high"]) for bit, pair in capacitance.items()}


def worst(margins):
    label = min(margins, key=margins.get)
    return label, margins[label]


def group_worst(margins):
    groups = {}
    for label, value in margins.items():
        if label.startswith("array "):
            group = "array"
        elif label.startswith("switch"):
            group = "switch " + label.split()[1]
        else:
            group = label
        if group not in groups or value < groups[group]:
            groups[group] = value
    return groups


def spread(per_unit):
    """Largest over smallest, less one."""
    values = list(per_unit.values())
    if min(values) <= 0:
        raise MeasurementError("a com capacitance is not positive")
    return max(values) / min(values) - 1
