import argparse
import math
import sys
from pathlib import Path

import spicebench
from spicebench import BenchError, environment, net_of, prepare, printed, run_ngspice, spice_number

PORTS = ("DA", "DB", "GA", "GB", "S", "B")

TAIL = 10e-6             # 5 uA a device
HEADROOM = 0.25          # drains this far from the opposite rail
GATE_SHIFT = 0.25        # PMOS gates below mid-supply, for tail headroom at 1.08 V
STEP = 20e-6             # gate difference between the two points of a solve
OPTIONS = spicebench.OPTIONS

# Fixed decimals, so that a figure at the resolution prints as 0.0000 and not as 3e-10 without a prefix
DIGITS = {"vos_uv": "%.4f", "cga_ff": "%.4f", "cgb_ff": "%.4f", "cg_mismatch_pct": "%.3f", "cdagb_ff": "%.4f",
          "cdbga_ff": "%.4f", "cross_mismatch_pct": "%.3f"}


# NETLIST
def load_cell(path, name):
    return spicebench.load_cell(path, name, PORTS)


def polarity(cell):
    return spicebench.polarity(cell, ("GA", "GB"), "pair")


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
    spicebench.require_file(header, "header")
    vos = offset(folder, header.resolve(), netlist.resolve(), cell, kind)
    return dict({"vos_uv": vos * 1e6}, **figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset and gate-strap balance of an extracted pair cell.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    return spicebench.report("pair", DIGITS, lambda: measure(
        args.cell, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_DIR")))


if __name__ == "__main__":
    sys.exit(main())
