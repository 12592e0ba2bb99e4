"""ngspice through its shared library (libngspice.so), driven by ctypes.

    ng = Ngspice()
    ng.load(deck_text)          # a .control section in the deck runs while it loads
    ng.cmd("run")               # one command, synchronous; returns the lines it printed
    f, h = ng.vec("frequency").real, ng.vec("v(out)")

One ngspice lives in a process: the library keeps its state in globals, so every Ngspice() drives
the same simulator, and a new Ngspice() removes the circuits and plots an earlier one left.
Commands run synchronously in the caller's thread (bg_run is refused).

Errors: a printed line that matches ERROR_PATTERNS (Error, error:, Fatal, 'Timestep too small',
'simulation(s) aborted', 'no such vector' or command, an instance line ngspice ignored, a failed
.meas) or a nonzero status from ngspice's exit callback raises SpiceError carrying that line. An
operating point that needed ngspice's transient fallback ('Transient op finished') is no error,
but its line goes into `warnings` so that callers can print it.

Start-up files: the library reads spinit (code models) and ./.spiceinit by itself. The ngspice
executable reads one start-up file, the first found of ./.spiceinit, $SPICE_USERINIT_DIR/.spiceinit
and $HOME/.spiceinit (ngspice-45, checked on this machine); the two the library skips are sent here
line by line. Then `set num_threads=1` is issued, whatever the file said.

Traps met with this library (ngspice-45): after its exit callback ngspice says it 'awaits to be
reset', yet the next circuit loads and runs; ngSpice_Reset() crashes the process, so it is not used.
"""

import ctypes
import os
import re
from pathlib import Path

import numpy as np

LIBRARY = os.environ.get("CHOLA_LIBNGSPICE", "/usr/local/lib/libngspice.so")

ERROR_PATTERNS = [
    re.compile(r"\bError\b"),                          # "Error: ...", "Error on line ..."
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"\bFatal\b", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"no such (vector|command)", re.IGNORECASE),
    re.compile(r"is not a valid .* line", re.IGNORECASE),  # a garbled instance, ignored by ngspice
    re.compile(r"\bmeas\w*\b.*\bfailed\b", re.IGNORECASE),  # "meas tran x when ... failed!"
]
WARNING_PATTERNS = [re.compile(r"Transient op finished", re.IGNORECASE)]


def first_error(lines):
    """The first line that reports an error, or None."""
    for line in lines:
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            return line
    return None


class SpiceError(RuntimeError):
    """ngspice reported an error; the message names the command and the offending line."""


class _VectorInfo(ctypes.Structure):
    # struct vector_info of sharedspice.h
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)),   # (real, imag) pairs
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_BGRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Library:
    """The loaded library, its callbacks and everything it printed; one a process."""

    def __init__(self, path):
        lib = ctypes.CDLL(path)
        lib.ngSpice_Init.argtypes = [_SendChar, _SendStat, _ControlledExit, ctypes.c_void_p,
                                     ctypes.c_void_p, _BGRunning, ctypes.c_void_p]
        lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.lib = lib
        self.lines = []      # every line printed since the library was loaded
        self.exits = []      # status of each call of the exit callback
        self.users = 0       # Ngspice objects made so far
        # ctypes frees a callback whose Python object dies: keep them for the library's lifetime.
        self._callbacks = (_SendChar(self._print), _SendStat(self._status),
                           _ControlledExit(self._exit), _BGRunning(self._bg))
        lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None,
                         self._callbacks[3], None)

    def _print(self, text, ident, user):
        line = (text.decode("utf-8", "replace") if text else "").rstrip("\r\n")
        for prefix in ("stdout ", "stderr "):   # the stream ngspice meant the line for
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        self.lines.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, immediate, quit_, ident, user):
        self.exits.append(status)
        return 0

    def _bg(self, running, ident, user):
        return 0


_LOADED = None


def _library():
    global _LOADED
    if _LOADED is None:
        _LOADED = _Library(LIBRARY)
    return _LOADED


def userinit_lines():
    """Command lines of the start-up file the executable would read and the library does not."""
    if Path(".spiceinit").is_file():
        return []                                   # read by the library itself
    for var in ("SPICE_USERINIT_DIR", "HOME"):
        folder = os.environ.get(var)
        if folder and (Path(folder) / ".spiceinit").is_file():
            text = (Path(folder) / ".spiceinit").read_text()
            return [ln.strip() for ln in text.splitlines()
                    if ln.strip() and not ln.lstrip().startswith("*")]
    return []


class Ngspice:
    """ngspice in this process: load(), cmd(), vec(), vectors(), log(), warnings."""

    def __init__(self):
        self._lib = _library()
        self.warnings = []
        self._start = len(self._lib.lines)
        if self._lib.users == 0:
            for line in userinit_lines():
                self._call(line, lambda: self._lib.lib.ngSpice_Command(line.encode()))
        else:                                     # clear what an earlier object left
            self._quiet(b"destroy all")
            for _ in range(1000):
                if any("no circuit" in s for s in self._quiet(b"remcirc")):
                    break
        self._lib.users += 1
        self.cmd("set num_threads=1")

    def _quiet(self, command):
        """Run a housekeeping command and keep its lines out of the log."""
        first = len(self._lib.lines)
        self._lib.lib.ngSpice_Command(command)
        said = self._lib.lines[first:]
        del self._lib.lines[first:]
        return said

    def _call(self, what, action):
        """Run action (a library call), then check what it printed and whether ngspice exited."""
        first, exits = len(self._lib.lines), len(self._lib.exits)
        rc = action()
        lines = self._lib.lines[first:]
        failed = [s for s in self._lib.exits[exits:] if s != 0]
        bad = first_error(lines)
        if bad is not None:
            raise SpiceError(f"{what}: {bad.strip()}")
        self.warnings += [ln.strip() for ln in lines if any(p.search(ln) for p in WARNING_PATTERNS)]
        if failed:
            raise SpiceError(f"{what}: ngspice exited with status {failed[0]}")
        if rc:
            raise SpiceError(f"{what}: ngspice returned {rc}")
        return lines

    def cmd(self, line):
        """Run one command synchronously; return the lines it printed."""
        if not isinstance(line, str) or not line.strip():
            raise SpiceError(f"not a command: {line!r}")
        if line.strip().lower().startswith(("bg_", "quit", "exit")):
            raise SpiceError(f"{line!r}: not run here (background, or it would end ngspice)")
        return self._call(line.strip(), lambda: self._lib.lib.ngSpice_Command(line.encode()))

    def load(self, text):
        """Load a circuit from deck text (first line: title); its .control section runs now."""
        lines = text.splitlines() if isinstance(text, str) else []
        if len(lines) < 2:
            raise SpiceError("load: a deck needs a title line and at least one more line")
        if not any(ln.strip().lower() == ".end" for ln in lines):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[ln.encode() for ln in lines], None)
        return self._call(f"load '{lines[0].strip()}'", lambda: self._lib.lib.ngSpice_Circ(array))

    def vectors(self, plot=None):
        """Names of the vectors in the current plot, or in the named one."""
        names = self._lib.lib.ngSpice_AllVecs(plot.encode() if plot else self._lib.lib.ngSpice_CurPlot())
        out = []
        while names and names[len(out)]:
            out.append(names[len(out)].decode())
        return out

    def vec(self, name):
        """A vector of the current plot (or 'plot.vector') as a numpy array, complex if ngspice's is."""
        found = []
        self._call(f"vec {name}", lambda: found.append(self._lib.lib.ngGet_Vec_Info(name.encode())) or 0)
        ptr = found[0]
        if not ptr:
            raise SpiceError(f"no such vector: {name}")
        v = ptr.contents
        if v.v_length <= 0:
            raise SpiceError(f"vector {name} is empty")
        if v.v_compdata:
            pairs = np.ctypeslib.as_array(v.v_compdata, shape=(2 * v.v_length,)).copy()
            return pairs[0::2] + 1j * pairs[1::2]
        if v.v_realdata:
            return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()
        raise SpiceError(f"vector {name} holds no data")

    def log(self):
        """Every line ngspice printed since this object was made."""
        return list(self._lib.lines[self._start:])
