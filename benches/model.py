"""Model bench: the model's parameters measured on the transistors at the corner, and the tone through the model."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from tubsteer import codes, measure, model, netlist, spice, stimulus  # noqa: E402
from tubsteer.waveform import MeasurementError, read_table  # noqa: E402


def dc_run(folder, header, cells, supply):
    """Source currents, output conductance and unit currents; writes units.txt and sources.txt."""
    body = (ROOT / "benches" / "model_currents.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include benches/static_circuit.spice\n", spice.without_cells((ROOT / "benches" / "static_circuit.spice").read_text()))
    units = model.array_units(Path(cells).read_text())
    log = spice.run(folder, "currents", spice.deck(f"{title}\n{rest}", header, cells) + model.current_prints(units, supply))
    sides, unit_currents = model.read_currents(log)
    current, conductance = model.dc_parameters(sides)
    r_held = model.held_load(log, sides)
    with open(folder / "units.txt", "w") as out:
        for name in model.CELLS:
            for path, value in zip(units[name], unit_currents[name]):
                out.write(f"{name} {path} {value:.9e}\n")
    np.savetxt(folder / "sources.txt", np.column_stack([current, conductance]), header="current_a conductance_s, sources t0 to t14 then b0 to b5")
    return current, conductance, r_held


def step_record():
    """Launch of code 0, period and stop of the committed step record, which must be the generator's."""
    record = stimulus.load(ROOT / "benches" / "stimulus" / "steps.json")
    if record["codes"] != codes.step_codes():
        raise MeasurementError("benches/stimulus/steps.json is not the record of codes.step_codes(); run make stimulus")
    return record["t0_ns"] * 1e-9, record["period_ns"] * 1e-9, record["stop_ns"] * 1e-9


def timing_run(folder, header, cells, current, conductance, supply, crr=True):
    """Load, then delay and time constants of every cell, latch driving its switch cell in the whole core."""
    launch, period, stop = step_record()
    (folder / "metered.spice").write_text(netlist.metered(crr=crr))
    steps_deck = spice.deck((ROOT / "benches" / "model_steps.sp").read_text(), header, cells, f".include {folder / 'metered.spice'}\n")
    log = spice.run(folder, "steps", steps_deck + model.steps_control(stop))
    load = {"supply": supply} | model.load_parameters(log)
    table = read_table(folder / "channel.txt", required=["time"] + [f"channel_{name}" for name in model.CELLS])
    timing = model.timing_parameters(table, current, conductance, load, codes.step_codes(), launch, period)
    return load, timing


def print_static(current, conductance, load):
    levels = model.static_levels(current, conductance, load["supply"], load["r_load"])
    inl, dnl = (measure.worst_abs(values) for values in measure.inl_dnl(levels))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"full_scale_ma = {np.sum(np.abs(current)) * 1e3:.5f}")


def print_tone(image, parameters, folder, tone_bin, count=128, tag=None):
    tag = f"bin{tone_bin}" if tag is None else tag
    sfdr_db, record = model.tone_sfdr(image, parameters, folder, tone_bin=tone_bin, count=count)
    spur_dbc, spur_bin = model.tone_error_spur(record, tone_bin=tone_bin, count=count)
    print(f"sfdr_db_{tag} = {sfdr_db:.4f}")
    print(f"ideal_sfdr_db_{tag} = {measure.ideal_sfdr(record[2], 4, count, tone_bin):.4f}")
    print(f"error_spur_dbc_{tag} = {spur_dbc:.4f}")
    print(f"error_spur_bin_{tag} = {spur_bin}")
    for path in Path(folder).glob(f"tone_bin{tone_bin}_{count}_vdiff.txt"):
        path.unlink()
    return sfdr_db


BAND_BINS = (7, 15, 23, 31, 37, 45, 53, 61)
LONG_COUNT = 1024
LONG_BIN = 297  # 29.0 MHz; 296 shares a factor of 8 with 1024 and repeats every 128 clocks


def main(mode):
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = spice.environment("SIGNOFF_HEADER")
    cells = spice.environment("SIGNOFF_NETLIST")
    supply = float(spice.environment("SIGNOFF_VDD"))

    current, conductance, r_held = dc_run(folder, header, cells, supply)
    print(f"r_load_held_ohm = {r_held:.3f}")
    if mode == "units":
        print_static(current, conductance, {"supply": supply, "r_load": r_held})
        return

    load, timing = timing_run(folder, header, cells, current, conductance, supply, crr=mode != "band_nocrr")
    current = current * timing["polarity"]
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, current, conductance, timing, load)
    print(f"r_load_ohm = {load['r_load']:.3f}")
    print(f"c_load_pf = {load['c_load'] * 1e12:.4f}")
    print(f"c_outside_pf = {load['outside_c'] * 1e12:.4f}")
    image = model.compile_model(folder)
    if mode in ("band", "band_nocrr"):
        for tone_bin in BAND_BINS:
            print_tone(image, parameters, folder, tone_bin)
        print_tone(image, parameters, folder, LONG_BIN, LONG_COUNT, "long")
        return

    print(f"sfdr_db = {print_tone(image, parameters, folder, 7):.4f}")
    print_tone(image, parameters, folder, 37)
    print_static(current, conductance, load)
    swing = load["r_load"] * np.sum(np.abs(current))
    for index, name in enumerate(model.CELLS):
        print(f"{name}_delay_ps = {timing['delay'][index] * 1e12:.2f}")
        print(f"{name}_imbalance_ps = {timing['delay_slope'][index] * swing * 1e12:.2f}")
        print(f"{name}_rise_ps = {timing['rise'][index] * 1e12:.2f}")
        print(f"{name}_fall_ps = {timing['fall'][index] * 1e12:.2f}")
        print(f"{name}_area_residual_ps = {timing['area_residual'][index] * 1e12:.2f}")
        print(f"{name}_charge_residual_ps = {timing['charge_residual'][index] * 1e12:.2f}")
        print(f"{name}_waveform_residual_pct = {timing['waveform_residual'][index] * 100:.2f}")


if __name__ == "__main__":
    modes = {(): "model", ("units",): "units", ("band",): "band", ("band_nocrr",): "band_nocrr"}
    if tuple(sys.argv[1:]) not in modes:
        sys.exit("usage: python3 benches/model.py [units | band | band_nocrr]")
    try:
        main(modes[tuple(sys.argv[1:])])
    except (MeasurementError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
