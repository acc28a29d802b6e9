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

# BOUNDS OF A REQUEST
# A 1:63 mirror at its fewest fingers draws 4 for A and 252 for B, the most that any ratio needs, so a cell
# holds at most 256 active fingers. That is a pair of nf=128, or 1.6 times the load mirror array.
FINGERS_MAX = 256
ROWS_MAX = 8            # the load mirror array, the largest that the amplifier needs
# Every drawn order gives A and B the same edges with a single dummy. A shared row without the complementary
# order would need about 16 an end to bring them within 0.5 %, so no row can use more.
DUMMIES_MAX = 16


class Refused(ValueError):
    """A request that the generator will not draw."""


class WriteError(OSError):
    """An output folder or cell file that cannot be written; nothing is left behind."""


_SIZE = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([munp]?)\s*$", re.ASCII)
_COUNT = re.compile(r"^\s*[+-]?\d+\s*$", re.ASCII)
_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def check_ascii(name, text):
    """Refuse text outside ASCII before it is parsed, because float() and int() take any Unicode digit."""
    for char in text:
        if ord(char) > 127:
            raise Refused("%s=%r holds U+%04X, which is not ASCII" % (name, text, ord(char)))


def to_nm(name, value):
    """A size given as metres (8e-6) or with a suffix ('8u') in whole nm on the 5 nm grid."""
    if isinstance(value, str):
        check_ascii(name, value)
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
        text = str(value)
        check_ascii(name, text)
        if not _COUNT.match(text):
            raise Refused("%s=%r is not a whole number" % (name, value))
        value = int(text)
    if value < least:
        raise Refused("%s=%d must be at least %d%s" % (name, value, least, " " + why if why else ""))
    return value


def check_most(name, value, most, what):
    if value > most:
        raise Refused("%s=%d is over the bound of %d %s; use %s=%d" % (name, value, most, what, name, most))
    return value


def check_dummies(dummies):
    dummies = check_count("dummies", dummies, 1,
                          why="so that every active finger has poly on both sides at the gate pitch")
    return check_most("dummies", dummies, DUMMIES_MAX, "dummy gates a row end")


def check_rows(rows, most=None):
    """Rows of an array: one, or an even number so that every row has its complement beside it."""
    rows = check_count("rows", rows, 1)
    if most is not None:
        check_most("rows", rows, most, "rows")
    if rows > 1 and rows % 2:
        raise Refused("rows=%d cannot alternate each row with its complement; use %s"
                      % (rows, nearest_multiples("rows", rows, 2, most)))
    return rows


def nearest_multiples(name, value, step, most=None):
    """'nf=8 or nf=12' around value, for a refusal, leaving out a multiple over most."""
    lower, upper = value // step * step, value // step * step + step
    offers = [number for number in (lower, upper) if number > 0 and (most is None or number <= most)]
    return " or ".join("%s=%d" % (name, number) for number in offers)


def split_widths(w_nm, nf):
    """'w=8.4u or w=8.44u', the nearest widths that split into nf fingers on the grid within the kit's limits."""
    unit = nf * r.GRID
    lower = w_nm // unit * unit
    offers = [width for width in (lower, lower + unit) if nf * r.W_MIN <= width <= nf * r.W_FINGER_MAX]
    return " or ".join("w=%s" % format_nm(width) for width in offers)


def check_length(l_nm):
    if l_nm < r.L_MIN:
        raise Refused("l=%s is under the kit's minimum length of %s" % (format_nm(l_nm), format_nm(r.L_MIN)))
    if l_nm > r.L_MAX:
        raise Refused("l=%s is over the model's maximum length of %s" % (format_nm(l_nm), format_nm(r.L_MAX)))


def finger_count(w_nm, step=1, most=FINGERS_MAX):
    """Smallest nf up to most, a multiple of step, that splits w into equal fingers on the grid within the
    kit's limits."""
    least = max(step, -(-w_nm // (r.W_FINGER_MAX * step)) * step)
    most = min(most, w_nm // r.W_MIN)
    for nf in range(least, most + 1, step):
        if w_nm % (nf * r.GRID) == 0:
            return nf
    return None


def check_finger(w_nm, nf, step=1, split="w/nf", advice=None, most=FINGERS_MAX):
    """Finger width of w split into nf fingers; step is the multiple of nf that the generator draws, and most
    the largest nf of the request's bound.

    split names the division in a refusal. advice, when given, ends the refusal of a finger over the
    maximum in place of the nf that fits.
    """
    if w_nm > nf * r.W_FINGER_MAX:
        shown = format_nm(w_nm // nf) if w_nm % nf == 0 else "%s/%d" % (format_nm(w_nm), nf)
        message = "finger width %s=%s is over the kit's maximum of %s" % (split, shown, format_nm(r.W_FINGER_MAX))
        if advice is not None:
            raise Refused("%s; %s" % (message, advice))
        better = finger_count(w_nm, step, most)
        if better is not None:
            raise Refused("%s; use nf=%d" % (message, better))
        kind = "nf" if step == 1 else "nf that is a multiple of %d" % step
        bound = "" if w_nm // r.W_MIN <= most else " up to %d" % most
        raise Refused("%s, and no %s%s splits w=%s into equal fingers of %s to %s on the %d nm grid"
                      % (message, kind, bound, format_nm(w_nm), format_nm(r.W_MIN), format_nm(r.W_FINGER_MAX),
                         r.GRID))
    if w_nm % nf:
        raise Refused("w=%s does not split into %d equal fingers on whole nm; use %s"
                      % (format_nm(w_nm), nf, split_widths(w_nm, nf)))
    finger = w_nm // nf
    if finger < r.W_MIN:
        raise Refused("finger width %s=%s is under the kit's minimum of %s"
                      % (split, format_nm(finger), format_nm(r.W_MIN)))
    if finger % r.GRID:
        raise Refused("finger width %s=%s is off the kit's %d nm grid; use %s"
                      % (split, format_nm(finger), r.GRID, split_widths(w_nm, nf)))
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
        stranded = _restore(staging, out, placed, kept)
        if stranded:
            # The older copies that could not be moved back are left in the staging folder, and the
            # error names it, because removing it would lose them.
            failure = WriteError("cannot write %s: %s; the older %s %s kept in %s"
                                 % (target, _reason(error) if isinstance(error, OSError) else type(error).__name__,
                                    " and ".join(stranded), "is" if len(stranded) == 1 else "are", staging))
            failure.keep_staging = True
            raise failure from None
        if isinstance(error, OSError):
            raise WriteError("cannot write %s: %s" % (target, _reason(error))) from None
        raise


def _restore(staging, out, placed, kept):
    """Take the placed files out and move the older ones back; returns the older files left in staging."""
    for file_name in placed:
        try:
            os.unlink(out / file_name)
        except OSError:
            pass
    stranded = []
    for file_name in kept:
        try:
            os.replace(staging / (file_name + ".old"), out / file_name)
        except OSError:
            stranded.append(file_name)
    return stranded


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
    except BaseException as error:
        if getattr(error, "keep_staging", False):
            raise
        if staging is not None:
            shutil.rmtree(staging, ignore_errors=True)
        _remove_folders(made)
        raise
    shutil.rmtree(staging, ignore_errors=True)
    return {"cell": name, "design": design, "record": record, "files": [out / file_name for file_name in names]}


def generator_info():
    return {"name": "kelpair", "version": __version__}
