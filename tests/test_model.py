import math
import subprocess
from pathlib import Path

import pytest

from isalna.spice import Session

MODEL = Path(__file__).resolve().parents[1] / "model" / "isalna.va"
F_GPS = 1.57542e9
CTANK = 2.7e-12
DCTANK = 0.19e-12

DECK = """* model trim pins
.param vsupply=1.2 bit0=0 bit1=0 bit2=0 low=0 high=1.2
.model isalna_model isalna ctank={ctank} dctank={dctank} gtank=1e-3 dgtank=0
vdd vdd 0 {{vsupply}}
vt0 trim0 0 {{bit0 ? high : low}}
vt1 trim1 0 {{bit1 ? high : low}}
vt2 trim2 0 {{bit2 ? high : low}}
vrf rf_in 0 0
vls ls 0 0
vtank tank vdd dc 0 ac 1
rout rf_out 0 50
ven test_en 0 0
rmeter test_out 0 10meg
ndut vdd 0 rf_in ls tank rf_out trim0 trim1 trim2 test_en test_out isalna_model
.end
"""


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    osdi = tmp_path_factory.mktemp("model") / "isalna.osdi"
    subprocess.run(["openvaf", str(MODEL), "-o", str(osdi)], check=True, capture_output=True, timeout=120)
    session = Session(echo=False)
    session.cmd(f"osdi {osdi}")
    session.load(DECK.format(ctank=CTANK, dctank=DCTANK))
    return session


def tank_capacitance(session, code, low=0.0, high=1.2, supply=1.2):
    for bit in range(3):
        session.cmd(f"alterparam bit{bit}={(code >> bit) & 1}")
    session.cmd(f"alterparam low={low}")
    session.cmd(f"alterparam high={high}")
    session.cmd(f"alterparam vsupply={supply}")
    session.cmd("reset")
    session.run(f"ac lin 1 {F_GPS} {F_GPS}")
    current = -complex(session.vector("i(vtank)")[0])
    return current.imag / (2 * math.pi * F_GPS)


def test_model_reads_the_code_from_its_pins(session):
    measured = [tank_capacitance(session, code) for code in range(8)]
    assert measured == pytest.approx([CTANK + code * DCTANK for code in range(8)], rel=1e-6)


@pytest.mark.parametrize("supply", [1.2, 1.0])
def test_model_pins_switch_at_half_supply(session, supply):
    def level(volts):
        return 1 / (1 + math.exp(-(volts - supply / 2) / 0.02))

    low, high = supply / 2 - 0.05, supply / 2 + 0.05
    expected = CTANK + DCTANK * (level(high) * 5 + level(low) * 2)
    assert tank_capacitance(session, 5, low, high, supply) == pytest.approx(expected, rel=1e-4)
    assert tank_capacitance(session, 5, 0.0, supply, supply) == pytest.approx(CTANK + 5 * DCTANK, rel=1e-6)
