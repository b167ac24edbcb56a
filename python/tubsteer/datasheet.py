"""Writes doc/datasheet.md and its plots from the runs that hold the figures.

Usage: python3 -m tubsteer.datasheet OUT_MD PLOTS --run FOLDER --label TEXT
       [--yields MD] [--band MD] [--noise MD]

--run is a `signoff run signoff/tubsteer.toml` folder (build/signoff/tubsteer) and
--label names that run in the text. --yields, --band and --noise are the documents
that make yield, make band and make noise write; each comes in as a section with its
own plots. An input that is absent is printed as not run.
"""

import argparse
import csv
import json
import re
import tomllib
from pathlib import Path

import numpy as np

from tubsteer import codes, measure, stimulus
from tubsteer.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff")
NOT_RUN = "not run"

# benches whose circuit holds the drawn array, simulated extracted with capacitance only
EXTRACTED = {"function", "tone", "tone_nocrr", "midscale", "static", "fullscale", "loop", "startup", "model"}
SOURCE = {"model": "model"}

PINS = [
    ("avdd", "supply", "1.8 V analog supply of the bias and the output loads"),
    ("dvdd", "supply", "1.8 V supply of the latches, input buffers, clock driver and CRR inverters"),
    ("vss", "ground", "common ground"),
    ("iref", "input", "reference current, 39.1 uA into the pin (32 units of 1.2219 uA)"),
    ("clk", "input", "sample clock, 100 MS/s, CMOS levels; data is captured on the rising edge"),
    ("d0 to d9", "input", "offset-binary data word, d9 the MSB, CMOS levels, to be stable from 1 ns after one rising edge to the next"),
    ("outp", "output", "current output, sinks the current of the bits that are one"),
    ("outn", "output", "complementary current output, sinks the current of the bits that are zero"),
]

CONDITIONS = [
    ("Supply avdd, dvdd", "1.62", "1.8", "1.98", "V"),
    ("Junction temperature", "-40", "27", "125", "C"),
    ("Reference current iref", "", "39.1", "", "uA"),
    ("Sample rate", "", "100", "", "MS/s"),
    ("Load on each output", "", "100 ohm res_generic_po to avdd and 2 pF", "", ""),
    ("Full-scale output current", "", "1.25", "", "mA"),
]

BLOCKS = """```
 iref ──► bias (32-unit replica, cascode bias) ──► vbn, vbc
                                                   │
 clk ──► clock driver ──► lclk, lclkb              ▼
                             │          array of 1023 + 32 units (extracted)
 d0..d9 ──► input buffers ──► latches ──► dp, dn ──► CRR switch cells ──► outp, outn
                                                                            │
                                                           100 ohm to avdd, 2 pF
```"""


# inputs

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
        return None
    values = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            corner = entry["where"].split()[0]
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(float(entry["value"]))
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


def characteristics(values):
    lines = ["| Parameter | Limit | tt | ss | ff | From | Status |", "|---|---|---|---|---|---|---|"]
    misses = []
    for row in rows():
        if "figure" not in row:
            continue
        per_corner = values.get(row["name"], {}) if values is not None else {}
        cells = []
        status = []
        for corner in CORNERS:
            if corner not in per_corner:
                wanted = row.get("corners", list(CORNERS))
                cells.append(NOT_RUN if corner in wanted and values is None else ("not run" if corner in wanted else "-"))
                continue
            value = worst(row, per_corner[corner])
            cells.append(f"{value:.4g}")
            if ("min" in row or "max" in row) and not meets(row, value):
                status.append(corner)
        counted = row.get("samples") and per_corner and "worst of" not in row.get("about", "")
        samples = f", worst of {len(next(iter(per_corner.values())))} samples" if counted else ""
        kind = "stretch, " if row.get("stretch") else ""
        if values is None or not per_corner:
            verdict = NOT_RUN
        elif "min" not in row and "max" not in row:
            verdict = "printed"
        elif status:
            verdict = f"{kind}missed at {', '.join(status)}"
            misses.append(row["name"])
        else:
            verdict = f"{kind}met"
        about = (row.get("about", row["name"]) + samples).replace("|", "\\|")
        lines.append(f"| {about} | {limit_text(row)} | {' | '.join(cells)} | {source_of(row)} | {verdict} |")
    return "\n".join(lines), misses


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
    """The tt record of a whole-DAC bench and its stimulus, or None when it was not run."""
    table_path = Path(run) / "spec" / bench / "tt" / f"{bench}.txt"
    if not table_path.is_file():
        return None
    record = stimulus.load(ROOT / "benches" / "stimulus" / f"{bench}.json")
    return read_table(table_path, required=["time", "vdiff"]), record, record["period_ns"] * 1e-9


def spectrum_plot(run, path):
    found = _transient(run, "tone")
    if found is None:
        return None
    table, record, period = found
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
    folder = Path(run) / "spec" / "static" / "tt_sample_1"
    table_path = folder / "static.txt"
    if not table_path.is_file():
        return None
    table = read_table(table_path, required=["vdiff"])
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
    found = _transient(run, "midscale")
    if found is None:
        return None
    table, record, period = found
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
    return True


# document

def section_included(markdown, title, target):
    """Another generated document as a section, its headings one level down."""
    if markdown is None or not Path(markdown).is_file():
        return [f"## {title}", "", f"Not run ({target}).", ""]
    body = [line for line in Path(markdown).read_text().splitlines() if not line.startswith("<!--")]
    return [re.sub(r"^(#+)", r"#\1", line) for line in body] + [""]


def document(arguments):
    plots_folder = Path(arguments.plots)
    plots_folder.mkdir(parents=True, exist_ok=True)
    values = read_values(arguments.run) if arguments.run else None
    label = arguments.label
    plots = {"spectrum": "spectrum.png", "static": "inl_dnl.png", "midscale": "midscale.png"}

    lines = [
        "<!-- written by python/tubsteer/datasheet.py (make datasheet); edit that, not this file -->",
        "",
        "# Tubsteer datasheet",
        "",
        "Tubsteer is a 10-bit, 100 MS/s binary-weighted current-steering DAC in SKY130, the transmit DAC of an "
        "industrial powerline modem. Each bit steers its current between two cascoded outputs through a switch "
        "pair whose charge is removed and replaced by a small inverter and PMOS capacitor beside it (the "
        "charge-removal-replacement switch cell), so the node between the switches and the array stays quiet "
        "while the bit changes side. The bit currents come from 1023 identical NMOS units of 2.2 um by 18 um, drawn "
        "point-symmetric with a dummy ring; the bias is a 32-unit replica of them fed by the reference current.",
        "",
        BLOCKS,
        "",
        "## Pins",
        "",
        "| Pin | Kind | Function |",
        "|---|---|---|",
    ]
    lines += [f"| {pin} | {kind} | {text} |" for pin, kind, text in PINS]
    lines += ["", "## Operating conditions", "", "| Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|"]
    lines += [f"| {name} | {low} | {typical} | {high} | {unit} |" for name, low, typical, high, unit in CONDITIONS]
    lines += ["", "The corners are tt at 1.8 V and 27 C, ss at 1.62 V and -40 C, and ff at 1.98 V and 125 C.", ""]

    table, misses = characteristics(values)
    lines += ["## Electrical characteristics", ""]
    if values is None:
        lines += ["The sign-off was not run, so no figure is given.", ""]
    else:
        lines += [f"From {label}. Each value is the worst at its corner; rows with mismatch samples give the worst of "
                  "the samples. Stretch rows gate nothing.", ""]
    lines += [table, ""]
    found = goals(arguments.run) if arguments.run else None
    if found:
        lines += ["Goals of the specification, from the same run:", "", "| Goal | Value | Bound | Status |", "|---|---|---|---|"]
        for name, goal, value in found:
            bound = f"at most {goal['max']:g}" if "max" in goal else (f"at least {goal['min']:g}" if "min" in goal else "printed")
            status = "printed" if bound == "printed" else ("met" if meets(goal, value) else "missed")
            lines.append(f"| {name} = {goal['value']} | {value:.2f} | {bound} | {status} |")
        lines.append("")

    lines += ["## Curves", ""]
    spurious = spectrum_plot(arguments.run, plots_folder / plots["spectrum"]) if arguments.run else None
    if spurious is None:
        lines += ["Output spectrum at 5.47 MHz: not run.", ""]
    else:
        lines += [f"Output spectrum of the tone bench at tt, extracted array, from {label} (SFDR {spurious:.2f} dB).", "",
                  f"![spectrum](plots/{plots['spectrum']})", ""]
    static = static_plot(arguments.run, plots_folder / plots["static"]) if arguments.run else None
    if static is None:
        lines += ["INL and DNL of one seed: not run.", ""]
    else:
        lines += [f"INL and DNL of mismatch sample 1 at tt, extracted array, by superposition of the single bits, from {label} "
                  f"(|INL| {static[0]:.3f} LSB, |DNL| {static[1]:.3f} LSB).", "",
                  f"![INL and DNL](plots/{plots['static']})", ""]
    if arguments.run and midscale_plot(arguments.run, plots_folder / plots["midscale"]):
        lines += [f"Midscale major transition at tt, extracted array, from {label}.", "",
                  f"![midscale](plots/{plots['midscale']})", ""]
    else:
        lines += ["Midscale transition: not run.", ""]
    lines += ["The drawn array (`make layout-png`):", "", "![array](array.png)", ""]
    lines += ["The plots spectrum.png, inl_dnl.png and midscale.png in doc/plots are drawn by `make datasheet`, "
              "yield.png by `make yield` and band.png by `make band`.", ""]

    lines += section_included(arguments.yields, "Yield", "make yield")
    lines += section_included(arguments.band, "SFDR over the band", "make band")
    lines += section_included(arguments.noise, "Noise estimate", "make noise")

    lines += ["## Open items", "", "Rows and parts not met or not built, from the pending list:", ""]
    entries = pending()
    lines += [f"- `{key}`: {reason}" for key, reason in entries] if entries else ["- none"]
    if misses:
        lines += ["", "Rows missed in the run above: " + ", ".join(misses) + "."]
    lines.append("")
    Path(arguments.out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the datasheet")
    parser.add_argument("out")
    parser.add_argument("plots")
    parser.add_argument("--run")
    parser.add_argument("--label", default="an unnamed sign-off run")
    parser.add_argument("--yields")
    parser.add_argument("--band")
    parser.add_argument("--noise")
    document(parser.parse_args(argv))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}")
