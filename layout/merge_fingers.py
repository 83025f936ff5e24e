#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py     parallel MOS fingers of an extraction into one
# ==============================================================================
"""Merge the parallel MOS fingers of a Magic extraction into multi-finger
devices.

Magic writes one device for every drawn finger. Fingers that share gate,
bulk, both diffusion nets, length and finger width become one device with
the summed width, ng set to their count, and summed junction areas and
perimeters, which is how the schematic writes them. A dummy whose four terminals share
one net is left out, because it carries no current and loads no node.
Every other line passes unchanged, so the wiring capacitance stays exactly
as extracted.

    python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    groups = {}
    order = []
    out = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 \
                or fields[5] not in MOS_MODELS:
            out.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        if drain == gate == source == bulk:
            continue
        params = dict(field.split("=", 1) for field in fields[6:])
        if "w" not in params or "l" not in params:
            raise ValueError(f"line {number}: a MOS device without w or l")
        fingers = int(params.get("ng", "1"))
        finger_width = round(value(params["w"]) / fingers, 12)
        key = (model, frozenset((drain, source)), gate, bulk, params["l"], finger_width)
        if key not in groups:
            groups[key] = dict(name=fields[0], nets=(drain, gate, source, bulk), model=model,
                               params=params, width=0.0, fingers=0,
                               sums={k: 0.0 for k in SUMMED})
            order.append(key)
            out.append(key)
        group = groups[key]
        group["width"] += value(params["w"])
        group["fingers"] += fingers
        for name in SUMMED:
            if name in params:
                group["sums"][name] += value(params[name])

    merged = []
    for item in out:
        if not isinstance(item, tuple):
            merged.append(item)
            continue
        group = groups[item]
        params = dict(group["params"])
        params["w"] = f"{group['width'] * 1e6:.4g}u"
        params["ng"] = str(group["fingers"])
        for name in SUMMED:
            if name in params:
                unit, scale = ("p", 1e12) if name.startswith("a") else ("u", 1e6)
                params[name] = f"{group['sums'][name] * scale:.6g}{unit}"
        text = " ".join(f"{k}={v}" for k, v in params.items())
        merged.append(f"{group['name']} {' '.join(group['nets'])} {group['model']} {text}\n")
    return merged, len(order)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    try:
        with open(sys.argv[1]) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"merge_fingers: {error}")
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"merge_fingers: no .subckt in {sys.argv[1]}")
    try:
        merged, devices = merge(lines)
    except ValueError as error:
        sys.exit(f"merge_fingers: {sys.argv[1]}: {error}")
    with open(sys.argv[2], "w") as handle:
        handle.write(f"* merged by layout/merge_fingers.py from {sys.argv[1]}\n")
        handle.writelines(merged)
    print(f"merge_fingers: {devices} MOS devices written to {sys.argv[2]}", file=sys.stderr)


if __name__ == "__main__":
    main()
