#!/usr/bin/env python3
"""Capacitor array schematic writer"""
import sys

# Core plan, row by row, inside the dummy ring
# Every group maps onto itself under a half turn about the centre, C1a and C1b side by side.
CORE = [
    ["C1bp", "C1bn", "C1ap", "C1an", "C1bp", "C1bn"],
    ["C1ap", "C2bp", "C2ap", "C4p", "dummy", "C1an"],
    ["C1an", "dummy", "C4n", "C2an", "C2bn", "C1ap"],
    ["C1bn", "C1bp", "C1an", "C1ap", "C1bn", "C1bp"],
]

# Top plate (c0) and bottom plate (c1) of each role
PLATES = {
    "C1ap": ("xp", "rp"),
    "C1an": ("xn", "rn"),
    "C1bp": ("t8p", "r8p"),
    "C1bn": ("t8n", "r8n"),
    "C2ap": ("xp", "qp"),
    "C2an": ("xn", "qn"),
    "C2bp": ("t2p", "q2p"),
    "C2bn": ("t2n", "q2n"),
    "C4p": ("pp", "outp"),
    "C4n": ("pn", "outn"),
}

PORTS = ["rp", "rn", "qp", "qn", "pp", "pn", "xp", "xn", "outp", "outn",
         "r8p", "r8n", "t8p", "t8n", "q2p", "q2n", "t2p", "t2n"]
ROWS = 6
COLUMNS = 8
PITCH = 200
UNIT_SIDE_UM = 15.66
SCRIPT = "scripts/caparray_sch.py"


def role(row, column):
    inside = 1 <= row <= ROWS - 2 and 1 <= column <= COLUMNS - 2
    return CORE[row - 1][column - 1] if inside else "dummy"


def dummy_net(column):
    return "pp" if column < COLUMNS // 2 else "pn"


def plan_text():
    rows = []
    for row in range(ROWS):
        rows.append(" ".join(f"{role(row, column):>5}" for column in range(COLUMNS)))
    return "\n".join(rows)


def group(kind):
    return kind if kind == "dummy" else kind[:-1]


def check_plan():
    counts = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            kind = role(row, column)
            counts[kind] = counts.get(kind, 0) + 1
            turned = role(ROWS - 1 - row, COLUMNS - 1 - column)
            if group(kind) != group(turned):
                sys.exit(f"{SCRIPT}: {kind} at row {row} column {column} faces {turned} across the centre")
    expected = {"C1ap": 4, "C1an": 4, "C1bp": 4, "C1bn": 4, "C2ap": 1, "C2an": 1,
                "C2bp": 1, "C2bn": 1, "C4p": 1, "C4n": 1}
    for kind, number in expected.items():
        if counts.get(kind) != number:
            sys.exit(f"{SCRIPT}: {kind} has {counts.get(kind, 0)} units, not {number}")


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
        "Top plates (c0) face X, P and the mode-switched plates t8 and t2, bottom plates (c1) face the driven nets.",
        "Each side's C1a and C1b are centred on the array centre, and C2a and C4 sit on the inner diagonals",
        "as in the gain-4 array, so a linear gradient cancels in the differential gain of every mode.",
        "C1b (t8, r8) joins X in gain 8 and C2b (t2, q2) in gain 2 through the switch block.} -600 -430 0 0 0.25 0.25 {}",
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
    for row in range(ROWS):
        for column in range(COLUMNS):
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
    check_plan()
    target = sys.argv[1] if len(sys.argv) > 1 else "cells/caparray.sch"
    with open(target, "w") as handle:
        handle.write(schematic())
    print(f"{SCRIPT}: wrote {target} with {ROWS * COLUMNS} units")


if __name__ == "__main__":
    main()
