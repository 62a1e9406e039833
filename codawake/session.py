"""One ngspice process that a bench pauses, changes and resumes: the shared ngspice library through ctypes."""

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from codawake import spice

LIBRARY = "ngspice"


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_library = None


def library():
    """The shared ngspice library, loaded once: ngspice keeps one circuit per process."""
    global _library
    if _library is None:
        path = ctypes.util.find_library(LIBRARY)
        if path is None:
            raise spice.SimulationError("the shared ngspice library (libngspice.so) is not installed")
        # One thread, as in every batch run; libgomp reads this when the library loads
        os.environ["OMP_NUM_THREADS"] = "1"
        _library = ctypes.CDLL(path)
        _library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        _library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        _library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        _library.ngSpice_running.restype = ctypes.c_bool
    return _library


class Session:
    """A deck loaded into the shared ngspice library, run in pieces: stop at a time, change sources, resume.

    Everything ngspice prints goes to NAME.log in the run folder, and any line that would void a batch run
    raises SimulationError. The library stays loaded, so a bench holds one session at a time.
    """

    def __init__(self, deck, name, folder=None):
        self.folder = Path(folder or spice.run_folder())
        self.name, self.lines, self.exited, self.started = name, [], None, False
        self.log_path = self.folder / f"{name}.log"
        deck_path = self.folder / f"{name}.sp"
        deck_path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")

        # The callbacks must outlive every call into the library
        self._print = PRINT(self._on_print)
        self._status = STATUS(lambda text, ident, user: 0)
        self._exit = EXIT(self._on_exit)
        self._running = RUNNING(lambda running, ident, user: 0)
        self.library = library()
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, self._running, None)
        # The library reads no .spiceinit of its own, so the one that signoff writes is sourced first
        init = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if "SPICE_USERINIT_DIR" in os.environ:
            if not init.is_file():
                raise spice.SimulationError(f"no ngspice init file {init}")
            self.command(f"source {init}")
        self.command("set num_threads=1")
        self.command(f"cd {self.folder}")
        self.command(f"source {deck_path.name}")

        # The deck's .save lines do not reach a run that a command starts, so they are given again as commands.
        # ngspice keeps saves and stops in one list, which run_until clears, so it gives them once more each time.
        self.saves = [line.split(None, 1)[1] for line in deck.split("\n") if line.lower().startswith(".save ")]

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(re.sub(r"^(stdout|stderr) ", "", line))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _check(self, what):
        self.log_path.write_text("\n".join(self.lines) + "\n")
        log = "\n".join(self.lines)
        found = spice.ERRORS.search(log)
        if found or self.exited not in (None, 0):
            reason = found.group(0).strip() if found else f"ngspice exited with {self.exited}"
            raise spice.SimulationError(f"ngspice failed at '{what}' ({reason}); see {self.log_path}")

    def command(self, text):
        if self.library.ngSpice_Command(text.encode()) != 0:
            self._check(text)
            raise spice.SimulationError(f"ngspice refused '{text}'; see {self.log_path}")
        self._check(text)

    def run_until(self, time, condition=None):
        """Run the transient, or resume it, until it passes the given time or, sooner, meets the condition.

        Returns the time reached. Without a condition, a transient that ends before the time raises.
        """
        # ngspice gets the time in seven digits, so the check below takes the same rounded time: a point a few
        # femtoseconds short of the unrounded time would otherwise read as a transient that ended early
        time = float(f"{time:.6e}")
        self.command("delete all")
        for vectors in self.saves:
            self.command(f"save {vectors}")
        self.command(f"stop when time > {time:.6e}")
        if condition:
            self.command(f"stop when {condition}")
        self.command("resume" if self.started else "run")
        self.started = True
        reached = self.vector("time")
        end = float(reached[-1]) if len(reached) else 0.0
        if condition is None and end < time:
            raise spice.SimulationError(f"the transient ended at {end:.4e} s, before {time:.4e} s; see {self.log_path}")
        return end

    def alter(self, source, value):
        """Set the DC value of a voltage source; a paused transient takes it at its next point."""
        self.command(f"alter {source} dc = {value:.6g}")

    def drive(self, old, new, high):
        """Move the logic sources v<pin> whose level changes from old to new ({pin: 0 or 1}) to new * high."""
        for pin, level in new.items():
            if old.get(pin) != level:
                self.alter(f"v{pin}", high * level)

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise spice.SimulationError(f"ngspice holds no vector {name}; see {self.log_path}")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def close(self):
        self.command("destroy all")
        self.log_path.write_text("\n".join(self.lines) + "\n")

