"""Timing table of the model notes: one markdown row per cell (t0 to t14, b0 to b5) with
its delay, imbalance term, time constants and the three residuals of the timing fit, read
from the figures that the model bench printed (its command.log). A cell or figure missing
from the log, or one that does not parse, stops it.
"""

import sys
from pathlib import Path

from tubsteer import codes, model
from tubsteer.measure import MeasurementError

FIGURES = (
    ("delay_ps", "Delay t0 (ps)", 1),
    ("imbalance_ps", "Imbalance term (ps)", 2),
    ("rise_ps", "tau rise (ps)", 1),
    ("fall_ps", "tau fall (ps)", 1),
    ("area_residual_ps", "Area residual (ps)", 2),
    ("charge_residual_ps", "Charge residual (ps)", 2),
    ("waveform_residual_pct", "Waveform residual (%)", 2),
)


def timing_table(log_text):
    names = [f"{cell}_{name}" for cell in codes.SOURCES for name, _, _ in FIGURES]
    figures = model.printed(log_text, names)
    lines = ["| Cell | " + " | ".join(label for _, label, _ in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for cell in codes.SOURCES:
        cells = [f"{figures[f'{cell}_{name}']:.{digits}f}" for name, _, digits in FIGURES]
        lines.append(f"| {cell} | " + " | ".join(cells) + " |")
    return lines


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m tubsteer.model_notes COMMAND_LOG")
    try:
        print("\n".join(timing_table(Path(argv[0]).read_text())))
    except (MeasurementError, OSError) as error:
        sys.exit(f"model_notes: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
