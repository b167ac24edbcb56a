import json
import re
import sys
from pathlib import Path

import numpy as np

from tubsteer import band, codes, measure, stimulus, timing
from tubsteer.waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent.parent
FOLDER = "build/characterise"
CONFIG = "benches/characterise.toml"
GDS = "build/gds/tubsteer_array.gds"
CORNERS = ("tt", "ss", "ff")
SOURCES = ("Makefile", "benches", "cells", "layout", "python", "signoff")
NS = 1e-9
USAGE = "usage: python3 -m tubsteer.characterise decks | benches | post BENCH FOLDER | summary RESULTS OUT"

# setup and hold: 21 latches on the clock, as in the DAC, each taking one data edge
# every second clock, with a clock edge between events that captures a settled word
LATCHES = 21
DUTIES = (40, 50, 60)
OFFSETS_PS = tuple(range(-1000, -300, 100)) + tuple(range(-300, 201, 10)) + tuple(range(300, 1001, 100))
SETTLE_NS = 1.5

# whole-DAC power record: every bit toggles at every clock
RATES = (50, 100)
POWER_CODES = [0] + [codes.FULL_SCALE if index % 2 else 0 for index in range(1, 12)]
POWER_FIRST = 4
SUPPLIES = ("avdd", "dvdd", "reference")

# full scale against iref, 0.5 to 1.5 times the nominal, and the compliance sweep
IREF_NOMINAL = 39.10e-6
IREF_STEPS = 11
COMPLIANCE = (-0.3, 1.3, 0.01)
COMPLIANCE_TOLERANCE = 1 / codes.FULL_SCALE


def latch_bench(duty):
    return f"latch_sweep_duty{duty}"


def power_bench(rate):
    return f"power_{rate}"


def benches():
    return [latch_bench(duty) for duty in DUTIES] + [power_bench(rate) for rate in RATES] + ["fullscale_sweep"]


# decks

def _template(path):
    text = (ROOT / path).read_text()
    title, _, body = text.partition("\n")
    return body


def _replace(body, path, replacements):
    for old, new, count in replacements:
        found = body.count(old)
        if found != count:
            raise ValueError(f"{path}: expected {count} of {old.strip()!r}, found {found}")
        body = body.replace(old, new)
    return body


def _header(title, path):
    return f"{title}\n* written by python/tubsteer/characterise.py from {path}; edit those, not this file\n"


def _joined(lines):
    """Netlist lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def _seconds(token):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)s?", token.lower())
    if not match:
        raise ValueError(f"not a time: {token}")
    return float(match.group(1)) * SCALE[match.group(2)]


def _clock(line):
    match = re.search(r"pulse\(([^)]*)\)", line)
    if not match:
        raise ValueError(f"clock source is not a pulse: {line}")
    fields = match.group(1).split()
    if len(fields) != 7:
        raise ValueError(f"clock pulse needs seven fields: {line}")
    delay, rise, fall, width, period = (_seconds(field) for field in fields[2:])
    return match, fields, {"delay": delay, "rise": rise, "fall": fall, "width": width, "period": period}


def _ns(value):
    return f"{value * 1e9:.4f}n"


def latch_schedule():
    """Data edges of every latch: (latch, clock edge index, offset in s, rising)."""
    events_per_latch = 2 * -(-len(OFFSETS_PS) // LATCHES)
    schedule = []
    for latch in range(LATCHES):
        for event in range(events_per_latch):
            rising = event % 2 == 0
            index = latch + LATCHES * (event // 2)
            if index >= len(OFFSETS_PS):
                continue
            schedule.append((latch, 2 * event + 1, OFFSETS_PS[index] * 1e-12, rising))
    return schedule, 2 * events_per_latch + 1


def latch_sweep_deck(duty):
    path = "benches/latch.sp"
    body = _template(path)
    netlist, found, rest = body.partition("\n.control")
    if not found or ".endc" not in rest:
        raise ValueError(f"{path}: no control block")

    kept, template, nodesets, clock = [], [], [], None
    for line in _joined(netlist.splitlines()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.lower().startswith(".nodeset"):
            nodesets += re.findall(r"v\(xlatch_a\.(\w+)\)=(\S+)", stripped)
            continue
        if re.match(r"vclk\s", stripped):
            clock = stripped
            kept.append(stripped)
            continue
        if re.match(r"xload_\w+", stripped) or re.search(r"_[bc](?=_|\b)", stripped):
            continue
        if re.search(r"_a(?=_|\b)", stripped):
            template.append(stripped)
            continue
        kept.append(stripped)
    if clock is None or not template or not nodesets:
        raise ValueError(f"{path}: no clock source, bit under test a or its nodesets")
    sources = [line for line in template if re.match(r"vdata_a\s", line)]
    if len(sources) != 1:
        raise ValueError(f"{path}: expected one vdata_a source")

    match, fields, pulse = _clock(clock)
    if abs(pulse["rise"] - pulse["fall"]) > 1e-15:
        raise ValueError(f"{path}: unequal clock edges")
    width = duty / 100 * pulse["period"] - pulse["rise"]
    new_pulse = "pulse(" + " ".join(fields[:5] + [_ns(width), fields[6]]) + ")"
    kept = [line.replace(match.group(0), new_pulse) if line == clock else line for line in kept]
    first_edge = pulse["delay"] + pulse["rise"] / 2
    period = pulse["period"]

    schedule, clocks = latch_schedule()
    stop = first_edge + (clocks + 1) * period
    ramp = pulse["rise"]
    lines = kept[:]
    for latch in range(LATCHES):
        for line in template:
            if line in sources:
                continue
            lines.append(re.sub(r"_a(?=_|\b)", f"_{latch}", line))
        name, node = sources[0].split()[:2]
        name, node = re.sub(r"_a(?=_|\b)", f"_{latch}", name), re.sub(r"_a(?=_|\b)", f"_{latch}", node)
        points = ["0 0"]
        level = 0
        for owner, index, offset, rising in schedule:
            if owner != latch:
                continue
            if rising == bool(level):
                raise ValueError("the schedule must alternate the data")
            middle = first_edge + index * period + offset
            new = 1 - level
            points.append(f"{_ns(middle - ramp / 2)} {'{vdd}' if level else '0'}")
            points.append(f"{_ns(middle + ramp / 2)} {'{vdd}' if new else '0'}")
            level = new
        lines.append(f"{name} {node} 0 pwl({' '.join(points)})")
        lines.append(".nodeset " + " ".join(f"v(xlatch_{latch}.{net})={value}" for net, value in nodesets))

    saved = " ".join(f"v(din_{latch}) v(dp_{latch}) v(dn_{latch})" for latch in range(LATCHES))
    columns = " ".join(f"data_{latch} out_{latch}" for latch in range(LATCHES))
    lets = "\n".join(f"let data_{latch} = v(din_{latch})\nlet out_{latch} = v(dp_{latch}) - v(dn_{latch})" for latch in range(LATCHES))
    control = f"""
.control
set num_threads=1
set strict_errorhandling
option num_threads=1
save v(clk) v(dvdd) {saved}
op
tran 100p {_ns(stop)}
let clock = v(clk)
let supply = v(dvdd)
{lets}
set wr_singlescale
set wr_vecnames
wrdata {latch_bench(duty)}.txt clock supply {columns}
.endc
.end
"""
    title = f"tubsteer latch setup and hold sweep, clock {duty} % high"
    return _header(title, path) + "\n".join(lines) + "\n" + control


def power_record():
    return {"codes": POWER_CODES, "first": POWER_FIRST, "count": len(POWER_CODES) - POWER_FIRST}


def power_deck(rate):
    path = "benches/tone.sp"
    bench = power_bench(rate)
    body = _replace(_template(path), path, [
        (".include benches/stimulus/tone.sp\n", f".include {FOLDER}/stimulus/{bench}.sp\n", 1),
        ("save outp outn ", "save clk outp outn ", 1),
        ("let vdiff = v(outn) - v(outp)\n", "let vdiff = v(outn) - v(outp)\nlet clock = v(clk)\n", 1),
        ("wrdata tone.txt vdiff ", f"wrdata {bench}.txt clock vdiff ", 1),
    ])
    stop = stimulus.stop_time(POWER_CODES, 1e3 / rate)
    body, found = re.subn(r"^tran (\S+) \S+$", lambda match: f"tran {match.group(1)} {stop:g}n", body, flags=re.M)
    if found != 1:
        raise ValueError(f"{path}: expected one tran line")
    title = f"Tubsteer supply power at {rate} MS/s, codes 0 and {codes.FULL_SCALE} alternating"
    return _header(title, path) + body


def fullscale_sweep_deck():
    path = "benches/fullscale.sp"
    body = _template(path)
    netlist, found, rest = body.partition("\n.control")
    if not found or ".endc" not in rest:
        raise ValueError(f"{path}: no control block")
    for needed in (r"^iref ref_top iref ", r"^vsensep avdd ", r"^vsensen avdd ", r"\boutp\b", r"\boutn\b"):
        if not re.search(needed, netlist, flags=re.M):
            raise ValueError(f"{path}: no {needed}")
    low, high = 0.5 * IREF_NOMINAL, 1.5 * IREF_NOMINAL
    step = (high - low) / (IREF_STEPS - 1)
    start, stop, increment = COMPLIANCE
    control = f"""
.control
set num_threads=1
set strict_errorhandling
op
let full_scale = i(vsensep) + i(vsensen)
let iref_pin = v(iref)
let outp_level = v(outp)
let outn_level = v(outn)
let common_mode = (v(outp) + v(outn)) / 2
let supply = v(avdd)
print full_scale iref_pin outp_level outn_level common_mode supply
set wr_singlescale
set wr_vecnames

* full scale against the reference current
dc iref {low:.6g} {high + step / 2:.6g} {step:.6g}
let full_scale = i(vsensep) + i(vsensen)
let pin = v(iref)
wrdata fullscale_iref.txt full_scale pin

* outp pushed down by the sense source in its load, code {codes.FULL_SCALE} steering all into outp
dc vsensep {start} {stop} {increment}
let current = i(vsensep)
let output = v(outp)
wrdata fullscale_compliance.txt current output
.endc
.end
"""
    title = "Tubsteer full scale against the reference current, and output compliance"
    return _header(title, path) + netlist.lstrip("\n") + "\n" + control


def sources():
    return band.sources(SOURCES, "python/tubsteer/characterise.py")


def write_decks(folder):
    folder = Path(folder)
    (folder / "stimulus").mkdir(parents=True, exist_ok=True)
    for duty in DUTIES:
        (folder / f"{latch_bench(duty)}.sp").write_text(latch_sweep_deck(duty))
    for rate in RATES:
        bench = power_bench(rate)
        period = 1e3 / rate
        record = power_record()
        (folder / "stimulus" / f"{bench}.sp").write_text(stimulus.deck_text(bench, record, period))
        description = stimulus.description(record, period) | {"generator": "python/tubsteer/characterise.py"}
        (folder / "stimulus" / f"{bench}.json").write_text(json.dumps(description, indent=1) + "\n")
        (folder / f"{bench}.sp").write_text(power_deck(rate))
    (folder / "fullscale_sweep.sp").write_text(fullscale_sweep_deck())
    (folder / "sources.json").write_text(json.dumps(sources(), indent=1) + "\n")


# figures of one run

def latch_figures(folder, bench):
    columns = ["time", "clock", "supply"] + [f"{kind}_{latch}" for latch in range(LATCHES) for kind in ("data", "out")]
    table = read_table(Path(folder) / f"{bench}.txt", required=columns)
    supply = float(np.median(table["supply"]))
    events = []
    for latch in range(LATCHES):
        found = timing.capture_events(table["time"], table["clock"], table[f"data_{latch}"], table[f"out_{latch}"],
                                      supply, SETTLE_NS * NS)
        events += found
    wanted = 2 * len(OFFSETS_PS)
    if len(events) != wanted:
        raise MeasurementError(f"{bench}: {len(events)} data edges, the sweep drives {wanted}")
    setup, hold, sides = timing.setup_hold(events)
    delays = [delay for offset, _, result, delay in events if result == "new" and offset <= -0.5 * NS]
    if not delays or any(delay is None for delay in delays):
        raise MeasurementError(f"{bench}: no clock to dp/dn crossing for the early data edges")
    return {
        "setup_ns": setup / NS,
        "hold_ns": hold / NS,
        "setup_rising_ns": sides[True][0] / NS,
        "setup_falling_ns": sides[False][0] / NS,
        "hold_rising_ns": sides[True][1] / NS,
        "hold_falling_ns": sides[False][1] / NS,
        "clock_to_gate_ns": max(delays) / NS,
        "undecided": sum(1 for event in events if event[2] == "none"),
    }


def power_figures(folder, bench):
    rate = int(bench.removeprefix("power_"))
    columns = ["time", "clock", "vdiff"] + [f"current_{name}" for name in SUPPLIES] + [f"voltage_{name}" for name in SUPPLIES]
    table = read_table(Path(folder) / f"{bench}.txt", required=columns)
    period = 1e3 / rate * NS
    record = power_record()
    start = stimulus.FIRST_EDGE_NS * NS + record["first"] * period
    stop = start + record["count"] * period
    figures = {}
    for name in SUPPLIES:
        volts = supply_voltage(table[f"voltage_{name}"], name)
        figures[f"power_{name}_mw"] = measure.average_power(table["time"], {name: table[f"current_{name}"]}, {name: volts}, start, stop)
    figures["power_mw"] = sum(figures[f"power_{name}_mw"] for name in SUPPLIES)

    volts = supply_voltage(table["voltage_dvdd"], "dvdd")
    wanted = [(index, record["codes"][index] > record["codes"][index - 1])
              for index in range(record["first"], len(record["codes"]) - 1)]
    delays = timing.step_delays(table["time"], table["clock"], table["vdiff"], volts, wanted)
    rising = [delay for delay, up in delays if up]
    falling = [delay for delay, up in delays if not up]
    figures["latency_rising_ns"] = max(rising) / NS
    figures["latency_falling_ns"] = max(falling) / NS
    return figures


def supply_voltage(values, name):
    low, high = float(np.min(values)), float(np.max(values))
    if high - low > 1e-6 * max(abs(high), 1.0):
        raise MeasurementError(f"supply {name} is not constant ({low} to {high} V)")
    return high


OPERATING = ("full_scale", "iref_pin", "outp_level", "outn_level", "common_mode", "supply")


def printed(folder, names):
    """Values that ngspice printed as `name = value` in the run's log."""
    found = {}
    for log in ("run.log", "ngspice.log", "post.log"):
        path = Path(folder) / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(f"{path}: {line.strip()}") from None
    return found


def fullscale_figures(folder):
    folder = Path(folder)
    sweep = read_table(folder / "fullscale_iref.txt", required=["i-sweep", "full_scale", "pin"])
    if sweep["i-sweep"].size != IREF_STEPS:
        raise MeasurementError(f"{folder}: {sweep['i-sweep'].size} reference steps, the sweep has {IREF_STEPS}")
    nominal = float(np.interp(IREF_NOMINAL, sweep["i-sweep"], sweep["full_scale"]))
    pin = float(np.interp(IREF_NOMINAL, sweep["i-sweep"], sweep["pin"]))
    table = read_table(folder / "fullscale_compliance.txt", required=["v-sweep", "current", "output"])
    figures = {"full_scale_ma": nominal * 1e3, "iref_pin_v": pin, "gain": nominal / IREF_NOMINAL}
    at = printed(folder, OPERATING)
    missing = [name for name in OPERATING if name not in at]
    if missing:
        raise MeasurementError(f"{folder}: the operating point printed no {', '.join(missing)}")
    level, reference = timing.compliance(table["output"], table["current"], at["outp_level"], COMPLIANCE_TOLERANCE)

    # upward from the loaded level, the highest outp up to which the current still holds
    order = np.argsort(table["output"])
    output, current = table["output"][order], table["current"][order]
    top = at["outp_level"]
    for volts, amperes in zip(output, current):
        if volts <= at["outp_level"]:
            continue
        if abs(amperes - reference) > COMPLIANCE_TOLERANCE * reference:
            break
        top = float(volts)
    figures |= {
        "compliance_v": level,
        "compliance_top_v": top,
        "sweep_top_v": float(output[-1]),
        "common_mode_v": at["common_mode"],
        "outp_level_v": at["outp_level"],
        "outn_level_v": at["outn_level"],
        "supply_v": at["supply"],
    }
    for current, full_scale, volts in zip(sweep["i-sweep"], sweep["full_scale"], sweep["pin"]):
        key = f"{current * 1e6:.2f}"
        figures[f"full_scale_ma_at_{key}"] = full_scale * 1e3
        figures[f"iref_pin_v_at_{key}"] = volts
    return figures


def figures_of(bench, folder):
    if bench.startswith("latch_sweep_duty"):
        return latch_figures(folder, bench)
    if bench.startswith("power_"):
        return power_figures(folder, bench)
    if bench == "fullscale_sweep":
        return fullscale_figures(folder)
    raise MeasurementError(f"unknown bench {bench}")


# area of the drawn array

def drawn_area(path):
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no layout, run make layout")
    layout = db.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise MeasurementError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise MeasurementError(f"{path}: empty top cell")
    return tops[0].name, box.width(), box.height()


# document

def completed(results):
    path = Path(results) / "completed"
    if not path.is_file():
        raise MeasurementError(f"{path}: no completed run there")


def collect(results):
    completed(results)
    found = {}
    for bench in benches():
        for corner in CORNERS:
            folder = Path(results) / "spec" / bench / corner
            if not folder.is_dir():
                raise MeasurementError(f"{folder}: no run of {bench} at {corner}")
            if bench != "fullscale_sweep" and not bench.startswith("latch"):
                extracted_array(folder)
            found[bench, corner] = figures_of(bench, folder)
    return found


def extracted_array(folder):
    path = Path(folder) / "cells.spice"
    if not path.is_file() or "* tubsteer_array, extracted by Magic" not in path.read_text():
        raise MeasurementError(f"{path}: the run did not simulate the extracted array")


def run_text(run):
    text = f"the sources of commit {run['commit']}"
    if run["changed"]:
        text += f" with uncommitted changes to {', '.join(run['changed'])}"
    return text


def document(found, run, area):
    period = {rate: 1e3 / rate for rate in RATES}
    offsets = "-1.0 to +1.0 ns, in 10 ps steps from -0.3 to +0.2 ns and 100 ps steps outside,"
    lines = [
        "<!-- generated by python/tubsteer/characterise.py (make characterise); rerun it rather than editing this file -->",
        "# Interface characterisation",
        "",
        f"Every figure here comes from one run of `make characterise` on {run_text(run)}. It ran "
        f"`signoff sim {CONFIG} {' '.join(benches())} --corner tt,ss,ff`. The decks are derived from the "
        "latch, tone and fullscale benches. The power records and the full-scale sweep simulate the schematic "
        "blocks with the extracted array, capacitance only. The latch sweep holds clock driver, input buffers, "
        "latches and bit-9 switch cells as schematics. None of these figures is from the model.",
        "",
        "## Setup and hold",
        "",
        f"Ten latches share the clock driver, as in the DAC, each behind its input buffer and driving a bit-9 switch "
        f"cell. Each data edge is moved against a rising clock edge from {offsets} measured at the pins (1 kohm source, "
        "150 ps edges), rising and falling, and every second clock edge captures a settled word in between. "
        f"An edge is captured when dp - dn holds at least {timing.DECIDED:g} of dvdd with the new sign from "
        f"{SETTLE_NS:g} ns after the clock edge to the next one, and kept when it holds the old sign. Setup is the "
        "smallest lead of the data edge for which it and every longer lead was captured, hold the smallest lag for "
        "which it and every longer lag was kept, each the worst of rising and falling data. A negative figure "
        "means that the data may change that long after (setup) or before (hold) the clock edge. Clock to gate is "
        "the latest dp/dn crossing after the clock edge of the data edges 0.5 ns or more ahead of it. An undecided "
        f"edge lies inside the window, and its latch had not settled {SETTLE_NS:g} ns after the clock edge.",
        "",
        "| Corner | Clock high (%) | Setup (ns) | Hold (ns) | Setup, rising d (ns) | Setup, falling d (ns) "
        "| Hold, rising d (ns) | Hold, falling d (ns) | Clock to gate (ns) | Undecided edges |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for duty in DUTIES:
            f = found[latch_bench(duty), corner]
            lines.append(
                f"| {corner} | {duty} | {f['setup_ns']:.2f} | {f['hold_ns']:.2f} | {f['setup_rising_ns']:.2f} "
                f"| {f['setup_falling_ns']:.2f} | {f['hold_rising_ns']:.2f} | {f['hold_falling_ns']:.2f} "
                f"| {f['clock_to_gate_ns']:.3f} | {f['undecided']} |"
            )
    same = all(
        len({tuple(round(found[latch_bench(duty), corner][name], 6) for name in ("setup_ns", "hold_ns", "clock_to_gate_ns"))
             for duty in DUTIES}) == 1
        for corner in CORNERS
    )
    if same:
        lines += ["", f"The clock duty cycle ({', '.join(str(duty) for duty in DUTIES)} % high) did not move setup, hold or "
                  "clock to gate at any corner."]
    lines += [
        "",
        "## Power and latency",
        "",
        f"The whole DAC plays codes 0 and {codes.FULL_SCALE} in turn, so every bit toggles at every clock and the "
        "dvdd figure is the most that the data can draw. The record holds "
        f"{len(POWER_CODES)} clocks, and power is averaged over the last {power_record()['count']}, "
        f"at {' and '.join(f'{rate} MS/s ({period[rate]:g} ns)' for rate in RATES)} with a 50 % clock. The reference "
        "column is the power of the supply that feeds iref. Latency is the rising clock edge at the clk pin to the "
        "50 % point of the full-scale output step (v(outn) - v(outp)) that answers the word captured at that "
        "edge, the latest over the record.",
        "",
        "| Corner | Rate (MS/s) | avdd (mW) | dvdd (mW) | Reference (mW) | Total (mW) | Latency, rising step (ns) "
        "| Latency, falling step (ns) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        for rate in RATES:
            f = found[power_bench(rate), corner]
            lines.append(
                f"| {corner} | {rate} | {f['power_avdd_mw']:.3f} | {f['power_dvdd_mw']:.3f} | {f['power_reference_mw']:.3f} "
                f"| {f['power_mw']:.3f} | {f['latency_rising_ns']:.3f} | {f['latency_falling_ns']:.3f} |"
            )
    lines += [
        "",
        "## Reference and output",
        "",
        f"The fullscale bench at code {codes.FULL_SCALE}, its reference current swept in DC from 0.5 to 1.5 times "
        f"the nominal {IREF_NOMINAL * 1e6:.2f} uA, then the outp load's sense source swept so that outp moves from "
        "above avdd to far below it. Compliance is the lowest outp level down to which the output current stays "
        "within 1 LSB of its value at the loaded level, and the top the highest level up to which it stays there, "
        "which is the top of the sweep where it reads equal to it. The common mode is the mean of outp and outn at the "
        "operating point, which the total current fixes whatever the code.",
        "",
        "| Corner | avdd (V) | iref pin (V) | Full scale (mA) | Full scale over iref | outp at full scale (V) "
        "| Common mode (V) | Compliance, low (V) | Compliance, top (V) | Sweep top (V) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        f = found["fullscale_sweep", corner]
        lines.append(
            f"| {corner} | {f['supply_v']:.3f} | {f['iref_pin_v']:.4f} | {f['full_scale_ma']:.4f} | {f['gain']:.3f} "
            f"| {f['outp_level_v']:.4f} | {f['common_mode_v']:.4f} | {f['compliance_v']:.3f} | {f['compliance_top_v']:.3f} "
            f"| {f['sweep_top_v']:.3f} |"
        )
    steps = sorted({key.removeprefix("full_scale_ma_at_") for key in found["fullscale_sweep", "tt"] if key.startswith("full_scale_ma_at_")}, key=float)
    lines += [
        "",
        "Full scale and the iref pin voltage against the reference current:",
        "",
        "| iref (uA) | " + " | ".join(f"Full scale {corner} (mA) | iref pin {corner} (V)" for corner in CORNERS) + " |",
        "|---" * (1 + 2 * len(CORNERS)) + "|",
    ]
    for step in steps:
        cells = []
        for corner in CORNERS:
            f = found["fullscale_sweep", corner]
            cells += [f"{f[f'full_scale_ma_at_{step}']:.4f}", f"{f[f'iref_pin_v_at_{step}']:.4f}"]
        lines.append(f"| {step} | " + " | ".join(cells) + " |")
    name, width, height = area
    lines += [
        "",
        "## Area",
        "",
        f"The bounding box of the drawn {name} (`make layout`, {GDS}), the unit array with its dummy ring, "
        "bit-line trunks and vss buses. The other blocks are not drawn.",
        "",
        "| Cell | Width (um) | Height (um) | Area (mm2) |",
        "|---|---|---|---|",
        f"| {name} | {width:.1f} | {height:.1f} | {width * height * 1e-6:.4f} |",
        "",
    ]
    return "\n".join(lines)


def summary(results, out):
    path = ROOT / FOLDER / "sources.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: no record of the sources, run make characterise")
    run = json.loads(path.read_text())
    if sources()["digest"] != run["digest"]:
        raise MeasurementError(f"the sources changed since the decks were written from commit {run['commit']}")
    text = document(collect(results), run, drawn_area(ROOT / GDS))
    print("\n".join(line for line in text.splitlines() if line.startswith("|")))
    Path(out).write_text(text)


def main(arguments):
    if arguments == ["decks"]:
        write_decks(ROOT / FOLDER)
    elif arguments == ["benches"]:
        print(" ".join(benches()))
    elif len(arguments) == 3 and arguments[0] == "post":
        for name, value in figures_of(arguments[1], arguments[2]).items():
            print(f"{name} = {value:.6g}")
    elif len(arguments) == 3 and arguments[0] == "summary":
        summary(arguments[1], arguments[2])
    else:
        sys.exit(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasurementError, RuntimeError, ValueError) as error:
        sys.exit(f"tubsteer.characterise: {error}")
