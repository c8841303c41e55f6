#!/usr/bin/env python3
"""Estimated area of the periphery, from the devices of its netlists, for the datasheet."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ESTIMATE
# A transistor's drawn box is its fingers side by side, each with a shared contact strip, and the
# whole is multiplied by OVERHEAD for wells, taps and wiring, as hand-drawn custom cells come out.
CONTACT_STRIP = 0.5  # um of diffusion between gates, contact and spacing
END_CAP = 0.3  # um of poly past the diffusion, each side
OVERHEAD = 2.5
RESISTOR_HEADS = 3.0  # um of contact heads and spacing added to a poly resistor's length
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69}
RESISTOR_SPACING = 0.5
MIM_MARGIN = 0.5  # um around a MIM capacitor; it sits over the devices and adds no overhead
DRAWN = {"array"}  # blocks with a layout, whose drawn area the datasheet gives instead


class AreaError(Exception):
    pass


def cards(text):
    """Netlist lines with their continuations joined, comments dropped."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    return lines


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            try:
                values[name.lower()] = float(value)
            except ValueError:
                raise AreaError(f"parameter {word!r} is not a number") from None
    return values


def device_area(words):
    """Drawn area of one kit device in um2, and whether the overhead applies."""
    model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
    values = parameters(words)
    count = values.get("mult", 1) * values.get("m", 1)
    if model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"):
        width, length, fingers = values["w"], values["l"], values.get("nf", 1)
        box = (width / fingers + 2 * END_CAP) * (fingers * (length + CONTACT_STRIP) + CONTACT_STRIP)
        return count * box, True
    match = re.fullmatch(r"sky130_fd_pr__res_high_po_(0p\d+)", model or "")
    if match:
        width = RESISTOR_WIDTHS[match.group(1)]
        return count * (width + RESISTOR_SPACING) * (values["l"] + RESISTOR_HEADS), True
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return count * (values["w"] + MIM_MARGIN) * (values["l"] + MIM_MARGIN), False
    raise AreaError(f"no area rule for {model or words[0]}")


def subcircuits(paths):
    """Subcircuit bodies by name, from xschem netlists and hand-written assemblies."""
    bodies = {}
    for path in paths:
        if not path.is_file():
            raise AreaError(f"{path}: missing")
        current = None
        for line in cards(path.read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                bodies[current] = []
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                bodies[current].append(words)
    return bodies


def area(bodies, name, drawn=DRAWN):
    """Active and MIM area of a subcircuit with everything under it, drawn blocks left out."""
    if name not in bodies:
        raise AreaError(f"no subcircuit {name}")
    active = mim = 0.0
    for words in bodies[name]:
        head = words[0][0].lower()
        if head == "x" and not any(word.startswith("sky130_fd_pr__") for word in words):
            child = words[-1].lower()
            if child in drawn:
                continue
            inner_active, inner_mim = area(bodies, child, drawn)
            active += inner_active
            mim += inner_mim
        elif head == "x":
            value, overhead = device_area(words)
            if overhead:
                active += value
            else:
                mim += value
        elif head in "cr":
            continue  # wire loads of the schematic, not devices
        else:
            raise AreaError(f"{name}: no area rule for {words[0]}")
    return active, mim


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", type=Path, default=ROOT / "build" / "cells")
    options = parser.parse_args(arguments)
    paths = sorted(options.cells.glob("*.spice"))
    paths += [ROOT / "spice" / name for name in ("vesta_retain.spice", "ctrl.spice", "rowdec.spice")]
    try:
        bodies = subcircuits(paths)
        rows = []
        for block in ("header", "ctrl", "rowdec", "wdrv", "sa"):
            active, mim = area(bodies, block)
            copies = 16 if block in ("wdrv", "sa") else 1
            rows.append((block, copies, copies * active * OVERHEAD, copies * mim))
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print("| Block | Copies | Devices with overhead (um2) | MIM capacitors (um2) |")
    print("|---|---|---|---|")
    for block, copies, active, mim in rows:
        print(f"| {block} | {copies} | {active:.0f} | {mim:.0f} |")
    total = sum(row[2] for row in rows)
    print(f"periphery_um2 = {total:.0f}")
    print(f"periphery_mim_um2 = {sum(row[3] for row in rows):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
