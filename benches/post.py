"""Figures of the whole-DAC, static and bias testbenches."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tubsteer import bias, characterise, codes, measure, noise, stimulus, switching, trim  # noqa: E402
from tubsteer.waveform import MeasurementError, read_row, read_table, window  # noqa: E402

NS = 1e-9
SUPPLIES = ("avdd", "dvdd", "reference")


def timing(name):
    record = stimulus.load(ROOT / "benches" / "stimulus" / f"{name}.json")
    return record, record["t0_ns"] * NS, record["period_ns"] * NS


def function(folder, bench="function"):
    columns = ["time", "vdiff"] + [f"current_{name}" for name in SUPPLIES] + [f"voltage_{name}" for name in SUPPLIES]
    table = read_table(folder / f"{bench}.txt", required=columns)
    record, t0, period = timing(bench)
    time = table["time"]
    errors = measure.function_errors(time, table["vdiff"], record["codes"], t0, period)
    figures = {"max_error_lsb": measure.worst_abs(errors[1:])}
    if "reset" not in record:
        raise MeasurementError(f"{bench}: the record holds no reset case")
    edge, periods = record["reset"]
    figures["reset_error_lsb"] = measure.worst_abs(errors[edge:edge + periods + 1])

    # every source and the decoder's registers toggle in each clock of the window
    start, stop = measure.full_swing_window(record["codes"], t0, period)
    currents = {name: table[f"current_{name}"] for name in SUPPLIES}
    volts = {name: supply_voltage(table[f"voltage_{name}"], name) for name in SUPPLIES}
    figures["power_toggle_mw"] = measure.average_power(time, currents, volts, start, stop)
    return figures


def midscale(folder, bench="midscale", record_name="midscale"):
    table = read_table(folder / f"{bench}.txt", required=["time", "vdiff", "vcommon", "vbc", "vbl"])
    record, t0, period = timing(record_name)
    time, codes = table["time"], record["codes"]
    settle, area = measure.midscale(time, table["vdiff"], codes, t0, period)
    figures = {
        "settle_ns": settle,
        "glitch_pvs": area,
        "common_mode_mv": measure.common_mode_excursion(time, table["vcommon"], codes, t0, period) * 1e3,
        "vbc_dip_mv": measure.common_mode_excursion(time, table["vbc"], codes, t0, period) * 1e3,
        "vbl_dip_mv": measure.common_mode_excursion(time, table["vbl"], codes, t0, period) * 1e3,
        "latency_ns": switching.latency(time, table["vdiff"], codes, record["host_t0_ns"] * NS, t0, period) * 1e9,
    }
    return figures | cell_edges(folder, bench, record, t0, period)


def cell_edges(folder, bench, record, t0, period):
    names = codes.SOURCES
    operating = read_row(folder / f"{bench}_op.txt", required=[f"{kind}_{name}" for name in names for kind in ("com", "vth")])
    thresholds = {name: operating[f"com_{name}"] + operating[f"vth_{name}"] for name in names}
    kinds = ("dp", "dn", "rp", "rn", "ip")
    table = read_table(folder / f"{bench}_cells.txt", required=["time"] + [f"{kind}_{name}" for name in names for kind in kinds])
    cells = {name: {kind: table[f"{kind}_{name}"] for kind in ("dp", "dn", "rp", "rn")} for name in names}
    currents = {name: table[f"ip_{name}"] for name in names}
    supply = float(spice_vdd())
    return switching.figures(table["time"], cells, currents, thresholds, record["codes"], t0, period, supply)


def spice_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise MeasurementError("SIGNOFF_VDD is not set, so the supply of the run is unknown")
    return value


def tone(folder, bench):
    record = stimulus.load(ROOT / "benches" / "stimulus" / "tone.json")
    figures, (time, vdiff, t0, period) = tone_record(folder, bench, record, 7)
    spur, spur_bin = measure.error_spur(time, vdiff, record["codes"], t0, period, record["first"], record["count"], 7)
    return figures | {"error_spur_dbc": spur, "error_spur_bin": spur_bin}


def supply(folder, bench="supply"):
    figures = tone(folder, bench)
    record = stimulus.load(ROOT / "benches" / "stimulus" / "tone.json")
    start = (record["t0_ns"] + record["first"] * record["period_ns"]) * NS
    stop = start + record["count"] * record["period_ns"] * NS
    table = read_table(folder / f"{bench}.txt", required=["time", "chip_avdd", "chip_dvdd", "chip_vss"])

    # peak to peak at the chip's pins over the analysed clocks
    for name in ("avdd", "dvdd", "vss"):
        _, values = window(table["time"], table[f"chip_{name}"], start, stop, f"chip {name}")
        figures[f"ripple_{name}_mv"] = float(values.max() - values.min()) * 1e3
    return figures


def small_signal(folder, bench, code):
    operating = read_row(folder / f"{bench}_op.txt", required=[f"{kind}_{name}" for name in codes.SOURCES for kind in ("dp", "dn")])
    supply = float(spice_vdd())
    for name, level in zip(codes.SOURCES, codes.source_levels(code)):
        gate = operating[f"dp_{name}"] - operating[f"dn_{name}"]
        if gate * (1 if level else -1) < 0.5 * supply:
            raise MeasurementError(f"the operating point holds {name} at dp - dn = {gate:.3f} V, not the state of code {code}")

    parts = ["avdd", "dvdd", "clk", "t0", "b0", "outp", "outn", "load"]
    table = read_table(folder / f"{bench}.txt", required=["frequency"] + [f"{name}_{part}" for name in parts for part in ("re", "im")])
    frequency = table["frequency"]

    def at(name, hertz):
        if not frequency.min() <= hertz <= frequency.max():
            raise MeasurementError(f"{bench}: {hertz:g} Hz lies outside the sweep")
        log = np.log10(frequency)
        return complex(
            np.interp(np.log10(hertz), log, table[f"{name}_re"]), np.interp(np.log10(hertz), log, table[f"{name}_im"])
        )

    figures = {}
    for name in ("avdd", "dvdd"):
        for megahertz in (1, 10, 50):
            figures[f"psrr_{name}_{megahertz}mhz_db"] = -20 * np.log10(abs(at(name, megahertz * 1e6)))
        figures[f"psrr_{name}_db"] = min(figures[f"psrr_{name}_{megahertz}mhz_db"] for megahertz in (1, 10, 50))
    for name in ("clk", "t0", "b0"):
        for megahertz in (10, 100):
            figures[f"cin_{name}_{megahertz}mhz_ff"] = at(name, megahertz * 1e6).imag / (2 * np.pi * megahertz * 1e6) * 1e15
        figures[f"cin_{name}_ff"] = max(figures[f"cin_{name}_{megahertz}mhz_ff"] for megahertz in (10, 100))

    # the loaded impedance less the admittance of a copy of the load
    for name in ("outp", "outn"):
        for megahertz in (1, 10, 50):
            hertz = megahertz * 1e6
            admittance = 1 / at(name, hertz) - 1 / at("load", hertz)
            figures[f"zout_{name}_{megahertz}mhz_kohm"] = 1e-3 / abs(admittance)
            if megahertz == 1:
                figures[f"rout_{name}_mohm"] = 1e-6 / admittance.real
            if megahertz == 50:
                figures[f"cout_{name}_ff"] = admittance.imag / (2 * np.pi * hertz) * 1e15
        figures[f"zout_{name}_kohm"] = figures[f"zout_{name}_1mhz_kohm"]
    return figures


def tone_record(folder, bench, record, tone_bin):
    columns = ["time", "vdiff", "vbn"] + [f"current_{name}" for name in SUPPLIES] + [f"voltage_{name}" for name in SUPPLIES]
    table = read_table(folder / f"{bench}.txt", required=columns)
    t0 = record["t0_ns"] * NS
    period = record["period_ns"] * NS
    time = table["time"]
    start = t0 + record["first"] * period
    stop = start + record["count"] * period

    # a vbn still settling would show as a full-scale ramp, so the run is refused
    tone_period = record["count"] * period / tone_bin
    drift = measure.check_vbn(time, table["vbn"], start, stop, tone_period=tone_period)

    spurious = measure.sfdr(
        time, table["vdiff"], record["codes"], t0, period, record["first"], record["count"], tone_bin
    )
    currents = {name: table[f"current_{name}"] for name in SUPPLIES}
    volts = {name: supply_voltage(table[f"voltage_{name}"], name) for name in SUPPLIES}
    power = measure.average_power(time, currents, volts, start, stop)
    figures = {"sfdr_db": spurious, "power_mw": power, "vbn_drift_mv": drift * 1e3}
    return figures, (time, table["vdiff"], t0, period)


def band_tone(folder, bench):
    name = re.sub(r"_(nocrr|crr\w+)$", "", bench)
    tone_bin = int(name.removeprefix("tone_bin"))
    path = ROOT / "build" / "band" / "stimulus" / f"{name}.json"
    record = stimulus.load(path, required=("period_ns", "t0_ns", "first", "count", "codes", "tone_bin"))
    if record["tone_bin"] != tone_bin:
        raise MeasurementError(f"{path}: the record holds bin {record['tone_bin']}, not {tone_bin}")
    figures, (time, vdiff, t0, period) = tone_record(folder, bench, record, tone_bin)

    first, count = record["first"], record["count"]
    figures["ideal_sfdr_db"] = measure.ideal_sfdr(record["codes"], first, count, tone_bin)
    spur, spur_bin = measure.error_spur(time, vdiff, record["codes"], t0, period, first, count, tone_bin)
    figures["error_spur_dbc"] = spur
    figures["error_spur_bin"] = spur_bin
    return figures


def supply_voltage(values, name):
    low, high = float(values.min()), float(values.max())
    if high - low > 1e-6 * max(abs(high), 1.0):
        raise MeasurementError(f"supply {name} is not constant ({low} to {high} V)")
    return high


def static_steps(folder):
    record = stimulus.load(ROOT / "benches" / "stimulus" / "static.json", required=["masks"])
    table = read_table(folder / "static.txt", required=["v-sweep", "vdiff"])
    steps = len(record["masks"])
    index = table["v-sweep"]
    if len(index) != steps or any(abs(value - wanted) > 1e-6 for value, wanted in zip(index, range(steps))):
        raise MeasurementError(f"the static bench must step its index from 0 to {steps - 1}")
    return record["masks"], table["vdiff"]


def static(folder):
    levels, additivity = measure.superposed_levels(*static_steps(folder))
    inl, dnl = measure.inl_dnl(levels)
    return {"dnl_lsb": measure.worst_abs(dnl), "inl_lsb": measure.worst_abs(inl), "additivity_lsb": additivity}


def bit_weights(folder):
    return {"weight_error_lsb": measure.weight_error(*static_steps(folder))}


def static_sweep(folder):
    table = read_table(folder / "static_sweep.txt", required=["v-sweep", "vdiff"])
    index = table["v-sweep"]
    if len(index) != 1024 or any(abs(value - wanted) > 1e-6 for value, wanted in zip(index, range(1024))):
        raise MeasurementError("the full static sweep must step its index from 0 to 1023")

    order = stimulus.load(ROOT / "benches" / "stimulus" / "static_sweep.json", required=["codes"])["codes"]
    if sorted(order) != list(range(1024)):
        raise MeasurementError("the full static sweep must drive every code once")
    levels = [0.0] * 1024
    for code, level in zip(order, table["vdiff"]):
        levels[code] = level
    inl, dnl = measure.inl_dnl(levels)
    return {"dnl_lsb": measure.worst_abs(dnl), "inl_lsb": measure.worst_abs(inl)}


def loop(folder):
    replica = read_table(folder / "loop_replica.txt", required=["i-sweep", "v(vbn)"])
    columns = [f"{name}_{part}" for name in ("driver", "load", "through", "node") for part in ("re", "im")]
    table = read_table(folder / "loop_gain.txt", required=["frequency"] + columns)
    frequency = table["frequency"]

    def phasor(name):
        return table[f"{name}_re"] + 1j * table[f"{name}_im"]

    gain = bias.tian_loop_gain(phasor("driver"), phasor("load"), phasor("through"))
    unity_gain, margin = bias.loop_margins(frequency, gain)
    gm = bias.replica_transconductance(replica["i-sweep"], replica["v(vbn)"])
    capacitance = bias.node_capacitance(frequency, phasor("node"))
    ratio = unity_gain / bias.expected_unity_gain(gm, capacitance)
    return {
        "pm_deg": margin,
        "ugf_hz": unity_gain,
        "ugf_ratio": ratio,
        "gm_us": gm * 1e6,
        "c_pf": capacitance * 1e12,
    }


def startup(folder):
    table = read_table(folder / "startup.txt", required=["time", "v(vbn)", "vbn_final", "output", "reference"])
    settle, (after_10, after_100), recover = bias.startup(
        table["time"], table["v(vbn)"], table["vbn_final"], table["output"], table["reference"]
    )
    return {
        "settle_us": settle * 1e6,
        "off_10us_ua": after_10 * 1e6,
        "off_100us_ua": after_100 * 1e6,
        "recover_us": recover * 1e6,
    }


def trim_step(folder):
    table = read_table(folder / "trim_step.txt", required=["time", "v(vbn)", "v(trim4)", "bottom", "top"])
    rise, fall = trim.step_settling(table["time"], table["v(vbn)"], table["v(trim4)"], table["bottom"], table["top"])
    return {
        "settle_up_us": rise * 1e6,
        "settle_down_us": fall * 1e6,
        "settle_us": max(rise, fall) * 1e6,
        "vbn_step_mv": (table["top"][0] - table["bottom"][0]) * 1e3,
    }


def noise_estimate(folder):
    return noise.figures(noise.analyse(folder))


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: post.py BENCH [FOLDER]")
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("post.py: no folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)

    benches = {
        "function": function,
        "midscale": midscale,
        "static": static,
        "bit_weights": bit_weights,
        "static_sweep": static_sweep,
        "loop": loop,
        "startup": startup,
        "trim_step": trim_step,
        "noise": noise_estimate,
        "tone": lambda path: tone(path, "tone"),
        "tone_nocrr": lambda path: tone(path, "tone_nocrr"),
        "supply": supply,
        "ac_midscale": lambda path: small_signal(path, "ac_midscale", 512),
        "ac_fullscale": lambda path: small_signal(path, "ac_fullscale", 1023),
        "midscale_nocrr": lambda path: midscale(path, "midscale_nocrr"),
        "function_duty45": lambda path: function(path, "function_duty45"),
        "midscale_duty45": lambda path: midscale(path, "midscale_duty45", "midscale_duty45"),
    }
    if bench in characterise.benches():
        benches[bench] = lambda path: characterise.figures_of(bench, path)
    if re.fullmatch(r"tone_bin\d+(_nocrr|_crr\w+)?", bench):
        benches[bench] = lambda path: band_tone(path, bench)
    if bench not in benches:
        sys.exit(f"post.py: unknown bench {bench}")
    try:
        figures = benches[bench](folder)
    except MeasurementError as error:
        sys.exit(f"post.py {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
