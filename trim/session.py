"""One ngspice session in this process, through the shared library."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


# an analysis that stops early leaves short vectors behind and no error line
ABORTED = re.compile(r"simulation\(s\) aborted|timestep too small", re.I)


class SpiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice can be started once a process, so a search lives in one Session."""

    _started = False

    def __init__(self, log_path=None):
        if Session._started:
            raise SpiceError("one ngspice session a process")
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.lib = ctypes.CDLL(name)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w") if log_path else None

        def on_char(text, ident, user):
            line = text.decode(errors="replace")
            for prefix in ("stdout ", "stderr "):
                if line.startswith(prefix):
                    line = line[len(prefix):]
            self.lines.append(line)
            if self.log:
                self.log.write(line + "\n")
            return 0

        def on_exit(status, unload, quit_, ident, user):
            self.exited = True
            return 0

        self._callbacks = (_SEND_CHAR(on_char), _SEND_STAT(lambda *a: 0), _EXIT(on_exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        Session._started = True
        self.command("set num_threads=1")
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        for name in OSDI:
            self.command(f"osdi {osdi / name}")

    def command(self, text):
        start = len(self.lines)
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{text}'")
        new = self.lines[start:]
        errors = [line for line in new if re.match(r"\s*error\b", line, re.I) or ABORTED.search(line)]
        if errors:
            raise SpiceError(f"ngspice: '{text}': {errors[0]}")
        return new

    def load(self, deck_path, xspice_trtol=None):
        """Source a deck. With XSPICE devices in it ngspice cuts trtol to 1 for the whole analysis,
        unless xspice_trtol names the value to keep."""
        self.command(f"set xtrtol={xspice_trtol:g}" if xspice_trtol else "unset xtrtol")
        self.command(f"source {deck_path}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SpiceError(f"no vector '{name}'")
        length = info.contents.v_length
        return np.ctypeslib.as_array(info.contents.v_realdata, shape=(length,)).copy()
