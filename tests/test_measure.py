import math

import numpy as np
import pytest
import skrf

from isalna import measure

Z0 = 50.0
F_GPS = 1.57542e9
FREQ = np.array([1.5e9, 1.55e9, 1.6e9])


def t_pad_voltages(series, shunt):
    """Port voltages of a symmetric T pad driven by 1 V behind 50 ohm and loaded by 50 ohm."""
    branch = series + Z0
    parallel = shunt * branch / (shunt + branch)
    v1 = (series + parallel) / (series + parallel + Z0)
    v2 = v1 * parallel / (series + parallel) * Z0 / branch
    return v1, v2


def symmetric_network(series, shunt, freq=FREQ):
    v1, v2 = t_pad_voltages(series, shunt)
    ones = np.ones(len(freq))
    return measure.two_port(freq, v1 * ones, v2 * ones, v2 * ones, v1 * ones)


def matched_pad(loss_db):
    k = 10 ** (loss_db / 20)
    return Z0 * (k - 1) / (k + 1), 2 * Z0 * k / (k * k - 1)


def pads(s21_values):
    """Matched pads whose S21 changes with frequency."""
    s = np.zeros((len(s21_values), 2, 2), dtype=complex)
    s[:, 1, 0] = s21_values
    s[:, 0, 1] = s21_values
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=s, z0=Z0)


# S-PARAMETERS
def test_series_resistor():
    network = symmetric_network(50.0 / 2, 1e30)
    s = network.s[0]
    assert s[1, 0] == pytest.approx(2 / 3)
    assert s[0, 0] == pytest.approx(1 / 3)
    assert measure.db(s[1, 0]) == pytest.approx(-3.5218, abs=1e-4)
    assert measure.db(s[0, 0]) == pytest.approx(-9.5424, abs=1e-4)


def test_matched_6db_pad():
    network = symmetric_network(*matched_pad(6.0206))
    s = network.s
    assert np.abs(s[:, 0, 0]) == pytest.approx(0, abs=1e-9)
    assert np.abs(s[:, 1, 1]) == pytest.approx(0, abs=1e-9)
    assert s[:, 1, 0] == pytest.approx(0.5, abs=1e-5)
    assert s[:, 0, 1] == pytest.approx(s[:, 1, 0])
    assert measure.db(s[:, 1, 0]) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.mu(network) == pytest.approx(4.0, rel=1e-4)
    assert np.all(measure.mu(network) > 1)


def test_port_order_of_an_l_pad():
    # 50 ohm in series from port 1, 100 ohm across port 2
    ones = np.ones(3)
    network = measure.two_port(FREQ, 0.625 * ones, 0.25 * ones, 0.25 * ones, 0.5 * ones)
    s = network.s[0]
    assert s[0, 0] == pytest.approx(0.25)
    assert s[1, 1] == pytest.approx(0.0, abs=1e-12)
    assert s[1, 0] == pytest.approx(0.5)
    assert s[0, 1] == pytest.approx(0.5)
    assert network.f == pytest.approx(FREQ)
    assert network.z0[0, 0] == pytest.approx(Z0)

    # (1 - 1/16) / (|0 + 1/4 * 1/4| + 1/4)
    assert measure.mu(network) == pytest.approx(3.0)


def test_two_port_accepts_complex_scale_from_ngspice():
    ones = np.ones(3)
    network = measure.two_port(FREQ.astype(complex), 0.5 * ones, 0.25 * ones, 0.25 * ones, 0.5 * ones)
    assert network.f == pytest.approx(FREQ)


@pytest.mark.parametrize("freq, voltage", [
    (np.array([]), np.array([])),
    (FREQ, np.array([0.5, np.nan, 0.5])),
    (FREQ, np.array([0.5, 0.5])),
    (np.array([1.5e9, 1.5e9, 1.6e9]), np.full(3, 0.5)),
    (np.array([1.6e9, 1.55e9, 1.5e9]), np.full(3, 0.5)),
    (FREQ + 1j, np.full(3, 0.5)),
    (None, np.full(3, 0.5)),
])
def test_two_port_rejects_bad_input(freq, voltage):
    with pytest.raises(ValueError):
        measure.two_port(freq, voltage, voltage, voltage, voltage)


def test_db_rejects_zero_and_nan():
    with pytest.raises(ValueError):
        measure.db(0.0)
    with pytest.raises(ValueError):
        measure.db([1.0, math.nan])


# SWEEP READING
def test_value_at_interpolates():
    assert measure.value_at([1.0, 2.0, 3.0], [10.0, 20.0, 40.0], 2.5) == pytest.approx(30.0)
    with pytest.raises(ValueError):
        measure.value_at([1.0, 2.0, 3.0], [10.0, 20.0, 40.0], 3.5)


@pytest.mark.parametrize("values, expected_max, expected_min", [
    ([1, 5, 2, 0, 3], (5, 1.0), (0, 3.0)),
    ([3, 0, 2, 5, 1], (5, 3.0), (0, 1.0)),
])
def test_band_worst_both_orders(values, expected_max, expected_min):
    freq = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.band_max(freq, values, 0.0, 4.0) == pytest.approx(expected_max)
    assert measure.band_min(freq, values, 0.0, 4.0) == pytest.approx(expected_min)


def test_band_includes_interpolated_edges():
    freq = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 10.0, 20.0, 30.0]
    assert measure.band_max(freq, values, 0.5, 2.5) == pytest.approx((25.0, 2.5))
    assert measure.band_min(freq, values, 0.5, 2.5) == pytest.approx((5.0, 0.5))
    assert measure.band_max(freq, values[::-1], 0.5, 2.5) == pytest.approx((25.0, 0.5))


@pytest.mark.parametrize("f_lo, f_hi", [(-0.5, 2.0), (1.0, 3.5), (1.2, 1.8), (2.0, 1.0)])
def test_band_rejects_bad_band(f_lo, f_hi):
    with pytest.raises(ValueError):
        measure.band_max([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 2.0, 3.0], f_lo, f_hi)


def test_peak_frequency_both_orders():
    freq = [1.0, 2.0, 3.0]
    assert measure.peak_frequency(freq, [1.0, 5.0, 2.0]) == pytest.approx(2 + 1 / 14)
    assert measure.peak_frequency(freq, [2.0, 5.0, 1.0]) == pytest.approx(2 - 1 / 14)


def test_peak_frequency_of_a_resonance():
    f_peak = 0.96 * F_GPS
    quality = 8.0
    freq = np.linspace(1.2e9, 2.0e9, 201)
    response = 1 / np.sqrt(1 + quality ** 2 * (freq / f_peak - f_peak / freq) ** 2)
    found = measure.peak_frequency(freq, measure.db(response))
    assert found == pytest.approx(f_peak, rel=1e-4)
    magnitude, signed = measure.peak_error_pct(found, F_GPS)
    assert signed == pytest.approx(-4.0, abs=0.01)
    assert magnitude == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize("values", [[5.0, 3.0, 1.0], [1.0, 3.0, 5.0], [2.0, 2.0, 2.0]])
def test_peak_frequency_undecided(values):
    with pytest.raises(ValueError):
        measure.peak_frequency([1.0, 2.0, 3.0], values)


# FIGURES
def test_peak_error_pct():
    assert measure.peak_error_pct(0.96 * F_GPS, F_GPS) == pytest.approx((4.0, -4.0))
    assert measure.peak_error_pct(1.04 * F_GPS, F_GPS) == pytest.approx((4.0, 4.0))


@pytest.mark.parametrize("values, expected", [([10.0, 12.0, 11.0], 1), ([11.0, 12.0, 10.0], 1), ([3.0, 1.0, 2.0], 0),
                                               ([2.0, 1.0, 3.0], 2), ([5.0, 5.0, 1.0], 0)])
def test_best_index_both_orders(values, expected):
    assert measure.best_index(values) == expected


def test_best_index_rejects_garbled():
    with pytest.raises(ValueError):
        measure.best_index([1.0, math.nan])
    with pytest.raises(ValueError):
        measure.best_index([])


def test_code_error_steps():
    assert measure.code_error_steps(3, 5) == 2
    assert measure.code_error_steps(5, 3) == 2
    with pytest.raises(ValueError):
        measure.code_error_steps(2.5, 3)


def test_s21_error_db_both_signs():
    assert measure.s21_error_db(12.0, 15.0) == pytest.approx((3.0, -3.0))
    assert measure.s21_error_db(15.0, 12.0) == pytest.approx((3.0, 3.0))
    with pytest.raises(ValueError):
        measure.s21_error_db(math.nan, 12.0)


def test_noise_figure_known_answer():
    reference = 4 * measure.BOLTZMANN * 290.0 * 50.0
    assert measure.noise_figure_db(2 * reference) == pytest.approx(10 * math.log10(2))
    assert measure.noise_figure_db(reference) == pytest.approx(0.0, abs=1e-9)
    values = measure.noise_figure_db(np.array([2.0, 4.0]) * reference)
    assert values == pytest.approx(10 * np.log10([2.0, 4.0]))


def test_noise_factor_below_one_fails():
    reference = 4 * measure.BOLTZMANN * 290.0 * 50.0
    with pytest.raises(ValueError):
        measure.noise_figure_db(0.9 * reference)
    with pytest.raises(ValueError):
        measure.noise_figure_db(np.array([2.0, 0.5]) * reference)
    with pytest.raises(ValueError):
        measure.noise_figure_db(np.array([]))
    with pytest.raises(ValueError):
        measure.noise_figure_db(math.nan)


# STABILITY
@pytest.mark.parametrize("s21_values, expected_index", [([0.5, 0.6, 0.7], 2), ([0.7, 0.6, 0.5], 0)])
def test_mu_min_both_orders(s21_values, expected_index):
    value, frequency = measure.mu_min(pads(s21_values))
    assert value == pytest.approx(1 / s21_values[expected_index] ** 2)
    assert frequency == pytest.approx(FREQ[expected_index])


@pytest.mark.parametrize("s21_values, expected_index", [([0.9, 0.6, 0.7], 2), ([0.9, 0.7, 0.6], 1)])
def test_mu_min_above_skips_lower_points(s21_values, expected_index):
    value, frequency = measure.mu_min(pads(s21_values), above=FREQ[1])
    assert value == pytest.approx(1 / s21_values[expected_index] ** 2)
    assert frequency == pytest.approx(FREQ[expected_index])


def test_mu_min_above_the_sweep_fails():
    with pytest.raises(ValueError):
        measure.mu_min(pads([0.5, 0.6, 0.7]), above=2e9)


def output_reflecting(s21_values, s22_values):
    """Unilateral two-port with a matched input, where mu is 1 / |S22|."""
    s = np.zeros((len(FREQ), 2, 2), dtype=complex)
    s[:, 1, 0] = s21_values
    s[:, 1, 1] = s22_values
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQ, unit="hz"), s=s, z0=Z0)


@pytest.mark.parametrize("s22_values, expected_index", [([0.98, 0.5, 0.6], 2), ([0.98, 0.6, 0.5], 1)])
def test_mu_where_gain_skips_points_without_gain(s22_values, expected_index):
    network = output_reflecting([0.01, 3.0, 3.0], s22_values)
    assert measure.mu_min(network)[0] == pytest.approx(1 / 0.98)
    value, frequency = measure.mu_where_gain(network, -20.0)
    assert value == pytest.approx(1 / s22_values[expected_index])
    assert frequency == pytest.approx(FREQ[expected_index])


def test_mu_where_gain_without_gain_fails():
    with pytest.raises(ValueError):
        measure.mu_where_gain(output_reflecting([0.01, 0.02, 0.05], [0.9, 0.9, 0.9]), -20.0)
    with pytest.raises(ValueError):
        measure.mu_where_gain(output_reflecting([0.5, 0.5, 0.5], [0.9, 0.9, 0.9]), math.nan)


def test_mu_rejects_non_network():
    with pytest.raises(ValueError):
        measure.mu(np.zeros((3, 2, 2)))


# TRANSIENT
def uneven_time(stop, mean_step, seed=1):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.uniform(0.2, 1.8, size=int(1.2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_tone_and_cw_gain_on_uneven_steps():
    time = uneven_time(20e-9, 5e-12)
    signal = 0.3 * np.cos(2 * np.pi * F_GPS * time + 0.7) + 0.05
    phasor = measure.tone(time, signal, F_GPS)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=1e-3)
    assert measure.cw_gain_db(time, signal, F_GPS, 0.1) == pytest.approx(20 * math.log10(6), abs=0.01)


def test_cw_gain_skips_the_start_up():
    time = uneven_time(40e-9, 5e-12)
    envelope = np.where(time < 20e-9, 0.05, 0.3)
    signal = envelope * np.cos(2 * np.pi * F_GPS * time)
    assert measure.cw_gain_db(time, signal, F_GPS, 0.1, t_start=20e-9) == pytest.approx(20 * math.log10(6), abs=0.02)
    assert measure.cw_gain_db(time, signal, F_GPS, 0.1) < 20 * math.log10(6) - 1


def test_tone_rejects_short_record():
    time = np.linspace(0, 0.5 / F_GPS, 50)
    with pytest.raises(ValueError):
        measure.tone(time, np.sin(2 * np.pi * F_GPS * time), F_GPS)


def test_tone_rejects_garbled_record():
    time = np.linspace(0, 10 / F_GPS, 500)
    with pytest.raises(ValueError):
        measure.tone(time[::-1], np.sin(2 * np.pi * F_GPS * time), F_GPS)
    with pytest.raises(ValueError):
        measure.tone(time, np.sin(2 * np.pi * F_GPS * time)[:-1], F_GPS)


def test_detector_reading_of_a_rippled_level():
    time = uneven_time(40e-9, 5e-12)
    level = 0.7 + 0.004 * np.cos(2 * np.pi * F_GPS * time + 0.4) + 0.0015 * np.cos(4 * np.pi * F_GPS * time - 1.1)
    reading, ripple, ripple_2f = measure.detector_reading(time, level, F_GPS, 16)
    assert reading == pytest.approx(0.7, abs=2e-6)
    assert ripple == pytest.approx(0.004, rel=1e-3)
    assert ripple_2f == pytest.approx(0.0015, rel=5e-3)


def test_detector_reading_takes_the_last_periods():
    time = uneven_time(40e-9, 5e-12)
    window_start = time[-1] - 16 / F_GPS
    level = np.where(time < window_start - 1e-9, 0.2, 0.7) + 0.01 * np.sin(2 * np.pi * F_GPS * time)
    reading, ripple, _ = measure.detector_reading(time, level, F_GPS, 16)
    assert reading == pytest.approx(0.7, abs=1e-5)
    assert ripple == pytest.approx(0.01, rel=1e-3)


def test_detector_reading_over_a_part_period_differs():
    time = uneven_time(40e-9, 5e-12)
    level = 0.7 + 0.02 * np.sin(2 * np.pi * F_GPS * time)
    whole, _, _ = measure.detector_reading(time, level, F_GPS, 16)
    tail = time >= time[-1] - 15.5 / F_GPS
    part = np.trapezoid(level[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    assert whole == pytest.approx(0.7, abs=1e-5)
    assert abs(part - 0.7) > 1e-4


@pytest.mark.parametrize("periods", [0, 70, 2.5, True])
def test_detector_reading_rejects_bad_periods(periods):
    time = uneven_time(40e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.detector_reading(time, np.ones_like(time), F_GPS, periods)


def test_detector_reading_rejects_garbled_record():
    time = uneven_time(40e-9, 5e-12)
    level = np.ones_like(time)
    with pytest.raises(ValueError):
        measure.detector_reading(time[::-1], level, F_GPS, 16)
    with pytest.raises(ValueError):
        measure.detector_reading(time, level[:-1], F_GPS, 16)
    level[10] = np.nan
    with pytest.raises(ValueError):
        measure.detector_reading(time, level, F_GPS, 16)


@pytest.mark.parametrize("direction", [1, -1])
def test_settling_of_a_rippled_exponential(direction):
    time = uneven_time(60e-9, 5e-12)
    level = 0.6 + direction * 0.1 * (1 - np.exp(-time / 4e-9)) + 0.003 * np.cos(2 * np.pi * F_GPS * time)
    settle, tau = measure.settling(time, level, F_GPS, 16)
    assert tau == pytest.approx(4e-9, rel=0.03)
    assert settle == pytest.approx(4e-9 * math.log(100), rel=0.03)


def test_settling_time_counts_from_the_record_start():
    time = uneven_time(60e-9, 5e-12)
    level = 0.6 + 0.1 * (1 - np.exp(-time / 4e-9))
    settle, _ = measure.settling(time + 100e-9, level, F_GPS, 16)
    assert settle == pytest.approx(4e-9 * math.log(100), rel=0.03)


def test_settling_refuses_an_unsettled_or_flat_output():
    time = uneven_time(40e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.settling(time, 0.6 + 0.1 * (1 - np.exp(-time / 20e-9)), F_GPS, 16)
    with pytest.raises(ValueError):
        measure.settling(time, np.full_like(time, 0.6), F_GPS, 16)
    with pytest.raises(ValueError):
        measure.settling(time, 0.6 + 0.1 * (1 - np.exp(-time / 4e-9)), F_GPS, 16, fraction=0.3)


def test_available_emf_amplitude():
    assert measure.available_emf_amplitude(-30.0) == pytest.approx(0.02)
    assert measure.available_emf_amplitude(0.0, z0=50.0) == pytest.approx(math.sqrt(0.4))


def two_tone(a1, a3, amplitude, f1, f2, stop, mean_step):
    time = uneven_time(stop, mean_step)
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time))
    return time, a1 * x + a3 * x ** 3


def test_iip3_of_a_cubic():
    # With P = A^2 / (2 * 50) per tone, IIP3 is -10 dBm at A = sqrt(4/3 |a1/a3|) = 0.1 V.
    a1, a3 = 10.0, -4 / 3 * 10.0 / 0.1 ** 2
    p_in = -40.0
    amplitude = math.sqrt(2 * Z0 * 1e-3 * 10 ** (p_in / 10))
    f1, f2 = 1.574e9, 1.576e9
    time, output = two_tone(a1, a3, amplitude, f1, f2, stop=600e-9, mean_step=5e-12)
    result = measure.iip3_dbm(time, output, f1, f2, p_in, t_start=50e-9)
    assert result["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert result["im3_dbc"] == pytest.approx(-60.0, abs=0.2)
    assert result["fund_dbc"] == pytest.approx(0.0, abs=0.01)
    assert result["periods"] == 1


def test_iip3_rejects_incoherent_tones():
    time, output = two_tone(10.0, -1000.0, 0.003, 1.574e9, 1.576e9, stop=600e-9, mean_step=5e-12)
    with pytest.raises(ValueError):
        measure.iip3_dbm(time, output, 1.574e9, 1.576e9 * (1 + 1e-4), -40.0)


def test_iip3_rejects_short_record():
    time, output = two_tone(10.0, -1000.0, 0.003, 1.574e9, 1.576e9, stop=400e-9, mean_step=5e-12)
    with pytest.raises(ValueError):
        measure.iip3_dbm(time, output, 1.574e9, 1.576e9, -40.0)


def test_iip3_rejects_im3_in_numerical_noise():
    time, output = two_tone(10.0, 0.0, 0.003, 1.574e9, 1.576e9, stop=600e-9, mean_step=5e-12)
    with pytest.raises(ValueError):
        measure.iip3_dbm(time, output, 1.574e9, 1.576e9, -40.0)


# TWO-TONE AT THE L2 TONES
# The twotone bench's record: 613 and 614 times 2 MHz, whole cycles of the 500 ns common period after 30 ns.
L2_TONES = (1.226e9, 1.228e9)


@pytest.mark.parametrize("sign", [-1, 1])
@pytest.mark.parametrize("iip3", [-5.0, -12.0])
def test_iip3_of_a_cubic_at_the_l2_tones(sign, iip3):
    a1, p_in = 6.0, -35.0
    amplitude = math.sqrt(2 * Z0 * 1e-3 * 10 ** (p_in / 10))
    a3 = sign * 4 / 3 * a1 / (2 * Z0 * 1e-3 * 10 ** (iip3 / 10))
    time = uneven_time(540e-9, 5e-12, seed=3)
    x = amplitude * (np.cos(2 * np.pi * L2_TONES[0] * time + 0.4) + np.cos(2 * np.pi * L2_TONES[1] * time - 1.1))
    result = measure.iip3_dbm(time, a1 * x + a3 * x ** 3, *L2_TONES, p_in, t_start=30e-9)

    # Each fundamental gains 9/4 a3 A^3 from the cubic, each product at 2 f1 - f2 and 2 f2 - f1 is 3/4 a3 A^3.
    fundamental = abs(a1 * amplitude + 9 / 4 * a3 * amplitude ** 3)
    im3_dbc = 20 * math.log10(3 / 4 * abs(a3) * amplitude ** 3 / fundamental)
    assert result["im3_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert result["im3_low_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert result["im3_high_dbc"] == pytest.approx(im3_dbc, abs=0.02)
    assert result["iip3_dbm"] == pytest.approx(p_in - im3_dbc / 2, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(iip3, abs=0.1)
    assert result["fund_v"] == pytest.approx(fundamental, rel=1e-3)
    assert result["periods"] == 1


@pytest.mark.parametrize("tones", [
    (1.2261e9, 1.2281e9),          # 2 MHz apart, but 613.05 and 614.05 cycles in 500 ns
    (1.226e9, 1.2281e9),           # one tone on the grid, the other off it
    (1.226e9, 1.228e9 + 50e3),     # 614.025 cycles
    (1.2255e9, 1.2275e9),          # whole cycles of 2 us only, longer than the record
])
def test_iip3_refuses_tones_off_the_record_grid(tones):
    time = uneven_time(540e-9, 5e-12, seed=3)
    x = 0.0056 * (np.cos(2 * np.pi * tones[0] * time) + np.cos(2 * np.pi * tones[1] * time))
    with pytest.raises(ValueError):
        measure.iip3_dbm(time, 6.0 * x - 500.0 * x ** 3, *tones, -35.0, t_start=30e-9)
