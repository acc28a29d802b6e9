import argparse
import re
import sys

from . import check, grid, prim

USAGE = 2               # exit status of a parser error or a refusal
FAILED = 1              # exit status of a failure to write or any other fault


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse with its error raised as one line instead of the usage text and an exit."""

    def error(self, message):
        option = re.match(r"argument (--[\w-]+): expected one argument$", message)
        if option:
            message += " (a value that starts with - is written as %s=VALUE)" % option.group(1)
        raise UsageError("%s: error: %s" % (self.prog, message))


def _diffpair(args):
    return prim.diff_pair(grid.sg13g2(), dev=args.dev, w=args.w, l=args.l, nf=args.nf, order=args.order,
                          dummies=args.dummies, ring=args.ring, rows=args.rows, out=args.o)


def _mirror(args):
    return prim.mirror(grid.sg13g2(), dev=args.dev, w=args.w, l=args.l, ratio=args.ratio, order=args.order,
                       dummies=args.dummies, ring=args.ring, nf=args.nf, rows=args.rows, out=args.o)


def _mos(args):
    return prim.transistor(grid.sg13g2(), dev=args.dev, w=args.w, l=args.l, nf=args.nf, out=args.o)


def _res(args):
    return prim.resistor(grid.sg13g2(), res=args.res, w=args.w, l=args.l, out=args.o)


def _mim(args):
    return prim.capacitor(grid.sg13g2(), cap=args.cap, w=args.w, l=args.l, out=args.o)


def _ladder(args):
    return prim.ladder(grid.sg13g2(), res=args.res, bits=args.bits, dummies=args.dummies, w=args.w, l=args.l,
                       out=args.o)


def _string(args):
    taps = [span.strip() for span in args.taps.split(",")] if args.taps.strip() else []
    return prim.resistor_string(grid.sg13g2(), res=args.res, units=args.units, taps=taps, dummies=args.dummies,
                                w=args.w, l=args.l, out=args.o)


def _ratio(args):
    return prim.resistor_ratio(grid.sg13g2(), res=args.res, a=args.a, b=args.b, rows=args.rows,
                               dummies=args.dummies, w=args.w, l=args.l, out=args.o)


def _check(args):
    """One line for each finding of each cell; exit 1 on any finding, 2 when a cell cannot be judged."""
    status = 0
    for path in args.records:
        try:
            report = check.check_layout(path)
        except check.CheckError as error:
            _say("kelpair check: cannot check %s" % error)
            status = USAGE
            continue
        for finding in report.findings:
            print("%s: %s" % (report.cell, finding))
        if report.findings and status == 0:
            status = FAILED
    return status


def _unit_options(parser, out, dummies=True):
    """The options of every primitive drawn from rppd units."""
    parser.add_argument("--res", default="rppd", help="the kit's resistor, rppd")
    if dummies:
        parser.add_argument("--dummies", default="1", help="dummy units at each row end")
    parser.add_argument("--w", default="1.4u", help="unit width, as 1.4u")
    parser.add_argument("--l", default="20.2u", help="unit length between the heads, as 20.2u")
    parser.add_argument("-o", default=out, help="output folder")


def parser():
    top = Parser(prog="kelpair", description="Matched-layout primitives for IHP SG13G2.")
    groups = top.add_subparsers(dest="group", metavar="{prim,check}", required=True)
    prim_parser = groups.add_parser("prim", help="draw a primitive")
    kinds = prim_parser.add_subparsers(dest="kind", metavar="{diffpair,mirror,mos,res,mim,ladder,string,ratio}",
                                       required=True)

    pair = kinds.add_parser("diffpair", help="common-centroid differential pair")
    pair.add_argument("--dev", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    pair.add_argument("--w", required=True, help="width of each device, as 8u")
    pair.add_argument("--l", required=True, help="gate length, as 2u")
    pair.add_argument("--nf", required=True, help="fingers of each device")
    pair.add_argument("--order", default="ABBA", help="ABBA or ABAB")
    pair.add_argument("--dummies", default="2", help="dummy gates at each row end")
    pair.add_argument("--ring", default="none", help="ntap, ptap or none")
    pair.add_argument("--rows", default="1", help="rows of the array: 1, or an even number")
    pair.add_argument("-o", default="build/dp", help="output folder")
    pair.set_defaults(run=_diffpair)

    mirror = kinds.add_parser("mirror", help="1:N current mirror")
    mirror.add_argument("--dev", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    mirror.add_argument("--w", default="4u", help="width of the reference device A, as 4u")
    mirror.add_argument("--l", default="2u", help="gate length, as 2u")
    mirror.add_argument("--ratio", default="1:4", help="1:N, the output device B is N times as wide as A")
    mirror.add_argument("--order", default="ABAB", help="ABAB or ABBA")
    mirror.add_argument("--dummies", default="2", help="dummy gates at each row end")
    mirror.add_argument("--ring", default="none", help="ntap, ptap or none")
    mirror.add_argument("--nf", default=None, help="fingers of A (default: the fewest that the ratio allows)")
    mirror.add_argument("--rows", default="1", help="rows of the array: 1, or an even number")
    mirror.add_argument("-o", default="build/mirror", help="output folder")
    mirror.set_defaults(run=_mirror)

    mos = kinds.add_parser("mos", help="one transistor on its own body tie")
    mos.add_argument("--dev", required=True, help="sg13_lv_nmos or sg13_lv_pmos")
    mos.add_argument("--w", required=True, help="total width, as 2u")
    mos.add_argument("--l", required=True, help="gate length, as 0.13u")
    mos.add_argument("--nf", default="1", help="fingers")
    mos.add_argument("-o", default="build/mos", help="output folder")
    mos.set_defaults(run=_mos)

    res = kinds.add_parser("res", help="one resistor unit in its own ptap ring")
    _unit_options(res, "build/res", dummies=False)
    res.set_defaults(run=_res)

    mim = kinds.add_parser("mim", help="one MIM capacitor")
    mim.add_argument("--cap", default="cap_cmim", help="the kit's capacitor, cap_cmim")
    mim.add_argument("--w", default="32.6u", help="MIM width, as 32.6u")
    mim.add_argument("--l", default="32.6u", help="MIM length, as 32.6u")
    mim.add_argument("-o", default="build/cap", help="output folder")
    mim.set_defaults(run=_mim)

    ladder = kinds.add_parser("ladder", help="R-2R ladder of rppd units")
    ladder.add_argument("--bits", default="8", help="bits, B0 to B(bits-1)")
    _unit_options(ladder, "build/ladder")
    ladder.set_defaults(run=_ladder)

    string = kinds.add_parser("string", help="string of rppd units with taps symmetric about its centre")
    string.add_argument("--units", default="118", help="units from E1 to E2")
    string.add_argument("--taps", default="4,8,16,32", help="tap spans in units, as 4,8,16,32")
    _unit_options(string, "build/gain")
    string.set_defaults(run=_string)

    ratio = kinds.add_parser("ratio", help="two interleaved common-centroid strings of a and b rppd units")
    ratio.add_argument("--a", default="32", help="units of the string A1 to A2")
    ratio.add_argument("--b", default="256", help="units of the string B1 to B2")
    ratio.add_argument("--rows", default=None, help="rows (default: the count that keeps the array nearest square)")
    _unit_options(ratio, "build/gain")
    ratio.set_defaults(run=_ratio)

    checker = groups.add_parser("check", help="judge primitives from their placement records and GDS")
    checker.add_argument("records", nargs="+", metavar="CELL.json", help="placement record")
    checker.set_defaults(run=_check)
    return top


def _say(text):
    # A value or a path may hold a line break, which would split the message.
    print(text.replace("\r", "\\r").replace("\n", "\\n"), file=sys.stderr)


def main(argv=None):
    try:
        args = parser().parse_args(argv)
    except UsageError as error:
        _say(str(error))
        return USAGE

    if args.group == "check":
        try:
            return args.run(args)
        except Exception as error:
            _say("kelpair check: failed: %s: %s" % (type(error).__name__, error))
            return FAILED

    try:
        result = args.run(args)
    except prim.Refused as refusal:
        _say("kelpair: refused: %s" % refusal)
        return USAGE
    except prim.WriteError as error:
        _say("kelpair: %s" % error)
        return FAILED
    except Exception as error:
        _say("kelpair: failed: %s: %s" % (type(error).__name__, error))
        return FAILED

    for path in result["files"]:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
