"""Parameters of the real-number model measured on the transistors, and runs of the model in Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from tubsteer import codes, measure
from tubsteer.waveform import MeasurementError, window

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "model" / "tubsteer.sv", ROOT / "model" / "tubsteer_tb.sv"]
CELLS = list(codes.SOURCES)
COUNT = len(CELLS)
WEIGHTS = np.array([codes.WEIGHTS[name] for name in CELLS])
UNARY = [index for index, name in enumerate(CELLS) if name.startswith("t")]
BINARY = [index for index, name in enumerate(CELLS) if name.startswith("b")]
ON = np.array([codes.source_levels(code) for code in range(codes.FULL_SCALE + 1)], dtype=float)

STEP = 10e-12
GRID = 1e-12
TAU_MIN = 5e-12
HALF_SWING = 0.0625
PERIOD = 10e-9
FIRST_EDGE = 5e-9
DATA_DELAY = 1e-9
LAUNCH = FIRST_EDGE + PERIOD / 2
CASCODES = {"p": "xcasp", "n": "xcasn"}
DEVICE = "msky130_fd_pr__nfet_01v8"
NFET = "sky130_fd_pr__nfet_01v8"


# units of the array, by source

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def _subcircuits(text):
    found = {}
    current = None
    for line in _logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt":
            current = ([field for field in fields[2:] if "=" not in field], [])
            found[fields[1]] = current
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            positional = [field for field in fields if "=" not in field]
            current[1].append((positional[0], positional[1:-1], positional[-1]))
    return found


def _port_source(net):
    # the array's bit lines are u0 to u14 for the unary sources and b0 to b5 for the binary bits
    match = re.fullmatch(r"([ub])(\d+)", net)
    if not match:
        return None
    name = ("t" if match.group(1) == "u" else "b") + match.group(2)
    return name if name in CELLS else None


def array_units(netlist_text):
    """Instance paths of the array's units under xarray, by the source on their drains.

    The array may be the flat extraction or the hierarchical schematic, so every
    subcircuit below tubsteer_array is expanded down to its transistors.
    """
    subcircuits = _subcircuits(netlist_text)
    if "tubsteer_array" not in subcircuits:
        raise MeasurementError("no tubsteer_array subcircuit in the netlist")
    units = {name: [] for name in CELLS}

    def expand(name, path, nets, depth):
        if depth > 20:
            raise MeasurementError(f"the array's subcircuits nest deeper than 20 levels at {path}")
        ports, instances = subcircuits[name]
        for instance, nodes, model in instances:
            mapped = [nets.get(node, f"{path}{node}") for node in nodes]
            if model in subcircuits:
                inner_ports = subcircuits[model][0]
                if len(inner_ports) != len(mapped):
                    raise MeasurementError(f"{path}{instance}: {len(mapped)} nodes for the {len(inner_ports)} ports of {model}")
                expand(model, f"{path}{instance}.", dict(zip(inner_ports, mapped)), depth + 1)
            elif model == NFET:
                source = _port_source(mapped[0])
                if source is not None:
                    units[source].append(f"{path}{instance}")

    ports = subcircuits["tubsteer_array"][0]
    expand("tubsteer_array", "", {port: port for port in ports}, 0)
    for name, weight in zip(CELLS, WEIGHTS):
        if len(units[name]) != weight:
            raise MeasurementError(f"source {name} has {len(units[name])} units in the array, not {weight}")
    return units


# the DC run: currents, output conductance and units

def current_prints(units, supply):
    """Control lines of the DC deck: both sides, both output levels, and every unit.

    Every figure is a named vector shown by print, which gives ten digits where echo
    gives six.
    """
    middle = supply - HALF_SWING
    lines = []

    def cascodes(tag):
        for name in CELLS:
            for side, instance in CASCODES.items():
                lines.append(f"let current_{tag}_{side}_{name} = @m.xswitch_{name}.{instance}.{DEVICE}[id]")
                lines.append(f"print current_{tag}_{side}_{name}")

    def unit_currents(tag):
        for name in CELLS:
            for index, path in enumerate(units[name]):
                lines.append(f"let unit_{tag}_{name}_{index} = @m.xarray.{path}.{DEVICE}[id]")
                lines.append(f"print unit_{tag}_{name}_{index}")

    lines += ["op", "let vbn_op = v(vbn)", "print vbn_op", "let hold_n = i(vhold_n)", "print hold_n"]
    cascodes("p_mid")
    unit_currents("p")
    for tag, level in (("p_low", middle - HALF_SWING), ("p_high", middle + HALF_SWING)):
        lines.append(f"alter vhold_p dc = {level:.6f}")
        lines.append("op")
        cascodes(tag)
    lines.append(f"alter vhold_p dc = {middle:.6f}")
    lines.append("alter vgate_p dc = 0")
    lines.append(f"alter vgate_n dc = {supply:.6f}")
    for tag, level in (("n_mid", middle), ("n_low", middle - HALF_SWING), ("n_high", middle + HALF_SWING)):
        lines.append(f"alter vhold_n dc = {level:.6f}")
        lines.append("op")
        cascodes(tag)
        if tag == "n_mid":
            unit_currents("n")
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CURRENT_LINE = re.compile(r"^current_([pn]_(?:mid|low|high))_([pn])_([tb]\d+) = (\S+)$")
UNIT_LINE_PRINTED = re.compile(r"^unit_([pn])_([tb]\d+)_(\d+) = (\S+)$")
TAGS = ("p_mid", "p_low", "p_high", "n_mid", "n_low", "n_high")


def read_currents(text):
    """Cascode currents and unit currents printed by the DC deck.

    Each unit's current is the mean of the two operating points in which every
    source is on outp and on outn, because the switch pair's mismatch moves the
    bit line, and with it the units, between the two.
    """
    def value(token, line):
        try:
            return float(token)
        except ValueError as error:
            raise MeasurementError(f"unreadable line in the DC log: {line!r}") from error

    sides = {}
    units = {}
    for line in text.splitlines():
        line = line.strip()
        found = CURRENT_LINE.match(line)
        if found:
            sides[(found.group(1), found.group(2), found.group(3))] = value(found.group(4), line)
            continue
        found = UNIT_LINE_PRINTED.match(line)
        if found:
            units.setdefault((found.group(1), found.group(2)), {})[int(found.group(3))] = value(found.group(4), line)
    for tag in TAGS:
        for side in ("p", "n"):
            for name in CELLS:
                if (tag, side, name) not in sides:
                    raise MeasurementError(f"no current for {tag} side {side} source {name} in the DC log")
    unit_lists = {}
    for name, weight in zip(CELLS, WEIGHTS):
        both = []
        for side in ("p", "n"):
            found = units.get((side, name), {})
            if sorted(found) != list(range(weight)):
                raise MeasurementError(f"source {name}: {len(found)} unit currents with every source on {side} in the DC log")
            both.append(np.array([found[index] for index in range(weight)]))
        unit_lists[name] = (both[0] + both[1]) / 2
    return sides, unit_lists


PRINTED = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")


def printed(text, names):
    """Scalars shown by print in an ngspice log; every name must be there and finite."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"unreadable {match.group(1)} in the log: {match.group(2)!r}") from error
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"no {', '.join(missing)} in the log")
    return found


def held_load(text, sides):
    """Load resistor of the DC run: outn held at v_ref with every source on outp.

    The resistor carries the hold source's current and the off side's leakage.
    """
    current = printed(text, ("hold_n",))["hold_n"] + sum(sides[("p_mid", "n", name)] for name in CELLS)
    if not current > 0:
        raise MeasurementError(f"the held load carries no current ({current} A)")
    return HALF_SWING / current


def dc_parameters(sides):
    """Each source's current at the midscale output level and its output conductance.

    The on side carries the source, less what still leaks through the off side,
    which counts against it in vdiff; both sides' measures are averaged. The
    conductance is the slope of the on side over a half swing either side of midscale.
    """
    current = np.zeros(COUNT)
    conductance = np.zeros(COUNT)
    for index, name in enumerate(CELLS):
        on_p = sides[("p_mid", "p", name)] - sides[("p_mid", "n", name)]
        on_n = sides[("n_mid", "n", name)] - sides[("n_mid", "p", name)]
        if not (on_p > 0 and on_n > 0):
            raise MeasurementError(f"source {name} carries no current on its on side")
        current[index] = (on_p + on_n) / 2
        slope_p = (sides[("p_high", "p", name)] - sides[("p_low", "p", name)]) / (2 * HALF_SWING)
        slope_n = (sides[("n_high", "n", name)] - sides[("n_low", "n", name)]) / (2 * HALF_SWING)
        conductance[index] = (slope_p + slope_n) / 2
    return current, conductance


# the steps transient: load and the timing of every cell

def steps_control(stop):
    """Control lines of the steps deck: operating point, load, then the transient."""
    def meters(side):
        return " + ".join(f"i(v.xdut.vmeter_{side}_{name})" for name in CELLS)

    lines = [
        "op",
        "* a failed operating point leaves no vector, and the error voids the run",
        "let vbn_op = v(xdut.vbn)",
        "print vbn_op",
        "",
        "* load resistor from the drops of both loads over the current of every cell, which",
        "* holds whichever side the latches took at the operating point",
        "let load_drop = 2 * v(avdd) - v(outp) - v(outn)",
        f"let load_current = {meters('p')} + {meters('n')}",
        "print load_drop load_current",
        "",
        "* each whole node, and the part of it outside the switch cells: a test current,",
        "* less what enters the cells, over the node voltage",
    ]
    for side, other in (("n", "p"), ("p", "n")):
        if side == "p":
            lines += [f"alter iload{other} acmag = 0", f"alter iload{side} acmag = 1"]
        lines += [
            "ac lin 1 100meg 100meg",
            f"let cell_current = {meters(side)}",
            f"let node_c_{side} = imag(1 / v(out{side})) / (2 * pi * real(frequency))",
            f"let outside_c_{side} = imag((1 - cell_current) / v(out{side})) / (2 * pi * real(frequency))",
            f"print node_c_{side} outside_c_{side}",
        ]
    lines += [
        "",
        "* channel currents of the cascodes, without the drain junctions and overlaps that a",
        "* meter also carries",
    ]
    for name in CELLS:
        lines.append("save " + " ".join(f"@m.xdut.xswitch_{name}.{instance}.{DEVICE}[id]" for instance in CASCODES.values()))
    lines.append(f"tran 1n {stop * 1e9:.4f}n")
    lines += ["set wr_singlescale", "set wr_vecnames"]
    for name in CELLS:
        p, n = (f"@m.xdut.xswitch_{name}.{CASCODES[side]}.{DEVICE}[id]" for side in ("p", "n"))
        lines.append(f"let channel_{name} = {p} - {n}")
    lines.append("wrdata channel.txt " + " ".join(f"channel_{name}" for name in CELLS))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def load_parameters(text):
    """Load of the steps log: the resistor from the operating point, the whole node's capacitance from the AC runs.

    Each node carries the cells that are on and those that are off at the operating
    point, so the capacitance is the mean of the two nodes.
    """
    names = ("load_drop", "load_current", "node_c_p", "node_c_n", "outside_c_p", "outside_c_n")
    found = printed(text, names)
    if not all(found[name] > 0 for name in names):
        raise MeasurementError(f"the load reads no positive drop, current or capacitance: {found}")
    return {"r_load": found["load_drop"] / found["load_current"],
            "c_load": (found["node_c_p"] + found["node_c_n"]) / 2,
            "outside_c": (found["outside_c_p"] + found["outside_c_n"]) / 2}


def lone_transitions(step_codes):
    """The edges at which each source switches alone, as (edge index, on) by source index."""
    found = {index: [] for index in range(COUNT)}
    for edge in range(1, len(step_codes)):
        before, after = ON[step_codes[edge - 1]], ON[step_codes[edge]]
        changed = np.flatnonzero(before != after)
        if changed.size == 1:
            found[int(changed[0])].append((edge, bool(after[changed[0]])))
    for index, edges in found.items():
        turns = [on for _, on in edges]
        least = 1 if index in UNARY else 2
        if turns.count(True) < least or turns.count(False) < least:
            where = "between 64 k and 64 (k + 1)" if index in UNARY else "next to code 0 and to full scale"
            raise MeasurementError(f"source {CELLS[index]} must turn on and off alone {where}")
    return found


def transition(time, values, start, period, what):
    """Normalised change of a cell's channel current over the clock after an edge.

    Returns the uniform time grid from the edge, the ratio r on it, the area of 1 - r
    (the charge that the transition moves late, over the step) and the change.
    """
    t, v = window(time, values, start, start + period, what)
    before = float(v[0])
    after = float(np.interp(start + 0.9 * period, t, v))
    if abs(after - before) < 1e-12:
        raise MeasurementError(f"{what}: the current does not move")
    grid = np.arange(0.0, 0.9 * period, GRID)
    ratio = (np.interp(start + grid, t, v) - before) / (after - before)
    remaining = 1 - ratio
    area = float(np.sum(np.diff(grid) * (remaining[1:] + remaining[:-1])) / 2)
    return grid, ratio, area, after - before


def exponential(grid, delay, tau):
    shifted = np.clip(grid - delay, 0.0, None)
    return 1 - np.exp(-shifted / tau)


def _charge_error(transitions, shift):
    """rms charge and waveform residuals of transitions (slope term, area, grid, ratio) at delay shift."""
    charge, waveform = 0.0, 0.0
    for delay, tau, grid, ratio in transitions:
        miss = ratio - exponential(grid, delay + shift, tau - shift)
        charge += float(np.mean((np.cumsum(miss) * GRID) ** 2))
        waveform += float(np.mean(miss ** 2))
    return np.sqrt(charge / len(transitions)), np.sqrt(waveform / len(transitions))


def _split(transitions, lowest, what):
    """A cell's delay t0, given the slope term and the area of each of its transitions.

    The areas fix delay plus time constant of each transition, so t0 is what is left
    free. It runs over every value that keeps each time constant at TAU_MIN or more and
    t0 at lowest or more, and the best fit in charge is kept.
    """
    highest = min(tau for _, tau, _, _ in transitions) - TAU_MIN
    if highest < lowest:
        raise MeasurementError(f"{what}: no delay leaves every time constant above {TAU_MIN * 1e12:g} ps")
    candidates = np.arange(lowest, highest + GRID / 2, GRID)
    errors = [_charge_error(transitions, shift)[0] for shift in candidates]
    return float(candidates[int(np.argmin(errors))])


def timing_parameters(table, current, conductance, load, step_codes, launch, period):
    """Delay, its slope on direction times imbalance, time constants and polarity of every cell.

    Each cell's channel current (outp cascode less outn cascode) is taken over the
    clock after each launching edge that switches it alone. The direction is +1 when
    the current moves to outp and -1 when it moves to outn, and the imbalance is the
    model's settled vdiff before the edge. A transition's delay is t0 + slope direction
    imbalance and its time constant is that of turning on or off, so its area is delay
    plus time constant.

    A binary bit switches alone next to code 0 and next to full scale, so its own four
    areas give its on and off sums and its slope by least squares. A unary source
    switches alone once each way, between 64 k and 64 (k + 1), so the fifteen are fitted
    together over their thirty areas: one slope and one difference of the off and on
    areas for all, and an on area for each. Each cell's own waveforms then give its
    split between delay and time constant.

    Returns a dict of arrays in the order of codes.SOURCES: delay (t0), delay_slope
    (s/V), rise, fall, polarity, area_residual (rms, s), charge_residual (rms, s) and
    waveform_residual (rms, share of the step).
    """
    names = ("delay", "delay_slope", "rise", "fall", "polarity", "area_residual", "charge_residual", "waveform_residual")
    result = {name: np.zeros(COUNT) for name in names}
    time = table["time"]

    measured = {}
    for index, edges in lone_transitions(step_codes).items():
        name = CELLS[index]
        measured[index] = []
        for edge, on in edges:
            start = launch + edge * period
            grid, ratio, area, change = transition(time, table[f"channel_{name}"], start, period,
                                                    f"source {name} turning {'on' if on else 'off'} at edge {edge}")
            measured[index].append({"edge": edge, "on": on, "grid": grid, "ratio": ratio, "area": area, "change": change})
        signs = {np.sign(item["change"]) * (1 if item["on"] else -1) for item in measured[index]}
        if len(signs) != 1:
            raise MeasurementError(f"source {name}: turning on and off move its current the same way")
        result["polarity"][index] = signs.pop()

    levels = static_levels(np.abs(current) * result["polarity"], conductance, load["supply"], load["r_load"])
    swing = load["r_load"] * np.sum(np.abs(current))
    for items in measured.values():
        for item in items:
            item["imbalance"] = np.sign(item["change"]) * levels[step_codes[item["edge"] - 1]]

    groups = [[index] for index in BINARY] + [UNARY]
    for group in groups:
        items = [(index, item) for index in group for item in measured[index]]
        columns = len(group) + 2
        rows = np.zeros((len(items), columns))
        areas = np.array([item["area"] for _, item in items])
        for row, (index, item) in enumerate(items):
            if len(group) == 1:
                rows[row, 0 if item["on"] else 1] = 1
            else:
                rows[row, group.index(index)] = 1
                rows[row, len(group)] = not item["on"]
            rows[row, -1] = item["imbalance"]
        fit, *_ = np.linalg.lstsq(rows, areas, rcond=None)
        residual = rows @ fit - areas
        slope = fit[-1]
        for position, index in enumerate(group):
            if len(group) == 1:
                sums = {True: fit[0], False: fit[1]}
            else:
                sums = {True: fit[position], False: fit[position] + fit[len(group)]}
            mine = [row for row, (owner, _) in enumerate(items) if owner == index]
            transitions = [(slope * item["imbalance"], sums[item["on"]], item["grid"], item["ratio"])
                           for owner, item in items if owner == index]
            delay = _split(transitions, swing * abs(slope), f"source {CELLS[index]}")
            result["delay"][index] = delay
            result["delay_slope"][index] = slope
            result["rise"][index] = sums[True] - delay
            result["fall"][index] = sums[False] - delay
            result["area_residual"][index] = float(np.sqrt(np.mean(residual[mine] ** 2)))
            charge, waveform = _charge_error(transitions, delay)
            result["charge_residual"][index] = charge
            result["waveform_residual"][index] = waveform
    return result


# the model in Icarus

TIMING = ("delay", "delay_slope", "rise", "fall")
LOAD = ("supply", "r_load", "c_load")


def write_parameters(path, current, conductance, timing, load):
    """timing: per-cell arrays by the names of TIMING; load: supply, r_load and c_load."""
    lines = []
    for index in range(COUNT):
        lines.append(f"current {index} {current[index]:.9e}")
        lines.append(f"conductance {index} {conductance[index]:.9e}")
        for name in TIMING:
            lines.append(f"{name} {index} {timing[name][index]:.9e}")
    values = [(name, load[name]) for name in LOAD] + [("v_ref", load["supply"] - HALF_SWING), ("step", STEP)]
    for name, value in values:
        lines.append(f"{name} -1 {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}: unreadable line {line!r}")
        try:
            values[(fields[0], int(fields[1]))] = float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable line {line!r}") from error
    return values


def parameter_arrays(values):
    """Per-cell arrays and the load of a parameter file read by read_parameters."""
    def per_cell(name):
        try:
            return np.array([values[(name, index)] for index in range(COUNT)])
        except KeyError as missing:
            raise MeasurementError(f"no {name} for every cell in the parameters") from missing

    try:
        load = {name: values[(name, -1)] for name in LOAD}
    except KeyError as missing:
        raise MeasurementError(f"no {missing.args[0][0]} in the parameters") from missing
    return per_cell("current"), per_cell("conductance"), {name: per_cell(name) for name in TIMING}, load


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not installed")
    image = Path(folder) / "tubsteer_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES], check=True)
    return image


def play(image, parameters, code_list, first, count, folder, name="record"):
    """Plays a code record through the model; returns the time and vdiff of the window.

    Code i reaches the latch inputs DATA_DELAY after rising edge i of clk and is taken
    at the falling edge that follows, at LAUNCH + i PERIOD.
    """
    folder = Path(folder)
    record = folder / f"{name}_codes.txt"
    out = folder / f"{name}_vdiff.txt"
    start = LAUNCH + first * PERIOD
    stop = start + count * PERIOD
    record.write_text(f"{PERIOD:.6e} {FIRST_EDGE:.6e} {DATA_DELAY:.6e} {start:.6e} {stop:.6e}\n" + "\n".join(str(code) for code in code_list) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}", f"+record={record}", f"+out={out}"],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise MeasurementError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    data = np.loadtxt(out, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise MeasurementError(f"{out}: the model wrote no record")
    return data[:, 0], data[:, 1]


def tone_sfdr(image, parameters, folder, code_list=None, tone_bin=7, count=128, warmup=4):
    code_list = codes.tone_codes(count=count, cycles=tone_bin, warmup=warmup) if code_list is None else code_list
    time, vdiff = play(image, parameters, code_list, warmup, count, folder, f"tone_bin{tone_bin}_{count}")
    return measure.sfdr(time, vdiff, code_list, LAUNCH, PERIOD, warmup, count, tone_bin), (time, vdiff, code_list)


def tone_error_spur(record, tone_bin=7, count=128, warmup=4):
    time, vdiff, code_list = record
    return measure.error_spur(time, vdiff, code_list, LAUNCH, PERIOD, warmup, count, tone_bin)


# static transfer of the model's equations, for DNL and INL

def static_levels(current, conductance, supply, r_load):
    """Settled vdiff of every code: each side is its load against the sources it carries."""
    magnitude = np.abs(current)
    to_p = np.where(current > 0, ON, 1 - ON)
    v_ref = supply - HALF_SWING
    levels = []
    for share in (to_p, 1 - to_p):
        i_side = share @ magnitude
        g_side = share @ conductance
        levels.append((supply / r_load - i_side + g_side * v_ref) / (1 / r_load + g_side))
    return levels[1] - levels[0]
