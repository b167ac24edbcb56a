"""Runs the decoder through the stock OpenROAD flow (sky130hd) and prints its slack and routing figures."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "tubsteer_decoder"
CONFIG = ROOT / "flow" / "decoder" / "config.mk"
STA = ROOT / "flow" / "decoder" / "sta.tcl"
METALS = (68, 69, 70, 71, 72)
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"${name} is not set")
    return value


def last_figure(text, pattern, source):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {pattern!r} in {source}")
    return float(found[-1])


def liberty_files(library_folder):
    """The Liberty file of each corner, as config.mk gives it to the flow."""
    text = CONFIG.read_text()
    files = {}
    for corner in CORNERS:
        found = re.findall(rf"^export {corner.upper()}_LIB_FILES = \$\(LIB_DIR\)/(\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"{CONFIG} must name one {corner.upper()}_LIB_FILES in $(LIB_DIR)")
        files[corner] = library_folder / found[0]
        if not files[corner].exists():
            raise FlowError(f"{files[corner]} is missing")
    return files


def run_flow(out, flow_home):
    log = out / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}", f"DECODER_ROOT={ROOT}", "finish"]
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow failed (exit {result.returncode}); see {log}")


def relabel(source, target):
    """Writes the routed GDS with its bus labels as the core names the nets (d[3] becomes d3).

    The stream holds the port rectangles only on the pin purpose (16), which extraction does
    not read, so a label would sit on no metal; they are copied to the drawing purpose (20).
    """
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    if len(layout.top_cells()) != 1 or top.name != DESIGN:
        raise FlowError(f"{source} must hold the one top cell {DESIGN}")
    for metal in METALS:
        pins = layout.find_layer(metal, 16)
        if pins is not None:
            top.shapes(layout.layer(metal, 20)).insert(top.shapes(pins))
    renamed = 0
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            match = re.fullmatch(r"([dtb])\[(\d+)\]", shape.text_string)
            if match:
                shape.text_string = f"{match.group(1)}{match.group(2)}"
                renamed += 1
    if renamed != 31:
        raise FlowError(f"{source} holds {renamed} bus labels, not the 31 of d, t and b")
    layout.write(str(target))


def routing_violations(logs):
    route_log = logs / "5_2_route.log"
    if not route_log.exists():
        raise FlowError(f"{route_log} is missing")
    return int(last_figure(route_log.read_text(), r"Number of violations = (\d+)", route_log))


def corner_slack(out, results, corner, library):
    log = out / f"sta_{corner}.log"
    env = os.environ | {"RESULTS": str(results), "LIBERTY": str(library), "DECODER_ROOT": str(ROOT)}
    with open(log, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(STA)],
                                stdout=stream, stderr=subprocess.STDOUT, env=env)
    text = log.read_text()
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} failed (exit {result.returncode}); see {log}")
    if re.search(r"^(Warning|Error)|\[(ERROR|WARNING) ", text, re.M):
        raise FlowError(f"OpenSTA at {corner} reported a problem with the constraints; see {log}")
    setup = last_figure(text, r"setup_slack = (-?[\d.]+)", log)
    hold = last_figure(text, r"hold_slack = (-?[\d.]+)", log)
    return setup, hold


def main(out):
    flow_home = environment("FLOW_HOME")
    liberty = liberty_files(Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    out.mkdir(parents=True, exist_ok=True)
    for stale in ("results", "logs", "reports", "objects"):
        shutil.rmtree(out / stale, ignore_errors=True)

    run_flow(out, flow_home)
    results = out / "results" / "sky130hd" / DESIGN / "base"
    logs = out / "logs" / "sky130hd" / DESIGN / "base"
    for name in ("6_final.gds", "6_final.v", "6_final.odb", "6_final.spef"):
        if not (results / name).exists():
            raise FlowError(f"the flow wrote no {name}")
    relabel(results / "6_final.gds", out / f"{DESIGN}.gds")
    shutil.copy(results / "6_final.v", out / f"{DESIGN}.v")

    figures = {}
    for corner, library in liberty.items():
        setup, hold = corner_slack(out, results, corner, library)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    figures["routing_violations"] = routing_violations(logs)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["flow_cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 flow/decoder.py OUTPUT_FOLDER")
    try:
        main(Path(sys.argv[1]).resolve())
    except (FlowError, OSError, ValueError) as error:
        print(f"decoder flow: {error}", file=sys.stderr)
        sys.exit(1)
