# Extracted net capacitance

import argparse
import sys
from collections import defaultdict


class NetlistError(Exception):
    pass


def read_capacitors(text):
    """Map each unordered pair of nets to its summed capacitance, in farads."""
    pairs = defaultdict(float)
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise NetlistError(f"line {number}: '{line}' is not a capacitor")
        try:
            value = float(fields[3])
        except ValueError:
            raise NetlistError(f"line {number}: '{fields[3]}' is not a number")
        if not value >= 0:
            raise NetlistError(f"line {number}: negative capacitance {value}")
        first, second = fields[1], fields[2]
        if first != second:
            pairs[frozenset((first, second))] += value
        found = True
    if not found:
        raise NetlistError("the netlist holds no capacitor")
    return pairs


def total(pairs, net):
    return sum(value for pair, value in pairs.items() if net in pair)


def coupling(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def couplings(pairs, net):
    """Every other net that a net couples to, largest coupling first."""
    found = [(next(iter(pair - {net})), value) for pair, value in pairs.items() if net in pair]
    return sorted(found, key=lambda item: (-item[1], item[0]))


def mismatch_pct(first, second):
    """Difference of two figures over the larger, in percent."""
    larger = max(abs(first), abs(second))
    if larger == 0:
        raise ValueError("both figures are zero")
    return abs(first - second) / larger * 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("NET", "NET"),
                        help="a matched pair of nets, compared in total capacitance")
    parser.add_argument("--to", nargs=3, action="append", default=[], metavar=("NET", "NET", "AGGRESSOR"),
                        help="a matched pair's couplings to one other net")
    parser.add_argument("--net", action="append", default=[], metavar="NET",
                        help="every coupling of one net, largest first")
    args = parser.parse_args()
    try:
        with open(args.netlist) as handle:
            pairs = read_capacitors(handle.read())
    except (OSError, NetlistError) as error:
        print(f"net_caps: {args.netlist}: {error}", file=sys.stderr)
        return 1

    nets = {net for pair in pairs for net in pair}
    for net in [net for group in args.pair + args.to for net in group] + args.net:
        if net not in nets:
            print(f"net_caps: no capacitor reaches net {net}", file=sys.stderr)
            return 1

    # total of each pair, then couplings to the aggressors
    for first, second in args.pair:
        a, b = total(pairs, first) * 1e15, total(pairs, second) * 1e15
        print(f"{first} {a:.3f} fF, {second} {b:.3f} fF, {mismatch_pct(a, b):.2f}% apart")
    for first, second, aggressor in args.to:
        a, b = coupling(pairs, first, aggressor) * 1e15, coupling(pairs, second, aggressor) * 1e15
        apart = "neither coupled" if a == b == 0 else f"{mismatch_pct(a, b):.2f}% apart"
        print(f"{aggressor} to {first} {a:.3f} fF, to {second} {b:.3f} fF, {apart}")

    # every coupling of the nets asked for
    for net in args.net:
        listed = ", ".join(f"{other} {value * 1e15:.3f} fF" for other, value in couplings(pairs, net))
        print(f"{net} couples to {listed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
