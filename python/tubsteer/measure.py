import numpy as np

from .codes import FULL_SCALE, WEIGHT_LIST, mask_code, source_levels
from .waveform import MeasurementError, mean, sample, trace, window


def worst_abs(values):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values to pick a worst from")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value among the figures")
    return float(np.max(np.abs(values)))


def _codes(codes, least=2):
    array = np.asarray(codes)
    if array.ndim != 1 or array.size < least:
        raise MeasurementError(f"a code list needs at least {least} codes")
    if not np.all(np.isfinite(array.astype(float))) or np.any(array != np.round(array)):
        raise MeasurementError("codes must be integers")
    array = array.astype(int)
    if array.min() < 0 or array.max() > FULL_SCALE:
        raise MeasurementError(f"codes must lie in 0 to {FULL_SCALE}")
    return array


def _positive_lsb(lsb):
    if not np.isfinite(lsb) or lsb <= 0:
        raise MeasurementError(
            f"endpoint LSB is {lsb:.4e} V, code {FULL_SCALE} must sit above code 0 (swapped outputs?)"
        )
    return lsb


# static linearity

def endpoint_line(levels):
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (FULL_SCALE + 1,):
        raise MeasurementError(f"expected {FULL_SCALE + 1} levels, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("non-finite level")
    lsb = _positive_lsb((levels[-1] - levels[0]) / FULL_SCALE)
    return float(levels[0]), float(lsb)


def inl_dnl(levels):
    offset, lsb = endpoint_line(levels)
    levels = np.asarray(levels, dtype=float)
    inl = (levels - offset) / lsb - np.arange(FULL_SCALE + 1)
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl


def _masks(masks, sources):
    array = np.asarray(masks)
    if array.ndim != 1 or array.size < 2:
        raise MeasurementError("a step list needs at least two steps")
    if np.any(array != np.round(array)) or array.min() < 0 or array.max() >= 1 << sources:
        raise MeasurementError(f"steps must be masks of {sources} sources")
    return array.astype(np.int64)


def source_steps(masks, levels, weights=WEIGHT_LIST):
    """Step of each source from the all-off level just before it, with the masks and levels checked."""
    masks = _masks(masks, len(weights))
    levels = np.asarray(levels, dtype=float)
    if levels.shape != masks.shape:
        raise MeasurementError(f"{levels.size} levels for {masks.size} steps")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("non-finite level")

    steps = np.zeros(len(weights))
    for index in range(len(weights)):
        where = np.flatnonzero(masks == 1 << index)
        if where.size != 1:
            raise MeasurementError(f"source {index} must be on alone in exactly one step")
        step = int(where[0])
        if step == 0 or masks[step - 1] != 0:
            raise MeasurementError(f"source {index} alone must follow an all-off step")
        steps[index] = levels[step] - levels[step - 1]
    return steps, masks, levels


def weight_error(masks, levels, weights=WEIGHT_LIST):
    """Worst distance, in LSB, of a source's step from its weight times the mean unit step."""
    steps, _, _ = source_steps(masks, levels, weights)
    weights = np.asarray(weights, dtype=float)
    unit = _positive_lsb(float(np.sum(steps)) / float(np.sum(weights)))
    return worst_abs(steps / unit - weights)


def superposed_levels(masks, levels, weights=WEIGHT_LIST, zero_spread_lsb=0.02):
    """All 1024 levels from the DC steps of all sources off, each source alone and some check codes.

    Returns the levels and the worst distance, in LSB, between a check step as simulated
    and as superposed.
    """
    steps, masks, levels = source_steps(masks, levels, weights)
    lsb = _positive_lsb(float(np.sum(steps)) / float(np.sum(weights)))
    zeros = levels[masks == 0]
    if np.ptp(zeros) > zero_spread_lsb * lsb:
        raise MeasurementError(
            f"all sources off reads {np.ptp(zeros) / lsb:.4f} LSB apart across the steps, so a step did not settle"
        )

    on = np.array([source_levels(code) for code in range(FULL_SCALE + 1)])
    superposed = float(np.mean(zeros)) + on @ steps

    singles = {1 << index for index in range(len(weights))}
    checks = [index for index, mask in enumerate(masks) if mask != 0 and int(mask) not in singles]
    if not checks:
        raise MeasurementError("no check step beside all off and the single sources")
    additivity = 0.0
    for index in checks:
        code = mask_code(int(masks[index]))
        if code is None:
            raise MeasurementError(f"check step {index} is not a code")
        additivity = max(additivity, abs(levels[index] - superposed[code]) / lsb)
    return superposed, float(additivity)


# function error

def _held_endpoints(samples, codes):
    held = np.zeros(codes.size, dtype=bool)
    held[1:] = codes[1:] == codes[:-1]
    low = samples[held & (codes == 0)]
    high = samples[held & (codes == FULL_SCALE)]
    if low.size == 0 or high.size == 0:
        raise MeasurementError(f"the code list must hold both 0 and {FULL_SCALE} for two clocks")
    offset = float(np.mean(low))
    return offset, _positive_lsb((float(np.mean(high)) - offset) / FULL_SCALE)


def _ninety_percent_samples(time, vdiff, codes, t0, period):
    # clock 0 is left out because its output comes from the operating point
    instants = t0 + (np.arange(codes.size) + 0.9) * period
    samples = np.full(codes.size, np.nan)
    samples[1:] = sample(time, vdiff, instants[1:], "vdiff at the 90 % samples")
    return samples


def function_errors(time, vdiff, codes, t0, period):
    """Error in LSB of each clock's 90 % sample from the endpoint line; clock 0 reads nan."""
    codes = _codes(codes)
    time, vdiff = trace(time, vdiff)
    samples = _ninety_percent_samples(time, vdiff, codes, t0, period)
    offset, lsb = _held_endpoints(samples, codes)
    return (samples - offset) / lsb - codes


def function_error(time, vdiff, codes, t0, period):
    return worst_abs(function_errors(time, vdiff, codes, t0, period)[1:])


def full_swing_window(codes, t0, period):
    """The longest run of clocks that each step between codes 0 and full scale, from half a
    period before its first launch to half a period after its last, so that it holds the
    register edges of the same words."""
    codes = _codes(codes)
    swings = [index for index in range(1, codes.size) if {int(codes[index - 1]), int(codes[index])} == {0, FULL_SCALE}]
    if not swings:
        raise MeasurementError(f"the code list never steps between 0 and {FULL_SCALE}")
    best, run = [swings[0]], [swings[0]]
    for index in swings[1:]:
        run = run + [index] if index == run[-1] + 1 else [index]
        if len(run) > len(best):
            best = run
    return t0 + (best[0] - 0.5) * period, t0 + (best[-1] + 0.5) * period


# spectrum

def _segment_fourier(time, values, start, duration, harmonics):
    # exact integral of the piecewise-linear record against exp(-j w t), segment by segment,
    # with a series for the slope term where the closed form would cancel
    width = np.diff(time)
    centre = (time[1:] + time[:-1]) / 2 - start
    average = (values[1:] + values[:-1]) / 2
    rise = np.diff(values)
    result = np.empty(len(harmonics), dtype=complex)
    for index, harmonic in enumerate(harmonics):
        omega = 2 * np.pi * harmonic / duration
        theta = omega * width
        even = np.sinc(theta / (2 * np.pi))
        small = np.abs(theta) < 0.1
        odd = np.empty_like(theta)
        t = theta[small]
        odd[small] = t / 12 - t**3 / 480 + t**5 / 53760
        t = theta[~small]
        odd[~small] = 2 * (np.sin(t / 2) - t / 2 * np.cos(t / 2)) / t**2
        result[index] = np.sum(width * np.exp(-1j * omega * centre) * (average * even - 1j * rise * odd))
    return result / duration


def _held_fourier(codes, period, harmonics):
    count = codes.size
    duration = count * period
    result = np.empty(len(harmonics), dtype=complex)
    for index, harmonic in enumerate(harmonics):
        phase = 2 * np.pi * harmonic * (np.arange(count) + 0.5) / count
        result[index] = np.sum(codes * np.exp(-1j * phase)) * np.sinc(harmonic / count) * period
    return result / duration


def _analysed_codes(codes, first, count, tone_bin):
    codes = _codes(codes)
    if count < 4 or count % 2:
        raise MeasurementError("the analysed clock count must be even and at least 4")
    if not 1 <= tone_bin <= count // 2:
        raise MeasurementError("tone bin outside the first Nyquist zone")
    if first < 0 or first + count > codes.size:
        raise MeasurementError("the code list does not cover the analysed clocks")
    return codes[first:first + count]


def _record_lines(time, vdiff, t0, period, first, count):
    start = t0 + first * period
    duration = count * period
    time, vdiff = window(time, vdiff, start, start + duration, "vdiff over the analysed clocks")
    harmonics = np.arange(1, count // 2 + 1)
    return harmonics, duration, _segment_fourier(time, vdiff, start, duration, harmonics)


def sfdr(time, vdiff, codes, t0, period, first, count=128, tone_bin=7):
    analysed = _analysed_codes(codes, first, count, tone_bin)
    _, _, spectrum = _record_lines(time, vdiff, t0, period, first, count)
    power = np.abs(spectrum) ** 2

    tone = power[tone_bin - 1]
    spur = np.max(np.delete(power, tone_bin - 1))
    if not tone > spur:
        raise MeasurementError(f"bin {tone_bin} is not the largest in the first Nyquist zone")
    if spur <= 0:
        raise MeasurementError("no spur power at all, the record cannot come from a simulation")

    ideal = _held_fourier(analysed, period, [tone_bin])[0]
    if np.real(spectrum[tone_bin - 1] * np.conj(ideal)) <= 0:
        raise MeasurementError("tone phase is more than 90 degrees from the code sequence (swapped outputs?)")
    return float(10 * np.log10(tone / spur))


def ideal_sfdr(codes, first=0, count=128, tone_bin=7):
    """SFDR of the ideal held record of the analysed codes, in dB."""
    analysed = _analysed_codes(codes, first, count, tone_bin)
    harmonics = np.arange(1, count // 2 + 1)
    power = np.abs(_held_fourier(analysed, 1.0, harmonics)) ** 2
    tone = power[tone_bin - 1]
    spur = np.max(np.delete(power, tone_bin - 1))
    if not tone > spur or spur <= 0:
        raise MeasurementError(f"the codes hold no tone in bin {tone_bin} above their spurs")
    return float(10 * np.log10(tone / spur))


def error_spur(time, vdiff, codes, t0, period, first, count=128, tone_bin=7):
    """Largest line of v_diff less the fitted ideal held record, in dBc of the tone, and its bin."""
    analysed = _analysed_codes(codes, first, count, tone_bin)

    # the offset moves only bin 0, which is not searched, so gain and delay are all that is fitted
    harmonics, duration, measured = _record_lines(time, vdiff, t0, period, first, count)
    omega = 2 * np.pi * harmonics / duration
    ideal = _held_fourier(analysed, period, harmonics)
    tone = tone_bin - 1
    if not np.abs(ideal[tone]) > 0:
        raise MeasurementError(f"the codes hold no tone in bin {tone_bin}")

    # delay from the tone's phase, then Newton steps on the least-squares fit over every line,
    # with the gain solved for at each delay
    delay = -np.angle(measured[tone] / ideal[tone]) / omega[tone]
    product = np.conj(ideal) * measured
    step = np.inf
    for _ in range(8):
        rotated = product * np.exp(1j * omega * delay)
        slope = np.sum(np.real(1j * omega * rotated))
        curvature = -np.sum(np.real(omega**2 * rotated))
        if not curvature < 0:
            raise MeasurementError("the delay fit of the ideal record has no maximum near the tone's phase")
        step = slope / curvature
        delay -= step
    if abs(step) > 1e-6 * period:
        raise MeasurementError(f"the delay fit of the ideal record still moves {abs(step):.3e} s")
    if abs(delay) > period / 2:
        raise MeasurementError(
            f"the ideal record fits with a delay of {delay * 1e9:.3f} ns, more than half a clock (swapped outputs?)"
        )

    shifted = ideal * np.exp(-1j * omega * delay)
    gain = np.real(np.sum(np.conj(shifted) * measured)) / np.sum(np.abs(shifted) ** 2)
    if gain <= 0:
        raise MeasurementError("the fitted gain of the ideal record is not positive (swapped outputs?)")

    # the tone's own line is what gain and delay were fitted to, so it is left out
    power = np.abs(measured - gain * shifted) ** 2
    power[tone] = 0.0
    spur = int(np.argmax(power))
    if not power[spur] > 0:
        raise MeasurementError("no error power at all, the record cannot come from a simulation")
    if not power[spur] < np.abs(measured[tone]) ** 2:
        raise MeasurementError(f"the error spur in bin {spur + 1} exceeds the tone in bin {tone_bin}")
    return float(10 * np.log10(power[spur] / np.abs(measured[tone]) ** 2)), spur + 1

# transitions

def settling(time, vdiff, t_edge, period, v_final, lsb):
    _positive_lsb(lsb)
    time, vdiff = window(time, vdiff, t_edge, t_edge + period, "vdiff over the settling period")
    error = vdiff - v_final
    outside = np.flatnonzero(np.abs(error) > lsb)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return period * 1e9

    bound = np.copysign(lsb, error[last])
    fraction = (error[last] - bound) / (error[last] - error[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float((crossing - t_edge) * 1e9)


def glitch(time, vdiff, t_edge, period, v_final):
    time, vdiff = window(time, vdiff, t_edge, t_edge + period, "vdiff over the glitch period")
    error = vdiff - v_final
    left = error[:-1]
    right = error[1:]
    width = np.diff(time)
    magnitude = np.abs(left) + np.abs(right)
    same_sign = left * right >= 0

    # a segment that crosses v_final is two triangles, so |error| is integrated exactly
    area = np.where(
        same_sign,
        width * magnitude / 2,
        width * (left**2 + right**2) / (2 * np.where(same_sign, 1.0, magnitude)),
    )
    return float(np.sum(area) * 1e12)


def _major_transitions(codes):
    major = [
        index for index in range(1, codes.size)
        if (codes[index - 1], codes[index]) in ((511, 512), (512, 511))
    ]
    if not major:
        raise MeasurementError("the code list has no 511 to 512 transition")
    return major


def midscale(time, vdiff, codes, t0, period):
    codes = _codes(codes)
    time, vdiff = trace(time, vdiff)
    samples = _ninety_percent_samples(time, vdiff, codes, t0, period)
    offset, lsb = _held_endpoints(samples, codes)

    major = _major_transitions(codes)

    def final(index):
        edge = t0 + index * period
        return mean(time, vdiff, edge + 0.95 * period, edge + period, "vdiff at the end of a clock")

    settle = []
    area = []
    for index in major:
        before = final(index - 1)
        after = final(index)
        if (after - before) * (codes[index] - codes[index - 1]) <= 0:
            raise MeasurementError(
                f"clock {index}: code 512 does not settle above code 511 (swapped outputs?)"
            )
        edge = t0 + index * period
        settle.append(settling(time, vdiff, edge, period, after, lsb))
        area.append(glitch(time, vdiff, edge, period, after))
    return worst_abs(settle), worst_abs(area)


def common_mode_excursion(time, vcommon, codes, t0, period):
    """Largest move of (outp + outn) / 2 from its settled level in the clock of a 511 to 512 transition."""
    codes = _codes(codes)
    time, vcommon = trace(time, vcommon)
    major = _major_transitions(codes)

    peaks = []
    for index in major:
        edge = t0 + index * period
        settled = mean(time, vcommon, edge + 0.95 * period, edge + period, "common mode at the end of a clock")
        _, values = window(time, vcommon, edge, edge + period, "common mode over the transition")
        peaks.append(np.max(np.abs(values - settled)))
    return worst_abs(peaks)


# supplies and bias

def average_power(time, currents_by_supply, volts_by_supply, t_start, t_stop):
    extra = set(currents_by_supply) - set(volts_by_supply)
    if extra:
        raise MeasurementError(f"no voltage for supply {', '.join(sorted(extra))}")
    if not volts_by_supply:
        raise MeasurementError("no supply listed")

    total = 0.0
    for name, volts in volts_by_supply.items():
        if name not in currents_by_supply:
            raise MeasurementError(f"no current column for supply {name}")
        # ngspice gives i(vsource) into the + terminal, the source delivers its negative
        delivered = -mean(time, currents_by_supply[name], t_start, t_stop, f"current of {name}")
        power = volts * delivered
        if power < -1e-6:
            raise MeasurementError(f"supply {name} absorbs {-power * 1e3:.4f} mW")
        total += power
    return total * 1e3


def vbn_drift(time, vbn, t_start, t_stop, tone_period=None):
    time, vbn = window(time, vbn, t_start, t_stop, "vbn over the analysed clocks")
    width = np.diff(time)
    weight = np.zeros(time.size)
    weight[:-1] += width / 2
    weight[1:] += width / 2

    span = t_stop - t_start
    columns = [np.ones_like(time), (time - t_start) / span - 0.5]
    # a ripple at the tone frequency leaks into a bare line unless it is symmetric about the
    # window centre (a sine over 7 whole cycles reads 0.27 times its amplitude), so it can be fitted out
    if tone_period is not None:
        phase = 2 * np.pi * (time - t_start) / tone_period
        columns += [np.sin(phase), np.cos(phase)]
    basis = np.stack(columns, axis=1) * np.sqrt(weight)[:, None]
    solution = np.linalg.lstsq(basis, vbn * np.sqrt(weight), rcond=None)[0]
    return float(solution[1])


def check_vbn(time, vbn, t_start, t_stop, limit=0.2e-3, tone_period=None):
    drift = vbn_drift(time, vbn, t_start, t_stop, tone_period)
    if abs(drift) > limit:
        raise MeasurementError(
            f"vbn moves {drift * 1e3:.3f} mV over the analysed clocks, more than {limit * 1e3:.2f} mV"
        )
    return drift
