"""Tones across the transmit band, and the CRR capacitors' effect on the other figures."""

import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from tubsteer import codes, netlist, stimulus
from tubsteer.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = "build/band"
CONFIG = "benches/band.toml"
BINS = (7, 15, 23, 31, 37, 45, 53, 61)
COUNT = 128
CORNERS = ("tt", "ss", "ff")
TONE_CORNERS = ("tt", "ss", "ff")
AGREEMENT_DB = 3
USAGE = ("usage: python3 -m tubsteer.band decks | benches tones|compare|sweep | summary TONES COMPARE MODEL OUT PLOT"
         " | sweep-summary RESULTS OUT")
COMPARED = ("midscale", "switch_cell")
SOURCES = ("Makefile", "benches", "cells", "layout", "model", "python", "signoff")
CLOCK_MHZ = 1e3 / stimulus.PERIOD_NS
SFDR_ROW_DB = 60


def tone_bench(tone_bin, crr=True):
    return f"tone_bin{tone_bin}" + ("" if crr else "_nocrr")


def tone_benches():
    return [tone_bench(tone_bin, crr) for tone_bin in BINS for crr in (True, False)]


def compare_benches():
    return [name + suffix for name in COMPARED for suffix in ("", "_nocrr")]


def record(tone_bin):
    code_list = codes.tone_codes(count=COUNT, cycles=tone_bin)
    return {"codes": code_list, "first": len(code_list) - COUNT, "count": COUNT}


# decks

def derived(template, title, replacements):
    text = (ROOT / template).read_text()
    _, _, body = text.partition("\n")
    for old, new, count in replacements:
        found = body.count(old)
        if found != count and not (count is None and found > 0):
            raise ValueError(f"{template}: expected {count or 'some'} of {old.strip()!r}, found {found}")
        body = body.replace(old, new)
    return f"{title}\n* written by python/tubsteer/band.py from {template}; edit those, not this file\n{body}"


def tone_deck(tone_bin, crr):
    name = tone_bench(tone_bin)
    bench = tone_bench(tone_bin, crr)
    template = "benches/tone.sp" if crr else "benches/tone_nocrr.sp"
    title = f"Tubsteer coherent tone in bin {tone_bin}, whole DAC at 100 MS/s" + ("" if crr else ", CRR capacitors removed")
    return derived(template, title, [
        (".include benches/stimulus/tone.sp\n", f".include {FOLDER}/stimulus/{name}.sp\n", 1),
        (f"wrdata {'tone' if crr else 'tone_nocrr'}.txt ", f"wrdata {bench}.txt ", 1),
    ])


def midscale_nocrr_deck():
    return derived("benches/midscale.sp", "Tubsteer midscale transitions with the CRR capacitors removed", [
        (".include cells/tubsteer.spice\n", ".include cells/tubsteer.spice\n.include build/nocrr/tubsteer_core_nocrr.spice\n", 1),
        (" outp outn tubsteer\n", " outp outn tubsteer_nocrr\n", 1),
        ("wrdata midscale", "wrdata midscale_nocrr", 3),
    ])


def duty_deck(name, duty=45):
    """The function or midscale deck on its record with clk held high for duty % of the period."""
    bench = f"{name}_duty{duty}"
    title = f"Tubsteer {name} bench, whole DAC at 100 MS/s, clk {duty} % high"
    outputs = 1 if name == "function" else 3
    return derived(f"benches/{name}.sp", title, [
        (f".include benches/stimulus/{name}.sp\n", f".include benches/stimulus/{bench}.sp\n", 1),
        (f"wrdata {name}", f"wrdata {bench}", outputs),
    ])


def switch_cell_nocrr_deck():
    return derived("benches/switch_cell.sp", "tubsteer switch cell with the CRR capacitors removed, off-side leakage", [
        (".include cells/tubsteer_switch.spice\n", ".include build/nocrr/tubsteer_switch_nocrr.spice\n", 1),
        (" tubsteer_switch weight=", " tubsteer_switch_nocrr weight=", None),
    ])


# the CRR capacitor sweep: its size against the size taken, at the tones of 24.2 and 28.9 MHz;
# size 0 is the DAC without CRR capacitors and size 1 the DAC as drawn
SWEEP_BINS = (31, 37)
SWEEP_SCALES = (0, 0.5, 1, 2)


def scale_tag(scale):
    return f"{scale:g}".replace(".", "p")


def sweep_bench(tone_bin, scale):
    if scale == 0:
        return tone_bench(tone_bin, crr=False)
    if scale == 1:
        return tone_bench(tone_bin)
    return f"{tone_bench(tone_bin)}_crr{scale_tag(scale)}"


def sweep_benches():
    return [sweep_bench(tone_bin, scale) for tone_bin in SWEEP_BINS for scale in SWEEP_SCALES]


def scaled_crr(scale, cells=ROOT / "cells"):
    """The core with every CRR capacitor's width scaled, as subcircuits tubsteer_core_crrTAG and tubsteer_switch_crrTAG."""
    tag = scale_tag(scale)
    switch = netlist.subcircuit((cells / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    lines, scaled = [], 0
    for line in switch.splitlines():
        if line.lower().startswith(netlist.CRR_PREFIX):
            line, found = re.subn(r"\bw=(\{[^}]*\}|\S+)", lambda match: f"w={{{scale}*{match.group(1).strip('{}')}}}", line, count=1)
            scaled += found
        lines.append(line)
    if scaled != 2:
        raise ValueError(f"expected two CRR capacitors ({netlist.CRR_PREFIX}*) with a width in tubsteer_switch, found {scaled}")
    switch = "\n".join(lines) + "\n"
    switch = re.sub(r"^(\.subckt\s+)tubsteer_switch\b", rf"\1tubsteer_switch_crr{tag}", switch, flags=re.M | re.I)
    switch = re.sub(r"^(\.ends\s+)tubsteer_switch\b", rf"\1tubsteer_switch_crr{tag}", switch, flags=re.M | re.I)
    top = netlist.subcircuit((cells / "tubsteer_core.spice").read_text(), "tubsteer_core")
    top = re.sub(r"\btubsteer_switch\b", f"tubsteer_switch_crr{tag}", top)
    top = re.sub(r"^(\.subckt\s+)tubsteer_core\b", rf"\1tubsteer_core_crr{tag}", top, flags=re.M)
    top = re.sub(r"^(\.ends\s+)tubsteer_core\b", rf"\1tubsteer_core_crr{tag}", top, flags=re.M)
    header = f"* Tubsteer core with its CRR capacitors {scale:g} times as wide; written by python/tubsteer/band.py\n\n"
    return header + switch + "\n" + top


def sweep_deck(tone_bin, scale):
    name = tone_bench(tone_bin)
    bench = sweep_bench(tone_bin, scale)
    tag = scale_tag(scale)
    title = f"Tubsteer coherent tone in bin {tone_bin}, CRR capacitors {scale:g} times their size"
    return derived("benches/tone.sp", title, [
        (".include cells/tubsteer_core.spice\n", f".include cells/tubsteer_core.spice\n.include {FOLDER}/tubsteer_core_crr{tag}.spice\n", 1),
        (" outp outn tubsteer_core\n", f" outp outn tubsteer_core_crr{tag}\n", 1),
        (".include benches/stimulus/tone.sp\n", f".include {FOLDER}/stimulus/{name}.sp\n", 1),
        ("wrdata tone.txt ", f"wrdata {bench}.txt ", 1),
    ])


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def sources(folders=SOURCES, summary="python/tubsteer/band.py"):
    """Commit, changed files and a digest of the files in folders that a run was made from.

    The summary may change after the run without touching a figure, so it is left out of the digest.
    """
    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changed = sorted(line[3:] for line in git("status", "--porcelain", "--", *folders).splitlines())
    digest = hashlib.sha256()
    for name in sorted(git("ls-files", "--cached", "--others", "--exclude-standard", "--", *folders).split("\n")):
        path = ROOT / name
        if name and name != summary and path.is_file():
            digest.update(name.encode() + b"\0" + path.read_bytes())
    return {"commit": commit, "changed": changed, "digest": digest.hexdigest()}


def write_records(folder):
    (folder / "stimulus").mkdir(parents=True, exist_ok=True)
    for tone_bin in BINS:
        name = tone_bench(tone_bin)
        tone = record(tone_bin)
        description = stimulus.description(tone) | {"generator": "python/tubsteer/band.py", "tone_bin": tone_bin}
        (folder / "stimulus" / f"{name}.sp").write_text(stimulus.deck_text(name, tone))
        (folder / "stimulus" / f"{name}.json").write_text(json.dumps(description, indent=1) + "\n")


def write_decks(folder):
    write_records(folder)
    for tone_bin in BINS:
        for crr in (True, False):
            (folder / f"{tone_bench(tone_bin, crr)}.sp").write_text(tone_deck(tone_bin, crr))
    (folder / "midscale_nocrr.sp").write_text(midscale_nocrr_deck())
    for name in ("function", "midscale"):
        (folder / f"{name}_duty45.sp").write_text(duty_deck(name))
    for scale in SWEEP_SCALES:
        if scale in (0, 1):
            continue
        (folder / f"tubsteer_core_crr{scale_tag(scale)}.spice").write_text(scaled_crr(scale))
        for tone_bin in SWEEP_BINS:
            (folder / f"{sweep_bench(tone_bin, scale)}.sp").write_text(sweep_deck(tone_bin, scale))
    (folder / "switch_cell_nocrr.sp").write_text(switch_cell_nocrr_deck())

    # the summary names the sources that the decks were written from
    (folder / "sources.json").write_text(json.dumps(sources(), indent=1) + "\n")


# results

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def figures(folder):
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def extracted_array(folder):
    path = folder / "cells.spice"
    if not path.is_file() or "* tubsteer_array, extracted by Magic" not in path.read_text():
        raise MeasurementError(f"{path}: the run did not simulate the extracted array")


def completed(results):
    path = Path(results) / "completed"
    if not path.is_file():
        raise MeasurementError(f"{path}: no completed run there")


def transistor(results, bench, corner, names, whole_dac=True):
    folder = Path(results) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no run of {bench} at {corner}")
    if whole_dac:
        extracted_array(folder)
    found = figures(folder)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{folder}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


MODEL_BENCHES = {True: "model_band", False: "model_band_nocrr"}
LONG_FIGURES = ("sfdr_db_long", "ideal_sfdr_db_long", "error_spur_dbc_long", "error_spur_bin_long")


def model(results):
    # the model's benches are optional, but a run of them must have completed and hold every bin
    columns = {(corner, crr): None for corner in CORNERS for crr in (True, False)}
    if not Path(results).exists():
        return columns
    completed(results)
    for corner in CORNERS:
        for crr, bench in MODEL_BENCHES.items():
            folder = Path(results) / "spec" / bench / corner
            if not folder.is_dir():
                continue
            found = figures(folder)
            names = [f"{figure}_bin{tone_bin}" for tone_bin in BINS for figure in ("sfdr_db", "error_spur_dbc")]
            missing = [name for name in names + list(LONG_FIGURES) if name not in found]
            if missing:
                raise MeasurementError(f"{folder}: no {', '.join(missing)}")
            columns[corner, crr] = found
    return columns


def tone_corners(tones):
    """The corners that the tone run holds: tt always, ss and ff when it ran them, whole."""
    ran = [corner for corner in TONE_CORNERS if any((Path(tones) / "spec" / tone_bench(tone_bin, crr) / corner).is_dir()
                                                    for tone_bin in BINS for crr in (True, False))]
    if "tt" not in ran:
        raise MeasurementError(f"{tones}: no band tone at tt")
    return ran


def collect(tones, compare, model_results):
    completed(tones)
    completed(compare)
    band = {}
    names = ["sfdr_db", "ideal_sfdr_db", "error_spur_dbc", "error_spur_bin"]
    for corner in tone_corners(tones):
        band[corner] = {tone_bin: {crr: transistor(tones, tone_bench(tone_bin, crr), corner, names) for crr in (True, False)}
                        for tone_bin in BINS}

    others = {}
    for corner in CORNERS:
        for crr in (True, False):
            suffix = "" if crr else "_nocrr"
            midscale = transistor(compare, "midscale" + suffix, corner, ["settle_ns", "glitch_pvs"])
            switch = transistor(compare, "switch_cell" + suffix, corner, ["ioff_lsb"], whole_dac=False)
            others[corner, crr] = midscale | switch
    return band, others, model(model_results)


# summary

def spur_text(figures):
    return f"{figures['error_spur_dbc']:.1f} (bin {int(figures['error_spur_bin'])})"


def tone_mhz(tone_bin):
    return tone_bin * CLOCK_MHZ / COUNT


def model_figure(columns, corner, crr, name, tone_bin):
    found = columns[corner, crr]
    return None if found is None else found[f"{name}_bin{tone_bin}"]


def number(value, digits, sign=False):
    if value is None:
        return "not run"
    return f"{value:+.{digits}f}" if sign else f"{value:.{digits}f}"


def sfdr_table(tones, columns, corner):
    """SFDR of the transistors and of the model side by side, with and without CRR."""
    rows = [
        "| Bin | Tone (MHz) | Ideal SFDR (dB) | SFDR (dB) | SFDR, model (dB) | Model less transistors (dB) "
        "| SFDR without CRR (dB) | SFDR without CRR, model (dB) | Model less transistors without CRR (dB) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for tone_bin in BINS:
        cells = [f"{tones[tone_bin][True]['ideal_sfdr_db']:.1f}"]
        for crr in (True, False):
            measured = tones[tone_bin][crr]["sfdr_db"]
            modelled = model_figure(columns, corner, crr, "sfdr_db", tone_bin)
            cells += [f"{measured:.2f}", number(modelled, 2), number(None if modelled is None else modelled - measured, 2, True)]
        rows.append(f"| {tone_bin} | {tone_mhz(tone_bin):.2f} | " + " | ".join(cells) + " |")
    return rows


def spur_table(tones, columns, corner):
    rows = [
        "| Bin | Error spur (dBc) | Error spur, model (dBc) | Error spur without CRR (dBc) "
        "| Error spur without CRR, model (dBc) | CRR gain (dB) | CRR gain, model (dB) |",
        "|---|---|---|---|---|---|---|",
    ]
    for tone_bin in BINS:
        crr, plain = tones[tone_bin][True], tones[tone_bin][False]
        modelled = [model_figure(columns, corner, flag, "error_spur_dbc", tone_bin) for flag in (True, False)]
        model_gain = None if None in modelled else modelled[1] - modelled[0]
        rows.append(
            f"| {tone_bin} | {spur_text(crr)} | {number(modelled[0], 1)} | {spur_text(plain)} | {number(modelled[1], 1)} "
            f"| {plain['error_spur_dbc'] - crr['error_spur_dbc']:+.1f} | {number(model_gain, 1, True)} |"
        )
    return rows


def disagreement(tones, columns, corner):
    """Model less transistors in SFDR at every band tone of a corner, with and without CRR.

    Returns a list of (difference, bin, crr), or None when the model did not run there.
    """
    if columns[corner, True] is None or columns[corner, False] is None:
        return None
    return [(columns[corner, crr][f"sfdr_db_bin{tone_bin}"] - tones[tone_bin][crr]["sfdr_db"], tone_bin, crr)
            for tone_bin in BINS for crr in (True, False)]


def agrees(differences):
    return differences is not None and all(abs(difference) <= AGREEMENT_DB for difference, _, _ in differences)


def range_text(differences):
    if differences is None:
        return "not measured"
    values = [difference for difference, _, _ in differences]
    return f"{min(values):+.1f} to {max(values):+.1f}"


def disagreements(band, columns):
    """Model less transistors at every corner whose tones ran (None where the model did not)."""
    return {corner: disagreement(band[corner], columns, corner) for corner in band}


def agrees_everywhere(differences):
    """The model stands for the DAC only where it agrees at every corner of the band."""
    return bool(differences) and all(agrees(entries) for entries in differences.values())


def agreement_text(differences):
    sentences = []
    for corner, entries in differences.items():
        if entries is None:
            sentences.append(f"The model did not run at {corner}, so its agreement with the transistors there is not shown.")
            continue
        worst, worst_bin, worst_crr = max(entries, key=lambda entry: abs(entry[0]))
        outside = sum(abs(difference) > AGREEMENT_DB for difference, _, _ in entries)
        where = f"bin {worst_bin}{'' if worst_crr else ' without CRR'}"
        if agrees(entries):
            sentences.append(f"At {corner} the model's SFDR lies within {AGREEMENT_DB} dB of the transistors' at every "
                             f"band tone, with and without CRR (largest difference {worst:+.2f} dB, {where}).")
        else:
            sentences.append(f"At {corner} the model's SFDR differs from the transistors' by {range_text(entries)} dB "
                             f"over the band (largest {worst:+.2f} dB, {where}), more than {AGREEMENT_DB} dB at {outside} "
                             f"of the {len(entries)} tones.")
    if agrees_everywhere(differences):
        sentences.append("So the model agrees at every corner of the band, and its 1024-clock records below stand for "
                         "the DAC.")
    else:
        sentences.append("The 1024-clock records below and the SFDR of the yield notes are therefore the model's only, "
                         "not the DAC's, and each is given with the disagreement measured at its corner.")
    return " ".join(sentences)


def below_text(band, columns):
    """Every tone, on the transistors or the model, whose SFDR falls below 60 dB, said plainly.

    Only the transistors speak for the DAC; a model figure below the row is the model's.
    """
    low, model_low = [], []
    for tone_bin in BINS:
        for corner in band:
            for crr in (True, False):
                figure = band[corner][tone_bin][crr]["sfdr_db"]
                if figure < SFDR_ROW_DB:
                    low.append(f"{tone_mhz(tone_bin):.2f} MHz on the transistors at {corner}{'' if crr else ' without CRR'} ({figure:.2f} dB)")
        for corner in CORNERS:
            for crr in (True, False):
                found = columns[corner, crr]
                if found is not None and found[f"sfdr_db_bin{tone_bin}"] < SFDR_ROW_DB:
                    model_low.append(f"{tone_mhz(tone_bin):.2f} MHz at {corner}{'' if crr else ' without CRR'} "
                                     f"({found[f'sfdr_db_bin{tone_bin}']:.2f} dB)")
    if low:
        text = (f"SFDR falls below {SFDR_ROW_DB:g} dB at {'; '.join(low)}. The {SFDR_ROW_DB:g} dB row of the specification "
                "holds only for the 5.47 MHz tone, so these are no missed rows, but the DAC does not hold 60 dB across the band.")
    else:
        text = f"On the transistors SFDR stays at {SFDR_ROW_DB:g} dB or more at every tone of the band."
    least = []
    for corner in band:
        figure, tone_bin = min((band[corner][tone_bin][True]["sfdr_db"], tone_bin) for tone_bin in BINS)
        least.append(f"{figure:.2f} dB at {corner} ({tone_mhz(tone_bin):.2f} MHz)")
    if least:
        text += f" With the CRR capacitors the least SFDR over the band tones is {', '.join(least)}."
    if model_low:
        text += (f" The model alone falls below {SFDR_ROW_DB:g} dB at {'; '.join(model_low)}, which the transistors "
                 "do not show where they were run.")
    return text


def model_table(columns, crr):
    heads = [f"SFDR {corner} (dB)" for corner in CORNERS] + [f"Error spur {corner} (dBc)" for corner in CORNERS]
    rows = ["| Bin | " + " | ".join(heads) + " |", "|---" * (len(heads) + 1) + "|"]
    for tone_bin in BINS:
        cells = []
        for figure, digits in (("sfdr_db", 2), ("error_spur_dbc", 1)):
            for corner in CORNERS:
                cells.append(number(model_figure(columns, corner, crr, figure, tone_bin), digits))
        rows.append(f"| {tone_bin} | " + " | ".join(cells) + " |")
    return rows


def long_table(band, columns):
    rows = ["| Corner | Ideal SFDR (dB) | SFDR (dB) | SFDR without CRR (dB) | Error spur (dBc) "
            "| Error spur without CRR (dBc) | CRR gain (dB) | Model less transistors, band tones (dB) |",
            "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        crr, plain = columns[corner, True], columns[corner, False]
        measured = range_text(disagreement(band[corner], columns, corner) if corner in band else None)
        if crr is None or plain is None:
            rows.append(f"| {corner} | not run | not run | not run | not run | not run | not run | {measured} |")
            continue
        gain = plain["error_spur_dbc_long"] - crr["error_spur_dbc_long"]
        rows.append(
            f"| {corner} | {crr['ideal_sfdr_db_long']:.1f} | {crr['sfdr_db_long']:.2f} | {plain['sfdr_db_long']:.2f} "
            f"| {crr['error_spur_dbc_long']:.1f} (bin {crr['error_spur_bin_long']:.0f}) "
            f"| {plain['error_spur_dbc_long']:.1f} (bin {plain['error_spur_bin_long']:.0f}) | {gain:+.1f} | {measured} |"
        )
    return rows


def plot(band, columns, path):
    """SFDR and the error spur against the tone frequency, transistors and model."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    frequency = [tone_mhz(tone_bin) for tone_bin in BINS]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for corner in band:
        for crr, style, label in ((True, "-o", "with CRR"), (False, "--s", "without CRR")):
            left.plot(frequency, [band[corner][b][crr]["sfdr_db"] for b in BINS], style, label=f"transistors {corner} {label}")
            right.plot(frequency, [band[corner][b][crr]["error_spur_dbc"] for b in BINS], style, label=f"transistors {corner} {label}")
    left.plot(frequency, [band["tt"][b][True]["ideal_sfdr_db"] for b in BINS], ":k", label="ideal held record")
    for corner in CORNERS:
        found = columns[corner, True]
        if found is not None:
            left.plot(frequency, [found[f"sfdr_db_bin{b}"] for b in BINS], "-", linewidth=0.8, label=f"model {corner}")
            right.plot(frequency, [found[f"error_spur_dbc_bin{b}"] for b in BINS], "-", linewidth=0.8, label=f"model {corner}")
    left.axhline(60, color="grey", linewidth=0.8)
    left.set_ylabel("SFDR, dB")
    right.set_ylabel("largest error spur, dBc")
    for axes in (left, right):
        axes.set_xlabel("tone, MHz")
        axes.grid(alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def others_table(others):
    heads = [f"{corner}{'' if crr else ' without CRR'}" for corner in CORNERS for crr in (True, False)]
    rows = ["| Figure | " + " | ".join(heads) + " | Bench |", "|---" * (len(heads) + 2) + "|"]
    for label, name, digits, bench in (
        ("Midscale settling (ns)", "settle_ns", 2, "midscale"),
        ("Midscale glitch (pV s)", "glitch_pvs", 2, "midscale"),
        ("Off side 8 ns after turn-off (LSB)", "ioff_lsb", 4, "switch_cell"),
    ):
        cells = [f"{others[corner, crr][name]:.{digits}f}" for corner in CORNERS for crr in (True, False)]
        rows.append(f"| {label} | " + " | ".join(cells) + f" | {bench} |")
    return rows


def run_text(run):
    text = f"the sources of commit {run['commit']}"
    if run["changed"]:
        text += f" with uncommitted changes to {', '.join(run['changed'])}"
    return text


def document(band, others, columns, run, model_folder):
    tones = " ".join(tone_benches())
    compared = " ".join(compare_benches())
    model_state = [corner for corner in CORNERS if columns[corner, True] is not None or columns[corner, False] is not None]
    differences = disagreements(band, columns)
    long_heading = "1024-clock record" + ("" if agrees_everywhere(differences) else ", the model's only")
    lines = [
        "<!-- generated by python/tubsteer/band.py (make band); rerun it rather than editing this file -->",
        "# SFDR over the band",
        "",
        "A powerline transmitter uses the band up to 30 MHz, where transition errors grow with the tone frequency. "
        f"Each tone is a full-scale sine of the tone bench's record, {COUNT} analysed clocks at 100 MS/s after 4 "
        "warm-up clocks, with the tone in the bin given. The ideal held record of the same codes sets the "
        "quantization floor and carries the sinc droop of the held output, so its SFDR is given beside each bin. "
        "The error spur is the largest line in the first Nyquist zone after the ideal held record, with its gain, "
        "offset and delay fitted, is subtracted from v_diff by the same exact integral. It is given in dBc of the "
        "tone with its bin. The CRR gain is the error spur without the CRR capacitors less the error spur with them, "
        "so a positive gain means that the CRR capacitors lower the largest error line.",
        "",
        f"Every figure comes from one run of `make band` on {run_text(run)}. It ran "
        f"`signoff sim {CONFIG} {tones} --corner {','.join(band)}`, then "
        f"`signoff sim {CONFIG} {compared} --corner {','.join(CORNERS)}`, then "
        f"`signoff sim {CONFIG} model_band model_band_nocrr --corner {','.join(CORNERS)}` into {model_folder}. "
        "The whole-DAC benches (the tones and midscale) simulate the schematic blocks with the extracted array, "
        "capacitance only. switch_cell simulates the schematic switch cells on stand-ins of the array. The columns "
        "marked model come from the real-number model, whose parameters model_band and model_band_nocrr measure on "
        "the transistors at the corner (schematic blocks with the extracted array), model_band_nocrr its timing on "
        "the DAC without the CRR capacitors. "
        + (
            f"The model's run holds {', '.join(model_state)}, and a corner that it does not hold reads \"not run\"."
            if model_state
            else "There was no run of the model, so every model column reads \"not run\"."
        ),
        "",
    ]
    missing = [corner for corner in TONE_CORNERS if corner not in band]
    if missing:
        lines += [f"The tones were not run at {' and '.join(missing)} in this recording, so the transistors' band there is "
                  "not shown and the model's columns at that corner stand alone.", ""]
    for corner in band:
        lines += [
            f"## Tones at {corner}",
            "",
            *sfdr_table(band[corner], columns, corner),
            "",
            *spur_table(band[corner], columns, corner),
            "",
        ]
    lines += [
        below_text(band, columns),
        "",
        "## Agreement of the model",
        "",
        agreement_text(differences),
        "",
        "## Model at every corner",
        "",
        "With the CRR capacitors:",
        "",
        *model_table(columns, True),
        "",
        "Without the CRR capacitors:",
        "",
        *model_table(columns, False),
        "",
        f"## {long_heading}",
        "",
        "A record of 1024 clocks with the tone in bin 297 (29.0 MHz) lowers the quantization floor to about 77 dB, "
        "so the error spur and the CRR gain show more plainly. It runs on the model alone. The last column is the "
        "model's SFDR less the transistors' over the band tones at the same corner, with and without CRR.",
        "",
        *long_table(band, columns),
        "",
        "## CRR capacitors and the other figures",
        "",
        "Midscale settling and glitch are the midscale bench's, and the off-side current is switch_cell's ioff_lsb, "
        "all 1023 units 8 ns after turn-off. Each ran with the CRR capacitors and without them at every corner.",
        "",
        *others_table(others),
    ]
    return "\n".join(lines) + "\n"


def report(tones, compare, model_results, run, plot_path=None, plot_link=None):
    band, others, columns = collect(tones, compare, model_results)
    text = document(band, others, columns, run, model_results)
    if plot_path is not None:
        plot(band, columns, plot_path)
        text += f"\n![SFDR and error spur against the tone frequency]({plot_link})\n"
    return text


def sweep_document(results, run):
    completed(results)
    rows = ["| CRR capacitor | " + " | ".join(f"Error spur at {tone_mhz(b):.1f} MHz (dBc) | SFDR at {tone_mhz(b):.1f} MHz (dB)" for b in SWEEP_BINS) + " |",
            "|---" * (2 * len(SWEEP_BINS) + 1) + "|"]
    spurs = {}
    for scale in SWEEP_SCALES:
        cells = []
        for tone_bin in SWEEP_BINS:
            found = transistor(results, sweep_bench(tone_bin, scale), "tt", ["sfdr_db", "error_spur_dbc", "error_spur_bin"])
            spurs[scale, tone_bin] = found["error_spur_dbc"]
            cells += [spur_text(found), f"{found['sfdr_db']:.2f}"]
        label = "removed" if scale == 0 else f"{scale:g} times its X-node size" + (" (as drawn)" if scale == 1 else "")
        rows.append(f"| {label} | " + " | ".join(cells) + " |")
    gains = {scale: [spurs[0, b] - spurs[scale, b] for b in SWEEP_BINS] for scale in SWEEP_SCALES if scale}
    gain_rows = ["| CRR capacitor | " + " | ".join(f"CRR gain at {tone_mhz(b):.1f} MHz (dB)" for b in SWEEP_BINS) + " |",
                 "|---" * (len(SWEEP_BINS) + 1) + "|"]
    for scale, values in gains.items():
        gain_rows.append(f"| {scale:g} times | " + " | ".join(f"{value:+.1f}" for value in values) + " |")
    return "\n".join([
        "<!-- generated by python/tubsteer/band.py (make crr-sweep); rerun it rather than editing this file -->",
        "# CRR capacitor sweep",
        "",
        "Each switch cell's CRR capacitor is sized to its X-node capacitance, so that the lift of X is the same "
        "fraction of the inverter swing in every cell. This sweep scales every CRR capacitor's width by the same "
        "factor and plays the full-scale tones at 24.2 and 28.9 MHz (bins 31 and 37 of the 128-clock record) on the "
        "whole DAC at tt. The error spur is the largest line after the fitted ideal held record is subtracted, and "
        "the CRR gain is the error spur without the capacitors less the error spur with them.",
        "",
        f"Every figure comes from one run of `make crr-sweep` on {run_text(run)}, schematic blocks with the "
        "extracted array.",
        "",
        *rows,
        "",
        *gain_rows,
        "",
    ])


def sweep_summary(results, out):
    path = ROOT / FOLDER / "sources.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no record of the sources, run make crr-sweep")
    run = json.loads(path.read_text())
    if sources()["digest"] != run["digest"]:
        raise MeasurementError(f"the sources changed since the decks were written from commit {run['commit']}")
    text = sweep_document(results, run)
    print("\n".join(line for line in text.splitlines() if line.startswith("|")))
    Path(out).write_text(text)


def summary(tones, compare, model_results, out, plot_path):
    path = ROOT / FOLDER / "sources.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no record of the sources, run make band")
    run = json.loads(path.read_text())
    if sources()["digest"] != run["digest"]:
        raise MeasurementError(f"the sources changed since the decks were written from commit {run['commit']}")

    Path(plot_path).parent.mkdir(parents=True, exist_ok=True)
    link = os.path.relpath(plot_path, Path(out).parent)
    text = report(tones, compare, model_results, run, Path(plot_path), link)
    print("\n".join(line for line in text.splitlines() if line.startswith("|")))
    Path(out).write_text(text)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments == ["decks"]:
            write_decks(ROOT / FOLDER)
        elif arguments == ["benches", "tones"]:
            print(" ".join(tone_benches()))
        elif arguments == ["benches", "compare"]:
            print(" ".join(compare_benches()))
        elif arguments == ["benches", "sweep"]:
            print(" ".join(sweep_benches()))
        elif len(arguments) == 3 and arguments[0] == "sweep-summary":
            sweep_summary(*arguments[1:])
        elif len(arguments) == 6 and arguments[0] == "summary":
            summary(*arguments[1:])
        else:
            sys.exit(USAGE)
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"tubsteer.band: {error}")
