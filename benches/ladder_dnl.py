import argparse
import math
import os
import re
import sys
from pathlib import Path

BITS = 8
CODES_FILE = "ladder_codes.txt"
COLUMNS = ("v-sweep", "v(out)")       # the sweep of VCODE and the output, as wrdata names them
DIGITS = {"dnl_lsb": "%.6f", "inl_lsb": "%.6f"}

_FINITE = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")
_NOT_FINITE = re.compile(r"^[+-]?(?:nan|inf|infinity)$", re.IGNORECASE)


class LadderError(Exception):
    pass


# CODE FILE
def number(word, what):
    if _FINITE.match(word) and math.isfinite(float(word)):
        return float(word)
    if _NOT_FINITE.match(word) or _FINITE.match(word):
        raise LadderError("%s is %s, not a finite number" % (what, word))
    raise LadderError("%s is %r, not a number" % (what, word))


def read_codes(text, bits=BITS, source="the code file"):
    """The output voltage of every code, in code order, from the deck's columns of code and voltage."""
    if bits < 1:
        raise LadderError("a ladder has at least 1 bit, not %d" % bits)
    count = 2 ** bits
    rows = [(line_number, line.split()) for line_number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise LadderError("%s is empty" % source)
    heading_line, heading = rows[0]
    if tuple(word.lower() for word in heading) != COLUMNS:
        raise LadderError("%s line %d names the columns %s, not %s"
                          % (source, heading_line, " ".join(heading), " ".join(COLUMNS)))

    voltages = {}
    last = None
    for line_number, words in rows[1:]:
        where = "%s line %d" % (source, line_number)
        if len(words) != 2:
            raise LadderError("%s holds %d words, not a code and a voltage: %s" % (where, len(words), " ".join(words)))
        code = number(words[0], "the code on " + where)
        if code != round(code):
            raise LadderError("the code on %s is %s, not a whole number" % (where, words[0]))
        code = int(code)
        if not 0 <= code < count:
            raise LadderError("%s holds code %d, outside 0 to %d" % (where, code, count - 1))
        if code in voltages:
            raise LadderError("%s holds code %d a second time" % (where, code))
        if last is not None and code < last:
            raise LadderError("%s holds code %d after code %d" % (where, code, last))
        voltages[code] = number(words[1], "the voltage of code %d on %s" % (code, where))
        last = code

    missing = [code for code in range(count) if code not in voltages]
    if missing:
        raise LadderError("%s lacks %d of the %d codes, the first of them code %d"
                          % (source, len(missing), count, missing[0]))
    return [voltages[code] for code in range(count)]


# DNL AND INL
def largest(values):
    """The value of largest magnitude, with its sign. Of two equal magnitudes the first is taken."""
    return max(values, key=abs)


def figures(voltages):
    """dnl_lsb and inl_lsb, each the value of largest magnitude, in LSB of the end-point line."""
    if len(voltages) < 2:
        raise LadderError("a ladder needs at least 2 codes, not %d" % len(voltages))
    for code, volts in enumerate(voltages):
        if not math.isfinite(volts):
            raise LadderError("code %d has the voltage %r" % (code, volts))
    last = len(voltages) - 1
    lsb = (voltages[last] - voltages[0]) / last
    if not (lsb > 0 and math.isfinite(lsb)):
        raise LadderError("the output does not rise from code 0 to code %d (%.9g V to %.9g V), so the LSB is %.3g V"
                          % (last, voltages[0], voltages[last], lsb))

    dnl = [(high - low) / lsb - 1 for low, high in zip(voltages, voltages[1:])]
    inl = [(volts - (voltages[0] + code * lsb)) / lsb for code, volts in enumerate(voltages)]
    return {"dnl_lsb": largest(dnl), "inl_lsb": largest(inl)}


# POST SCRIPT
def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of a ladder from its output voltage at every code.")
    parser.add_argument("codes", nargs="?",
                        help="the file that the deck wrote (default: %s in $SIGNOFF_DIR)" % CODES_FILE)
    parser.add_argument("--bits", type=int, default=BITS)
    arguments = parser.parse_args(argv)
    try:
        if arguments.codes:
            path = Path(arguments.codes)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / CODES_FILE
        else:
            raise LadderError("SIGNOFF_DIR is not set and no code file was given")
        if not path.is_file():
            raise LadderError("the code file %s is missing" % path)
        result = figures(read_codes(path.read_text(errors="replace"), arguments.bits, str(path)))
    except LadderError as error:
        print("ladder bench: %s" % error, file=sys.stderr)
        return 1
    for name, value in result.items():
        print("%s = %s" % (name, DIGITS[name] % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
