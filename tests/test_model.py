import math
import subprocess
from pathlib import Path

import pytest

from isalna.spice import Session

MODEL = Path(__file__).resolve().parents[1] / "model" / "isalna.va"
F_GPS = 1.57542e9
F_L2 = 1.2276e9
CTANK = 2.7e-12
DCTANK = 0.19e-12
CBAND = 2.0e-12
DCBAND = 0.12e-12
RBAND = 0.9
DRBAND = 0.05

DECK = """* model trim pins
.param vsupply=1.2 bit0=0 bit1=0 bit2=0 band=0 low=0 high=1.2 band_low=0 band_high=1.2 powered=1
.model isalna_model isalna ctank={ctank} dctank={dctank} gtank=1e-3 dgtank=0 idd=2.9e-3 id0=2e-3
+ cband={cband} dcband={dcband} rband={rband} drband={drband}
vdd vdd 0 {{vsupply}}
vt0 trim0 0 {{bit0 ? high : low}}
vt1 trim1 0 {{bit1 ? high : low}}
vt2 trim2 0 {{bit2 ? high : low}}
vb band 0 {{band ? band_high : band_low}}
vrf rf_in 0 0
vls ls 0 0
vtank tank vdd dc 0 ac 1
rout rf_out 0 50
ven test_en 0 0
vpower en 0 {{powered*vsupply}}
rmeter test_out 0 10meg
ndut vdd 0 rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_model
.end
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    osdi = tmp_path_factory.mktemp("model") / "isalna.osdi"
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True, capture_output=True, timeout=120)
    session = Session(echo=False)
    session.cmd(f"osdi {osdi}")
    session.load(DECK.format(ctank=CTANK, dctank=DCTANK, cband=CBAND, dcband=DCBAND, rband=RBAND, drband=DRBAND))
    return session


def tank_admittance(session, code, low=0.0, high=1.2, supply=1.2, band=0, band_low=0.0, band_high=1.2, f=F_GPS):
    for bit in range(3):
        session.cmd(f"alterparam bit{bit}={(code >> bit) & 1}")
    levels = {"low": low, "high": high, "vsupply": supply, "band": band, "band_low": band_low, "band_high": band_high, "powered": 1}
    for name, value in levels.items():
        session.cmd(f"alterparam {name}={value}")
    session.cmd("reset")
    session.run(f"ac lin 1 {f} {f}")
    return -complex(session.vector("i(vtank)")[0])


def tank_capacitance(session, code, low=0.0, high=1.2, supply=1.2):
    return tank_admittance(session, code, low, high, supply).imag / (2 * math.pi * F_GPS)


def level(volts, supply):
    return 1 / (1 + math.exp(-(volts - supply / 2) / 0.02))


def test_model_reads_the_code_from_its_pins(session):
    measured = [tank_capacitance(session, code) for code in range(8)]
    assert measured == pytest.approx([CTANK + code * DCTANK for code in range(8)], rel=1e-6)


@pytest.mark.parametrize("supply", [1.2, 1.0])
def test_model_pins_switch_at_half_supply(session, supply):
    low, high = supply / 2 - 0.05, supply / 2 + 0.05
    expected = CTANK + DCTANK * (level(high, supply) * 5 + level(low, supply) * 2)
    assert tank_capacitance(session, 5, low, high, supply) == pytest.approx(expected, rel=1e-4)
    assert tank_capacitance(session, 5, 0.0, supply, supply) == pytest.approx(CTANK + 5 * DCTANK, rel=1e-6)


# BAND PIN
def second_bank(code, on, f=F_L2):
    """C in series with the band switch, scaled by the band level as a trim unit is by its bit."""
    omega = 2 * math.pi * f
    return on / (RBAND + code * DRBAND + 1 / (1j * omega * (CBAND + code * DCBAND)))


@pytest.mark.parametrize("code", [0, 3, 7])
def test_model_tank_moves_with_the_band_pin(session, code):
    omega = 2 * math.pi * F_L2
    low = tank_admittance(session, code, band=0, f=F_L2)
    high = tank_admittance(session, code, band=1, f=F_L2)

    # band low leaves the L1 tank alone, band high adds the second bank and its switch loss
    assert low == pytest.approx(1e-3 + 1j * omega * (CTANK + code * DCTANK), rel=1e-6)
    assert high - low == pytest.approx(second_bank(code, 1.0), rel=1e-6)
    assert (high - low).imag / omega > 0.9 * (CBAND + code * DCBAND)
    assert (high - low).real > 0

    # the tank's resonance with a fixed coil moves down by the square root of the capacitance ratio
    assert high.imag / low.imag > 1.5


@pytest.mark.parametrize("supply", [1.2, 1.0])
def test_model_band_pin_switches_at_half_supply(session, supply):
    base = tank_admittance(session, 5, supply=supply, high=supply, band=0, f=F_L2)
    for volts in (supply / 2 - 0.05, supply / 2 + 0.05):
        added = tank_admittance(session, 5, supply=supply, high=supply, band=1, band_high=volts, f=F_L2) - base
        assert added == pytest.approx(second_bank(5, level(volts, supply)), rel=1e-4)


# POWER-DOWN
def supply_current(session, powered):
    session.cmd(f"alterparam powered={powered}")
    session.cmd("alterparam vsupply=1.2")
    session.cmd("reset")
    session.run("op")
    current = -float(session.vector("i(vdd)")[0])
    session.cmd("alterparam powered=1")
    session.cmd("reset")
    return current


def test_model_en_pin_powers_the_amplifier(session):
    # vdd feeds the pin current and, through vtank, the cascode current
    assert supply_current(session, 1) == pytest.approx(2.9e-3 + 2e-3, rel=1e-3)
    assert abs(supply_current(session, 0)) < 1e-9


# Every other pin at ground, so vdd sees the decap branch alone in AC
SUPPLY_DECK = """* model supply pin
.param powered=1
.model isalna_model isalna cdecap=100p rdecap=2.6
vdd vdd 0 dc 1.2 ac 1
vpower en 0 {powered*1.2}
ndut vdd 0 0 0 0 0 0 0 0 0 0 out en isalna_model
rmeter out 0 10meg
.end
"""


def supply_admittance(session, powered, f=F_GPS):
    session.load(SUPPLY_DECK)
    session.cmd(f"alterparam powered={powered}")
    session.cmd("reset")
    session.run(f"ac lin 1 {f} {f}")
    return -complex(session.vector("i(vdd)")[0])


def test_model_decap_is_a_damped_capacitance_switched_by_en(tmp_path):
    osdi = tmp_path / "isalna.osdi"
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True, capture_output=True, timeout=120)
    session = Session(echo=False)
    session.cmd(f"osdi {osdi}")
    omega = 2 * math.pi * F_GPS
    assert supply_admittance(session, 1) == pytest.approx(1 / (2.6 + 1 / (1j * omega * 100e-12)), rel=1e-3)
    assert abs(supply_admittance(session, 0)) < 1e-6
