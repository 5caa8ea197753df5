"""Fit of the behavioural model to the core at one corner in both bands, and the model's own runs."""

import functools
import math
import re
import sys

import numpy as np

from bench import fixture
from isalna import fit, measure, trim
from isalna.spice import Session

L1 = fixture.BANDS["l1"]
L2 = fixture.BANDS["l2"]
F0 = fixture.F0
Z0 = fixture.Z0
OSDI = fixture.ROOT / "build" / "model" / "isalna.osdi"

# One gate network serves both bands, so it is fitted across both.
GATE_SWEEP = "lin 14 1.10g 1.75g"
# The follower's 2.45 mA leaves 120 mV peak into 50 ohm, about -27 dBm at the input, so the levels stay below.
TONE_DBM = (-38.0, -34.0, -30.0)
HOLD_FACTOR = 5.0                         # the model's g2 and g3 terms stop growing at 5 times the top level's swing
TONE_SETTLE = 15e-9
TONE_PERIODS = 8

# Ascending tap levels with a dwell of whole periods each, so every step adds a coherent sine.
DETECTOR_TAPS_MV = (25.0, 40.0, 63.0, 100.0, 140.0)
DETECTOR_FIT_MV = (40.0, 100.0)
DETECTOR_DWELL_PERIODS = 63               # 40 ns, longer than the tester's dwell so the law sees settled readings

# Noiseless source impedances for the input noise, from near a short to 150 ohm and both reactances.
NOISE_SOURCES = ((1e-3, 0.0), (50.0, 0.0), (150.0, 0.0), (50.0, -50.0), (20.0, 40.0))

# The fits see the die on near-ideal supply and ground wires, so its block quantities are its own.
# S21 and NF, of the model and the transistors alike, are taken in the package.
FIT_WIRE = 1e-6

# Net names inside the core
FOLLOWER_NET = "xdut.fo"
MODEL_TAP = "ndut#fo"


@functools.cache
def gate_vector():
    """The M1 gate's voltage vector. The extracted netlist is flat, the schematic keeps the lna instance."""
    _, netlist = fixture.signoff_files()
    text = netlist.read_text().lower()
    if re.search(r"^\.subckt\s+lna\b", text, re.MULTILINE):
        return "v(xdut.xlna.g)"
    if re.search(r"\bxlna_g\b", text):
        return "v(xdut.xlna_g)"
    sys.exit(f"{netlist} holds no M1 gate net, neither xlna.g nor xlna_g")


# DECKS
def _harmonics(band):
    return f"lin 3 {band.f0:.8g} {3 * band.f0:.8g}"


def _tone_sources(f0, tones=None):
    if tones:
        nodes = ["e1_tones"] + [f"e1_tone{index}" for index in range(1, len(tones))] + ["0"]
        lines = [f"v1_tone{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {{amplitude}} {frequency:.8g})"
                 for index, frequency in enumerate(tones)]
        return "\n".join(lines), ""
    steps = len(DETECTOR_TAPS_MV) - 1
    nodes = ["e1_tones"] + [f"e1_step{index}" for index in range(1, steps + 1)] + ["0"]
    lines = [f"v1_tone {nodes[0]} {nodes[1]} dc 0 sin(0 {{amplitude}} {f0:.8g})"]
    for index in range(1, steps + 1):
        delay = index * DETECTOR_DWELL_PERIODS / f0
        lines.append(f"v1_step{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {{step{index}}} {f0:.8g} {delay:.10g})")
    return "\n".join(lines), " ".join(f"step{index}=0" for index in range(1, steps + 1))


def deck(title, dut, band=L1, code=3, test=0, include_netlist=True, quiet_noise=False, tones=None):
    """The fixture of one band with an ammeter at each RF pin, current injection at rf_in, tank and
    rf_out, and a switchable hold of the tank at AC ground. dut is the instance line on the pins
    vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en, inside the package,
    whose board side of rf_out is the port p2.

    With quiet_noise the source is a noiseless impedance driven by vns, and the coils are silent,
    so a noise analysis sees the core alone.
    """
    header, netlist = fixture.signoff_files()
    source_dtemp = 16.85 - fixture.corner_temperature(header)
    tones, steps = _tone_sources(band.f0, tones)
    coil_noise = " noisy=0" if quiet_noise else ""
    coil_band = f" f={band.f0:.8g}"
    if quiet_noise:
        source = """vns e_ns 0 dc 0 ac 1
rzs e_ns zs_a 1e-3 noisy=0
lzs zs_a zs_b 1e-15
czs zs_b rf_node 1
* A DC path for the input, which the series cap leaves floating
rdc rf_node 0 1e9 noisy=0"""
    else:
        source = f"""v1 e1 e1_tones dc 0 ac 1
{tones}
r1 e1 p1 {Z0} dtemp={source_dtemp:.6g}
xlg p1 rf_node {band.gate_coil}"""
    netlist_line = f'.include "{netlist}"' if include_netlist else ""
    return f"""* {title}
.include "{header}"
{netlist_line}
.include "{fixture.ROOT}/board/coils.spice"
.include "{fixture.ROOT}/board/package.spice"

.param code={code} test={test} band={band.pin} amplitude=0 en=1 wire=1 {steps}
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}} bit2={{floor(code/4)}}

* SUPPLY
* vdd_ac drives the die's supply pin alone, for the decoupling's fit.
vdd vdd 0 {{vdd}}
vdd_ac vdd vdd_pkg dc 0 ac 0

* PORT 1
{source}
iin 0 rf_node dc 0 ac 0
vam_in rf_node rf_in dc 0

* PORT 2, NOISELESS LOAD
vam_out rf_out out_node dc 0
iout 0 out_node dc 0 ac 0
r2 p2 e2 {Z0} noisy=0
v2 e2 0 dc 0 ac 0

* BOARD COILS
vam_ls ls ls_node dc 0
xls ls_node 0 coil_ls{coil_band}{coil_noise}
xld vdd tank_node coil_ld{coil_band}{coil_noise}
vam_t tank_node tank dc 0
itank 0 tank_node dc 0 ac 0

* TANK HOLD
* A 1 F cap to vdd through rhold, 1 Tohm when released and 1 mohm when the tank is held.
rhold tank_node tank_hold 1e12 noisy=0
chold tank_hold vdd 1

{fixture.HOST_PINS}
* PACKAGE
* Its pads sit outside the ammeters, so the fit sees the die alone and the model is packaged alike.
xpackage vdd_pkg p2 vdd_die vss_die rf_node ls_node tank_node out_node trim0 trim1 trim2 band test_en test_out en package wire={{wire}}
{dut}
.end
"""


CORE = "xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core"


def core_session(folder, name):
    """A session with the model loaded and the fit deck of the core sourced, band L1."""
    session = Session()
    load_model(session)
    source_core(session, folder, name, L1)
    return session


def source_core(session, folder, name, band):
    path = folder / f"{name}.sp"
    path.write_text(deck(f"isalna model fit on the core, band {band.name}", CORE, band=band))
    session.source(path)


def model_card(params):
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    return f".model isalna_model isalna {values}\nndut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_model"


def load_model(session):
    if not OSDI.is_file():
        raise SystemExit(f"{OSDI} is missing: run make model")
    session.cmd(f"osdi {OSDI}")


# SMALL STEPS
def _set(session, **values):
    for name, value in values.items():
        session.cmd(f"alter {name} {value}")


def _ac(session, sweep, names):
    session.run(f"ac {sweep}")
    freq = session.vector("frequency").real
    return freq, {name: session.vector(name) for name in names}


def wires(session, scale):
    """Scale every wire of the package, FIT_WIRE for the fits and 1 for the application."""
    session.cmd(f"alterparam wire={scale}")
    session.cmd("reset")


def _hold(session, held):
    _set(session, rhold=1e-3 if held else 1e12)


def _inject(session, port=None):
    for source in ("v1", "iin", "itank", "iout", "vdd_ac"):
        session.cmd(f"alter {source} acmag={int(source == port)}")


def best_code(session, band=L1, test=0):
    """S21 at the band's f0 for every code from AC and the best code, on the deck loaded in session."""
    gains = []
    for code in fixture.CODES:
        fixture.set_state(session, code, test)
        _hold(session, False)
        _inject(session, "v1")
        session.run(f"ac lin 1 {band.f0:.8g} {band.f0:.8g}")
        gains.append(float(measure.db(2 * session.vector("v(p2)")[0])))
    return measure.best_index(gains), gains


def noise_figure(session, f0=F0):
    _hold(session, False)
    _inject(session, "v1")
    session.cmd("save all")
    session.run(f"noise v(p2) v1 lin 3 {f0 - 1e6:.8g} {f0 + 1e6:.8g}")
    density = session.vector("inoise_spectrum").real ** 2
    return float(measure.noise_figure_db(measure.value_at(session.vector("frequency").real, density, f0), rs=Z0))


# TRANSISTOR FIT
def linear_parts(session, band, code):
    """AC runs on the core deck of one band at its first three harmonics: the transfer from the
    gate into the tank pin and the follower's rf_out drive with the tank held, then a current
    injected at the tank pin for every code. The board's Ld is read from the same injection.
    """
    harmonics = _harmonics(band)
    fixture.set_state(session, code, test=0)

    # GATE TO TANK, TANK HELD
    _hold(session, True)
    _inject(session, "iin")
    freq, gate = _ac(session, harmonics, (gate_vector(), "v(ls)", "i(vam_t)"))
    transfer = gate["i(vam_t)"] / (gate[gate_vector()] - gate["v(ls)"])

    # FOLLOWER, TANK HELD
    _inject(session, "iout")
    _, held = _ac(session, harmonics, (f"v({FOLLOWER_NET})", "v(rf_out)", "i(vam_out)"))

    # TANK, INJECTED AT THE TANK PIN
    # The injection is 1 A, so what the core does not take flows into Ld.
    y_core, y_coil, driven = [], [], None
    for each in fixture.CODES:
        fixture.set_state(session, each, test=0)
        _hold(session, False)
        _inject(session, "itank")
        _, values = _ac(session, harmonics, ("v(tank)", f"v({FOLLOWER_NET})", "i(vam_out)", "i(vam_t)"))
        y_core.append(values["i(vam_t)"] / values["v(tank)"])
        y_coil.append((1 - values["i(vam_t)"]) / values["v(tank)"])
        if each == code:
            driven = values
    follower = fit.follower(freq, held[f"v({FOLLOWER_NET})"], -held["i(vam_out)"], held["v(rf_out)"],
                            driven["v(tank)"], driven[f"v({FOLLOWER_NET})"], driven["i(vam_out)"])
    gain_fo = driven[f"v({FOLLOWER_NET})"] / driven["v(tank)"]
    return {"freq": freq, "transfer": transfer, "follower": follower, "gain_fo": gain_fo,
            "y_core": np.array(y_core), "y_coil": np.array(y_coil)}


def gate_network(session):
    """Cin, Rb, Cp, Rg, Ct and gm over both bands, from 1 A into rf_in with the tank held."""
    _hold(session, True)
    _inject(session, "iin")
    names = ("v(rf_in)", gate_vector(), "v(ls)", "i(vam_t)", "i(vam_ls)", "i(vam_in)")
    freq, gate = _ac(session, GATE_SWEEP, names)
    z_ls = gate["v(ls)"] / gate["i(vam_ls)"]
    per_amp = {name: values / gate["i(vam_in)"] for name, values in gate.items()}
    return fit.gate(freq, per_amp["v(rf_in)"], per_amp[gate_vector()], per_amp["v(ls)"], per_amp["i(vam_t)"], z_ls)


def tone_drives(session, band, code, parts, params):
    """Harmonic phasors of the M1 and follower drives and of their nonlinear currents from single
    tones at the levels of TONE_DBM, on the core deck of the band, with HD3 at rf_out at the middle level.
    """
    f0 = band.f0
    fixture.set_state(session, code, test=0)
    saved = (gate_vector(), "v(ls)", "v(tank)", f"v({FOLLOWER_NET})", "v(p2)", "i(vam_t)", "i(vam_out)")
    session.cmd("save " + " ".join(saved))
    stop = TONE_SETTLE + TONE_PERIODS / f0
    drive = {"m1": ([], [], [], [], []), "follower": ([], [], [], [], [])}
    divider = 1 / (1 + 1j * 2 * math.pi * parts["freq"] * params["rg"] * params["ct"])
    follower = parts["follower"]
    hd3 = None
    for level in TONE_DBM:
        session.cmd(f"alterparam amplitude={measure.available_emf_amplitude(level, Z0):.9g}")
        session.cmd("reset")
        _hold(session, False)
        _inject(session, None)
        session.run(f"tran 5p {stop:.6g} 0 10p")
        time = session.vector("time")
        wave = {name: np.array([measure.tone(time, session.vector(name), k * f0, periods=k * TONE_PERIODS)
                                for k in (1, 2, 3)]) for name in saved}

        v_gs = wave[gate_vector()] - wave["v(ls)"]
        current = wave["i(vam_t)"] - wave["v(tank)"] * parts["y_core"][code]
        nonlinear = current - parts["transfer"] * v_gs
        v_gi = v_gs * divider
        for store, value in zip(drive["m1"], (v_gi[0], v_gi[1], v_gi[2], nonlinear[1], nonlinear[2])):
            store.append(value)

        u = wave["v(tank)"] - wave[f"v({FOLLOWER_NET})"]
        device = wave[f"v({FOLLOWER_NET})"] * follower["y_shunt"] + wave["i(vam_out)"]
        nonlinear = device - follower["gm"] * u
        for store, value in zip(drive["follower"], (u[0], u[1], u[2], nonlinear[1], nonlinear[2])):
            store.append(value)
        if level == TONE_DBM[1]:
            hd3 = float(measure.db(abs(wave["v(p2)"][2] / wave["v(p2)"][0])))
    session.cmd("alterparam amplitude=0")
    session.cmd("reset")
    session.cmd("save all")
    return drive, hd3


def noise_fit(session, folder, band, code):
    """Equivalent input noise of the core alone at the band's f0, from behind each of NOISE_SOURCES."""
    path = folder / f"model_noise_{band.name}.sp"
    path.write_text(deck(f"isalna input noise, band {band.name}", CORE, band=band, code=code, quiet_noise=True))
    session.source(path)
    wires(session, FIT_WIRE)
    omega0 = 2 * math.pi * band.f0
    densities, impedances = [], []
    for resistance, reactance in NOISE_SOURCES:
        capacitance = 1 / (omega0 * -reactance) if reactance < 0 else 1.0
        inductance = reactance / omega0 if reactance > 0 else 1e-15
        _set(session, rzs=resistance, czs=capacitance, lzs=inductance)
        session.cmd("save all")
        session.run(f"noise v(p2) vns lin 3 {band.f0 - 1e6:.8g} {band.f0 + 1e6:.8g}")
        density = session.vector("inoise_spectrum").real ** 2
        densities.append(measure.value_at(session.vector("frequency").real, density, band.f0))
        impedances.append(complex(resistance, reactance))
    sources = fit.noise_sources(impedances, densities)
    return fit.noise_parameters(sources["se"], sources["si"], sources["c"]), sources


def fit_core(session, code, folder, detector=True, noise=True):
    """Fit every band L1 parameter on the band L1 core deck loaded in session, at the given code.
    One set of nonlinear terms, fitted at f0, serves both bands.

    Returns the parameters for the model card and a dict of quantities for the log.
    """
    params, log = {}, {}
    wires(session, FIT_WIRE)
    fixture.set_state(session, code, test=0)

    # SUPPLY AND DC
    _inject(session, None)
    session.run("op")
    params["id0"] = float(session.vector("i(vam_t)")[0])
    # The cascode current reaches the core through the tank pin, so the vdd pin carries the rest.
    params["idd"] = -float(session.vector("i(vdd)")[0]) - params["id0"]

    # DECOUPLING, FROM THE SUPPLY PIN'S IMPEDANCE AT F0
    omega0 = 2 * math.pi * F0
    _inject(session, "vdd_ac")
    session.run(f"ac lin 1 {F0:.8g} {F0:.8g}")
    supply = 1 / -complex(session.vector("i(vdd_ac)")[0])
    if supply.real <= 0 or supply.imag >= 0:
        raise SystemExit(f"the supply pin does not look like a damped capacitance at f0: {supply:.4g} ohm")
    params["rdecap"] = supply.real
    params["cdecap"] = -1 / (omega0 * supply.imag)

    # GATE NETWORK, TANK HELD
    input_fit = gate_network(session)
    log["gate_fit_residual"] = input_fit.pop("residual")
    params |= input_fit

    # FOLLOWER AND TANK
    parts = linear_parts(session, L1, code)
    follower = parts["follower"]
    params["gmf"] = float(follower["gm"][0].real)
    params["cgsf"] = max(float(follower["gm"][0].imag / omega0), 0.0)
    params["gfo"] = float(follower["y_shunt"][0].real)
    params["cfo"] = max(float(follower["y_shunt"][0].imag / omega0), 0.0)
    # Cout behind the back termination, from the coupling's impedance at f0
    coupling = 1 / complex(follower["gout"][0] + 1j * omega0 * follower["cout"][0])
    params["rterm"] = max(coupling.real, 1e-3)
    params["cout"] = -1 / (omega0 * coupling.imag)
    y_follower = 1j * omega0 * params["cgsf"] * (1 - parts["gain_fo"][0])
    tank_fit = fit.tank(list(fixture.CODES), omega0, parts["y_core"][:, 0], y_follower)
    log["tank_departure_pct"] = 100 * tank_fit.pop("departure")
    params |= tank_fit

    # NONLINEAR TERMS FROM A SINGLE TONE
    drive, log["hd3_dbc"] = tone_drives(session, L1, code, parts, params)
    params["g2"], params["g3"] = fit.power_terms(*drive["m1"])
    params["g2f"], params["g3f"] = fit.power_terms(*drive["follower"])
    params["vlim"] = HOLD_FACTOR * abs(drive["m1"][0][-1])
    params["vlimf"] = HOLD_FACTOR * abs(drive["follower"][0][-1])

    # DETECTOR
    if detector:
        fixture.set_state(session, code, test=1)
        _hold(session, False)
        _inject(session, None)
        session.run("op")
        params["vrest"] = float(session.vector("v(test_out)")[0])
        params["iddtest"] = -float(session.vector("i(vdd)")[0]) - float(session.vector("i(vam_t)")[0]) - params["idd"]
        _inject(session, "v1")
        session.run(f"ac lin 1 {F0:.8g} {F0:.8g}")
        tap_gain = abs(session.vector(f"v({FOLLOWER_NET})")[0])
        emfs = [tap / 1e3 / tap_gain for tap in DETECTOR_TAPS_MV]
        taps, readings, tau = detector_run(session, emfs, f"v({FOLLOWER_NET})")
        rise = np.array(readings) - params["vrest"]
        chosen = [DETECTOR_TAPS_MV.index(level) for level in DETECTOR_FIT_MV]
        law = fit.detector_law(np.array(taps)[chosen], rise[chosen])
        params |= law
        params["tau"] = tau
        log["detector"] = {"emfs": emfs, "taps": taps, "rise": list(rise)}

    # NOISE, CORE ALONE
    if noise:
        noise_params, log["noise"] = noise_fit(session, folder, L1, code)
        params |= noise_params
    return params, log


def fit_l2(session, code, folder, params, log, noise=True):
    """Add the band L2 parameters to params from the band L2 core deck loaded in session, at the
    best code in that band: the second bank for every code, and the noise at f2.

    The second bank is what band high adds to the model's L1 tank, so the L1 fit must come first.
    """
    omega2 = 2 * math.pi * L2.f0
    wires(session, FIT_WIRE)
    parts = linear_parts(session, L2, code)

    # SECOND BANK
    # The model's follower and its L1 tank, both at f2, are taken off the core's admittance.
    codes = np.array(list(fixture.CODES))
    y_follower = 1j * omega2 * params["cgsf"] * (1 - parts["gain_fo"][0])
    y_l1 = params["gtank"] + codes * params["dgtank"] + 1j * omega2 * (params["ctank"] + codes * params["dctank"])
    y_core = parts["y_core"][:, 0]
    bank = fit.band_bank(codes, omega2, y_core - y_follower - y_l1)
    log["bank_l2_departure_pct"] = 100 * bank.pop("departure")
    params |= bank
    branch = 1 / (bank["rband"] + codes * bank["drband"] + 1 / (1j * omega2 * (bank["cband"] + codes * bank["dcband"])))
    log["gtank_l2"] = y_core.real
    log["model_gtank_l2"] = (y_l1 + y_follower + branch).real
    log["gld_l2"] = float(parts["y_coil"][code, 0].real)

    # NOISE AT F2, CORE ALONE
    if noise:
        noise_params, log["noise_l2"] = noise_fit(session, folder, L2, code)
        params |= {f"{name}_l2": value for name, value in noise_params.items()}
    return params, log


def detector_run(session, emfs, tap_vector):
    """Stepped-tone transient with test mode on: tap amplitude, reading and filter time constant.

    Each dwell adds a coherent sine, so the amplitude steps at the dwell's start. The reading is the
    mean over the tester's whole carrier periods at the dwell's end, the tap amplitude from the last
    ten periods there. The time constant is read on the largest step, where the reading rises furthest.
    """
    dwell = DETECTOR_DWELL_PERIODS / F0
    session.cmd(f"alterparam amplitude={emfs[0]:.9g}")
    for index in range(1, len(emfs)):
        session.cmd(f"alterparam step{index}={emfs[index] - emfs[index - 1]:.9g}")
    session.cmd("reset")
    _hold(session, False)
    _inject(session, None)
    session.cmd(f"save v(test_out) {tap_vector}")
    session.run(f"tran 5p {len(emfs) * dwell:.6g} 0 10p")
    time = session.vector("time")
    tap = session.vector(tap_vector)
    reading = session.vector("v(test_out)")

    taps, readings = [], []
    for index in range(len(emfs)):
        end = (index + 1) * dwell
        window = (time >= end - (trim.READING_PERIODS["l1"] + 2) / F0) & (time <= end)
        readings.append(measure.detector_reading(time[window], reading[window], F0, trim.READING_PERIODS["l1"])[0])
        kept = (time >= end - 12 / F0) & (time <= end)
        taps.append(abs(measure.tone(time[kept], tap[kept], F0, periods=10)))

    # TIME CONSTANT
    # The reading is smoothed over one RF period, then the 63% point of the largest step is found.
    rises = np.diff([reading[0]] + readings)
    step = int(np.argmax(rises))
    begin, end = step * dwell, (step + 1) * dwell
    low = readings[step - 1] if step else float(reading[0])
    grid = np.linspace(begin, end, 4000)
    period = round(4000 / DETECTOR_DWELL_PERIODS)
    smooth = np.convolve(np.interp(grid, time, reading), np.ones(period) / period, mode="same")
    target = low + (1 - math.exp(-1)) * (readings[step] - low)
    crossing = grid[np.argmax(smooth[period:-period] >= target) + period]
    tau = float(crossing - begin)

    for index in range(1, len(emfs)):
        session.cmd(f"alterparam step{index}=0")
    session.cmd("alterparam amplitude=0")
    session.cmd("reset")
    session.cmd("save all")
    return taps, readings, tau


# MODEL RUNS
def load_model_deck(session, params, code, folder, name="model", tones=None, band=L1):
    path = folder / f"{name}.sp"
    path.write_text(deck(f"isalna model at code {code}, band {band.name}", model_card(params), band=band,
                         code=code, include_netlist=False, tones=tones))
    session.source(path)


def s21_db(session, code, f0=F0):
    fixture.set_state(session, code, test=0)
    _hold(session, False)
    _inject(session, "v1")
    session.run(f"ac lin 1 {f0:.8g} {f0:.8g}")
    return float(measure.db(2 * session.vector("v(p2)")[0]))
