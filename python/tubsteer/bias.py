import numpy as np

from .waveform import MeasurementError, sample, trace, window

SETTLE_BAND = 0.2e-3


# loop gain

def _complex(values, what):
    array = np.asarray(values, dtype=complex)
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{what} must be a non-empty list")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what} holds a non-finite value")
    return array


def tian_loop_gain(driver, load, through, injected=1.0):
    # The loop's signal arrives at the driver side of the series source. through is the current
    # in that source, driver side to load side, while the shunt source feeds the driver side.
    driver = _complex(driver, "driver voltage")
    load = _complex(load, "load voltage")
    through = _complex(through, "through current")
    if not driver.shape == load.shape == through.shape:
        raise MeasurementError("the two injection runs differ in length")
    if np.any(load == 0) or np.any(through == 0):
        raise MeasurementError("a zero voltage or current at the break, so the injection did not reach it")

    voltage_ratio = -driver / load
    current_ratio = (injected - through) / through
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasurementError("the two injection runs are inconsistent")
    return (voltage_ratio * current_ratio - 1) / denominator


def _frequencies(frequency, size):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size != size:
        raise MeasurementError("frequency and loop gain differ in length")
    if frequency.size < 2 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError("a sweep needs at least two positive frequencies")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequencies must rise")
    return frequency


def unity_crossings(frequency, gain):
    gain = _complex(gain, "loop gain")
    frequency = _frequencies(frequency, gain.size)
    if not abs(gain[0]) > 1:
        raise MeasurementError(
            f"loop gain is {abs(gain[0]):.3g} at {frequency[0]:.3g} Hz, so it never crosses unity from above"
        )
    if not gain[0].real > 0:
        raise MeasurementError("loop gain is negative at the lowest frequency (positive feedback or swapped sides?)")
    if not abs(gain[-1]) < 1:
        raise MeasurementError(f"loop gain is still {abs(gain[-1]):.3g} at {frequency[-1]:.3g} Hz")

    # log magnitude and unwrapped phase are close to straight on a log frequency axis
    position = np.log10(frequency)
    level = np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = []
    for index in np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0)):
        fraction = level[index] / (level[index] - level[index + 1])
        at = position[index] + fraction * (position[index + 1] - position[index])
        crossings.append((10**at, phase[index] + fraction * (phase[index + 1] - phase[index])))
    return crossings


def loop_margins(frequency, gain):
    crossings = unity_crossings(frequency, gain)
    unity_gain = crossings[-1][0]
    margin = min(180 + phase for _, phase in crossings)
    return float(unity_gain), float(margin)


def replica_transconductance(current, vbn):
    current, vbn = trace(current, vbn)
    step = vbn[-1] - vbn[0]
    if step == 0:
        raise MeasurementError("vbn does not move with the reference current")
    gm = (current[-1] - current[0]) / step
    if not gm > 0:
        raise MeasurementError(f"replica transconductance is {gm:.4g} S, vbn falls as the reference rises")
    return float(gm)


def node_capacitance(frequency, voltage, at=1e5):
    # 1 A injected into the closed loop's node sees gm + j w C, so C is the imaginary part over w
    voltage = _complex(voltage, "node voltage")
    frequency = _frequencies(frequency, voltage.size)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"the sweep {frequency[0]:.3g} to {frequency[-1]:.3g} Hz misses {at:.3g} Hz")
    if np.any(voltage == 0):
        raise MeasurementError("zero node voltage, the injection did not reach the node")
    capacitance = (1 / voltage).imag / (2 * np.pi * frequency)
    value = float(np.interp(np.log10(at), np.log10(frequency), capacitance))
    if not value > 0:
        raise MeasurementError(f"node capacitance is {value:.4g} F")
    return value


def expected_unity_gain(gm, capacitance):
    return gm / (2 * np.pi * capacitance)


# start-up

def _first_crossing(time, values, level):
    index = int(np.argmax(values > level))
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def reference_edges(time, reference):
    time, reference = trace(time, reference)
    level = float(reference.max())
    if not level > 0:
        raise MeasurementError("the reference current never turns on")
    if not reference[0] < 0.1 * level:
        raise MeasurementError("the record must start before the reference ramps up")

    above = reference > level / 2
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 3 or not above[changes[0] + 1]:
        raise MeasurementError("the reference must rise, fall and rise again, once each")
    edges = []
    for index in changes:
        fraction = (level / 2 - reference[index]) / (reference[index + 1] - reference[index])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))

    # ngspice writes no row at zero under uic, so the ramp is extrapolated back from 10 % and 90 %
    early = _first_crossing(time, reference, 0.1 * level)
    late = _first_crossing(time, reference, 0.9 * level)
    return early - (late - early) / 8, edges[1], edges[2]


def settling_time(time, values, final, start, stop, origin=None, band=SETTLE_BAND, hold=5e-6):
    origin = start if origin is None else origin
    time, values = window(time, values, start, stop, "vbn over the settling window")
    error = values - final
    outside = np.flatnonzero(np.abs(error) > band)
    if outside.size == 0:
        return float(start - origin)
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError(f"vbn is {error[-1] * 1e3:.3f} mV from its final value at {stop:.6g} s")

    bound = np.copysign(band, error[last])
    fraction = (error[last] - bound) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    # vbn must be seen to stay in the band, not only to enter it as its window ends
    if stop - crossing < hold:
        raise MeasurementError(f"vbn enters the band only {(stop - crossing) * 1e6:.3f} us before its window ends")
    return float(crossing - origin)


def startup(time, vbn, vbn_final, output, reference, readings=(10e-6, 100e-6)):
    time, vbn, vbn_final, output, reference = trace(time, vbn, vbn_final, output, reference)
    final = float(vbn_final[0])
    if np.any(vbn_final != final):
        raise MeasurementError("the final vbn must be a single value")

    ramp, removal, restore = reference_edges(time, reference)
    if removal + max(readings) >= restore:
        raise MeasurementError("the reference is restored before the last off-current reading")
    if not sample(time, output, removal, "output current at removal")[0] > 0:
        raise MeasurementError("no output current at full scale (swapped sense sources?)")

    settle = settling_time(time, vbn, final, float(time[0]), removal, origin=ramp)
    recover = settling_time(time, vbn, final, restore, float(time[-1]))
    currents = sample(time, output, [removal + delay for delay in readings], "output current after removal")
    return settle, [float(value) for value in currents], recover
