import os
import re
import shutil
import subprocess
from pathlib import Path

from . import SizingError

KIT = "ihp-sg13g2"
TIMEOUT = 300
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("mos_tt", "mos_ss", "mos_ff")
TEMPS = (-40, 27, 125)
_FAILED = re.compile(r"\berror\b|aborted|not found|fatal|singular|no such vector", re.I)


def check_device(device, corner, temp):
    if device not in DEVICES:
        raise SizingError("device %r is not tabled (use %s)" % (device, " or ".join(DEVICES)))
    if corner not in CORNERS:
        raise SizingError("corner %r is not tabled (use %s)" % (corner, ", ".join(CORNERS)))
    if isinstance(temp, bool) or not isinstance(temp, int) or temp not in TEMPS:
        raise SizingError("temperature %r is not tabled (use %s)" % (temp, ", ".join(map(str, TEMPS))))


def inner(device):
    """The PSP instance inside the kit's subcircuit XM."""
    return "@n.xm.n%s" % device


def sign(device):
    """Terminal voltages are magnitudes: a PMOS is driven with every source reversed."""
    return -1 if device == "sg13_lv_pmos" else 1


def prepare(folder):
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SizingError("the kit's %s is missing" % spiceinit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run(folder, deck, name="run.sp"):
    """Write and run one deck in its folder; returns ngspice's output, or raises on any sign of failure."""
    path = Path(folder) / name
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError("ngspice took more than %d s on %s" % (TIMEOUT, path)) from None
    output = done.stdout + done.stderr
    failed = [line.strip() for line in output.splitlines() if _FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise SizingError("ngspice failed on %s (exit %d): %s"
                          % (path, done.returncode, "; ".join(failed[:3]) or "no message"))
    return output


def version():
    """The simulator's name and version, as ngspice prints it (ngspice-45)."""
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    found = re.search(r"\bngspice-\S+", done.stdout)
    if done.returncode != 0 or not found:
        raise SizingError("ngspice -v did not give a version")
    return found.group(0)
