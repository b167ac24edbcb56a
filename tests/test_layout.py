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
    for source in range(15):
        assert len(sites_of(placed, f"u{source}")) == 64
    for bit in range(6):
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


def test_unary_sources_sample_every_radius(placed):
    whole = array.mean_radius2(placed)
    for net in array.UNARY_NETS:
        assert array.statistics(placed, net)[3] == pytest.approx(whole, rel=array.RADIUS_TOLERANCE), net


def test_a_one_percent_bowl_moves_no_unary_source_by_a_fiftieth_of_an_lsb(placed):
    for net in array.UNARY_NETS:
        assert max(map(abs, array.bowl_errors(placed, net))) < 0.02, net


def test_bowl_error_of_a_single_unit():
    assignment = {(column, row): array.DUMMY for column in range(array.COLUMNS) for row in range(array.ROWS)}
    assignment[CENTRE] = "b0"
    assignment[(array.CENTRE + 16, array.CENTRE)] = "u0"
    mean_x2 = 320.0 ** 2 / 2
    x, y = array.bowl_errors(assignment, "u0")
    assert x == pytest.approx(0.01 * (320.0 ** 2 - mean_x2) / 320.0 ** 2)
    assert y == pytest.approx(0.0)


def test_unary_sources_keep_to_few_columns(placed):
    for net in array.UNARY_NETS:
        columns = {column for column, _ in sites_of(placed, net)}
        assert len(columns) <= 16, net


def test_neighbouring_unary_tracks_share_no_column(placed):
    for first, second in zip(array.SLOTS, array.SLOTS[1:]):
        if first in array.UNARY_NETS and second in array.UNARY_NETS:
            shared = {column for column, _ in sites_of(placed, first)} & {column for column, _ in sites_of(placed, second)}
            assert not shared, (first, second)


def test_every_net_has_one_slot():
    assert sorted(array.SLOTS) == sorted(array.NETS)


def swapped_pair(assignment):
    broken = dict(assignment)
    first, second = sites_of(assignment, "u0")[0], sites_of(assignment, "u1")[0]
    broken[first], broken[second] = "u1", "u0"
    return broken


def missing_unit(assignment):
    broken = dict(assignment)
    del broken[sites_of(assignment, "b5")[0]]
    return broken


def relabelled_pair(assignment):
    broken = dict(assignment)
    site = sites_of(assignment, "u3")[0]
    broken[site] = broken[array.mirror(site)] = "u4"
    return broken


def unit_in_ring(assignment):
    broken = dict(assignment)
    ring, unit = (0, 0), sites_of(assignment, "u7")[0]
    broken[ring] = broken[array.mirror(ring)] = "u7"
    broken[unit] = broken[array.mirror(unit)] = array.DUMMY
    return broken


def shifted_centre(assignment):
    broken = dict(assignment)
    beside = (array.CENTRE + 1, array.CENTRE)
    broken[CENTRE], broken[beside] = broken[beside], "b0"
    return broken


def outer_group_swapped(assignment):
    """u2 gives a group of four near the centre to u5 for one at the edge of the core."""
    def group(site):
        column, row = site
        return {(column, row), (2 * array.CENTRE - column, row), (column, 2 * array.CENTRE - row), array.mirror(site)}

    def radius2(site):
        x, y = array.offset_um(site)
        return x * x + y * y

    inner = min((site for site in sites_of(assignment, "u2") if len(group(site)) == 4), key=radius2)
    outer = max((site for site in sites_of(assignment, "u5") if len(group(site)) == 4), key=radius2)
    broken = dict(assignment)
    for site in group(inner):
        broken[site] = "u5"
    for site in group(outer):
        broken[site] = "u2"
    return broken


@pytest.mark.parametrize("breaking", [swapped_pair, missing_unit, relabelled_pair, unit_in_ring, shifted_centre,
                                      outer_group_swapped])
def test_check_refuses_a_broken_placement(placed, breaking):
    with pytest.raises(array.PlacementError):
        array.check_placement(breaking(placed))


def test_group_swap_fails_on_the_radius_alone(placed):
    with pytest.raises(array.PlacementError, match="mean squared radius of u2"):
        array.check_placement(outer_group_swapped(placed))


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


def test_source_error_of_one_raised_unit(placed):
    voltages = dict.fromkeys(placed, 0.0)
    voltages[CENTRE] = 1e-3
    errors = vss_drop.source_errors(placed, voltages)
    mean = 1e-3 / 1023
    assert errors["b0"][0] == pytest.approx(1e-3 - mean)
    assert errors["b0"][1] == pytest.approx(2 * (1e-3 - mean) / 0.3)
    assert errors["u14"][1] == pytest.approx(64 * 2 * -mean / 0.3)
    assert errors["b5"][1] == pytest.approx(32 * 2 * -mean / 0.3)


def test_drawn_mesh_keeps_every_source_within_the_limit(placed):
    for feed in vss_drop.FEEDS:
        errors = vss_drop.source_errors(placed, vss_drop.source_voltages(placed, feed, "maximum"))
        for net in array.UNARY_NETS + array.BINARY_NETS:
            assert abs(errors[net][1]) < vss_drop.LIMIT_LSB, net


def test_one_end_feed_raises_the_drop_but_moves_no_source(placed):
    both = vss_drop.source_voltages(placed, "both ends")
    one = vss_drop.source_voltages(placed, "one end")
    assert max(one.values()) == pytest.approx(3.37 * max(both.values()), rel=0.01)
    errors_both, errors_one = vss_drop.source_errors(placed, both), vss_drop.source_errors(placed, one)
    for net in array.NETS:
        assert errors_one[net][0] == pytest.approx(errors_both[net][0], abs=0.1e-6), net


def test_mesh_refuses_an_unknown_feed():
    with pytest.raises(ValueError):
        vss_drop.mesh("middle")


def test_narrow_unit_fault_names_a_u14_site(placed):
    # tests/faults/array_unary_unit_narrow.patch draws the unit at this site narrow
    assert placed[(16, 18)] == "u14"
