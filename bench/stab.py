"""stab bench: Edwards-Sinsky mu from 0.1 to 10 GHz over the eight codes."""

from bench import fixture
from isalna import measure
from isalna.spice import Session

SWEEP = "dec 200 0.1g 10g"


def main():
    path = fixture.work_folder() / "stab.sp"
    path.write_text(fixture.deck("isalna stability bench"))
    session = Session()
    session.source(path)

    worst = []
    for code in fixture.CODES:
        fixture.set_state(session, code)
        value, where = measure.mu_min(fixture.sparameters(session, SWEEP))
        worst.append((value, where, code))
        print(f"mu_code{code} = {value:.6g}")

    value, where, code = min(worst)
    print(f"mu_min = {value:.6g}")
    print(f"mu_min_ghz = {where / 1e9:.6g}")
    print(f"mu_min_code = {code}")


if __name__ == "__main__":
    main()
