import json
import math
import numbers
import os
import re
import shutil
import tempfile
from pathlib import Path

from .. import __version__
from ..tech import export
from ..tech import rules as r
from ..tech.templates import DEVICES

RING_KINDS = ("ntap", "ptap", "none")
ORDERS = ("ABBA", "ABAB")
RING_FOR = {"n": "ptap", "p": "ntap"}
NF_OFFER_MAX = 1000     # largest nf that a refusal searches for and names


class Refused(ValueError):
    """A request that the generator will not draw."""


class WriteError(OSError):
    """An output folder or cell file that cannot be written; nothing is left behind."""


_SIZE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([munp]?)\s*$")
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def to_nm(name, value):
    """A size given as metres (8e-6) or with a suffix ('8u') in whole nm on the 5 nm grid."""
    if isinstance(value, str):
        match = _SIZE.match(value)
        if not match:
            raise Refused("%s=%r is not a size (give metres or a suffix, as in 8u)" % (name, value))
        metres = float(match.group(1)) * _SCALE[match.group(2)]
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        try:
            metres = float(value)
        except OverflowError:
            metres = math.inf
    else:
        raise Refused("%s=%r is not a size" % (name, value))
    if not math.isfinite(metres):
        raise Refused("%s=%s is not a finite size" % (name, value))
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


def check_count(name, value, least, why=None):
    if isinstance(value, bool) or not isinstance(value, int):
        try:
            as_int = int(str(value), 10)
        except ValueError:
            raise Refused("%s=%r is not a whole number" % (name, value)) from None
        value = as_int
    if value < least:
        raise Refused("%s=%d must be at least %d%s" % (name, value, least, " " + why if why else ""))
    return value


def check_rows(rows):
    """Rows of an array: one, or an even number so that every row has its complement beside it."""
    rows = check_count("rows", rows, 1)
    if rows > 1 and rows % 2:
        raise Refused("rows=%d cannot alternate each row with its complement; use rows=%d or rows=%d"
                      % (rows, rows - 1, rows + 1))
    return rows


def nearest_multiples(name, value, step):
    """'nf=8 or nf=12' around value, for a refusal."""
    lower, upper = value // step * step, value // step * step + step
    return "%s=%d" % (name, upper) if lower == 0 else "%s=%d or %s=%d" % (name, lower, name, upper)


def check_length(l_nm):
    if l_nm < r.L_MIN:
        raise Refused("l=%s is under the kit's minimum length of %s" % (format_nm(l_nm), format_nm(r.L_MIN)))
    if l_nm > r.L_MAX:
        raise Refused("l=%s is over the model's maximum length of %s" % (format_nm(l_nm), format_nm(r.L_MAX)))


def finger_count(w_nm, step=1):
    """Smallest nf, a multiple of step, that splits w into equal fingers on the grid within the kit's limits."""
    least = max(step, -(-w_nm // (r.W_FINGER_MAX * step)) * step)
    most = min(NF_OFFER_MAX, w_nm // r.W_MIN)
    for nf in range(least, most + 1, step):
        if w_nm % (nf * r.GRID) == 0:
            return nf
    return None


def check_finger(w_nm, nf, step=1, split="w/nf", advice=None):
    """Finger width of w split into nf fingers; step is the multiple of nf that the generator draws.

    split names the division in a refusal. advice, when given, ends the refusal of a finger over the
    maximum in place of the nf that fits.
    """
    if w_nm > nf * r.W_FINGER_MAX:
        shown = format_nm(w_nm // nf) if w_nm % nf == 0 else "%s/%d" % (format_nm(w_nm), nf)
        message = "finger width %s=%s is over the kit's maximum of %s" % (split, shown, format_nm(r.W_FINGER_MAX))
        if advice is not None:
            raise Refused("%s; %s" % (message, advice))
        better = finger_count(w_nm, step)
        if better is not None:
            raise Refused("%s; use nf=%d" % (message, better))
        kind = "nf" if step == 1 else "nf that is a multiple of %d" % step
        bound = "" if w_nm // r.W_MIN <= NF_OFFER_MAX else " up to %d" % NF_OFFER_MAX
        raise Refused("%s, and no %s%s splits w=%s into equal fingers of %s to %s on the %d nm grid"
                      % (message, kind, bound, format_nm(w_nm), format_nm(r.W_MIN), format_nm(r.W_FINGER_MAX),
                         r.GRID))
    if w_nm % nf:
        raise Refused("w=%s does not split into %d equal fingers on whole nm" % (format_nm(w_nm), nf))
    finger = w_nm // nf
    if finger < r.W_MIN:
        raise Refused("finger width %s=%s is under the kit's minimum of %s"
                      % (split, format_nm(finger), format_nm(r.W_MIN)))
    if finger % r.GRID:
        raise Refused("finger width %s=%s is off the kit's %d nm grid" % (split, format_nm(finger), r.GRID))
    return finger


# CELL FILES

def _make_folder(out):
    """Create out and any missing parents; return the folders made, outermost first."""
    missing = []
    here = out
    while not os.path.lexists(here):
        missing.append(here)
        if here.parent == here:
            break
        here = here.parent
    if os.path.lexists(here) and not here.is_dir():
        if here == out:
            raise WriteError("cannot write into %s: it is not a folder" % out)
        raise WriteError("cannot create output folder %s: %s is not a folder" % (out, here))
    made = []
    try:
        for folder in reversed(missing):
            folder.mkdir()
            made.append(folder)
    except (OSError, ValueError) as error:
        _remove_folders(made)
        raise WriteError("cannot create output folder %s: %s" % (out, _reason(error))) from None
    return made


def _remove_folders(made):
    for folder in reversed(made):
        try:
            folder.rmdir()
        except OSError:
            pass


def _reason(error):
    return getattr(error, "strerror", None) or str(error)


def _publish(staging, out, names):
    """Move the staged files into out, all of them or none, keeping any older copies on a failure."""
    for file_name in names:
        target = out / file_name
        if target.is_dir():
            raise WriteError("cannot write %s: it is a folder" % target)
        if os.path.lexists(target) and not os.access(target, os.W_OK):
            raise WriteError("cannot write %s: permission denied" % target)

    kept, placed = [], []
    target = None
    try:
        for file_name in names:
            target = out / file_name
            if os.path.lexists(target):
                os.replace(target, staging / (file_name + ".old"))
                kept.append(file_name)
        for file_name in names:
            target = out / file_name
            os.replace(staging / file_name, target)
            placed.append(file_name)
    except BaseException as error:
        _restore(staging, out, placed, kept)
        if isinstance(error, OSError):
            raise WriteError("cannot write %s: %s" % (target, _reason(error))) from None
        raise


def _restore(staging, out, placed, kept):
    for file_name in placed:
        try:
            os.unlink(out / file_name)
        except OSError:
            pass
    for file_name in kept:
        try:
            os.replace(staging / (file_name + ".old"), out / file_name)
        except OSError:
            pass


def write_cell(out, name, design, ports, devices, record, extra=()):
    """Write CELL.gds, CELL.spice (one subcircuit of kit devices) and CELL.json into out.

    extra holds (layer, purpose, box) shapes drawn with klayout.db, such as large via arrays.
    """
    if str(out) == "":
        raise WriteError("no output folder given")
    out = Path(out)
    names = [name + ext for ext in (".gds", ".spice", ".json")]
    lines = ["* %s, drawn by kelpair %s" % (name, __version__), ".subckt %s %s" % (name, " ".join(ports))]
    lines += devices + [".ends %s" % name, ""]
    record = dict(record, files={"gds": names[0], "spice": names[1]})

    # The files are written into a hidden folder beside their targets and renamed at the end, so that a
    # failure never leaves a part of the cell behind.
    made = _make_folder(out)
    staging = None
    try:
        try:
            staging = Path(tempfile.mkdtemp(prefix="." + name + ".", dir=out))
        except OSError as error:
            raise WriteError("cannot write into %s: %s" % (out, _reason(error))) from None
        step = names[0]
        try:
            export.write_gds(design, staging / names[0], name, extra)
            step = names[1]
            (staging / names[1]).write_text("\n".join(lines))
            step = names[2]
            (staging / names[2]).write_text(json.dumps(record, indent=1) + "\n")
        except (OSError, RuntimeError) as error:
            raise WriteError("cannot write %s: %s" % (out / step, _reason(error))) from None
        _publish(staging, out, names)
    except BaseException:
        if staging is not None:
            shutil.rmtree(staging, ignore_errors=True)
        _remove_folders(made)
        raise
    shutil.rmtree(staging, ignore_errors=True)
    return {"cell": name, "design": design, "record": record, "files": [out / file_name for file_name in names]}


def generator_info():
    return {"name": "kelpair", "version": __version__}
