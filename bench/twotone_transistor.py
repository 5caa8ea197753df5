"""Two-tone IIP3 on the transistors at one corner, on the best-S21 code found there by AC."""

from bench import fixture
from isalna import measure
from isalna.spice import Session

TONES = (1.574e9, 1.576e9)
P_TONE_DBM = -35.0
SETTLE_SECONDS = 30e-9
COMMON_PERIOD = 500e-9   # 1 / (f2 - f1)


def main():
    emf = measure.available_emf_amplitude(P_TONE_DBM, fixture.Z0)
    path = fixture.work_folder() / "twotone.sp"
    path.write_text(fixture.deck("isalna two-tone bench", amplitude=emf, tones=TONES))
    session = Session()
    session.source(path)
    code, gains = fixture.s21_by_code(session)

    fixture.set_state(session, code)
    session.cmd("save v(p2)")
    session.run(f"tran 5p {SETTLE_SECONDS + COMMON_PERIOD:.6g} 0 10p")
    result = measure.iip3_dbm(session.vector("time"), session.vector("v(p2)"), *TONES, P_TONE_DBM, t_start=SETTLE_SECONDS)

    print(f"code = {code}")
    print(f"s21_db = {gains[code]:.6g}")
    print(f"iip3_dbm = {result['iip3_dbm']:.6g}")
    print(f"im3_dbc = {result['im3_dbc']:.6g}")


if __name__ == "__main__":
    main()
