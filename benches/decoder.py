"""Decoder bench: every code and the tone through the decoder into the ideal model, and the reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import numpy as np  # noqa: E402

from tubsteer import codes, model  # noqa: E402

DECODER = ROOT / "rtl" / "tubsteer_decoder.sv"
BENCH = ROOT / "rtl" / "tubsteer_decoder_tb.sv"
RESET_BENCH = ROOT / "rtl" / "tubsteer_decoder_reset_tb.sv"

FULL_SCALE_A = 1.25e-3
SUPPLY = 3.3
R_LOAD = 100.0
C_LOAD = 2e-12
DELAY = 100e-12
EDGE = 20e-12
# the ideal model settles to within 1e-8 V (a twenty-thousandth of an LSB) before it is read
TOLERANCE_LSB = 1e-3


class BenchError(Exception):
    pass


def code_order():
    # each code next to its complement, so every input bit and every source moves both ways
    order = []
    for code in range((codes.FULL_SCALE + 1) // 2):
        order += [code, codes.FULL_SCALE - code]
    return order + codes.tone_codes()


def write_inputs(folder):
    lsb = FULL_SCALE_A / codes.FULL_SCALE
    current = np.array(codes.WEIGHT_LIST, dtype=float) * lsb
    count = len(current)
    timing = {"delay": np.full(count, DELAY), "delay_slope": np.zeros(count), "rise": np.full(count, EDGE), "fall": np.full(count, EDGE)}
    load = {"supply": SUPPLY, "r_load": R_LOAD, "c_load": C_LOAD}
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, current, np.zeros(count), timing, load)
    record = folder / "codes.txt"
    # outn - outp settles at R (2 code - 1023) I_lsb, so one code step moves it by 2 R I_lsb
    record.write_text("".join(f"{code} {codes.source_mask(code)} {code - codes.FULL_SCALE / 2}\n" for code in code_order()))
    return parameters, record, 2 * R_LOAD * lsb


def run(folder, name, top, sources, arguments=()):
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or "sorry" in compiled.stderr:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"iverilog refused {top}; see {log}")
    result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, cwd=folder)
    log.write_text(compiled.stderr + result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"FATAL|ERROR", result.stdout + result.stderr):
        raise BenchError(f"{top} did not finish cleanly (exit {result.returncode}); see {log}")
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"no single line '{name} = ...' in the output")
    try:
        return float(found[0])
    except ValueError as error:
        raise BenchError(f"unreadable {name}: {found[0]}") from error


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decoder_bench")
    folder.mkdir(parents=True, exist_ok=True)

    parameters, record, lsb_volts = write_inputs(folder)
    output = run(folder, "codes", "tubsteer_decoder_tb", [model.SOURCES[0], BENCH, DECODER],
                 [f"+parameters={parameters}", f"+codes={record}", f"+lsb={lsb_volts:.9e}", f"+tolerance={TOLERANCE_LSB}"])
    reset = run(folder, "reset", "tubsteer_decoder_reset_tb", [RESET_BENCH, DECODER])

    checked = int(figure(output, "codes"))
    if checked != len(code_order()):
        raise BenchError(f"the bench read {checked} codes, not {len(code_order())}")
    code_failures = int(figure(output, "code_failures"))
    level_failures = int(figure(output, "level_failures"))
    if int(figure(output, "failures")) != code_failures + level_failures:
        raise BenchError("the bench's failure count does not add up")
    reset_failures = int(figure(reset, "reset_failures"))
    unknown = int(figure(reset, "unknown_outputs"))

    print(f"codes = {checked}")
    print(f"code_failures = {code_failures}")
    print(f"level_failures = {level_failures}")
    print(f"level_error_lsb = {figure(output, 'level_error_lsb'):.3e}")
    print(f"reset_failures = {reset_failures}")
    print(f"failures = {code_failures + level_failures + reset_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"decoder bench: {error}", file=sys.stderr)
        sys.exit(1)
