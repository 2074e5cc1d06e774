#!/usr/bin/env python3
"""Write a box symbol for xschem with the port order of the block's table."""
import sys

PITCH = 20


def symbol(name, left, right, primitive=False):
    rows = max(len(left), len(right))
    half_width = 80
    top = -PITCH * (rows + 1) // 2 - 10
    bottom = top + PITCH * (rows + 1) + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2",
        f"* Written by scripts/make_symbol.py {name}",
        "}",
        "G {}",
        "K {type=primitive" if primitive else "K {type=subcircuit",
        f'format="@name @pinlist {name}"' if primitive else 'format="@name @pinlist @symname"',
        'template="name=x1"',
        "}",
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-half_width} {top} {half_width} {top} {{}}",
        f"L 4 {half_width} {top} {half_width} {bottom} {{}}",
        f"L 4 {half_width} {bottom} {-half_width} {bottom} {{}}",
        f"L 4 {-half_width} {bottom} {-half_width} {top} {{}}",
    ]
    for side, ports in ((-1, left), (1, right)):
        for index, port in enumerate(ports):
            pin_name, direction = port.split(":")
            y = top + PITCH * (index + 1)
            x = side * (half_width + 20)
            lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={pin_name} dir={direction}}}")
            lines.append(f"L 4 {x} {y} {side * half_width} {y} {{}}")
            text_x = side * (half_width - 5)
            flip = 0 if side < 0 else 1
            lines.append(f"T {{{pin_name}}} {text_x} {y - 6} 0 {flip} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-half_width + 5} {top - 25} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-half_width + 5} {bottom + 5} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def main():
    arguments = sys.argv[1:]
    primitive = "--primitive" in arguments
    if primitive:
        arguments.remove("--primitive")
    if len(arguments) < 2:
        sys.exit("usage: make_symbol.py [--primitive] NAME LEFT_PORTS [RIGHT_PORTS]  (ports as name:dir,...)")
    name = arguments[0]
    left = arguments[1].split(",")
    right = arguments[2].split(",") if len(arguments) > 2 and arguments[2] else []
    sys.stdout.write(symbol(name, left, right, primitive))


if __name__ == "__main__":
    main()
