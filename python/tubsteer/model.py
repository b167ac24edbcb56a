"""Parameters of the real-number model from transistor runs, and runs of the model in Icarus.

The bit currents, output conductances and unit currents come from DC operating points
with the outputs held (benches/model_currents.sp); the delay and the rise and fall time
constants of each bit come from the transient in which each bit alone turns on and off
(benches/model_steps.sp). model/tubsteer.sv plays a code record with them.
"""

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

R_LOAD = 100.0
C_LOAD = 2e-12
STEP = 10e-12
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
    """Control lines of the DC deck: both sides, both output levels, and every unit."""
    middle = supply - HALF_SWING
    lines = []

    def cascodes(tag):
        for bit in range(BITS):
            for side in ("p", "n"):
                lines.append(f"let {tag}_{side}{bit} = @m.xswitch{bit}.xcas{side}.msky130_fd_pr__nfet_01v8[id]")
                lines.append(f'echo "current {tag} {side} {bit} $&{tag}_{side}{bit}"')

    def unit_currents(tag):
        for bit in range(BITS):
            for index, name in enumerate(units[bit]):
                lines.append(f"let unit = @m.xarray.{name}.msky130_fd_pr__nfet_01v8[id]")
                lines.append(f'echo "unit {tag} {bit} {index} $&unit"')

    lines += ["op", "let vbn_op = v(vbn)", "print vbn_op"]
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


def read_currents(text):
    """Bit currents and unit currents printed by the DC deck.

    Each unit's current is the mean of the two operating points in which every
    bit is on outp and on outn, because the switch pair's mismatch moves the bit
    line, and with it the units, between the two.
    """
    sides = {}
    units = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "current":
            sides[(fields[1], fields[2], int(fields[3]))] = float(fields[4])
        elif len(fields) == 5 and fields[0] == "unit" and fields[1] in ("p", "n"):
            units.setdefault((fields[1], int(fields[2])), {})[int(fields[3])] = float(fields[4])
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
    """Area and 50 % time of a bit's differential current over the clock after an edge.

    The area is that of the shortfall 1 - r of the normalised change r, so both equal
    delay plus time constant for an exponential. Returns (area, t50, change) with
    times from the edge.
    """
    t, v = window(time, values, start, start + PERIOD, what)
    before = float(v[0])
    after = float(np.interp(start + 0.9 * PERIOD, t, v))
    if abs(after - before) < 1e-12:
        raise MeasurementError(f"{what}: the current does not move")
    ratio = (v - before) / (after - before)
    remaining = 1 - ratio
    area = float(np.sum(np.diff(t) * (remaining[1:] + remaining[:-1])) / 2)
    above = np.flatnonzero(ratio >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"{what}: no 50 % crossing after the edge")
    j = above[0]
    t50 = t[j - 1] + (0.5 - ratio[j - 1]) / (ratio[j] - ratio[j - 1]) * (t[j] - t[j - 1])
    return area, float(t50 - start), after - before


def _split(area, t50):
    # delay d and time constant tau of 1 - exp(-(t - d)/tau): area d + tau, t50 d + tau ln 2
    tau = (area - t50) / (1 - math.log(2))
    return area - tau, tau


def timing_parameters(table, swing, step_codes=None):
    """Delay, turn-on and turn-off time constants and the polarity of every bit.

    Each bit's differential current (outp side less outn side) is taken over the clock
    after each edge that turns it on or off, once next to code 0 and once next to full
    scale. The time constants keep each transition's area, which is the charge that the
    transition moves late, and the delay is the earliest of those that the 50 % times
    give. Each time constant is returned at vdiff = 0 with its slope (s/V) against the
    mean of vdiff before and after the transition, ideal levels of -swing to +swing.
    """
    step_codes = codes.step_codes() if step_codes is None else step_codes
    time = table["time"]
    delay = np.zeros(BITS)
    polarity = np.zeros(BITS)
    rise = np.zeros((BITS, 2))
    fall = np.zeros((BITS, 2))
    middle = np.zeros((BITS, 2, 2))

    def level(code):
        return swing * (2 * code / codes.FULL_SCALE - 1)

    for bit in range(BITS):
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
        difference = table[f"v.xdut.vmeter_p{bit}#branch"] - table[f"v.xdut.vmeter_n{bit}#branch"]
        measured = {}
        for (direction, end), index in edges.items():
            measured[(direction, end)] = _transition(time, difference, edge(index), f"bit {bit} turning {direction} at edge {index}")
        changes = [measured[("on", end)][2] for end in (0, 1)] + [-measured[("off", end)][2] for end in (0, 1)]
        if not (all(change > 0 for change in changes) or all(change < 0 for change in changes)):
            raise MeasurementError(f"bit {bit}: turning on and off move its current the same way")
        polarity[bit] = 1.0 if changes[0] > 0 else -1.0
        start = max(0.0, min(_split(area, t50)[0] for area, t50, _ in measured.values()))
        delay[bit] = start
        for end in (0, 1):
            rise[bit, end] = measured[("on", end)][0] - start
            fall[bit, end] = measured[("off", end)][0] - start
            for column, direction in enumerate(("on", "off")):
                index = edges[(direction, end)]
                middle[bit, column, end] = (level(step_codes[index - 1]) + level(step_codes[index])) / 2
        if np.any(rise[bit] <= 0) or np.any(fall[bit] <= 0):
            raise MeasurementError(f"bit {bit}: a transition ends before it starts (rise {rise[bit]}, fall {fall[bit]})")

    # straight lines through the two ends, taken at vdiff = 0
    def line(values, where):
        slope = (values[:, 1] - values[:, 0]) / (where[:, 1] - where[:, 0])
        return values[:, 0] - slope * where[:, 0], slope

    rise_zero, rise_slope = line(rise, middle[:, 0])
    fall_zero, fall_slope = line(fall, middle[:, 1])
    return delay, rise_zero, rise_slope, fall_zero, fall_slope, polarity


# the model in Icarus

def write_parameters(path, current, conductance, timing, supply):
    delay, rise, rise_slope, fall, fall_slope = timing
    lines = []
    for bit in range(BITS):
        lines.append(f"current {bit} {current[bit]:.9e}")
        lines.append(f"conductance {bit} {conductance[bit]:.9e}")
        lines.append(f"delay {bit} {delay[bit]:.9e}")
        lines.append(f"rise {bit} {rise[bit]:.9e}")
        lines.append(f"rise_slope {bit} {rise_slope[bit]:.9e}")
        lines.append(f"fall {bit} {fall[bit]:.9e}")
        lines.append(f"fall_slope {bit} {fall_slope[bit]:.9e}")
    for name, value in (("supply", supply), ("v_ref", supply - HALF_SWING), ("r_load", R_LOAD), ("c_load", C_LOAD), ("step", STEP)):
        lines.append(f"{name} -1 {value:.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        name, index, value = line.split()
        values[(name, int(index))] = float(value)
    return values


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

def static_levels(current, conductance, supply):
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
        levels.append((supply / R_LOAD - i_side + g_side * v_ref) / (1 / R_LOAD + g_side))
    return levels[1] - levels[0]
