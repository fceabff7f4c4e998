# ==============================================================================
# ngspice.py -- one shared-library ngspice session
# ==============================================================================

import ctypes
import ctypes.util

import numpy as np


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p),
                ("v_type", ctypes.c_int),
                ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)),
                ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

# Messages that void a run, whatever ngspice returns
_FATAL = ("error", "singular matrix", "timestep too small", "no convergence",
          "could not find a valid modelname", "unknown subckt")


class Session:
    """A single ngspice instance; only one can live in a process."""

    def __init__(self, library=None):
        path = library or ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self._lib = ctypes.CDLL(path)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.log = []
        self.errors = []
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *a: 0),
                           _EXIT(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               None, None, None, None)

    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.append(line)
        lowered = line.lower()
        if any(word in lowered for word in _FATAL) and "warning" not in lowered:
            self.errors.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        mark = len(self.errors)
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0 or len(self.errors) > mark:
            raise SimulationError(f"'{text}' failed: " + " | ".join(self.errors[mark:] or ["status %d" % status]))

    def load(self, deck):
        # same settings as the sign-off decks; ng_nomodcheck saves minutes of loading
        for setting in ("num_threads=1", "ng_nomodcheck", "norefvalue", "ngbehavior=hsa"):
            self.command(f"set {setting}")
        self.command(f"source {deck}")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"no vector {name}")
        item = info.contents
        if item.v_length <= 0:
            raise SimulationError(f"empty vector {name}")
        if item.v_realdata:
            return np.ctypeslib.as_array(item.v_realdata, shape=(item.v_length,)).copy()
        pairs = np.ctypeslib.as_array(item.v_compdata, shape=(item.v_length * 2,)).copy()
        return pairs[0::2] + 1j * pairs[1::2]
