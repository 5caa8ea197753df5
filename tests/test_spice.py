import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from isalna import measure, trim
from isalna.spice import Session, SimulationError, failures

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
F_GPS = 1.57542e9


@pytest.fixture(scope="module")
def session():
    return Session(echo=False)


def isolated(code, **environment):
    """Run code in its own Python, because an ngspice that has exited stays unusable in a process."""
    env = dict(os.environ, PYTHONPATH=str(REPOSITORY), **environment)
    prelude = "from isalna.spice import Session, SimulationError\n"
    return subprocess.run([sys.executable, "-c", prelude + code], cwd=REPOSITORY, env=env,
                          capture_output=True, text=True, timeout=120)


# S-PARAMETERS
def test_l_pad_s_parameters(session):
    session.load((CASES / "lpad.sp").read_text())
    session.cmd("alterparam code=5")
    session.cmd("reset")

    forward = session.run("ac lin 5 1.2g 2g")
    freq = session.vector("frequency")
    v1_fwd, v2_fwd = session.vector("v(p1)"), session.vector("v(p2)")
    session.cmd("alter vs1 acmag=0")
    session.cmd("alter vs2 acmag=1")
    session.run("ac lin 5 1.2g 2g")
    v1_rev, v2_rev = session.vector("v(p1)"), session.vector("v(p2)")

    network = measure.two_port(freq, v1_fwd, v2_fwd, v1_rev, v2_rev)
    assert network.f == pytest.approx(np.linspace(1.2e9, 2e9, 5))
    assert network.s[:, 0, 0] == pytest.approx(0.25)
    assert network.s[:, 1, 1] == pytest.approx(0.0, abs=1e-12)
    assert network.s[:, 1, 0] == pytest.approx(0.5)
    assert network.s[:, 0, 1] == pytest.approx(0.5)

    # the forward run stays readable by its plot name
    assert session.vector(f"{forward}.v(p2)") == pytest.approx(v2_fwd)


# NOISE
def test_hot_pad_noise_figure(session):
    session.source(CASES / "hot_pad.sp")
    plot = session.run("noise v(out) vsrc lin 11 1.5g 1.65g")
    assert plot.startswith("noise")

    loss = 10 ** (3 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (273.15 + 105) / 290)
    figure = measure.noise_figure_db(session.vector("inoise_spectrum") ** 2)
    assert figure == pytest.approx(expected, abs=0.02)
    assert figure == pytest.approx(3.62, abs=0.02)


# TRANSIENT AND TRIM
def test_trim_search_in_one_session(session):
    session.source(CASES / "lpad.sp")
    emf = 0.1

    def read(code):
        session.cmd(f"alterparam code={code}")
        session.cmd("reset")
        session.run("tran 5p 10n")
        return measure.cw_gain_db(session.vector("time"), session.vector("v(p2)"), F_GPS, emf)

    chosen, readings = trim.search(read)
    assert chosen == 5
    assert readings[5] == pytest.approx(20 * math.log10(0.5), abs=0.01)
    assert readings[0] < readings[3] < readings[5]
    assert trim.contrast(readings, chosen) > 1


# FAILURES
def test_missing_vector_fails(session):
    session.source(CASES / "lpad.sp")
    session.run("ac lin 3 1g 2g")
    with pytest.raises(SimulationError):
        session.vector("v(nothere)")
    with pytest.raises(SimulationError):
        session.cmd("print v(nothere)")


def test_failed_analysis_fails(session):
    session.source(CASES / "lpad.sp")
    with pytest.raises(SimulationError):
        session.run("tran 1p")


def test_deck_without_end_is_refused(session):
    with pytest.raises(ValueError):
        session.load("* title only\nr1 a 0 50\n")


def test_klu_runs_transient_and_ac_but_not_noise():
    # The rf bench runs its transients and AC sweeps under KLU and its noise on a Sparse copy.
    code = (f"s = Session(echo=True)\ns.source({str(CASES / 'klu_lpad.sp')!r})\n"
            "s.run('tran 10p 2n')\ns.run('ac lin 3 1g 2g')\nprint('KLU TRAN AC DONE', flush=True)\n"
            "s.run('noise v(p2) vs1 lin 3 1g 2g')\n")
    result = isolated(code)
    assert "Using KLU" in result.stdout
    assert "KLU TRAN AC DONE" in result.stdout
    assert result.returncode != 0
    assert "SimulationError" in result.stderr and "noise" in result.stderr.lower()


def test_failure_lines():
    assert failures(["Circuit: * deck using an undefined parameter", "Warning: vector x not available"]) == []
    assert failures(["Error: circuit not parsed."]) == ["Error: circuit not parsed."]
    assert failures(["doAnalyses: TRAN:  Timestep too small; time = 1e-09"])
    assert failures(["tran simulation(s) aborted"])
    assert failures(["error: no such vector v(out)"])


@pytest.mark.parametrize("deck, analysis", [
    ("garbled.sp", "op"),
    ("undefined_param.sp", "op"),
    ("noise_text.sp", "op"),
    ("absent.sp", "op"),
])
def test_broken_deck_fails(deck, analysis):
    result = isolated(f"s = Session(echo=True)\ns.source({str(CASES / deck)!r})\ns.run({analysis!r})\n")
    assert result.returncode != 0
    assert "SimulationError" in result.stderr


def test_echo_strips_prefixes():
    result = isolated(f"s = Session(echo=True)\ns.source({str(CASES / 'lpad.sp')!r})\n")
    assert result.returncode == 0, result.stderr
    assert "Circuit: * resistive l pad" in result.stdout
    assert not any(line.startswith(("stdout ", "stderr ")) for line in result.stdout.splitlines())


def test_missing_library_fails():
    result = isolated("Session()\n", ISALNA_LIBNGSPICE="/nonexistent/libngspice.so.0")
    assert result.returncode != 0
    assert "SimulationError" in result.stderr


def test_commands_stay_in_the_foreground(session):
    session.source(CASES / "lpad.sp")
    reports = list(session._shared.background_reports)
    session.run("tran 5p 2n")
    assert session._shared.background_reports == reports
    with pytest.raises(ValueError):
        session.cmd("bg_run")
