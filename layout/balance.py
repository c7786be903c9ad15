import argparse
import re
import sys

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class BalanceError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise BalanceError(f"{text!r} is not a SPICE number")
    scale = SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def statements(path):
    """(line number, fields) of each statement, continuation lines joined and comments dropped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BalanceError(f"cannot read {path}: {error}") from error
    result = []
    for number, line in enumerate(lines, 1):
        text = line.split(";")[0].split(" $ ")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not result:
                raise BalanceError(f"{path}:{number}: continuation without a statement")
            result[-1][1].extend(text[1:].split())
        else:
            result.append((number, text.split()))
    return result


def net_sums(path, nets):
    """Sum of every capacitor on each net, a capacitor between two of them counting in both."""
    sums = {net: 0.0 for net in nets}
    found = set()
    for number, fields in statements(path):
        if fields[0][0] not in "Cc":
            continue
        if len(fields) != 4:
            raise BalanceError(f"{path}:{number}: expected C name node node value: {' '.join(fields)}")
        try:
            value = spice_value(fields[3])
        except BalanceError as error:
            raise BalanceError(f"{path}:{number}: {error}") from error
        if value < 0:
            raise BalanceError(f"{path}:{number}: negative capacitance {fields[3]}")
        for net in set(fields[1:3]) & set(nets):
            sums[net] += value
            found.add(net)
    missing = [net for net in nets if net not in found]
    if missing:
        raise BalanceError(f"{path}: no capacitor on {', '.join(missing)}")
    return sums


def mismatch_pct(first, second):
    """Difference of two capacitances over the smaller one, in percent."""
    if min(first, second) <= 0:
        raise BalanceError("a net has no capacitance")
    return 100 * abs(first - second) / min(first, second)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the extracted capacitance of two nets.")
    parser.add_argument("netlist", help="extracted SPICE netlist")
    parser.add_argument("nets", nargs="*", default=["zp", "zn"], help="two nets, default zp zn")
    parser.add_argument("--max", type=float, help="fail above this mismatch in percent")
    arguments = parser.parse_args(argv)
    if len(arguments.nets) != 2:
        parser.error("give exactly two nets")

    try:
        sums = net_sums(arguments.netlist, arguments.nets)
        mismatch = mismatch_pct(*sums.values())
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1

    for net, value in sums.items():
        print(f"{net}_ff = {value * 1e15:.2f}")
    print(f"mismatch_pct = {mismatch:.2f}")
    if arguments.max is not None and mismatch > arguments.max:
        print(f"balance: {mismatch:.2f}% is above {arguments.max:g}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
