"""Netlist variants derived from the hand-written cells."""

import re
import sys
from pathlib import Path

from tubsteer import codes

CELLS = Path(__file__).resolve().parent.parent.parent / "cells"
CORE = "tubsteer_core"
TOP = "tubsteer"
CRR_PREFIX = "xcap"


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return match.group(0)


def renamed(text, old, new):
    text = re.sub(rf"^(\.subckt\s+){old}\b", rf"\g<1>{new}", text, flags=re.M | re.I)
    return re.sub(rf"^(\.ends\s+){old}\b", rf"\g<1>{new}", text, flags=re.M | re.I)


def without_crr(switch_text):
    # a renamed capacitor must not pass unnoticed, so a cell without one is refused
    kept = []
    removed = 0
    for line in switch_text.splitlines():
        if line.lower().startswith(CRR_PREFIX):
            removed += 1
            continue
        kept.append(line)
    if removed == 0:
        raise ValueError(f"no CRR capacitor ({CRR_PREFIX}*) found in tubsteer_switch")
    return renamed("\n".join(kept) + "\n", "tubsteer_switch", "tubsteer_switch_nocrr")


def core(cells=CELLS):
    return subcircuit((cells / f"{CORE}.spice").read_text(), CORE)


def nocrr(cells=CELLS):
    switch = subcircuit((cells / "tubsteer_switch.spice").read_text(), "tubsteer_switch")
    top = core(cells)
    instances = len(re.findall(r"\btubsteer_switch\b", top))
    if instances != len(codes.SOURCES):
        raise ValueError(f"expected {len(codes.SOURCES)} switch cells in {CORE}, found {instances}")
    top = renamed(re.sub(r"\btubsteer_switch\b", "tubsteer_switch_nocrr", top), CORE, f"{CORE}_nocrr")
    whole = subcircuit((cells / f"{TOP}.spice").read_text(), TOP)
    if len(re.findall(rf"\b{CORE}\b", whole)) != 1:
        raise ValueError(f"expected one {CORE} in {TOP}")
    whole = renamed(re.sub(rf"\b{CORE}\b", f"{CORE}_nocrr", whole), TOP, f"{TOP}_nocrr")
    header = f"* {CORE} and {TOP} with the CRR capacitors removed; written by python/tubsteer/netlist.py\n\n"
    return header + without_crr(switch) + "\n" + top + "\n" + whole


SWITCH_LINE = re.compile(r"^(xswitch_(\w+)\s+.*?\s)outp\s+outn(\s+tubsteer_switch(?:_nocrr)?\b.*)$", re.I)


def metered(cells=CELLS, crr=True):
    """The core with a 0 V source in series with each output of each switch cell."""
    if crr:
        switch, top, name = "", core(cells), CORE
    else:
        text = nocrr(cells)
        switch, top, name = subcircuit(text, "tubsteer_switch_nocrr"), subcircuit(text, f"{CORE}_nocrr"), f"{CORE}_nocrr"
    lines = []
    found = []
    for line in top.splitlines():
        match = SWITCH_LINE.match(line)
        if match:
            source = match.group(2).lower()
            found.append(source)
            lines.append(f"{match.group(1)}outp_{source} outn_{source}{match.group(3)}")
            lines.append(f"vmeter_p_{source} outp outp_{source} 0")
            lines.append(f"vmeter_n_{source} outn outn_{source} 0")
        else:
            lines.append(line)
    if sorted(found) != sorted(codes.SOURCES):
        raise ValueError(f"expected switch cells xswitch_t0 to xswitch_b5 on outp and outn, found {found}")
    text = renamed("\n".join(lines) + "\n", name, "tubsteer_metered")
    header = f"* {CORE} with each switch output metered; written by python/tubsteer/netlist.py\n\n"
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
