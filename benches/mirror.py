import argparse
import json
import math
import sys
from pathlib import Path

import spicebench
from spicebench import BenchError, environment, net_of, prepare, printed, run_ngspice, spice_number

PORTS = ("DA", "DB", "S", "B")
RECORDS = Path("build/prim")
INPUT = 5e-6
OPTIONS = spicebench.OPTIONS
BALANCE = 0.01           # rail current against input plus output

# Widths lie on the 5 nm grid, so two drawings of different N differ by far more than this
AGREEMENT = 1e-6

DIGITS = {"ratio_err_pct": "%.5f", "i_out_ua": "%.5f", "v_diode_mv": "%.3f"}


# RECORD AND NETLIST
def recorded_ratio(path, cell_name):
    """N of the record's ratio [1, N]."""
    path = spicebench.require_file(path, "record")
    try:
        record = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise BenchError("record %s is not JSON: %s" % (path, error)) from None
    if not isinstance(record, dict) or record.get("kind") != "mirror" or record.get("cell") != cell_name:
        raise BenchError("record %s is not the mirror record of %s" % (path, cell_name))
    device = record.get("device")
    ratio = device.get("ratio") if isinstance(device, dict) else None
    if not (isinstance(ratio, list) and len(ratio) == 2 and all(type(side) is int for side in ratio)
            and ratio[0] == 1 and ratio[1] >= 1):
        raise BenchError("record %s gives the ratio %r, not [1, N]" % (path, ratio))
    return ratio[1]


def load_cell(path, name):
    return spicebench.load_cell(path, name, PORTS)


def polarity(cell):
    return spicebench.polarity(cell, ("DA",), "mirror")


def widths(cell):
    """Total width of A (the diode) and of B, in m. Every other device must be a shorted dummy."""
    total = {"A": 0.0, "B": 0.0}
    for device in cell["devices"]:
        drain, gate, source, _ = (net_of(node) for node in device["nodes"])
        if gate != "DA":
            if drain == gate == source:
                continue
            raise BenchError("device %s is neither A, B nor a shorted dummy" % device["name"])
        sides = {drain, source}
        if sides == {"DA", "S"}:
            role = "A"
        elif sides == {"DB", "S"}:
            role = "B"
        else:
            raise BenchError("device %s has its gate on DA and its channel on %s" % (device["name"],
                                                                                 " and ".join(sorted(sides))))
        params = device["params"]
        if "w" not in params:
            raise BenchError("device %s has no w" % device["name"])
        total[role] += spice_number(params["w"]) * spice_number(params.get("m", "1"))
    for role, width in total.items():
        if not width > 0:
            raise BenchError("cell %s has no device %s" % (cell["name"], role))
    return total


def ratio(cell, recorded):
    """N of the record, which the widths in the netlist must give too."""
    width = widths(cell)
    drawn = width["B"] / width["A"]
    if abs(drawn - recorded) > AGREEMENT * recorded:
        raise BenchError("the record gives 1:%d, the widths in the netlist 1:%.9g" % (recorded, drawn))
    return recorded


# CIRCUIT
def circuit(header, netlist, cell, kind):
    """S and B on the rail, the input current into DA and DB held at V(DA) through the meter vout."""
    nodes = {"DA": "da", "DB": "db", "S": "s", "B": "s"}
    if kind == "n":
        rail, feed = "0", "iin vdd da dc %g" % INPUT
    else:
        rail, feed = "{vdd}", "iin da 0 dc %g" % INPUT
    return [
        ".include %s" % header,
        ".include %s" % netlist,
        "vsupply vdd 0 dc {vdd}",
        "vrail s 0 dc %s" % rail,
        feed,
        "ehold held 0 da 0 1",
        "vout held db dc 0",
        "xdut %s %s" % (" ".join(nodes[port] for port in cell["ports"]), cell["name"]),
        ".options %s" % OPTIONS,
    ]


def write_deck(folder, header, netlist, cell, kind):
    # NMOS sinks both currents into the rail, PMOS sources them from it
    sign = 1 if kind == "n" else -1
    lines = ["mirror bench %s" % cell["name"]] + circuit(header, netlist, cell, kind)
    lines += [".control", "set num_threads=1", "set numdgt=15", "op",
              "let iout = %d * i(vout)" % sign, "let irail = %d * i(vrail)" % sign,
              "let vdiode = abs(v(da) - v(s))", "print iout irail vdiode", ".endc", ".end", ""]
    deck = Path(folder) / "mirror.sp"
    deck.write_text("\n".join(lines))
    return deck


def operating_point(deck):
    """Output current, rail current and diode voltage of a mirror deck."""
    values = run_ngspice(deck)
    return {name: printed(values, name, deck) for name in ("iout", "irail", "vdiode")}


def figures(point, n):
    iout, irail, vdiode = point["iout"], point["irail"], point["vdiode"]
    if not iout > 0:
        raise BenchError("the output current is %g A, so DB does not carry the mirrored current" % iout)
    if abs(irail - (INPUT + iout)) > BALANCE * (INPUT + iout):
        raise BenchError("the rail carries %g A, not the input and output currents of %g A" % (irail, INPUT + iout))
    if not vdiode > 0:
        raise BenchError("the diode voltage is %g V" % vdiode)
    return {"ratio_err_pct": 100.0 * (iout / (n * INPUT) - 1.0), "i_out_ua": iout * 1e6, "v_diode_mv": vdiode * 1e3}


# BENCH
def measure(cell_name, netlist, header, folder, record):
    netlist, header = Path(netlist), Path(header)
    cell = load_cell(netlist, cell_name)
    kind = polarity(cell)
    n = ratio(cell, recorded_ratio(record, cell_name))
    spicebench.require_file(header, "header")
    deck = write_deck(prepare(folder), header.resolve(), netlist.resolve(), cell, kind)
    return figures(operating_point(deck), n)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ratio error of an extracted current mirror.")
    parser.add_argument("cell")
    parser.add_argument("--record", help="placement record (default build/prim/CELL.json)")
    args = parser.parse_args(argv)
    record = args.record or RECORDS / (args.cell + ".json")
    return spicebench.report("mirror", DIGITS, lambda: measure(
        args.cell, environment("SIGNOFF_NETLIST"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_DIR"),
        record))


if __name__ == "__main__":
    sys.exit(main())
