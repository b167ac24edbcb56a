"""Netlist variants derived from the hand-written cells.

`python3 -m tubsteer.netlist nocrr OUT` writes the whole DAC with the CRR
capacitors of every switch cell removed (subcircuits tubsteer_nocrr and
tubsteer_switch_nocrr), for the comparison tone run, and `switch_nocrr OUT`
writes tubsteer_switch_nocrr alone, for the switch-cell bench. The devices removed are
the switch cell's instances whose names start with CRR_PREFIX; the variant is
refused when there are none, so a renamed capacitor can't pass unnoticed.
"""

import re
import sys
from pathlib import Path

CELLS = Path(__file__).resolve().parent.parent.parent / "cells"
CRR_PREFIX = "xcap"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def without_crr(switch_text):
    kept = []
    removed = 0
    for line in switch_text.splitlines():
        if line.lower().startswith(CRR_PREFIX):
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise ValueError(f"no CRR capacitor ({CRR_PREFIX}*) found in tubsteer_switch")
    text = "\n".join(kept) + "\n"
    text = re.sub(r"^(\.subckt\s+)tubsteer_switch\b", r"\1tubsteer_switch_nocrr", text, flags=re.M | re.I)
    return re.sub(r"^(\.ends\s+)tubsteer_switch\b", r"\1tubsteer_switch_nocrr", text, flags=re.M | re.I)


def nocrr(cells=CELLS):
    switch = subcircuit((cells / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    top = subcircuit((cells / "tubsteer.spice").read_text(), "tubsteer")
    instances = len(re.findall(r"\btubsteer_switch\b", top))
    if instances != 10:
        raise ValueError(f"expected ten switch cells in tubsteer, found {instances}")
    top = re.sub(r"\btubsteer_switch\b", "tubsteer_switch_nocrr", top)
    top = re.sub(r"^(\.subckt\s+)tubsteer\b", r"\1tubsteer_nocrr", top, flags=re.M)
    top = re.sub(r"^(\.ends\s+)tubsteer\b", r"\1tubsteer_nocrr", top, flags=re.M)
    header = "* Tubsteer with the CRR capacitors removed; written by python/tubsteer/netlist.py\n\n"
    return header + without_crr(switch) + "\n" + top


def switch_nocrr(cells=CELLS):
    switch = subcircuit((cells / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    header = "* tubsteer_switch with its CRR capacitors removed; written by python/tubsteer/netlist.py\n\n"
    return header + without_crr(switch)


if __name__ == "__main__":
    variants = {"nocrr": nocrr, "switch_nocrr": switch_nocrr}
    if len(sys.argv) != 3 or sys.argv[1] not in variants:
        sys.exit("usage: python3 -m tubsteer.netlist nocrr|switch_nocrr OUT")
    out = Path(sys.argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(variants[sys.argv[1]]())
