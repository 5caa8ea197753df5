"""The test fixture around isalna_core: package, ports, board coils, host pins and the tester's voltmeter."""

import os
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
F0 = 1.57542e9
F2 = 1.2276e9
Z0 = 50.0
CODES = range(8)


@dataclass(frozen=True)
class Band:
    name: str
    pin: int                    # level on the band pin
    f0: float
    edges: tuple                # rows' band for S11 and S22
    gate_coil: str              # the application circuit's Lg
    sweep: str                  # AC sweep around the band for the peak and the plots


BANDS = {
    "l1": Band("l1", 0, F0, (1.565e9, 1.586e9), "coil_lg", "lin 801 1.2g 2.0g"),
    "l2": Band("l2", 1, F2, (1.2174e9, 1.2378e9), "coil_lg_l2", "lin 801 0.9g 1.6g"),
}


# The die in its package, whose wires all scale with the parameter wire
DIE = """* DIE IN ITS PACKAGE
xpackage vdd p2 vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en package wire={wire}
xdut vdd_die vss_die rf_in ls tank rf_out trim0 trim1 trim2 band test_en test_out en isalna_core"""

HOST_PINS = """* HOST PINS THROUGH 1 KOHM
vtrim0 trim0_host 0 {vdd*bit0}
rtrim0 trim0_host trim0 1k
vtrim1 trim1_host 0 {vdd*bit1}
rtrim1 trim1_host trim1 1k
vtrim2 trim2_host 0 {vdd*bit2}
rtrim2 trim2_host trim2 1k
vband band_host 0 {vdd*band}
rband band_host band 1k
vtest test_host 0 {vdd*test}
rtest test_host test_en 1k
ven en_host 0 {vdd*en}
ren en_host en 1k

* TESTER VOLTMETER
rmeter test_out 0 10meg
cmeter test_out 0 1p
"""


def signoff_files():
    """The corner header and the cells netlist that signoff writes for a command bench."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            sys.exit(f"{name} is not set to a file: run this bench through signoff")
        files.append(Path(path))
    return files


def print_cpu_seconds():
    """CPU time of this bench process, ngspice's included, for the table of run cost by bench."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_temperature(header):
    for line in header.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".temp":
            return float(words[1])
    sys.exit(f"{header} sets no .temp")


def band_argument(argv=None):
    """The band named on a bench's command line, L1 when none is named."""
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return BANDS["l1"]
    if len(argv) != 2 or argv[0] != "--band" or argv[1] not in BANDS:
        sys.exit(f"usage: --band {'|'.join(BANDS)}, got {' '.join(argv)}")
    return BANDS[argv[1]]


def deck(title, code=3, test=0, amplitude=0.0, tones=None, band=BANDS["l1"], klu=False):
    header, netlist = signoff_files()
    tones = (band.f0,) if tones is None else tones
    # ngspice takes a resistor's own temp= as an offset from tnom, so the 290 K source is set by dtemp.
    source_dtemp = 16.85 - corner_temperature(header)
    nodes = [f"e1_tones"] + [f"e1_tone{index}" for index in range(1, len(tones))] + ["0"]
    solver = "klu" if klu else "sparse"
    tone_sources = "\n".join(f"v1_tone{index} {nodes[index]} {nodes[index + 1]} dc 0 sin(0 {{amplitude}} {frequency:.8g})"
                              for index, frequency in enumerate(tones))
    return f"""* {title}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/board/coils.spice"
.include "{ROOT}/board/package.spice"

.options {solver}
.param code={code} test={test} band={band.pin} amplitude={amplitude} en=1 wire=1
.param bit0={{code-2*floor(code/2)}} bit1={{floor(code/2)-2*floor(code/4)}} bit2={{floor(code/4)}}

* SUPPLY
vdd vdd 0 {{vdd}}

* PORT 1, SOURCE AT 290 K
v1 e1 e1_tones dc 0 ac 1
{tone_sources}
r1 e1 p1 {Z0} dtemp={source_dtemp:.6g}
xlg p1 rf_in {band.gate_coil}

* PORT 2, NOISELESS LOAD
v2 e2 0 dc 0 ac 0
r2 p2 e2 {Z0} noisy=0

* BOARD COILS
xls ls 0 coil_ls f={band.f0:.8g}
xld vdd tank coil_ld f={band.f0:.8g}

{HOST_PINS}
{DIE}
.end
"""


def set_state(session, code, test=0):
    """Host pins for a bank code and the test mode. reset re-reads the deck with the new parameters."""
    session.cmd(f"alterparam code={code}")
    session.cmd(f"alterparam test={test}")
    session.cmd("reset")


def drive(session, port):
    """Put the 1 V AC EMF on one port, the other port's source at zero."""
    session.cmd(f"alter v1 acmag={int(port == 1)}")
    session.cmd(f"alter v2 acmag={int(port == 2)}")


def sparameters(session, sweep):
    from isalna import measure

    ports = {}
    for port in (1, 2):
        drive(session, port)
        session.run(f"ac {sweep}")
        ports[port] = session.vector("v(p1)"), session.vector("v(p2)")
    freq = session.vector("frequency").real
    drive(session, 1)
    return measure.two_port(freq, *ports[1], *ports[2], z0=Z0)


def s21_by_code(session, f0=F0):
    """S21 at f0 in dB for every code, test mode off, and the best code (the first on a tie)."""
    from isalna import measure

    gains = []
    for code in CODES:
        set_state(session, code)
        drive(session, 1)
        session.run(f"ac lin 1 {f0:.8g} {f0:.8g}")
        gains.append(float(measure.db(2 * session.vector("v(p2)")[0])))
    return measure.best_index(gains), gains
