"""rf bench: trim with the detector, then S-parameters, noise and CW gain on the chosen code, in either band."""

import numpy as np

from bench import fixture
from isalna import measure, trim
from isalna.spice import Session

P_IN_DBM = -30.0


def tone_run(session, stop):
    session.run(f"tran 5p {stop:.4g} 0 10p")
    return session.vector("time")


def main():
    band = fixture.band_argument()
    f0 = band.f0
    periods = trim.READING_PERIODS[band.name]
    folder = fixture.work_folder()
    emf = measure.available_emf_amplitude(P_IN_DBM, fixture.Z0)
    path = folder / "rf.sp"
    path.write_text(fixture.deck(f"isalna rf bench, band {band.name}", amplitude=emf, band=band, klu=True))
    # ngspice refuses .noise under KLU, so the noise runs on a copy of the deck with the Sparse solver.
    noise_path = folder / "rf_noise.sp"
    noise_path.write_text(fixture.deck(f"isalna rf bench, band {band.name}, noise", amplitude=emf, band=band))
    session = Session()
    session.source(path)
    session.cmd("save v(p1) v(p2) v(test_out)")

    # TRIM SEARCH
    ripples, records = {}, {}

    def read(code):
        fixture.set_state(session, code, test=1)
        time = tone_run(session, trim.STEP_SECONDS)
        records[code] = time, session.vector("v(test_out)")
        reading, *ripples[code] = measure.detector_reading(*records[code], f0, periods)
        return reading

    code, readings = trim.search(read, fixture.CODES)
    contrast = trim.contrast(readings, code)
    # The chosen code's reading rises furthest from rest, from the tone's start at zero.
    settle, tau = measure.settling(*records[code], f0, periods)

    # CW GAIN, TEST MODE OFF
    fixture.set_state(session, code, test=0)
    time = tone_run(session, 30e-9)
    cw_gain = measure.cw_gain_db(time, session.vector("v(p2)"), f0, emf, t_start=20e-9)

    # S-PARAMETERS FROM EACH PORT
    network = fixture.sparameters(session, band.sweep)
    freq = network.f
    network.write_touchstone(str(folder / "chosen_code"))

    # BEST CODE BY S21 AT F0
    best, gains = fixture.s21_by_code(session, f0)

    # NOISE, AT F0 AND OVER THE PLOT RANGE
    session.source(noise_path)
    fixture.set_state(session, code, test=0)
    # ngspice refuses .noise under a save list, so the list is opened up first.
    session.cmd("save all")
    session.run(f"noise v(p2) v1 lin 3 {f0 - 1e6:.8g} {f0 + 1e6:.8g}")
    input_noise = session.vector("inoise_spectrum").real ** 2
    nf = measure.noise_figure_db(measure.value_at(session.vector("frequency").real, input_noise, f0), rs=fixture.Z0)
    start, stop = freq[0], freq[-1]
    session.run(f"noise v(p2) v1 lin 81 {start:.8g} {stop:.8g}")
    noise_freq = session.vector("frequency").real
    np.savetxt(folder / "noise_figure.txt", np.column_stack([noise_freq, measure.noise_figure_db(session.vector("inoise_spectrum").real ** 2, rs=fixture.Z0)]),
               header="frequency_hz nf_db")

    s21 = measure.db(network.s[:, 1, 0])
    s21_f0 = measure.value_at(freq, s21, f0)
    s11_max, _ = measure.band_max(freq, measure.db(network.s[:, 0, 0]), *band.edges)
    s22_max, _ = measure.band_max(freq, measure.db(network.s[:, 1, 1]), *band.edges)
    f_peak = measure.peak_frequency(freq, np.abs(network.s[:, 1, 0]))
    peak_error, peak_signed = measure.peak_error_pct(f_peak, f0)

    figures = {
        "cw_gain_db": cw_gain, "s21_db": s21_f0, "gain_gap_db": abs(cw_gain - s21_f0), "nf_db": nf, "s11_max_db": s11_max, "s22_max_db": s22_max,
        "peak_error_pct": peak_error, "peak_signed_pct": peak_signed, "peak_ghz": f_peak / 1e9,
        "code_error_steps": measure.code_error_steps(code, best), "code": code, "best_code": best,
        "spare_codes": min(best - fixture.CODES[0], fixture.CODES[-1] - best),
        "reading_contrast_mv": 1e3 * contrast, "reading_settle_ns": 1e9 * settle, "reading_tau_ns": 1e9 * tau,
    }
    for index, value in enumerate(readings):
        figures[f"reading{index}_mv"] = 1e3 * value
        figures[f"reading{index}_ripple_f0_mv"] = 1e3 * ripples[index][0]
        figures[f"reading{index}_ripple_2f0_mv"] = 1e3 * ripples[index][1]
    figures |= {f"s21_code{index}_db": value for index, value in enumerate(gains)}
    # Neighbouring signals on the L2 trim, for the datasheet
    if band.name == "l2":
        for name, frequency in (("e5b", 1.20714e9), ("glonass_l2", 1.246e9)):
            figures[f"s21_{name}_db"] = measure.value_at(freq, s21, frequency)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
