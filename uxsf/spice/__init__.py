"""One ngspice session through libngspice: models loaded once, many transients."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

# set before libngspice is loaded, so its OpenMP pool has one thread
os.environ["OMP_NUM_THREADS"] = "1"

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"


class SimulationError(RuntimeError):
    pass


# ngspice's callback types, from sharedspice.h
_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)
_BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


# the first of these in ngspice's own output voids the run
_FATAL = re.compile(r"^(error|fatal)|\berror\b|timestep too small|singular matrix|"
                    r"doAnalyses: .*(abort|not converge)|simulation(s)? aborted|"
                    r"no such (vector|device)|unknown (model|subckt|parameter)|"
                    r"could not find|can't find|cannot open|not a valid .* line|ignored!|"
                    r"is not available", re.IGNORECASE)

_loaded = None


def _library():
    global _loaded
    if _loaded is None:
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        try:
            _loaded = ctypes.CDLL(name)
        except OSError as error:
            raise SimulationError(f"libngspice not found ({error})") from error
        _loaded.ngSpice_Command.argtypes = [ctypes.c_char_p]
        _loaded.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        _loaded.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        _loaded.ngSpice_CurPlot.restype = ctypes.c_char_p
        _loaded.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        _loaded.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
    return _loaded


class Session:
    """A deck loaded once into libngspice. Only one session can live in a process."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = []
        self.transients = 0
        self.simulated_ns = 0.0
        self._exited = None
        self._callbacks = [_PRINT(self._print), _STATUS(lambda *args: 0),
                           _EXIT(self._exit), _BG(lambda *args: 0)]
        # ngspice writes its scratch files in the working directory
        os.chdir(self.folder)
        self.lib = _library()
        if self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                 None, None, self._callbacks[3], None) != 0:
            raise SimulationError("ngSpice_Init failed")

    def _print(self, text, ident, user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self._exited = status
        return 0

    def command(self, line):
        start = len(self.log)
        status = self.lib.ngSpice_Command(line.encode())
        new = self.log[start:]
        with open(self.folder / "session.log", "a") as log:
            log.write(f"> {line}\n" + "".join(text + "\n" for text in new))
        if self._exited is not None:
            raise SimulationError(f"ngspice quit with status {self._exited} on: {line}")
        if status != 0:
            raise SimulationError(f"ngspice refused: {line}")
        for text in new:
            body = text.split(" ", 1)[1] if text.startswith(("stdout ", "stderr ")) else text
            if _FATAL.search(body):
                raise SimulationError(f"{line}: {body.strip()}")
        return new

    def load(self, deck, name="deck.sp"):
        path = self.folder / name
        path.write_text(deck)
        self.command("set num_threads=1")
        self.command(f"source {path}")
        return path

    def alter(self, digits=6, **params):
        for name, value in params.items():
            self.command(f"alterparam {name}={value:.{digits}g}")
        self.command("reset")

    def tran(self, step_s, stop_s, max_step_s=None):
        max_step_s = max_step_s or step_s
        self.command(f"tran {step_s:.4g} {stop_s:.6g} 0 {max_step_s:.4g}")
        self.transients += 1
        self.simulated_ns += stop_s * 1e9
        return self.vectors()

    def op(self):
        self.command("op")
        return self.vectors()

    def vectors(self):
        current = self.lib.ngSpice_CurPlot()
        found = self.lib.ngSpice_AllVecs(current)
        result = {}
        index = 0
        while found[index]:
            name = found[index].decode()
            info = self.lib.ngGet_Vec_Info(f"{current.decode()}.{name}".encode())
            if info and info.contents.real:
                length = info.contents.length
                key = name.lower()
                if key.endswith("#branch"):
                    key = f"i({key[:-len('#branch')]})"
                result[key] = np.ctypeslib.as_array(info.contents.real,
                                                             shape=(length,)).copy()
            index += 1
        if not result:
            raise SimulationError("the run left no vectors")
        return result
