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
    dnl = next(line for line in table.splitlines() if line.startswith("| |DNL|"))
    assert "| 0.9 |" in dnl and "missed at tt" in dnl
    assert "dnl" in misses
    sfdr = next(line for line in table.splitlines() if "5.47 MHz full-scale tone" in line)
    assert "| 64.9 | 64.8 | 64.5 |" in sfdr and "| met |" in sfdr


def test_yield_section_quotes_the_agreement(tmp_path):
    results = {"commit": "abc1234", "seeds": 300, "agreement_worst_lsb": 0.012, "corners": {}}
    for corner in datasheet.CORNERS:
        results["corners"][corner] = {
            "summary": {"dnl_lsb": {"kind": "max", "limit": 0.8, "mean": 0.2, "sigma": 0.05, "worst": 0.4, "yield": 1.0}},
            "seeds": [{"dnl_lsb": 0.2, "inl_lsb": 0.1, "sfdr_db": 66.0}],
        }
    path = tmp_path / "results.json"
    path.write_text(json.dumps(results))
    out = tmp_path / "datasheet.md"
    datasheet.main([str(out), str(tmp_path / "plots"), "--yields", str(path)])
    text = out.read_text()
    assert "within 0.0120 LSB" in text
    assert "| tt | |DNL| | at most 0.8 LSB | 0.200 |" in text
    assert (tmp_path / "plots" / "yield.png").is_file()
