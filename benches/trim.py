"""Trim search: full scale at every trim code with the reference 10 % low, nominal and 10 % high."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tubsteer import spice, trim  # noqa: E402
from tubsteer.waveform import MeasurementError  # noqa: E402

FIXED = "xtrim avdd 0 iref 0 0 0 0 0 iref_core tubsteer_trim\n"
SWEPT = "xtrim avdd 0 iref trim0 trim1 trim2 trim3 trim4 iref_core tubsteer_trim\n"


def control():
    low, high = (trim.REFERENCE * trim.REFERENCE_SCALES[name] for name in ("low", "high"))
    increment = (high - low) / 2
    # the outer sweep stops half an increment past the top, so rounding cannot drop it
    return (".control\n"
            "optran 1 100 1 100n 100u 0\n"
            "op\n"
            f"dc vcode {trim.CODES[0]} {trim.CODES[-1]} 1 iref {low:.6e} {high + increment / 2:.6e} {increment:.6e}\n"
            "let full_scale = i(vsensep) + i(vsensen)\n"
            "set wr_singlescale\n"
            "wrdata trim.txt full_scale\n"
            ".endc\n.end\n")


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = spice.environment("SIGNOFF_HEADER")
    cells = spice.environment("SIGNOFF_NETLIST")

    text = (ROOT / "benches" / "fullscale.sp").read_text()
    title, rest = text.split("\n", 1)
    circuit = rest.split(".control\n", 1)[0]
    if circuit.count(FIXED) != 1:
        raise MeasurementError("benches/fullscale.sp does not hold the trim block at code 0 exactly once")
    circuit = circuit.replace(FIXED, SWEPT) + trim.sweep_sources()
    title = "Tubsteer trim search, full scale at every trim code and three reference currents"
    spice.run(folder, "trim", spice.deck(f"{title}\n{circuit}", header, cells) + control())
    sweeps = trim.read_sweeps(folder / "trim.txt")

    for name in ("low", "nominal", "high"):
        for code, value in zip(trim.CODES, sweeps[name]):
            print(f"reference {name} code {code:+d}: {value * 1e3:.6f} mA", file=sys.stderr)
    for name, value in trim.figures(sweeps).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    if len(sys.argv) != 1:
        sys.exit("usage: python3 benches/trim.py")
    try:
        main()
    except (MeasurementError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
