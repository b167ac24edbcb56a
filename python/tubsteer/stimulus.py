"""Clock and latch-input sources of the testbenches."""

import json
import sys
from pathlib import Path

from tubsteer import codes

PERIOD_NS = 10.0
FIRST_EDGE_NS = 5.0
EDGE_NS = 0.15
DATA_DELAY_NS = 1.0
DUTY = 0.5
SOURCES = codes.SOURCES
HOST_BITS = [f"d{bit}" for bit in range(codes.BITS)]
RESET_RELEASE_NS = 2.5
RESET_CODE = 512


def edge_time(index, period_ns=PERIOD_NS):
    """Rising edge index of clk, where the host's word is registered."""
    return FIRST_EDGE_NS + index * period_ns


def launch_time(index, period_ns=PERIOD_NS, duty=DUTY):
    """Falling edge after rising edge index, where the analog latches take the word."""
    return edge_time(index, period_ns) + duty * period_ns


def host_record(host_codes, reset=None, duty=DUTY):
    """A record played on the d pins of the whole DAC, with its output codes.

    reset = (edge, periods) pulls rst_n low 1 ns after rising edge `edge` for `periods`
    clocks. The register holds code 512 from then until the first rising edge after rst_n
    returns, so the launches from `edge` to `edge + periods` show 512.
    """
    output = list(host_codes)
    if reset is not None:
        edge, periods = reset
        if edge < 1 or edge + periods + 1 >= len(host_codes):
            raise ValueError("the reset must lie inside the record, with one clock after it")
        for index in range(edge, edge + periods + 1):
            output[index] = RESET_CODE
    record = {"codes": output, "host_codes": list(host_codes), "first": 1, "count": None, "duty": duty}
    if reset is not None:
        record["reset"] = list(reset)
    return record


def records():
    tone = codes.tone_codes()
    function = codes.function_codes() + [codes.FULL_SCALE] * 5
    reset = (len(codes.function_codes()), 2)
    return {
        "function": host_record(function, reset),
        "function_duty45": host_record(function, reset, duty=0.45),
        "midscale": host_record(codes.midscale_codes()),
        "midscale_duty45": host_record(codes.midscale_codes(), duty=0.45),
        "tone": {"codes": tone, "first": len(tone) - 128, "count": 128},
        "steps": {"codes": codes.step_codes(), "first": 1, "count": None},
    }


def source_points(code_list, index, period_ns=PERIOD_NS):
    """PWL corner points (ns, 0 or 1) of the latch input of source index.

    The word of code i reaches the latch inputs 1 ns after rising edge i, as the decoder's
    flip-flops give it, and is taken at the falling edge that follows; code 0 holds from
    time zero so the operating point sees it.
    """
    levels = [codes.source_levels(code)[index] for code in code_list]
    level = levels[0]
    points = [(0.0, level)]
    for clock in range(1, len(code_list)):
        new = levels[clock]
        if new == level:
            continue
        middle = edge_time(clock, period_ns) + DATA_DELAY_NS
        points.append((middle - EDGE_NS / 2, level))
        points.append((middle + EDGE_NS / 2, new))
        level = new
    return points


def host_points(host_codes, bit, period_ns=PERIOD_NS):
    """PWL corner points of pin d<bit>: the word of clock i changes 1 ns after rising edge
    i - 1, as the host's flip-flops give it, and is registered at rising edge i."""
    levels = [(code >> bit) & 1 for code in host_codes]
    level = levels[0]
    points = [(0.0, level)]
    for clock in range(1, len(host_codes)):
        if levels[clock] == level:
            continue
        middle = edge_time(clock - 1, period_ns) + DATA_DELAY_NS
        points.append((middle - EDGE_NS / 2, level))
        points.append((middle + EDGE_NS / 2, levels[clock]))
        level = levels[clock]
    return points


def reset_points(reset=None, period_ns=PERIOD_NS):
    """PWL corner points of rst_n: low through the operating point, released before the
    first rising edge, and low again for the record's reset case."""
    points = [(0.0, 0), (RESET_RELEASE_NS - EDGE_NS / 2, 0), (RESET_RELEASE_NS + EDGE_NS / 2, 1)]
    if reset is not None:
        edge, periods = reset
        for time_ns, level in ((edge_time(edge, period_ns), 0), (edge_time(edge + periods, period_ns), 1)):
            middle = time_ns + DATA_DELAY_NS
            points.append((middle - EDGE_NS / 2, 1 - level))
            points.append((middle + EDGE_NS / 2, level))
    return points


def pwl_line(name, node, points):
    fields = []
    for time_ns, level in points:
        value = "{vdd}" if level else "0"
        fields.append(f"{time_ns:.4f}n {value}")
    body = []
    line = f"{name} {node} 0 pwl("
    for field in fields:
        if len(line) + len(field) > 100:
            body.append(line)
            line = "+"
        line += " " + field if not line.endswith("(") else field
    body.append(line + ")")
    return "\n".join(body)


def stop_time(code_list, period_ns=PERIOD_NS, duty=DUTY):
    return launch_time(len(code_list), period_ns, duty)


def deck_text(name, record, period_ns=PERIOD_NS):
    code_list = record["codes"]
    duty = record.get("duty", DUTY)
    lines = [
        f"* {name} record: {len(code_list)} clocks at {period_ns:g} ns, clk {duty * 100:g} % high",
        "* generated by python/tubsteer/stimulus.py; edit that, not this file",
        "",
        "* clock, first rising edge (50 %) at 5 ns",
    ]
    delay = FIRST_EDGE_NS - EDGE_NS / 2
    high = duty * period_ns - EDGE_NS
    lines.append(f"vclk clk_src 0 pulse(0 {{vdd}} {delay:.4f}n {EDGE_NS}n {EDGE_NS}n {high:.4f}n {period_ns}n)")
    lines.append("")
    host = "host_codes" in record
    if host:
        lines.append("* host word on d9 to d0, changing 1 ns after each rising edge and registered at the next")
        for bit, name in enumerate(HOST_BITS):
            lines.append(pwl_line(f"v{name}", f"{name}_src", host_points(record["host_codes"], bit, period_ns)))
        lines.append("")
        lines.append("* rst_n holds the decoder's registers through the operating point")
        if "reset" in record:
            edge, periods = record["reset"]
            lines.append(f"* and again for {periods} clocks from 1 ns after rising edge {edge}, with clk running")
        lines.append(pwl_line("vrst_n", "rst_n_src", reset_points(record.get("reset"), period_ns)))
    else:
        lines.append("* thermometer and binary latch inputs, changing 1 ns after each rising edge")
        for index, source in enumerate(SOURCES):
            lines.append(pwl_line(f"v{source}", f"{source}_src", source_points(code_list, index, period_ns)))
    lines.append("")
    lines.append("* the latches start holding the first code, because an arbitrary word at the operating")
    lines.append("* point would step the output at the first edge and kick vbn. clk starts low, when each")
    lines.append("* master holds and its slave follows it, so the master's nodes are set as well")
    prefix = "xdut.xcore" if host else "xdut"
    for source, level in zip(SOURCES, codes.source_levels(code_list[0])):
        high_node, low_node = ("{vdd}", "0") if level else ("0", "{vdd}")
        latch = f"{prefix}.xlatch_{source}"
        lines.append(f".nodeset v({latch}.x)={high_node} v({latch}.m)={high_node} v({latch}.mb)={low_node} "
                     f"v({latch}.q)={high_node} v({latch}.qb)={low_node}")
    return "\n".join(lines) + "\n"


def static_deck_text(masks):
    lines = [
        f"* static record: {len(masks)} DC steps, all sources off, each source alone and the check codes",
        "* generated by python/tubsteer/stimulus.py; edit that, not this file",
        "",
        "* switch gates from the rails, at sweep step i the sources on are mask i of static.json",
    ]
    for index, source in enumerate(SOURCES):
        pairs = [f"{step},{(mask >> index) & 1}" for step, mask in enumerate(masks)]
        lines.append(f"bdp_{source} dp_{source} 0 v = {{vdd}} * pwl(v(index), {', '.join(pairs)})")
        lines.append(f"bdn_{source} dn_{source} 0 v = {{vdd}} - v(dp_{source})")
    return "\n".join(lines) + "\n"


def gray_order():
    """Code driven at sweep step i of the full static sweep: i xor (i >> 1)."""
    return [step ^ (step >> 1) for step in range(codes.FULL_SCALE + 1)]


def sweep_deck_text(order):
    lines = [
        f"* static sweep record: {len(order)} DC steps, every code in Gray order",
        "* generated by python/tubsteer/stimulus.py; edit that, not this file",
        "",
    ]
    levels = [codes.source_levels(code) for code in order]
    for index, source in enumerate(SOURCES):
        pairs = [f"{step},{level[index]}" for step, level in enumerate(levels)]
        body = f"bdp_{source} dp_{source} 0 v = {{vdd}} * pwl(v(index), {', '.join(pairs)})"
        wrapped = []
        while len(body) > 100:
            cut = body.rfind(", ", 0, 100) + 1
            wrapped.append(body[:cut])
            body = "+" + body[cut:]
        lines.append("\n".join(wrapped + [body]))
        lines.append(f"bdn_{source} dn_{source} 0 v = {{vdd}} - v(dp_{source})")
    return "\n".join(lines) + "\n"


def description(record, period_ns=PERIOD_NS):
    code_list = record["codes"]
    duty = record.get("duty", DUTY)
    return {
        "generator": "python/tubsteer/stimulus.py",
        "period_ns": period_ns,
        "duty": duty,
        "t0_ns": launch_time(0, period_ns, duty),
        "host_t0_ns": edge_time(0, period_ns),
        "first": record["first"],
        "count": record["count"],
        "stop_ns": stop_time(code_list, period_ns, duty),
        "codes": code_list,
    } | {key: record[key] for key in ("host_codes", "reset") if key in record}


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, record in records().items():
        (folder / f"{name}.sp").write_text(deck_text(name, record))
        (folder / f"{name}.json").write_text(json.dumps(description(record), indent=1) + "\n")
    masks = codes.superposition_masks()
    (folder / "static.sp").write_text(static_deck_text(masks))
    (folder / "static.json").write_text(json.dumps({
        "generator": "python/tubsteer/stimulus.py",
        "sources": codes.SOURCES,
        "weights": codes.WEIGHT_LIST,
        "masks": masks,
    }, indent=1) + "\n")
    order = gray_order()
    (folder / "static_sweep.sp").write_text(sweep_deck_text(order))
    (folder / "static_sweep.json").write_text(json.dumps({"generator": "python/tubsteer/stimulus.py", "codes": order}) + "\n")


def load(path, required=("period_ns", "t0_ns", "first", "stop_ns", "codes")):
    """Read a record description; raises when it is missing or incomplete."""
    from tubsteer.waveform import MeasurementError

    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such stimulus description")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: {error}") from error
    for key in required:
        if key not in data:
            raise MeasurementError(f"{path}: missing {key}")
    return data


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m tubsteer.stimulus FOLDER")
    write_all(sys.argv[1])
