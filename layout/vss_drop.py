#!/usr/bin/env python3
import sys

import numpy as np

import tubsteer_array as array

UNIT_CURRENT = 1.222e-6
OVERDRIVE = 0.3
LIMIT_LSB = 0.05

# sheet resistance (ohm/sq) and resistance of one cut (ohm) in the nominal and
# maximum technology LEFs of sky130_fd_sc_hd
CORNERS = {
    "nominal": {"met1": 0.125, "met4": 0.047, "via1": 4.5, "via2": 3.41, "via3": 3.41},
    "maximum": {"met1": 0.145, "met4": 0.056, "via1": 15.0, "via2": 8.0, "via3": 8.0},
}
STACK_CUTS = {"via1": 10, "via2": 4, "via3": 4}

# where the level above grounds the two buses
FEEDS = {
    "one end": "buses fed at their left ends",
    "both ends": "buses fed at both ends",
    "along": "buses held along their length",
}


class Network:
    def __init__(self):
        self.names = {}
        self.resistors = []

    def node(self, name):
        return self.names.setdefault(name, len(self.names))

    def resistor(self, first, second, ohms):
        self.resistors.append((self.node(first), self.node(second), ohms))

    def solve(self, currents, grounded):
        """Node voltages for currents drawn into ground through the network, {name: amperes}."""
        count = len(self.names)
        conductance = np.zeros((count, count))
        for first, second, ohms in self.resistors:
            for a, b in ((first, second), (second, first)):
                conductance[a, a] += 1 / ohms
                conductance[a, b] -= 1 / ohms
        injected = np.zeros(count)
        for name, amperes in currents.items():
            injected[self.names[name]] += amperes
        fixed = {self.names[name] for name in grounded}
        free = [index for index in range(count) if index not in fixed]
        voltages = np.zeros(count)
        voltages[free] = np.linalg.solve(conductance[np.ix_(free, free)], injected[free])
        return {name: voltages[index] for name, index in self.names.items()}


def squares(length_nm, width_nm):
    return length_nm / width_nm


def mesh(feed="both ends", corner="nominal"):
    """The drawn vss mesh: rails, via stacks, straps and buses, with the grounded feed nodes."""
    ohms = CORNERS[corner]
    network = Network()
    stack = sum(ohms[via] / cuts for via, cuts in STACK_CUTS.items())
    strap_width = array.STRAP_X[1] - array.STRAP_X[0]
    rail_row = array.RAIL_WIDTH // 2

    narrow = array.RAIL_NARROW[1] - array.RAIL_NARROW[0]
    rail = squares(array.RAIL_NECK, array.RAIL_WIDTH) + squares(array.SITE_WIDTH - array.RAIL_NECK, narrow)
    for row in range(array.ROWS):
        for column in range(array.COLUMNS - 1):
            network.resistor(("rail", column, row), ("rail", column + 1, row), ohms["met1"] * rail)

    for column in array.STRAP_COLUMNS:
        for row in range(array.ROWS):
            network.resistor(("rail", column, row), ("strap", column, row), stack)
        for row in range(array.ROWS - 1):
            network.resistor(("strap", column, row), ("strap", column, row + 1),
                             ohms["met4"] * squares(array.SITE_HEIGHT, strap_width))
        below = rail_row - array.BUS_BOTTOM
        above = array.BUS_TOP - ((array.ROWS - 1) * array.SITE_HEIGHT + rail_row)
        network.resistor(("strap", column, 0), ("bus", "bottom", column), ohms["met4"] * squares(below, strap_width))
        network.resistor(("strap", column, array.ROWS - 1), ("bus", "top", column),
                         ohms["met4"] * squares(above, strap_width))

    if feed not in FEEDS:
        raise ValueError(f"unknown feed: {feed}")
    grounded = []
    for side in ("bottom", "top"):
        if feed == "along":
            grounded += [("bus", side, column) for column in array.STRAP_COLUMNS]
            continue
        centres = [column * array.SITE_WIDTH + sum(array.STRAP_X) // 2 for column in array.STRAP_COLUMNS]
        for (first, x0), (second, x1) in zip(zip(array.STRAP_COLUMNS, centres), zip(array.STRAP_COLUMNS[1:], centres[1:])):
            network.resistor(("bus", side, first), ("bus", side, second), ohms["met4"] * squares(x1 - x0, array.BUS_WIDTH))
        width = array.COLUMNS * array.SITE_WIDTH
        network.resistor(("feed", side, "left"), ("bus", side, array.STRAP_COLUMNS[0]),
                         ohms["met4"] * squares(centres[0], array.BUS_WIDTH))
        network.resistor(("bus", side, array.STRAP_COLUMNS[-1]), ("feed", side, "right"),
                         ohms["met4"] * squares(width - centres[-1], array.BUS_WIDTH))
        grounded += [("feed", side, "left")] + ([("feed", side, "right")] if feed == "both ends" else [])
    return network, grounded


def source_voltages(assignment, feed="both ends", corner="nominal"):
    network, grounded = mesh(feed, corner)
    currents = {("rail", *site): UNIT_CURRENT for site, net in assignment.items() if net != array.DUMMY}
    voltages = network.solve(currents, grounded)
    return {site: voltages[("rail", *site)] for site in assignment}


def source_errors(assignment, voltages):
    """{net: (dV in volts, error in LSB)}; dV is from the mean of the 1023 array units."""
    array_nets = array.UNARY_NETS + array.BINARY_NETS
    every = [voltages[site] for site, net in assignment.items() if net in array_nets]
    mean = sum(every) / len(every)
    errors = {}
    for net in array.NETS:
        sites = array.units(assignment, net)
        shift = sum(voltages[site] for site in sites) / len(sites) - mean
        errors[net] = (shift, len(sites) * 2 * shift / OVERDRIVE)
    return errors


def main():
    assignment = array.placement()
    worst = 0.0
    for corner in CORNERS:
        for feed, description in FEEDS.items():
            voltages = source_voltages(assignment, feed, corner)
            units = [voltages[site] for site, net in assignment.items() if net != array.DUMMY]
            print(f"{corner} resistance, {description}: source voltage {min(units) * 1e6:.1f} to {max(units) * 1e6:.1f} uV")
            print(f"{'net':5} {'dV uV':>9} {'error LSB':>10}")
            for net, (shift, error) in source_errors(assignment, voltages).items():
                print(f"{net:5} {shift * 1e6:9.3f} {error:10.5f}")
                if net != "rep":
                    worst = max(worst, abs(error))
    print(f"worst source error {worst:.5f} LSB against {LIMIT_LSB} LSB")
    return 0 if worst < LIMIT_LSB else 1


if __name__ == "__main__":
    sys.exit(main())
