import json
import re
from pathlib import Path

from .. import __version__
from ..tech import export
from ..tech import rules as r
from ..tech.templates import DEVICES

RING_KINDS = ("ntap", "ptap", "none")
ORDERS = ("ABBA", "ABAB")
RING_FOR = {"n": "ptap", "p": "ntap"}


class Refused(ValueError):
    """A request that the generator will not draw."""


_SIZE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([munp]?)\s*$")
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def to_nm(name, value):
    """A size given as metres (8e-6) or with a suffix ('8u') in whole nm on the 5 nm grid."""
    if isinstance(value, str):
        match = _SIZE.match(value)
        if not match:
            raise Refused("%s=%r is not a size (give metres or a suffix, as in 8u)" % (name, value))
        metres = float(match.group(1)) * _SCALE[match.group(2)]
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        metres = float(value)
    else:
        raise Refused("%s=%r is not a size" % (name, value))
    if not metres > 0:
        raise Refused("%s=%s must be positive" % (name, value))
    nm = metres * 1e9
    whole = round(nm)
    if abs(nm - whole) > 1e-3 or whole % r.GRID:
        raise Refused("%s=%s is off the kit's %d nm grid" % (name, value, r.GRID))
    return whole


def format_nm(nm):
    """8000 -> '8u', 150 -> '0.15u', for netlists and cell names."""
    text = ("%.3f" % (nm / 1000.0)).rstrip("0").rstrip(".")
    return text + "u"


def name_part(nm):
    return format_nm(nm).replace(".", "p")


def check_device(dev):
    if dev not in DEVICES:
        raise Refused("unknown device %r (known: %s)" % (dev, ", ".join(sorted(DEVICES))))
    return DEVICES[dev]


def check_ring(dev, ring):
    if ring not in RING_KINDS:
        raise Refused("unknown ring %r (known: %s)" % (ring, ", ".join(RING_KINDS)))
    kind = DEVICES[dev]["kind"]
    if ring != "none" and ring != RING_FOR[kind]:
        raise Refused("a %s ring cannot tie the body of %s; use --ring %s or none" % (ring, dev, RING_FOR[kind]))


def check_count(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        try:
            as_int = int(str(value), 10)
        except ValueError:
            raise Refused("%s=%r is not a whole number" % (name, value)) from None
        value = as_int
    if value < least:
        raise Refused("%s=%d must be at least %d" % (name, value, least))
    return value


def check_length(l_nm):
    if l_nm < r.L_MIN:
        raise Refused("l=%s is under the kit's minimum length of %s" % (format_nm(l_nm), format_nm(r.L_MIN)))
    if l_nm > r.L_MAX:
        raise Refused("l=%s is over the model's maximum length of %s" % (format_nm(l_nm), format_nm(r.L_MAX)))


def check_finger(w_nm, nf):
    if w_nm % nf:
        raise Refused("w=%s does not split into %d equal fingers on whole nm" % (format_nm(w_nm), nf))
    finger = w_nm // nf
    if finger < r.W_MIN:
        raise Refused("finger width w/nf=%s is under the kit's minimum of %s"
                      % (format_nm(finger), format_nm(r.W_MIN)))
    if finger % r.GRID:
        raise Refused("finger width w/nf=%s is off the kit's %d nm grid" % (format_nm(finger), r.GRID))
    return finger


def write_cell(out, name, design, ports, devices, record):
    """Write CELL.gds, CELL.spice (one subcircuit of kit devices) and CELL.json into out."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    export.write_gds(design, out / (name + ".gds"), name)
    lines = ["* %s, drawn by kelpair %s" % (name, __version__), ".subckt %s %s" % (name, " ".join(ports))]
    lines += devices + [".ends %s" % name, ""]
    (out / (name + ".spice")).write_text("\n".join(lines))
    record = dict(record, files={"gds": name + ".gds", "spice": name + ".spice"})
    (out / (name + ".json")).write_text(json.dumps(record, indent=1) + "\n")
    return {"cell": name, "design": design, "record": record,
            "files": [out / (name + ext) for ext in (".gds", ".spice", ".json")]}


def generator_info():
    return {"name": "kelpair", "version": __version__}
