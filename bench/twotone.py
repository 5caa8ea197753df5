"""twotone bench: fit the model on the core at this corner in both bands, then the model's coherent
two-tone IIP3 in each band on its best-S21 code."""

import numpy as np

from bench import fixture, model_fit
from isalna import measure

# Both pairs sit 2 MHz apart on whole multiples of 2 MHz, so a 500 ns record holds whole cycles of every tone.
TONES = {"l1": (1.574e9, 1.576e9), "l2": (1.226e9, 1.228e9)}
P_TONE_DBM = -35.0
SETTLE_SECONDS = 30e-9
COMMON_PERIODS = 2
COMMON_PERIOD = 500e-9   # 1 / (f2 - f1)
SPECTRUM_SPAN = 10e6


def write_spectrum(path, time, output, centre):
    """Output spectrum in dBm into the 50 ohm load, over the common periods after the settling time."""
    count = 2 ** 17
    grid = np.linspace(SETTLE_SECONDS, SETTLE_SECONDS + COMMON_PERIODS * COMMON_PERIOD, count, endpoint=False)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, output))) * 2 / count
    freq = np.arange(amplitude.size) / (COMMON_PERIODS * COMMON_PERIOD)
    near = np.abs(freq - centre) < SPECTRUM_SPAN
    power_dbm = 10 * np.log10(np.maximum(amplitude[near], 1e-12) ** 2 / (2 * fixture.Z0) / 1e-3)
    np.savetxt(path, np.column_stack([freq[near], power_dbm]), header="frequency_hz output_dbm")


def two_tone(session, params, code, folder, band):
    tones = TONES[band.name]
    suffix = "" if band.name == "l1" else f"_{band.name}"
    model_fit.load_model_deck(session, params, code, folder, name=f"twotone_model{suffix}", tones=tones, band=band)
    session.cmd(f"alterparam amplitude={measure.available_emf_amplitude(P_TONE_DBM, fixture.Z0):.9g}")
    fixture.set_state(session, code, test=0)
    session.cmd("save v(p2)")
    session.run(f"tran 5p {SETTLE_SECONDS + COMMON_PERIODS * COMMON_PERIOD:.6g} 0 10p")
    time, output = session.vector("time"), session.vector("v(p2)")
    write_spectrum(folder / f"twotone_spectrum{suffix}.txt", time, output, sum(tones) / 2)
    return measure.iip3_dbm(time, output, *tones, P_TONE_DBM, t_start=SETTLE_SECONDS)


def main():
    folder = fixture.work_folder()
    session = model_fit.core_session(folder, "twotone_core")

    # FIT
    # The detector is off and devices are silent in a transient, so its law and the noise are not fitted.
    code, gains = model_fit.best_code(session, model_fit.L1)
    params, log = model_fit.fit_core(session, code, folder, detector=False, noise=False)
    model_fit.source_core(session, folder, "twotone_core_l2", model_fit.L2)
    code_l2, gains_l2 = model_fit.best_code(session, model_fit.L2)
    params, log = model_fit.fit_l2(session, code_l2, folder, params, log, noise=False)
    (folder / "isalna_model.txt").write_text(model_fit.model_card(params) + "\n")

    # MODEL TWO-TONE IN EACH BAND
    result = two_tone(session, params, code, folder, model_fit.L1)
    result_l2 = two_tone(session, params, code_l2, folder, model_fit.L2)

    figures = {
        "best_code": code, "s21_db": gains[code], "iip3_dbm": result["iip3_dbm"], "im3_dbc": result["im3_dbc"],
        "hd3_dbc": log["hd3_dbc"],
        "best_code_l2": code_l2, "s21_l2_db": gains_l2[code_l2], "iip3_l2_dbm": result_l2["iip3_dbm"],
        "im3_l2_dbc": result_l2["im3_dbc"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name in ("gm", "g2", "g3", "gmf", "g2f", "g3f"):
        print(f"fit_{name} = {params[name]:.6g}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
