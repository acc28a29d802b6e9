import argparse
import sys

import numpy as np

import ladder_dnl


def output_voltages(bits=8, legs=None, reference=1.0):
    """Output of an ideal R-2R voltage ladder at every code, by nodal analysis with R = 1.

    legs[k] scales the 2R leg of bit k (1.01 is a leg 1 % high). The termination is 2R to 0 V, and the last
    node is the output.
    """
    legs = np.ones(bits) if legs is None else np.asarray(legs, dtype=float)
    if legs.shape != (bits,) or not np.all(legs > 0):
        raise ValueError("legs must hold %d positive factors" % bits)
    leg = 1.0 / (2.0 * legs)

    # CONDUCTANCE MATRIX OF N0 TO N(bits-1)
    matrix = np.diag(leg)
    matrix[0, 0] += 0.5
    for node in range(bits - 1):
        matrix[node, node] += 1.0
        matrix[node + 1, node + 1] += 1.0
        matrix[node, node + 1] -= 1.0
        matrix[node + 1, node] -= 1.0

    # EVERY CODE AT ONCE
    codes = np.arange(2 ** bits)
    inputs = reference * ((codes[:, None] >> np.arange(bits)) & 1)
    currents = inputs * leg
    return np.linalg.solve(matrix, currents.T)[-1]


def leg_high(bits, leg, percent):
    """Leg factors with leg `leg` `percent` % high and the others ideal."""
    legs = np.ones(bits)
    legs[leg] += percent / 100.0
    return legs


def main(argv=None):
    parser = argparse.ArgumentParser(description="DNL and INL of an ideal R-2R ladder with one leg off.")
    parser.add_argument("--bits", type=int, default=8)
    parser.add_argument("--leg", type=int, default=7, help="the bit whose 2R leg is changed (default 7, the MSB)")
    parser.add_argument("--percent", type=float, default=1.0, help="how much higher that leg is (default 1)")
    arguments = parser.parse_args(argv)
    if not 0 <= arguments.leg < arguments.bits:
        parser.error("--leg must lie in 0 to %d" % (arguments.bits - 1))
    voltages = output_voltages(arguments.bits, leg_high(arguments.bits, arguments.leg, arguments.percent))
    for name, value in ladder_dnl.figures([float(volts) for volts in voltages]).items():
        print("%s = %s" % (name, ladder_dnl.DIGITS[name] % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
