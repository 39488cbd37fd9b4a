"""One ngspice session through its shared library, so a mismatch sample lives through many analyses."""

import ctypes
import ctypes.util
import os
import pathlib
import re

import numpy as np

from .spice import SimulationError, environment, prepare, pdk_root

PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


def _library():
    for name in ("libngspice.so.0", "libngspice.so"):
        for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
            path = pathlib.Path(folder) / name
            if path.exists():
                return ctypes.CDLL(str(path))
    found = ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("the ngspice shared library is not installed")
    return ctypes.CDLL(found)


class Session:
    """An ngspice session in a run folder. Every command's output is kept in the log; an error
    line, or ngspice asking to quit, raises."""

    _active = False

    def __init__(self, folder):
        if Session._active:
            raise SimulationError("one ngspice session a process")
        self.folder = prepare(folder)
        self.log = []
        os.chdir(self.folder)
        for key, value in environment().items():
            os.environ[key] = value
        self._lib = _library()
        self._print = PRINT(self._on_print)
        self._status = STATUS(lambda text, ident, user: 0)
        self._exit = EXIT(self._on_exit)
        self._running = RUNNING(lambda running, ident, user: 0)
        self._quit = None
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        code = self._lib.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None)
        if code != 0:
            raise SimulationError("ngspice did not start")
        Session._active = True
        osdi = pdk_root() / "libs.tech" / "ngspice" / "osdi"
        for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            self.command(f"osdi {osdi / model}")
        self.command("set num_threads=1")

    def _on_print(self, text, ident, user):
        line = text.decode("latin-1")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        return 0

    def _on_exit(self, status, unload, quit_request, ident, user):
        self._quit = status
        return 0

    def _check(self, start):
        errors = [line for line in self.log[start:] if _is_error(line)]
        (self.folder / "session.log").write_text("\n".join(self.log) + "\n")
        if errors or self._quit is not None:
            raise SimulationError("; ".join(errors[:5]) or f"ngspice quit with status {self._quit}")

    def command(self, text):
        start = len(self.log)
        self._lib.ngSpice_Command(text.encode())
        self._check(start)
        return self.log[start:]

    def load(self, deck):
        """Loads a whole deck (title first, .end last, no .control)."""
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))()
        for index, line in enumerate(lines):
            array[index] = line.encode()
        array[len(lines)] = None
        start = len(self.log)
        self._lib.ngSpice_Circ(array)
        self._check(start)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"no real vector {name} in the current plot")
        count = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(count,)).copy()


def _is_error(line):
    low = line.lower().strip()
    if low.startswith("warning") or "no error" in low:
        return False
    return ((re.match(r"error\b", low) is not None and re.match(r"errors?\s*=", low) is None) or "fatal" in low or "could not find" in low
            or "unknown subckt" in low or "timestep too small" in low or "singular matrix" in low
            or "aborted" in low)
