import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import tubsteer_array as array  # noqa: E402

EXPECTED = dict(array.UNITS)
DUMMIES = array.COLUMNS * array.ROWS - sum(EXPECTED.values())
CONDUCTORS = ["licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

# centroids are sums of grid points in nm, so any slip moves one by far more than this
TOLERANCE_UM = 1e-4


class DrawingError(Exception):
    pass


def trace(path):
    """{net: [(x, y) um]} of every transistor, by the net that its drain reaches in the drawing.

    Dummies (gate, source and drain on vss) go under "dummy".
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        return extraction.make_polygon_layer(layout.layer(*array.LAYERS[name]), name)

    diffusion = layer("diff") & layer("nsdm")
    poly = layer("poly")
    tap = layer("tap")
    conductors = [layer(name) for name in CONDUCTORS]
    gate = diffusion & poly
    source_drain = diffusion - poly
    extraction.register(gate, "gate")
    extraction.register(source_drain, "source_drain")
    extraction.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": source_drain, "G": gate, "P": poly})

    licon = conductors[0]
    for shapes in (source_drain, poly, tap):
        extraction.connect(shapes)
        extraction.connect(shapes, licon)
    for lower, upper in zip(conductors, conductors[1:]):
        extraction.connect(lower)
        extraction.connect(lower, upper)
    extraction.connect(conductors[-1])
    for name, metal in (("met3", conductors[CONDUCTORS.index("met3")]), ("met4", conductors[-1])):
        extraction.connect(metal, extraction.make_text_layer(layout.layer(*array.LAYERS[f"{name}.label"]), f"{name}.label"))
    extraction.extract_netlist()

    netlist = extraction.netlist()
    netlist.flatten()
    circuit = netlist.top_circuit()
    units = defaultdict(list)
    for device in circuit.each_device():
        terminals = [device.net_for_terminal(index) for index in range(3)]
        names = [net.expanded_name() if net else "open" for net in terminals]
        source, gate_net, drain = names
        where = (device.trans.disp.x, device.trans.disp.y)
        if names == ["vss"] * 3:
            units["dummy"].append(where)
            continue
        if gate_net != "vbn":
            raise DrawingError(f"transistor at {where} has its gate on {gate_net}")
        if "vss" not in (source, drain):
            raise DrawingError(f"transistor at {where} has neither side on vss ({source}, {drain})")
        units[drain if source == "vss" else source].append(where)
    return dict(units)


def check_drawing(units):
    """Raise DrawingError unless every net holds its units with its centroid on the array's centre."""
    every = [where for sites in units.values() for where in sites]
    if len(every) != array.COLUMNS * array.ROWS:
        raise DrawingError(f"{len(every)} transistors drawn, not {array.COLUMNS * array.ROWS}")
    xs, ys = [x for x, _ in every], [y for _, y in every]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)

    strays = set(units) - set(EXPECTED) - {"dummy"}
    if strays:
        raise DrawingError(f"drains on nets without a bit-line label: {sorted(strays)}")
    if len(units.get("dummy", [])) != DUMMIES:
        raise DrawingError(f"{len(units.get('dummy', []))} dummies, not {DUMMIES}")
    for net, count in EXPECTED.items():
        sites = units.get(net, [])
        if len(sites) != count:
            raise DrawingError(f"{net} reaches {len(sites)} units, not {count}")
        x = sum(x for x, _ in sites) / count - centre[0]
        y = sum(y for _, y in sites) / count - centre[1]
        if abs(x) > TOLERANCE_UM or abs(y) > TOLERANCE_UM:
            raise DrawingError(f"the centroid of {net} is off the centre by ({x:.4f}, {y:.4f}) um")


@pytest.fixture(scope="module")
def placed():
    return array.placement()


def test_drawn_array_holds_every_net_on_the_centre(tmp_path):
    path = tmp_path / "tubsteer_array.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "tubsteer_array.py"), str(path)],
                   check=True, capture_output=True)
    units = trace(path)
    check_drawing(units)
    assert {net: len(sites) for net, sites in units.items()} == {**EXPECTED, "dummy": DUMMIES}


def swapped_drains(placed):
    """A u0 and a u1 unit in one column whose drains can reach each other's tracks."""
    def top(net, column):
        return max(row for (other, row), name in placed.items() if name == net and other == column)

    for (column, row), net in sorted(placed.items()):
        if net != "u0":
            continue
        for (other, other_row), name in sorted(placed.items()):
            if other == column and name == "u1" and other_row != row \
                    and row <= top("u1", column) and other_row <= top("u0", column):
                return {(column, row): "u1", (column, other_row): "u0"}
    raise AssertionError("no column holds a u0 and a u1 unit to swap")


def slipped_drawing(monkeypatch, path, placed, slips):
    """Draw with the drain jogs of some sites sent to another net's track, or left out (None)."""
    drawn = array.draw_drain

    def draw_drain(drawing, site, net):
        net = slips.get(site, net)
        if net:
            drawn(drawing, site, net)

    monkeypatch.setattr(array, "draw_drain", draw_drain)
    array.draw(placed).write(str(path))
    return trace(path)


def test_check_refuses_drain_jogs_swapped_between_u0_and_u1(tmp_path, monkeypatch, placed):
    units = slipped_drawing(monkeypatch, tmp_path / "swapped.gds", placed, swapped_drains(placed))
    assert {net: len(units[net]) for net in EXPECTED} == EXPECTED
    with pytest.raises(DrawingError, match="centroid of u0"):
        check_drawing(units)


def test_check_refuses_a_u0_drain_on_the_u1_track(tmp_path, monkeypatch, placed):
    site = next(iter(swapped_drains(placed)))
    units = slipped_drawing(monkeypatch, tmp_path / "moved.gds", placed, {site: "u1"})
    with pytest.raises(DrawingError, match="u0 reaches 63 units"):
        check_drawing(units)


def test_check_refuses_a_drain_that_reaches_no_track(tmp_path, monkeypatch, placed):
    site = next(iter(swapped_drains(placed)))
    units = slipped_drawing(monkeypatch, tmp_path / "open.gds", placed, {site: None})
    with pytest.raises(DrawingError, match="without a bit-line label"):
        check_drawing(units)
