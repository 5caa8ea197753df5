"""currents bench: the supply current of each branch at rest, test mode off and on, on the chosen code 3."""

import re

from bench import fixture
from isalna.spice import Session

# The follower's drain is the vdd pin, so its current is summed over the M3 fingers of the netlist.
# The extraction names either end of a finger as its drain, so both orders are taken.
FOLLOWER = re.compile(r"^(x\S+)\s+(vdd\s+tank\s+fo|fo\s+tank\s+vdd)\s+vss\s+sg13_lv_nmos\b", re.IGNORECASE)


def follower_fingers(netlist):
    names = [match.group(1).lower() for line in netlist.read_text().splitlines() if (match := FOLLOWER.match(line.strip()))]
    if not names:
        raise SystemExit(f"no follower finger (vdd tank fo vss) in {netlist}")
    return names


def main():
    _, netlist = fixture.signoff_files()
    fingers = follower_fingers(netlist)
    path = fixture.work_folder() / "currents.sp"
    text = fixture.deck("isalna branch currents")
    text = text.replace("xls ls 0 coil_ls", "vcascode ls ls_coil dc 0\nxls ls_coil 0 coil_ls")
    path.write_text(text)
    session = Session()
    session.source(path)

    figures = {}
    for test in (0, 1):
        fixture.set_state(session, 3, test)
        session.cmd("save all " + " ".join(f"@n.xdut.{name}.nsg13_lv_nmos[ids]" for name in fingers))
        session.run("op")
        supply = -float(session.vector("i(vdd)")[0])
        cascode = float(session.vector("i(vcascode)")[0])
        if test:
            figures["detector_test_ma"] = 1e3 * (supply - total)
            continue
        follower = sum(abs(float(session.vector(f"@n.xdut.{name}.nsg13_lv_nmos[ids]")[0])) for name in fingers)
        total = supply
        figures |= {"cascode_ma": 1e3 * cascode, "follower_ma": 1e3 * follower,
                    "bias_ma": 1e3 * (supply - cascode - follower), "total_ma": 1e3 * supply}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
