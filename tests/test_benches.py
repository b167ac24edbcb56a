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


@pytest.mark.parametrize("name", ["function", "function_duty45", "midscale", "midscale_duty45"])
def test_host_word_is_held_across_its_register_edge(name):
    record = stimulus.records()[name]
    host_codes = record["host_codes"]
    for index, code in enumerate(host_codes[1:], start=1):
        for time_ns in (stimulus.edge_time(index - 1) + 1.1, stimulus.edge_time(index), stimulus.edge_time(index) + 0.9):
            word = 0
            for bit in range(codes.BITS):
                level = level_at(stimulus.host_points(host_codes, bit), time_ns)
                assert level in (0.0, 1.0), (name, index, bit, time_ns)
                word |= int(level) << bit
            assert word == code, (name, index, time_ns)


def test_reset_case_shows_code_512_while_the_register_holds_it():
    record = stimulus.records()["function"]
    edge, periods = record["reset"]
    assert periods == 2
    for index, (shown, host) in enumerate(zip(record["codes"], record["host_codes"])):
        assert shown == (512 if edge <= index <= edge + periods else host)
    points = stimulus.reset_points(record["reset"])
    # low through the operating point, high at the first rising edge, low for two periods
    assert level_at(points, 0.0) == 0
    assert level_at(points, stimulus.edge_time(0)) == 1
    low = [time for time in np.arange(0, 300, 0.01) if level_at(points, time) < 0.5 and time > stimulus.edge_time(0)]
    assert min(low) == pytest.approx(stimulus.edge_time(edge) + 1.0, abs=0.02)
    assert max(low) - min(low) == pytest.approx(periods * stimulus.PERIOD_NS, abs=0.05)
    with pytest.raises(ValueError):
        stimulus.host_record([0, 1023, 0], reset=(2, 2))


@pytest.mark.parametrize("name", ["tone", "steps"])
def test_stimulus_drives_each_code_at_its_launching_edge(name):
    record = stimulus.records()[name]
    code_list = record["codes"]
    duty = record.get("duty", stimulus.DUTY)
    for index, code in enumerate(code_list):
        launch = stimulus.launch_time(index, duty=duty)
        # the word must reach the latch inputs before the launching (falling) edge and
        # hold until 1 ns after the next rising edge, as the decoder's flip-flops give it
        for time_ns in (stimulus.edge_time(index) + 1.1, launch - 0.5, launch, stimulus.edge_time(index + 1) + 0.9):
            levels = []
            for source in range(len(codes.SOURCES)):
                level = level_at(stimulus.source_points(code_list, source), time_ns)
                assert level in (0.0, 1.0), (name, index, source, time_ns)
                levels.append(int(level))
            assert levels == codes.source_levels(code), (name, index, time_ns)


def test_launching_edge_is_the_falling_edge_of_clk():
    for name, duty in (("midscale", 0.5), ("midscale_duty45", 0.45)):
        record = json.loads((ROOT / "benches" / "stimulus" / f"{name}.json").read_text())
        assert record["duty"] == duty
        assert record["host_t0_ns"] == pytest.approx(stimulus.FIRST_EDGE_NS)
        assert record["t0_ns"] == pytest.approx(stimulus.FIRST_EDGE_NS + duty * stimulus.PERIOD_NS)
        text = (ROOT / "benches" / "stimulus" / f"{name}.sp").read_text()
        pulse = next(line for line in text.splitlines() if line.startswith("vclk "))
        high = float(pulse.split()[8].rstrip("n")) + stimulus.EDGE_NS
        assert high == pytest.approx(duty * stimulus.PERIOD_NS)


def test_thermometer_code_of_the_sources():
    assert codes.source_levels(0) == [0] * 21
    assert codes.source_levels(1023) == [1] * 21
    assert codes.source_levels(511) == [1] * 7 + [0] * 8 + [1] * 6
    assert codes.source_levels(512) == [1] * 8 + [0] * 7 + [0] * 6
    assert codes.source_levels(64 * 3 + 5) == [1, 1, 1] + [0] * 12 + [1, 0, 1, 0, 0, 0]
    assert sum(codes.WEIGHT_LIST) == 1023
    for code in (0, 1, 63, 64, 511, 512, 1000, 1023):
        assert codes.mask_code(codes.source_mask(code)) == code
    assert codes.mask_code(1 << 3) is None
    with pytest.raises(ValueError):
        codes.source_levels(1024)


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
    assert record["stop_ns"] == pytest.approx(stimulus.launch_time(len(record["codes"])))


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
    top = netlist.subcircuit(text, "tubsteer_core_nocrr")
    assert top.count("tubsteer_switch_nocrr") == 21
    assert " tubsteer_switch " not in top


def test_switch_nocrr_is_the_switch_cell_of_the_nocrr_dac():
    alone = netlist.subcircuit(netlist.switch_nocrr(), "tubsteer_switch_nocrr")
    assert alone == netlist.subcircuit(netlist.nocrr(), "tubsteer_switch_nocrr")


def test_nocrr_refuses_a_switch_without_crr(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for name in ("tubsteer_core", "tubsteer"):
        (cells / f"{name}.spice").write_text((ROOT / "cells" / f"{name}.spice").read_text())
    switch = (ROOT / "cells" / "tubsteer_switch.spice").read_text()
    kept = [line for line in switch.splitlines() if not line.lower().startswith(netlist.CRR_PREFIX)]
    (cells / "tubsteer_switch.spice").write_text("\n".join(kept) + "\n")
    with pytest.raises(ValueError):
        netlist.nocrr(cells)


def write_static(folder, levels, sources=None):
    """The static table of a DAC whose codes read levels, or whose sources add up to sources."""
    masks = codes.superposition_masks()
    if sources is None:
        values = [levels[codes.mask_code(mask)] if codes.mask_code(mask) is not None else None for mask in masks]
        steps = np.zeros(21)
        for index in range(21):
            if index < 15:
                steps[index] = levels[64 * (index + 1)] - levels[64 * index]
            else:
                steps[index] = levels[1 << (index - 15)] - levels[0]
        values = [levels[0] + sum(steps[i] for i in range(21) if mask >> i & 1) if value is None else value for mask, value in zip(masks, values)]
    else:
        values = [levels[0] + sum(sources[i] for i in range(21) if mask >> i & 1) for mask in masks]
    lines = [" v-sweep vdiff"]
    for step, value in enumerate(values):
        lines.append(f" {step} {value:.9e}")
    (folder / "static.txt").write_text("\n".join(lines) + "\n")


def write_static_sweep(folder, levels):
    lines = [" v-sweep vdiff"]
    for step in range(1024):
        lines.append(f" {step} {levels[stimulus.gray_order()[step]]:.9e}")
    (folder / "static_sweep.txt").write_text("\n".join(lines) + "\n")


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_static_superposes_the_single_sources(tmp_path):
    # unary source t7 short by half an LSB: DNL -0.5 at the step from 511 to 512
    lsb = 0.2444e-3
    weights = np.array(codes.WEIGHT_LIST, dtype=float)
    weights[7] -= 0.5
    on = np.array([codes.source_levels(code) for code in range(1024)])
    levels = -0.125 + lsb * (on @ weights)
    write_static(tmp_path, levels, sources=lsb * weights)
    figures = figures_of(run_post("static", tmp_path))
    lsb_fit = (levels[1023] - levels[0]) / 1023
    assert figures["dnl_lsb"] == pytest.approx(1 - (64 - 0.5 - 63) * lsb / lsb_fit, abs=2e-3)
    assert figures["additivity_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_post_static_finds_the_worst_source_in_either_order(tmp_path):
    lsb = 0.2444e-3
    for short in (2, 12):
        weights = np.array(codes.WEIGHT_LIST, dtype=float)
        weights[short] -= 0.3
        weights[16] += 0.1
        on = np.array([codes.source_levels(code) for code in range(1024)])
        write_static(tmp_path, -0.125 + lsb * (on @ weights), sources=lsb * weights)
        result = run_post("bit_weights", tmp_path)
        unit = weights.sum() / 1023
        assert figures_of(result)["weight_error_lsb"] == pytest.approx(64 - (64 - 0.3) / unit, abs=1e-4)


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


def test_static_gates_follow_the_mask_list():
    text = (ROOT / "benches" / "stimulus" / "static.sp").read_text()
    sequence = codes.superposition_masks()
    for index, source in enumerate(codes.SOURCES):
        line = next(line for line in text.splitlines() if line.startswith(f"bdp_{source} "))
        pairs = line[line.index("v(index),") + len("v(index),"):line.rindex(")")].split(",")
        values = [int(value) for value in pairs[1::2]]
        steps = [int(value) for value in pairs[0::2]]
        assert steps == list(range(len(sequence)))
        assert values == [mask >> index & 1 for mask in sequence]


def test_static_sweep_drives_every_code_in_gray_order():
    order = stimulus.gray_order()
    assert sorted(order) == list(range(1024))
    assert all(bin(a ^ b).count("1") == 1 for a, b in zip(order, order[1:]))
    text = (ROOT / "benches" / "stimulus" / "static_sweep.sp").read_text().replace("\n+", "")
    line = next(line for line in text.splitlines() if line.startswith("bdp_t3 "))
    pairs = line[line.index("v(index),") + len("v(index),"):line.rindex(")")].split(",")
    assert [int(value) for value in pairs[1::2]] == [int(code >> 6 > 3) for code in order]


@pytest.mark.parametrize("bench", ["function", "midscale", "midscale_nocrr", "static", "static_sweep", "bit_weights", "tone", "tone_nocrr", "loop", "startup", "supply", "ac_midscale", "ac_fullscale"])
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
    prefix = "xdut" if name == "tone" else "xdut.xcore"
    for source, level in zip(codes.SOURCES, codes.source_levels(first)):
        high, low = ("{vdd}", "0") if level else ("0", "{vdd}")
        latch = f"{prefix}.xlatch_{source}"
        assert (f".nodeset v({latch}.x)={high} v({latch}.m)={high} v({latch}.mb)={low} "
                f"v({latch}.q)={high} v({latch}.qb)={low}") in text


@pytest.mark.parametrize("name, code", [("ac_midscale", 512), ("ac_fullscale", 1023)])
def test_small_signal_decks_hold_their_code(name, code):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    for source, level in zip(codes.SOURCES, codes.source_levels(code)):
        high = "{vdd}" if level else "0"
        latch = f"xdut.xlatch_{source}"
        assert f"v{source} {source}_src 0 dc {high} ac 0" in text
        assert f".nodeset v({latch}.x)={high}\n" in text


def test_post_small_signal_refuses_a_latch_in_the_wrong_state(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    names = ["vdiff_op"] + [f"{kind}_{source}" for source in codes.SOURCES for kind in ("dp", "dn")]
    values = [0.125] + [value for level in codes.source_levels(1023) for value in ((1.8, 0.0) if level else (0.0, 1.8))]
    values[names.index("dp_t3")], values[names.index("dn_t3")] = 0.0, 1.8
    (tmp_path / "ac_fullscale_op.txt").write_text(" ".join(names) + "\n" + " ".join(str(value) for value in values) + "\n")
    result = run_post("ac_fullscale", tmp_path)
    assert result.returncode != 0
    assert "t3" in result.stderr
