import pytest

from tubsteer import codes, model_notes
from tubsteer.measure import MeasurementError


def write_log(path, skip=None):
    lines = ["sfdr_db = 70.0300", "r_load_ohm = 99.969"]
    for index, cell in enumerate(codes.SOURCES):
        for name, _, _ in model_notes.FIGURES:
            if f"{cell}_{name}" != skip:
                lines.append(f"{cell}_{name} = {index + 0.125:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_timing_table_has_a_row_for_every_cell(tmp_path):
    table = model_notes.timing_table(write_log(tmp_path / "command.log").read_text())
    assert len(table) == 2 + len(codes.SOURCES)
    assert table[2].startswith("| t0 | 0.1 | 0.12 |")
    assert table[-1].startswith("| b5 | 20.1 | 20.12 |")


def test_a_missing_figure_stops_the_table(tmp_path):
    text = write_log(tmp_path / "command.log", skip="b3_fall_ps").read_text()
    with pytest.raises(MeasurementError, match="b3_fall_ps"):
        model_notes.timing_table(text)


def test_an_unreadable_figure_stops_the_table(tmp_path):
    text = write_log(tmp_path / "command.log").read_text().replace("t0_delay_ps = 0.125", "t0_delay_ps = nan-ish")
    with pytest.raises(MeasurementError, match="unreadable t0_delay_ps"):
        model_notes.timing_table(text)
