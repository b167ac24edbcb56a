"""Netlist variants derived from the hand-written cells.

`python3 -m tubsteer.netlist nocrr OUT` writes the whole DAC with the CRR
capacitors of every switch cell removed (subcircuits tubsteer_core_nocrr and
tubsteer_switch_nocrr), for the comparison tone run, and `switch_nocrr OUT`
writes tubsteer_switch_nocrr alone, for the switch-cell bench. The devices removed are
the switch cell's instances whose names start with CRR_PREFIX; the variant is
refused when there are none, so a renamed capacitor can't pass unnoticed.

`python3 -m tubsteer.netlist metered OUT` writes the whole DAC with a 0 V source
in series with each output of each switch cell (subcircuit tubsteer_metered),
so a transient gives every bit's current on both sides.
"""

import re
import sys
from pathlib import Path

from tubsteer.codes import SOURCES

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
    top = subcircuit((cells / "tubsteer_core.spice").read_text(), "tubsteer_core")
    instances = len(re.findall(r"\btubsteer_switch\b", top))
    if instances != len(SOURCES):
        raise ValueError(f"expected {len(SOURCES)} switch cells in tubsteer_core, found {instances}")
    top = re.sub(r"\btubsteer_switch\b", "tubsteer_switch_nocrr", top)
    top = re.sub(r"^(\.subckt\s+)tubsteer_core\b", r"\1tubsteer_core_nocrr", top, flags=re.M)
    top = re.sub(r"^(\.ends\s+)tubsteer_core\b", r"\1tubsteer_core_nocrr", top, flags=re.M)
    header = "* Tubsteer core with the CRR capacitors removed; written by python/tubsteer/netlist.py\n\n"
    return header + without_crr(switch) + "\n" + top


SWITCH_LINE = re.compile(r"^(xswitch(\d+)\s+.*?\s)outp\s+outn(\s+tubsteer_switch(?:_nocrr)?\b.*)$", re.I)


def metered(cells=CELLS, crr=True):
    if crr:
        switch, top, name = "", subcircuit((cells / "tubsteer.spice").read_text(), "tubsteer"), "tubsteer"
    else:
        text = nocrr(cells)
        switch, top, name = subcircuit(text, "tubsteer_switch_nocrr"), subcircuit(text, "tubsteer_nocrr"), "tubsteer_nocrr"
    lines = []
    bits = []
    for line in top.splitlines():
        match = SWITCH_LINE.match(line)
        if match:
            bit = int(match.group(2))
            bits.append(bit)
            lines.append(f"{match.group(1)}outp{bit} outn{bit}{match.group(3)}")
            lines.append(f"vmeter_p{bit} outp outp{bit} 0")
            lines.append(f"vmeter_n{bit} outn outn{bit} 0")
        else:
            lines.append(line)
    if sorted(bits) != list(range(10)):
        raise ValueError(f"expected switch cells xswitch0 to xswitch9 on outp and outn, found {sorted(bits)}")
    text = "\n".join(lines) + "\n"
    text = re.sub(rf"^(\.subckt\s+){name}\b", r"\1tubsteer_metered", text, flags=re.M)
    text = re.sub(rf"^(\.ends\s+){name}\b", r"\1tubsteer_metered", text, flags=re.M)
    header = "* Tubsteer with each switch output metered; written by python/tubsteer/netlist.py\n\n"
    return header + (switch + "\n" if switch else "") + text


def switch_nocrr(cells=CELLS):
    switch = subcircuit((cells / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    header = "* tubsteer_switch with its CRR capacitors removed; written by python/tubsteer/netlist.py\n\n"
    return header + without_crr(switch)


VARIANTS = {"nocrr": nocrr, "switch_nocrr": switch_nocrr, "metered": metered}

if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in VARIANTS:
        sys.exit("usage: python3 -m tubsteer.netlist nocrr|switch_nocrr|metered OUT")
    out = Path(sys.argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(VARIANTS[sys.argv[1]]())
