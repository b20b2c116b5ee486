#!/usr/bin/env python3
"""Writes the wiring loads that the schematic sections carry in the benches,
taken from the merged extraction of the drawn biquad3:

    python3 tools/layout_loads.py build/layout/biquad3.spice build/xschem/ota.spice OUT.inc

Every coupling capacitor is counted on both of its nets. The amplifier's
inner nets come out as a subcircuit of capacitors to ground, named as in the
amplifier's schematic; the section's nets come out as parameters."""

import re
import sys
from collections import Counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import sections  # noqa: E402

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
VALUE = re.compile(r"([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)([fpn]?)$")
AMPLIFIER = "ota_0."


def capacitors(path):
    """Totals per net and per pair of nets, in farad, of the C lines."""
    total, pair = Counter(), Counter()
    found = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0][0] in "Cc":
            continue
        if len(words) != 4 or not VALUE.match(words[3]):
            raise SystemExit(f"layout_loads: cannot read '{line}'")
        number, unit = VALUE.match(words[3]).groups()
        value = float(number) * SCALE[unit]
        one, other = words[1:3]
        total[one] += value
        total[other] += value
        pair[frozenset((one, other))] += value
        found += 1
    if not found:
        raise SystemExit(f"layout_loads: {path} holds no capacitor")
    return total, pair


def inner_nets(path):
    """The amplifier schematic's nets that are not its ports."""
    text = Path(path).read_text().replace("\n+", " ")
    nets, ports = set(), None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            ports = {word for word in words[2:] if "=" not in word}
        elif words and words[0][0] in "Xx":
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            nets.update(words[1:model])
    if ports is None:
        raise SystemExit(f"layout_loads: no .subckt in {path}")
    return nets - ports


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: layout_loads.py EXTRACTION AMPLIFIER_SCHEMATIC OUT.inc")
    total, pair = capacitors(argv[0])
    for net in ("ap", "an", "gp", "outp", "otap"):
        if not total[net]:
            raise SystemExit(f"layout_loads: net {net} is missing from {argv[0]}")
    inner = sorted((net[len(AMPLIFIER):], value) for net, value in total.items() if net.startswith(AMPLIFIER))
    expected = inner_nets(argv[1])
    if {net for net, _ in inner} != expected:
        raise SystemExit(f"layout_loads: the extraction names {sorted(net for net, _ in inner)} inside the "
                         f"amplifier, and its schematic has {sorted(expected)}")

    drawn = sections.design()[2]
    fixed_c1 = 2 * drawn["c1_half_nfix"]
    units_on_ap = drawn["c1_half_nfix"] + 31 * drawn["c1_half_nl"]
    values = {
        "c1_unit_excess": pair[frozenset(("ap", "an"))] / fixed_c1,
        "c2_unit_excess": pair[frozenset(("gp", "outp"))] / drawn["c2_nfix"],
        "c1_unit_substrate": pair[frozenset(("ap", "vss"))] / units_on_ap,
        "vground_wiring": total["gp"] - pair[frozenset(("gp", "outp"))],
        "output_wiring": total["outp"] - pair[frozenset(("gp", "outp"))],
        "amplifier_output_wiring": total["otap"],
    }

    lines = ["* written by tools/layout_loads.py from the merged extraction of biquad3",
             "* (layout/biquad3.tcl); the schematic sections carry these in the benches", ""]
    lines += [f".param {name} = {value * 1e15:.2f}f" for name, value in values.items()]
    nets = " ".join(net for net, _ in inner)
    lines += ["", f".subckt ota_wiring {nets}"]
    lines += [f"c{index} {net} 0 {value * 1e15:.2f}f" for index, (net, value) in enumerate(inner)]
    lines += [".ends ota_wiring"]
    Path(argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
