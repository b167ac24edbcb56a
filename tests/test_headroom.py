import pytest

from tubsteer import headroom
from tubsteer.waveform import MeasurementError


def array_netlist(units=None, dummies=2):
    units = units if units is not None else [f"b{bit}" for bit in range(10) for _ in range(1 << bit)] + ["rep"] * 32
    lines = [".subckt tubsteer_array vss vbn b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 rep"]
    for index, drain in enumerate(units):
        lines.append(f"X{index} {drain} vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.627 w=2.2 l=18")
    for index in range(dummies):
        lines.append(f"X{len(units) + index} vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
    return "\n".join(lines + [".ends"]) + "\n"


def test_array_devices_skip_dummies_and_keep_drains():
    found = headroom.array_devices(array_netlist())
    assert len(found) == 1055
    assert found[0] == ("x0", "b0") and found[-1] == ("x1054", "rep")


def test_array_with_a_missing_unit_is_refused():
    units = [f"b{bit}" for bit in range(10) for _ in range(1 << bit)] + ["rep"] * 31
    with pytest.raises(MeasurementError, match="1054"):
        headroom.array_devices(array_netlist(units))


def test_netlist_without_the_array_is_refused():
    with pytest.raises(MeasurementError, match="no tubsteer_array"):
        headroom.array_devices(".subckt other a b\n.ends\n")


def printed(listed, margins, com=None):
    lines = [f"margin {index} {value}" for index, value in enumerate(margins)]
    com = com if com is not None else {bit: (2e-15 * (1 << bit), 1.2e-15 * (1 << bit)) for bit in headroom.COM_BITS}
    for bit, (low, high) in com.items():
        lines += [f"com {bit} low {low}", f"com {bit} high {high}"]
    return "\n".join(lines) + "\n"


def small_list():
    return [("array b9 x0", "@m.a"), ("switch9 xbl", "@m.b"), ("bias xcascode", "@m.c")]


def test_read_takes_every_margin_and_the_com_capacitance():
    margins, capacitance = headroom.read(printed(small_list(), [0.12, 0.07, 0.2]), small_list())
    assert margins == {"array b9 x0": 0.12, "switch9 xbl": 0.07, "bias xcascode": 0.2}
    assert capacitance[3] == (16e-15, pytest.approx(9.6e-15))


@pytest.mark.parametrize("text", [
    "margin 0 0.1\nmargin 1 0.1\n",
    "margin 0 0.1\nmargin 1 nan\nmargin 2 0.1\n",
    "margin 0 0.1\nmargin 1\nmargin 2 0.1\n",
])
def test_read_refuses_a_missing_or_garbled_margin(text):
    com = "".join(f"com {bit} low 1e-15\ncom {bit} high 1e-15\n" for bit in headroom.COM_BITS)
    with pytest.raises(MeasurementError):
        headroom.read(text + com, small_list())


def test_read_refuses_a_missing_com_frequency():
    text = printed(small_list(), [0.1, 0.1, 0.1]).replace("com 5 high", "com 5 middle")
    with pytest.raises(MeasurementError, match="com"):
        headroom.read(text, small_list())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_groups_pick_the_least_margin_in_either_order(order):
    margins = dict(list({"array b3 x1": 0.15, "array b9 x0": 0.09, "switch3 xbl": 0.12,
                         "switch9 xbl": 0.06, "bias xcopy": 0.3}.items())[::order])
    assert headroom.worst(margins) == ("switch9 xbl", 0.06)
    assert headroom.group_worst(margins) == {"array": 0.09, "switch xbl": 0.06, "bias xcopy": 0.3}


def test_spread_is_largest_over_smallest_less_one():
    assert headroom.spread({3: 1.0e-15, 4: 1.3e-15, 5: 1.1e-15}) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        headroom.spread({3: 0.0, 4: 1e-15})
