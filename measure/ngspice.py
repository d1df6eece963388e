import ctypes
import ctypes.util
import re

import numpy as np

# Lines that make a simulation's results worthless.
FAILURE = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                     r"no such (command|vector)|undefined parameter|unable to open|could not find a valid modelname|"
                     r"too (few|many) parameters for subcircuit|singular matrix|gmin stepping failed", re.I)


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """One ngspice in this process, which keeps its circuit, models and mismatch draw across commands."""

    def __init__(self, log=None, library="libngspice.so"):
        self.lines, self.log, self.exited = [], log, False
        self.library = ctypes.CDLL(ctypes.util.find_library("ngspice") or library)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.callbacks = SEND_CHAR(self._print), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit)
        self.library.ngSpice_Init(*self.callbacks, None, None, None, None)

    def _print(self, text, _identity, _user):
        line = text.decode(errors="replace").split(" ", 1)[-1]
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, *_):
        self.exited = True
        return 0

    def command(self, text):
        """Run one command, and raise SimulationError on any line that voids it."""
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        failures = [line for line in said if FAILURE.search(line)]
        if status or failures or self.exited:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(failures[:3] or [f"status {status}"]))
        return said

    def vector(self, name):
        """A copy of the vector, complex where ngspice holds it so (an AC analysis)."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length < 1 or not (info.contents.real or info.contents.complex):
            raise SimulationError(f"ngspice has no vector {name}")
        length = info.contents.length
        if info.contents.real:
            return np.ctypeslib.as_array(info.contents.real, (length,)).copy()
        pairs = ctypes.cast(info.contents.complex, ctypes.POINTER(ctypes.c_double))
        return np.ctypeslib.as_array(pairs, (2 * length,)).copy().view(complex)

    def names(self):
        """The names of the vectors in the current plot."""
        listed, found = self.library.ngSpice_AllVecs(self.library.ngSpice_CurPlot()), []
        while listed and listed[len(found)]:
            found.append(listed[len(found)].decode())
        return found

    def value(self, name):
        """The last value of a real vector, such as an operating point's node voltage."""
        return float(self.vector(name)[-1].real)
