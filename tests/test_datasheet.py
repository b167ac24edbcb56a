import json

from tubsteer import datasheet


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


def test_datasheet_without_runs_says_not_run(tmp_path):
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots")])
    text = out.read_text()
    assert text.startswith("<!-- written by python/tubsteer/datasheet.py")
    assert "The sign-off was not run" in text
    assert "Not run (make yield)." in text
    assert "Not run (make band)." in text
    assert "| outp | output |" in text


def test_characteristics_take_the_worst_sample_and_flag_a_miss(tmp_path):
    run = tmp_path / "run"
    write_values(run, [
        "dnl,tt sample 1,0.2,LSB,extracted",
        "dnl,tt sample 2,0.9,LSB,extracted",
        "dnl,ss sample 1,0.3,LSB,extracted",
        "sfdr,tt,64.9,dB,extracted",
        "sfdr,ss,64.8,dB,extracted",
        "sfdr,ff,64.5,dB,extracted",
    ])
    table, misses = datasheet.characteristics(datasheet.read_values(run))
    dnl = next(line for line in table.splitlines() if line.startswith("| \\|DNL\\|"))
    assert "| 0.9 |" in dnl and "missed at tt" in dnl
    assert "dnl" in misses
    sfdr = next(line for line in table.splitlines() if "5.47 MHz full-scale tone" in line)
    assert "| 64.9 | 64.8 | 64.5 |" in sfdr and "| met |" in sfdr


def test_included_documents_become_sections(tmp_path):
    (tmp_path / "yield.md").write_text("<!-- written by a generator -->\n\n# Yield over 300 mismatch seeds\n\nText.\n\n## Agreement\n")
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots"), "--yields", str(tmp_path / "yield.md")])
    text = out.read_text()
    assert "\n## Yield over 300 mismatch seeds\n" in text
    assert "\n### Agreement\n" in text
    assert "written by a generator" not in text
