"""Parameters of the real-number model measured on the transistors, and runs of the model in Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from tubsteer import codes, measure
from tubsteer.waveform import MeasurementError, read_table, window

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCES = [ROOT / "model" / "tubsteer.sv", ROOT / "model" / "tubsteer_tb.sv"]
BITS = codes.BITS

STEP = 10e-12
GRID = 1e-12
TAU_MIN = 5e-12
HALF_SWING = 0.0625
PERIOD = 10e-9
FIRST_EDGE = 5e-9
DATA_DELAY = 1e-9


# units of the array, by bit

UNIT_LINE = re.compile(r"^(x\S+)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\b", re.I)


def array_units(netlist_text):
    """Instance names of the array's units, by the bit line on their drains."""
    match = re.search(r"^\.subckt\s+tubsteer_array\b.*?^\.ends\b", netlist_text, re.M | re.S | re.I)
    if not match:
        raise MeasurementError("no tubsteer_array subcircuit in the netlist")
    units = {bit: [] for bit in range(BITS)}
    for line in match.group(0).splitlines():
        found = UNIT_LINE.match(line.strip())
        if not found:
            continue
        name, drain = found.group(1).lower(), found.group(2).lower()
        if drain.startswith("b") and drain[1:].isdigit() and int(drain[1:]) < BITS:
            units[int(drain[1:])].append(name)
    for bit, names in units.items():
        if len(names) != 1 << bit:
            raise MeasurementError(f"bit {bit} has {len(names)} units in the array, not {1 << bit}")
    return units


def current_prints(units, supply):
    """Control lines of the DC deck: both sides, both output levels, and every unit.

    Every figure is a named vector shown by print, which gives ten digits where echo
    gives six.
    """
    middle = supply - HALF_SWING
    lines = []

    def cascodes(tag):
        for bit in range(BITS):
            for side in ("p", "n"):
                lines.append(f"let current_{tag}_{side}{bit} = @m.xswitch{bit}.xcas{side}.msky130_fd_pr__nfet_01v8[id]")
                lines.append(f"print current_{tag}_{side}{bit}")

    def unit_currents(tag):
        for bit in range(BITS):
            for index, name in enumerate(units[bit]):
                lines.append(f"let unit_{tag}_{bit}_{index} = @m.xarray.{name}.msky130_fd_pr__nfet_01v8[id]")
                lines.append(f"print unit_{tag}_{bit}_{index}")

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


CURRENT_LINE = re.compile(r"^current_([pn]_(?:mid|low|high))_([pn])(\d+) = (\S+)$")
UNIT_LINE_PRINTED = re.compile(r"^unit_([pn])_(\d+)_(\d+) = (\S+)$")


def read_currents(text):
    """Bit currents and unit currents printed by the DC deck.

    Each unit's current is the mean of the two operating points in which every
    bit is on outp and on outn, because the switch pair's mismatch moves the bit
    line, and with it the units, between the two.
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
            sides[(found.group(1), found.group(2), int(found.group(3)))] = value(found.group(4), line)
            continue
        found = UNIT_LINE_PRINTED.match(line)
        if found:
            units.setdefault((found.group(1), int(found.group(2))), {})[int(found.group(3))] = value(found.group(4), line)
    tags = ("p_mid", "p_low", "p_high", "n_mid", "n_low", "n_high")
    for tag in tags:
        for side in ("p", "n"):
            for bit in range(BITS):
                if (tag, side, bit) not in sides:
                    raise MeasurementError(f"no current for {tag} side {side} bit {bit} in the DC log")
    unit_lists = {}
    for bit in range(BITS):
        both = []
        for side in ("p", "n"):
            found = units.get((side, bit), {})
            if len(found) != 1 << bit:
                raise MeasurementError(f"bit {bit}: {len(found)} unit currents with every bit on {side} in the DC log")
            both.append(np.array([found[index] for index in range(1 << bit)]))
        unit_lists[bit] = (both[0] + both[1]) / 2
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


def load_parameters(text):
    """Load resistor and capacitor from the steps log: the drop at code 0 and the AC run."""
    found = printed(text, ("load_drop", "load_current", "load_c", "node_c"))
    if not (found["load_drop"] > 0 and found["load_current"] > 0 and found["load_c"] > 0):
        raise MeasurementError(f"the load reads no positive drop, current or capacitance: {found}")
    return {"r_load": found["load_drop"] / found["load_current"], "c_load": found["load_c"], "node_c": found["node_c"]}


def held_load(text, sides):
    """Load resistor of the DC run: outn held at v_ref with every bit on outp.

    The resistor carries the hold source's current and the off side's leakage.
    """
    current = printed(text, ("hold_n",))["hold_n"] + sum(sides[("p_mid", "n", bit)] for bit in range(BITS))
    if not current > 0:
        raise MeasurementError(f"the held load carries no current ({current} A)")
    return HALF_SWING / current


def dc_parameters(sides):
    """Each bit's current at the midscale output level and its output conductance.

    The on side carries the bit, less what still leaks through the off side, which
    counts against it in vdiff; both sides' measures are averaged. The conductance
    is the slope of the on side over a half swing either side of midscale.
    """
    current = np.zeros(BITS)
    conductance = np.zeros(BITS)
    for bit in range(BITS):
        on_p = sides[("p_mid", "p", bit)] - sides[("p_mid", "n", bit)]
        on_n = sides[("n_mid", "n", bit)] - sides[("n_mid", "p", bit)]
        if not (on_p > 0 and on_n > 0):
            raise MeasurementError(f"bit {bit} carries no current on its on side")
        current[bit] = (on_p + on_n) / 2
        slope_p = (sides[("p_high", "p", bit)] - sides[("p_low", "p", bit)]) / (2 * HALF_SWING)
        slope_n = (sides[("n_high", "n", bit)] - sides[("n_low", "n", bit)]) / (2 * HALF_SWING)
        conductance[bit] = (slope_p + slope_n) / 2
    return current, conductance


# timing of each bit from the steps transient

def edge(index):
    return FIRST_EDGE + index * PERIOD


def _transition(time, values, start, what):
    """Normalised change of a bit's differential current over the clock after an edge.

    Returns the uniform time grid from the edge, the ratio r on it, the area of 1 - r
    (the charge that the transition moves late, over the step) and the change.
    """
    t, v = window(time, values, start, start + PERIOD, what)
    before = float(v[0])
    after = float(np.interp(start + 0.9 * PERIOD, t, v))
    if abs(after - before) < 1e-12:
        raise MeasurementError(f"{what}: the current does not move")
    grid = np.arange(0.0, 0.9 * PERIOD, GRID)
    ratio = (np.interp(start + grid, t, v) - before) / (after - before)
    remaining = 1 - ratio
    area = float(np.sum(np.diff(grid) * (remaining[1:] + remaining[:-1])) / 2)
    return grid, ratio, area, after - before


def exponential(grid, delay, tau):
    shifted = np.clip(grid - delay, 0.0, None)
    return 1 - np.exp(-shifted / tau)


def _split(transitions, on_area, off_area, slope):
    """Common delay t0 that leaves each transition's area and fits the waveforms best.

    Every transition i has the delay t0 + slope p_i and the time constant of its kind
    (on_area or off_area less t0), so t0 is the one value left free. It runs over every
    value that keeps each delay at zero or more and each time constant at TAU_MIN or more.
    """
    lowest = max(0.0, max(-slope * p for p, _, _, _ in transitions))
    highest = min(on_area, off_area) - TAU_MIN
    if highest < lowest:
        raise MeasurementError(f"no delay leaves every time constant above {TAU_MIN * 1e12:g} ps "
                               f"(areas {on_area * 1e12:.1f} and {off_area * 1e12:.1f} ps)")

    def error(t0, charge):
        total = 0.0
        for p, on, grid, ratio in transitions:
            tau = (on_area if on else off_area) - t0
            miss = ratio - exponential(grid, t0 + slope * p, tau)
            total += float(np.mean((np.cumsum(miss) * GRID if charge else miss) ** 2))
        return np.sqrt(total / len(transitions))

    candidates = np.arange(lowest, highest + GRID / 2, GRID)
    best = float(candidates[int(np.argmin([error(t0, True) for t0 in candidates]))])
    return best, error(best, True), error(best, False)


def _bit_edges(bit, step_codes):
    weight = 1 << bit
    edges = {}
    for index in range(1, len(step_codes)):
        before, after = step_codes[index - 1], step_codes[index]
        if before == 0 and after == weight:
            edges[("on", 0)] = index
        elif before == weight and after == 0:
            edges[("off", 0)] = index
        elif before == codes.FULL_SCALE and after == codes.FULL_SCALE - weight:
            edges[("off", 1)] = index
        elif before == codes.FULL_SCALE - weight and after == codes.FULL_SCALE:
            edges[("on", 1)] = index
    if len(edges) != 4:
        raise MeasurementError(f"bit {bit} must turn on and off alone from code 0 and from full scale")
    return edges


def timing_parameters(table, current, conductance, load, step_codes=None):
    """Delay, its slope on direction times imbalance, time constants and polarity of every bit.

    Each bit's differential current (outp side less outn side) is taken over the clock
    after each edge that turns it on or off alone, next to code 0 and next to full scale.
    The direction is +1 when the bit's current moves to outp and -1 when it moves to
    outn, and the imbalance is the model's settled vdiff before the edge. The delay of
    a transition is t0 + slope direction imbalance and its time constant is that of
    turning on or off, so that delay plus time constant is its area. The areas give the
    slope and the two sums by least squares, and the waveforms give t0.

    Returns a dict of per-bit arrays: delay (t0), delay_slope (s/V), rise, fall,
    polarity, area_residual (rms, s) and waveform_residual (rms, share of the step).
    """
    step_codes = codes.step_codes() if step_codes is None else step_codes
    time = table["time"]
    names = ("delay", "delay_slope", "rise", "fall", "polarity", "area_residual", "charge_residual", "waveform_residual")
    result = {name: np.zeros(BITS) for name in names}

    measured = {}
    for bit in range(BITS):
        edges = _bit_edges(bit, step_codes)
        difference = table[f"v.xdut.vmeter_p{bit}#branch"] - table[f"v.xdut.vmeter_n{bit}#branch"]
        measured[bit] = {key: (index,) + _transition(time, difference, edge(index), f"bit {bit} turning {key[0]} at edge {index}")
                         for key, index in edges.items()}
        on_changes = [measured[bit][("on", end)][4] for end in (0, 1)]
        off_changes = [-measured[bit][("off", end)][4] for end in (0, 1)]
        if not (all(change > 0 for change in on_changes + off_changes) or all(change < 0 for change in on_changes + off_changes)):
            raise MeasurementError(f"bit {bit}: turning on and off move its current the same way")
        result["polarity"][bit] = 1.0 if on_changes[0] > 0 else -1.0
    levels = static_levels(np.abs(current) * result["polarity"], conductance, load["supply"], load["r_load"])

    for bit in range(BITS):
        rows, areas, transitions = [], [], []
        for (kind, _), (index, grid, ratio, area, change) in measured[bit].items():
            imbalance = np.sign(change) * levels[step_codes[index - 1]]
            rows.append([kind == "on", kind == "off", imbalance])
            areas.append(area)
            transitions.append((imbalance, kind == "on", grid, ratio))
        rows, areas = np.array(rows, dtype=float), np.array(areas)
        fit, *_ = np.linalg.lstsq(rows, areas, rcond=None)
        on_area, off_area, slope = fit
        t0, charge_rms, waveform_rms = _split(transitions, on_area, off_area, slope)
        result["delay"][bit] = t0
        result["delay_slope"][bit] = slope
        result["rise"][bit] = on_area - t0
        result["fall"][bit] = off_area - t0
        result["area_residual"][bit] = float(np.sqrt(np.mean((rows @ fit - areas) ** 2)))
        result["charge_residual"][bit] = charge_rms
        result["waveform_residual"][bit] = waveform_rms
    return result


# the model in Icarus

TIMING = ("delay", "delay_slope", "rise", "fall")
LOAD = ("supply", "r_load", "c_load")


def write_parameters(path, current, conductance, timing, load):
    """timing: per-bit arrays by the names of TIMING; load: supply, r_load and c_load."""
    lines = []
    for bit in range(BITS):
        lines.append(f"current {bit} {current[bit]:.9e}")
        lines.append(f"conductance {bit} {conductance[bit]:.9e}")
        for name in TIMING:
            lines.append(f"{name} {bit} {timing[name][bit]:.9e}")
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
        values[(fields[0], int(fields[1]))] = float(fields[2])
    return values


def parameter_arrays(values):
    """Per-bit arrays and the load of a parameter file read by read_parameters."""
    def per_bit(name):
        try:
            return np.array([values[(name, bit)] for bit in range(BITS)])
        except KeyError as missing:
            raise MeasurementError(f"no {name} for every bit in the parameters") from missing

    try:
        load = {name: values[(name, -1)] for name in LOAD}
    except KeyError as missing:
        raise MeasurementError(f"no {missing.args[0][0]} in the parameters") from missing
    return per_bit("current"), per_bit("conductance"), {name: per_bit(name) for name in TIMING}, load


def compile_model(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise MeasurementError("Icarus Verilog (iverilog, vvp) is not installed")
    image = Path(folder) / "tubsteer_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(source) for source in SOURCES], check=True)
    return image


def play(image, parameters, code_list, first, count, folder, name="record"):
    """Plays a code record through the model; returns the time and vdiff of the window."""
    folder = Path(folder)
    record = folder / f"{name}_codes.txt"
    out = folder / f"{name}_vdiff.txt"
    start = FIRST_EDGE + first * PERIOD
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
    return measure.sfdr(time, vdiff, code_list, FIRST_EDGE, PERIOD, warmup, count, tone_bin), (time, vdiff, code_list)


# static transfer of the model's equations, for DNL and INL

def static_levels(current, conductance, supply, r_load):
    """Settled vdiff of every code: each side is its load against the bits it carries."""
    every = np.arange(codes.FULL_SCALE + 1)
    bits = ((every[:, None] >> np.arange(BITS)) & 1).astype(float)
    magnitude = np.abs(current)
    to_p = np.where(current > 0, bits, 1 - bits)
    v_ref = supply - HALF_SWING
    levels = []
    for share in (to_p, 1 - to_p):
        i_side = share @ magnitude
        g_side = share @ conductance
        levels.append((supply / r_load - i_side + g_side * v_ref) / (1 / r_load + g_side))
    return levels[1] - levels[0]


def switching_delays(table, step_codes=None):
    """Each bit's mean switching delay from the clock edge, from its channel current.

    The area of each of the four lone transitions (on and off, next to code 0 and to
    full scale) is the delay of the charge that it moves. The areas are fitted, as in
    timing_parameters, to an on and an off area and a term in direction times the
    ideal level before the edge, and the mean of the on and off areas is the delay.
    """
    step_codes = codes.step_codes() if step_codes is None else step_codes
    delays = np.zeros(BITS)
    for bit in range(BITS):
        rows, areas = [], []
        for (kind, _), index in _bit_edges(bit, step_codes).items():
            _, _, area, change = _transition(table["time"], table[f"channel{bit}"], edge(index), f"bit {bit} channel at edge {index}")
            level = 2 * step_codes[index - 1] / codes.FULL_SCALE - 1
            rows.append([kind == "on", kind == "off", np.sign(change) * level])
            areas.append(area)
        fit, *_ = np.linalg.lstsq(np.array(rows, dtype=float), np.array(areas), rcond=None)
        delays[bit] = (fit[0] + fit[1]) / 2
    return delays
