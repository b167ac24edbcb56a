"""Saturation margins of the current path and the capacitance of node com, by source."""

import re

from tubsteer import codes
from tubsteer.waveform import MeasurementError, finite_number

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
REPLICA_UNITS = 32

# devices that must stay saturated; the switches and the triode devices of the
# generators are meant to be in triode, and the decoupling devices are capacitors
BIAS_SATURATED = {
    "xline_cascode": NFET,
    "xcascode": NFET,
    **{f"xcopy{index}": NFET for index in range(8)},
    "xmirror_in": PFET,
    "xmirror_line": PFET,
    "xmirror_cascode": PFET,
    "xline_upper": NFET,
    "xstack_cascode": NFET,
}
SWITCH_SATURATED = ("xbl", "xcasp")
TRIM_SATURATED = ("xmirror_out0",)

COM_SOURCES = tuple(codes.SOURCES)

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def subcircuits(netlist_text):
    """Ports and element lines of every subcircuit, by lower-case name; continuation lines joined."""
    lines = []
    for raw in netlist_text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    found = {}
    current = None
    for line in lines:
        opened = SUBCKT.match(line)
        if opened:
            ports = [word.lower() for word in opened.group(2).split() if "=" not in word]
            current = found[opened.group(1).lower()] = (ports, [])
        elif ENDS.match(line):
            current = None
        elif current is not None:
            current[1].append(line.split("$")[0].split())
    return found


def flat_units(found, name, nets, path, units):
    ports, elements = found[name]
    for words in elements:
        if not words[0].lower().startswith("x"):
            continue
        terminals = [word.lower() for word in words[1:] if "=" not in word]
        if not terminals:
            continue
        model, terminals = terminals[-1], terminals[:-1]
        mapped = [nets.get(terminal, f"{path}.{terminal}") for terminal in terminals]
        instance = f"{path}.{words[0].lower()}"
        if model == NFET:
            if len(mapped) != 4:
                raise MeasurementError(f"{instance}: an nfet with {len(mapped)} terminals")
            units.append((instance, mapped[0]))
        elif model in found:
            inner_ports = found[model][0]
            if len(inner_ports) != len(mapped):
                raise MeasurementError(f"{instance}: {len(mapped)} nets on {model}, which has {len(inner_ports)} ports")
            flat_units(found, model, dict(zip(inner_ports, mapped)), instance, units)
        else:
            raise MeasurementError(f"{instance}: unknown subcircuit or device {model}")


def array_port(source):
    """The array's bit-line port of a source: u0 to u14 for the unary sources t0 to t14."""
    return "u" + source[1:] if source.startswith("t") else source


def array_devices(netlist_text):
    """(path below xarray, source) of every unit of tubsteer_array that carries current."""
    found = subcircuits(netlist_text)
    if "tubsteer_array" not in found:
        raise MeasurementError("no tubsteer_array subcircuit in the netlist")
    ports = found["tubsteer_array"][0]
    units = []
    flat_units(found, "tubsteer_array", {port: port for port in ports}, "", units)
    sources = {array_port(source): source for source in codes.SOURCES}
    sources["rep"] = "rep"
    units = [(instance.lstrip("."), sources.get(drain, drain)) for instance, drain in units if drain != "vss"]
    expected = {source: codes.WEIGHTS[source] for source in codes.SOURCES}
    expected["rep"] = REPLICA_UNITS
    counted = {}
    for _, drain in units:
        counted[drain] = counted.get(drain, 0) + 1
    if counted != expected:
        wrong = sorted(set(counted) | set(expected), key=lambda net: (net not in expected, net))
        first = next(net for net in wrong if counted.get(net, 0) != expected.get(net, 0))
        raise MeasurementError(f"the array holds {counted.get(first, 0)} conducting units on {first}, "
                               f"not {expected.get(first, 0)} ({len(units)} in all)")
    return units


def device_path(instance, model):
    return f"@m.{instance}.m{model}"


def trim_devices():
    """(label, ngspice path) of the trim block's devices that must be saturated.

    The sinks are diodes. The sources always conduct, into the mirror or into avdd, so the
    top device of one stack of each source is listed at every code.
    """
    listed = [(f"trim {device}", device_path(f"xtrim.{device}", PFET)) for device in TRIM_SATURATED]
    for index in range(4):
        stack = f"xtrim.xsource{index}" + ".xa" * index + ".xupper"
        listed.append((f"trim xsource{index} xupper", device_path(stack, NFET)))
    return listed


def devices(netlist_text):
    """(label, ngspice path) of every device whose margin is printed."""
    listed = [(f"array {drain} {name}", device_path(f"xarray.{name}", NFET)) for name, drain in array_devices(netlist_text)]
    for source in codes.SOURCES:
        for device in SWITCH_SATURATED:
            listed.append((f"switch {source} {device}", device_path(f"xswitch_{source}.{device}", NFET)))
    for device, model in BIAS_SATURATED.items():
        listed.append((f"bias {device}", device_path(f"xbias.{device}", model)))
    return listed + trim_devices()


def control_lines(listed, com=True):
    # at ff, 1.98 V and -40 C dynamic and true gmin stepping ended on a false point
    # (outputs at 0.07 V, 73 mA from avdd); spice3 stepping and a 100 us transient
    # fallback, as in the fullscale bench, give the settled bias
    lines = ["optran 0 100 1 100n 100u 0", "op"]
    for index, (label, path) in enumerate(listed):
        lines.append(f"let margin = {path}[vds] - {path}[vdsat]")
        lines.append(f'echo "margin {index} $&margin"')
    # operating point of unary cell t7, whose figures stand beside the switch cell's devices
    for name, expression in CELL_FIGURES:
        lines.append(f"let cell = {expression}")
        lines.append(f'echo "cell {name} $&cell"')
    if not com:
        return "\n".join(lines) + "\n"
    # every cell at 1 GHz, and one cell of each weight at 100 MHz
    low_sources = by_weight()
    for source in COM_SOURCES:
        lines.append(f"alter iprobe_{source} acmag=1")
        for tag, frequency in (("low", 100e6), ("high", 1e9)):
            if tag == "low" and source not in low_sources:
                continue
            lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
            lines.append(f"let cap = imag(1/v(xswitch_{source}.com))/(2*pi*{frequency:g})")
            lines.append(f'echo "com {source} {tag} $&cap"')
        lines.append(f"alter iprobe_{source} acmag=0")
    return "\n".join(lines) + "\n"


def _t7(device, value):
    return f"{device_path(f'xswitch_t7.{device}', NFET)}[{value}]"


# name, ngspice expression: the on side at full scale is p
CELL_FIGURES = (
    ("switch_drop_mv", f"1e3*{_t7('xswp', 'vds')}"),
    ("cascode_vdsat_mv", f"1e3*{_t7('xcasp', 'vdsat')}"),
    ("cascode_ua_per_um", f"{_t7('xcasp', 'id')}/{_t7('xcasp', 'w')}"),
    ("decouple_vbc_pf", f"1e12*{_t7('xdecouple_vbc', 'cgg')}"),
    ("decouple_vbl_pf", f"1e12*{_t7('xdecouple_vbl', 'cgg')}"),
)


def cell_figures(output):
    """The operating figures of unary cell t7 echoed by control_lines, every one required."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["cell"]:
            if len(fields) != 3 or fields[1] not in dict(CELL_FIGURES):
                raise MeasurementError(f"unreadable cell line: {line!r}")
            found[fields[1]] = finite_number(fields[2], line)
    missing = [name for name, _ in CELL_FIGURES if name not in found]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} for unary cell t7")
    return found


def probes():
    return "".join(f"iprobe_{source} 0 xswitch_{source}.com dc 0 ac 0\n" for source in COM_SOURCES)


def read(output, listed, com=True):
    """Margins by device label, and com capacitance at 100 MHz and 1 GHz by source."""
    margins = {}
    capacitance = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["margin"]:
            if len(fields) != 3:
                raise MeasurementError(f"unreadable margin line: {line!r}")
            margins[listed[int(fields[1])][0]] = finite_number(fields[2], line)
        elif fields[:1] == ["com"]:
            if len(fields) != 4 or fields[1] not in COM_SOURCES or fields[2] not in ("low", "high"):
                raise MeasurementError(f"unreadable com line: {line!r}")
            capacitance.setdefault(fields[1], {})[fields[2]] = finite_number(fields[3], line)
    missing = [label for label, _ in listed if label not in margins]
    if missing:
        raise MeasurementError(f"no margin for {len(missing)} devices, first {missing[0]}")
    if not com:
        if capacitance:
            raise MeasurementError("com capacitance printed by a run that measures none")
        return margins, {}
    wanted = {source: {"low", "high"} if source in by_weight() else {"high"} for source in COM_SOURCES}
    if {source: set(pair) for source, pair in capacitance.items()} != wanted:
        raise MeasurementError(f"com capacitance incomplete or extra for {', '.join(COM_SOURCES)}")
    return margins, {source: (pair.get("low"), pair["high"]) for source, pair in capacitance.items()}


def worst(margins):
    label = min(margins, key=margins.get)
    return label, margins[label]


def group_worst(margins):
    groups = {}
    for label, value in margins.items():
        if label.startswith("array "):
            group = "array"
        elif label.startswith("switch "):
            group = "switch " + label.split()[2]
        else:
            group = label
        if group not in groups or value < groups[group]:
            groups[group] = value
    return groups


def per_unit(capacitance, sources=COM_SOURCES):
    """com capacitance at 1 GHz over the cell's weight, by source."""
    return {source: capacitance[source][1] / codes.WEIGHTS[source] for source in sources}


def unary(sources=COM_SOURCES):
    return [source for source in sources if codes.WEIGHTS[source] == max(codes.WEIGHTS.values())]


def by_weight(sources=COM_SOURCES):
    """The first source of each weight, heaviest first."""
    first = {}
    for source in sources:
        first.setdefault(codes.WEIGHTS[source], source)
    return [first[weight] for weight in sorted(first, reverse=True)]


def spread(per_unit_values):
    """Largest over smallest, less one."""
    values = list(per_unit_values.values())
    if min(values) <= 0:
        raise MeasurementError("a com capacitance is not positive")
    return max(values) / min(values) - 1
