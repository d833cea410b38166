"""Tests of the power, edge and settling measurements."""
import math

import numpy as np
import pytest

from measure import MeasurementError
from measure.signal import (all_crossings, crossings, dbm, fundamental_power, mean_power, settle_cycles, skew,
                            cycle_amplitudes)

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, points, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


def test_sine_power_into_50_ohm():
    time = uneven_time(20 * PERIOD, 40000)
    volts = 1.6 * np.sin(2 * math.pi * FREQUENCY * time + 0.3)
    power = fundamental_power(time, volts, FREQUENCY, 4 * PERIOD, 12, 50.0)
    assert power == pytest.approx(1.6 ** 2 / 100, rel=1e-3)
    assert dbm(power) == pytest.approx(10 * math.log10(25.6), abs=0.01)


def test_square_wave_fundamental_is_four_over_pi():
    time = np.linspace(0, 10 * PERIOD, 200001)
    volts = np.where(np.sin(2 * math.pi * FREQUENCY * time) >= 0, 1.0, -1.0)
    power = fundamental_power(time, volts, FREQUENCY, 2 * PERIOD, 6, 1.0)
    assert power == pytest.approx((4 / math.pi) ** 2 / 2, rel=2e-3)


def test_harmonic_is_not_counted():
    time = np.linspace(0, 10 * PERIOD, 50001)
    volts = np.sin(2 * math.pi * 2 * FREQUENCY * time)
    assert fundamental_power(time, volts, FREQUENCY, 0, 8, 50.0) < 1e-9


def test_window_outside_data_fails():
    time = np.linspace(0, 5 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        fundamental_power(time, np.sin(time), FREQUENCY, 2 * PERIOD, 12, 50.0)


def test_nan_in_waveform_fails():
    time = np.linspace(0, 20 * PERIOD, 1001)
    volts = np.sin(2 * math.pi * FREQUENCY * time)
    volts[500] = np.nan
    with pytest.raises(MeasurementError):
        fundamental_power(time, volts, FREQUENCY, 0, 12, 50.0)


def test_partial_cycles_fail():
    time = np.linspace(0, 20 * PERIOD, 1001)
    with pytest.raises(MeasurementError):
        fundamental_power(time, np.sin(time), FREQUENCY, 0, 2.5, 50.0)


def test_mean_power_of_constant_and_quadrature():
    time = uneven_time(10 * PERIOD, 5000)
    assert mean_power(time, np.full(time.shape, 2.4), np.full(time.shape, 0.025), 0, 10 * PERIOD) == \
        pytest.approx(0.06, rel=1e-9)
    voltage = np.sin(2 * math.pi * FREQUENCY * time)
    current = np.cos(2 * math.pi * FREQUENCY * time)
    assert abs(mean_power(time, voltage, current, PERIOD, 9 * PERIOD)) < 1e-4


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    volts = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert crossings(time, volts, 0.25, 1) == pytest.approx([0.25])
    assert crossings(time, volts, 0.25, -1) == pytest.approx([2.75])


def square(time, delay, high_extra=0.0, low=0.0, high=1.2, edge=25e-12):
    """Trapezoid square wave whose rising edges come delay late and whose falling edges come
    delay + high_extra late."""
    phase = np.mod(time - delay, PERIOD)
    half = PERIOD / 2 + high_extra
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - half) / edge, 0, 1)
    return low + (high - low) * (rising - falling)


@pytest.mark.parametrize("rise_delay, fall_extra", [(3e-12, 4e-12), (7e-12, -4e-12)])
def test_skew_takes_the_larger_edge_in_either_order(rise_delay, fall_extra):
    time = np.linspace(0, 20 * PERIOD, 200001)
    gn = square(time, 100e-12)
    gp = square(time, 100e-12 + rise_delay, fall_extra, low=1.2, high=2.4)
    value, rising, falling = skew(time, gn, gp, 0.6, 1.8, 2 * PERIOD, 18 * PERIOD, PERIOD)
    assert rising == pytest.approx(rise_delay, abs=0.05e-12)
    assert falling == pytest.approx(rise_delay + fall_extra, abs=0.05e-12)
    assert value == pytest.approx(max(abs(rising), abs(falling)), abs=1e-15)


def test_skew_sign_follows_the_late_signal():
    time = np.linspace(0, 20 * PERIOD, 200001)
    gn = square(time, 105e-12)
    gp = square(time, 100e-12, low=1.2, high=2.4)
    _, rising, falling = skew(time, gn, gp, 0.6, 1.8, 2 * PERIOD, 18 * PERIOD, PERIOD)
    assert rising == pytest.approx(-5e-12, abs=0.05e-12)
    assert falling == pytest.approx(-5e-12, abs=0.05e-12)


def test_skew_without_edges_fails():
    time = np.linspace(0, 20 * PERIOD, 2001)
    with pytest.raises(MeasurementError):
        skew(time, np.zeros_like(time), square(time, 0), 0.6, 0.6, 0, 18 * PERIOD, PERIOD)


def test_settling_counts_cycles_to_stay_in_band():
    amplitudes = [0.0, 0.5, 0.9, 1.0, 0.97, 1.0, 1.0]
    assert settle_cycles(amplitudes, 1.0) == 4
    assert settle_cycles([1.0, 1.0, 1.0], 1.0) == 1
    assert settle_cycles([1.0, 0.5, 1.0, 1.0], 1.0) == 3


def test_settling_that_never_ends_fails():
    with pytest.raises(MeasurementError):
        settle_cycles([0.2, 0.5, 0.8], 1.0)
    with pytest.raises(MeasurementError):
        settle_cycles([], 1.0)


def test_cycle_amplitudes_follow_a_step():
    time = np.linspace(0, 10 * PERIOD, 100001)
    volts = np.where(time > 4 * PERIOD, 2.0, 1.0) * np.sin(2 * math.pi * FREQUENCY * time)
    amplitudes = cycle_amplitudes(time, volts, FREQUENCY, 0, 8)
    assert amplitudes[:4] == pytest.approx([1.0] * 4, rel=1e-3)
    assert amplitudes[4:] == pytest.approx([2.0] * 4, rel=1e-3)


def test_all_crossings_come_in_time_order_from_both_directions():
    time = np.linspace(0.0, 4.0, 401)
    volts = np.interp(time, [0, 1, 2, 3, 4], [0, 1, 0, 1, 0])
    assert all_crossings(time, volts, 0.25) == pytest.approx([0.25, 1.75, 2.25, 3.75])
    with pytest.raises(MeasurementError):
        all_crossings(time, volts[:-1], 0.25)
