#!/usr/bin/env python3
"""Check that the noise deck puts every gm1 device in exactly one noise class."""

import os
import re
import sys
from pathlib import Path

CLASS_LINE = re.compile(r"^\s*set\s+gm1_(\w+)\s*=\s*\((.*)\)\s*$")


def gm1_devices(netlist_text):
    """Instance names of the gm1 subcircuit, in netlist order."""
    devices = []
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "gm1":
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return devices
        elif inside and words[0][0].lower() == "x":
            devices.append(words[0].lower())
    raise ValueError("no complete gm1 subcircuit in the netlist")


def deck_classes(deck_text):
    """Class name to device names, from the deck's 'set gm1_CLASS = ( ... )' lines."""
    classes = {}
    for line in deck_text.splitlines():
        match = CLASS_LINE.match(line)
        if match:
            names = [entry.split(".")[0].lower() for entry in match.group(2).split()]
            if not names:
                raise ValueError(f"noise class {match.group(1)} is empty")
            classes[match.group(1)] = names
    if not classes:
        raise ValueError("the deck sets no gm1 noise class")
    return classes


def problems(devices, classes):
    """Messages for devices in no class, in two classes, or missing from gm1."""
    found = []
    for device in devices:
        homes = [name for name, members in classes.items() if device in members]
        if not homes:
            found.append(f"{device} is in no noise class")
        elif len(homes) > 1:
            found.append(f"{device} is in more than one noise class: {', '.join(homes)}")
    for name, members in classes.items():
        for member in members:
            if member not in devices:
                found.append(f"{member} of class {name} is not a gm1 device")
    return found


def main(argv):
    if len(argv) == 2:
        netlist, deck = Path(argv[0]), Path(argv[1])
    elif not argv:
        run_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
        netlist, deck = run_dir / "cells.spice", run_dir / "run.sp"
    else:
        print("usage: noise_classes.py [NETLIST DECK]")
        return 2
    print(f"noise_classes: checking the gm1 noise classes of {deck} against {netlist}")
    try:
        devices = gm1_devices(netlist.read_text())
        classes = deck_classes(deck.read_text())
    except (OSError, ValueError) as error:
        print(f"noise_classes: {error}")
        return 1
    found = problems(devices, classes)
    for message in found:
        print(f"noise_classes: {message}")
    if found:
        return 1
    counts = ", ".join(f"{len(members)} {name}" for name, members in classes.items())
    print(f"noise_classes: {len(devices)} gm1 devices, each in one class ({counts})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
