#!/usr/bin/env python3
"""Stand-in for `ngspice -b deck.sp` that answers the bench's ID-VG decks with a set current.

Every DC sweep of the deck is written as a binary raw file whose source current is
$FAKE_NGSPICE_CURRENT amperes at every gate voltage, signed so that the bench reads it as a
positive current for either polarity. The evaluation markers are echoed as ngspice would.
"""

import os
import struct
import sys
from pathlib import Path


def write_raw(path, names, rows):
    header = ["Title: fake ngspice", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'voltage' if index == 0 else 'current'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    Path(path).write_bytes(("\n".join(header) + "\n").encode() + data)


def main():
    deck = Path(sys.argv[-1]).read_text().splitlines()
    current = float(os.environ["FAKE_NGSPICE_CURRENT"])
    inside, sweep = False, None
    for line in deck:
        words = line.split()
        if not words:
            continue
        if words[0] == ".control":
            inside = True
        elif not inside:
            continue
        elif words[0] == "echo":
            print(" ".join(words[1:]), flush=True)
        elif words[0] == "dc":
            start, stop, step = (float(word) for word in words[2:5])
            count = round((stop - start) / step) + 1
            sweep = [start + number * step for number in range(count)]
        elif words[0] == "write":
            # The bench multiplies by the polarity, so a PMOS sweep (to negative gate voltages) takes a negative current
            sign = 1.0 if sweep[-1] > 0 else -1.0
            write_raw(words[1], ["v(v-sweep)", *words[2:]], [[gate, sign * current] for gate in sweep])
    return 0


if __name__ == "__main__":
    sys.exit(main())
