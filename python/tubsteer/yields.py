"""Yield of the linearity rows over 300 mismatch seeds, by the real-number model."""

import json
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from tubsteer import band, measure, model
from tubsteer.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent.parent
CORNERS = ("tt", "ss", "ff")
SEEDS = 300
MEASURED = 8
AGREEMENT_LSB = 0.02


def read_units(folder):
    """Unit currents of a DC run by source, in the order of codes.SOURCES."""
    path = Path(folder) / "units.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no unit currents")
    units = {name: [] for name in model.CELLS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or fields[0] not in units:
            raise MeasurementError(f"{path}:{number}: unreadable line {line!r}")
        try:
            units[fields[0]].append(float(fields[2]))
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: unreadable current {fields[2]!r}") from error
    for name, weight in zip(model.CELLS, model.WEIGHTS):
        if len(units[name]) != weight:
            raise MeasurementError(f"{path}: source {name} has {len(units[name])} units, not {weight}")
    return {name: np.array(values) for name, values in units.items()}


def limits():
    text = (ROOT / "signoff" / "tubsteer.limits.toml").read_text()
    rows = {row["name"]: row for row in tomllib.loads(text)["spec"]}
    return {"dnl_lsb": ("max", rows["dnl"]["max"]), "inl_lsb": ("max", rows["inl"]["max"]), "sfdr_db": ("min", rows["sfdr"]["min"])}


def relative_sigma(nominal, samples):
    deviations = [units[name] / nominal[name] - 1 for units in samples for name in model.CELLS]
    return float(np.std(np.concatenate(deviations), ddof=1))


def drawn_units(nominal, sigma, seed):
    generator = np.random.default_rng(seed)
    return {name: nominal[name] * (1 + sigma * generator.standard_normal(nominal[name].size)) for name in model.CELLS}


def source_currents(units, transfer):
    return np.array([transfer[index] * np.sum(units[name]) for index, name in enumerate(model.CELLS)])


def read_sources(folder):
    """A sample's own source currents and output conductances, as its DC run measured them."""
    path = Path(folder) / "sources.txt"
    if not path.is_file():
        raise MeasurementError(f"{path}: no source currents")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from error
    if table.shape != (model.COUNT, 2) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: expected a current and a conductance for each of {model.COUNT} sources")
    return table[:, 0], table[:, 1]


def static_figures(current, conductance, load):
    levels = model.static_levels(current, conductance, load["supply"], load["r_load"])
    inl, dnl = (measure.worst_abs(values) for values in measure.inl_dnl(levels))
    return dnl, inl


def _sfdr_job(job):
    image, nominal_parameters, current, conductance, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, _, timing, load = model.parameter_arrays(model.read_parameters(nominal_parameters))
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, current, conductance, timing, load)
    sfdr_db, _ = model.tone_sfdr(image, parameters, folder)
    for record in folder.glob("tone_*_vdiff.txt"):
        record.unlink()
    return sfdr_db


def corner_results(runs, corner, image, jobs):
    nominal_folder = runs / "model" / "spec" / "model" / corner
    parameters = nominal_folder / "parameters.txt"
    nominal_current, conductance, _, load = model.parameter_arrays(model.read_parameters(parameters))
    polarity = np.sign(nominal_current)
    nominal_units = read_units(nominal_folder)
    transfer = np.abs(nominal_current) / np.array([np.sum(nominal_units[name]) for name in model.CELLS])

    measured = []
    sample_sources = []
    agreement = []
    for sample in range(1, MEASURED + 1):
        folder = runs / "samples" / "spec" / "model_units" / f"{corner}_sample_{sample}"
        measured.append(read_units(folder))
        current, sample_conductance = read_sources(folder)
        sample_sources.append((polarity * current, sample_conductance))
        dnl, inl = static_figures(*sample_sources[-1], load)
        static = band.figures(runs / "samples" / "spec" / "static" / f"{corner}_sample_{sample}")
        if "dnl_lsb" not in static or "inl_lsb" not in static:
            raise MeasurementError(f"{corner} sample {sample}: the static run printed no DNL or INL")
        agreement.append({"seed": sample, "model_dnl_lsb": dnl, "static_dnl_lsb": static["dnl_lsb"],
                          "model_inl_lsb": inl, "static_inl_lsb": static["inl_lsb"]})
    sigma = relative_sigma(nominal_units, measured)

    seeds = []
    sfdr_jobs = []
    for seed in range(1, SEEDS + 1):
        if seed <= MEASURED:
            current, seed_conductance = sample_sources[seed - 1]
        else:
            current, seed_conductance = polarity * source_currents(drawn_units(nominal_units, sigma, seed), transfer), conductance
        dnl, inl = static_figures(current, seed_conductance, load)
        seeds.append({"seed": seed, "measured": seed <= MEASURED, "dnl_lsb": dnl, "inl_lsb": inl})
        sfdr_jobs.append((str(image), str(parameters), current, seed_conductance, str(runs / "seeds" / corner / f"seed_{seed}")))
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for entry, sfdr_db in zip(seeds, pool.map(_sfdr_job, sfdr_jobs)):
            entry["sfdr_db"] = sfdr_db
    return {"sigma": sigma, "agreement": agreement, "seeds": seeds}


def summary(seeds, bounds):
    table = {}
    for figure, (kind, limit) in bounds.items():
        values = np.array([entry[figure] for entry in seeds])
        meets = values <= limit if kind == "max" else values >= limit
        worst = values.max() if kind == "max" else values.min()
        table[figure] = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)), "worst": float(worst),
                         "limit": limit, "kind": kind, "yield": float(meets.mean())}
    return table


def source_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown commit"
    return result.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


NAMES = {"dnl_lsb": ("DNL", "LSB"), "inl_lsb": ("INL", "LSB"), "sfdr_db": ("SFDR", "dB")}


def plot(results, path):
    """Histograms of |DNL| and |INL| over the seeds, one line a corner."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes_pair = pyplot.subplots(1, 2, figsize=(7.0, 3.0), dpi=100)
    for axes, name in zip(axes_pair, ("dnl_lsb", "inl_lsb")):
        for corner in CORNERS:
            values = [seed[name] for seed in results["corners"][corner]["seeds"]]
            axes.hist(values, bins=30, histtype="step", label=corner)
        axes.set_xlabel(f"|{NAMES[name][0]}|, LSB")
        axes.set_ylabel("seeds")
        axes.legend()
        axes.grid(alpha=0.3)
    figure.suptitle(f"model over {results['seeds']} mismatch seeds")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def markdown(results, plot_name):
    lines = [
        "<!-- written by python/tubsteer/yields.py (make yield); edit that, not this file -->",
        "",
        "# Yield over 300 mismatch seeds",
        "",
        f"Run: `make yield` on the sources of {results['commit']}. Seeds 1 to {MEASURED} take their own source currents "
        "and output conductances from a DC run of the extracted array with mismatch (bench model_units); seeds "
        f"{MEASURED + 1} to {SEEDS} draw all 1023 unit currents with the relative sigma of those eight runs, and "
        "each source carries its units' sum times the no-mismatch run's ratio of source to units. DNL and INL are the "
        "model's static levels and SFDR is the specification's tone played through the real-number model, "
        "whose timing comes from the no-mismatch model bench at the same corner. Every figure here is from the model.",
        "",
        "| Corner | Unit sigma | Figure | Limit | Mean | Sigma | Worst | Yield |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        entry = results["corners"][corner]
        for figure, row in entry["summary"].items():
            name, unit = NAMES[figure]
            bound = ("at most " if row["kind"] == "max" else "at least ") + f"{row['limit']:g} {unit}"
            lines.append(f"| {corner} | {entry['sigma'] * 100:.3f} % | {name} | {bound} | {row['mean']:.3f} | "
                         f"{row['sigma']:.3f} | {row['worst']:.3f} | {row['yield'] * 100:.1f} % |")
    lines += [
        "",
        "## Agreement with the static rows",
        "",
        f"For seeds 1 to {MEASURED} the model's DNL and INL must agree with the static bench of the same sample "
        f"within {AGREEMENT_LSB} LSB.",
        "",
        "| Corner | Seed | DNL, model | DNL, static | INL, model | INL, static | Largest difference |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for row in results["corners"][corner]["agreement"]:
            difference = max(abs(row["model_dnl_lsb"] - row["static_dnl_lsb"]), abs(row["model_inl_lsb"] - row["static_inl_lsb"]))
            lines.append(f"| {corner} | {row['seed']} | {row['model_dnl_lsb']:.4f} | {row['static_dnl_lsb']:.4f} | "
                         f"{row['model_inl_lsb']:.4f} | {row['static_inl_lsb']:.4f} | {difference:.4f} |")
    worst = results["agreement_worst_lsb"]
    verdict = "met" if worst <= AGREEMENT_LSB else "NOT met"
    lines += ["", f"The largest difference is {worst:.4f} LSB, so the {AGREEMENT_LSB} LSB agreement is {verdict}.", "",
              f"![DNL and INL over {results['seeds']} seeds]({plot_name})", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: python3 -m tubsteer.yields RUNS OUT_JSON OUT_MD PLOT")
    runs, out_json, out_md, out_plot = Path(argv[1]), Path(argv[2]), Path(argv[3]), Path(argv[4])
    jobs = int(os.environ.get("JOBS", os.cpu_count() or 1))
    image = model.compile_model(runs)
    bounds = limits()
    results = {"generator": "python/tubsteer/yields.py", "commit": source_commit(), "seeds": SEEDS, "corners": {}}
    worst = 0.0
    for corner in CORNERS:
        entry = corner_results(runs, corner, image, jobs)
        entry["summary"] = summary(entry["seeds"], bounds)
        results["corners"][corner] = entry
        for row in entry["agreement"]:
            worst = max(worst, abs(row["model_dnl_lsb"] - row["static_dnl_lsb"]), abs(row["model_inl_lsb"] - row["static_inl_lsb"]))
    results["agreement_worst_lsb"] = worst
    out_json.parent.mkdir(parents=True, exist_ok=True)
    out_json.write_text(json.dumps(results, indent=1) + "\n")
    out_plot.parent.mkdir(parents=True, exist_ok=True)
    plot(results, out_plot)
    out_md.write_text(markdown(results, os.path.relpath(out_plot, out_md.parent)))
    for corner in CORNERS:
        for figure, row in results["corners"][corner]["summary"].items():
            print(f"{corner} {figure}: mean {row['mean']:.4f} sigma {row['sigma']:.4f} worst {row['worst']:.4f} yield {row['yield'] * 100:.1f} %")
    print(f"agreement of seeds 1 to {MEASURED} with the static rows: worst {worst:.4f} LSB (limit {AGREEMENT_LSB})")
    if worst > AGREEMENT_LSB:
        sys.exit(f"the model's DNL or INL differs from the static rows by {worst:.4f} LSB")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasurementError as error:
        sys.exit(f"yield: {error}")
