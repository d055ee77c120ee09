#!/usr/bin/env python3
"""Write the gain table as a $readmemh file for the txctl testbench."""

import sys
from pathlib import Path

import gaintable


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: txctl_table.py GAINTABLE_CSV OUTPUT_HEX")
    try:
        table = gaintable.read(sys.argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"txctl_table.py: {error}")
    lines = []
    for entry in table:
        word = 0
        for pin in gaintable.PINS:
            word = word << 1 | entry[pin]
        lines.append(f"{word:02x}")
    Path(sys.argv[2]).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
