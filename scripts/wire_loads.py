#!/usr/bin/env python3
"""Wire loads between the blocks, from the macro's extraction"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build/extracted"
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}

# each net between blocks, with the block ports that it joins
NETS = {
    "vraw": [("reference", "vraw"), ("noise_filter", "vraw")],
    "vfilt": [("noise_filter", "vfilt"), ("buffer", "inp")],
    "ibias": [("reference", "ibias"), ("buffer", "ibias")],
    "vout": [("buffer", "out"), ("buffer", "inn")],
}


def capacitance(cell):
    """Sum in fF of the capacitors on each net of an extracted cell."""
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        sys.exit(f"wire loads: {path.relative_to(ROOT)} is missing; run signoff extract first")
    totals = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        value = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)F?", fields[3], re.IGNORECASE)
        if value is None:
            sys.exit(f"wire loads: cannot read the capacitor line '{line}' of {path.name}")
        femto = float(value.group(1)) * SCALE[value.group(2).lower()]
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + femto
    return totals


def main():
    print("wire loads: reading the extracted macro and its blocks")
    macro = capacitance("lento_peak")
    blocks = {cell: capacitance(cell) for cell in ("reference", "noise_filter", "buffer")}

    # subtract what each block's own extraction already holds
    for net, ports in NETS.items():
        if net not in macro:
            sys.exit(f"wire loads: the macro's extraction has no net {net}")
        inside = sum(blocks[cell].get(port, 0.0) for cell, port in ports)
        print(f"wire loads: {net}: {macro[net]:.1f} fF in the macro, {inside:.1f} fF inside the blocks, "
              f"{macro[net] - inside:.1f} fF between them")


if __name__ == "__main__":
    main()
