"""Full-scale trim: pin levels of a code, the trim block in front of the bias, and the search."""

import numpy as np

from tubsteer import bias
from tubsteer.waveform import MeasurementError, finite_number, trace

CODES = tuple(range(-16, 16))
PINS = 5
TARGET = 1.25e-3
REFERENCE = 39.10e-6
REFERENCE_SCALES = {"low": 0.9, "nominal": 1.0, "high": 1.1}

BIAS_LINES = ("xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias\n"
              "rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20\n")


def bits(code):
    """trim0 to trim4 of a signed code, two's complement with trim4 the sign."""
    if code not in CODES:
        raise ValueError(f"trim code {code} is outside -16 to 15")
    word = code % (1 << PINS)
    return [(word >> index) & 1 for index in range(PINS)]


def pin_nets(code):
    """The trim pins of an instance tied to avdd or vss for a fixed code."""
    return " ".join("avdd" if bit else "0" for bit in bits(code))


def with_trim(circuit, code):
    """A circuit of bias, array and switch cells with the trim block put in front of the bias."""
    if circuit.count(BIAS_LINES) != 1:
        raise MeasurementError("the circuit does not hold the bias and its tie exactly once")
    lines = (f"xtrim avdd 0 iref {pin_nets(code)} iref_core tubsteer_trim\n"
             + BIAS_LINES.replace(" iref ", " iref_core "))
    return circuit.replace(BIAS_LINES, lines)


def sweep_sources():
    """Pins from one swept source vcode, so a DC sweep steps every code."""
    lines = ["vcode code 0 0"]
    for index in range(PINS):
        # offset by a quarter so that floor never meets an integer exactly
        word = "(v(code) + 32.25)"
        level = f"floor({word} / {1 << index}) - 2 * floor({word} / {1 << (index + 1)})"
        lines.append(f"btrim{index} trim{index} 0 v = {{vdd}} * ({level})")
    return "\n".join(lines) + "\n"


def steps_pct(full_scale):
    """Relative steps between neighbouring codes, in percent."""
    return [100 * (full_scale[index + 1] / full_scale[index] - 1) for index in range(len(full_scale) - 1)]


def search(full_scale, target=TARGET):
    """The code nearest the target and its residual in steps of the neighbouring code.

    The step is the one towards the target, so half a step or less means no neighbour lies closer.
    """
    if len(full_scale) != len(CODES):
        raise MeasurementError(f"{len(full_scale)} full-scale values, not {len(CODES)}")
    index = min(range(len(full_scale)), key=lambda position: abs(full_scale[position] - target))
    value = full_scale[index]
    if value < target:
        neighbour = index + 1 if index + 1 < len(full_scale) else index - 1
    else:
        neighbour = index - 1 if index > 0 else index + 1
    step = abs(full_scale[neighbour] - value)
    if step <= 0:
        raise MeasurementError(f"no step between codes {CODES[index]} and {CODES[neighbour]}")
    return CODES[index], (value - target) / step


def figures(sweeps):
    """Figures of the rows from full scale by code, one list for each reference scale."""
    if set(sweeps) != set(REFERENCE_SCALES):
        raise MeasurementError(f"sweeps for {sorted(sweeps)}, not {sorted(REFERENCE_SCALES)}")
    found = {}
    residuals = []
    for name in ("high", "low"):
        code, residual = search(sweeps[name])
        found[f"code_{name}"] = code
        found[f"residual_{name}_steps"] = residual
        found[f"residual_{name}_pct"] = 100 * (sweeps[name][CODES.index(code)] / TARGET - 1)
        residuals.append(abs(residual))
    steps = [step for name in REFERENCE_SCALES for step in steps_pct(sweeps[name])]
    nominal = sweeps["nominal"]
    found["trim_residual_steps"] = max(residuals)
    found["trim_step_min_pct"] = min(steps)
    found["trim_step_max_pct"] = max(steps)
    found["trim_monotonic"] = 1 if min(steps) > 0 else 0
    found["trim_bottom_pct"] = 100 * (nominal[0] / nominal[CODES.index(0)] - 1)
    found["trim_top_pct"] = 100 * (nominal[-1] / nominal[CODES.index(0)] - 1)
    found["fs_error_code0_pct"] = 100 * (nominal[CODES.index(0)] / TARGET - 1)
    return found


def step_settling(time, vbn, sign_pin, bottom, top):
    """Settling of vbn to 0.2 mV after the step to the top code and after the step back.

    The sign pin falls on the step up and rises on the step back; bottom and top are vbn
    at the two codes from operating points.
    """
    time, vbn, sign_pin, bottom, top = trace(time, vbn, sign_pin, bottom, top)
    for name, column in (("bottom", bottom), ("top", top)):
        if np.any(column != column[0]):
            raise MeasurementError(f"the {name} vbn must be a single value")
    level = float(sign_pin.max())
    if not level > 0:
        raise MeasurementError("the sign pin never goes high")
    high = sign_pin > level / 2
    changes = np.flatnonzero(high[:-1] != high[1:])
    if changes.size != 2 or not high[0]:
        raise MeasurementError("the sign pin must start high, fall and rise again, once each")
    up, down = (float(time[index + 1]) for index in changes)
    if not abs(float(top[0]) - float(bottom[0])) > bias.SETTLE_BAND:
        raise MeasurementError("vbn does not move with the trim code")
    rise = bias.settling_time(time, vbn, float(top[0]), up, down)
    fall = bias.settling_time(time, vbn, float(bottom[0]), down, float(time[-1]))
    return rise, fall


def read_sweeps(path):
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasurementError(f"unreadable line in {path.name}: {line!r}")
        values.append(finite_number(fields[1], line))
    count = len(CODES)
    if len(values) != count * 3:
        raise MeasurementError(f"{len(values)} points in {path.name}, not {count * 3}")
    return {name: values[index * count:(index + 1) * count] for index, name in enumerate(("low", "nominal", "high"))}
