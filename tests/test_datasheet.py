from pathlib import Path

import pytest

from tubsteer import characterise, datasheet
from tubsteer.waveform import MeasurementError

DOC = Path(__file__).resolve().parent.parent / "doc"


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def characterisation_text(setup_ss=0.15):
    found = {}
    for corner, scale in (("tt", 1.0), ("ss", 1.4), ("ff", 0.8)):
        for duty in characterise.DUTIES:
            found[characterise.latch_bench(duty), corner] = {
                "setup_ns": setup_ss if corner == "ss" else 0.1 * scale, "hold_ns": -0.05 * scale,
                "setup_rising_ns": 0.1, "setup_falling_ns": 0.1, "hold_rising_ns": -0.05, "hold_falling_ns": -0.06,
                "clock_to_gate_ns": 0.47 * scale, "undecided": 0,
            }
        for rate in characterise.RATES:
            found[characterise.power_bench(rate), corner] = {
                "power_avdd_mw": 2.29, "power_dvdd_mw": 0.71 * rate / 100, "power_reference_mw": 0.07,
                "power_mw": 2.29 + 0.71 * rate / 100 + 0.07, "latency_rising_ns": 0.69 * scale, "latency_falling_ns": 0.70 * scale,
            }
        sweep = {"full_scale_ma": 1.2515, "iref_pin_v": 0.83 * scale, "gain": 32.0, "compliance_v": 0.98 * scale,
                 "compliance_top_v": 1.97, "sweep_top_v": 1.97, "common_mode_v": 1.737, "outp_level_v": 1.675, "outn_level_v": 1.8, "supply_v": 1.8}
        for step in range(characterise.IREF_STEPS):
            key = f"{(19.55 + 3.91 * step):.2f}"
            sweep[f"full_scale_ma_at_{key}"] = 1.25 * (0.5 + 0.1 * step)
            sweep[f"iref_pin_v_at_{key}"] = 0.8 + 0.01 * step
        found["fullscale_sweep", corner] = sweep
    run = {"commit": "abc1234", "changed": [], "digest": ""}
    return characterise.document(found, run, ("tubsteer_array", 700.0, 170.0))


@pytest.fixture
def characterised(tmp_path):
    path = tmp_path / "characterisation.md"
    path.write_text(characterisation_text())
    return path


def test_datasheet_without_inputs_says_not_run(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots")])
    text = out.read_text()
    assert text.startswith("<!-- written by python/tubsteer/datasheet.py")
    assert "No sign-off run was given" in text
    assert "The interface was not characterised." in text
    assert "The band tones were not run." in text
    assert "| outp | output, current |" in text


def test_characteristics_take_the_worst_sample_and_flag_a_miss(tmp_path):
    run = tmp_path / "run"
    write_values(run, [
        "dnl,tt sample 1,0.2,LSB,extracted",
        "dnl,tt sample 2,0.9,LSB,extracted",
        "dnl,ss sample 1,0.3,LSB,extracted",
        "sfdr,tt,64.9,dB,extracted",
        "sfdr,ss,64.8,dB,extracted",
        "sfdr,ff,64.5,dB,extracted",
        "switch_gate_crossing,tt,0.95,,schematic",
    ])
    values = datasheet.read_values(run)
    table = datasheet.signoff_characteristics(values)
    dnl = next(line for line in table if line.startswith("| Differential nonlinearity"))
    assert "|  | 0.9 | 0.9 (tt) | LSB |" in dnl
    sfdr = next(line for line in table if line.startswith("| SFDR |"))
    assert "| 64.5 (ff) | 64.9 |  | dB |" in sfdr
    appendix, misses = datasheet.verification(values)
    assert "dnl" in misses and "sfdr" not in misses
    assert any("(switch_gate_crossing)" in line and "| 0.95 |" in line for line in appendix)
    assert not any("(dnl)" in line for line in appendix)


def test_characterisation_document_is_read_back(characterised):
    found = datasheet.read_characterisation(characterised)
    assert found["run"] == "the sources of commit abc1234"
    assert {row["Corner"] for row in found["timing"]} == {"tt", "ss", "ff"}
    lines = datasheet.timing_section(found)
    setup = next(line for line in lines if line.startswith("| Setup time"))
    assert "| 0.15 (ss) | ns |" in setup
    pins = datasheet.pins_section(found)
    iref = next(line for line in pins if line.startswith("| iref |"))
    assert "0.830 V at 39.1 uA and tt, 0.664 to 1.162 V over the corners" in iref


@pytest.mark.parametrize("setup, worst", [(0.35, "0.35 (ss)"), (0.05, "0.1 (tt)")])
def test_the_worst_corner_sets_the_setup_time(tmp_path, setup, worst):
    path = tmp_path / "characterisation.md"
    path.write_text(characterisation_text(setup_ss=setup))
    lines = datasheet.timing_section(datasheet.read_characterisation(path))
    assert f"| {worst} | ns |" in next(line for line in lines if line.startswith("| Setup time"))


def test_missing_characterisation_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such document"):
        datasheet.main([str(tmp_path / "datasheet.md"), str(tmp_path / "plots"),
                        "--characterisation", str(tmp_path / "characterisation.md")])


def test_characterisation_without_its_timing_table_fails(tmp_path):
    path = tmp_path / "characterisation.md"
    text = characterisation_text().replace("| Clock to gate (ns) |", "| Clock to latch (ns) |")
    path.write_text(text)
    with pytest.raises(MeasurementError, match="Clock to gate"):
        datasheet.read_characterisation(path)


def test_run_without_figures_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(MeasurementError, match="values.csv"):
        datasheet.main([str(tmp_path / "datasheet.md"), str(tmp_path / "plots"), "--run", str(tmp_path / "run")])


def test_committed_band_notes_are_read():
    band = datasheet.read_band(DOC / "band.md")
    assert band["tones"][31]["sfdr"]["tt"] == pytest.approx(69.89)
    assert band["tones"][31]["sfdr"]["ss"] == pytest.approx(69.80)
    assert band["tones"][31]["sfdr"]["ff"] == pytest.approx(69.94)
    assert band["tones"][7]["ideal"] == pytest.approx(70.2)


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


def test_whole_datasheet_from_the_committed_documents(tmp_path, characterised):
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots"), "--characterisation", str(characterised),
                    "--band", str(DOC / "band.md"), "--yields", str(DOC / "yield.md"), "--noise", str(DOC / "noise.md")])
    text = out.read_text()
    assert "SFDR stays at 60 dB or more at every tone and corner above." in text
    assert "| Output noise |" in text
    assert "## Appendix A. Verification rows" in text
    electrical = text.split("## Electrical characteristics")[1].split("## Timing")[0]
    assert "design review" not in electrical and "additivity" not in electrical


def write_tone(folder, corner, current_avdd):
    path = folder / "spec" / "tone" / corner
    path.mkdir(parents=True)
    names = ["time"] + [f"current_{name}" for name in datasheet.SUPPLIES] + [f"voltage_{name}" for name in datasheet.SUPPLIES]
    rows = [" ".join(names)]
    for time in (0.0, 1.4e-6):
        rows.append(f"{time} {current_avdd} -2e-4 -3.91e-5 1.8 1.8 1.8")
    (path / "tone.txt").write_text("\n".join(rows) + "\n")


def test_tone_power_by_supply(tmp_path):
    write_tone(tmp_path, "tt", -1.3e-3)
    write_tone(tmp_path, "ss", -1.1e-3)
    found = datasheet.tone_power(tmp_path, ["tt", "ss"])
    assert found["tt"]["avdd"] == pytest.approx(2.34)
    assert found["ss"]["avdd"] == pytest.approx(1.98)
    assert found["tt"]["dvdd"] == pytest.approx(0.36)
    assert found["tt"]["reference"] == pytest.approx(0.07038)


def test_tone_power_of_a_missing_record_fails(tmp_path):
    write_tone(tmp_path, "tt", -1.3e-3)
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.tone_power(tmp_path, ["tt", "ff"])
