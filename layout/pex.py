#!/usr/bin/env python3
"""Wrap Magic's merged extraction of the core in the schematic's subcircuit, for simulation.

A merged device of M fingers gets mult=M as well: in the kit's models copies made with m
share one mismatch draw, and mult sizes that draw for the whole device, as the fingers'
own draws would average.
"""

import re
import sys


def ports(schematic, cell):
    for line in open(schematic):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    sys.exit(f"{schematic}: no .subckt {cell}")


def main(argv):
    merged, schematic, output = argv[1:4]
    cell = "gyrelle_switch_bank"
    body = []
    capacitors = []
    for line in open(merged):
        if line.startswith("X"):
            line = re.sub(r" M=(\d+)$", r" m=\1 mult=\1", line.rstrip()) + "\n"
            body.append(line)
        elif line.startswith("C"):
            _, first, second, value = line.split("$")[0].split()
            capacitors.append((min(first, second), max(first, second), value))

    # Magic lists the capacitors in another order in every clone, which moved the
    # paired supply-ripple runs by dB, so they are written sorted and renumbered.
    body += [f"C{index} {first} {second} {value}\n" for index, (first, second, value) in enumerate(sorted(capacitors))]
    devices = sum(1 for line in body if "fet" in line)
    if devices == 0 or not any(line.startswith("C") for line in body):
        sys.exit(f"{merged}: no transistors or no capacitance extracted")
    with open(output, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic (capacitance only) with parallel fingers merged;\n")
        handle.write(f"* written by layout/pex.py from {merged}\n")
        handle.write(f".subckt {cell} {' '.join(ports(schematic, cell))}\n")
        handle.writelines(body)
        handle.write(f".ends {cell}\n")
    print(f"{output}: {devices} transistors, {len(body) - devices} other elements")


if __name__ == "__main__":
    main(sys.argv)
