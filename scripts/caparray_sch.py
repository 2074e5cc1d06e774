#!/usr/bin/env python3
"""Capacitor array schematic writer"""
import sys

# Core plan, row by row, inside the dummy ring
CORE = [
    ["dummy", "C1p", "C1n", "dummy"],
    ["C1n", "C2p", "C4p", "C1p"],
    ["C1p", "C4n", "C2n", "C1n"],
    ["dummy", "C1n", "C1p", "dummy"],
]

# Top plate (c0) and bottom plate (c1) of each role
PLATES = {
    "C1p": ("xp", "rp"),
    "C1n": ("xn", "rn"),
    "C2p": ("xp", "qp"),
    "C2n": ("xn", "qn"),
    "C4p": ("pp", "outp"),
    "C4n": ("pn", "outn"),
}

PORTS = ["rp", "rn", "qp", "qn", "pp", "pn", "xp", "xn", "outp", "outn"]
SIZE = 6
PITCH = 200
UNIT_SIDE_UM = 15.66
SCRIPT = "scripts/caparray_sch.py"


def role(row, column):
    inside = 1 <= row <= SIZE - 2 and 1 <= column <= SIZE - 2
    return CORE[row - 1][column - 1] if inside else "dummy"


def dummy_net(column):
    return "pp" if column < SIZE // 2 else "pn"


def plan_text():
    rows = []
    for row in range(SIZE):
        rows.append(" ".join(f"{role(row, column):>5}" for column in range(SIZE)))
    return "\n".join(rows)


def schematic():
    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        f"* Written by {SCRIPT}",
        "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
        f"T {{Written by {SCRIPT}}} -600 -560 0 0 0.3 0.3 {{}}",
        "T {Common-centroid MIM capacitor array} -600 -500 0 0 0.6 0.6 {}",
        "T {Instances sit in the layout's grid order and are named Cr<row>c<column>, with row 0 at the top.",
        "Unit W = L = 15.66 um gives 0.500 pF with the kit's area model (2 fF/um2, 0.15 um edge growth).",
        "Top plates (c0) face X and P, bottom plates (c1) face the driven nets.",
        "The core centres C1p and C1n on the array centre, and C2 and C4 sit on the inner diagonals,",
        "so a linear gradient cancels in the differential gain.} -600 -430 0 0 0.25 0.25 {}",
        "T {Dummies have both plates on P (pp left of centre, pn right of centre) because the block has no",
        "ground port. P rests at vicm in phase 2 and at X in phase 1, so coupling from the X plates to a dummy",
        "adds no gain error, and the dummies' bottom-plate load is split evenly between the two sides.",
        "The kit model has no substrate terminal, so the dummies add no load in simulation.} -600 -290 0 0 0.25 0.25 {}",
        f"T {{{plan_text()}}} 1300 0 0 0 0.25 0.25 {{font=monospace}}",
    ]

    # Place the ports
    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -500 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    # Place the units in grid order
    label = 0
    for row in range(SIZE):
        for column in range(SIZE):
            x = column * PITCH
            y = row * PITCH
            kind = role(row, column)
            if kind == "dummy":
                top = bottom = dummy_net(column)
            else:
                top, bottom = PLATES[kind]
            lines.append(
                f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                f"{{name=Cr{row}c{column} model=cap_mim_m3_1 W={UNIT_SIDE_UM} L={UNIT_SIDE_UM} MF=1 spiceprefix=X}}"
            )
            for offset, net in ((-30, top), (30, bottom)):
                label += 1
                lines.append(f"C {{lab_pin.sym}} {x} {y + offset} 0 0 {{name=l{label} lab={net}}}")
            lines.append(f"T {{{kind}}} {x - 60} {y - 60} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/caparray.sch"
    with open(target, "w") as handle:
        handle.write(schematic())
    print(f"{SCRIPT}: wrote {target} with {SIZE * SIZE} units")


if __name__ == "__main__":
    main()
