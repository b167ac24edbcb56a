import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tubsteer import band, codes, stimulus
from tubsteer.waveform import MeasurementError

from test_measure import filtered_staircase

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"


# decks

def test_band_records_hold_each_tone(tmp_path):
    band.write_records(tmp_path)
    for tone_bin in band.BINS:
        record = stimulus.load(tmp_path / "stimulus" / f"tone_bin{tone_bin}.json")
        assert record["tone_bin"] == tone_bin
        assert record["codes"] == codes.tone_codes(cycles=tone_bin)
        assert (record["first"], record["count"]) == (4, 128)
        analysed = np.array(record["codes"][4:]) - 511.5
        assert int(np.argmax(np.abs(np.fft.rfft(analysed)))) == tone_bin

        # timing and warm-up of the tone bench's own record
        tone = json.loads((ROOT / "benches" / "stimulus" / "tone.json").read_text())
        for key in ("period_ns", "t0_ns", "first", "count", "stop_ns"):
            assert record[key] == tone[key]


def test_band_tone_decks_differ_from_the_tone_benches_only_in_their_record():
    for crr, template in ((True, "tone.sp"), (False, "tone_nocrr.sp")):
        original = (ROOT / "benches" / template).read_text().splitlines()
        derived = band.tone_deck(37, crr).splitlines()
        assert derived[1].startswith("* written by python/tubsteer/band.py")
        changed = [(old, new) for old, new in zip(original[1:], derived[2:]) if old != new]
        assert len(derived) == len(original) + 1
        assert [new.split()[:2] for _, new in changed] == [
            [".include", "build/band/stimulus/tone_bin37.sp"],
            ["wrdata", band.tone_bench(37, crr) + ".txt"],
        ]


def test_nocrr_decks_name_the_nocrr_netlists():
    midscale = band.midscale_nocrr_deck()
    assert ".include build/nocrr/tubsteer_core_nocrr.spice" in midscale
    assert midscale.count(" tubsteer_nocrr\n") == 1
    assert midscale.count("wrdata midscale_nocrr") == 3
    switch = band.switch_cell_nocrr_deck()
    assert ".include build/nocrr/tubsteer_switch_nocrr.spice" in switch
    assert "cells/tubsteer_switch.spice" not in switch
    assert switch.count("tubsteer_switch_nocrr weight=") == (ROOT / "benches" / "switch_cell.sp").read_text().count(" tubsteer_switch weight=")


def test_derived_deck_refuses_a_template_without_its_anchor(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    text = (ROOT / "benches" / "tone.sp").read_text().replace("wrdata tone.txt", "wrdata record.txt")
    (tmp_path / "benches" / "tone.sp").write_text(text)
    monkeypatch.setattr(band, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="wrdata"):
        band.tone_deck(37, True)


def test_band_configuration_names_every_band_bench():
    # the band-edge tone is a bench of the sign-off, which the band configuration includes
    text = (ROOT / "benches" / "band.toml").read_text()
    signoff = (ROOT / "signoff" / "tubsteer.toml").read_text()
    assert 'include = "signoff/tubsteer.toml"' in text
    for name in band.tone_benches() + ["midscale_nocrr", "switch_cell_nocrr"]:
        entry = f'name = "{name}"\ndeck = "build/band/{name}.sp"'
        assert (entry in text) != (entry in signoff), name
    assert 'name = "tone_bin37"\ndeck = "build/band/tone_bin37.sp"' in signoff


# post-processing of a band tone

def write_tone_table(folder, bench, time, vdiff):
    columns = ["time", "vdiff", "vbn", "current_avdd", "current_dvdd", "current_reference",
               "voltage_avdd", "voltage_dvdd", "voltage_reference"]
    rows = [" " + " ".join(columns)]
    for when, value in zip(time, vdiff):
        rows.append(f" {when:.12e} {value:.12e} 0.62 -1.5e-3 -0.3e-3 -39.1e-6 1.8 1.8 1.8")
    (folder / f"{bench}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("bench", ["tone_bin37", "tone_bin37_nocrr"])
def test_post_band_tone_prints_the_error_spur(tmp_path, bench):
    band.write_records(ROOT / band.FOLDER)
    tone_codes = codes.tone_codes(cycles=37)
    time, vdiff = filtered_staircase(tone_codes, bit_delays={9: 20e-12}, t0=stimulus.launch_time(0) * 1e-9)
    write_tone_table(tmp_path, bench, time, vdiff)
    result = subprocess.run([sys.executable, str(POST), bench, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["ideal_sfdr_db"] == pytest.approx(69.43, abs=0.01)
    assert figures["error_spur_dbc"] == pytest.approx(-64.8, abs=0.3)
    assert figures["error_spur_bin"] == 57
    assert figures["sfdr_db"] < figures["ideal_sfdr_db"]


def test_post_band_tone_fails_without_its_table(tmp_path):
    result = subprocess.run([sys.executable, str(POST), "tone_bin37", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# summary

RUN = {"commit": "0000000", "changed": [], "digest": ""}


def write_run(folder, figures, extracted=True):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
    if extracted:
        (folder / "cells.spice").write_text("* The cells of bench x\n* tubsteer_array, extracted by Magic\n")


def fake_results(tmp_path, sfdr=65.0):
    tones = tmp_path / "tones"
    compare = tmp_path / "compare"
    for corner in band.TONE_CORNERS:
        for tone_bin in band.BINS:
            for crr in (True, False):
                spur = -70.0 if crr else -68.5
                write_run(
                    tones / "spec" / band.tone_bench(tone_bin, crr) / corner,
                    {"sfdr_db": sfdr if corner == "tt" else sfdr - 1, "ideal_sfdr_db": 69.4, "error_spur_dbc": spur,
                     "error_spur_bin": 3 * tone_bin % 128},
                )
    for corner in band.CORNERS:
        for suffix in ("", "_nocrr"):
            write_run(compare / "spec" / f"midscale{suffix}" / corner, {"settle_ns": 2.1, "glitch_pvs": 2.3})
            write_run(compare / "spec" / f"switch_cell{suffix}" / corner, {"ioff_lsb": 0.0018}, extracted=False)
    (tones / "completed").touch()
    (compare / "completed").touch()
    return tones, compare


def model_figures(sfdr, spur, bins=None):
    bins = bins or {}
    figures = {f"{name}_bin{tone_bin}": value for tone_bin in band.BINS for name, value in (("sfdr_db", sfdr), ("error_spur_dbc", spur))}
    figures.update({f"sfdr_db_bin{tone_bin}": value for tone_bin, value in bins.items()})
    figures.update({"sfdr_db_long": sfdr + 5, "ideal_sfdr_db_long": 77.1, "error_spur_dbc_long": spur - 5, "error_spur_bin_long": 379})
    return figures


def write_model(tmp_path, corners=("tt",), crr_sfdr=66.1, plain_sfdr=65.1, bins=None):
    model = tmp_path / "model"
    for corner in corners:
        write_run(model / "spec" / "model_band" / corner, model_figures(crr_sfdr, -71.2, bins), extracted=False)
        write_run(model / "spec" / "model_band_nocrr" / corner, model_figures(plain_sfdr, -70.0), extracted=False)
    (model / "completed").touch()
    return model


def test_summary_without_the_model_reads_not_run(tmp_path):
    tones, compare = fake_results(tmp_path)
    text = band.report(tones, compare, tmp_path / "model", RUN)
    assert text.splitlines()[0].startswith("<!-- generated by python/tubsteer/band.py")
    assert "| 37 | 28.91 | 69.4 | 65.00 | not run | not run | 65.00 | not run | not run |" in text
    assert "| 37 | -70.0 (bin 111) | not run | -68.5 (bin 111) | not run | +1.5 | not run |" in text
    assert "| 37 | 28.91 | 69.4 | 64.00 | not run | not run | 64.00 | not run | not run |" in text
    assert text.count("| 7 | not run | not run | not run | not run | not run | not run |") == 2
    assert "| tt | not run | not run | not run | not run | not run | not run | not measured |" in text
    assert "did not run at tt" in text
    assert "## 1024-clock record, the model's only" in text
    assert "commit 0000000" in text
    assert "--corner tt,ss,ff`" in text


def test_summary_sets_the_model_beside_the_transistors(tmp_path):
    tones, compare = fake_results(tmp_path)
    model = write_model(tmp_path, corners=band.CORNERS)
    plot_path = tmp_path / "plots" / "band.png"
    plot_path.parent.mkdir()
    text = band.report(tones, compare, model, RUN, plot_path, "plots/band.png")
    assert "| 7 | 5.47 | 69.4 | 65.00 | 66.10 | +1.10 | 65.00 | 65.10 | +0.10 |" in text
    assert "| 7 | -70.0 (bin 21) | -71.2 | -68.5 (bin 21) | -70.0 | +1.5 | +1.2 |" in text
    assert "| 7 | 66.10 | 66.10 | 66.10 | -71.2 | -71.2 | -71.2 |" in text
    assert "| tt | 77.1 | 71.10 | 70.10 | -76.2 (bin 379) | -75.0 (bin 379) | +1.2 | +0.1 to +1.1 |" in text
    assert "| ss | 77.1 | 71.10 | 70.10 | -76.2 (bin 379) | -75.0 (bin 379) | +1.2 | +1.1 to +2.1 |" in text
    for corner in band.CORNERS:
        assert f"At {corner} the model's SFDR lies within 3 dB of the transistors' at every band tone" in text
    assert "stand for the DAC" in text
    assert "## 1024-clock record\n" in text
    assert "model's only" not in text
    assert plot_path.is_file()
    assert "(plots/band.png)" in text


def assert_long_records_are_the_models_only(text):
    assert "SFDR of the yield notes are therefore the model's only" in text
    assert "## 1024-clock record, the model's only" in text


def test_summary_takes_a_corner_without_the_model_as_no_agreement(tmp_path):
    # tones at tt, ss and ff, the model at tt alone: agreement at tt does not speak for ss and ff
    tones, compare = fake_results(tmp_path)
    text = band.report(tones, compare, write_model(tmp_path), RUN)
    assert "At tt the model's SFDR lies within 3 dB of the transistors' at every band tone" in text
    assert "The model did not run at ss" in text
    assert "The model did not run at ff" in text
    assert_long_records_are_the_models_only(text)


def test_summary_marks_the_long_records_as_the_models_only_on_disagreement(tmp_path):
    # one tone 3.5 dB off at tt is enough
    tones, compare = fake_results(tmp_path)
    model = write_model(tmp_path, corners=("tt", "ss"), bins={31: 68.5})
    text = band.report(tones, compare, model, RUN)
    assert "| 31 | 24.22 | 69.4 | 65.00 | 68.50 | +3.50 |" in text
    assert "differs from the transistors' by +0.1 to +3.5 dB" in text
    assert "largest +3.50 dB, bin 31" in text
    assert "more than 3 dB at 1 of the 16 tones" in text
    assert_long_records_are_the_models_only(text)
    assert "| tt | 77.1 | 71.10 | 70.10 | -76.2 (bin 379) | -75.0 (bin 379) | +1.2 | +0.1 to +3.5 |" in text
    assert "| ss | 77.1 | 71.10 | 70.10 | -76.2 (bin 379) | -75.0 (bin 379) | +1.2 | +1.1 to +4.5 |" in text
    assert "| ff | not run |" in text


def test_summary_takes_a_model_below_the_transistors_as_disagreement_too(tmp_path):
    tones, compare = fake_results(tmp_path)
    model = write_model(tmp_path, crr_sfdr=61.9, plain_sfdr=65.0)
    text = band.report(tones, compare, model, RUN)
    assert "largest -3.10 dB, bin 7" in text
    assert "more than 3 dB at 8 of the 16 tones" in text


def test_summary_fails_on_a_missing_transistor_result(tmp_path):
    tones, compare = fake_results(tmp_path)
    (tones / "spec" / "tone_bin45_nocrr" / "tt" / "post.log").write_text("sfdr_db = 65\n")
    with pytest.raises(MeasurementError, match="error_spur_dbc"):
        band.report(tones, compare, tmp_path / "model", RUN)


def test_summary_fails_without_the_transistor_tones_at_ss(tmp_path):
    tones, compare = fake_results(tmp_path)
    shutil.rmtree(tones / "spec" / "tone_bin61" / "ss")
    with pytest.raises(MeasurementError, match="tone_bin61 at ss"):
        band.report(tones, compare, tmp_path / "model", RUN)


def test_summary_fails_on_a_run_that_did_not_complete_or_missed_the_array(tmp_path):
    tones, compare = fake_results(tmp_path)
    (compare / "completed").unlink()
    with pytest.raises(MeasurementError, match="completed"):
        band.report(tones, compare, tmp_path / "model", RUN)

    tones, compare = fake_results(tmp_path / "again")
    (tones / "spec" / "tone_bin7" / "tt" / "cells.spice").write_text("* tubsteer_array\n")
    with pytest.raises(MeasurementError, match="extracted"):
        band.report(tones, compare, tmp_path / "model", RUN)


def test_summary_fails_on_a_model_run_without_every_bin(tmp_path):
    tones, compare = fake_results(tmp_path)
    model = tmp_path / "model"
    write_run(model / "spec" / "model_band" / "ss", {"sfdr_db_bin7": 66.0}, extracted=False)
    (model / "completed").touch()
    with pytest.raises(MeasurementError, match="error_spur_dbc_bin7"):
        band.report(tones, compare, model, RUN)


def test_summary_fails_on_a_garbled_model_figure(tmp_path):
    tones, compare = fake_results(tmp_path)
    model = write_model(tmp_path)
    log = model / "spec" / "model_band" / "tt" / "post.log"
    log.write_text(log.read_text().replace("sfdr_db_bin23 = 66.1", "sfdr_db_bin23 = 66.1dB"))
    with pytest.raises(MeasurementError, match="sfdr_db_bin23"):
        band.report(tones, compare, model, RUN)


def test_summary_says_where_sfdr_falls_below_the_row(tmp_path):
    tones, compare = fake_results(tmp_path)
    (tones / "spec" / band.tone_bench(31, True) / "tt" / "post.log").write_text(
        "sfdr_db = 57.8\nideal_sfdr_db = 69.7\nerror_spur_dbc = -57.8\nerror_spur_bin = 35\n")
    text = band.report(tones, compare, tmp_path / "model", RUN)
    assert "SFDR falls below 60 dB at 24.22 MHz on the transistors at tt (57.80 dB)." in text


def test_tone_corners_are_those_the_run_holds(tmp_path):
    (tmp_path / "spec" / band.tone_bench(7) / "tt").mkdir(parents=True)
    assert band.tone_corners(tmp_path) == ["tt"]
    (tmp_path / "spec" / band.tone_bench(37, False) / "ff").mkdir(parents=True)
    assert band.tone_corners(tmp_path) == ["tt", "ff"]
    with pytest.raises(MeasurementError, match="no band tone at tt"):
        band.tone_corners(tmp_path / "none")
