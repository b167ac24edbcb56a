"""Output noise estimate from the .noise runs of benches/noise.sp.

Usage: python3 -m tubsteer.noise BENCH_FOLDER DOC writes the reference section DOC
from the corner folders tt, ss and ff under BENCH_FOLDER.
"""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .codes import FULL_SCALE
from .waveform import MeasurementError, finite_number, read_table

BOLTZMANN = 1.380649e-23
CODES = (0, 511, 1023)
CORNERS = ("tt", "ss", "ff")
SPOTS_HZ = (1e6, 10e6)
BAND_TOP_HZ = 50e6

GROUPS = {
    "array": "array bit units",
    "bias": "bias block, tie and the 32 replica units",
    "cascodes": "switch-cell output and bit-line cascodes",
    "switches": "switches",
    "crr": "CRR inverters, capacitors and gate dummies",
    "loads": "load resistors",
}
LOADS = ("xrloadp", "xrloadn")

# the agreement asked of the integral with ngspice's own, of the device powers with
# the total, and of the simulated load noise with 4kTR over the band
INTEGRAL_TOLERANCE = 5e-3
SUM_TOLERANCE = 1e-2
LOAD_RANGE = (0.9, 1.02)


# integration and spot values

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2 or density.shape != frequency.shape:
        raise MeasurementError("a noise spectrum needs at least two frequencies and one density each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("noise spectrum holds a non-finite value")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError("negative noise density")
    return frequency, density


def integrate_power(frequency, density):
    """Integral of density^2 over the sweep, V^2 for a density in V/sqrt(Hz)."""
    frequency, density = _spectrum(frequency, density)
    power = density**2
    total = 0.0
    for f0, f1, p0, p1 in zip(frequency[:-1], frequency[1:], power[:-1], power[1:]):
        # a power law through each pair of points, as ngspice integrates; a segment
        # that touches zero, or is flat, is taken as a trapezoid
        if p0 <= 0 or p1 <= 0 or abs(math.log(p1 / p0)) < 1e-9:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        slope = math.log(p1 / p0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += p0 * f0 * math.log(f1 / f0)
        else:
            total += p0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return total


def integrate_rms(frequency, density):
    return math.sqrt(integrate_power(frequency, density))


def spot_density(frequency, density, at):
    frequency, density = _spectrum(frequency, density)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasurementError(f"{at:.4g} Hz lies outside the sweep ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    if np.any(density <= 0):
        raise MeasurementError("a spot density is read on a log scale and needs every density above zero")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def thermal_density(resistance, temp_c):
    if resistance <= 0 or temp_c <= -273.15:
        raise MeasurementError(f"no thermal noise for {resistance} ohm at {temp_c} C")
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * resistance)


def full_scale_snr_db(lsb, noise_rms):
    # a full-scale sine swings 1023 LSB peak to peak
    if lsb <= 0 or noise_rms <= 0:
        raise MeasurementError(f"no SNR from an LSB of {lsb} V and a noise of {noise_rms} V")
    signal_rms = FULL_SCALE * lsb / (2 * math.sqrt(2))
    return 20 * math.log10(signal_rms / noise_rms)


# ngspice's printed values

def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line")
        name, token = match.groups()
        value = finite_number(token, f"{path}:{number}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        values[name] = value
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def device_totals(totals, prefix="onoise_total"):
    """Integrated output noise of each device, without its separate generators.

    ngspice names a device's total PREFIX.m.PATH (MOSFETs) or PREFIX_r.PATH and
    PREFIX_RNAME (resistors), and each generator the same name with .GEN or _GEN added.
    """
    names = {}
    for name, value in totals.items():
        if name.startswith(prefix) and name != prefix and name[len(prefix)] in "._":
            names[name[len(prefix) + 1 :]] = value
    if not names:
        raise MeasurementError(f"no {prefix} entries among the totals")

    devices = {}
    for name, value in names.items():
        cuts = [index for index, char in enumerate(name) if char in "._"]
        if not any(name[:index] in names for index in cuts):
            devices[name] = value
    return devices


def array_drains(netlist):
    """Drain net of every transistor of tubsteer_array in a netlist, by instance name."""
    path = Path(netlist)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    drains = {}
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "tubsteer_array"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(fields) > 5 and "nfet" in fields[5]:
            drains[keyword] = fields[1].lower()
    return drains


def _array_net(unit, drains):
    # the schematic names its units by bit, the extraction by number
    if unit == "xreplica":
        return "rep"
    if re.fullmatch(r"xbit\d", unit):
        return "b" + unit[4:]
    if unit in drains:
        return drains[unit]
    raise MeasurementError(f"array unit {unit} is not in the array netlist")


def device_group(device, drains=None):
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    top = parts[0]
    if top == "xarray" and len(parts) > 1:
        net = _array_net(parts[1], drains or {})
        return "bias" if net == "rep" else "array"
    if top in ("xbias", "rtie"):
        return "bias"
    if top in LOADS:
        return "loads"
    if re.fullmatch(r"xswitch\d", top) and len(parts) > 1:
        cell = parts[1]
        if cell in ("xcasp", "xcasn", "xbl"):
            return "cascodes"
        if cell in ("xswp", "xswn"):
            return "switches"
        if cell.startswith(("xinv", "xcap", "xdum")):
            return "crr"
    raise MeasurementError(f"no group for the noise of device {device}")


def device_label(device, drains=None):
    parts = device.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    # the primitive inside a kit subcircuit only repeats the device type
    if len(parts) > 1 and "sky130_fd_pr__" in parts[-1]:
        parts = parts[:-1]
    label = ".".join(parts)
    if parts[0] == "xarray" and len(parts) > 1:
        label += f" (on {_array_net(parts[1], drains or {})})"
    return label


def group_powers(devices, drains=None):
    powers = {group: 0.0 for group in GROUPS}
    for device, rms in devices.items():
        powers[device_group(device, drains)] += rms**2
    return powers


# one corner

def analyse_code(folder, code, drains):
    folder = Path(folder)
    spectrum = read_table(folder / f"noise_density_code{code}.txt", required=["frequency", "onoise_spectrum"])
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    if abs(frequency[-1] - BAND_TOP_HZ) > 1e-6 * BAND_TOP_HZ:
        raise MeasurementError(f"code {code}: the sweep ends at {frequency[-1] / 1e6:.6g} MHz, not at {BAND_TOP_HZ / 1e6:g} MHz")

    totals = read_values(folder / f"noise_total_code{code}.txt")
    if "onoise_total" not in totals:
        raise MeasurementError(f"code {code}: no onoise_total")
    noise = integrate_rms(frequency, density)
    if abs(noise / totals["onoise_total"] - 1) > INTEGRAL_TOLERANCE:
        raise MeasurementError(
            f"code {code}: the integral {noise:.5g} V disagrees with ngspice's {totals['onoise_total']:.5g} V"
        )

    devices = device_totals(totals)
    powers = group_powers(devices, drains)
    if abs(sum(powers.values()) / noise**2 - 1) > SUM_TOLERANCE:
        raise MeasurementError(f"code {code}: the devices' noise powers do not add up to the total")
    ranked = sorted(devices.items(), key=lambda item: item[1], reverse=True)

    operating = read_values(folder / f"noise_op_code{code}.txt")
    missing = [name for name in ("vdiff", "drop_p", "drop_n", "current_p", "current_n", "temp_c") if name not in operating]
    if missing:
        raise MeasurementError(f"code {code}: operating point lacks {', '.join(missing)}")

    return {
        "frequency": (float(frequency[0]), float(frequency[-1])),
        "noise": noise,
        "spots": [spot_density(frequency, density, at) for at in SPOTS_HZ],
        "shares": {group: power / noise**2 for group, power in powers.items()},
        "load_power": sum(devices[name] ** 2 for name in devices if device_group(name, drains) == "loads"),
        "largest": [(device_label(name, drains), rms, rms**2 / noise**2) for name, rms in ranked[:5]],
        "operating": operating,
    }


def load_resistance(drop, current):
    # the side that carries most of the full scale gives the resistance
    if current < 1e-4:
        raise MeasurementError(f"{current:.3g} A is too little current to read a load resistance")
    return drop / current


def analyse(folder):
    # signoff leaves the netlist of the listed cells beside the deck
    drains = array_drains(Path(folder) / "cells.spice")
    runs = {code: analyse_code(folder, code, drains) for code in CODES}
    low, top = runs[0]["operating"], runs[FULL_SCALE]["operating"]
    lsb = (top["vdiff"] - low["vdiff"]) / FULL_SCALE
    if lsb <= 0:
        raise MeasurementError(f"code {FULL_SCALE} sits {lsb * FULL_SCALE:.4g} V from code 0, not above it")

    temp_c = low["temp_c"]
    resistance_p = load_resistance(top["drop_p"], top["current_p"])
    resistance_n = load_resistance(low["drop_n"], low["current_n"])
    f0, f1 = runs[0]["frequency"]
    hand_power = 4 * BOLTZMANN * (temp_c + 273.15) * (resistance_p + resistance_n) * (f1 - f0)

    for code, run in runs.items():
        run["snr_db"] = full_scale_snr_db(lsb, run["noise"])
        run["load_ratio"] = math.sqrt(run["load_power"] / hand_power)
        if not LOAD_RANGE[0] <= run["load_ratio"] <= LOAD_RANGE[1]:
            raise MeasurementError(
                f"code {code}: the load resistors give {run['load_ratio']:.3f} of 4kTR over the band, "
                "so .noise does not see their thermal noise"
            )
    return {
        "runs": runs,
        "lsb": lsb,
        "temp_c": temp_c,
        "resistance": (resistance_p, resistance_n),
        "hand_density": [thermal_density(r, temp_c) for r in (resistance_p, resistance_n)],
        "hand_rms": math.sqrt(hand_power),
        "band": (f0, f1),
    }


def figures(result):
    values = {"lsb_uv": result["lsb"] * 1e6}
    for code, run in result["runs"].items():
        values[f"noise_uv_code{code}"] = run["noise"] * 1e6
        for at, spot in zip(SPOTS_HZ, run["spots"]):
            values[f"density_{at / 1e6:.0f}mhz_nv_code{code}"] = spot * 1e9
        values[f"snr_db_code{code}"] = run["snr_db"]
        for group, share in run["shares"].items():
            values[f"share_{group}_code{code}"] = share
        values[f"load_uv_code{code}"] = math.sqrt(run["load_power"]) * 1e6
        values[f"load_over_4ktr_code{code}"] = run["load_ratio"]
    values["load_hand_uv"] = result["hand_rms"] * 1e6
    values["load_ohm_p"], values["load_ohm_n"] = result["resistance"]
    values["load_hand_nv"] = result["hand_density"][0] * 1e9
    return values


# reference section

def source_commit(root):
    def git(*args):
        done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise MeasurementError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--", "cells", "benches", "layout", "python", "signoff", "Makefile")
    return commit + (" with uncommitted changes to the sources" if changed else "")


def _percent(share):
    return f"{100 * share:.2f}"


def _table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def document(results, commit):
    tt = results["tt"]
    f0, f1 = tt["band"]
    points = [(corner, code) for corner in CORNERS for code in CODES]
    run = {point: results[point[0]]["runs"][point[1]] for point in points}

    # headroom of the estimate under the quantization noise of an ideal converter
    headroom = min(
        20 * math.log10(results[corner]["lsb"] / math.sqrt(12) / run[corner, code]["noise"]) for corner, code in points
    )
    main_share = min(run[point]["shares"]["loads"] + run[point]["shares"]["array"] for point in points)
    bias_edges = min(run[corner, code]["shares"]["bias"] for corner in CORNERS for code in (0, FULL_SCALE))
    bias_mid = max(run[corner, 511]["shares"]["bias"] for corner in CORNERS)

    lines = [
        "<!-- written by python3 -m tubsteer.noise (make noise) from the runs of benches/noise.sp; do not edit -->",
        "",
        "# Output noise estimate",
        "",
        "The output noise of Tubsteer is an estimate, taken from a small-signal .noise analysis at the operating "
        "points of codes 0, 511 and 1023 with the clock stopped. ngspice has no periodic noise analysis and its "
        "devices are silent in a transient, so the noise of a DAC that is switching is not simulated.",
        "",
        "## Method",
        "",
        "The testbench `benches/noise.sp` holds the bias block, the array, the ten switch cells with their gates "
        "held by DC sources at the code, and on each output 100 ohm of res_generic_po to avdd and a 2 pF MIM "
        "capacitor, as in the whole-DAC harness. The array is the extracted layout, capacitance only, and every "
        "other block is the schematic. The input of the analysis is a zero-volt source in series with the outp "
        "load, so it does not move the operating point, and the output is v(outn, outp). The sparse solver is "
        "used because KLU gives wrong noise.",
        "",
        f"The sweep runs from {f0:g} Hz to {f1 / 1e6:g} MHz at 20 points a decade and stands for the first Nyquist "
        "zone. The output noise density is integrated over it with a power law between points, as ngspice "
        "integrates. The integral must agree with ngspice's onoise_total within 0.5 %, and the integrated noise "
        "of the devices must add up to the total within 1 %, or the run fails. The LSB is the simulated step, "
        "code 1023 less code 0 over 1023, and a full-scale sine has an rms value of 1023 LSB / (2 sqrt 2).",
        "",
        "## Figures",
        "",
    ]
    lines += _table(
        ["Corner", "Code", "Noise estimate, uV rms", "Density at 1 MHz, nV/sqrt(Hz)", "Density at 10 MHz, nV/sqrt(Hz)",
         "SNR estimate of a full-scale sine, dB"],
        [[corner, str(code), f"{run[corner, code]['noise'] * 1e6:.2f}", f"{run[corner, code]['spots'][0] * 1e9:.3f}",
          f"{run[corner, code]['spots'][1] * 1e9:.3f}", f"{run[corner, code]['snr_db']:.2f}"] for corner, code in points],
    )
    lines += [
        "",
        "The LSB read {} uV at tt, {} uV at ss and {} uV at ff. At every corner and code the estimate lies {:.1f} dB "
        "or more below the quantization noise of an ideal 10-bit converter (LSB / sqrt 12).".format(
            *(f"{results[corner]['lsb'] * 1e6:.2f}" for corner in CORNERS), headroom
        ),
        "",
        "## Contributions",
        "",
        "Each group's share of the output noise power over the band, in percent:",
        "",
    ]
    lines += _table(
        ["Group"] + [f"{corner} {code}" for corner, code in points],
        [[name] + [_percent(run[point]["shares"][group]) for point in points] for group, name in GROUPS.items()],
    )
    lines += [
        "",
        f"The load resistors and the array bit units give {100 * main_share:.1f} % or more of the noise power. The "
        "noise of the bias block and its replica units moves vbn and so every unit at once. At codes 0 and 1023 all "
        f"of it reaches the difference ({100 * bias_edges:.1f} % or more of the power) and raises the density at "
        f"1 MHz, and at code 511 it splits evenly between the outputs and cancels ({100 * bias_mid:.2f} % or less). "
        "The largest single devices at tt:",
        "",
    ]
    lines += _table(
        ["Code", "Device", "Noise estimate, uV rms", "Share of the noise power, %"],
        [[str(code), label, f"{rms * 1e6:.3f}", _percent(share)]
         for code in CODES for label, rms, share in tt["runs"][code]["largest"][:3]],
    )
    lines += [
        "",
        "## Load resistors",
        "",
        "The poly load resistors make thermal noise in .noise. Their noise is checked against 4kTR integrated over "
        "the same band, with the resistance read from the operating point (drop over current) and the corner's "
        "temperature, and a run outside 0.90 to 1.02 of the hand figure fails. A small deficit is expected, because "
        "the noise current of each load divides into the cascodes' output resistance and into the output "
        "capacitance, whose pole with 100 ohm and 2 pF lies near 0.8 GHz.",
        "",
    ]
    lines += _table(
        ["Corner", "Temperature, C", "Loads, ohm (outp, outn)", "4kTR of each, nV/sqrt(Hz)", "4kTR of both over the band, uV rms",
         "Simulated, both, code 511, uV rms", "Simulated over hand"],
        [[corner, f"{results[corner]['temp_c']:g}", "{:.2f}, {:.2f}".format(*results[corner]["resistance"]),
          f"{results[corner]['hand_density'][0] * 1e9:.3f}", f"{results[corner]['hand_rms'] * 1e6:.2f}",
          f"{math.sqrt(run[corner, 511]['load_power']) * 1e6:.2f}", f"{run[corner, 511]['load_ratio']:.4f}"]
         for corner in CORNERS],
    )
    lines += [
        "",
        "## Limits of the estimate",
        "",
        "- The clock is stopped, so the noise of the latches, input buffers and clock driver, clock jitter, and "
        "noise that the switching folds into the band are not in the figures.",
        "- The reference current and the supplies are ideal and noiseless.",
        f"- Flicker noise below {f0:g} Hz is left out.",
        "- The extracted array holds no wire resistance, whose thermal noise is left out with it.",
        "",
        "## Run",
        "",
        "Every figure above comes from `make noise`, which runs `signoff sim signoff/tubsteer.toml noise --corner "
        f"tt,ss,ff -j 2` and then this generator, on the sources of commit {commit}. The array is the extracted layout, "
        "capacitance only, and the other blocks are schematics. The bench has no row in the specification and is "
        "not part of `signoff run`.",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m tubsteer.noise BENCH_FOLDER DOC")
    folder, doc = Path(argv[1]), Path(argv[2])
    root = Path(__file__).resolve().parents[2]
    try:
        results = {corner: analyse(folder / corner) for corner in CORNERS}
        text = document(results, source_commit(root))
    except MeasurementError as error:
        sys.exit(f"noise: {error}")
    doc.write_text(text)
    print(f"wrote {doc}")


if __name__ == "__main__":
    main(sys.argv)
