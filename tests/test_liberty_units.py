import pytest

from vetch.liberty.units import UnitError, from_load, from_time, load_scale, time_scale, to_load, to_time


def test_time_in_ns_and_ps():
    assert to_time(1.234e-10, "1ns") == pytest.approx(0.1234, rel=1e-12)
    assert to_time(1.234e-10, "1ps") == pytest.approx(123.4, rel=1e-12)
    assert to_time(1.234e-10, "100ps") == pytest.approx(1.234, rel=1e-12)
    assert to_time(-5e-11, "10ps") == pytest.approx(-5.0, rel=1e-12)


def test_capacitance_in_pf_and_ff():
    assert to_load(5e-15, (1.0, "pf")) == pytest.approx(0.005, rel=1e-12)
    assert to_load(5e-15, (1, "ff")) == pytest.approx(5.0, rel=1e-12)
    assert to_load(5e-15, (10, "ff")) == pytest.approx(0.5, rel=1e-12)
    assert to_load(5e-15, (1, "PF")) == pytest.approx(0.005, rel=1e-12)


def test_inverses():
    assert from_time(0.1234, "1ns") == pytest.approx(1.234e-10, rel=1e-12)
    assert from_time(123.4, "1ps") == pytest.approx(1.234e-10, rel=1e-12)
    assert from_load(0.005, (1, "pf")) == pytest.approx(5e-15, rel=1e-12)
    assert from_load(5, (1, "ff")) == pytest.approx(5e-15, rel=1e-12)
    for value in (3.7e-12, 0.0, -2.5e-10):
        assert from_time(to_time(value, "100ps"), "100ps") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("unit", ["1xs", "ns", "1 nano", "", "-1ns", "0ns"])
def test_unknown_time_unit_raises(unit):
    with pytest.raises(UnitError):
        time_scale(unit)
    with pytest.raises(UnitError):
        to_time(1e-9, unit)


@pytest.mark.parametrize("unit", [(1, "nf"), (1, "f"), ("one", "pf"), (0, "pf"), (-1, "ff"), "pf", (1,)])
def test_unknown_capacitive_load_unit_raises(unit):
    with pytest.raises(UnitError):
        load_scale(unit)
    with pytest.raises(UnitError):
        to_load(1e-15, unit)
