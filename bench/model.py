"""model bench: fit the model on the extracted core at this corner, then S21, NF and detector readings
of the model against the transistors on the best-S21 code."""

import numpy as np

from bench import fixture, model_fit
from isalna import fit

COMPARED_MV = (25.0, 63.0, 140.0)
MATCH_PASSES = 12
MATCH_TOLERANCE = 0.005


def main():
    folder = fixture.work_folder()
    session = model_fit.core_session(folder, "model_core")

    # TRANSISTORS
    code, gains = model_fit.best_code(session)
    fixture.set_state(session, code, test=0)
    nf = model_fit.noise_figure(session)
    params, log = model_fit.fit_core(session, code, folder)
    card = model_fit.model_card(params)
    (folder / "isalna_model.txt").write_text(card + "\n")

    # MODEL
    model_fit.load_model_deck(session, params, code, folder)
    model_s21 = model_fit.s21_db(session, code)
    fixture.set_state(session, code, test=0)
    model_nf = model_fit.noise_figure(session)
    # Each level is scaled until the model's tap amplitude is the transistors', so the readings are
    # compared at the same amplitude and the model's gain error stays in model_s21.
    fixture.set_state(session, code, test=1)
    emfs, taps = log["detector"]["emfs"], log["detector"]["taps"]
    for _ in range(MATCH_PASSES):
        model_taps, model_readings, model_tau = model_fit.detector_run(session, emfs, model_fit.MODEL_TAP)
        if all(abs(model_tap / tap - 1) < MATCH_TOLERANCE for tap, model_tap in zip(taps, model_taps)):
            break
        emfs = [emf * tap / model_tap for emf, tap, model_tap in zip(emfs, taps, model_taps)]
    else:
        raise SystemExit(f"model tap amplitudes {model_taps} did not reach {taps} in {MATCH_PASSES} passes")

    rise = np.array(log["detector"]["rise"])
    model_rise = np.array(model_readings) - params["vrest"]
    compared = [model_fit.DETECTOR_TAPS_MV.index(level) for level in COMPARED_MV]

    figures = {
        "best_code": code, "s21_db": gains[code], "model_s21_db": model_s21,
        "s21_error_db": abs(model_s21 - gains[code]), "s21_signed_db": model_s21 - gains[code],
        "nf_db": nf, "model_nf_db": model_nf, "nf_error_db": abs(model_nf - nf),
        "reading_error_ratio": fit.reading_error(model_rise[compared], rise[compared]),
        "tau_ns": 1e9 * params["tau"], "model_tau_ns": 1e9 * model_tau,
        "gate_fit_residual": log["gate_fit_residual"], "tank_departure_pct": log["tank_departure_pct"],
        "hd3_dbc": log["hd3_dbc"],
    }
    for level, index in zip(COMPARED_MV, compared):
        tag = f"{level:.0f}"
        figures[f"tap{tag}_mv"] = 1e3 * taps[index]
        figures[f"model_tap{tag}_mv"] = 1e3 * model_taps[index]
        figures[f"rise{tag}_mv"] = 1e3 * rise[index]
        figures[f"model_rise{tag}_mv"] = 1e3 * model_rise[index]
    figures |= {f"s21_code{index}_db": value for index, value in enumerate(gains)}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
