import ctypes
import ctypes.util
import os
import re

import numpy


class SimulationError(RuntimeError):
    pass


class SessionDead(SimulationError):
    pass


# Lines that ngspice prints on stderr during a healthy run. Anything else fails the trial,
# because ngspice reports "Timestep too small" and aborted runs there while the command returns 0.
STDERR_ALLOWED = (
    re.compile(r"^\s*$"),
    re.compile(r"^Note: "),
    re.compile(r"^Using SPARSE 1.3 as Direct Linear Solver"),
    re.compile(r"^Warning: (.*)?(no DC path|singular|redefinition of).*", re.I),
)


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = os.environ.get("VETCH_LIBNGSPICE") or ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice not found (install ngspice with its shared library)")
    return found


class Session:
    """One libngspice instance. Only one can live in a process, so workers are processes."""

    _loaded = None

    def __init__(self):
        if Session._loaded is not None:
            raise SimulationError("one libngspice session a process")
        if os.environ.get("OMP_NUM_THREADS") != "1":
            raise SimulationError("OMP_NUM_THREADS must be 1 before libngspice is loaded")
        self.library = ctypes.CDLL(library_path())
        self.stdout = []
        self.stderr = []
        self.dead = False
        self._send_char = SEND_CHAR(self._on_char)
        self._send_stat = SEND_STAT(lambda text, ident, user: 0)
        self._exit = CONTROLLED_EXIT(self._on_exit)
        self.library.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, ctypes.c_void_p,
                                              ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Command.restype = ctypes.c_int
        self.library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.library.ngSpice_Circ.restype = ctypes.c_int
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.library.ngSpice_Init(self._send_char, self._send_stat, self._exit, None, None, None, None)
        Session._loaded = self
        self.version = self._version()

    # CALLBACKS
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        if line.startswith("stderr "):
            self.stderr.append(line[7:])
        else:
            self.stdout.append(line[7:] if line.startswith("stdout ") else line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.dead = True
        return 0

    # COMMANDS
    def command(self, text):
        if self.dead:
            raise SessionDead("ngspice session has exited")
        status = self.library.ngSpice_Command(text.encode())
        if self.dead:
            raise SessionDead(f"ngspice exited during '{text}'")
        if status != 0:
            raise SimulationError(f"ngspice refused '{text}' (status {status})")

    def checked(self, text):
        """Run a command and fail on any stderr line outside the allow-list."""
        self.stderr.clear()
        self.command(text)
        bad = [line for line in self.stderr if not any(rule.match(line) for rule in STDERR_ALLOWED)]
        if bad:
            raise SimulationError(f"'{text}': " + " | ".join(line.strip() for line in bad[:5]))

    def _version(self):
        self.stdout.clear()
        self.command("version -s")
        text = " ".join(self.stdout)
        match = re.search(r"ngspice-\S+", text)
        return match[0] if match else text.strip()

    def load(self, deck_text):
        lines = [line for line in deck_text.split("\n")]
        if not lines[-1].strip():
            lines = lines[:-1]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.stderr.clear()
        status = self.library.ngSpice_Circ(array)
        bad = [line for line in self.stderr if not any(rule.match(line) for rule in STDERR_ALLOWED)]
        if status != 0 or self.dead or bad:
            raise SimulationError("deck did not load: " + " | ".join(line.strip() for line in bad[:5]))

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        length = info.contents.v_length
        data = info.contents.v_realdata
        if length <= 0 or not data:
            raise SimulationError(f"vector {name} is empty or complex")
        return numpy.ctypeslib.as_array(data, shape=(length,)).copy()
