import math
from pathlib import Path

import numpy as np
import pytest

from model import measure
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def gaussian_burst(centre_hz, sigma_s, span_s=8e-9, step=0.5e-12):
    time = np.arange(-span_s / 2, span_s / 2, step)
    return time, np.exp(-time**2 / (2 * sigma_s**2)) * np.cos(2 * math.pi * centre_hz * time)


def square(period_s, high_share, cycles, step=1e-12, low=0.0, high=1.0):
    time = np.arange(0, period_s * cycles, step)
    phase = (time % period_s) / period_s
    return time, np.where(phase < high_share, high, low)


# SPECTRUM

def test_gaussian_burst_centre_and_width():
    # |V(f)|^2 falls by 10 dB where (2 pi df sigma)^2 = ln 10, so the width is 2 df
    sigma = 0.5e-9
    time, value = gaussian_burst(4.0e9, sigma)
    centre, width = measure.centre_and_bandwidth(time, value, time[0] + 0.5e-9, time[-1])
    expected = 2 * math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    assert centre == pytest.approx(4.0e9, abs=5e6)
    assert width == pytest.approx(expected, rel=0.01)


def test_narrower_burst_is_wider_in_frequency():
    time, value = gaussian_burst(3.5e9, 0.25e-9)
    centre, width = measure.centre_and_bandwidth(time, value, time[0] + 0.5e-9, time[-1])
    assert centre == pytest.approx(3.5e9, abs=5e6)
    assert width == pytest.approx(2 * math.sqrt(math.log(10)) / (2 * math.pi * 0.25e-9), rel=0.01)


def test_second_harmonic_of_a_tenth_is_minus_20_db():
    time, value = gaussian_burst(4.0e9, 0.5e-9)
    envelope = np.exp(-time**2 / (2 * 0.5e-9**2))
    value = value + 0.1 * envelope * np.cos(2 * math.pi * 8.0e9 * time)
    level = measure.harmonic_dbc(*measure.spectrum(time, value, time[0], time[-1], 0.0), 4.0e9, 0.8e9)
    assert level == pytest.approx(-20.0, abs=0.3)


def test_third_harmonic_is_not_taken_for_the_second():
    time, value = gaussian_burst(4.0e9, 0.5e-9)
    envelope = np.exp(-time**2 / (2 * 0.5e-9**2))
    value = value + 0.3 * envelope * np.cos(2 * math.pi * 12.0e9 * time)
    spectrum = measure.spectrum(time, value, time[0], time[-1], 0.0)
    assert measure.harmonic_dbc(*spectrum, 4.0e9, 0.8e9) < -60
    assert measure.harmonic_dbc(*spectrum, 4.0e9, 0.8e9, order=3) == pytest.approx(
        20 * math.log10(0.3), abs=0.3)


@pytest.mark.parametrize("centre, width", [(4.0e9, 0.0), (-4.0e9, 0.8e9), (400e9, 0.8e9)])
def test_harmonic_without_a_band_fails(centre, width):
    time, value = gaussian_burst(4.0e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.harmonic_dbc(*measure.spectrum(time, value, time[0], time[-1], 0.0), centre, width)


def test_spectrum_resolution_is_5_mhz():
    time, value = gaussian_burst(4.0e9, 0.5e-9)
    frequency, _ = measure.spectrum(time, value, time[0], time[-1], 0.0)
    assert frequency[1] - frequency[0] == pytest.approx(5e6)


def test_window_outside_waveform_fails():
    time, value = gaussian_burst(4.0e9, 0.5e-9)
    with pytest.raises(MeasureError):
        measure.spectrum(time, value, time[0] - 1e-9, time[-1], 0.0)


def test_flat_spectrum_has_no_band():
    frequency = np.linspace(0, 10e9, 101)
    with pytest.raises(MeasureError):
        measure.minus_10db_band(frequency, np.ones_like(frequency))


@pytest.mark.parametrize("frequency, magnitude", [
    (np.linspace(0, 10e9, 101), np.full(101, np.nan)),
    (np.linspace(0, 10e9, 101), np.zeros(101)),
    (np.linspace(0, 10e9, 101), np.ones(100)),
    (np.linspace(10e9, 0, 101), np.exp(-np.linspace(0, 5, 101))),
])
def test_garbled_spectrum_fails(frequency, magnitude):
    with pytest.raises(MeasureError):
        measure.minus_10db_band(frequency, magnitude)
    with pytest.raises(MeasureError):
        measure.low_frequency_dbc(frequency, magnitude)


# TWO LOBES
# A carrier burst of sigma 0.5 ns at 4 GHz beside a baseband Gaussian, each scaled so that its own
# spectral peak stands a given number of decibels from the other's.

SIGMA = 0.5e-9


def gaussian_offset(decibels):
    """Half-width from the peak of a Gaussian spectrum at the given number of decibels down."""
    return math.sqrt(decibels / 10 * math.log(10)) / (2 * math.pi * SIGMA)


def two_lobes(low_lobe_db, sigma_low=1.0e-9):
    time, value = gaussian_burst(4.0e9, SIGMA)
    # the burst's spectral peak is sqrt(2 pi) sigma / 2, a baseband Gaussian's is sqrt(2 pi) sigma
    height = 0.5 * SIGMA / sigma_low * 10 ** (low_lobe_db / 20)
    return time, value + height * np.exp(-time**2 / (2 * sigma_low**2))


def band(time, value):
    return measure.minus_10db_band(*measure.spectrum(time, value, time[0], time[-1], 0.0))


def test_lobe_5_db_down_takes_the_band_to_dc():
    low, high = band(*two_lobes(-5.0))
    assert low == 0.0
    assert high == pytest.approx(4.0e9 + gaussian_offset(10), rel=0.005)


def test_lobe_15_db_down_leaves_the_band_alone():
    low, high = band(*two_lobes(-15.0))
    assert low == pytest.approx(4.0e9 - gaussian_offset(10), rel=0.005)
    assert high == pytest.approx(4.0e9 + gaussian_offset(10), rel=0.005)


def test_carrier_5_db_under_the_low_lobe_still_belongs_to_the_band():
    # the peak is now the low lobe, so the carrier's upper point lies 5 dB down its own slope
    low, high = band(*two_lobes(+5.0))
    assert low == 0.0
    assert high == pytest.approx(4.0e9 + gaussian_offset(5), rel=0.005)


def test_carrier_15_db_under_the_low_lobe_is_left_out():
    low, high = band(*two_lobes(+15.0, sigma_low=1.0e-9))
    assert low == 0.0
    assert high < 1.0e9


def test_upper_lobe_widens_the_band_upwards():
    time, value = gaussian_burst(4.0e9, SIGMA)
    envelope = np.exp(-time**2 / (2 * SIGMA**2))
    value = value + 10 ** (-5 / 20) * envelope * np.cos(2 * math.pi * 8.0e9 * time)
    low, high = band(time, value)
    assert low == pytest.approx(4.0e9 - gaussian_offset(10), rel=0.005)
    assert high == pytest.approx(8.0e9 + gaussian_offset(5), rel=0.005)


@pytest.mark.parametrize("low_lobe_db", [-5.0, -15.0])
def test_low_frequency_level(low_lobe_db):
    time, value = two_lobes(low_lobe_db)
    level = measure.low_frequency_dbc(*measure.spectrum(time, value, time[0], time[-1], 0.0))
    assert level == pytest.approx(low_lobe_db, abs=0.3)


def test_low_frequency_level_of_a_lobe_over_the_carrier_is_zero():
    time, value = two_lobes(+5.0)
    assert measure.low_frequency_dbc(*measure.spectrum(time, value, time[0], time[-1], 0.0)) == 0.0


def test_low_frequency_level_needs_bins_under_the_limit():
    frequency = np.linspace(0, 10e9, 101)
    with pytest.raises(MeasureError):
        measure.low_frequency_dbc(frequency, np.ones_like(frequency), below=50e6)


# BASELINE

def test_burst_is_taken_against_the_level_before_it():
    time, value = gaussian_burst(4.0e9, SIGMA)
    start = -3e-9
    centre, width = measure.centre_and_bandwidth(time, value + 0.4, start, time[-1])
    assert centre == pytest.approx(4.0e9, abs=5e6)
    assert width == pytest.approx(2 * gaussian_offset(10), rel=0.01)


@pytest.mark.parametrize("shift", [-0.15, 0.15])
def test_mean_moved_through_the_burst_takes_the_band_to_dc(shift):
    time, value = gaussian_burst(4.0e9, SIGMA)
    value = value + shift * (np.abs(time) < 1.2e-9)
    centre, width = measure.centre_and_bandwidth(time, value, -3e-9, time[-1])
    assert centre - width / 2 == 0.0
    assert centre == pytest.approx(0.5 * (4.0e9 + gaussian_offset(10)), rel=0.01)


def test_level_before_the_waveform_fails():
    time, value = gaussian_burst(4.0e9, SIGMA)
    with pytest.raises(MeasureError):
        measure.centre_and_bandwidth(time, value, time[0] + 50e-12, time[-1])


def test_level_before_is_the_mean_of_its_span():
    time = np.linspace(0, 1e-9, 1001)
    value = np.where(time < 0.5e-9, 0.2, 0.6)
    assert measure.level_before(time, value, 0.45e-9) == pytest.approx(0.2, abs=1e-3)
    assert measure.level_before(time, value, 0.9e-9) == pytest.approx(0.6, abs=1e-3)


# EDGES AND LEVELS

def test_swing_of_sine_is_twice_amplitude():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.275 * np.sin(2 * math.pi * 4e9 * time)
    assert measure.swing(time, value, 0, 4e-9) == pytest.approx(0.55, rel=1e-3)


def test_crossing_directions_are_not_swapped():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.5, +1) == pytest.approx([0.5])
    assert measure.crossings(time, value, 0.5, -1) == pytest.approx([2.5])


def test_duty_of_thirty_percent_square():
    time, value = square(250e-12, 0.3, 20)
    assert measure.duty(time, value, 0.5, 0, 5e-9) == pytest.approx(0.3, abs=0.01)


def test_half_cycles_find_the_runt():
    time = np.arange(0, 2e-9, 1e-12)
    value = np.where((time > 0.2e-9) & (time < 0.45e-9), 1.0, 0.0)
    value = np.where((time > 0.7e-9) & (time < 0.73e-9), 1.0, value)
    halves = measure.half_cycles(time, value, 0.5, 0, 2e-9)
    assert halves.min() == pytest.approx(30e-12, abs=2e-12)


def test_ripple_inside_the_hysteresis_makes_no_half_cycle():
    time = np.arange(0, 2e-9, 1e-12)
    value = 0.3 * np.sin(2 * math.pi * 4e9 * time) * (time > 1e-9)
    value = value + 0.01 * np.sin(2 * math.pi * 20e9 * time) * (time < 1e-9)
    assert measure.half_cycles(time, value, 0.0, 0, 2e-9).min() < 30e-12
    halves = measure.half_cycles(time, value, 0.0, 0, 2e-9, hysteresis=0.03)
    assert halves.min() == pytest.approx(125e-12, abs=2e-12)


@pytest.mark.parametrize("middle", [1.0625e-9, 1.1875e-9])
def test_runt_beyond_the_hysteresis_is_seen(middle):
    # the carrier flips for 20 ps in the middle of a positive and of a negative half-cycle
    time = np.arange(0, 3e-9, 1e-12)
    value = 0.3 * np.sign(np.sin(2 * math.pi * 4e9 * time + 1e-3))
    value = np.where(np.abs(time - middle) < 10e-12, -value, value)
    halves = measure.half_cycles(time, value, 0.0, 0.2e-9, 2.8e-9, hysteresis=0.03)
    assert halves.min() == pytest.approx(20e-12, abs=2e-12)


def test_negative_hysteresis_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        measure.half_cycles(time, np.sin(2 * math.pi * 4e9 * time), 0.0, 0, 2e-9, hysteresis=-0.1)


def test_periods_and_settling():
    period_list = [1.10, 1.05, 1.021, 1.0, 1.0, 1.005, 1.0, 0.999, 1.0]
    assert measure.settle_count(period_list) == 3
    assert measure.settle_count([1.0] * 8) == 0


def test_settling_against_the_median():
    # a drift late in the pulse does not count as start-up
    assert measure.settle_count([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.01, 1.01]) == 0


def test_settling_needs_enough_periods():
    with pytest.raises(MeasureError):
        measure.settle_count([1.0, 1.0, 1.0])


def test_period_of_square():
    time, value = square(300e-12, 0.5, 10)
    assert measure.periods(time, value, 0.5) == pytest.approx(np.full(8, 300e-12), abs=2e-12)


def three_lines(half_s, count, late=0.0):
    # three square waves of period 6 half_s, a third of a period apart; late delays every edge of
    # the first line
    time = np.arange(0, count * 6 * half_s, 0.25e-12)
    lines = []
    for k in range(3):
        shift = k * 2 * half_s + (late if k == 0 else 0.0)
        lines.append(np.where(((time - shift) % (6 * half_s)) < 3 * half_s, 1.0, 0.0))
    return time, lines


def test_carrier_periods_of_even_lines():
    time, lines = three_lines(111e-12, 4)
    period_list = measure.carrier_periods(time, lines, 0.5, start=0.1e-9)
    assert period_list == pytest.approx(np.full(period_list.size, 222e-12), abs=1e-12)
    assert period_list.size > 10


def test_carrier_periods_show_a_late_line():
    # edges of one line 20 ps late lengthen the period that ends on them and shorten the next
    time, lines = three_lines(111e-12, 4, late=20e-12)
    period_list = measure.carrier_periods(time, lines, 0.5, start=0.1e-9)
    assert period_list.max() == pytest.approx(242e-12, abs=1e-12)
    assert period_list.min() == pytest.approx(202e-12, abs=1e-12)
    assert period_list.size >= 10


def test_carrier_periods_need_three_lines():
    time, lines = three_lines(111e-12, 4)
    with pytest.raises(MeasureError):
        measure.carrier_periods(time, lines[:2], 0.5)
    with pytest.raises(MeasureError):
        measure.carrier_periods(time, [np.zeros_like(time)] * 3, 0.5)


def test_envelope_edges_order():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where((time > 2e-9) & (time < 5e-9), 1.8, 0.0)
    rise, fall = measure.envelope_edges(time, value, 0.9)
    assert rise == pytest.approx(2e-9, abs=2e-12)
    assert fall == pytest.approx(5e-9, abs=2e-12)


def test_envelope_that_never_rises_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.envelope_edges(time, np.zeros_like(time), 0.9)


# ENERGY

def test_energy_of_constant_power():
    time = np.linspace(0, 100e-9, 1001)
    voltage = np.full_like(time, 1.8)
    current = np.full_like(time, 1e-3)
    assert measure.energy(time, voltage, current, 0, 100e-9) == pytest.approx(180e-12, rel=1e-6)


def test_energy_sign_follows_current():
    time = np.linspace(0, 10e-9, 101)
    voltage = np.full_like(time, 1.8)
    assert measure.energy(time, voltage, -np.full_like(time, 1e-3), 0, 10e-9) < 0


# WORST CASE

@pytest.mark.parametrize("values", [{"a": -2.5, "b": 1.0}, {"b": 1.0, "a": -2.5}])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == "a"


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst({})


# READING

def test_read_wrdata_case():
    waves = measure.read_wrdata(CASES / "wrdata_small.txt", ["v(load)", "v(xdut.env0)"])
    assert waves["time"] == pytest.approx([0.0, 1e-12, 2e-12])
    assert waves["v(load)"] == pytest.approx([0.0, 0.1, -0.1])


def test_read_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(load)"])


def test_read_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", ["v(load)"])


def test_read_missing_vector_fails():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_small.txt", ["v(out)"])


def test_non_monotonic_time_fails():
    with pytest.raises(MeasureError):
        measure.swing(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0, 2)
