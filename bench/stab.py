"""stab bench: Edwards-Sinsky mu from 0.1 to 100 GHz over the eight codes, test mode off and on, in both bands."""

from bench import fixture
from isalna import measure
from isalna.spice import Session

SWEEP = "dec 100 0.1g 100g"

# Towards both ends of the sweep mu tends to 1 for reasons that are not margins (lossless
# DC-blocked ports below 0.5 GHz, a reactive output where S21 is below -40 dB), so the
# margin is read only where the amplifier has gain.
GAIN_FLOOR_DB = -20.0


def main():
    worst = []
    margin = []
    doubled = []
    # Each band on its own board, with its own Lg. The second pass doubles every wire of the package.
    for band in fixture.BANDS.values():
        path = fixture.work_folder() / f"stab_{band.name}.sp"
        path.write_text(fixture.deck(f"isalna stability bench, band {band.name}", band=band))
        session = Session()
        session.source(path)
        for wire, rows in ((1, worst), (2, doubled)):
            session.cmd(f"alterparam wire={wire}")
            for test in (0, 1):
                for code in fixture.CODES:
                    fixture.set_state(session, code, test)
                    network = fixture.sparameters(session, SWEEP)
                    rows.append((*measure.mu_min(network), code, test, band.pin))
                    if wire == 1:
                        margin.append((*measure.mu_where_gain(network, GAIN_FLOOR_DB), code, test, band.pin))

    for name, rows in (("mu_min", worst), ("mu_margin", margin), ("mu_min_wires_doubled", doubled)):
        value, where, code, test, band = min(rows)
        print(f"{name} = {value:.6g}")
        print(f"{name}_ghz = {where / 1e9:.6g}")
        print(f"{name}_code = {code}")
        print(f"{name}_test = {test}")
        print(f"{name}_band = {band}")

    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
