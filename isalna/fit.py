import math

import numpy as np
from scipy.optimize import least_squares

from isalna.measure import _array, _scalar


def _phasors(name, values, length=None):
    array = _array(name, values, complex_ok=True)
    if length is not None and array.size != length:
        raise ValueError(f"{name} has {array.size} points, expected {length}")
    return array


def _omega(freq):
    freq = _array("freq", freq)
    if np.any(freq <= 0):
        raise ValueError("freq must be positive")
    return 2 * np.pi * freq


# GATE NETWORK
GATE_NAMES = ("cin", "rb", "cp", "rg", "ct", "gm")


def gate_response(omega, params, z_ls):
    """Node voltages and tank current of the model's input for 1 A into rf_in, tank held at AC ground.

    Returns v_port, v_g, v_ls and i_tank, each an array over omega.
    """
    cin, rb, cp, rg, ct, gm = (params[name] for name in GATE_NAMES)
    omega = np.asarray(omega, dtype=float)
    z_ls = np.broadcast_to(np.asarray(z_ls, dtype=complex), omega.shape)
    results = {name: np.empty(omega.shape, dtype=complex) for name in ("v_port", "v_g", "v_ls", "i_tank")}
    for index, (w, zl) in enumerate(zip(omega, z_ls)):
        ycin, yb, yct = 1j * w * cin, 1 / rb + 1j * w * cp, 1j * w * ct
        # nodes port, g, gi, ls
        matrix = np.array([
            [ycin, -ycin, 0, 0],
            [-ycin, ycin + yb + 1 / rg, -1 / rg, 0],
            [0, -1 / rg, 1 / rg + yct, -yct],
            [0, 0, -yct - gm, yct + gm + 1 / zl],
        ], dtype=complex)
        v_port, v_g, v_gi, v_ls = np.linalg.solve(matrix, np.array([1, 0, 0, 0], dtype=complex))
        results["v_port"][index] = v_port
        results["v_g"][index] = v_g
        results["v_ls"][index] = v_ls
        results["i_tank"][index] = gm * (v_gi - v_ls)
    return results


def gate(freq, v_port, v_g, v_ls, i_tank, z_ls):
    """Cin, Rb, Cp, Rg, Ct and gm from 1 A driven into rf_in with the tank pin held at AC ground.

    v_port, v_g and v_ls are the voltages at rf_in, the gate net and the ls pin, i_tank the current
    drawn into the tank pin, and z_ls the board's Ls as seen from the ls pin, all at freq. The six
    values are fitted to all four responses at once, each weighted by its own size.
    """
    omega = _omega(freq)
    measured = {name: _phasors(name, values, omega.size)
                for name, values in (("v_port", v_port), ("v_g", v_g), ("v_ls", v_ls), ("i_tank", i_tank))}
    z_ls = _phasors("z_ls", np.broadcast_to(np.asarray(z_ls), omega.shape), omega.size)
    if omega.size < 2:
        raise ValueError("the gate fit needs at least two frequencies")

    # START
    middle = omega.size // 2
    y_cin = 1 / (measured["v_port"] - measured["v_g"])
    cin0 = float(np.median(y_cin.imag / omega))
    gm0 = abs(measured["i_tank"][middle] / (measured["v_g"][middle] - measured["v_ls"][middle]))
    start = {"cin": cin0 if cin0 > 0 else 2e-12, "rb": 1e4, "cp": 5e-14, "rg": 3.0, "ct": 0.6e-12, "gm": gm0}

    scale = {name: np.sqrt(np.mean(np.abs(values) ** 2)) for name, values in measured.items()}

    def unpack(x):
        return {name: math.exp(value) for name, value in zip(GATE_NAMES, x)}

    def residual(x):
        model = gate_response(omega, unpack(x), z_ls)
        parts = [(model[name] - measured[name]) / scale[name] for name in measured]
        stacked = np.concatenate(parts)
        return np.concatenate([stacked.real, stacked.imag])

    result = least_squares(residual, [math.log(start[name]) for name in GATE_NAMES], method="lm",
                           x_scale=1.0, max_nfev=4000)
    if not result.success:
        raise ValueError(f"gate fit did not converge: {result.message}")
    params = unpack(result.x)
    params["residual"] = float(np.sqrt(np.mean(result.fun ** 2)))
    return params


# FOLLOWER
def follower(freq, v_fo_held, i_out_held, v_rfout_held, v_tank, v_fo, i_out):
    """Follower transconductance, fo shunt and Cout from two AC drives.

    The first drive is 1 A into rf_out with the tank held at AC ground: v_fo_held and v_rfout_held
    are the voltages at fo and rf_out, i_out_held the current into rf_out from the pin's outside.
    The second is a current into the tank pin with rf_out on its load: v_tank, v_fo, and i_out the
    current out of rf_out into the load. Returns complex arrays gm (tank to fo, capacitive feedthrough
    included) and y_shunt (fo to ground), and cout.
    """
    omega = _omega(freq)
    n = omega.size
    v_fo_held = _phasors("v_fo_held", v_fo_held, n)
    i_out_held = _phasors("i_out_held", i_out_held, n)
    v_rfout_held = _phasors("v_rfout_held", v_rfout_held, n)
    v_tank = _phasors("v_tank", v_tank, n)
    v_fo = _phasors("v_fo", v_fo, n)
    i_out = _phasors("i_out", i_out, n)
    if np.any(v_tank == 0) or np.any(v_fo_held == 0):
        raise ValueError("a drive left its node at zero")

    y_cout = i_out_held / (v_rfout_held - v_fo_held)
    y_fo = i_out_held / v_fo_held
    gm = (v_fo * y_fo + i_out) / v_tank
    return {"gm": gm, "y_shunt": y_fo - gm, "cout": y_cout.imag / omega, "gout": y_cout.real}


# TANK
def tank(codes, omega0, y_core, y_follower):
    """Tank conductance and capacitance, linear in the code, from the admittance at the tank pin.

    y_core is the admittance into the tank pin for each code at omega0, y_follower the part that the
    model's follower presents there itself. Returns ctank, dctank, gtank, dgtank and the largest
    departure of a code's capacitance from the line, as a share of that capacitance.
    """
    codes = _array("codes", codes)
    omega0 = _scalar("omega0", omega0, positive=True)
    y_core = _phasors("y_core", y_core, codes.size)
    if codes.size < 2:
        raise ValueError("the tank fit needs two codes or more")
    y_tank = y_core - complex(y_follower)
    capacitance = y_tank.imag / omega0
    conductance = y_tank.real
    dc, c0 = np.polyfit(codes, capacitance, 1)
    dg, g0 = np.polyfit(codes, conductance, 1)
    departure = float(np.max(np.abs(c0 + dc * codes - capacitance) / capacitance))
    return {"ctank": float(c0), "dctank": float(dc), "gtank": float(g0), "dgtank": float(dg), "departure": departure}


def band_bank(codes, omega, y_added):
    """Series capacitance and resistance of the bank that band high adds, each linear in the code.

    y_added is the admittance that band high adds at the tank pin for each code at omega. The bank
    and its switches are taken as C in series with R, so their loss grows with the square of C.
    Returns cband, dcband, rband, drband and the largest departure of the rebuilt admittance from
    y_added, as a share of its size.
    """
    codes = _array("codes", codes)
    omega = _scalar("omega", omega, positive=True)
    y_added = _phasors("y_added", y_added, codes.size)
    if codes.size < 2:
        raise ValueError("the bank fit needs two codes or more")
    if np.any(y_added == 0):
        raise ValueError("band high adds nothing at some code")
    impedance = 1 / y_added
    if np.any(impedance.imag >= 0):
        raise ValueError("band high does not add a capacitance at every code")
    capacitance = -1 / (omega * impedance.imag)
    dc, c0 = np.polyfit(codes, capacitance, 1)
    dr, r0 = np.polyfit(codes, impedance.real, 1)
    resistance = r0 + dr * codes
    if np.any(resistance <= 0):
        raise ValueError(f"the bank's series resistance is not positive at every code ({r0:.3g} + {dr:.3g} a code)")
    rebuilt = 1 / (resistance + 1 / (1j * omega * (c0 + dc * codes)))
    departure = float(np.max(np.abs(rebuilt - y_added) / np.abs(y_added)))
    return {"cband": float(c0), "dcband": float(dc), "rband": float(r0), "drband": float(dr), "departure": departure}


# NOISE
def noise_sources(z_source, s_total):
    """Equivalent input noise from the noise referred to a source EMF at several source impedances.

    s_total is the noise PSD in V^2/Hz referred to the EMF behind a noiseless z_source. With a series
    voltage e and a shunt current i at the input, s_total = Se + |Zs|^2 Si + 2 Re(Zs C), C = <i e*>.
    Returns se, si and the complex correlation c.
    """
    z_source = _phasors("z_source", z_source)
    s_total = _array("s_total", s_total)
    if s_total.size != z_source.size:
        raise ValueError(f"s_total has {s_total.size} points, z_source has {z_source.size}")
    if z_source.size < 4:
        raise ValueError("four source impedances or more are needed")
    if np.any(s_total <= 0):
        raise ValueError("noise densities must be positive")
    rows = np.column_stack([np.ones(z_source.size), np.abs(z_source) ** 2, 2 * z_source.real, -2 * z_source.imag])
    scaled = rows / s_total[:, None]
    solution, *_ = np.linalg.lstsq(scaled, np.ones(z_source.size), rcond=None)
    se, si, c_re, c_im = solution
    if se <= 0 or si <= 0:
        raise ValueError(f"noise fit gives a negative density (Se {se:.3g}, Si {si:.3g})")
    return {"se": float(se), "si": float(si), "c": complex(c_re, c_im)}


def noise_parameters(se, si, c):
    """Model parameters: series PSD, the shunt current's parts along the series source, and the rest."""
    se = _scalar("se", se, positive=True)
    si = _scalar("si", si, positive=True)
    gamma = complex(c) / se
    rest = si - abs(gamma) ** 2 * se
    if rest < 0:
        raise ValueError(f"correlation above one ({abs(c) / math.sqrt(se * si):.3f})")
    amplitude = math.sqrt(se)
    return {"sv": se, "ire": gamma.real * amplitude, "iim": gamma.imag * amplitude, "iun": math.sqrt(rest)}


# NONLINEAR TERMS
def power_terms(v1, v2, v3, i2, i3):
    """g2 and g3 of a memoryless i = g1 v + g2 v^2 + g3 v^3 from the harmonic phasors of its input v
    and of the nonlinear part of its output current at one to several drive levels.

    v1, v2, v3 are the input's phasors at f0, 2 f0 and 3 f0 for each level, i2 and i3 the current at
    2 f0 and 3 f0 less the linear response to v2 and v3. Each level's rows are scaled by its own
    product terms, so every level counts alike.
    """
    v1 = _phasors("v1", v1)
    n = v1.size
    v2 = _phasors("v2", v2, n)
    v3 = _phasors("v3", v3, n)
    i2 = _phasors("i2", i2, n)
    i3 = _phasors("i3", i3, n)
    if np.any(v1 == 0):
        raise ValueError("a level has no fundamental")

    rows, targets = [], []
    for a1, a2, a3, b2, b3 in zip(v1, v2, v3, i2, i3):
        second = (a1 * a1 / 2, 1.5 * abs(a1) ** 2 * a2)
        third = (a1 * a2, a1 ** 3 / 4)
        for (c2, c3), target, weight in ((second, b2, abs(second[0])), (third, b3, abs(third[1]))):
            for part in (np.real, np.imag):
                rows.append([part(c2) / weight, part(c3) / weight])
                targets.append(part(target) / weight)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    return float(solution[0]), float(solution[1])


# DETECTOR
def detector_law(amplitude, rise):
    """Coefficients on the mean of v^2 and v^4 that give a reading rise a2 A^2 + a4 A^4 at peak amplitude A.

    The mean of A^2 cos^2 is A^2 / 2 and of A^4 cos^4 is 3 A^4 / 8, so c2 = 2 a2 and c4 = 8 a4 / 3.
    """
    amplitude = _array("amplitude", amplitude)
    rise = _array("rise", rise)
    if rise.size != amplitude.size:
        raise ValueError(f"rise has {rise.size} points, amplitude has {amplitude.size}")
    if amplitude.size < 2:
        raise ValueError("the detector law needs two levels or more")
    if np.any(amplitude <= 0) or np.any(rise <= 0):
        raise ValueError("amplitudes and rises must be positive")
    rows = np.column_stack([amplitude ** 2, amplitude ** 4]) / rise[:, None]
    (a2, a4), *_ = np.linalg.lstsq(rows, np.ones(amplitude.size), rcond=None)
    return {"c2": float(2 * a2), "c4": float(8 * a4 / 3)}


def reading_error(model, reference, relative=0.1, floor=2e-3):
    """Worst model reading error as a share of its allowance, the larger of 10% and 2 mV."""
    model = _array("model", model)
    reference = _array("reference", reference)
    if model.size != reference.size:
        raise ValueError(f"model has {model.size} readings, reference has {reference.size}")
    allowance = np.maximum(relative * np.abs(reference), floor)
    return float(np.max(np.abs(model - reference) / allowance))
