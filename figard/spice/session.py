import ctypes
import ctypes.util
import itertools
import math
import os
import re

import numpy as np

LIBRARY = os.environ.get("FIGARD_LIBNGSPICE", "libngspice.so.0")

# model cards of the kit carry HSPICE-only keys that ngspice reports and ignores
BENIGN = (
    re.compile(r"^Warning: Model issue on line \d+"),
    re.compile(r"^\.model \S+ bsimcmg_va "),
    re.compile(r"^unrecognized parameter \((version|coremod|capmod|nseg)\) - ignored$"),
)
FAILURE = re.compile(r"\berror\b|aborted|timestep too small|singular matrix|simulation\(s\) failed|"
                     r"solution failed|could not|no such|unknown|not found|fatal|cannot", re.IGNORECASE)


# a singular matrix on the way to an operating point that gmin or source stepping then finds is no failure
STEPPED = re.compile(r"^Note: ((dynamic |true )?gmin stepping|source stepping) completed", re.IGNORECASE)
STEPPING_WARNING = re.compile(r"^Warning: singular matrix:\s+check node \S+$")

NODES = "v(*)"  # among a run's vectors: every node voltage of the plot
VOLTAGE = 3  # ngspice's vector type of a node voltage


class SpiceError(RuntimeError):
    pass


def failure(lines):
    """The first line of ngspice's output that marks a failure, or None."""
    for number, line in enumerate(lines):
        text = line.strip()
        if any(pattern.search(text) for pattern in BENIGN):
            continue
        if STEPPING_WARNING.search(text) and _stepped(lines[number + 1:]):
            continue
        if FAILURE.search(text):
            return text
    return None


def _stepped(lines):
    """Whether stepping completes an operating point before any other failure is printed."""
    for line in lines:
        text = line.strip()
        if STEPPED.search(text):
            return True
        if FAILURE.search(text) and not STEPPING_WARNING.search(text):
            return False
    return False


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_active = None


class Session:
    """libngspice in this process: one circuit at a time, one thread, OSDI model loaded once."""

    def __init__(self, osdi, folder=None):
        global _active
        if _active is not None:
            raise SpiceError("libngspice keeps global state; only one session may run in a process")
        if folder is not None:
            os.makedirs(folder, exist_ok=True)
            os.chdir(folder)
        try:
            self._lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise SpiceError(f"cannot load {LIBRARY}: {error}") from None
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self._lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self._lib.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        self.output = []
        self._exited = None
        self._callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _Exit(self._exit))
        self._lib.ngSpice_Init(*self._callbacks, None, None, None, None)
        _active = self
        self.version = self._banner_version()
        self.command("set num_threads=1")
        self.command(f"osdi {osdi}")
        self.circuit = None

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.output.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    def _banner_version(self):
        for line in self.output:
            match = re.search(r"ngspice-(\S+)", line)
            if match:
                return match.group(1)
        raise SpiceError("libngspice printed no version banner")

    def _check(self, what, start):
        if self._exited is not None:
            raise SpiceError(f"ngspice asked to exit ({self._exited}) during {what}")
        text = failure(self.output[start:])
        if text is not None:
            tail = "\n".join(self.output[max(start, len(self.output) - 20):])
            raise SpiceError(f"ngspice failed during {what}: {text}\n{tail}")

    def command(self, text):
        start = len(self.output)
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice refused command {text!r}")
        self._check(repr(text), start)

    def load(self, deck):
        """Source a deck as the only circuit of the session."""
        if self.circuit is not None:
            self.command("remcirc")
            self.circuit = None
        lines = deck.splitlines()
        if not lines or not lines[-1].strip().lower() == ".end":
            raise SpiceError("deck does not end with .end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.output)
        self._lib.ngSpice_Circ(array)
        self._check("loading the deck", start)
        self.circuit = deck

    def set_parameters(self, parameters):
        for name, value in parameters.items():
            self.command(f"alterparam {name}={_number(value)}")
        self.command("reset")

    def vector(self, name):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"vector {name} is missing")
        info = pointer.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise SpiceError(f"vector {name} holds no real data")
        data = np.ctypeslib.as_array(info.v_realdata, (info.v_length,)).copy()
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"vector {name} holds a value that is not finite")
        return data

    def node_voltages(self):
        """Every node voltage of the current plot, named v(node)."""
        plot = self._lib.ngSpice_CurPlot()
        if not plot:
            raise SpiceError("ngspice has no current plot to list")
        names = self._lib.ngSpice_AllVecs(plot)
        if not names:
            raise SpiceError(f"ngspice lists no vectors of plot {plot.decode()}")
        found = []
        for k in itertools.count():
            if not names[k]:
                break
            name = names[k].decode()
            pointer = self._lib.ngGet_Vec_Info(names[k])
            if pointer and pointer.contents.v_type == VOLTAGE:
                found.append(f"v({name})")
        if not found:
            raise SpiceError(f"plot {plot.decode()} holds no node voltage")
        return found

    def run(self, analysis, vectors):
        """Run one analysis and return the named vectors, NODES standing for every node voltage; the plot is freed
        afterwards."""
        self.command("destroy all")
        self.command(analysis)
        names = [name for wanted in vectors for name in (self.node_voltages() if wanted == NODES else (wanted,))]
        result = {name: self.vector(name) for name in names}
        self.command("destroy all")
        return result


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise SpiceError(f"parameter value {value} is not finite")
    return repr(value)
