#!/usr/bin/env python3
import re
import sys
from collections import defaultdict

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3, "u": 1e9}
TAPS = ["m0p", "m0n", "s0p", "ref"] + [f"p{index}" for index in range(16)]
INNER = re.compile(r"^x[^_]+_(hn|hp|tn|tp)$")


class WiringError(Exception):
    pass


def femtofarads(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnau]?)f?", text.lower())
    if not match:
        raise WiringError(f"bad capacitance {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


# every capacitor counts on both of its nets, so coupling is included
def net_caps(path):
    caps = defaultdict(float)
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or not words[0][0] in "cC":
                continue
            if len(words) < 4:
                raise WiringError(f"{path}:{number}: capacitor needs two nets and a value")
            value = femtofarads(words[3])
            for net in words[1:3]:
                caps[net] += value
    if not caps:
        raise WiringError(f"{path}: no capacitors")
    return caps


def groups(caps):
    missing = [net for net in TAPS + ["vbn", "vbp"] if net not in caps]
    if missing:
        raise WiringError(f"no wiring on {', '.join(missing)}")
    inner = [value for net, value in caps.items() if INNER.match(net)]
    if not inner:
        raise WiringError("no inner stage nodes")
    taps = [caps[net] for net in TAPS]
    rows = [("tap", sum(taps) / len(taps), max(taps)), ("inner", sum(inner) / len(inner), max(inner))]
    for net in ("vbn", "vbp", "vctl", "pd"):
        if net in caps:
            rows.append((net, caps[net], caps[net]))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: wiring.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        rows = groups(net_caps(argv[1]))
    except (OSError, WiringError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1
    print(f"{'nets':8} {'mean_fF':>8} {'max_fF':>8}")
    for name, mean, worst in rows:
        print(f"{name:8} {mean:8.2f} {worst:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
