"""Wire capacitance of the drawn word row, per line, for the lumped loads of benches/lookup_core.sp.

Reads the netlist that `signoff extract signoff/word_row.toml word_row` writes and prints, for each
line that the other words load, the capacitance that fifteen words add. Coupling to another net is
counted as if to ground.
"""

import re
import sys
from collections import defaultdict

WORDS = 15


def wire_capacitance(path):
    total = defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) >= 4 and re.match(r"C", fields[0], re.I):
            value = float(fields[3])
            total[fields[1]] += value
            total[fields[2]] += value
    return total


def main():
    total = wire_capacitance(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/word_row.spice")
    femto = {name: value * 1e15 for name, value in total.items()}
    ml_cell = femto["ml"] / 13

    print(f"word line, bits 0 to 14:  {femto['wl'] * 15 / 16:.2f} fF")
    print(f"match line, bits 0 to 14: {femto['ml'] - ml_cell:.2f} fF (a NOR cell's share {ml_cell:.2f} fF)")
    for bit in range(16):
        print(f"bit {bit:2d}: bl {WORDS * femto[f'bl{bit}']:.2f} blb {WORDS * femto[f'blb{bit}']:.2f} "
              f"sl {WORDS * femto[f'sl{bit}']:.2f} slb {WORDS * femto[f'slb{bit}']:.2f} fF")
    for bit in range(3):
        print(f"miss{bit}: {WORDS * femto[f'miss{bit}']:.2f} fF")
    print(f"pre_b {WORDS * femto['pre_b']:.2f} active {WORDS * femto['active']:.2f} fF")


if __name__ == "__main__":
    main()
