import argparse
import csv
import json
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from tubsteer import codes, measure, stimulus
from tubsteer.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff")
NOT_RUN = "not run"
SFDR_ROW_DB = 60
SUPPLIES = ("avdd", "dvdd", "reference")

# benches whose circuit holds the drawn array, simulated extracted with capacitance only
EXTRACTED = {"function", "tone", "tone_nocrr", "midscale", "static", "fullscale", "loop", "startup", "model"}

# sign-off rows that a designer reads; every other row goes to the verification appendix
CHARACTERISTICS = {
    "dnl": ("Differential nonlinearity, \\|DNL\\|", "untrimmed, worst of mismatch samples 1 to 8"),
    "inl": ("Integral nonlinearity, \\|INL\\|", "untrimmed, endpoint line, worst of mismatch samples 1 to 8"),
    "fullscale": ("Full-scale current error", "iref 39.1 uA, -40 to 125 C and 1.62 to 1.98 V at each process corner, against 1.25 mA"),
    "sfdr": ("SFDR", "5.47 MHz full-scale tone (bin 7 of 128), 100 MS/s"),
    "settling": ("Settling time", "midscale major transition, to 1 LSB, from the clock edge, 100 MS/s"),
    "glitch": ("Glitch impulse", "differential, midscale major transition"),
    "power": ("Power, every supply and the reference", "5.47 MHz full-scale tone, 100 MS/s"),
    "bias_startup": ("Power-up time", "supplies and iref ramped from zero in 1 us, until vbn is within 0.2 mV"),
}

CORNER_TEXT = "tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high) and ff (1.98 V, 125 C, low)"

BLOCKS = """```
 iref ──► bias (32-unit replica, cascode bias) ──► vbn, vbl, vbc
                                                   │
 clk ──► clock driver ──► lclk, lclkb              ▼
                             │          array of 1023 + 32 units (extracted)
 d0..d9 ──► input buffers ──► latches ──► dp, dn ──► bit-line cascodes and CRR switch cells ──► outp, outn
                                                                            │
                                                           100 ohm to avdd, 2 pF
```"""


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


def document_text(path, target):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such document, run {target}")
    return path.read_text()


def find_table(text, path, columns, heading=None):
    for title, header, rows in markdown_tables(text):
        if all(column in header for column in columns) and (heading is None or re.search(heading, title)):
            if not rows:
                raise MeasurementError(f"{path}: the table under {title!r} has no rows")
            return rows
    where = f" under a heading matching {heading!r}" if heading else ""
    raise MeasurementError(f"{path}: no table with the columns {', '.join(columns)}{where}")


def number(text, path):
    match = re.match(r"\s*([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)", text)
    if not match:
        raise MeasurementError(f"{path}: not a number: {text!r}")
    return float(match.group(1))


def run_named(text, path):
    match = re.search(r"on (the sources of (?:commit )?[0-9a-f]{7,40}(?: with uncommitted changes to [^.]*)?)", text)
    if not match:
        raise MeasurementError(f"{path}: the document does not name the sources of its run")
    return match.group(1)


def read_characterisation(path):
    text = document_text(path, "make characterise")
    timing_rows = find_table(text, path, ["Corner", "Clock high (%)", "Setup (ns)", "Hold (ns)", "Clock to gate (ns)"])
    power_rows = find_table(text, path, ["Corner", "Rate (MS/s)", "avdd (mW)", "dvdd (mW)", "Reference (mW)", "Total (mW)",
                                         "Latency, rising step (ns)", "Latency, falling step (ns)"])
    output_rows = find_table(text, path, ["Corner", "avdd (V)", "iref pin (V)", "Full scale (mA)", "Full scale over iref",
                                          "outp at full scale (V)", "Common mode (V)", "Compliance, low (V)", "Compliance, top (V)"])
    sweep_rows = find_table(text, path, ["iref (uA)"] + [f"Full scale {corner} (mA)" for corner in CORNERS])
    area_rows = find_table(text, path, ["Cell", "Width (um)", "Height (um)", "Area (mm2)"])
    found = {"run": run_named(text, path), "sweep": sweep_rows, "area": area_rows[0]}
    for name, rows in (("timing", timing_rows), ("power", power_rows), ("output", output_rows)):
        corners = {row["Corner"] for row in rows}
        missing = [corner for corner in CORNERS if corner not in corners]
        if missing:
            raise MeasurementError(f"{path}: the {name} table holds no {', '.join(missing)}")
        found[name] = rows
    return found


SFDR_COLUMN = re.compile(r"^SFDR(?:,? (?:at )?(tt|ss|ff))? \(dB\)$")


def read_band(path):
    """SFDR of every band tone on the transistors, by corner, from the tone tables of the band notes."""
    text = document_text(path, "make band")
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


def read_yield(path):
    text = document_text(path, "make yield")
    rows = find_table(text, path, ["Corner", "Figure", "Limit", "Worst", "Yield"])
    return {"run": run_named(text, path), "rows": rows}


def read_noise(path):
    text = document_text(path, "make noise")
    rows = find_table(text, path, ["Corner", "Code", "Noise estimate, uV rms", "SNR estimate of a full-scale sine, dB"])
    return {"run": run_named(text, path), "rows": rows}


# the sign-off run

def rows():
    """Every [[spec]] row: the locked file's and the project's own."""
    entries = []
    for path in (ROOT / "signoff" / "tubsteer.limits.toml", ROOT / "signoff" / "tubsteer.toml"):
        data = tomllib.loads(path.read_text())
        entries += data.get("spec", [])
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
            except (KeyError, IndexError, TypeError, ValueError):
                raise MeasurementError(f"{path}: garbled line {entry}") from None
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise MeasurementError(f"{path}: no figures")
    return values


def goals(folder):
    """The goals' figures of the run, from its report."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        return None
    figures = json.loads(path.read_text()).get("figures", {})
    found = []
    for goal in tomllib.loads((ROOT / "signoff" / "tubsteer.limits.toml").read_text()).get("goal", []):
        name = goal["figure"]
        if name in figures:
            found.append((name, goal, figures[name]))
    return found


def pending():
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return [line.split(None, 1) for line in lines if line.strip()]


def tone_power(run, corners):
    """Power of each supply in the tone bench of the sign-off run, by corner."""
    record = stimulus.load(ROOT / "benches" / "stimulus" / "tone.json")
    period = record["period_ns"] * 1e-9
    start = record["t0_ns"] * 1e-9 + record["first"] * period
    stop = start + record["count"] * period
    found = {}
    for corner in corners:
        path = Path(run) / "spec" / "tone" / corner / "tone.txt"
        columns = ["time"] + [f"current_{name}" for name in SUPPLIES] + [f"voltage_{name}" for name in SUPPLIES]
        table = read_table(path, required=columns)
        found[corner] = {
            name: measure.average_power(table["time"], {name: table[f"current_{name}"]},
                                        {name: float(np.max(table[f"voltage_{name}"]))}, start, stop)
            for name in SUPPLIES
        }
    return found


# figures

def worst(row, measured):
    if "max" in row and "min" not in row:
        return max(measured)
    if "min" in row and "max" not in row:
        return min(measured)
    return max(measured, key=lambda value: abs(value))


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
    if bench == "model":
        return "model (parameters from the transistors)"
    if bench in EXTRACTED:
        return "extracted array, other blocks schematic"
    return "schematic"


def spread(per_corner, digits=4, typical="tt"):
    """Min, typ and max cells of per-corner values, each extreme with its corner."""
    if not per_corner:
        return [NOT_RUN] * 3
    entries = [(value, corner) for corner, values in per_corner.items() for value in values]
    low = min(entries)
    high = max(entries)
    typ = per_corner.get(typical)
    return [f"{low[0]:.{digits}g} ({low[1]})",
            f"{max(typ, key=abs):.{digits}g}" if typ else "-",
            f"{high[0]:.{digits}g} ({high[1]})"]


def one_sided(row, per_corner):
    """Min, typ and max as a datasheet gives them: only the bounded side of a one-sided row."""
    worst_by_corner = {corner: [worst(row, values)] for corner, values in per_corner.items()}
    low, typ, high = spread(worst_by_corner)
    if "max" in row and "min" not in row:
        return ["", typ, high]
    if "min" in row and "max" not in row:
        return [low, typ, ""]
    return spread(per_corner)


def signoff_characteristics(values):
    lines = []
    named = {row.get("name"): row for row in rows()}
    for name, (parameter, conditions) in CHARACTERISTICS.items():
        if name not in named:
            raise MeasurementError(f"no sign-off row {name} for the electrical characteristics")
        row = named[name]
        per_corner = values.get(row["name"], {}) if values is not None else {}
        cells = one_sided(row, per_corner) if per_corner else [NOT_RUN] * 3
        corners = row.get("corners")
        if corners and len(corners) == 1:
            conditions += f", {corners[0]} only"
        lines.append(f"| {parameter} | {conditions} | {' | '.join(cells)} | {row.get('unit', '')} "
                     f"| {limit_text(row)} | {source_of(row)} |")
    return lines


def verification(values):
    lines = ["| Row | Limit | tt | ss | ff | Source | Status |", "|---|---|---|---|---|---|---|"]
    misses = []
    for row in rows():
        if "figure" not in row or row["name"] in CHARACTERISTICS:
            continue
        per_corner = values.get(row["name"], {}) if values is not None else {}
        cells, status = [], []
        for corner in CORNERS:
            if corner not in per_corner:
                wanted = row.get("corners", list(CORNERS))
                cells.append(NOT_RUN if corner in wanted else "-")
                continue
            value = worst(row, per_corner[corner])
            cells.append(f"{value:.4g}")
            if ("min" in row or "max" in row) and not meets(row, value):
                status.append(corner)
        kind = "stretch, " if row.get("stretch") else ""
        if not per_corner:
            verdict = NOT_RUN
        elif "min" not in row and "max" not in row:
            verdict = "printed"
        elif status:
            verdict = f"{kind}missed at {', '.join(status)}"
            misses.append(row["name"])
        else:
            verdict = f"{kind}met"
        about = row.get("about", row["name"]).replace("|", "\\|")
        lines.append(f"| {about} ({row['name']}) | {limit_text(row)} | {' | '.join(cells)} | {source_of(row)} | {verdict} |")
    for row in rows():
        if row.get("name") in CHARACTERISTICS and values is not None:
            per_corner = values.get(row["name"], {})
            if any(("min" in row or "max" in row) and not meets(row, worst(row, found)) for found in per_corner.values()):
                misses.append(row["name"])
    return lines, misses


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


def _transient(run, bench):
    table_path = Path(run) / "spec" / bench / "tt" / f"{bench}.txt"
    record = stimulus.load(ROOT / "benches" / "stimulus" / f"{bench}.json")
    return read_table(table_path, required=["time", "vdiff"]), record, record["period_ns"] * 1e-9


def spectrum_plot(run, path):
    table, record, period = _transient(run, "tone")
    start = record["t0_ns"] * 1e-9 + record["first"] * period
    duration = record["count"] * period
    time, vdiff = measure.window(table["time"], table["vdiff"], start, start + duration)
    harmonics = np.arange(1, record["count"] // 2 + 1)
    power = np.abs(measure._segment_fourier(time, vdiff, start, duration, harmonics)) ** 2
    dbc = 10 * np.log10(power / power[6])
    pyplot, figure, axes = _figure()
    axes.stem(harmonics / duration / 1e6, dbc, bottom=-120, basefmt=" ")
    axes.set_ylim(-110, 5)
    _finish(pyplot, figure, axes, ("frequency, MHz", "dBc", "output spectrum, 5.47 MHz tone, tt"), path, legend=False)
    return float(-np.max(np.delete(dbc, 6)))


def static_plot(run, path):
    table = read_table(Path(run) / "spec" / "static" / "tt_sample_1" / "static.txt", required=["vdiff"])
    levels, _ = measure.superposed_levels(codes.superposition_codes(), table["vdiff"])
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


def midscale_plot(run, path):
    table, record, period = _transient(run, "midscale")
    t0 = record["t0_ns"] * 1e-9
    sequence = record["codes"]
    index = next(i for i in range(1, len(sequence)) if sequence[i - 1] == 511 and sequence[i] == 512)
    edge = t0 + index * period
    inside = (table["time"] >= edge - 1e-9) & (table["time"] <= edge + period)
    lsb_volts = (np.max(table["vdiff"]) - np.min(table["vdiff"])) / codes.FULL_SCALE
    final = np.interp(edge + 0.95 * period, table["time"], table["vdiff"])
    pyplot, figure, axes = _figure()
    axes.plot((table["time"][inside] - edge) * 1e9, (table["vdiff"][inside] - final) / lsb_volts, linewidth=0.9)
    axes.axhspan(-1, 1, color="grey", alpha=0.2, label="1 LSB")
    _finish(pyplot, figure, axes, ("time from the clock edge, ns", "vdiff less final, LSB", "midscale transition 511 to 512, tt"), path)


# sections

def by_corner(rows, column, path, where=None):
    found = {}
    for row in rows:
        if where is None or where(row):
            found.setdefault(row["Corner"], []).append(number(row[column], path))
    return found


def pins_section(characterised):
    if characterised is None:
        iref_level = "not characterised"
        out_level = "avdd - 125 mV at full scale"
        data_timing = ""
    else:
        pin = by_corner(characterised["output"], "iref pin (V)", "characterisation")
        low, high = min(min(v) for v in pin.values()), max(max(v) for v in pin.values())
        iref_level = f"{pin['tt'][0]:.3f} V at 39.1 uA and tt, {low:.3f} to {high:.3f} V over the corners"
        compliance = by_corner(characterised["output"], "Compliance, low (V)", "characterisation")
        out_level = f"avdd - 125 mV at full scale, {max(max(v) for v in compliance.values()):.2f} V or more (compliance)"
        setup = max(number(row["Setup (ns)"], "characterisation") for row in characterised["timing"])
        hold = max(number(row["Hold (ns)"], "characterisation") for row in characterised["timing"])
        data_timing = f", setup {setup:.2f} ns and hold {hold:.2f} ns to the rising edge of clk"
    pins = [
        ("avdd", "supply", "1.62 to 1.98 V", "analog supply of the bias and the output loads"),
        ("dvdd", "supply", "1.62 to 1.98 V, equal to avdd", "supply of the latches, input buffers, clock driver and CRR inverters"),
        ("vss", "ground", "0 V", "common ground"),
        ("iref", "input, current", iref_level, "reference current into the pin, 39.1 uA (32 unit currents); the pin is the drain of the replica, tied to vbn"),
        ("clk", "input", "CMOS, 0 to dvdd", "sample clock; the word is taken on the rising edge"),
        ("d0 to d9", "input", "CMOS, 0 to dvdd", f"offset-binary data word, d9 the MSB{data_timing}"),
        ("outp", "output, current", out_level, "sinks the current of the bits that are one"),
        ("outn", "output, current", out_level, "sinks the current of the bits that are zero"),
    ]
    lines = ["## Pins", "", "| Pin | Direction | Level | Function |", "|---|---|---|---|"]
    lines += [f"| {name} | {direction} | {level} | {function} |" for name, direction, level, function in pins]
    return lines + [""]


def conditions_section(characterised):
    duties = "40" if characterised is None else min(row["Clock high (%)"] for row in characterised["timing"])
    duty_high = "60" if characterised is None else max(row["Clock high (%)"] for row in characterised["timing"])
    conditions = [
        ("Supply avdd, dvdd", "1.62", "1.8", "1.98", "V", "the specification's range"),
        ("Junction temperature", "-40", "27", "125", "C", "the specification's range"),
        ("Reference current iref", "", "39.1", "", "uA", "fixed; full scale follows it (see Reference)"),
        ("Load on each output", "", "100 ohm, 2 pF", "", "", "res_generic_po to avdd, MIM capacitor to vss"),
        ("Sample rate", "", "100", "100", "MS/s", "characterised at 50 and 100 MS/s"),
        ("Clock duty cycle, high", duties, "50", duty_high, "%", "the range of the setup and hold sweep; the whole-DAC benches run 50 %"),
        ("Clock and data edges at the source", "", "150", "", "ps", "0 to 100 %, through 1 kohm"),
    ]
    lines = ["## Operating conditions", "", "| Parameter | Min | Typ | Max | Unit | Notes |", "|---|---|---|---|---|---|"]
    lines += [f"| {' | '.join(entry)} |" for entry in conditions]
    return lines + ["", f"The corners are {CORNER_TEXT}.", ""]


def electrical_section(values, label, characterised, noise):
    lines = ["## Electrical characteristics", ""]
    if values is None:
        lines += ["No sign-off run was given, so its rows read \"not run\".", ""]
    else:
        lines += [f"The sign-off rows are from {label}."]
    lines += [
        f"Typ is the figure at tt, and min and max are the extremes over {CORNER_TEXT}, with the corner in "
        "parentheses. A row with mismatch samples, or with temperature and supply points, gives the worst of them "
        "at each corner, and a row with a one-sided limit gives only that side.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |",
        "|---|---|---|---|---|---|---|---|",
        "| Resolution | | | 10 | | bits | | |",
        "| Full-scale output current | iref 39.1 uA, all bits one | "
        + (" | ".join(spread(by_corner(characterised["output"], "Full scale (mA)", "characterisation"), 5))
           if characterised else " | ".join([NOT_RUN] * 3))
        + " | mA | | extracted array, other blocks schematic |",
    ]
    lines += signoff_characteristics(values)
    if noise is not None:
        rms = by_corner(noise["rows"], "Noise estimate, uV rms", "noise")
        snr = by_corner(noise["rows"], "SNR estimate of a full-scale sine, dB", "noise")
        lines += [
            f"| Output noise | clock stopped, codes 0, 511 and 1023, 5 Hz to 50 MHz | {' | '.join(spread(rms))} | uV rms "
            "| | estimate from .noise, extracted array, other blocks schematic |",
            f"| SNR of a full-scale sine | from the output noise above | {' | '.join(spread(snr))} | dB "
            "| | estimate from .noise |",
        ]
    lines += [""]
    return lines


def timing_section(characterised):
    lines = ["## Timing", ""]
    if characterised is None:
        return lines + ["The interface was not characterised.", ""]
    rows = characterised["timing"]
    at_50 = [row for row in rows if row["Clock high (%)"] == "50"]
    duties = sorted({int(row["Clock high (%)"]) for row in rows})

    def extremes(table, column, where=None):
        return spread(by_corner(table, column, "characterisation", where), digits=3)

    def rate_100(row):
        return row["Rate (MS/s)"] == "100"

    def rate_50(row):
        return row["Rate (MS/s)"] == "50"

    def later_step(where):
        power = characterised["power"]
        rising = by_corner(power, "Latency, rising step (ns)", "characterisation", where)
        falling = by_corner(power, "Latency, falling step (ns)", "characterisation", where)
        return {corner: [max(pair) for pair in zip(rising[corner], falling[corner])] for corner in rising}

    setup = extremes(rows, "Setup (ns)")
    hold = extremes(rows, "Hold (ns)")
    typical = {row["Corner"]: row for row in at_50}
    lines += [
        "The word on d0 to d9 is taken on the rising edge of clk and reaches the output after that same edge, with "
        "no clock of latency. The master latch of each bit is transparent while clk is low and the rise/fall-time "
        "latch while it is high.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|---|",
        f"| Setup time, d to rising clk | clock {duties[0]} to {duties[-1]} % high, worst of rising and falling d "
        f"| | {number(typical['tt']['Setup (ns)'], 'characterisation'):.3g} | {setup[2]} | ns |",
        f"| Hold time, d after rising clk | same | | {number(typical['tt']['Hold (ns)'], 'characterisation'):.3g} | {hold[2]} | ns |",
        f"| Clock to switch gates | rising clk to the dp/dn crossing | {' | '.join(extremes(rows, 'Clock to gate (ns)'))} | ns |",
        f"| Latency at 100 MS/s | rising clk to 50 % of a full-scale step of v(outn) - v(outp), the later of "
        f"the rising and falling steps | {' | '.join(spread(later_step(rate_100), digits=3))} | ns |",
        f"| Latency at 50 MS/s | same | {' | '.join(spread(later_step(rate_50), digits=3))} | ns |",
        "",
        "Setup and hold are the smallest that still capture correctly, found by moving the data edge against the "
        "clock edge at the pins in 10 ps steps near the edge. The max column is the worst corner's, which the "
        "host must meet. A negative hold means that d may change up to that long before the edge and the old word is "
        "still taken. The whole-DAC benches "
        "change d 1 ns after the rising edge, so they leave 9 ns less the setup time at 100 MS/s.",
        "",
        "| Corner | Clock high (%) | Setup (ns) | Hold (ns) | Clock to gate (ns) |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {row['Corner']} | {row['Clock high (%)']} | {row['Setup (ns)']} | {row['Hold (ns)']} | {row['Clock to gate (ns)']} |"
              for row in rows]
    return lines + [""]


def power_section(characterised, tone):
    lines = ["## Power", ""]
    table = ["| Corner | Rate (MS/s) | Data | avdd (mW) | dvdd (mW) | Reference (mW) | Total (mW) |", "|---|---|---|---|---|---|---|"]
    if characterised is not None:
        for row in characterised["power"]:
            table.append(f"| {row['Corner']} | {row['Rate (MS/s)']} | codes 0 and 1023 in turn | {row['avdd (mW)']} | "
                         f"{row['dvdd (mW)']} | {row['Reference (mW)']} | {row['Total (mW)']} |")
    for corner, supplies in (tone or {}).items():
        table.append(f"| {corner} | 100 | 5.47 MHz full-scale tone | {supplies['avdd']:.3f} | {supplies['dvdd']:.3f} | "
                     f"{supplies['reference']:.3f} | {sum(supplies.values()):.3f} |")
    lines += [
        "avdd carries the full-scale current through the loads and the bias, so it hardly moves with the code or "
        "the rate. dvdd carries the latches, input buffers, clock driver and CRR inverters, and grows with the "
        "rate and the toggling of the bits. The reference column is iref times its supply voltage. With codes 0 "
        "and 1023 in turn every bit toggles at every clock, which is the most that the data can draw "
        "(a short whole-DAC record of 12 clocks, averaged over the last 8)"
        + (", and the tone rows are the sign-off's tone bench over its 128 analysed clocks." if tone else "."),
        "",
    ]
    if characterised is None and not tone:
        return lines + ["Power by supply was not run.", ""]
    return lines + table + [""]


def output_section(characterised):
    lines = ["## Output", ""]
    if characterised is None:
        return lines + ["The output was not characterised.", ""]
    rows = characterised["output"]

    def extremes(column, digits=4):
        return " | ".join(spread(by_corner(rows, column, "characterisation"), digits))

    lines += [
        "Each output sinks current into the DAC, so its level is avdd less the drop on its load. The outputs are "
        "complementary and their currents add to full scale whatever the code, so the common mode holds near "
        "avdd - 62.5 mV with 100 ohm loads. The differential swing v(outn) - v(outp) runs from about -125 mV at "
        "code 0 to +125 mV at code 1023.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|---|",
        f"| Output level at full scale | outp, code 1023, 100 ohm load | {extremes('outp at full scale (V)')} | V |",
        f"| Common-mode level | mean of outp and outn | {extremes('Common mode (V)')} | V |",
        f"| Compliance, lowest output level | current within 1 LSB of its value at the loaded level | {extremes('Compliance, low (V)', 3)} | V |",
        f"| Compliance, highest output level | same, upward, to the top of the sweep | {extremes('Compliance, top (V)', 3)} | V |",
        "",
    ]
    return lines


def reference_section(characterised):
    lines = ["## Reference", ""]
    if characterised is None:
        return lines + ["The reference was not characterised.", ""]
    rows = characterised["output"]
    lines += [
        "The reference current flows into iref, through the replica of a 32-unit bit, and sets vbn, the gate "
        "voltage of every unit of the array, which is also the level of the pin. Full scale is set by the ratio of "
        "the array to the replica (1023 to 32, 31.97 nominally) and follows iref in proportion over the sweep below.",
        "",
        "| Parameter | Conditions | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|---|",
        f"| iref pin voltage | iref 39.1 uA | {' | '.join(spread(by_corner(rows, 'iref pin (V)', 'characterisation'), 4))} | V |",
        f"| Full scale over iref | iref 39.1 uA | {' | '.join(spread(by_corner(rows, 'Full scale over iref', 'characterisation'), 4))} | |",
        "",
        "Full scale and the pin voltage against iref, a DC sweep of the fullscale bench at code 1023:",
        "",
    ]
    header = list(characterised["sweep"][0].keys())
    lines += ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines += ["| " + " | ".join(row[column] for column in header) + " |" for row in characterised["sweep"]]
    return lines + [""]


def area_section(characterised):
    lines = ["## Area", ""]
    if characterised is None:
        return lines + ["The area was not read.", ""]
    area = characterised["area"]
    return lines + [
        f"The drawn {area['Cell']} measures {area['Width (um)']} um by {area['Height (um)']} um "
        f"({area['Area (mm2)']} mm2), the bounding box of the layout that `make layout` draws: the unit array with "
        "its dummy ring, the bit-line trunks and the vss buses. The bias, switch cells, latches, input buffers and "
        "clock driver are not drawn, so the area of the whole DAC is not known.",
        "",
    ]


def band_section(band):
    lines = ["## SFDR against frequency", ""]
    if band is None:
        return lines + ["The band tones were not run.", ""]
    corners = [corner for corner in CORNERS if any(corner in entry["sfdr"] for entry in band["tones"].values())]
    head = "| Bin | Tone (MHz) | Ideal held record (dB) | " + " | ".join(f"SFDR {corner} (dB)" for corner in corners) + " |"
    lines += [
        "Full-scale tones of the tone bench's record (128 analysed clocks at 100 MS/s) across the transmit band, "
        f"on the transistors with the extracted array, from {band['run']} (SFDR over the band, "
        f"{' and '.join(band['sections'])}). The ideal "
        "held record of the same codes sets the quantization floor, with the sinc droop of the held output.",
        "",
        head,
        "|---" * (3 + len(corners)) + "|",
    ]
    low = []
    for tone_bin, entry in band["tones"].items():
        cells = []
        for corner in corners:
            value = entry["sfdr"].get(corner)
            cells.append("not run" if value is None else f"{value:.2f}")
            if value is not None and value < SFDR_ROW_DB:
                low.append(f"{entry['mhz']:.2f} MHz at {corner} ({value:.2f} dB)")
        ideal = f"{entry['ideal']:.1f}" if "ideal" in entry else "-"
        lines.append(f"| {tone_bin} | {entry['mhz']:.2f} | {ideal} | " + " | ".join(cells) + " |")
    lines.append("")
    if "ss" not in corners:
        lines += ["The band notes hold no tones at ss.", ""]
    if low:
        lines += [f"SFDR falls below {SFDR_ROW_DB} dB at {'; '.join(low)}. The specification's {SFDR_ROW_DB} dB row "
                  "holds for the 5.47 MHz tone only, so no row is missed, but the DAC does not hold 60 dB across the "
                  "band.", ""]
    else:
        lines += [f"SFDR stays at {SFDR_ROW_DB} dB or more at every tone and corner above.", ""]
    return lines


def yield_section(yields):
    lines = ["## Yield", ""]
    if yields is None:
        return lines + ["Yield was not run.", ""]
    lines += [
        f"The real-number model over 300 mismatch seeds at each corner, from {yields['run']} (Yield over 300 "
        "mismatch seeds). Every figure is from the model, with unit currents from the extracted array.",
        "",
        "| Corner | Figure | Limit | Worst of 300 seeds | Yield |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {row['Corner']} | {row['Figure']} | {row['Limit']} | {row['Worst']} | {row['Yield']} |" for row in yields["rows"]]
    return lines + [""]


def curves_section(run, label, plots_folder, out_folder):
    lines = ["## Curves", ""]
    plots = {"spectrum": "spectrum.png", "static": "inl_dnl.png", "midscale": "midscale.png"}

    def link(name):
        return os.path.relpath(Path(plots_folder) / name, out_folder)

    if run is None:
        lines += ["The spectrum, INL and DNL and midscale curves come from a sign-off run, and none was given.", ""]
    else:
        spurious = spectrum_plot(run, Path(plots_folder) / plots["spectrum"])
        lines += [f"Output spectrum of the tone bench at tt, extracted array, from {label} (SFDR {spurious:.2f} dB).", "",
                  f"![spectrum]({link(plots['spectrum'])})", ""]
        inl, dnl = static_plot(run, Path(plots_folder) / plots["static"])
        lines += [f"INL and DNL of mismatch sample 1 at tt, extracted array, by superposition of the single bits, "
                  f"from {label} (\\|INL\\| {inl:.3f} LSB, \\|DNL\\| {dnl:.3f} LSB).", "",
                  f"![INL and DNL]({link(plots['static'])})", ""]
        midscale_plot(run, Path(plots_folder) / plots["midscale"])
        lines += [f"Midscale major transition at tt, extracted array, from {label}.", "",
                  f"![midscale]({link(plots['midscale'])})", ""]
    for name, text in (("band.png", "SFDR and the largest error spur against the tone frequency (`make band`)."),
                       ("yield.png", "DNL and INL over 300 seeds, model (`make yield`).")):
        if (Path(plots_folder) / name).is_file():
            lines += [text, "", f"![{name[:-4]}]({link(name)})", ""]
    array = ROOT / "doc" / "array.png"
    if array.is_file():
        lines += ["Site map of the drawn array (`make layout-png`).", "", f"![array]({os.path.relpath(array, out_folder)})", ""]
    return lines


def appendix(values, run, label, characterised, band, yields, noise):
    table, misses = verification(values)
    lines = [
        "## Appendix A. Verification rows",
        "",
        "The sign-off rows that check the design rather than describe the interface, each the worst at its corner"
        + (f", from {label}." if values is not None else ". No sign-off run was given."),
        "",
        *table,
        "",
    ]
    found = goals(run) if run else None
    if found:
        lines += ["Goals of the specification, from the same run:", "", "| Goal | Value | Bound | Status |", "|---|---|---|---|"]
        for name, goal, value in found:
            bound = f"at most {goal['max']:g}" if "max" in goal else (f"at least {goal['min']:g}" if "min" in goal else "printed")
            status = "printed" if bound == "printed" else ("met" if meets(goal, value) else "missed")
            lines.append(f"| {name} = {goal['value']} | {value:.2f} | {bound} | {status} |")
        lines.append("")

    runs = [("Sign-off rows, curves and tone power", label if values is not None else "not run", "`signoff run signoff/tubsteer.toml`")]
    if characterised:
        runs.append(("Pins, timing, power by supply, output, reference, area", characterised["run"], "`make characterise`"))
    if band:
        runs.append(("SFDR against frequency", band["run"], "`make band`"))
    if yields:
        runs.append(("Yield", yields["run"], "`make yield`"))
    if noise:
        runs.append(("Output noise", noise["run"], "`make noise`"))
    lines += ["## Appendix B. Runs", "", "| Figures | Run | Command |", "|---|---|---|"]
    lines += [f"| {what} | {which} | {command} |" for what, which, command in runs]
    lines += ["", "The interface characterisation, SFDR over the band, yield and output noise documents hold the "
              "methods and the full tables.", ""]

    lines += ["## Appendix C. Open items", "", "Rows and parts not met or not built, from the pending list:", ""]
    entries = pending()
    lines += [f"- `{key}`: {reason}" for key, reason in entries] if entries else ["- none"]
    if misses:
        lines += ["", "Rows missed in the sign-off run: " + ", ".join(misses) + "."]
    return lines + [""]


def document(arguments):
    out = Path(arguments.out)
    plots_folder = Path(arguments.plots)
    plots_folder.mkdir(parents=True, exist_ok=True)
    values = read_values(arguments.run) if arguments.run else None
    label = arguments.label
    characterised = read_characterisation(arguments.characterisation) if arguments.characterisation else None
    band = read_band(arguments.band) if arguments.band else None
    yields = read_yield(arguments.yields) if arguments.yields else None
    noise = read_noise(arguments.noise) if arguments.noise else None
    tone = None
    if values is not None:
        corners = [corner for corner in CORNERS if corner in values.get("sfdr", {})]
        tone = tone_power(arguments.run, corners) if corners else None

    lines = [
        "<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->",
        "",
        "# Tubsteer datasheet",
        "",
        "Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an "
        "industrial powerline modem. Each bit steers its current between two cascoded outputs through a switch "
        "pair whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the "
        "charge-removal-replacement switch cell). A bit-line cascode between each bit line and its switch pair "
        "holds the bit line still while the bit changes side, so its wire capacitance does not move with the "
        "output level. The bit currents come from 1023 identical NMOS units of 2.2 um by 18 um, drawn "
        "point-symmetric with a dummy ring, and the bias is a 32-unit replica of them fed by the reference current.",
        "",
        BLOCKS,
        "",
        "Every figure below is a simulation. The current-source array is its extracted layout (capacitance only) "
        "and every other block its schematic with junction areas and estimated wire loads, unless a row says model "
        "or estimate. Appendix B names the run behind each section.",
        "",
    ]
    lines += pins_section(characterised)
    lines += conditions_section(characterised)
    lines += electrical_section(values, label, characterised, noise)
    lines += timing_section(characterised)
    lines += power_section(characterised, tone)
    lines += output_section(characterised)
    lines += reference_section(characterised)
    lines += band_section(band)
    lines += yield_section(yields)
    lines += area_section(characterised)
    lines += curves_section(arguments.run, label, plots_folder, out.parent)
    lines += appendix(values, arguments.run, label, characterised, band, yields, noise)
    out.write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the datasheet")
    parser.add_argument("out")
    parser.add_argument("plots")
    parser.add_argument("--run")
    parser.add_argument("--label", default="an unnamed sign-off run")
    parser.add_argument("--characterisation")
    parser.add_argument("--yields")
    parser.add_argument("--band")
    parser.add_argument("--noise")
    document(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
