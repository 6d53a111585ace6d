"""One ngspice session in this process, through the shared library, for searches that need their mismatch draw kept."""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open input file|undefined parameter|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname", re.I)


class SpiceError(RuntimeError):
    pass


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(ctypes.c_double)),
                ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """Loads a deck once; commands then run in it, and every line that ngspice prints goes to the log."""

    def __init__(self, log_path):
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None
        self._lib = ctypes.CDLL(os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0"))
        self._callbacks = (_PRINT(self._print), _EXIT(self._exit))
        self._lib.ngSpice_Init(self._callbacks[0], None, self._callbacks[1], None, None, None, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._check(0, "start-up")
        # The library skips the start-up file that signoff wrote (one thread, the kit's compact models), so send it
        init = Path(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
        if not init.exists():
            raise SpiceError(f"no ngspice start-up file at {init}")
        for line in init.read_text().splitlines():
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line)
        self.command("set num_threads=1")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        self.log.flush()
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = status
        return 0

    def load(self, text):
        lines = [line.encode() for line in text.splitlines() if line.strip()] + [None]
        array = (ctypes.c_char_p * len(lines))(*lines)
        start = len(self.lines)
        self._lib.ngSpice_Circ(array)
        self._check(start, "loading the deck")

    def command(self, text):
        start = len(self.lines)
        self._lib.ngSpice_Command(text.encode())
        return self._check(start, text)

    def _check(self, start, what):
        new = self.lines[start:]
        bad = [line for line in new if ERROR.search(line)]
        if bad or self.exited is not None:
            raise SpiceError(f"ngspice, at '{what}': {bad[0] if bad else f'exited with {self.exited}'}")
        return new

    def value(self, expression):
        """The value of a real scalar expression in the current plot, printed by ngspice."""
        for line in reversed(self.command(f"print {expression}")):
            if match := re.match(r"^\s*\S+\s*=\s*(\S+)", line):
                return float(match[1])
        raise SpiceError(f"ngspice printed no value for {expression}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or info.contents.length <= 0:
            raise SpiceError(f"no vector {name}")
        vector = info.contents
        if vector.real:
            return np.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        pairs = np.ctypeslib.as_array(vector.complex, (vector.length, 2)).copy()
        return pairs[:, 0] + 1j * pairs[:, 1]


def read_ascii_raw(path):
    """The vectors of a one-point ASCII raw file (as ngspice's write gives for integrated noise)."""
    head, found, values = Path(path).read_text().partition("\nValues:\n")
    names = [line.split("\t")[2] for line in head.partition("\nVariables:\n")[2].strip("\n").splitlines() if line.count("\t") >= 2]
    words = values.split()
    if not found or not names or len(words) != len(names) + 1 or words[0] != "0":
        raise SpiceError(f"{path} is not a one-point ASCII raw file of {len(names)} vectors")
    return {re.sub(r"^[vi]\((.*)\)$", r"\1", name): float(word) for name, word in zip(names, words[1:])}
