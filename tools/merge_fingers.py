#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py : parallel MOSFET fingers of an extracted netlist
# ---------------------------------------------------------------------------
"""Merge the parallel fingers of every MOSFET in an extracted netlist.

usage: python3 tools/merge_fingers.py build/extracted/xo_core.spice OUT.spice

Magic writes each finger as a device of its own, so the drawn core holds
192 MOSFETs where the schematic holds 43 with nf. Fingers with the
same model, length, width, gate and bulk between the same two nets are one
device with nf fingers: its w, ad, as, pd and ps are the sums of theirs.
Every other line is copied as it is.
"""

import re
import sys
from collections import OrderedDict

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parameters(words, line_number):
    values = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals:
            raise NetlistError(f"line {line_number}: {word!r} is not name=value")
        try:
            values[name.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"line {line_number}: {word!r} has no number") from error
    return values


def merge(lines):
    """Lines of the netlist with the parallel fingers merged."""
    out = []
    groups = OrderedDict()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and MOSFET.match(words[5]):
            drain, gate, source, bulk, model = words[1:6]
            values = parameters(words[6:], number)
            missing = [name for name in ("w", "l") if name not in values]
            if missing:
                raise NetlistError(f"line {number}: {model} has no {' or '.join(missing)}")
            fingers = values.get("nf", 1.0)
            key = (model, values["l"], values["w"] / fingers, gate, bulk, frozenset((drain, source)))
            if key not in groups:
                groups[key] = {"name": words[0], "drain": drain, "gate": gate, "source": source,
                               "bulk": bulk, "model": model, "l": values["l"], "nf": 0.0,
                               **{name: 0.0 for name in SUMMED}, "slot": len(out)}
                out.append(None)
            group = groups[key]
            group["nf"] += fingers
            for name in SUMMED:
                group[name] += values.get(name, 0.0)
        else:
            out.append(line.rstrip("\n"))
    if not groups:
        raise NetlistError("no MOSFET in the netlist")
    for group in groups.values():
        out[group["slot"]] = (
            f"{group['name']} {group['drain']} {group['gate']} {group['source']} {group['bulk']} "
            f"{group['model']} w={group['w']:.6g} l={group['l']:.6g} nf={group['nf']:.0f} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
        )
    return out


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            merged = merge(handle.readlines())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
