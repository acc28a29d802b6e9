import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = "ihp-sg13g2"
POLARITY = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
# Newton stops once no unknown moves by more than reltol of its value plus abstol (a current) or vntol (a
# voltage) in one step. Every figure is read from currents of 5 uA or more and voltages of 0.25 V or more,
# where abstol and vntol add at most a fiftieth to what reltol allows. The error left after the last step is
# far less than the step, so reltol was set by measurement against reltol 1e-8 on every listed cell at every
# corner. At 1e-5 vos_uv moves by 6e-6 uV at most (its last printed digit is 1e-4 uV) and ratio_err_pct by
# 1e-6 % on the extracted mirrors (last digit 1e-5 %). The eight-row mirror's schematic converges slowly and
# moves by 2e-5 % at both 1e-5 and 1e-6, and by 2.7e-5 % at 1e-4. abstol from 1e-13 to 1e-10 and vntol from
# 1e-9 to 1e-6 left every figure we compared unchanged to the last bit. With abstol 1e-14 the four-row input
# pair's schematic at ss_hot has no operating point with its gates 10 uV apart.
OPTIONS = "reltol=1e-5 abstol=1e-12 vntol=1e-8"
TIMEOUT = 300

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
_PRINTED = re.compile(r"^(\w+) = (\S+)$")


class BenchError(Exception):
    pass


def spice_number(text):
    match = _NUMBER.match(text)
    if not match:
        raise BenchError("%r is not a number" % text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * _SCALE[suffix]


def net_of(node):
    """A piece of an rc-extracted net is NET__something."""
    return node.split("__", 1)[0]


def require_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError("%s %s is missing" % (what, path))
    return path


# NETLIST
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError("line %d continues nothing" % number)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def read_cells(text):
    """Every subcircuit of a flat extracted netlist: ports, devices, resistors and capacitors."""
    cells = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 3:
                raise BenchError("line %d: unexpected .subckt" % number)
            current = {"name": words[1], "ports": words[2:], "devices": [], "resistors": [],
                       "capacitors": []}
            continue
        if current is None:
            raise BenchError("line %d is outside a subcircuit: %s" % (number, line))
        if head == ".ends":
            cells[current["name"]] = current
            current = None
        elif head[0] == "x":
            nodes, params = words[1:6], words[6:]
            if len(nodes) != 5 or any("=" in w for w in nodes) or any("=" not in w for w in params):
                raise BenchError("line %d: a device needs d g s b and a model: %s" % (number, line))
            values = {}
            for param in params:
                key, value = param.split("=", 1)
                spice_number(value)
                values[key.lower()] = value
            current["devices"].append({"name": words[0], "nodes": nodes[:4], "model": nodes[4],
                                       "params": values})
        elif head[0] in "rc" and len(words) == 4:
            kind = "resistors" if head[0] == "r" else "capacitors"
            value = spice_number(words[3])
            if not value > 0:
                raise BenchError("line %d: %s of %s" % (number, kind[:-1], words[3]))
            current[kind].append((words[1], words[2], value))
        else:
            raise BenchError("line %d is not understood: %s" % (number, line))
    if current is not None:
        raise BenchError("subcircuit %s has no .ends" % current["name"])
    return cells


def load_cell(path, name, ports):
    """One subcircuit with exactly the given ports, each of which must reach at least one element."""
    path = require_file(path, "netlist")
    cells = read_cells(path.read_text())
    if name not in cells:
        raise BenchError("cell %s is not in %s" % (name, path))
    cell = cells[name]
    if sorted(cell["ports"]) != sorted(ports):
        raise BenchError("cell %s has ports %s, not %s" % (name, " ".join(cell["ports"]), " ".join(ports)))
    nodes = {node for device in cell["devices"] for node in device["nodes"]}
    nodes |= {node for a, b, _ in cell["resistors"] + cell["capacitors"] for node in (a, b)}
    for net in ports:
        if not any(net_of(node) == net for node in nodes):
            raise BenchError("net %s is absent from cell %s" % (net, name))
    return cell


def polarity(cell, gates, bench):
    """'n' or 'p', from the models of the devices whose gate is on one of the gates."""
    models = {device["model"] for device in cell["devices"] if net_of(device["nodes"][1]) in gates}
    if not models:
        raise BenchError("cell %s has no device on %s" % (cell["name"], " or ".join(gates)))
    kinds = set()
    for model in models:
        if model not in POLARITY:
            raise BenchError("device model %s is not known to the %s bench" % (model, bench))
        kinds.add(POLARITY[model])
    if len(kinds) != 1:
        raise BenchError("cell %s mixes %s" % (cell["name"], " and ".join(sorted(models))))
    return kinds.pop()


# NGSPICE
def prepare(folder):
    """A run folder with the kit's .spiceinit beside the decks."""
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise BenchError("the kit's %s is missing" % spiceinit)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    return folder


def run_ngspice(deck):
    """Every value that the deck printed as 'name = value', as text."""
    env = dict(os.environ, OMP_NUM_THREADS="1", PDK=KIT)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env, capture_output=True,
                             text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError("ngspice took more than %d s on %s" % (TIMEOUT, deck.name)) from None
    output = run.stdout + run.stderr
    deck.with_suffix(".out").write_text(output)
    failed = [line for line in output.splitlines() if re.search(r"\berror\b|aborted|not found|fatal", line, re.I)]
    if run.returncode != 0 or failed:
        raise BenchError("ngspice failed on %s (exit %d): %s"
                         % (deck.name, run.returncode, "; ".join(failed[:3]) or "no message"))
    values = {}
    for line in output.splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def printed(values, name, deck):
    if name not in values:
        raise BenchError("ngspice printed no %s in %s" % (name, deck.name))
    number = spice_number(values[name])
    if not math.isfinite(number):
        raise BenchError("ngspice printed %s = %s in %s" % (name, values[name], deck.name))
    return number


# SIGNOFF COMMAND
def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError("%s is not set" % name)
    return value


def report(bench, digits, measure):
    """Print every figure of measure() with its fixed decimals, or only one line on stderr and exit 1."""
    try:
        figures = measure()
    except BenchError as error:
        print("%s bench: %s" % (bench, error), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %s" % (name, digits[name] % value))
    return 0
