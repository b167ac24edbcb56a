import numpy as np
import pytest

from tubsteer import model, yields
from tubsteer.waveform import MeasurementError

UNIT = 1.2219e-6


def nominal_units():
    return {name: np.full(weight, UNIT) for name, weight in zip(model.CELLS, model.WEIGHTS)}


def test_drawn_units_repeat_for_a_seed_and_differ_between_seeds():
    first = yields.drawn_units(nominal_units(), 0.01, 9)
    again = yields.drawn_units(nominal_units(), 0.01, 9)
    other = yields.drawn_units(nominal_units(), 0.01, 10)
    assert all(np.array_equal(first[name], again[name]) for name in model.CELLS)
    assert not np.array_equal(first["t14"], other["t14"])


def test_relative_sigma_returns_the_drawn_sigma():
    nominal = nominal_units()
    samples = [yields.drawn_units(nominal, 0.004, seed) for seed in range(1, 9)]
    assert yields.relative_sigma(nominal, samples) == pytest.approx(0.004, rel=0.03)


def test_source_currents_sum_the_units_through_the_switch():
    units = nominal_units()
    transfer = np.full(model.COUNT, 0.999)
    current = yields.source_currents(units, transfer)
    assert current[model.CELLS.index("t3")] == pytest.approx(0.999 * 64 * UNIT)
    assert current[model.CELLS.index("b5")] == pytest.approx(0.999 * 32 * UNIT)


def test_unit_mismatch_gives_dnl_that_grows_with_sigma():
    conductance = np.zeros(model.COUNT)
    transfer = np.ones(model.COUNT)
    load = {"supply": 1.8, "r_load": 100.0}
    small = [yields.static_figures(yields.source_currents(yields.drawn_units(nominal_units(), 0.001, seed), transfer), conductance, load)[0] for seed in range(20)]
    large = [yields.static_figures(yields.source_currents(yields.drawn_units(nominal_units(), 0.01, seed), transfer), conductance, load)[0] for seed in range(20)]
    assert np.mean(large) > 5 * np.mean(small)


def test_summary_counts_the_seeds_inside_each_limit():
    seeds = [{"dnl_lsb": value, "inl_lsb": 0.1, "sfdr_db": 70 - value * 20} for value in (0.1, 0.5, 0.9, 1.2)]
    table = yields.summary(seeds, {"dnl_lsb": ("max", 0.8), "inl_lsb": ("max", 1.0), "sfdr_db": ("min", 60)})
    assert table["dnl_lsb"]["yield"] == pytest.approx(0.5)
    assert table["dnl_lsb"]["worst"] == pytest.approx(1.2)
    assert table["sfdr_db"]["worst"] == pytest.approx(46)
    assert table["sfdr_db"]["yield"] == pytest.approx(0.5)


def test_limits_come_from_the_locked_rows():
    bounds = yields.limits()
    assert bounds["dnl_lsb"] == ("max", 0.8)
    assert bounds["inl_lsb"] == ("max", 1.0)
    assert bounds["sfdr_db"] == ("min", 60)


def units_lines():
    return [f"{name} x{name}_{index} {UNIT}" for name, weight in zip(model.CELLS, model.WEIGHTS) for index in range(weight)]


def test_units_file_gives_every_source_its_units(tmp_path):
    (tmp_path / "units.txt").write_text("\n".join(units_lines()) + "\n")
    units = yields.read_units(tmp_path)
    assert [units[name].size for name in model.CELLS] == list(model.WEIGHTS)


def test_units_file_with_a_missing_unit_is_refused(tmp_path):
    (tmp_path / "units.txt").write_text("\n".join(units_lines()[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="source b5 has 31"):
        yields.read_units(tmp_path)


@pytest.mark.parametrize("garble", [("t3 xt3_5", "d3 xt3_5"), ("b2 xb2_1 1.2219e-06", "b2 xb2_1 1.2e-6x")])
def test_units_file_with_a_garbled_line_is_refused(tmp_path, garble):
    (tmp_path / "units.txt").write_text("\n".join(units_lines()).replace(*garble) + "\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        yields.read_units(tmp_path)


def test_missing_units_file_is_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no unit currents"):
        yields.read_units(tmp_path)


def test_a_sample_takes_its_own_source_currents(tmp_path):
    current = UNIT * model.WEIGHTS * (1 + 0.001 * np.arange(model.COUNT))
    conductance = 1e-9 * model.WEIGHTS
    np.savetxt(tmp_path / "sources.txt", np.column_stack([current, conductance]), header="current_a conductance_s")
    read_current, read_conductance = yields.read_sources(tmp_path)
    assert np.allclose(read_current, current, rtol=1e-12)
    assert np.allclose(read_conductance, conductance, rtol=1e-12)


@pytest.mark.parametrize("text", ["", "1e-6 1e-9\n" * 20, "1e-6 1e-9\n" * 20 + "1e-6 x\n", "1e-6 1e-9\n" * 20 + "nan 1e-9\n",
                                  "1e-6 1e-9\n" * 10])
def test_garbled_or_short_source_currents_are_refused(tmp_path, text):
    (tmp_path / "sources.txt").write_text(text)
    with pytest.raises(MeasurementError):
        yields.read_sources(tmp_path)


def test_missing_source_currents_are_refused(tmp_path):
    with pytest.raises(MeasurementError, match="no source currents"):
        yields.read_sources(tmp_path)
