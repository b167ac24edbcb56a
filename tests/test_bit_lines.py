import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import bit_lines  # noqa: E402
import tubsteer_array as array  # noqa: E402

EXTRACTED = ROOT / bit_lines.NETLIST
DRAWN = ROOT / "build" / "gds" / "tubsteer_array.gds"


def test_extracted_bit_lines_are_within_budget():
    capacitors = bit_lines.read_capacitors(EXTRACTED)
    assert DRAWN.is_file(), f"{DRAWN} is missing"
    assert EXTRACTED.stat().st_mtime >= DRAWN.stat().st_mtime, "the extraction is older than the drawing"
    totals = bit_lines.check_budget(capacitors)
    assert set(array.NETS) <= set(totals)
    for net in array.NETS:
        assert 0 < totals[net] < bit_lines.BUDGET, net


def test_totals_sum_every_capacitor_on_the_net():
    capacitors = bit_lines.read_capacitors(CASES / "bit_lines_within.spice")
    totals = bit_lines.check_budget(capacitors, nets=["b0", "b1"])
    assert totals["b0"] == pytest.approx(450e-15)
    assert totals["b1"] == pytest.approx(750e-15)
    assert bit_lines.coupling(capacitors, "b1", "b0") == pytest.approx(150e-15)


def test_net_over_budget_fails():
    capacitors = bit_lines.read_capacitors(CASES / "bit_lines_over.spice")
    with pytest.raises(bit_lines.NetlistError, match="b1 1050.0 fF"):
        bit_lines.check_budget(capacitors, nets=["b0", "b1"])


def test_net_without_capacitance_fails():
    capacitors = bit_lines.read_capacitors(CASES / "bit_lines_within.spice")
    with pytest.raises(bit_lines.NetlistError, match="no capacitance on b2"):
        bit_lines.check_budget(capacitors, nets=["b0", "b1", "b2"])


@pytest.mark.parametrize("case", ["bit_lines_garbled.spice", "bit_lines_bad_value.spice", "no_such_netlist.spice"])
def test_garbled_or_missing_netlist_fails(case):
    with pytest.raises(bit_lines.NetlistError):
        bit_lines.read_capacitors(CASES / case)
