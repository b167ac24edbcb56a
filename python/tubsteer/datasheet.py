import argparse
import csv
import json
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from tubsteer import codes, measure, stimulus, trim
from tubsteer.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff")
NOT_RUN = "not run"
SFDR_ROW_DB = 60
IDEAL_SNR_DB = 6.02 * codes.BITS + 1.76

CORNER_TEXT = "tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low)"

# what each bench simulates, for the source column
WHOLE_DAC = "transistors: decoder routed and extracted, array drawn and extracted (both capacitance only), other blocks schematic"
CORE_FROM_SOURCES = "transistors: array extracted (capacitance only), other blocks schematic, latch inputs from sources"
SOURCES_BY_BENCH = {
    "function": WHOLE_DAC,
    "function_duty45": WHOLE_DAC,
    "midscale": WHOLE_DAC,
    "midscale_duty45": WHOLE_DAC,
    "tone": CORE_FROM_SOURCES,
    "tone_nocrr": CORE_FROM_SOURCES,
    "tone_bin37": CORE_FROM_SOURCES,
    "supply": CORE_FROM_SOURCES + ", packaged supplies",
    "static": "transistors: bias, array extracted, switch cells, gates from the rails",
    "fullscale": "transistors: trim, bias, array extracted, switch cells",
    "trim": "transistors: trim, bias, array extracted, switch cells",
    "trim_step": "transistors: trim, bias, array extracted",
    "headroom": "transistors: bias, array extracted, switch cells (operating point)",
    "headroom_top_trim": "transistors: trim at its top code, bias, array extracted, switch cells (operating point)",
    "loop": "transistors: bias and array extracted",
    "startup": "transistors: trim, bias and array extracted",
    "ac_midscale": CORE_FROM_SOURCES + ", small signal at code 512",
    "ac_fullscale": CORE_FROM_SOURCES + ", small signal at code 1023",
    "switch_cell": "transistors: one switch cell, schematic",
    "latch": "transistors: one latch, schematic",
    "model": "model, with its parameters from transistor benches at the corner (array extracted)",
    "decoder": "decoder RTL in Icarus, with the model",
    "decoder_flow": "static timing of the routed decoder (OpenROAD, sky130hd Liberty)",
}


# markdown documents of the other make targets

def cells_of(line):
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def markdown_tables(text):
    """Every table of a markdown text, as (heading above it, header, rows)."""
    lines = text.splitlines()
    tables, heading, index = [], "", 0
    while index < len(lines):
        line = lines[index].strip()
        if line.startswith("#"):
            heading = line.lstrip("#").strip()
        following = lines[index + 1].strip() if index + 1 < len(lines) else ""
        if line.startswith("|") and re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", following):
            header = cells_of(line)
            rows = []
            index += 2
            while index < len(lines) and lines[index].strip().startswith("|"):
                row = cells_of(lines[index])
                if len(row) != len(header):
                    raise MeasurementError(f"a row of the table under {heading!r} has {len(row)} cells for {len(header)} columns")
                rows.append(dict(zip(header, row)))
                index += 1
            tables.append((heading, header, rows))
            continue
        index += 1
    return tables


def number(text, path):
    match = re.match(r"\s*([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", text)
    if not match:
        raise MeasurementError(f"{path}: not a number: {text!r}")
    return float(match.group(1))


def run_named(text, path):
    match = re.search(r"on (the sources of (?:commit )?[0-9a-f]{7,40}(?: with uncommitted changes to [^.]*)?)", text)
    if not match:
        raise MeasurementError(f"{path}: the document does not name the sources of its run")
    if "uncommitted" in match.group(1):
        raise MeasurementError(f"{path}: its run was of uncommitted sources")
    return match.group(1)


SFDR_COLUMN = re.compile(r"^SFDR(?:,? (?:at )?(tt|ss|ff))? \(dB\)$")


def read_band(path):
    """SFDR of every band tone on the transistors, by corner, from the tone tables of the band notes."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such document, run make band")
    text = path.read_text()
    tones, sections = {}, []
    for title, header, rows in markdown_tables(text):
        if "Bin" not in header or "Tone (MHz)" not in header:
            continue
        sections.append(title)
        for column in header:
            match = SFDR_COLUMN.match(column)
            if not match:
                continue
            corner = match.group(1)
            if corner is None:
                named = re.findall(r"\b(tt|ss|ff)\b", title)
                if len(named) != 1:
                    raise MeasurementError(f"{path}: the tone table under {title!r} names no single corner for {column!r}")
                corner = named[0]
            for row in rows:
                tone_bin = int(number(row["Bin"], path))
                entry = tones.setdefault(tone_bin, {"mhz": number(row["Tone (MHz)"], path), "sfdr": {}})
                if "Ideal SFDR (dB)" in row:
                    entry["ideal"] = number(row["Ideal SFDR (dB)"], path)
                entry["sfdr"][corner] = number(row[column], path)
    if not tones or not any("tt" in entry["sfdr"] for entry in tones.values()):
        raise MeasurementError(f"{path}: no table of the band tones on the transistors at tt")
    return {"run": run_named(text, path), "tones": dict(sorted(tones.items())), "sections": sections}


# the sign-off run

def configuration():
    return tomllib.loads((ROOT / "signoff" / "tubsteer.toml").read_text())


def rows():
    """Every [[spec]] row: the locked file's and the project's own."""
    entries = []
    for path in (ROOT / "signoff" / "tubsteer.limits.toml", ROOT / "signoff" / "tubsteer.toml"):
        entries += tomllib.loads(path.read_text()).get("spec", [])
    return entries


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no figures of a sign-off run there")
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            try:
                corner = entry["where"].split()[0]
                value = float(entry["value"])
            except (KeyError, IndexError, TypeError, ValueError, AttributeError):
                raise MeasurementError(f"{path}: garbled line {entry}") from None
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise MeasurementError(f"{path}: no figures")
    return values


def goals(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: the run has no report")
    figures = json.loads(path.read_text()).get("figures", {})
    found = []
    for goal in tomllib.loads((ROOT / "signoff" / "tubsteer.limits.toml").read_text()).get("goal", []):
        if goal["figure"] in figures:
            found.append((goal["figure"], goal, figures[goal["figure"]]))
    return found


def pending():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line.split(None, 1) for line in lines if line.strip()]


# figures

def worst(row, measured):
    if "max" in row and "min" not in row:
        return max(measured)
    if "min" in row and "max" not in row:
        return min(measured)
    return max(measured, key=abs)


def limit_text(row):
    unit = row.get("unit", "")
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return (" and ".join(parts) + f" {unit}").strip() if parts else "printed"


def meets(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def source_of(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES_BY_BENCH:
        raise MeasurementError(f"no source is known for bench {bench} of row {row['name']}")
    return SOURCES_BY_BENCH[bench]


def spread(per_corner, digits=4, typical="tt"):
    """Min, typ and max cells of per-corner values, each extreme with its corner."""
    if not per_corner:
        return [NOT_RUN] * 3
    entries = [(value, corner) for corner, values in per_corner.items() for value in values]
    low, high = min(entries), max(entries)
    typ = per_corner.get(typical)
    return [f"{low[0]:.{digits}g} ({low[1]})",
            f"{max(typ, key=abs):.{digits}g}" if typ else "-",
            f"{high[0]:.{digits}g} ({high[1]})"]


class Run:
    """The figures of one sign-off run, by row name and corner."""

    def __init__(self, folder, label):
        self.folder = Path(folder) if folder else None
        self.label = label
        self.values = read_values(folder) if folder else None
        self.rows = {row["name"]: row for row in rows()}

    def row(self, name):
        if name not in self.rows:
            raise MeasurementError(f"no sign-off row {name}")
        return self.rows[name]

    def per_corner(self, name):
        self.row(name)
        return {} if self.values is None else self.values.get(name, {})

    def cells(self, name, digits=4):
        return spread(self.per_corner(name), digits)

    def typical(self, name):
        found = self.per_corner(name).get("tt")
        return None if not found else worst(self.row(name), found)

    def file(self, bench, corner, name):
        path = self.folder / "spec" / bench / corner / name
        if not path.is_file():
            raise MeasurementError(f"{path}: the run holds no such record")
        return path


def characteristic(run, name, parameter, conditions, digits=4):
    row = run.row(name)
    return (f"| {parameter} | {conditions} | {' | '.join(run.cells(name, digits))} | {row.get('unit', '')} "
            f"| {limit_text(row)} | {source_of(row)} |")


# the tone record's noise with quantization

def tone_spectrum(run, corner):
    """Power of each line of the tone bench's analysed record, lines 1 to count / 2."""
    table = read_table(run.file("tone", corner, "tone.txt"), required=["time", "vdiff"])
    record = stimulus.load(ROOT / "benches" / "stimulus" / "tone.json")
    period = record["period_ns"] * 1e-9
    start = record["t0_ns"] * 1e-9 + record["first"] * period
    duration = record["count"] * period
    time, vdiff = measure.window(table["time"], table["vdiff"], start, start + duration)
    harmonics = np.arange(1, record["count"] // 2 + 1)
    power = np.abs(measure._segment_fourier(time, vdiff, start, duration, harmonics)) ** 2
    return record, harmonics, power, duration


def tone_snr(run, corner):
    """Signal over everything in the first Nyquist zone but the tone and its harmonics, from
    the tone bench's record. Transient devices are silent in ngspice, so this holds
    quantization and the circuit's own errors, not thermal noise."""
    record, harmonics, power, _ = tone_spectrum(run, corner)
    tone_bin = 7
    related = {(tone_bin * order) % record["count"] for order in range(1, 10)}
    related |= {record["count"] - bin_ for bin_ in related}
    noise = sum(power[index] for index, harmonic in enumerate(harmonics) if harmonic not in related)
    distortion = sum(power[index] for index, harmonic in enumerate(harmonics) if harmonic in related and harmonic != tone_bin)
    signal = power[tone_bin - 1]
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / (noise + distortion))


# plots

def _figure(width=6.0, height=3.2):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(figsize=(width, height), dpi=100)
    return pyplot, figure, axes


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def _finish(pyplot, figure, axes, labels, path, legend=True):
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    if legend:
        axes.legend()
    axes.grid(alpha=0.3)
    _save(pyplot, figure, path)


def spectrum_plot(run, path):
    _, harmonics, power, duration = tone_spectrum(run, "tt")
    dbc = 10 * np.log10(power / power[6])
    pyplot, figure, axes = _figure()
    axes.stem(harmonics / duration / 1e6, dbc, bottom=-120, basefmt=" ")
    axes.set_ylim(-110, 5)
    _finish(pyplot, figure, axes, ("frequency, MHz", "dBc", "output spectrum, 5.47 MHz tone, tt"), path, legend=False)
    return float(-np.max(np.delete(dbc, 6)))


def static_plot(run, path):
    record = stimulus.load(ROOT / "benches" / "stimulus" / "static.json", required=["masks"])
    table = read_table(run.folder / "spec" / "static" / "tt_sample_1" / "static.txt", required=["vdiff"])
    levels = measure.superposed_levels(record["masks"], table["vdiff"])[0]
    inl, dnl = measure.inl_dnl(levels)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.0, 4.0), dpi=100, sharex=True)
    every = np.arange(codes.FULL_SCALE + 1)
    top.plot(every, inl, linewidth=0.8)
    top.set_ylabel("INL, LSB")
    top.set_title("INL and DNL, mismatch sample 1, tt")
    bottom.plot(every[1:], dnl, linewidth=0.6, color="tab:orange")
    bottom.set_ylabel("DNL, LSB")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    _save(pyplot, figure, path)
    return measure.worst_abs(inl), measure.worst_abs(dnl)


def transition_plot(run, bench, first, second, title, path):
    table = read_table(run.file(bench, "tt", f"{bench}.txt"), required=["time", "vdiff"])
    record = stimulus.load(ROOT / "benches" / "stimulus" / f"{bench}.json")
    t0, period = record["t0_ns"] * 1e-9, record["period_ns"] * 1e-9
    sequence = record["codes"]
    index = next(i for i in range(1, len(sequence)) if sequence[i - 1] == first and sequence[i] == second)
    edge = t0 + index * period
    inside = (table["time"] >= edge - 1e-9) & (table["time"] <= edge + period)
    lsb_volts = (np.max(table["vdiff"]) - np.min(table["vdiff"])) / codes.FULL_SCALE
    final = np.interp(edge + 0.95 * period, table["time"], table["vdiff"])
    pyplot, figure, axes = _figure()
    axes.plot((table["time"][inside] - edge) * 1e9, (table["vdiff"][inside] - final) / lsb_volts, linewidth=0.9)
    axes.axhspan(-1, 1, color="grey", alpha=0.2, label="1 LSB")
    _finish(pyplot, figure, axes, ("time from the launching (falling) edge of clk, ns", "vdiff less final, LSB", title), path)


def reset_plot(run, path):
    table = read_table(run.file("function", "tt", "function.txt"), required=["time", "vdiff"])
    record = stimulus.load(ROOT / "benches" / "stimulus" / "function.json", required=["codes", "reset", "t0_ns", "period_ns"])
    t0, period = record["t0_ns"] * 1e-9, record["period_ns"] * 1e-9
    edge, periods = record["reset"]
    errors = measure.function_errors(table["time"], table["vdiff"], record["codes"], t0, period)
    lsb = (np.interp(t0 + 4.9 * period, table["time"], table["vdiff"]) - np.interp(t0 + 2.9 * period, table["time"], table["vdiff"]))
    code = (table["vdiff"] - np.interp(t0 + 2.9 * period, table["time"], table["vdiff"])) / lsb * codes.FULL_SCALE
    start, stop = t0 + (edge - 3) * period, t0 + (edge + periods + 3) * period
    inside = (table["time"] >= start) & (table["time"] <= stop)
    pyplot, figure, axes = _figure()
    axes.plot(table["time"][inside] * 1e9, code[inside], linewidth=0.9, label="output as a code")
    low = stimulus.edge_time(edge) + stimulus.DATA_DELAY_NS
    axes.axvspan(low, low + periods * stimulus.PERIOD_NS, color="grey", alpha=0.2, label="rst_n low")
    _finish(pyplot, figure, axes, ("time, ns", "code", "reset with clk running, d at 1023, tt"), path)
    return measure.worst_abs(errors[edge:edge + periods + 1])


# sections

def status_section():
    config = configuration()
    drawn = {cell["name"]: cell for cell in config.get("cell", []) if cell.get("layout")}
    lines = ["## Status of the blocks", "",
             "| Block | Form | Simulated as |", "|---|---|---|"]
    forms = {
        "tubsteer_decoder": ("synthesisable SystemVerilog, synthesised, placed and routed by the stock OpenROAD flow (sky130hd)",
                             "the routed layout extracted with its cells, capacitance only"),
        "tubsteer_array": ("drawn by a klayout.db script", "its layout extracted, capacitance only"),
    }
    for cell in config["library"]["cells"]:
        if cell in drawn:
            form, simulated = forms.get(cell, ("drawn", "its layout extracted, capacitance only"))
        else:
            form, simulated = "hand-written SPICE, not drawn", "schematic with junction areas and estimated wire loads"
        lines.append(f"| {cell} | {form} | {simulated} |")
    lines += ["| tubsteer_core, tubsteer | hand-written SPICE levels above the blocks | their estimated wire loads |", ""]
    return lines


def pins_section(run):
    def capacitance(name):
        cells = run.cells(name, 3)
        return NOT_RUN if cells[1] in (NOT_RUN, "-") else f"{cells[1]} fF at tt, {cells[0]} to {cells[2]}"

    not_measured = "not measured"
    pins = [
        ("avdd", "supply", "1.62 to 1.98 V", "-", "bias, trim and the output cascodes; the output loads return to it"),
        ("dvdd", "supply", "1.62 to 1.98 V, equal to avdd", "-", "decoder, input buffers, latches, clock driver and CRR inverters"),
        ("vss", "ground", "0 V", "-", "common ground"),
        ("iref", "input, current", "about 0.83 V at 39.1 uA (vbn)", "-", "reference current into the pin, 39.1 uA nominal"),
        ("clk", "input", "CMOS, 0 to dvdd", capacitance("cin_clk") + " (core's clock driver; the decoder's clock tree not included)",
         "sample clock; the word is registered on its rising edge"),
        ("d0 to d9", "input", "CMOS, 0 to dvdd", not_measured, "offset-binary data word, d9 the MSB"),
        ("rst_n", "input", "CMOS, 0 to dvdd", not_measured, "asynchronous reset, active low: the output goes to code 512 while clk runs"),
        ("trim4 to trim0", "input, static", "CMOS, 0 to avdd", not_measured, "full-scale trim, two's complement, trim4 the sign"),
        ("outp", "output, current", "avdd less the load drop", "-", "sinks the current of the sources that are on"),
        ("outn", "output, current", "avdd less the load drop", "-", "sinks the current of the sources that are off"),
    ]
    lines = ["## Pins", "", "| Pin | Direction | Level | Input capacitance | Function |", "|---|---|---|---|---|"]
    lines += [f"| {' | '.join(entry)} |" for entry in pins]
    return lines + ["", "Input capacitance is the imaginary part of the pin's admittance over 2 pi f, the larger of 10 and "
                    "100 MHz, from the AC bench at code 512 of the run named under Electrical characteristics. The "
                    "AC benches hold the core without the decoder and the trim, so the capacitance of d0 to d9, rst_n "
                    "and the trim pins is not measured (the latch inputs of the core read "
                    f"{run.cells('cin_t0', 3)[1]} and {run.cells('cin_b0', 3)[1]} fF at tt).", ""]


def ratings_section():
    return [
        "## Absolute maximum ratings", "",
        "| Parameter | Min | Max | Unit | Basis |", "|---|---|---|---|---|",
        "| avdd, dvdd to vss | 0 | 1.98 | V | the top of the range simulated; the kit's 1.8 V devices, no stress run beyond it |",
        "| Any input pin | 0 | supply | V | every input drives a gate of a 1.8 V device with no protection |",
        "| iref current | 0 | 43.0 | uA | 10 % above nominal, the highest that the trim search ran |",
        "| Junction temperature | -40 | 125 | C | the specification's range |",
        "",
        "The IP has no pads and no ESD structures. Nothing beyond these ranges was simulated, so they are the ratings.",
        "",
    ]


def conditions_section():
    conditions = [
        ("Supply avdd, dvdd", "1.62", "1.8", "1.98", "V", "the specification's range, avdd and dvdd equal"),
        ("Junction temperature", "-40", "27", "125", "C", "the specification's range"),
        ("Reference current iref", "35.2", "39.1", "43.0", "uA", "the range that the trim search covers (10 % low and high)"),
        ("Load on each output", "", "100 ohm, 2 pF", "", "", "res_generic_po to avdd, MIM capacitor to vss"),
        ("Sample rate", "", "100", "100", "MS/s", ""),
        ("Clock duty cycle, high", "45", "50", "55", "%", "the whole-DAC benches run 50 %, and 45 % at ss"),
        ("Clock and data edges at the source", "", "150", "", "ps", "0 to 100 %, through 1 kohm"),
    ]
    lines = ["## Recommended operating conditions", "", "| Parameter | Min | Typ | Max | Unit | Notes |", "|---|---|---|---|---|---|"]
    lines += [f"| {' | '.join(entry)} |" for entry in conditions]
    return lines + ["", f"The corners are {CORNER_TEXT}.", ""]


def electrical_section(run):
    lines = ["## Electrical characteristics", ""]
    if run.values is None:
        lines += ["No sign-off run was given, so every figure reads \"not run\".", ""]
    else:
        lines += [f"Every figure is from {run.label}."]
    lines += [
        f"Typ is the figure at tt, and min and max are the extremes over {CORNER_TEXT}, with the corner in "
        "parentheses. A row with mismatch samples, or with temperature and supply points, gives all of them. The "
        "trim is at code 0 unless a row says otherwise.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
        "|---|---|---|---|---|---|---|---|",
        "| Resolution | | | 10 | | bits | | |",
        characteristic(run, "fullscale", "Full-scale current error", "iref 39.1 uA, -40 to 125 C and 1.62 to 1.98 V at each process corner, against 1.25 mA"),
        characteristic(run, "dnl", "Differential nonlinearity, \\|DNL\\|", "untrimmed, mismatch samples 1 to 8"),
        characteristic(run, "inl", "Integral nonlinearity, \\|INL\\|", "untrimmed, endpoint line, mismatch samples 1 to 8"),
        characteristic(run, "sfdr", "SFDR", "5.47 MHz full-scale tone (bin 7 of 128), 100 MS/s"),
        characteristic(run, "supply_sfdr", "SFDR on a packaged supply", "the same tone at tt, 2 nH and 0.1 ohm on avdd, dvdd and vss"),
        characteristic(run, "settling", "Settling time", "midscale major transition, to 1 LSB, from the launching edge"),
        characteristic(run, "glitch", "Glitch impulse", "differential, midscale major transition"),
        characteristic(run, "common_mode_excursion", "Common-mode excursion", "(outp + outn) / 2, midscale major transition"),
        characteristic(run, "power_corners", "Power, tone", "every supply and the reference, 5.47 MHz full-scale tone, 100 MS/s, decoder not included"),
        characteristic(run, "power_toggle", "Power, worst data", "every supply and the reference, every source and decoder register toggling each clock, 100 MS/s"),
        characteristic(run, "psrr_avdd_midscale", "PSRR, avdd", "to v(outn) - v(outp), worst of 1, 10 and 50 MHz, code 512"),
        characteristic(run, "psrr_avdd_fullscale", "PSRR, avdd", "same, code 1023"),
        characteristic(run, "psrr_dvdd_midscale", "PSRR, dvdd", "to v(outn) - v(outp), worst of 1, 10 and 50 MHz, code 512"),
        characteristic(run, "psrr_dvdd_fullscale", "PSRR, dvdd", "same, code 1023"),
        characteristic(run, "zout_outp_midscale", "Output impedance, outp", "1 MHz, code 512, the load taken out"),
        characteristic(run, "zout_outp_fullscale", "Output impedance, outp", "1 MHz, code 1023"),
        characteristic(run, "zout_outn_fullscale", "Output impedance, outn", "1 MHz, code 1023"),
        characteristic(run, "bias_startup", "Power-up time", "supplies and iref ramped from zero in 1 us, until vbn is within 0.2 mV"),
    ]
    snr = {}
    if run.values is not None:
        for corner in CORNERS:
            if corner in run.per_corner("sfdr"):
                snr[corner] = tone_snr(run, corner)
    noise = {corner: [pair[0]] for corner, pair in snr.items()}
    sinad = {corner: [pair[1]] for corner, pair in snr.items()}
    lines += [
        f"| SNR with quantization | 5.47 MHz tone record, first Nyquist zone, harmonics 2 to 9 left out | {' | '.join(spread(noise))} | dB | | "
        f"{CORE_FROM_SOURCES}; devices are silent in a transient run, so no thermal noise |",
        f"| SINAD | same, harmonics included | {' | '.join(spread(sinad))} | dB | | same |",
        f"| SNR of an ideal 10-bit converter | quantization alone | | {IDEAL_SNR_DB:.2f} | | dB | | 6.02 N + 1.76 |",
        "",
        "The thermal-noise estimate of the output (.noise, clock stopped) has not been run on the segmented core, so "
        "no thermal SNR is given here.",
        "",
    ]
    return lines


def timing_section(run):
    latency = run.cells("latency", 3)
    return [
        "## Timing", "",
        "The host's word on d9 to d0 is registered by the decoder on the rising edge of clk. The decoder's 21 "
        "outputs change within about 1 ns and the analog master latches take them on the falling edge, half a "
        "period later, so the output moves after the falling edge that follows the registering edge.",
        "",
        "```",
        "clk      ___/‾‾‾‾‾‾‾‾\\________/‾‾‾‾‾‾‾‾\\________/‾‾‾‾‾‾‾‾\\____",
        "d        ==X  word N  X  word N+1  X======================",
        "              ^ registered          ",
        "t, b     =====X decoded N            X decoded N+1 =======",
        "                      v launched (falling edge)",
        "outp/outn ============X  code N  ==================X code N+1",
        "            |<-------- latency ------->|",
        "",
        "rst_n    ‾‾‾‾‾‾‾\\__________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾",
        "t, b     ========X code 512 (asynchronous) X decoded at the first rising edge after release",
        "outp/outn =============X code 512 from the next falling edge, clk running",
        "```",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Source |",
        "|---|---|---|---|---|---|---|",
        f"| d and rst_n change after rising clk | the window the routed decoder was timed for, 5 % derate | 0.5 | | 1.5 | ns | {SOURCES_BY_BENCH['decoder_flow']} |",
        f"| Worst setup slack, all paths | slow and fast Liberty with that window | {slack_text(run, 'setup')} | | | ns | same |",
        f"| Worst hold slack, all paths | same | {slack_text(run, 'hold')} | | | ns | same |",
        f"| Latency | host's rising edge to the midpoint of the 511 to 512 transition | {' | '.join(latency)} | ns | {WHOLE_DAC} |",
        "| Reset | rst_n low with clk running | | | 1 | clock periods | the output shows code 512 from the first falling edge after rst_n falls |",
        "",
        "The host's word was timed only inside that window, so it is the interface's requirement and not the "
        "decoder's least setup and hold, which were not characterised.",
        "",
        "The rise/fall-time latches hold their power-up state until clk has run, so clk must run for at least one "
        "period while rst_n is low: the output is then at code 512. With clk stopped the output can sit at any "
        "code up to full scale.",
        "",
    ]


def slack_text(run, kind):
    found = []
    for corner in ("slow", "fast"):
        value = run.typical(f"decoder_{kind}_slack_{corner}")
        if value is not None:
            found.append((value, corner))
    if not found:
        return NOT_RUN
    value, corner = min(found)
    return f"{value:.3g} ({corner})"


def trim_section(run):
    lines = ["## Full-scale trim", "",
             "Five pins set full scale in steps of about 1 % from about -13 % to +15 %, in two's complement with "
             "trim4 the sign. The trim scales the current into the bias replica, never the array, so matching and "
             "linearity do not move with it. It can correct the host's reference current or hold the output swing "
             "against the load resistor.", ""]
    path = None if run.folder is None else run.folder / "spec" / "trim" / "tt" / "trim.txt"
    if path is not None and path.is_file():
        sweeps = trim.read_sweeps(path)
        nominal = sweeps["nominal"][trim.CODES.index(0)]
        lines += ["| Code | trim4 to trim0 | Full scale (mA) | Change from code 0 (%) |", "|---|---|---|---|"]
        for code, full in zip(trim.CODES, sweeps["nominal"]):
            lines.append(f"| {code:+d} | {code & 31:05b} | {full * 1e3:.4f} | {100 * (full / nominal - 1):+.2f} |")
        lines += ["", f"At tt, iref 39.1 uA, from {run.label} (trim bench, {SOURCES_BY_BENCH['trim']}).", ""]
    else:
        lines += ["The trim table was not in the run given.", ""]
    lines += ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit |", "|---|---|---|---|---|---|---|"]
    for name, parameter, conditions in (
        ("trim_residual", "Residual after the trim search", "iref 10 % high and 10 % low, in steps"),
        ("trim_step_min", "Smallest step", "over the 31 steps"),
        ("trim_step_max", "Largest step", "over the 31 steps"),
        ("trim_settle", "Bias settling after a trim change", "code -16 to +15 and back, vbn within 0.2 mV"),
        ("headroom_top_trim", "Headroom at the top trim code", "code +15, smallest vds less vdsat, code 1023"),
    ):
        if name in run.rows:
            row = run.row(name)
            lines.append(f"| {parameter} | {conditions} | {' | '.join(run.cells(name, 3))} | {row.get('unit', '')} | {limit_text(row)} |")
    return lines + [""]


def supplies_section(run):
    ideal, packaged = run.typical("sfdr_tt"), run.typical("supply_sfdr")
    compare = (f"The 5.47 MHz tone at tt reads {packaged:.2f} dB with the package against {ideal:.2f} dB on ideal "
               "supplies.") if ideal is not None and packaged is not None else "The packaged-supply tone was not in the run given."
    return [
        "## Supplies and power-up", "",
        "The IP carries its own decoupling between avdd and vss and between dvdd and vss. The supply bench puts "
        "2 nH and 0.1 ohm in series with each of avdd, dvdd and vss and plays the specification's tone. " + compare,
        "",
        "Power-up order: raise avdd and dvdd together, then let iref flow; hold rst_n low and run clk for at least "
        "one period, then release rst_n. vbn settles within the power-up time given above. Before clk runs, the "
        "output is undefined and may sit anywhere between codes 0 and 1023.",
        "",
    ]


def band_section(band):
    lines = ["## SFDR against frequency", ""]
    if band is None:
        return lines + ["The band tones were not run.", ""]
    corners = [corner for corner in CORNERS if any(corner in entry["sfdr"] for entry in band["tones"].values())]
    lines += [
        "Full-scale tones of the tone bench's record (128 analysed clocks at 100 MS/s) across the transmit band, "
        f"on the transistors with the extracted array and the latch inputs from sources, from {band['run']} (SFDR "
        f"over the band, {' and '.join(band['sections'])}). The ideal held record of the same codes sets the "
        "quantization floor, with the sinc droop of the held output.",
        "",
        "| Bin | Tone (MHz) | Ideal held record (dB) | " + " | ".join(f"SFDR {corner} (dB)" for corner in corners) + " |",
        "|---" * (3 + len(corners)) + "|",
    ]
    low = []
    for tone_bin, entry in band["tones"].items():
        cells = []
        for corner in corners:
            value = entry["sfdr"].get(corner)
            cells.append(NOT_RUN if value is None else f"{value:.2f}")
            if value is not None and value < SFDR_ROW_DB:
                low.append(f"{entry['mhz']:.2f} MHz at {corner} ({value:.2f} dB)")
        ideal = f"{entry['ideal']:.1f}" if "ideal" in entry else "-"
        lines.append(f"| {tone_bin} | {entry['mhz']:.2f} | {ideal} | " + " | ".join(cells) + " |")
    lines.append("")
    if low:
        lines += [f"SFDR falls below {SFDR_ROW_DB} dB at {'; '.join(low)}.", ""]
    else:
        lines += [f"SFDR stays at {SFDR_ROW_DB} dB or more at every tone and corner above.", ""]
    return lines


def curves_section(run, plots_folder, out_folder):
    lines = ["## Curves", ""]

    def link(name):
        return os.path.relpath(Path(plots_folder) / name, out_folder)

    if run.folder is None:
        return lines + ["The curves come from a sign-off run, and none was given.", ""]
    spurious = spectrum_plot(run, Path(plots_folder) / "spectrum.png")
    lines += [f"Output spectrum of the tone bench at tt ({CORE_FROM_SOURCES}), from {run.label} (SFDR {spurious:.2f} dB).", "",
              f"![spectrum]({link('spectrum.png')})", ""]
    inl, dnl = static_plot(run, Path(plots_folder) / "inl_dnl.png")
    lines += [f"INL and DNL of mismatch sample 1 at tt, by superposition of the single sources "
              f"({SOURCES_BY_BENCH['static']}), from {run.label} (\\|INL\\| {inl:.3f} LSB, \\|DNL\\| {dnl:.3f} LSB).", "",
              f"![INL and DNL]({link('inl_dnl.png')})", ""]
    transition_plot(run, "midscale", 511, 512, "midscale transition 511 to 512, tt", Path(plots_folder) / "midscale.png")
    lines += [f"Midscale major transition at tt ({WHOLE_DAC}), from {run.label}.", "",
              f"![midscale]({link('midscale.png')})", ""]
    error = reset_plot(run, Path(plots_folder) / "reset.png")
    lines += [f"Reset with clk running at tt ({WHOLE_DAC}), from {run.label} (worst error against code 512 "
              f"{error:.3f} LSB).", "", f"![reset]({link('reset.png')})", ""]
    array = ROOT / "doc" / "array.png"
    if array.is_file():
        lines += ["Site map of the drawn array (`make layout-png`).", "", f"![array]({os.path.relpath(array, out_folder)})", ""]
    return lines


def appendix(run, band):
    lines = ["## Appendix A. Verification rows", "",
             "The sign-off rows that check the design rather than describe the interface, each the worst at its corner"
             + (f", from {run.label}." if run.values is not None else ". No sign-off run was given."), "",
             "| Row | Limit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|"]
    misses = []
    for row in rows():
        if "figure" not in row:
            continue
        per_corner = run.per_corner(row["name"])
        cells, missed = [], []
        for corner in CORNERS:
            if corner not in per_corner:
                cells.append(NOT_RUN if corner in row.get("corners", list(CORNERS)) else "-")
                continue
            value = worst(row, per_corner[corner])
            cells.append(f"{value:.4g}")
            if ("min" in row or "max" in row) and not meets(row, value):
                missed.append(corner)
        kind = "stretch, " if row.get("stretch") else ""
        if not per_corner:
            verdict = NOT_RUN
        elif "min" not in row and "max" not in row:
            verdict = "printed"
        elif missed:
            verdict = f"{kind}missed at {', '.join(missed)}"
            misses.append(row["name"])
        else:
            verdict = f"{kind}met"
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {about} ({row['name']}) | {limit_text(row)} | {' | '.join(cells)} | {source_of(row)} | {verdict} |")
    lines.append("")
    if run.folder is not None:
        found = goals(run.folder)
        if found:
            lines += ["Goals of the specification, from the same run:", "", "| Goal | Value | Bound | Status |", "|---|---|---|---|"]
            for name, goal, value in found:
                bound = f"at most {goal['max']:g}" if "max" in goal else (f"at least {goal['min']:g}" if "min" in goal else "printed")
                status = "printed" if bound == "printed" else ("met" if meets(goal, value) else "missed")
                lines.append(f"| {name} = {goal['value']} | {value:.2f} | {bound} | {status} |")
            lines.append("")
    runs = [("Every table but the band's, and every curve", run.label if run.values is not None else NOT_RUN, "`signoff run signoff/tubsteer.toml`")]
    if band:
        runs.append(("SFDR against frequency", band["run"], "`make band`"))
    lines += ["## Appendix B. Runs", "", "| Figures | Run | Command |", "|---|---|---|"]
    lines += [f"| {what} | {which} | {command} |" for what, which, command in runs]
    lines += ["", "## Appendix C. Open items", "", "Rows and parts not met or not built, from the pending list:", ""]
    entries = pending()
    lines += [f"- `{key}`: {reason}" for key, reason in entries] if entries else ["- none"]
    if misses:
        lines += ["", "Rows missed in the sign-off run: " + ", ".join(misses) + "."]
    return lines + [""]


def document(arguments):
    out = Path(arguments.out)
    plots_folder = Path(arguments.plots)
    plots_folder.mkdir(parents=True, exist_ok=True)
    run = Run(arguments.run, arguments.label)
    band = read_band(arguments.band) if arguments.band else None
    lines = [
        "<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->",
        "",
        "# Tubsteer datasheet",
        "",
        "Tubsteer is a 10-bit, 100 MS/s current-steering DAC in SKY130, the transmit DAC of an industrial "
        "powerline modem. The four MSBs drive fifteen unary sources of 64 units through a thermometer decoder, "
        "and the six LSBs drive binary sources of 1 to 32 units. Every source steers its current between two "
        "cascoded outputs through the same switch pair, whose charge is removed and replaced by a small inverter "
        "and PMOS capacitor beside it (the charge-removal-replacement switch cell). The 1023 units of the array "
        "and the 32 of the bias replica are identical NMOS devices of 2.2 um by 18 um, and a five-pin trim sets "
        "full scale through the current into the replica.",
        "",
        "```",
        " d9..d0, rst_n ──► decoder (registers) ──► t14..t0, b5..b0 ──► input buffers ──► latches ──► CRR switch cells ──► outp, outn",
        " clk ──────────────┴──► clock driver ──► latches                                               ▲",
        " iref ──► trim (trim4..trim0) ──► bias (32-unit replica) ──► vbn, vbl, vbc ──► array of 1023 + 32 units",
        "```",
        "",
        "Every figure below is a simulation, and each names its run and what was simulated (model, schematic or "
        "extracted layout).",
        "",
    ]
    lines += status_section()
    lines += pins_section(run)
    lines += ratings_section()
    lines += conditions_section()
    lines += electrical_section(run)
    lines += timing_section(run)
    lines += trim_section(run)
    lines += supplies_section(run)
    lines += band_section(band)
    lines += curves_section(run, plots_folder, out.parent)
    lines += appendix(run, band)
    out.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the datasheet from one sign-off run")
    parser.add_argument("out")
    parser.add_argument("plots")
    parser.add_argument("--run")
    parser.add_argument("--label", default="an unnamed sign-off run")
    parser.add_argument("--band")
    document(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
