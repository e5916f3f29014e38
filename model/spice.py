# ==============================================================================
# spice.py : one shared-library ngspice session, driven from Python
# ==============================================================================
"""An ngspice session in this process, so a bench can trim and then simulate one sample."""

import ctypes
import ctypes.util
import math
import re
from pathlib import Path

import numpy as np

LIBRARY = "libngspice.so.0"

# ------------------------------------------------------------------------------
# Callback types of the shared library
# ------------------------------------------------------------------------------
_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


class SimulationError(RuntimeError):
    pass


# Lines of ngspice's output that void a run.
_FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname|is not a valid .* line|can not be reused", re.I)


class Session:
    """ngspice loaded once per process; load() replaces the circuit."""

    _instance = None

    def __init__(self):
        if Session._instance is not None:
            raise SimulationError("one ngspice session per process")
        Session._instance = self
        self.lines = []
        self._lib = ctypes.CDLL(ctypes.util.find_library("ngspice") or LIBRARY)
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *a: 0), _EXIT(self._exit),
                           _DATA(lambda *a: 0), _INIT(lambda *a: 0), _RUNNING(lambda *a: 0))
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               self._callbacks[3], self._callbacks[4], self._callbacks[5], None)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^std(out|err) ", "", line)
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    # --------------------------------------------------------------------------
    # Commands
    # --------------------------------------------------------------------------
    def command(self, text):
        """Run one control-language command and return what it printed. Errors raise."""
        start = len(self.lines)
        code = self._lib.ngSpice_Command(text.encode())
        printed = self.lines[start:]
        fatal = [line for line in printed if _FATAL.search(line)]
        if code != 0 or fatal:
            raise SimulationError(f"ngspice '{text}': " + ("; ".join(fatal[:3]) or f"returned {code}"))
        return printed

    def load(self, deck):
        """Load a deck file (a circuit with no .control block)."""
        self.command(f"source {Path(deck).resolve()}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"ngspice has no real vector {name}")
        vector = info.contents
        return np.ctypeslib.as_array(vector.real, shape=(vector.length,)).copy()

    def value(self, name):
        """A scalar: the last point of a vector."""
        data = self.vector(name)
        if data.size == 0 or not math.isfinite(data[-1]):
            raise SimulationError(f"{name} has no finite value")
        return float(data[-1])

    def set_temperature(self, celsius):
        self.command(f"option temp={celsius:g}")

    def alter(self, device, value):
        self.command(f"alter {device} dc={value:.6g}")

    def destroy(self):
        self.command("destroy all")


# ------------------------------------------------------------------------------
# One transient in a process of its own
# ------------------------------------------------------------------------------
def main(argv=None):
    """python3 -m model.spice DECK OUT.npz "tran ..." VECTOR ...: run one analysis, keep the vectors."""
    import sys

    deck, out, analysis, *names = argv or sys.argv[1:]
    session = Session()
    try:
        session.load(deck)
        session.command("save " + " ".join(names))
        session.command(analysis)
        np.savez(out, **{name: session.vector(name) for name in names})
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
