from pathlib import Path

import numpy as np
import pytest

from tubsteer import codes, datasheet, stimulus
from tubsteer.waveform import MeasurementError

DOC = Path(__file__).resolve().parent.parent / "doc"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def staircase(levels, period=10e-9, t0=0.0):
    """A held record of levels in volts, one clock each, with 2 ps steps."""
    time, values = [], []
    for index, level in enumerate(levels):
        start = t0 + index * period
        time += [start + 1e-12, start + period - 1e-12]
        values += [level, level]
    time.append(t0 + len(levels) * period)
    values.append(levels[-1])
    return np.array(time), np.array(values)


def write_tone(folder, corner, levels):
    record = stimulus.load(datasheet.ROOT / "benches" / "stimulus" / "tone.json")
    period = record["period_ns"] * 1e-9
    t0 = record["t0_ns"] * 1e-9
    time, vdiff = staircase(levels, period, t0)
    path = folder / "spec" / "tone" / corner
    path.mkdir(parents=True)
    lines = ["time vdiff"] + [f"{moment:.12e} {value:.12e}" for moment, value in zip(time, vdiff)]
    (path / "tone.txt").write_text("\n".join(lines) + "\n")
    return record


def test_datasheet_without_inputs_says_not_run(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots")])
    text = out.read_text()
    assert text.startswith("<!-- written by python/tubsteer/datasheet.py")
    assert "No sign-off run was given" in text
    assert "The band tones were not run." in text
    assert "| rst_n | input |" in text
    assert "| tubsteer_decoder | synthesisable SystemVerilog" in text


def test_characteristics_give_every_corner_and_flag_a_miss(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, [
        "dnl,tt sample 1,0.2,LSB,extracted",
        "dnl,tt sample 2,0.9,LSB,extracted",
        "dnl,ss sample 1,0.3,LSB,extracted",
        "power_corners,tt,2.8,mW,extracted",
        "power_corners,ss,2.5,mW,extracted",
        "power_corners,ff,3.3,mW,extracted",
        "switch_gate_crossing,tt,0.95,,schematic",
    ])
    run = datasheet.Run(folder, "a test run")
    dnl = datasheet.characteristic(run, "dnl", "DNL", "test")
    assert "| 0.2 (tt) | 0.9 | 0.9 (tt) | LSB |" in dnl
    power = datasheet.characteristic(run, "power_corners", "Power", "tone")
    assert "| 2.5 (ss) | 2.8 | 3.3 (ff) | mW |" in power
    appendix = "\n".join(datasheet.appendix(datasheet.Run(None, "none"), None))
    assert "(dnl)" in appendix and "not run" in appendix


def test_a_missed_row_is_listed(tmp_path):
    folder = tmp_path / "run"
    write_values(folder, ["dnl,tt sample 1,0.9,LSB,extracted", "sfdr,tt,64.9,dB,extracted", "sfdr,ss,58.0,dB,extracted"])
    (folder / "report.json").write_text('{"figures": {}}')
    text = "\n".join(datasheet.appendix(datasheet.Run(folder, "a test run"), None))
    assert "Rows missed in the sign-off run: " in text
    missed = text.split("Rows missed in the sign-off run: ")[1]
    assert "dnl" in missed and "sfdr" in missed and "function" not in missed


def test_a_bench_of_unknown_source_fails():
    with pytest.raises(MeasurementError, match="no source"):
        datasheet.source_of({"name": "new", "figure": "mystery.value"})


def test_every_row_has_a_source():
    for row in datasheet.rows():
        if "figure" in row:
            assert datasheet.source_of(row)


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(MeasurementError, match="values.csv"):
        datasheet.main([str(tmp_path / "datasheet.md"), str(tmp_path / "plots"), "--run", str(tmp_path / "run")])


def test_snr_of_an_ideal_record_is_its_quantization(tmp_path):
    record = stimulus.load(datasheet.ROOT / "benches" / "stimulus" / "tone.json")
    lsb = 0.25 / codes.FULL_SCALE
    write_tone(tmp_path, "tt", [lsb * code for code in record["codes"]])
    run = datasheet.Run(None, "test")
    run.folder = tmp_path
    snr, sinad = datasheet.tone_snr(run, "tt")

    # the same from the codes alone: rounding error of the sine against the tone, each line
    # weighted by the held output's sinc
    analysed = np.array(record["codes"][record["first"]:record["first"] + record["count"]], dtype=float)
    spectrum = np.abs(np.fft.rfft(analysed)) ** 2 * np.sinc(np.arange(65) / 128) ** 2
    related = {7 * order % 128 for order in range(1, 10)}
    related |= {128 - index for index in related}
    noise = sum(spectrum[index] for index in range(1, 65) if index not in related)
    assert snr == pytest.approx(10 * np.log10(spectrum[7] / noise), abs=0.3)
    assert 55 < snr < 66
    assert sinad <= snr + 1e-9


def test_snr_falls_with_added_noise(tmp_path):
    record = stimulus.load(datasheet.ROOT / "benches" / "stimulus" / "tone.json")
    lsb = 0.25 / codes.FULL_SCALE
    generator = np.random.default_rng(7)
    levels = [lsb * (code + generator.normal(0, 2.0)) for code in record["codes"]]
    write_tone(tmp_path, "tt", levels)
    run = datasheet.Run(None, "test")
    run.folder = tmp_path
    snr, _ = datasheet.tone_snr(run, "tt")
    assert snr < 55


def test_missing_tone_record_fails(tmp_path):
    run = datasheet.Run(None, "test")
    run.folder = tmp_path
    with pytest.raises(MeasurementError, match="no such record"):
        datasheet.tone_snr(run, "ff")


def test_committed_band_notes_are_read():
    band = datasheet.read_band(DOC / "band.md")
    assert set(band["tones"]) >= {7, 37}
    assert {"tt", "ss", "ff"} <= set(band["tones"][37]["sfdr"])


BAND_WITH_SS = """# SFDR over the band

Every transistor figure comes from one run of `make band` on the sources of commit 1234567.

## Tones

| Bin | Tone (MHz) | Ideal SFDR (dB) | SFDR tt (dB) | SFDR ss (dB) | SFDR without CRR (dB) |
|---|---|---|---|---|---|
| 7 | 5.47 | 70.2 | 64.96 | 63.10 | 66.91 |
| 31 | 24.22 | 69.7 | 61.00 | 58.40 | 57.37 |
"""


def test_band_notes_with_an_ss_column_are_read(tmp_path):
    path = tmp_path / "band.md"
    path.write_text(BAND_WITH_SS)
    band = datasheet.read_band(path)
    assert band["tones"][31]["sfdr"] == {"tt": pytest.approx(61.0), "ss": pytest.approx(58.4)}
    text = "\n".join(datasheet.band_section(band))
    assert "SFDR falls below 60 dB at 24.22 MHz at ss (58.40 dB)." in text
    assert "at tt (" not in text


def test_band_notes_without_a_tone_table_fail(tmp_path):
    path = tmp_path / "band.md"
    path.write_text(BAND_WITH_SS.replace("| Bin | Tone (MHz) |", "| Bin | Frequency (MHz) |"))
    with pytest.raises(MeasurementError, match="no table of the band tones"):
        datasheet.read_band(path)


def test_band_table_naming_no_corner_fails(tmp_path):
    path = tmp_path / "band.md"
    path.write_text(BAND_WITH_SS.replace("SFDR tt (dB)", "SFDR (dB)"))
    with pytest.raises(MeasurementError, match="no single corner"):
        datasheet.read_band(path)


def test_band_notes_of_uncommitted_sources_are_refused(tmp_path):
    path = tmp_path / "band.md"
    path.write_text(BAND_WITH_SS.replace("commit 1234567.", "commit 1234567 with uncommitted changes to cells."))
    with pytest.raises(MeasurementError, match="uncommitted"):
        datasheet.read_band(path)
