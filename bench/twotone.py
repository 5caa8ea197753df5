"""twotone bench: fit the model on the extracted core at this corner, then the model's coherent
two-tone IIP3 on the best-S21 code."""

import numpy as np

from bench import fixture, model_fit
from isalna import measure

TONES = (1.574e9, 1.576e9)
P_TONE_DBM = -35.0
SETTLE_SECONDS = 30e-9
COMMON_PERIODS = 2
COMMON_PERIOD = 500e-9   # 1 / (f2 - f1)


def write_spectrum(path, time, output):
    """Output spectrum in dBm into the 50 ohm load, over the common periods after the settling time."""
    count = 2 ** 17
    grid = np.linspace(SETTLE_SECONDS, SETTLE_SECONDS + COMMON_PERIODS * COMMON_PERIOD, count, endpoint=False)
    amplitude = np.abs(np.fft.rfft(np.interp(grid, time, output))) * 2 / count
    freq = np.arange(amplitude.size) / (COMMON_PERIODS * COMMON_PERIOD)
    near = (freq > 1.565e9) & (freq < 1.585e9)
    power_dbm = 10 * np.log10(np.maximum(amplitude[near], 1e-12) ** 2 / (2 * fixture.Z0) / 1e-3)
    np.savetxt(path, np.column_stack([freq[near], power_dbm]), header="frequency_hz output_dbm")


def main():
    folder = fixture.work_folder()
    session = model_fit.core_session(folder, "twotone_core")

    # FIT
    # The detector is off and devices are silent in a transient, so its law and the noise are not fitted.
    code, gains = model_fit.best_code(session)
    params, log = model_fit.fit_core(session, code, folder, detector=False, noise=False)
    (folder / "isalna_model.txt").write_text(model_fit.model_card(params) + "\n")

    # MODEL TWO-TONE
    model_fit.load_model_deck(session, params, code, folder, name="twotone_model", tones=TONES)
    session.cmd(f"alterparam amplitude={measure.available_emf_amplitude(P_TONE_DBM, fixture.Z0):.9g}")
    fixture.set_state(session, code, test=0)
    session.cmd("save v(p2)")
    session.run(f"tran 5p {SETTLE_SECONDS + COMMON_PERIODS * COMMON_PERIOD:.6g} 0 10p")
    time, output = session.vector("time"), session.vector("v(p2)")
    result = measure.iip3_dbm(time, output, *TONES, P_TONE_DBM, t_start=SETTLE_SECONDS)
    write_spectrum(folder / "twotone_spectrum.txt", time, output)

    print(f"best_code = {code}")
    print(f"s21_db = {gains[code]:.6g}")
    print(f"iip3_dbm = {result['iip3_dbm']:.6g}")
    print(f"im3_dbc = {result['im3_dbc']:.6g}")
    print(f"hd3_dbc = {log['hd3_dbc']:.6g}")
    for name in ("gm", "g2", "g3", "gmf", "g2f", "g3f"):
        print(f"fit_{name} = {params[name]:.6g}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
