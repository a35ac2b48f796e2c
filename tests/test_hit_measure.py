# ==================================================================================================
# test_hit_measure.py: the DAC's and the discriminator's measurements on known answers
# ==================================================================================================
import numpy as np
import pytest

import hit
import hit_measure
import measure

CODES = np.arange(128)


def binary_dac(weights, lsb=5.0, offset=4.0):
    """A threshold (mV) from bit weights in units: exact binary weights give a straight line."""
    bits = (CODES[:, None] >> np.arange(len(weights))) & 1
    return offset + lsb * bits @ np.asarray(weights, float)


def test_ideal_dac_is_straight():
    dnl, inl, slope = hit_measure.dac_transfer(CODES, binary_dac([1, 2, 4, 8, 16, 32, 64]))
    assert dnl == pytest.approx(0, abs=1e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    assert slope == pytest.approx(5.0, rel=1e-9)


def test_dac_msb_one_unit_short():
    # the mid-code step is 0 and the end-to-end LSB is 126/127 of a unit: DNL 1, INL 0.5 at code 63
    dnl, inl, _ = hit_measure.dac_transfer(CODES, binary_dac([1, 2, 4, 8, 16, 32, 63]))
    assert dnl == pytest.approx(1.0, abs=1e-9)
    assert inl == pytest.approx(0.5, abs=1e-9)


def test_swapped_bits_are_caught():
    dnl, _, _ = hit_measure.dac_transfer(CODES, binary_dac([1, 2, 4, 8, 16, 64, 32]))
    assert dnl == pytest.approx(64, rel=1e-9)


def test_dac_falling_or_unsorted_fails():
    with pytest.raises(measure.Unreadable):
        hit_measure.dac_transfer(CODES, -binary_dac([1, 2, 4, 8, 16, 32, 64]))
    with pytest.raises(measure.Unreadable):
        hit_measure.dac_transfer(CODES[::-1], binary_dac([1, 2, 4, 8, 16, 32, 64]))


def test_trim_step_and_half_ranges_in_both_orders():
    trim = np.arange(32)
    thr = 1.8 * (trim - 16)
    assert hit_measure.trim_figures(trim, thr) == pytest.approx((1.8, 27.0))
    assert hit_measure.trim_figures(trim, -thr) == pytest.approx((1.8, 27.0))
    uneven = np.where(trim < 16, 2.0, 1.5) * (trim - 16)
    step, half = hit_measure.trim_figures(trim, uneven)
    assert step == pytest.approx(2.0)
    assert half == pytest.approx(22.5)


def test_trip_interpolates_and_knows_direction():
    v = np.linspace(1.03, 0.97, 601)
    hit_v = np.where(v < 1.0 - 0.00025, 3.3, 0.0)
    assert hit_measure.trip(v, hit_v, 3.3) == pytest.approx(1.0 - 0.00025, abs=1e-4)
    with pytest.raises(measure.Unreadable):
        hit_measure.trip(v, np.zeros_like(v), 3.3)


def test_edges_count_both_ways():
    t = np.linspace(0, 10e-6, 1001)
    h = np.where((t > 2e-6) & (t < 3e-6) | (t > 5e-6) & (t < 8.5e-6), 3.3, 0.0)
    rises, falls = hit_measure.edges(t, h, 3.3)
    assert len(rises) == 2 and len(falls) == 2
    assert rises[0] == pytest.approx(2e-6, abs=2e-8)
    assert falls[1] == pytest.approx(8.5e-6, abs=2e-8)
    assert hit_measure.time_over(t, h, 3.3) == pytest.approx(1e-6, abs=3e-8)
    with pytest.raises(measure.Unreadable):
        hit_measure.time_over(t, np.zeros_like(t), 3.3)


def test_printed_lines_parse_or_fail():
    text = "trip 3.3 4 -0.02\nconfirm 4 1.1 2e-15\nnoise\n"
    assert hit_measure.lines(text, "trip", 3) == [(3.3, 4.0, -0.02)]
    with pytest.raises(measure.Unreadable):
        hit_measure.lines("trip 3.3 x -0.02\n", "trip", 3)
    with pytest.raises(measure.Unreadable):
        hit_measure.lines("trip 3.3 -0.02\n", "trip", 3)


def test_model_time_over_threshold_on_a_triangle():
    # OUT falls 100 mV in 1 us and returns in 2 us: above 20 mV from 0.2 us to 2.6 us (fire at 20 mV,
    # release at 20 - 5 = 15 mV, reached at 2.7 us)
    t = np.linspace(0, 4e-6, 4001)
    excursion = np.interp(t, [0, 1e-6, 3e-6, 4e-6], [0, 0.1, 0, 0])
    tot = hit.time_over(t, 1.6 - excursion, 1.6, 0.020, 0.015)
    assert tot == pytest.approx(2.7e-6 - 0.2e-6, rel=1e-3)
    assert hit.time_over(t, 1.6 - 0.1 * excursion, 1.6, 0.020, 0.015) == 0.0


def test_model_loss_at_random_arrivals():
    # a paralysable dead time of 3.7 us loses 31% of hits at 100 kHz, and few at 1 kHz
    assert float(hit.loss(1e5, 3.7e-6)) == pytest.approx(0.309, abs=1e-3)
    assert float(hit.loss(1e3, 3.7e-6)) == pytest.approx(3.7e-3, rel=1e-2)
