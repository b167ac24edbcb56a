"""Model bench: the model's parameters measured on the transistors at the corner, and the tone through the model."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from tubsteer import measure, model, netlist, spice  # noqa: E402
from tubsteer.waveform import MeasurementError, read_table  # noqa: E402

def dc_run(folder, header, cells, supply):
    """Bit currents, output conductance and unit currents; writes units.txt."""
    body = (ROOT / "benches" / "model_currents.sp").read_text()
    title, rest = body.split("\n", 1)
    rest = rest.replace(".include benches/static_circuit.spice\n", spice.without_cells((ROOT / "benches" / "static_circuit.spice").read_text()))
    units = model.array_units(Path(cells).read_text())
    log = spice.run(folder, "currents", spice.deck(f"{title}\n{rest}", header, cells) + model.current_prints(units, supply))
    sides, unit_currents = model.read_currents(log)
    current, conductance = model.dc_parameters(sides)
    r_held = model.held_load(log, sides)
    with open(folder / "units.txt", "w") as out:
        for bit in range(model.BITS):
            for name, value in zip(units[bit], unit_currents[bit]):
                out.write(f"{bit} {name} {value:.9e}\n")
    np.savetxt(folder / "bits.txt", np.column_stack([current, conductance]), header="current_a conductance_s")
    return current, conductance, r_held


def timing_run(folder, header, cells, current, conductance, supply, crr=True):
    """Load, then delay and time constants of every bit, latch driving its switch cell in the whole DAC."""
    (folder / "metered.spice").write_text(netlist.metered(crr=crr))
    steps_deck = spice.deck((ROOT / "benches" / "model_steps.sp").read_text(), header, cells, f".include {folder / 'metered.spice'}\n")
    log = spice.run(folder, "steps", steps_deck)
    load = {"supply": supply} | model.load_parameters(log)
    columns = ["time"] + [f"v.xdut.vmeter_{side}{bit}#branch" for bit in range(model.BITS) for side in ("p", "n")]
    table = read_table(folder / "steps.txt", required=columns)
    channel = read_table(folder / "channel.txt", required=["time"] + [f"channel{bit}" for bit in range(model.BITS)])
    return load, model.timing_parameters(table, current, conductance, load), model.switching_delays(channel)


def print_static(current, conductance, load):
    levels = model.static_levels(current, conductance, load["supply"], load["r_load"])
    inl, dnl = (measure.worst_abs(values) for values in measure.inl_dnl(levels))
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"full_scale_ma = {np.sum(np.abs(current)) * 1e3:.5f}")


BAND_BINS = (7, 15, 23, 31, 37, 45, 53, 61)
LONG_COUNT = 1024
LONG_BIN = 297  # 29.0 MHz; 296 shares a factor of 8 with 1024 and repeats every 128 clocks


def band(image, parameters, folder):
    """Tones over the band in the 128-clock record, and one 1024-clock record at 29.0 MHz."""
    records = [(tone_bin, 128, f"bin{tone_bin}") for tone_bin in BAND_BINS] + [(LONG_BIN, LONG_COUNT, "long")]
    for tone_bin, count, tag in records:
        sfdr_db, (time, vdiff, code_list) = model.tone_sfdr(image, parameters, folder, tone_bin=tone_bin, count=count)
        spur_dbc, spur_bin = measure.error_spur(time, vdiff, code_list, model.FIRST_EDGE, model.PERIOD, 4, count, tone_bin)
        ideal_db = measure.ideal_sfdr(code_list, 4, count, tone_bin)
        print(f"sfdr_db_{tag} = {sfdr_db:.4f}")
        print(f"ideal_sfdr_db_{tag} = {ideal_db:.4f}")
        print(f"error_spur_dbc_{tag} = {spur_dbc:.4f}")
        print(f"error_spur_bin_{tag} = {spur_bin}")
        for record in folder.glob(f"tone_bin{tone_bin}_{count}_vdiff.txt"):
            record.unlink()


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

    crr = mode != "band_nocrr"
    load, timing, switching = timing_run(folder, header, cells, current, conductance, supply, crr)
    current = current * timing["polarity"]
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, current, conductance, timing, load)
    print(f"r_load_ohm = {load['r_load']:.3f}")
    print(f"c_load_pf = {load['c_load'] * 1e12:.4f}")
    print(f"c_node_pf = {load['node_c'] * 1e12:.4f}")
    image = model.compile_model(folder)
    if mode in ("band", "band_nocrr"):
        band(image, parameters, folder)
        return

    sfdr_db, _ = model.tone_sfdr(image, parameters, folder)
    print(f"sfdr_db = {sfdr_db:.4f}")
    print_static(current, conductance, load)
    swing = load["r_load"] * np.sum(np.abs(current))
    for bit in range(model.BITS):
        print(f"bit{bit}_delay_ps = {timing['delay'][bit] * 1e12:.2f}")
        print(f"bit{bit}_imbalance_ps = {timing['delay_slope'][bit] * swing * 1e12:.2f}")
        print(f"bit{bit}_rise_ps = {timing['rise'][bit] * 1e12:.2f}")
        print(f"bit{bit}_fall_ps = {timing['fall'][bit] * 1e12:.2f}")
        print(f"bit{bit}_area_residual_ps = {timing['area_residual'][bit] * 1e12:.2f}")
        print(f"bit{bit}_charge_residual_ps = {timing['charge_residual'][bit] * 1e12:.2f}")
        print(f"bit{bit}_waveform_residual_pct = {timing['waveform_residual'][bit] * 100:.2f}")

    # skew that does not depend on the code, from the cascodes' channel currents: the
    # meters also carry each cell's own drain junctions, charged as the bit moves the
    # output, which would read as a delay growing with the bit's weight
    skew = switching - switching[model.BITS - 1]
    for bit in range(model.BITS):
        print(f"bit{bit}_skew_ps = {skew[bit] * 1e12:.2f}")
    print(f"skew_ps = {np.max(np.abs(skew)) * 1e12:.2f}")


if __name__ == "__main__":
    modes = {(): "model", ("units",): "units", ("band",): "band", ("band_nocrr",): "band_nocrr"}
    if tuple(sys.argv[1:]) not in modes:
        sys.exit("usage: python3 benches/model.py [units | band | band_nocrr]")
    try:
        main(modes[tuple(sys.argv[1:])])
    except (MeasurementError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
