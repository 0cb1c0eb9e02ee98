"""ctypes binding to libngspice (the shared ngspice library)."""

import ctypes
import ctypes.util
import os
import threading

import numpy


class Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.POINTER(Complex)),
        ("length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgspiceError(RuntimeError):
    pass


def library_path():
    named = os.environ.get("UNSURE_LIBNGSPICE")
    if named:
        if not os.path.isfile(named):
            raise NgspiceError(f"libngspice not found: UNSURE_LIBNGSPICE names {named}, which is no file")
        return named
    path = ctypes.util.find_library("ngspice")
    if not path:
        raise NgspiceError("libngspice not found: install ngspice with the shared library or set UNSURE_LIBNGSPICE")
    return path


class Ngspice:
    """One libngspice instance. A process can hold only one, so a worker owns it for its life."""

    _instance = None

    def __init__(self):
        if Ngspice._instance is not None:
            raise NgspiceError("libngspice is already loaded in this process")
        path = library_path()
        try:
            self.lib = ctypes.CDLL(path)
        except OSError as error:
            raise NgspiceError(f"libngspice at {path} does not load: {error}") from None
        Ngspice._instance = self
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, SEND_DATA, SEND_INIT_DATA,
                                          BG_THREAD_RUNNING, ctypes.c_void_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_running.restype = ctypes.c_bool

        self.output = []
        self.points = 0
        self.limit = None
        self.over_limit = threading.Event()
        self.finished = threading.Event()
        self.exited = None

        # Keep the callbacks referenced, or ctypes frees them under ngspice.
        self._callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._controlled_exit),
            SEND_DATA(self._send_data),
            SEND_INIT_DATA(lambda data, ident, user: 0),
            BG_THREAD_RUNNING(self._bg_running),
        )
        self.lib.ngSpice_Init(*self._callbacks, None)

    # CALLBACKS
    def _send_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _controlled_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        self.finished.set()
        return 0

    def _send_data(self, data, count, ident, user):
        self.points += 1
        if self.limit is not None and self.points > self.limit:
            self.over_limit.set()
        return 0

    def _bg_running(self, not_running, ident, user):
        if not_running:
            self.finished.set()
        return 0

    # COMMANDS
    def command(self, text):
        self.output.clear()
        status = self.lib.ngSpice_Command(text.encode())
        errors = [line for line in self.output if "error" in line.lower()]
        if status != 0 or errors:
            raise NgspiceError(f"ngspice command '{text}' failed: {' | '.join(errors) or status}")
        return list(self.output)

    def circuit(self, lines):
        self.output.clear()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        errors = [line for line in self.output if "error" in line.lower()]
        if status != 0 or errors:
            raise NgspiceError("ngspice could not load the circuit: " + " | ".join(errors or [str(status)]))

    def run(self, limit):
        """Runs the loaded analysis in the background thread and halts it past `limit` accepted points.

        Returns (points, halted, output)."""
        self.output.clear()
        self.points = 0
        self.limit = limit
        self.over_limit.clear()
        self.finished.clear()
        self.lib.ngSpice_Command(b"bg_run")
        halted = False
        while not self.finished.wait(0.002):
            if self.over_limit.is_set() and not halted:
                self.lib.ngSpice_Command(b"bg_halt")
                halted = True
        # bg_halt returns once the thread has stopped; wait until it reports so
        while self.lib.ngSpice_running():
            self.finished.wait(0.002)
        self.limit = None
        return self.points, halted or self.over_limit.is_set(), list(self.output)

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"ngspice has no vector '{name}'")
        vector = info.contents
        if not vector.realdata:
            raise NgspiceError(f"vector '{name}' is not real")
        return numpy.ctypeslib.as_array(vector.realdata, shape=(vector.length,)).copy()

    def current_plot(self):
        return self.lib.ngSpice_CurPlot().decode()
