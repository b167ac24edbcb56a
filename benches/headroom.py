"""Headroom bench: saturation margins at full scale and the capacitance of node com, or the margins alone at a trim code."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from tubsteer import codes, headroom, spice, trim  # noqa: E402
from tubsteer.waveform import MeasurementError  # noqa: E402


def main(code):
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = spice.environment("SIGNOFF_HEADER")
    cells = spice.environment("SIGNOFF_NETLIST")

    # the com capacitance does not move with the trim, so a trimmed run takes the margins alone
    com = code == 0
    body = (ROOT / "benches" / "headroom.sp").read_text()
    title, rest = body.split("\n", 1)
    circuit = spice.without_cells((ROOT / "benches" / "static_circuit.spice").read_text())
    rest = rest.replace(".include benches/static_circuit.spice\n", trim.with_trim(circuit, code))
    listed = headroom.devices(Path(cells).read_text())
    if com:
        rest = rest.replace(".control\n", headroom.probes() + ".control\n", 1)
    text = spice.deck(f"{title}\n{rest}", header, cells) + headroom.control_lines(listed, com) + ".endc\n.end\n"
    output = spice.run(folder, "headroom", text)
    margins, capacitance = headroom.read(output, listed, com)

    for name, value in headroom.cell_figures(output).items():
        print(f"t7_{name} = {value:.3f}")
    label, value = headroom.worst(margins)
    print(f"margin_mv = {value * 1e3:.2f}")
    print(f"least margin: {label}", file=sys.stderr)
    for group, group_value in sorted(headroom.group_worst(margins).items()):
        print(f"margin_mv_{group.replace(' ', '_')} = {group_value * 1e3:.2f}")
    if not com:
        return

    # com seen by a 150 ps transition (1 GHz), over the cell's weight; at 100 MHz the
    # bit line still shows through the bit-line cascode's output impedance
    for source in headroom.by_weight():
        weight = codes.WEIGHTS[source]
        low, high = capacitance[source]
        print(f"com_ff_per_unit_w{weight} = {high / weight * 1e15:.3f}")
        print(f"com_ff_per_unit_100mhz_w{weight} = {low / weight * 1e15:.3f}")

    # the row holds the cells of weight 8 and up, as it held bits 3 to 9 of the binary
    # design; the unary cells alone and every weight are printed beside it
    heavy = [source for source in headroom.COM_SOURCES if codes.WEIGHTS[source] >= 8]
    print(f"com_spread = {headroom.spread(headroom.per_unit(capacitance, heavy)):.4f}")
    print(f"com_spread_unary = {headroom.spread(headroom.per_unit(capacitance, headroom.unary())):.4f}")
    print(f"com_spread_weights = {headroom.spread(headroom.per_unit(capacitance)):.4f}")


if __name__ == "__main__":
    if len(sys.argv) > 2:
        sys.exit("usage: python3 benches/headroom.py [TRIM_CODE]")
    try:
        main(int(sys.argv[1]) if len(sys.argv) == 2 else 0)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
