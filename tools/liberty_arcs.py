#!/usr/bin/env python3
# usage: liberty_arcs.py LIB CELL:RESET:CLOCK [CELL:RESET:CLOCK ...]
# Every listed reset pin, and every pin an ff clears or presets from, must carry
# recovery_rising and removal_rising timing against its clock. Exits 1 otherwise.

import re
import sys

from liberty.parser import parse_liberty


def fail(message):
    print(f"liberty_arcs: {message}", file=sys.stderr)
    sys.exit(1)


def text(value):
    return str(value).strip().strip('"')


def pins_in(expression):
    return set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression))


def wanted_pairs(library, listed):
    pairs = set()
    cells = {text(cell.args[0]): cell for cell in library.get_groups("cell")}
    for item in listed:
        parts = item.split(":")
        if len(parts) != 3 or not all(parts):
            fail(f"'{item}' is not CELL:RESET:CLOCK")
        if parts[0] not in cells:
            fail(f"no cell {parts[0]} in the library")
        pairs.add(tuple(parts))

    for name, cell in cells.items():
        for ff in cell.get_groups("ff"):
            if ff["clocked_on"] is None:
                fail(f"{name}: an ff has no clocked_on")
            clocks = pins_in(text(ff["clocked_on"]))
            if len(clocks) != 1:
                fail(f"{name}: clocked_on '{text(ff['clocked_on'])}' names no single pin")
            for key in ("clear", "preset"):
                if ff[key] is not None:
                    for reset in pins_in(text(ff[key])):
                        pairs.add((name, reset, next(iter(clocks))))
    return cells, pairs


def check(cells, cell_name, reset, clock):
    pins = {text(pin.args[0]): pin for pin in cells[cell_name].get_groups("pin")}
    if reset not in pins:
        return [f"{cell_name}: no pin {reset}"]
    found = set()
    for timing in pins[reset].get_groups("timing"):
        if timing["related_pin"] is not None and text(timing["related_pin"]) == clock:
            found.add(text(timing["timing_type"]))
    return [f"{cell_name}: {reset} has no {kind} arc against {clock}"
            for kind in ("recovery_rising", "removal_rising") if kind not in found]


def main(arguments):
    if len(arguments) < 1:
        fail("usage: liberty_arcs.py LIB CELL:RESET:CLOCK ...")
    try:
        with open(arguments[0]) as handle:
            source = handle.read()
    except OSError as error:
        fail(f"cannot read {arguments[0]}: {error.strerror}")
    try:
        library = parse_liberty(source)
    except Exception as error:
        fail(f"{arguments[0]} does not parse: {str(error).splitlines()[0]}")

    cells, pairs = wanted_pairs(library, arguments[1:])
    if not pairs:
        fail(f"{arguments[0]}: no reset pin listed or found")
    problems = []
    for pair in sorted(pairs):
        problems += check(cells, *pair)
    if problems:
        fail("; ".join(problems))
    for cell_name, reset, clock in sorted(pairs):
        print(f"{cell_name} {reset}: recovery_rising and removal_rising against {clock}")


if __name__ == "__main__":
    main(sys.argv[1:])
