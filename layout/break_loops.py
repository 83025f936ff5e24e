#!/usr/bin/env python3
# ==============================================================================
# break_loops.py       OTA1 extraction with its two CM loops opened
# ==============================================================================
"""Write the extracted OTA1 as ota1_open, whose two common-mode loops end on
ports, so that a testbench can break them as it breaks the schematic's
sub-blocks.

    python3 layout/break_loops.py OTA1.spice OTA1_OPEN.spice

The first-stage loop opens at the load gates: the gates of the two loads
(gate vc1, drain x1p or x1n) move to the new port vc1_load, and vc1 with all
of its wiring stays on the CMFB1 side. The output loop opens at the CMFB2
pair gates: the two devices gated by vavg move to vavg_sense, and vavg with
its wiring stays on the averager side. Tied back together, the two ports
give OTA1 as extracted.
"""

import sys

OPENINGS = [
    # net    new port      devices moved: gate on net, drain or source in
    ("vc1",  "vc1_load",   {"x1p", "x1n"}),
    ("vavg", "vavg_sense", None),
]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: break_loops.py OTA1.spice OTA1_OPEN.spice")
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        sys.exit(f"break_loops: {error}")

    out = []
    found = False
    moved = {net: 0 for net, _, _ in OPENINGS}
    for line in lines:
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == "ota1":
            found = True
            extra = " ".join(f"{net} {port}" for net, port, _ in OPENINGS)
            out.append(f".subckt ota1_open {' '.join(fields[2:])} {extra}")
            continue
        if fields and fields[0].lower() == ".ends":
            out.append(".ends ota1_open")
            continue
        if fields and fields[0].startswith("X") and len(fields) > 5 and fields[5].startswith("sg13_lv_"):
            drain, gate, source = fields[1:4]
            for net, port, sides in OPENINGS:
                if gate == net and (sides is None or {drain, source} & sides):
                    fields[2] = port
                    moved[net] += 1
            line = " ".join(fields)
        out.append(line)

    if not found:
        sys.exit(f"break_loops: {sys.argv[1]}: no subcircuit ota1")
    for net, count in moved.items():
        if count != 2:
            sys.exit(f"break_loops: {sys.argv[1]}: {count} devices gated by {net} to move, not 2")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* written by layout/break_loops.py from {sys.argv[1]}\n")
        handle.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
