#------------------------------------------------------------------------------
# ngspice.py    One libngspice session for a command bench
#------------------------------------------------------------------------------
"""A shared-library ngspice session, so that a search loads the kit's models once."""

import ctypes
import math
import os
import re
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|"
                   r"could not find a valid modelname|unable to find definition|unknown subckt|"
                   r"doanalyses: |there is no|singular matrix|gmin stepping failed|source stepping failed", re.I)


class SimulationError(RuntimeError):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BG_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice in this process. Only one can exist, since libngspice keeps global state."""

    _lib = None

    def __init__(self, log_path):
        if Session._lib is not None:
            raise SimulationError("one ngspice session per process")
        Session._lib = ctypes.CDLL(os.environ.get("NGSPICE_LIBRARY", "libngspice.so.0"))
        self.log = open(log_path, "w")
        self.lines = []
        self.exited = None

        def on_char(text, ident, user):
            line = text.decode(errors="replace")
            line = re.sub(r"^std(out|err) ", "", line)
            self.lines.append(line)
            self.log.write(line + "\n")
            return 0

        def on_exit(status, unload, quit_, ident, user):
            self.exited = status
            return 0

        # Callbacks must outlive the session, or ngspice calls freed memory.
        self._callbacks = (SEND_CHAR(on_char), SEND_STAT(lambda *a: 0), EXIT(on_exit),
                           SEND_DATA(lambda *a: 0), SEND_INIT(lambda *a: 0), BG_RUNNING(lambda *a: 0))
        self._lib.ngSpice_Init(*self._callbacks, None)
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.command("set num_threads=1")
        init = Path(os.environ.get("SPICE_USERINIT_DIR", "/nonexistent"), ".spiceinit")
        for line in init.read_text().splitlines() if init.exists() else ["set ngbehavior=hsa"]:
            if line.strip() and not line.startswith("*"):
                self.command(line.strip())

    def command(self, text):
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        status = self._lib.ngSpice_Command(text.encode())
        self.log.flush()
        errors = [line for line in self.lines[start:] if ERROR.search(line)]
        if status != 0 or errors or self.exited is not None:
            raise SimulationError(f"ngspice failed on '{text[:60]}': {errors[0] if errors else 'status %d' % status}")
        return self.lines[start:]

    def load(self, deck_path):
        """Source a deck file. Its title line is the first line, as in a batch deck."""
        self.command(f"source {deck_path}")

    def run(self, analysis):
        """Run one analysis, such as 'tran 0.1n 400n', and fail on any error it prints."""
        self.command(analysis)

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no real vector {name}")
        count = info.contents.length
        return [info.contents.real[index] for index in range(count)]

    def alter(self, name, value):
        self.command(f"alterparam {name}={value!r}")
        self.command("reset")


def value_at(times, values, instant):
    """Linear interpolation of a waveform at one instant, which must lie inside the run."""
    if not times or instant < times[0] or instant > times[-1]:
        raise SimulationError(f"instant {instant:g} s lies outside the run")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (instant - times[low]) / span
    result = values[low] + share * (values[high] - values[low])
    if not math.isfinite(result):
        raise SimulationError(f"waveform is not finite at {instant:g} s")
    return result


def bench_conditions():
    """The corner that signoff gives a command bench, from its environment."""
    wanted = ("CORNER", "VDD", "TEMP", "DIR", "NETLIST", "HEADER", "VREFH", "VREFL", "VCM",
              "RSRC_REF", "RSRC_IN", "RSRC_PIN", "FCLK", "TEDGE")
    missing = [name for name in wanted if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise SimulationError("not run by signoff: no " + ", ".join("SIGNOFF_" + name for name in missing))
    found = {name.lower(): os.environ["SIGNOFF_" + name] for name in wanted}
    for name in ("vdd", "temp", "vrefh", "vrefl", "vcm", "rsrc_ref", "rsrc_in", "rsrc_pin", "fclk", "tedge"):
        found[name] = float(found[name])
    found["seed"] = os.environ.get("SIGNOFF_SEED", "")
    for name in ("dir", "netlist", "header"):
        found[name] = Path(found[name])
    return found
