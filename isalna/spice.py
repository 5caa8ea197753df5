import ctypes
import os
import re

import numpy as np


class SimulationError(RuntimeError):
    pass


# OUTPUT CHECKS
_FAILURE_STARTS = ("error", "fatal")
_FAILURE_PHRASES = (
    "simulation(s) aborted",
    "timestep too small",
    "doanalyses",
    "no such vector",
    "is not a valid",
    "unable to open",
    "undefined parameter",
    "could not find a valid modelname",
    "too few parameters",
    "too many parameters",
    "no such command",
    "is not available or has zero length",
    "cannot recover",
)
_COMMAND_FAILED = re.compile(r"^command '.*' failed", re.IGNORECASE)


def failures(lines):
    found = []
    for line in lines:
        text = line.strip()
        lower = text.lower()

        # echoes of a deck's title line are not messages
        if lower.startswith(("circuit:", "reset re-loads circuit")):
            continue
        if (lower.startswith(_FAILURE_STARTS)
                or any(phrase in lower for phrase in _FAILURE_PHRASES)
                or _COMMAND_FAILED.match(text)):
            found.append(text)
    return found


def _clean(raw):
    text = raw.decode("utf-8", errors="replace")
    for prefix in ("stdout ", "stderr "):
        if text.startswith(prefix):
            text = text[len(prefix):]
            break
    return text.rstrip("\r\n")


# SHARED LIBRARY
class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.POINTER(ctypes.c_double)),  # pairs of real, imaginary
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Shared:
    """The one simulator that libngspice holds per process."""

    def __init__(self, path):
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"cannot load ngspice shared library {path}: {error}") from error
        self.path = path
        self.session = None
        self.exit_status = None

        library = self.library
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        library.ngSpice_running.restype = ctypes.c_bool

        # The callbacks are kept on the object because ngspice holds bare pointers to them.
        self.send_char = _SendChar(self._on_char)
        self.send_stat = _SendStat(lambda text, ident, user: 0)
        self.controlled_exit = _ControlledExit(self._on_exit)
        self.background_running = _BackgroundRunning(self._on_background)
        self.background_reports = []
        status = library.ngSpice_Init(
            self.send_char, self.send_stat, self.controlled_exit,
            None, None, self.background_running, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _on_char(self, raw, ident, user):
        if self.session is not None and raw is not None:
            self.session._receive(_clean(raw))
        return 0

    def _on_background(self, running, ident, user):
        self.background_reports.append(bool(running))
        return 0

    def _on_exit(self, status, unload, on_quit, ident, user):
        self.exit_status = status
        if self.session is not None:
            self.session._receive(f"ngspice controlled exit, status {status}")
        return 0


_shared = None


def _strings(pointer):
    names = []
    if not pointer:
        return names
    index = 0
    while pointer[index] is not None:
        names.append(pointer[index].decode("utf-8", errors="replace"))
        index += 1
    return names


# SESSION
class Session:
    """One ngspice session driven through libngspice.

    The shared library holds a single simulator per process, so every Session
    of a process talks to the same one and output goes to the newest Session.
    Once ngspice has asked for a controlled exit it cannot be used again in
    this process, and every later call raises SimulationError.
    """

    def __init__(self, echo=True):
        global _shared
        path = os.environ.get("ISALNA_LIBNGSPICE", "libngspice.so.0")
        self.echo = echo
        self.lines = []
        if _shared is None or _shared.path != path:
            if _shared is not None:
                raise SimulationError(
                    f"ngspice already loaded from {_shared.path}, cannot switch to {path}")
            _shared = _Shared(path)
        self._shared = _shared
        self._library = _shared.library
        _shared.session = self

        # The shared library ignores SPICE_USERINIT_DIR, where signoff puts the kit's start-up file,
        # so its lines are run here.
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if folder and os.path.isfile(os.path.join(folder, ".spiceinit")):
            with open(os.path.join(folder, ".spiceinit")) as stream:
                for line in stream:
                    if line.strip() and not line.lstrip().startswith("*"):
                        self.cmd(line.strip())
        self.cmd("set num_threads=1")
        self.cmd("set norefvalue")  # stops the transient progress lines

    def _receive(self, line):
        self.lines.append(line)
        if self.echo:
            print(line, flush=True)

    def _alive(self):
        if self._shared.exit_status is not None:
            raise SimulationError(
                f"ngspice has exited with status {self._shared.exit_status} and must be restarted")
        self._shared.session = self

    def _check(self, start, what, status=0, background=False):
        produced = self.lines[start:]
        found = failures(produced)
        if background:
            found.append("ran in the background thread")
        if self._shared.exit_status is not None:
            found.append(f"controlled exit, status {self._shared.exit_status}")
        if status != 0:
            found.append(f"returned {status}")
        if found:
            raise SimulationError(f"{what}: " + "; ".join(found))
        return produced

    def cmd(self, command):
        """Run one command to its end and return the lines it printed."""
        # Results are read straight after each command, so the background thread must never run.
        if command.strip().lower().startswith("bg_"):
            raise ValueError(f"'{command}' would run ngspice in the background")
        self._alive()
        start = len(self.lines)
        reports = len(self._shared.background_reports)
        status = self._library.ngSpice_Command(command.encode())
        background = len(self._shared.background_reports) > reports or self._library.ngSpice_running()
        return self._check(start, f"ngspice command '{command}'", status, background)

    def load(self, text):
        deck = text.splitlines()
        while deck and not deck[-1].strip():
            deck.pop()
        if len(deck) < 2 or deck[-1].strip().lower() != ".end":
            raise ValueError("a deck needs a title line first and .end last")
        self._alive()

        encoded = [line.encode() for line in deck]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        start = len(self.lines)
        status = self._library.ngSpice_Circ(array)
        return self._check(start, "ngspice deck", status)

    def source(self, path):
        # ngspice cannot recover from a missing file, so it is checked here first.
        path = os.path.abspath(path)
        if not os.path.isfile(path):
            raise SimulationError(f"deck not found: {path}")
        if any(character.isspace() for character in path):
            raise ValueError(f"ngspice cannot source a path with blanks: {path}")
        return self.cmd(f"source {path}")

    def current_plot(self):
        name = self._library.ngSpice_CurPlot()
        return name.decode() if name else ""

    def plots(self):
        return _strings(self._library.ngSpice_AllPlots())

    def vectors(self, plot=None):
        plot = plot or self.current_plot()
        return _strings(self._library.ngSpice_AllVecs(plot.encode()))

    def run(self, analysis):
        """Run one analysis and return its plot name.

        A noise analysis makes two plots, and the spectral densities
        (inoise_spectrum, onoise_spectrum) are returned and made current.
        """
        self._alive()
        before = set(self.plots())
        self.cmd(analysis)

        # AllPlots lists the newest plot first
        new = [plot for plot in self.plots() if plot not in before]
        if not new:
            raise SimulationError(f"'{analysis}' made no new plot")
        plot = new[-1]
        if plot != self.current_plot():
            self.cmd(f"setplot {plot}")
        if not self.vectors(plot):
            raise SimulationError(f"'{analysis}' made an empty plot {plot}")
        return plot

    def vector(self, name):
        self._alive()
        start = len(self.lines)
        info = self._library.ngGet_Vec_Info(name.encode())
        self._check(start, f"vector {name}")
        if not info:
            raise SimulationError(f"no vector {name} in plot {self.current_plot()}")
        length = info.contents.v_length
        if length <= 0:
            raise SimulationError(f"vector {name} is empty")

        if info.contents.v_compdata:
            pairs = np.ctypeslib.as_array(info.contents.v_compdata, shape=(2 * length,))
            return pairs.copy().view(np.complex128)
        if info.contents.v_realdata:
            return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).astype(np.float64)
        raise SimulationError(f"vector {name} holds no data")
