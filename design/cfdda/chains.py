"""Writes the resistor chains of design/cfdda/cfdda.spice from design/cfdda/sizes.toml.

Every poly segment is an instance of its own, because the layout draws each as a device.
The lines between "* chain NAME" and "* end chain" are ours; --check exits 1 where they differ.
"""
import argparse
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
NETLIST = os.path.join(HERE, "cfdda.spice")
SIZES = os.path.join(HERE, "sizes.toml")

# chain: (instance prefix, first node, last node, inner node prefix, substrate, sizes.toml key)
CHAINS = {
    "RB": ("XRB", "RS", "VSS", "RB", "VSS", ("bias", "rb")),
    "RC": ("XRC", "VC", "VSS", "RC", "VSS", ("bias", "rc")),
}


class ChainError(Exception):
    pass


def segment(sizes, key):
    table = sizes
    for part in key:
        if part not in table:
            raise ChainError(f"sizes.toml has no {'.'.join(key)}")
        table = table[part]
    for field in ("model", "l", "segments"):
        if field not in table:
            raise ChainError(f"{'.'.join(key)} has no {field}")
    count = table["segments"]
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise ChainError(f"{'.'.join(key)}.segments must be a whole number of at least 1")
    if not isinstance(table["l"], (int, float)) or isinstance(table["l"], bool) or table["l"] <= 0:
        raise ChainError(f"{'.'.join(key)}.l must be a positive length")
    return table["model"], table["l"], count


def chain_lines(name, sizes):
    prefix, first, last, inner, sub, key = CHAINS[name]
    model, length, count = segment(sizes, key)
    nodes = [first] + [f"{inner}{i}" for i in range(1, count)] + [last]
    return [f"{prefix}{i + 1} {nodes[i]} {nodes[i + 1]} {sub} {model} l={length:g}"
            for i in range(count)]


def write(text, sizes):
    for name in CHAINS:
        block = re.compile(rf"^(\* chain {name}\b[^\n]*\n)(.*?)(^\* end chain$)", re.M | re.S)
        found = block.findall(text)
        if len(found) != 1:
            raise ChainError(f"expected one '* chain {name}' ... '* end chain' block in the "
                             f"netlist, found {len(found)}")
        body = "\n".join(chain_lines(name, sizes)) + "\n"
        text = block.sub(lambda m: m.group(1) + body + m.group(3), text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--check", action="store_true")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--sizes", default=SIZES)
    args = parser.parse_args(argv)
    try:
        with open(args.sizes, "rb") as handle:
            sizes = tomllib.load(handle)
        with open(args.netlist) as handle:
            text = handle.read()
        new = write(text, sizes)
    except (OSError, tomllib.TOMLDecodeError, ChainError) as err:
        print(f"chains: {err}", file=sys.stderr)
        return 2
    if args.check:
        if new != text:
            print(f"chains: {args.netlist} differs from {args.sizes}; run design/cfdda/chains.py",
                  file=sys.stderr)
            return 1
        return 0
    if new != text:
        with open(args.netlist, "w") as handle:
            handle.write(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
