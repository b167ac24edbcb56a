import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import tubsteer_array as array  # noqa: E402
import vss_drop  # noqa: E402

CENTRE = (array.CENTRE, array.CENTRE)


@pytest.fixture(scope="module")
def placed():
    return array.placement()


def sites_of(assignment, net):
    return sorted(array.units(assignment, net))


def test_placement_passes_its_own_check(placed):
    array.check_placement(placed)


def test_each_net_has_its_units(placed):
    for bit in range(array.BITS):
        assert len(sites_of(placed, f"b{bit}")) == 2 ** bit
    assert len(sites_of(placed, "rep")) == 32
    dummies = sites_of(placed, array.DUMMY)
    assert len([site for site in dummies if array.core(*site)]) == 34
    assert len([site for site in dummies if not array.core(*site)]) == 136
    assert placed[CENTRE] == "b0"


def test_every_centroid_is_the_centre(placed):
    for net in array.NETS:
        _, x, y, _ = array.statistics(placed, net)
        assert x == pytest.approx(0, abs=1e-12) and y == pytest.approx(0, abs=1e-12), net


def test_every_unit_has_its_partner_through_the_centre(placed):
    for site, net in placed.items():
        if site != CENTRE:
            assert placed[array.mirror(site)] == net, site


def test_large_bits_sample_every_radius(placed):
    core = [site for site in placed if array.core(*site)]
    whole = sum(x * x + y * y for x, y in map(array.offset_um, core)) / len(core)
    for net in ("b6", "b7", "b8", "b9"):
        assert array.statistics(placed, net)[3] == pytest.approx(whole, rel=0.01), net


def swapped_pair(assignment):
    broken = dict(assignment)
    nine, eight = sites_of(assignment, "b9")[0], sites_of(assignment, "b8")[0]
    broken[nine], broken[eight] = "b8", "b9"
    return broken


def missing_unit(assignment):
    broken = dict(assignment)
    del broken[sites_of(assignment, "b5")[0]]
    return broken


def relabelled_pair(assignment):
    broken = dict(assignment)
    site = sites_of(assignment, "b8")[0]
    broken[site] = broken[array.mirror(site)] = "b9"
    return broken


def unit_in_ring(assignment):
    broken = dict(assignment)
    ring, unit = (0, 0), sites_of(assignment, "b7")[0]
    broken[ring] = broken[array.mirror(ring)] = "b7"
    broken[unit] = broken[array.mirror(unit)] = array.DUMMY
    return broken


def shifted_centre(assignment):
    broken = dict(assignment)
    beside = (array.CENTRE + 1, array.CENTRE)
    broken[CENTRE], broken[beside] = broken[beside], "b0"
    return broken


@pytest.mark.parametrize("breaking", [swapped_pair, missing_unit, relabelled_pair, unit_in_ring, shifted_centre])
def test_check_refuses_a_broken_placement(placed, breaking):
    with pytest.raises(array.PlacementError):
        array.check_placement(breaking(placed))


def test_network_solves_a_ladder():
    # three nodes in a chain from ground, each drawing I through resistors R
    network = vss_drop.Network()
    network.resistor("ground", 1, 2.0)
    network.resistor(1, 2, 2.0)
    network.resistor(2, 3, 2.0)
    voltages = network.solve({1: 1e-3, 2: 1e-3, 3: 1e-3}, ["ground"])
    assert voltages[1] == pytest.approx(6e-3)
    assert voltages[2] == pytest.approx(10e-3)
    assert voltages[3] == pytest.approx(12e-3)


def test_bit_error_of_one_raised_unit(placed):
    voltages = dict.fromkeys(placed, 0.0)
    voltages[CENTRE] = 1e-3
    errors = vss_drop.bit_errors(placed, voltages)
    mean = 1e-3 / 1023
    assert errors["b0"][0] == pytest.approx(1e-3 - mean)
    assert errors["b0"][1] == pytest.approx(2 * (1e-3 - mean) / 0.3)
    assert errors["b9"][1] == pytest.approx(512 * 2 * -mean / 0.3)


def test_drawn_mesh_keeps_every_bit_within_the_limit(placed):
    for feed in vss_drop.FEEDS:
        errors = vss_drop.bit_errors(placed, vss_drop.source_voltages(placed, feed, "maximum"))
        for net in array.NETS[:array.BITS]:
            assert abs(errors[net][1]) < vss_drop.LIMIT_LSB, net


def test_one_end_feed_raises_the_drop_but_moves_no_bit(placed):
    both = vss_drop.source_voltages(placed, "both ends")
    one = vss_drop.source_voltages(placed, "one end")
    assert max(one.values()) == pytest.approx(3.4 * max(both.values()), rel=0.01)
    errors_both, errors_one = vss_drop.bit_errors(placed, both), vss_drop.bit_errors(placed, one)
    for net in array.NETS:
        assert errors_one[net][0] == pytest.approx(errors_both[net][0], abs=0.1e-6), net


def test_mesh_refuses_an_unknown_feed():
    with pytest.raises(ValueError):
        vss_drop.mesh("middle")
