import pytest

from tubsteer import codes, headroom
from tubsteer.waveform import MeasurementError

UNIT = "sky130_fd_pr__nfet_01v8 w=2.2 l=18 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98"
PORTS = [f"u{k}" for k in range(15)] + [f"b{j}" for j in range(6)] + ["rep"]


def hierarchical_array(unary_cell=6):
    lines = [".subckt tubsteer_array_cell0 vss vbn drain", f"xcs drain vbn vss vss {UNIT}", ".ends"]
    for level in range(1, 7):
        lines += [f".subckt tubsteer_array_cell{level} vss vbn drain",
                  f"xa vss vbn drain tubsteer_array_cell{level - 1}",
                  f"xb vss vbn drain tubsteer_array_cell{level - 1}", ".ends"]
    lines.append(".subckt tubsteer_array vss vbn " + " ".join(PORTS))
    lines += [f"xunary{k} vss vbn u{k} tubsteer_array_cell{unary_cell if k == 3 else 6}" for k in range(15)]
    lines += [f"xbit{j} vss vbn b{j} tubsteer_array_cell{j}" for j in range(6)]
    lines += ["xreplica vss vbn rep tubsteer_array_cell5", f"xdummy vss vss vss vss {UNIT}", ".ends tubsteer_array"]
    return "\n".join(lines) + "\n"


def flat_array(drains):
    lines = [".subckt tubsteer_array vss vbn " + " ".join(PORTS)]
    for index, drain in enumerate(drains):
        lines.append(f"X{index} {drain} vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.638")
        lines.append("+ w=2.2 l=18")
    lines.append(f"X{len(drains)} vss vss vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=18")
    lines.append("C0 vbn vss 1f")
    return "\n".join(lines + [".ends"]) + "\n"


def flat_drains():
    return [f"u{k}" for k in range(15) for _ in range(64)] + [f"b{j}" for j in range(6) for _ in range(1 << j)] + ["rep"] * 32


def test_codes_give_the_sources_the_bench_expects():
    assert len(codes.SOURCES) == 21 and sum(codes.WEIGHTS[source] for source in codes.SOURCES) == 1023


def test_hierarchical_array_gives_every_unit_under_its_source():
    units = headroom.array_devices(hierarchical_array())
    assert len(units) == 1055
    assert units[0] == ("xunary0.xa.xa.xa.xa.xa.xa.xcs", "t0")
    assert ("xbit0.xcs", "b0") in units
    assert sum(1 for _, source in units if source == "rep") == 32


def test_flat_array_with_continuation_lines_and_parasitics():
    units = headroom.array_devices(flat_array(flat_drains()))
    assert len(units) == 1055
    assert units[0] == ("x0", "t0") and units[-1] == ("x1054", "rep")


def test_a_unary_source_with_half_its_units_is_refused():
    with pytest.raises(MeasurementError, match="32 conducting units on t3, not 64"):
        headroom.array_devices(hierarchical_array(unary_cell=5))


def test_a_unit_on_the_wrong_source_is_refused():
    drains = flat_drains()
    drains[64] = "u0"
    with pytest.raises(MeasurementError, match="on t0, not 64"):
        headroom.array_devices(flat_array(drains))


def test_netlist_without_the_array_or_with_an_unknown_cell_is_refused():
    with pytest.raises(MeasurementError, match="no tubsteer_array"):
        headroom.array_devices(".subckt other a b\n.ends\n")
    with pytest.raises(MeasurementError, match="unknown"):
        headroom.array_devices(hierarchical_array().replace("tubsteer_array_cell5\n", "tubsteer_array_cell55\n", 1))


def test_devices_name_every_switch_cell_and_bias_device():
    listed = dict(headroom.devices(hierarchical_array()))
    assert listed["switch t14 xcasp"] == "@m.xswitch_t14.xcasp.msky130_fd_pr__nfet_01v8"
    assert listed["switch b0 xbl"] == "@m.xswitch_b0.xbl.msky130_fd_pr__nfet_01v8"
    assert listed["bias xmirror_cascode"] == "@m.xbias.xmirror_cascode.msky130_fd_pr__pfet_01v8"
    assert listed["array b5 xbit5.xa.xa.xa.xa.xa.xcs"].startswith("@m.xarray.xbit5.")


def printed(margins, com=None):
    lines = [f"margin {index} {value}" for index, value in enumerate(margins)]
    if com is None:
        com = {source: (2e-15 * codes.WEIGHTS[source], 1.2e-15 * codes.WEIGHTS[source]) for source in headroom.COM_SOURCES}
    low_sources = headroom.by_weight()
    for source, (low, high) in com.items():
        if source in low_sources:
            lines.append(f"com {source} low {low}")
        lines.append(f"com {source} high {high}")
    return "\n".join(lines) + "\n"


def small_list():
    return [("array t9 x0", "@m.a"), ("switch t9 xbl", "@m.b"), ("bias xcascode", "@m.c")]


def test_read_takes_every_margin_and_the_com_capacitance():
    margins, capacitance = headroom.read(printed([0.12, 0.07, 0.2]), small_list())
    assert margins == {"array t9 x0": 0.12, "switch t9 xbl": 0.07, "bias xcascode": 0.2}
    assert capacitance["b3"] == (16e-15, pytest.approx(9.6e-15))
    assert capacitance["t5"] == (None, pytest.approx(76.8e-15))


@pytest.mark.parametrize("text", [
    "margin 0 0.1\nmargin 1 0.1\n",
    "margin 0 0.1\nmargin 1 nan\nmargin 2 0.1\n",
    "margin 0 0.1\nmargin 1\nmargin 2 0.1\n",
])
def test_read_refuses_a_missing_or_garbled_margin(text):
    with pytest.raises(MeasurementError):
        headroom.read(text + printed([]), small_list())


@pytest.mark.parametrize("change", [("com b3 high", "com b3 middle"), ("com t0 low", "com t0 lower"), ("com b5 high 3", "com b9 high 3")])
def test_read_refuses_a_missing_or_unknown_com_line(change):
    text = printed([0.1, 0.1, 0.1]).replace(*change)
    with pytest.raises(MeasurementError, match="com"):
        headroom.read(text, small_list())


def test_read_refuses_a_com_line_left_out():
    text = "\n".join(line for line in printed([0.1, 0.1, 0.1]).splitlines() if not line.startswith("com t7 "))
    with pytest.raises(MeasurementError, match="com capacitance"):
        headroom.read(text, small_list())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_groups_pick_the_least_margin_in_either_order(order):
    margins = dict(list({"array b3 x1": 0.15, "array t9 x0": 0.09, "switch b3 xbl": 0.12,
                         "switch t9 xbl": 0.06, "bias xcopy0": 0.3}.items())[::order])
    assert headroom.worst(margins) == ("switch t9 xbl", 0.06)
    assert headroom.group_worst(margins) == {"array": 0.09, "switch xbl": 0.06, "bias xcopy0": 0.3}


def test_spread_over_the_unary_cells_and_over_every_weight():
    capacitance = {source: (None, 80e-15 if codes.WEIGHTS[source] == 64 else 20e-15) for source in codes.SOURCES}
    capacitance["t4"] = (None, 104e-15)
    assert headroom.spread(headroom.per_unit(capacitance, headroom.unary())) == pytest.approx(0.3)
    assert headroom.spread(headroom.per_unit(capacitance)) == pytest.approx(31)
    with pytest.raises(MeasurementError):
        headroom.spread({"t0": 0.0, "t1": 1e-15})


def test_one_source_of_each_weight_heaviest_first():
    assert headroom.by_weight() == ["t0", "b5", "b4", "b3", "b2", "b1", "b0"]
    assert headroom.unary() == [f"t{k}" for k in range(15)]


def test_cell_figures_need_every_figure_of_t7():
    output = "\n".join(f"cell {name} 1.5" for name, _ in headroom.CELL_FIGURES)
    assert headroom.cell_figures(output)["switch_drop_mv"] == 1.5
    with pytest.raises(MeasurementError, match="cascode_vdsat_mv"):
        headroom.cell_figures(output.replace("cell cascode_vdsat_mv 1.5", ""))
    with pytest.raises(MeasurementError, match="unreadable cell line"):
        headroom.cell_figures(output + "\ncell switch_drop_mv")
