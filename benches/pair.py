import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PORTS = ("DA", "DB", "GA", "GB", "S", "B")
POLARITY = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KIT = "ihp-sg13g2"

TAIL = 10e-6             # 5 uA a device
HEADROOM = 0.25          # drains this far from the opposite rail
GATE_SHIFT = 0.25        # PMOS gates below mid-supply, for tail headroom at 1.08 V
STEP = 20e-6             # gate difference between the two points of a solve
OPTIONS = "reltol=1e-6 abstol=1e-14 vntol=1e-9"
TIMEOUT = 300

_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
_SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
_PRINTED = re.compile(r"^(\w+) = (\S+)$")

# Fixed decimals, so that a figure at the resolution prints as 0.0000 and not as 3e-10 without a prefix
DIGITS = {"vos_uv": "%.4f", "cga_ff": "%.4f", "cgb_ff": "%.4f", "cg_mismatch_pct": "%.3f", "cdagb_ff": "%.4f",
          "cdbga_ff": "%.4f", "cross_mismatch_pct": "%.3f"}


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
            for param in params:
                spice_number(param.split("=", 1)[1])
            current["devices"].append({"name": words[0], "nodes": nodes[:4], "model": nodes[4]})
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


def load_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise BenchError("netlist %s is missing" % path)
    cells = read_cells(path.read_text())
    if name not in cells:
        raise BenchError("cell %s is not in %s" % (name, path))
    cell = cells[name]
    if sorted(cell["ports"]) != sorted(PORTS):
        raise BenchError("cell %s has ports %s, not %s" % (name, " ".join(cell["ports"]), " ".join(PORTS)))
    nodes = {node for device in cell["devices"] for node in device["nodes"]}
    nodes |= {node for a, b, _ in cell["resistors"] + cell["capacitors"] for node in (a, b)}
    for net in PORTS:
        if not any(net_of(node) == net for node in nodes):
            raise BenchError("net %s is absent from cell %s" % (net, name))
    return cell


def polarity(cell):
    models = {device["model"] for device in cell["devices"] if net_of(device["nodes"][1]) in ("GA", "GB")}
    if not models:
        raise BenchError("cell %s has no device on GA or GB" % cell["name"])
    kinds = set()
    for model in models:
        if model not in POLARITY:
            raise BenchError("device model %s is not known to the pair bench" % model)
        kinds.add(POLARITY[model])
    if len(kinds) != 1:
        raise BenchError("cell %s mixes %s" % (cell["name"], " and ".join(sorted(models))))
    return kinds.pop()


# CAPACITANCE FIGURES
def net_capacitance(capacitors, net):
    """Capacitance from every piece of net to everything else, in F."""
    touching = [(a, b, c) for a, b, c in capacitors if net in (net_of(a), net_of(b))]
    if not touching:
        raise BenchError("net %s has no extracted capacitance" % net)
    return sum(c for a, b, c in touching if net_of(a) != net_of(b))


def coupling(capacitors, first, second):
    """Capacitance between the pieces of two nets, in F."""
    if first == second:
        raise BenchError("coupling of %s to itself" % first)
    return sum(c for a, b, c in capacitors if {net_of(a), net_of(b)} == {first, second})


def mismatch_pct(first, second):
    """100 |a - b| / mean; two zeros are equal."""
    for value in (first, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise BenchError("%r is not a capacitance" % (value,))
    if first == second:
        return 0.0
    return 100.0 * abs(first - second) / ((first + second) / 2.0)


def capacitance_figures(cell):
    caps = cell["capacitors"]
    cga, cgb = net_capacitance(caps, "GA"), net_capacitance(caps, "GB")
    cdagb, cdbga = coupling(caps, "DA", "GB"), coupling(caps, "DB", "GA")
    return {"cga_ff": cga * 1e15, "cgb_ff": cgb * 1e15, "cg_mismatch_pct": mismatch_pct(cga, cgb),
            "cdagb_ff": cdagb * 1e15, "cdbga_ff": cdbga * 1e15,
            "cross_mismatch_pct": mismatch_pct(cdagb, cdbga)}


# OFFSET
def bias(kind):
    """Deck expressions for body, gate common mode and drains, from the header's vdd."""
    if kind == "n":
        return {"body": "0", "vcm": "{vdd/2}", "drain": "{vdd-%g}" % HEADROOM}
    return {"body": "{vdd}", "vcm": "{vdd/2-%g}" % GATE_SHIFT, "drain": "%g" % HEADROOM}


def circuit(header, netlist, cell, kind):
    """The bench around the cell, with both gates at the common mode."""
    level = bias(kind)
    nodes = {"DA": "da", "DB": "db", "GA": "ga", "GB": "gb", "S": "s", "B": "b"}
    tail = "itail s 0 dc %g" % TAIL if kind == "n" else "itail vdd s dc %g" % TAIL
    return [
        ".include %s" % header,
        ".include %s" % netlist,
        "vsupply vdd 0 dc {vdd}",
        "vbody b 0 dc %s" % level["body"],
        "vcm cm 0 dc %s" % level["vcm"],
        "vpos ga cm dc 0",
        "vneg cm gb dc 0",
        "vda da 0 dc %s" % level["drain"],
        "vdb db 0 dc %s" % level["drain"],
        tail,
        "xdut %s %s" % (" ".join(nodes[port] for port in cell["ports"]), cell["name"]),
        ".options %s" % OPTIONS,
    ]


def write_deck(folder, header, netlist, cell, kind, points, label):
    """One deck that takes an operating point at each gate difference in points."""
    lines = ["pair bench %s %s" % (cell["name"], label)] + circuit(header, netlist, cell, kind)
    lines += [".control", "set num_threads=1", "set numdgt=15"]
    for index, difference in enumerate(points):
        lines += ["alter vpos dc = %.15e" % (difference / 2), "alter vneg dc = %.15e" % (difference / 2), "op",
                  "let ia%d = -i(vda)" % index, "let ib%d = -i(vdb)" % index,
                  "print ia%d ib%d" % (index, index)]
    lines += [".endc", ".end", ""]
    deck = Path(folder) / ("%s.sp" % label)
    deck.write_text("\n".join(lines))
    return deck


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


def drain_currents(deck, count):
    """Drain currents at each point of an offset deck, as [(ia, ib)]."""
    values = run_ngspice(deck)
    return [(printed(values, "ia%d" % index, deck), printed(values, "ib%d" % index, deck))
            for index in range(count)]


def crossing(points, currents):
    """Gate difference where the two drain currents are equal, by the secant through two points."""
    if len(points) != 2 or len(currents) != 2:
        raise BenchError("a solve needs exactly two points")
    (v0, v1), ((a0, b0), (a1, b1)) = points, currents
    for a, b in currents:
        if not (math.isfinite(a) and math.isfinite(b)) or abs(abs(a + b) - TAIL) > 0.01 * TAIL:
            raise BenchError("drain currents %g and %g do not add up to the tail" % (a, b))
    slope = ((a1 - b1) - (a0 - b0)) / (v1 - v0)
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError("the drain currents move the wrong way with the gates (slope %g A/V)" % slope)
    return v0 - (a0 - b0) / slope


def offset(folder, header, netlist, cell, kind):
    """Input offset in V: a secant from zero, then one about its result."""
    folder = prepare(folder)
    first_points = [0.0, STEP]
    deck = write_deck(folder, header, netlist, cell, kind, first_points, "offset_coarse")
    estimate = crossing(first_points, drain_currents(deck, 2))
    points = [estimate - STEP / 2, estimate + STEP / 2]
    deck = write_deck(folder, header, netlist, cell, kind, points, "offset_fine")
    return crossing(points, drain_currents(deck, 2))


# BENCH
def measure(cell_name, netlist, header, folder):
    netlist, header, folder = Path(netlist), Path(header), Path(folder)
    cell = load_cell(netlist, cell_name)
    kind = polarity(cell)
    figures = capacitance_figures(cell)
    if not header.is_file():
        raise BenchError("header %s is missing" % header)
    vos = offset(folder, header.resolve(), netlist.resolve(), cell, kind)
    return dict({"vos_uv": vos * 1e6}, **figures)


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError("%s is not set" % name)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and gate-strap balance of an extracted pair cell.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.cell, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"),
                          environment("SIGNOFF_DIR"))
    except BenchError as error:
        print("pair bench: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %s" % (name, DIGITS[name] % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
