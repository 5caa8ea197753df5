"""model bench: fit the model on the core at this corner in both bands, then S21, NF and detector
readings of the model against the transistors on each band's best-S21 code."""

import numpy as np

from bench import fixture, model_fit
from isalna import fit

COMPARED_MV = (25.0, 63.0, 140.0)
MATCH_PASSES = 12
MATCH_TOLERANCE = 0.005
L1, L2 = model_fit.L1, model_fit.L2


def main():
    folder = fixture.work_folder()
    session = model_fit.core_session(folder, "model_core")

    # TRANSISTORS, BAND L1
    code, gains = model_fit.best_code(session, L1)
    fixture.set_state(session, code, test=0)
    nf = model_fit.noise_figure(session, L1.f0)
    params, log = model_fit.fit_core(session, code, folder)

    # TRANSISTORS, BAND L2
    model_fit.source_core(session, folder, "model_core_l2", L2)
    code_l2, gains_l2 = model_fit.best_code(session, L2)
    fixture.set_state(session, code_l2, test=0)
    nf_l2 = model_fit.noise_figure(session, L2.f0)
    params, log = model_fit.fit_l2(session, code_l2, folder, params, log)
    card = model_fit.model_card(params)
    (folder / "isalna_model.txt").write_text(card + "\n")

    # MODEL, BAND L2
    model_fit.load_model_deck(session, params, code_l2, folder, name="model_l2", band=L2)
    model_s21_l2 = model_fit.s21_db(session, code_l2, L2.f0)
    fixture.set_state(session, code_l2, test=0)
    model_nf_l2 = model_fit.noise_figure(session, L2.f0)

    # MODEL, BAND L1
    model_fit.load_model_deck(session, params, code, folder)
    model_s21 = model_fit.s21_db(session, code)
    fixture.set_state(session, code, test=0)
    model_nf = model_fit.noise_figure(session)
    # Each level is scaled until the model's tap amplitude is the transistors', so the readings are
    # compared at the same amplitude and the model's gain error stays in model_s21. The law was
    # fitted with the fits' wires, so the model is read with them too.
    model_fit.wires(session, model_fit.FIT_WIRE)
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
        "hd3_dbc": log["hd3_dbc"], "decap_pf": 1e12 * params["cdecap"], "decap_ohm": params["rdecap"],
        "best_code_l2": code_l2, "s21_l2_db": gains_l2[code_l2], "model_s21_l2_db": model_s21_l2,
        "s21_error_l2_db": abs(model_s21_l2 - gains_l2[code_l2]), "s21_signed_l2_db": model_s21_l2 - gains_l2[code_l2],
        "nf_l2_db": nf_l2, "model_nf_l2_db": model_nf_l2, "nf_error_l2_db": abs(model_nf_l2 - nf_l2),
        "bank_l2_departure_pct": log["bank_l2_departure_pct"],
    }
    for level, index in zip(COMPARED_MV, compared):
        tag = f"{level:.0f}"
        figures[f"tap{tag}_mv"] = 1e3 * taps[index]
        figures[f"model_tap{tag}_mv"] = 1e3 * model_taps[index]
        figures[f"rise{tag}_mv"] = 1e3 * rise[index]
        figures[f"model_rise{tag}_mv"] = 1e3 * model_rise[index]
    figures |= {f"s21_code{index}_db": value for index, value in enumerate(gains)}
    figures |= {f"s21_l2_code{index}_db": value for index, value in enumerate(gains_l2)}

    # TANK LOSS AT F2, BAND HIGH
    # The core's conductance at the tank pin for each code, the model's beside it, and the board's Ld.
    figures |= {f"gtank_l2_code{index}_ms": 1e3 * value for index, value in enumerate(log["gtank_l2"])}
    figures |= {f"model_gtank_l2_code{index}_ms": 1e3 * value for index, value in enumerate(log["model_gtank_l2"])}
    figures["gld_l2_ms"] = 1e3 * log["gld_l2"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in params.items():
        print(f"fit_{name} = {value:.6g}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
