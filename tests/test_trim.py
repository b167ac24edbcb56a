import numpy as np
import pytest

from tubsteer import headroom, trim
from tubsteer.waveform import MeasurementError

CIRCUIT = ("vavdd avdd 0 {vdd}\n"
           "iref ref_top iref 39.10u\n\n"
           "xbias avdd 0 iref vbn vbl vbc rep tubsteer_bias\n"
           "rtie iref vbn sky130_fd_pr__res_generic_m1 w=0.5 l=20\n"
           "xarray 0 vbn rep tubsteer_array\n")


def ideal_sweep(reference, step=0.0095):
    return [trim.TARGET * reference * (1 + step) ** code for code in trim.CODES]


def test_bits_are_twos_complement():
    assert trim.bits(0) == [0, 0, 0, 0, 0]
    assert trim.bits(15) == [1, 1, 1, 1, 0]
    assert trim.bits(-1) == [1, 1, 1, 1, 1]
    assert trim.bits(-16) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        trim.bits(16)


def test_with_trim_puts_the_block_in_front_of_the_bias():
    text = trim.with_trim(CIRCUIT, 15)
    assert "xtrim avdd 0 iref avdd avdd avdd avdd 0 iref_core tubsteer_trim\n" in text
    assert "xbias avdd 0 iref_core vbn" in text
    assert "rtie iref_core vbn" in text
    assert "iref ref_top iref 39.10u" in text
    with pytest.raises(MeasurementError):
        trim.with_trim(text, 0)


def test_sweep_sources_decode_every_code():
    lines = trim.sweep_sources().splitlines()
    assert lines[0] == "vcode code 0 0"
    for code in trim.CODES:
        word = code + 32.25
        levels = [int(np.floor(word / 2 ** index) - 2 * np.floor(word / 2 ** (index + 1))) for index in range(trim.PINS)]
        assert levels == trim.bits(code)


def test_search_finds_the_nearest_code_within_half_a_step():
    sweep = ideal_sweep(1.1)
    code, residual = trim.search(sweep)
    assert sweep[trim.CODES.index(code)] == min(sweep, key=lambda value: abs(value - trim.TARGET))
    assert abs(residual) <= 0.5
    assert code < 0
    code, residual = trim.search(ideal_sweep(0.9))
    assert code > 0 and abs(residual) <= 0.5


def test_search_at_the_end_of_the_range_reads_more_than_half_a_step():
    code, residual = trim.search(ideal_sweep(1.3))
    assert code == -16
    assert residual > 0.5


def test_figures_of_a_monotonic_trim():
    sweeps = {name: ideal_sweep(scale) for name, scale in trim.REFERENCE_SCALES.items()}
    found = trim.figures(sweeps)
    assert found["trim_monotonic"] == 1
    assert found["trim_step_min_pct"] == pytest.approx(0.95)
    assert found["trim_step_max_pct"] == pytest.approx(0.95)
    assert found["trim_residual_steps"] <= 0.5
    assert found["fs_error_code0_pct"] == pytest.approx(0)


def test_a_step_down_fails_monotonic():
    sweeps = {name: ideal_sweep(scale) for name, scale in trim.REFERENCE_SCALES.items()}
    sweeps["nominal"][17] = sweeps["nominal"][15]
    assert trim.figures(sweeps)["trim_monotonic"] == 0


def test_figures_need_all_three_references():
    with pytest.raises(MeasurementError):
        trim.figures({"nominal": ideal_sweep(1.0)})


def step_record(tau=1.5e-6):
    time = np.linspace(0, 82e-6, 8201)
    bottom, top = 0.80, 0.84
    vbn = np.full_like(time, bottom)
    up, down = 2e-6, 42e-6
    rising = (time >= up) & (time < down)
    vbn[rising] = top - (top - bottom) * np.exp(-(time[rising] - up) / tau)
    falling = time >= down
    vbn[falling] = bottom + (top - bottom) * np.exp(-(time[falling] - down) / tau)
    sign = np.where(rising, 0.0, 1.8)
    return time, vbn, sign, np.full_like(time, bottom), np.full_like(time, top)


def test_step_settling_of_a_single_pole():
    rise, fall = trim.step_settling(*step_record())
    expected = 1.5e-6 * np.log(0.04 / 0.2e-3)
    assert rise == pytest.approx(expected, rel=0.01)
    assert fall == pytest.approx(expected, rel=0.01)


def test_step_settling_that_never_ends_fails():
    with pytest.raises(MeasurementError):
        trim.step_settling(*step_record(tau=20e-6))


def test_trim_devices():
    labels = [label for label, _ in headroom.trim_devices()]
    assert labels == ["trim xmirror_out0"] + [f"trim xsource{index} xupper" for index in range(4)]
    assert headroom.trim_devices()[3][1] == "@m.xtrim.xsource2.xa.xa.xupper.msky130_fd_pr__nfet_01v8"
