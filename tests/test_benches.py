import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tubsteer import codes, netlist, stimulus
from tubsteer.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"


def run_post(bench, folder):
    return subprocess.run([sys.executable, str(POST), bench, str(folder)], capture_output=True, text=True)


def level_at(points, time_ns):
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    return float(np.interp(time_ns, times, levels))


@pytest.mark.parametrize("name", ["function", "midscale", "tone"])
def test_stimulus_drives_each_code_at_its_capture_edge(name):
    record = stimulus.records()[name]
    code_list = record["codes"]
    for index, code in enumerate(code_list):
        edge = stimulus.edge_time(index)
        # data must be stable from 1 ns before the edge to just before the next change
        for offset in (-0.8, 0.0, 0.9):
            word = 0
            for bit in range(stimulus.BITS):
                level = level_at(stimulus.bit_points(code_list, bit), edge + offset)
                assert level in (0.0, 1.0), (name, index, bit, offset)
                word |= int(level) << bit
            assert word == code, (name, index, offset)


def test_stimulus_files_match_the_generator(tmp_path):
    stimulus.write_all(tmp_path)
    for path in sorted((ROOT / "benches" / "stimulus").iterdir()):
        assert (tmp_path / path.name).read_text() == path.read_text(), path.name


def test_tone_record_is_coherent():
    record = json.loads((ROOT / "benches" / "stimulus" / "tone.json").read_text())
    analysed = record["codes"][record["first"]:record["first"] + record["count"]]
    assert analysed == codes.tone_codes()[4:]
    spectrum = np.abs(np.fft.rfft(np.array(analysed) - 511.5))
    assert int(np.argmax(spectrum)) == 7
    assert record["stop_ns"] == pytest.approx(stimulus.edge_time(len(record["codes"])))


def test_stimulus_load_refuses_missing_and_incomplete(tmp_path):
    with pytest.raises(MeasurementError):
        stimulus.load(tmp_path / "none.json")
    path = tmp_path / "short.json"
    path.write_text('{"period_ns": 10}')
    with pytest.raises(MeasurementError):
        stimulus.load(path)
    path.write_text("{not json")
    with pytest.raises(MeasurementError):
        stimulus.load(path)


def test_nocrr_variant_drops_only_the_crr_capacitors():
    text = netlist.nocrr()
    switch = netlist.subcircuit(text, "tubsteer_switch_nocrr")
    original = netlist.subcircuit((ROOT / "cells" / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    removed = [line for line in original.splitlines() if line.lower().startswith(netlist.CRR_PREFIX)]
    assert len(removed) == 2
    assert not any(line.lower().startswith(netlist.CRR_PREFIX) for line in switch.splitlines())
    assert len(switch.splitlines()) == len(original.splitlines()) - 2
    top = netlist.subcircuit(text, "tubsteer_nocrr")
    assert top.count("tubsteer_switch_nocrr") == 10
    assert " tubsteer_switch " not in top


def test_switch_nocrr_is_the_switch_cell_of_the_nocrr_dac():
    alone = netlist.subcircuit(netlist.switch_nocrr(), "tubsteer_switch_nocrr")
    assert alone == netlist.subcircuit(netlist.nocrr(), "tubsteer_switch_nocrr")


def test_nocrr_refuses_a_switch_without_crr(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "tubsteer.spice").write_text((ROOT / "cells" / "tubsteer.spice").read_text())
    switch = (ROOT / "cells" / "tubsteer_switch.spice").read_text()
    kept = [line for line in switch.splitlines() if not line.lower().startswith(netlist.CRR_PREFIX)]
    (cells / "tubsteer_switch.spice").write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError):
        netlist.nocrr(cells)


def write_static(folder, levels):
    lines = [" v-sweep vdiff"]
    for step, code in enumerate(codes.superposition_codes()):
        lines.append(f" {step} {levels[code]:.9e}")
    (folder / "static.txt").write_text("\n".join(lines) + "\n")


def write_static_sweep(folder, levels):
    lines = [" v-sweep vdiff"]
    for step in range(1024):
        lines.append(f" {step} {levels[step ^ (step >> 1)]:.9e}")
    (folder / "static_sweep.txt").write_text("\n".join(lines) + "\n")


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_static_superposes_the_single_bits(tmp_path):
    # bit 9 short by half an LSB: DNL -0.5 at midscale, INL 0.25 at either end of the halves
    lsb = 0.2444e-3
    weights = [1 << bit for bit in range(10)]
    weights[9] -= 0.5
    every = np.arange(1024)
    levels = -0.125 + lsb * np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in every])
    write_static(tmp_path, levels)
    figures = figures_of(run_post("static", tmp_path))
    lsb_fit = (levels[1023] - levels[0]) / 1023
    assert figures["dnl_lsb"] == pytest.approx(0.5 * lsb / lsb_fit, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.25, abs=2e-3)
    assert figures["additivity_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_post_static_reports_codes_that_do_not_add(tmp_path):
    lsb = 0.2444e-3
    levels = -0.125 + lsb * np.arange(1024)
    levels[1023] += 0.3 * lsb
    write_static(tmp_path, levels)
    assert figures_of(run_post("static", tmp_path))["additivity_lsb"] == pytest.approx(0.3, abs=1e-3)


def test_post_static_refuses_swapped_outputs(tmp_path):
    write_static(tmp_path, 0.125 - 0.2444e-3 * np.arange(1024))
    result = run_post("static", tmp_path)
    assert result.returncode != 0
    assert "swapped" in result.stderr


def test_post_static_refuses_a_short_sweep(tmp_path):
    write_static(tmp_path, -0.125 + 0.2444e-3 * np.arange(1024))
    path = tmp_path / "static.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    result = run_post("static", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_static_sweep_reads_the_gray_ordered_sweep(tmp_path):
    lsb = 0.2444e-3
    levels = -0.125 + lsb * np.arange(1024)
    levels[600] += 0.5 * lsb
    write_static_sweep(tmp_path, levels)
    figures = figures_of(run_post("static_sweep", tmp_path))
    assert figures["dnl_lsb"] == pytest.approx(0.5, abs=1e-3)
    assert figures["inl_lsb"] == pytest.approx(0.5, abs=1e-3)


def test_static_gates_follow_the_code_list():
    text = (ROOT / "benches" / "stimulus" / "static.sp").read_text()
    sequence = codes.superposition_codes()
    for bit in range(stimulus.BITS):
        line = next(line for line in text.splitlines() if line.startswith(f"bdp{bit} "))
        pairs = line[line.index("v(index),") + len("v(index),"):line.rindex(")")].split(",")
        values = [int(value) for value in pairs[1::2]]
        steps = [int(value) for value in pairs[0::2]]
        assert steps == list(range(len(sequence)))
        assert values == [code >> bit & 1 for code in sequence]


@pytest.mark.parametrize("bench", ["function", "midscale", "midscale_nocrr", "static", "static_sweep", "bit_weights", "tone", "tone_nocrr", "loop", "startup"])
def test_post_fails_without_its_table(tmp_path, bench):
    result = run_post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_refuses_an_unknown_bench(tmp_path):
    assert run_post("noise", tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["function", "midscale", "tone"])
def test_slave_latches_start_at_the_first_code(name):
    first = stimulus.records()[name]["codes"][0]
    text = (ROOT / "benches" / "stimulus" / f"{name}.sp").read_text()
    for bit in range(stimulus.BITS):
        high, low = ("{vdd}", "0") if (first >> bit) & 1 else ("0", "{vdd}")
        assert f".nodeset v(xdut.xlatch{bit}.q)={high} v(xdut.xlatch{bit}.qb)={low}" in text
