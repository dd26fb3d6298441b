"""Trim bench: one simulated part trimmed on the tester at 27 C and 1.8 V, then read at its corner."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tester  # noqa: E402
from trim import RESET_CODE, TARGET_DB, TrimError, load_offset, pick_code, test_gain_db  # noqa: E402


def run(header, netlist, root, folder, shunt=None):
    """Figures of one part: the trim at the tester's condition, the gains at its own."""
    offset = load_offset()
    try:
        with open(header) as handle:
            own_header = handle.read()
    except OSError as error:
        raise TrimError(f"no model header: {error}") from None
    tester_header = os.path.join(folder, "tester_header.spice")
    with open(tester_header, "w") as handle:
        handle.write(tester.at_condition(own_header))

    # on the tester
    readings, tester_normal = tester.measure(tester_header, netlist, root, os.path.join(folder, "tester"), shunt)
    code, predicted = pick_code(readings, offset)
    tester_test = {k: test_gain_db(*readings[k]) for k in readings}

    # in the field, at the corner's own temperature and supply
    own_readings, normal = tester.measure(header, netlist, root, os.path.join(folder, "own"), shunt)
    own_test = {k: test_gain_db(*own_readings[k]) for k in own_readings}

    # The code a tester would pick from |S21| alone, taking the input as 50 ohm, for
    # comparison only. The trim procedure never uses it.
    naive = {k: 20 * math.log10(abs(readings[k][0])) - offset for k in readings}
    naive_code = min(naive, key=lambda k: (abs(naive[k] - TARGET_DB), k))

    return {
        "untrimmed_gain_db": normal[RESET_CODE],
        "test_span_low_db": min(tester_test.values()),
        "test_span_high_db": max(tester_test.values()),
        "offset_used_db": offset,
        "tester_s11_db": max(20 * math.log10(abs(s11)) for _, s11 in readings.values()),
        "trim_code": code,
        "predicted_gain_db": predicted,
        "offset_seen_db": tester_test[code] - tester_normal[code],
        "offset_seen_own_db": own_test[code] - normal[code],
        "tester_trimmed_gain_db": tester_normal[code],
        "trimmed_gain_db": normal[code],
        "s21_only_trimmed_gain_db": normal[naive_code],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--shunt", type=float, help="resistor across rfin (ohm), for a die of lower Rin")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"trim bench: {missing} is not set")
    try:
        figures = run(header, netlist, os.getcwd(), folder, args.shunt)
    except TrimError as error:
        sys.exit(f"trim bench: {error}")
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "trim_code" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
