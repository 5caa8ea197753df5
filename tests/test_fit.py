import math

import numpy as np
import pytest

from isalna import fit

F0 = 1.57542e9
W0 = 2 * math.pi * F0


# GATE NETWORK
def gate_case(**changes):
    params = {"cin": 2.4e-12, "rb": 1e4, "cp": 8e-14, "rg": 4.0, "ct": 0.62e-12, "gm": 0.045} | changes
    freq = np.array([1.4e9, 1.5e9, F0, 1.65e9, 1.75e9])
    z_ls = 1j * 2 * np.pi * freq * 1.5e-9 + 0.15
    return params, freq, fit.gate_response(2 * np.pi * freq, params, z_ls), z_ls


@pytest.mark.parametrize("changes", [{}, {"gm": 0.02, "ct": 1.2e-12}, {"rg": 12.0, "cin": 1.2e-12}])
def test_gate_recovers_known_network(changes):
    params, freq, response, z_ls = gate_case(**changes)
    found = fit.gate(freq, response["v_port"], response["v_g"], response["v_ls"], response["i_tank"], z_ls)
    for name in fit.GATE_NAMES:
        assert found[name] == pytest.approx(params[name], rel=1e-3), name


def test_gate_sees_a_halved_transconductance():
    params, freq, response, z_ls = gate_case()
    found = fit.gate(freq, response["v_port"], response["v_g"], response["v_ls"], response["i_tank"] / 2, z_ls)
    assert found["gm"] < 0.7 * params["gm"] or found["residual"] > 0.05


def test_gate_rejects_bad_input():
    params, freq, response, z_ls = gate_case()
    broken = response["v_g"].copy()
    broken[1] = np.nan
    with pytest.raises(ValueError):
        fit.gate(freq, response["v_port"], broken, response["v_ls"], response["i_tank"], z_ls)
    with pytest.raises(ValueError):
        fit.gate(freq[:1], response["v_port"][:1], response["v_g"][:1], response["v_ls"][:1], response["i_tank"][:1], z_ls[:1])
    with pytest.raises(ValueError):
        fit.gate(freq, response["v_port"][:-1], response["v_g"], response["v_ls"], response["i_tank"], z_ls)


# FOLLOWER
def follower_case(gm, y_shunt, cout, freq):
    omega = 2 * np.pi * freq
    y_cout = 1j * omega * cout
    load = 50.0

    # held: 1 A into rf_out, tank at zero
    y_fo = y_shunt + gm
    z_in = 1 / y_cout + 1 / y_fo
    v_rfout_held = 1 / (1 / z_in + 1 / load)
    i_pin = v_rfout_held / z_in
    v_fo_held = i_pin / y_fo

    # driven: tank at 1 V, rf_out on the load
    y_out = 1 / (1 / y_cout + load)
    v_fo = gm / (y_fo + y_out)
    i_out = v_fo * y_out
    return v_fo_held, i_pin, v_rfout_held, np.ones_like(v_fo), v_fo, i_out


def test_follower_recovers_known_values():
    freq = np.array([F0, 2 * F0, 3 * F0])
    gm = 0.028 + 1j * 2 * np.pi * freq * 50e-15
    y_shunt = 0.005 + 1j * 2 * np.pi * freq * 0.3e-12
    found = fit.follower(freq, *follower_case(gm, y_shunt, 7.4e-12, freq))
    assert np.allclose(found["gm"], gm, rtol=1e-9)
    assert np.allclose(found["y_shunt"], y_shunt, rtol=1e-9)
    assert np.allclose(found["cout"], 7.4e-12, rtol=1e-9)


def test_follower_rejects_a_dead_drive():
    freq = np.array([F0])
    case = list(follower_case(np.array([0.028]), np.array([0.005]), 7.4e-12, freq))
    case[3] = np.zeros(1)
    with pytest.raises(ValueError):
        fit.follower(freq, *case)


# TANK
def test_tank_line_through_the_codes():
    codes = np.arange(8)
    capacitance = 2.9e-12 + 0.16e-12 * codes
    conductance = 2.5e-4 + 2e-5 * codes
    y_follower = 1j * W0 * 20e-15
    y_core = conductance + 1j * W0 * capacitance + y_follower
    found = fit.tank(codes, W0, y_core, y_follower)
    assert found["ctank"] == pytest.approx(2.9e-12, rel=1e-9)
    assert found["dctank"] == pytest.approx(0.16e-12, rel=1e-9)
    assert found["gtank"] == pytest.approx(2.5e-4, rel=1e-9)
    assert found["dgtank"] == pytest.approx(2e-5, rel=1e-6)
    assert found["departure"] < 1e-9

    # a bank whose steps fall the other way
    found = fit.tank(codes[::-1], W0, y_core, y_follower)
    assert found["dctank"] == pytest.approx(-0.16e-12, rel=1e-9)


def test_tank_reports_a_bent_bank():
    codes = np.arange(8)
    capacitance = 2.9e-12 + 0.16e-12 * codes
    capacitance[5] *= 1.05
    found = fit.tank(codes, W0, 1j * W0 * capacitance, 0)
    assert 0.02 < found["departure"] < 0.06


# SECOND BANK
W2 = 2 * math.pi * 1.2276e9


def bank_case(c0=1.9e-12, dc=0.12e-12, r0=0.86, dr=0.034):
    codes = np.arange(8)
    return codes, 1 / (r0 + dr * codes + 1 / (1j * W2 * (c0 + dc * codes)))


def test_band_bank_recovers_a_series_bank():
    codes, added = bank_case()
    found = fit.band_bank(codes, W2, added)
    assert found["cband"] == pytest.approx(1.9e-12, rel=1e-9)
    assert found["dcband"] == pytest.approx(0.12e-12, rel=1e-9)
    assert found["rband"] == pytest.approx(0.86, rel=1e-9)
    assert found["drband"] == pytest.approx(0.034, rel=1e-6)
    assert found["departure"] < 1e-9

    # the loss of a series switch grows with the square of the bank's capacitance
    assert added[7].real / added[0].real == pytest.approx((1.9 + 0.84) ** 2 / 1.9 ** 2 * (0.86 + 7 * 0.034) / 0.86, rel=0.01)


def test_band_bank_reports_a_bent_bank():
    codes, added = bank_case()
    added[4] *= 1.04
    assert 0.02 < fit.band_bank(codes, W2, added)["departure"] < 0.06


def test_band_bank_rejects_what_no_series_bank_gives():
    codes, added = bank_case()
    with pytest.raises(ValueError):
        fit.band_bank(codes, W2, added.conj())
    with pytest.raises(ValueError):
        fit.band_bank(codes, W2, 1j * added.imag - 1e-3)
    with pytest.raises(ValueError):
        fit.band_bank(codes[:1], W2, added[:1])
    with pytest.raises(ValueError):
        fit.band_bank(codes, W2, added[:-1])


# NOISE
def noise_case(se, si, c):
    impedances = np.array([1e-3, 50, 150, 50 - 50j, 20 + 40j])
    totals = se + np.abs(impedances) ** 2 * si + 2 * (impedances * c).real
    return impedances, totals


def test_noise_sources_recover_known_values():
    impedances, totals = noise_case(1.2e-18, 4e-23, complex(2e-22, 7e-21))
    found = fit.noise_sources(impedances, totals)
    assert found["se"] == pytest.approx(1.2e-18, rel=1e-6)
    assert found["si"] == pytest.approx(4e-23, rel=1e-6)
    assert found["c"].real == pytest.approx(2e-22, rel=1e-4)
    assert found["c"].imag == pytest.approx(7e-21, rel=1e-6)


def test_noise_parameters_rebuild_the_densities():
    se, si, c = 1.2e-18, 4e-23, complex(-3e-22, 5e-21)
    params = fit.noise_parameters(se, si, c)
    impedances, totals = noise_case(se, si, c)

    # the model's series source, its correlated shunt current and the rest, at each source
    gamma = complex(params["ire"], params["iim"]) / math.sqrt(params["sv"])
    rebuilt = params["sv"] * np.abs(1 + gamma * impedances) ** 2 + params["iun"] ** 2 * np.abs(impedances) ** 2
    assert np.allclose(rebuilt, totals, rtol=1e-9)


def test_noise_rejects_bad_input():
    impedances, totals = noise_case(1.2e-18, 4e-23, 0)
    with pytest.raises(ValueError):
        fit.noise_sources(impedances[:3], totals[:3])
    with pytest.raises(ValueError):
        fit.noise_sources(impedances, -totals)
    with pytest.raises(ValueError):
        fit.noise_parameters(1e-18, 1e-24, complex(1e-20, 0))


# NONLINEAR TERMS
def harmonics(signal, time, order):
    return 2 * np.mean(signal * np.exp(-2j * np.pi * order * F0 * time))


@pytest.mark.parametrize("g2, g3", [(0.06, -0.045), (-0.03, 0.09)])
def test_power_terms_from_a_distorted_drive(g2, g3):
    time = np.arange(4096) / (4096 * F0) * 4
    rows = ([], [], [], [], [])
    for amplitude in (0.01, 0.02, 0.04):
        # the drive itself carries harmonics, as the gate does through Ls
        v = (amplitude * np.cos(2 * np.pi * F0 * time + 0.3) + 0.1 * amplitude ** 2 * np.cos(4 * np.pi * F0 * time - 1.0)
             + 0.05 * amplitude ** 3 * np.cos(6 * np.pi * F0 * time + 0.7))
        current = g2 * v ** 2 + g3 * v ** 3
        phasors = [harmonics(v, time, order) for order in (1, 2, 3)]
        for store, value in zip(rows, phasors + [harmonics(current, time, 2), harmonics(current, time, 3)]):
            store.append(value)
    found = fit.power_terms(*rows)
    assert found[0] == pytest.approx(g2, rel=0.02)
    assert found[1] == pytest.approx(g3, rel=0.02)


def test_power_terms_reject_a_missing_fundamental():
    with pytest.raises(ValueError):
        fit.power_terms([0, 0.01], [0, 0], [0, 0], [0, 0], [0, 0])


# DETECTOR
def test_detector_law_matches_the_mean_of_the_powers():
    a2, a4 = 12.0, -30.0
    amplitude = np.array([0.04, 0.1])
    law = fit.detector_law(amplitude, a2 * amplitude ** 2 + a4 * amplitude ** 4)

    # the filtered mean of c2 v^2 + c4 v^4 over a cosine gives back the rise
    phase = np.linspace(0, 2 * np.pi, 4000, endpoint=False)
    for level in (0.025, 0.063, 0.14):
        v = level * np.cos(phase)
        mean = np.mean(law["c2"] * v ** 2 + law["c4"] * v ** 4)
        assert mean == pytest.approx(a2 * level ** 2 + a4 * level ** 4, rel=1e-9)


def test_detector_law_rejects_bad_input():
    with pytest.raises(ValueError):
        fit.detector_law([0.04], [0.01])
    with pytest.raises(ValueError):
        fit.detector_law([0.04, 0.1], [0.01, -0.02])


def test_reading_error_takes_the_worst_in_either_order():
    reference = np.array([0.010, 0.060, 0.235])
    model = np.array([0.0115, 0.060, 0.2])
    first = fit.reading_error(model, reference)
    assert first == pytest.approx(0.035 / 0.0235)
    assert fit.reading_error(model[::-1], reference[::-1]) == pytest.approx(first)

    # the 2 mV floor holds for small readings
    assert fit.reading_error([0.0115], [0.010]) == pytest.approx(0.75)
    with pytest.raises(ValueError):
        fit.reading_error([0.01], [0.01, 0.02])
