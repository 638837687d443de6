import ctypes
import os
import re
import subprocess
from pathlib import Path

LIBRARY = "libngspice.so"
HANG_GUARD_S = 1800


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("real", ctypes.POINTER(ctypes.c_double)),
        ("complex", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports most faults as text only, so every line is screened
_BATCH_FAULT = re.compile(r"(?im)^.*(?:\berror\b|transient op started|timestep too small|singular matrix|not available).*$")
_FAULT = re.compile(r"(?i)\berror\b|not available|command '.*' failed|cannot recover|singular matrix|timestep too small|no such vector|unknown (model|subckt|parameter)|could not find")


class Ngspice:
    """One ngspice instance in this process. libngspice holds global state, so there is one per process."""

    _library = None

    def __init__(self, log=None):
        if Ngspice._library is not None:
            raise SimulationError("ngspice is already loaded in this process")
        self.lines = []
        self.log = log
        self._exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        library = ctypes.CDLL(LIBRARY)
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        Ngspice._library = library
        self.library = library
        self.command("set num_threads=1")

        # The shared library reads no .spiceinit, and without the kit's HSPICE compatibility the
        # SKY130 models give another operating point (2.8 dB more transimpedance). signoff's own
        # .spiceinit is sourced when signoff runs the bench, and the kit's two settings otherwise.
        userinit = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
        if os.environ.get("SPICE_USERINIT_DIR") and userinit.is_file():
            self.command(f"source {userinit}")
        else:
            self.command("set ngbehavior=hsa")
            self.command("set ng_nomodcheck")

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        if self.log:
            self.log.write(line + "\n")
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self._exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        faults = [line for line in said if _FAULT.search(line)]
        if status != 0 or faults or self._exited:
            raise SimulationError(f"ngspice failed on '{text}': " + "; ".join(faults or said[-3:] or ["no output"]))
        return said

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"ngspice has no real vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]


# BATCH RUNS
def check_batch_log(text):
    """A batch run that ngspice reports as broken, or whose transient started without an operating point, fails."""
    faults = _BATCH_FAULT.findall(text)
    if faults:
        raise SimulationError("ngspice: " + "; ".join(line.strip() for line in faults[:3]))


def run_batch(folder, deck, log_name):
    """ngspice -b on a deck in folder, its output kept in log_name; a failed or broken run raises."""
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=HANG_GUARD_S)
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}")
    check_batch_log(log)
    return log
