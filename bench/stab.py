"""stab bench: Edwards-Sinsky mu from 0.1 to 20 GHz over the eight codes, test mode off and on."""

from bench import fixture
from isalna import measure
from isalna.spice import Session

SWEEP = "dec 200 0.1g 20g"

# Below about 0.5 GHz the DC-blocked ports turn lossless and mu tends to 1 by its definition,
# so the least mu above 0.5 GHz is printed beside the row's figure as the margin.
MARGIN_FROM = 0.5e9


def main():
    path = fixture.work_folder() / "stab.sp"
    path.write_text(fixture.deck("isalna stability bench"))
    session = Session()
    session.source(path)

    worst = []
    margin = []
    for test in (0, 1):
        for code in fixture.CODES:
            fixture.set_state(session, code, test)
            network = fixture.sparameters(session, SWEEP)
            value, where = measure.mu_min(network)
            above, above_where = measure.mu_min(network, above=MARGIN_FROM)
            worst.append((value, where, code, test))
            margin.append((above, above_where, code, test))

    for name, rows in (("mu_min", worst), ("mu_margin", margin)):
        value, where, code, test = min(rows)
        print(f"{name} = {value:.6g}")
        print(f"{name}_ghz = {where / 1e9:.6g}")
        print(f"{name}_code = {code}")
        print(f"{name}_test = {test}")


if __name__ == "__main__":
    main()
