"""Two-tone IIP3 on the transistors at one corner in both bands, each on its best-S21 code found there by AC."""

from bench import fixture
from bench.twotone import COMMON_PERIOD, P_TONE_DBM, SETTLE_SECONDS, TONES
from isalna import measure
from isalna.spice import Session


def main():
    emf = measure.available_emf_amplitude(P_TONE_DBM, fixture.Z0)
    folder = fixture.work_folder()
    session = Session()
    figures = {}
    for band in fixture.BANDS.values():
        suffix = "" if band.name == "l1" else f"_{band.name}"
        tones = TONES[band.name]
        path = folder / f"twotone{suffix}.sp"
        path.write_text(fixture.deck(f"isalna two-tone bench, band {band.name}", amplitude=emf, tones=tones, band=band))
        session.source(path)
        code, gains = fixture.s21_by_code(session, band.f0)

        fixture.set_state(session, code)
        session.cmd("save v(p2)")
        session.run(f"tran 5p {SETTLE_SECONDS + COMMON_PERIOD:.6g} 0 10p")
        result = measure.iip3_dbm(session.vector("time"), session.vector("v(p2)"), *tones, P_TONE_DBM, t_start=SETTLE_SECONDS)
        figures |= {f"code{suffix}": code, f"s21{suffix}_db": gains[code],
                    f"iip3{suffix}_dbm": result["iip3_dbm"], f"im3{suffix}_dbc": result["im3_dbc"]}

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
