import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import make_standin as standin  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"
SETTINGS = ("reference", "fast")
SOLVER = {"reference": "SPARSE 1.3", "fast": "KLU"}
TIMEOUT = 1800
RAW = "standin.raw"

WINDOWS = ((50, 150), (200, 300))           # us
SETTLE_BAND = 1e-3
AGREEMENT = {"vos_uv": 0.1, "gain_db": 0.005, "tsettle_us": 0.1}
DIGITS = {"gain_db": "%.4f", "vos_uv": "%.4f", "tsettle_us": "%.3f"}

_FAILED = re.compile(r"\berror\b|aborted|not found|fatal|too small", re.IGNORECASE)


class StandinError(Exception):
    pass


# RAW FILE
def read_raw(path):
    """Every vector of an ngspice binary raw file of real values, by name."""
    path = Path(path)
    if not path.is_file():
        raise StandinError("%s is missing" % path)
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StandinError("%s has no binary section" % path)
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise StandinError("%s: variable line %r is not understood" % (path, line))
            names.append(words[1].lower())
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            in_variables = True
    if fields.get("flags") != "real":
        raise StandinError("%s holds flags %r, not real" % (path, fields.get("flags")))
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise StandinError("%s gives no variable or point count" % path) from None
    if count != len(names) or not names or names[0] != "time":
        raise StandinError("%s names %d variables (%s) for a count of %d" % (path, len(names), " ".join(names), count))
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StandinError("%s holds %d bytes of data, not %d" % (path, len(body), 8 * count * points))
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, index].copy() for index, name in enumerate(names)}


# FIGURES
def average(t, values, start, stop):
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    trace = np.interp(grid, t, values)
    return float(np.sum((trace[1:] + trace[:-1]) * np.diff(grid)) / 2 / (stop - start))


def settling(t, output, edge, half):
    """Time from edge until output stays within SETTLE_BAND of its value at edge + half."""
    final = float(np.interp(edge + half, t, output))
    band = SETTLE_BAND * abs(final)
    if band == 0:
        raise StandinError("the output is 0 at %g us, so no 0.1 %% band can be set" % (edge + half))
    inside = (t >= edge) & (t <= edge + half)
    times = t[inside]
    excess = np.abs(output[inside] - final) - band
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise StandinError("the output is outside its band at the end of the half period after %g us" % edge)
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - edge)


def figures(vectors, edges=standin.EDGES, half=standin.HALF, stop=standin.STOP):
    """gain_db, vos_uv and tsettle_us from the output and bridge voltages, with the settling of every edge (us)."""
    for name in ("time",) + tuple("v(%s)" % node for node in standin.MEASURED):
        if name not in vectors:
            raise StandinError("no vector %s" % name)
        if not np.all(np.isfinite(vectors[name])):
            raise StandinError("vector %s holds a value that is not finite" % name)
    t = vectors["time"] * 1e6
    if t.size < 2 or t[0] != 0 or np.any(np.diff(t) < 0):
        raise StandinError("the time points do not rise from 0")
    if t[-1] < stop * (1 - 1e-9):
        raise StandinError("the run ends at %.3f us, before %g us" % (t[-1], stop))
    output = vectors["v(outp)"] - vectors["v(outn)"]
    bridge = vectors["v(bp)"] - vectors["v(bn)"]

    outputs = [average(t, output, *window) for window in WINDOWS]
    bridges = [average(t, bridge, *window) for window in WINDOWS]
    if abs(bridges[0] - bridges[1]) < 1e-6:
        raise StandinError("the bridge moved by %g V between the windows, not by the 1 %% step"
                           % (bridges[0] - bridges[1]))
    gain = (outputs[0] - outputs[1]) / (bridges[0] - bridges[1])
    if not gain > 0:
        raise StandinError("the gain is %g, not positive" % gain)
    offset = (outputs[0] + outputs[1]) / 2 / gain - (bridges[0] + bridges[1]) / 2

    edges = [edge for edge in edges if any(start <= edge and edge + half <= end for start, end in WINDOWS)]
    if not edges:
        raise StandinError("no chopper edge lies inside the windows")
    each = {edge: settling(t, output, edge, half) for edge in edges}
    return {"gain_db": 20 * math.log10(gain), "vos_uv": offset * 1e6, "tsettle_us": max(each.values()),
            "edges_us": each}


def agreement(reference, fast):
    """Each figure's difference, fast minus reference, and whether it lies within its bar."""
    result = {}
    for name, bar in AGREEMENT.items():
        difference = fast[name] - reference[name]
        result[name] = (difference, abs(difference) <= bar)
    return result


# RUNS
def deck_text(setting, a3_lead=False):
    """The deck of one setting, once the committed deck is found to be the generator's."""
    if not standin.DECK.is_file():
        raise StandinError("%s is missing" % standin.DECK)
    if standin.DECK.read_text() != standin.text():
        raise StandinError("%s is not what make_standin.py writes" % standin.DECK)
    return standin.text(setting, a3_lead)


def run(setting, folder, a3_lead=False):
    """Wall and CPU seconds of one ngspice run of the setting, and its figures."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StandinError("the kit's %s is missing" % spiceinit)
    folder = Path(folder) / (setting + ("_a3_lead" if a3_lead else ""))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    deck = folder / "standin.sp"
    deck.write_text(deck_text(setting, a3_lead))

    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except FileNotFoundError:
        raise StandinError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StandinError("ngspice took more than %d s on the %s setting" % (TIMEOUT, setting)) from None
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    output = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(output)
    failed = [line.strip() for line in output.splitlines() if _FAILED.search(line)]
    if done.returncode != 0 or failed:
        raise StandinError("ngspice failed on the %s setting (exit %d): %s"
                           % (setting, done.returncode, "; ".join(failed[:3]) or "no message"))
    if "Using %s as Direct Linear Solver" % SOLVER[setting] not in output:
        raise StandinError("the %s setting did not run with %s" % (setting, SOLVER[setting]))
    vectors = read_raw(folder / RAW)
    return {"wall_s": wall, "cpu_s": cpu, "points": int(vectors["time"].size), **figures(vectors)}


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        return "unknown"
    if head.returncode != 0:
        return "unknown"
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the stand-in's 300 us chop transient, one ngspice thread.")
    parser.add_argument("settings", nargs="*", help="reference, fast or both (the default)")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "standin")
    parser.add_argument("--repeat", type=int, default=1)
    parser.add_argument("--a3-lead", action="store_true", help="with a lead capacitor across each R4")
    arguments = parser.parse_args(argv)
    if arguments.repeat < 1:
        parser.error("--repeat must be at least 1")
    unknown = [setting for setting in arguments.settings if setting not in SETTINGS]
    if unknown:
        parser.error("no setting %s, only reference and fast" % " or ".join(unknown))

    settings = arguments.settings or list(SETTINGS)
    print("commit %s%s" % (commit(), ", lead capacitor across each R4" if arguments.a3_lead else ""))
    results = {}
    try:
        for setting in settings:
            for number in range(1, arguments.repeat + 1):
                load = os.getloadavg()[0]
                result = run(setting, arguments.folder, arguments.a3_lead)
                results.setdefault(setting, []).append(result)
                print("%s run %d: wall %.1f s, cpu %.1f s, %d time points, machine load %.2f before"
                      % (setting, number, result["wall_s"], result["cpu_s"], result["points"], load))
                print("  " + ", ".join("%s = %s" % (name, DIGITS[name] % result[name]) for name in DIGITS))
                print("  settling after each edge: " + ", ".join(
                    "%g us: %.3f us" % (edge, value) for edge, value in result["edges_us"].items()))
    except StandinError as error:
        print("stand-in: %s" % error, file=sys.stderr)
        return 1

    if len(results) == 2:
        verdicts = agreement(results["reference"][-1], results["fast"][-1])
        for name, (difference, within) in verdicts.items():
            print("fast minus reference, %s: %+.4f (bar %g): %s"
                  % (name, difference, AGREEMENT[name], "agrees" if within else "does not agree"))
        print("fast settings %s" % ("agree" if all(within for _, within in verdicts.values()) else "do not agree"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
