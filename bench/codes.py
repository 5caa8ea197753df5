"""codes bench: S-parameters and NF of every bank code, test mode off, in either band, for the datasheet plots."""

import numpy as np

from bench import fixture
from isalna import measure
from isalna.spice import Session


def main():
    band = fixture.band_argument()
    f0 = band.f0
    kind, points, start, stop = band.sweep.split()
    noise_sweep = f"{kind} 81 {start} {stop}"
    folder = fixture.work_folder()
    path = folder / "codes.sp"
    path.write_text(fixture.deck(f"isalna codes bench, band {band.name}", band=band))
    session = Session()
    session.source(path)
    figures = {}

    # S-PARAMETERS FROM EACH PORT
    session.cmd("save v(p1) v(p2)")
    for code in fixture.CODES:
        fixture.set_state(session, code)
        network = fixture.sparameters(session, band.sweep)
        network.write_touchstone(str(folder / f"code{code}"))
        for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1))):
            figures[f"{name}_code{code}_db"] = measure.value_at(network.f, measure.db(network.s[:, row, column]), f0)

    # NOISE, AT F0 AND OVER THE PLOT RANGE
    # ngspice refuses .noise under a save list, so the list is opened up first.
    session.cmd("save all")
    for code in fixture.CODES:
        fixture.set_state(session, code)
        session.run(f"noise v(p2) v1 lin 3 {f0 - 1e6:.8g} {f0 + 1e6:.8g}")
        input_noise = session.vector("inoise_spectrum").real ** 2
        figures[f"nf_code{code}_db"] = measure.noise_figure_db(
            measure.value_at(session.vector("frequency").real, input_noise, f0), rs=fixture.Z0)
        session.run(f"noise v(p2) v1 {noise_sweep}")
        noise_freq = session.vector("frequency").real
        nf = measure.noise_figure_db(session.vector("inoise_spectrum").real ** 2, rs=fixture.Z0)
        np.savetxt(folder / f"code{code}_nf.txt", np.column_stack([noise_freq, nf]), header="frequency_hz nf_db")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    fixture.print_cpu_seconds()


if __name__ == "__main__":
    main()
