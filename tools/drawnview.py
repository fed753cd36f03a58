#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drawnview.py    schematic of a drawn block without estimated loads
# ------------------------------------------------------------------------------
"""Write the reference schematic that a drawn block is matched against.

    drawnview.py TOP --out FILE [--devices FILE] [--spice DIR]

The block's subcircuits are gathered from the spice folder and copied with
every ideal capacitor taken out. In these schematics an ideal capacitor is
always an estimated wire or plate load, which the extracted layout replaces.
The subcircuits below the top get the suffix _drawn, so that they never clash
with the schematic cells of the same name that the other blocks still use.
--devices also writes the flattened kit devices, one a line as
"path model w l ng terminals...", for the layout script.
"""

import argparse
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"}


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(folder):
    subckts = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            word = line.split()[0].lower()
            if word == ".subckt":
                current = line.split()[1]
                if current in subckts:
                    raise InputError(f"{current} is defined twice")
                subckts[current] = [line]
            elif word == ".ends":
                if current is None:
                    raise InputError(f"{path}: .ends outside a subcircuit")
                subckts[current].append(".ends " + current)
                current = None
            elif current is not None:
                subckts[current].append(line)
    return subckts


def ports(header):
    return [w for w in header.split()[2:] if "=" not in w]


def instance_model(line):
    words = [w for w in line.split() if "=" not in w]
    return words[-1]


# ------------------------------------------------------------------------------
# Hierarchy below the top, loads removed
# ------------------------------------------------------------------------------
def drawn_view(top, subckts):
    if top not in subckts:
        raise InputError(f"no subcircuit {top}")
    order, seen, stack = [], set(), [top]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        order.append(name)
        for line in subckts[name][1:-1]:
            if line[0].lower() == "x":
                model = instance_model(line)
                if model in KIT_DEVICES:
                    continue
                if model not in subckts:
                    raise InputError(f"{name}: no subcircuit {model}")
                stack.append(model)
            elif line[0].lower() != "c":
                raise InputError(f"{name}: element kept out of a drawn view: {line}")
    renamed = {name: name if name == top else name + "_drawn" for name in order}
    blocks = []
    for name in order:
        body = []
        for line in subckts[name]:
            words = line.split()
            if words[0].lower() in (".subckt", ".ends"):
                words[1] = renamed[name]
            elif words[0][0].lower() == "c":
                continue
            elif words[0][0].lower() == "x":
                model = instance_model(line)
                index = len(words) - 1 - words[::-1].index(model)
                words[index] = renamed.get(model, model)
            body.append(" ".join(words))
        blocks.append("\n".join(body))
    return blocks


# ------------------------------------------------------------------------------
# Flattened kit devices
# ------------------------------------------------------------------------------
def metres(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    value = value.lower()
    if value and value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value)


def flatten(name, subckts, nets, params, path, out):
    header = subckts[name][0]
    pins = ports(header)
    local = dict(w.split("=") for w in header.split()[2:] if "=" in w)
    local.update(params)
    if len(pins) != len(nets):
        raise InputError(f"{path or name}: {len(nets)} nets for {len(pins)} ports")
    mapping = dict(zip(pins, nets))

    def net(word):
        if word in mapping:
            return mapping[word]
        return f"{path}.{word}" if path else word

    for line in subckts[name][1:-1]:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        model = instance_model(line)
        terminals = [net(w) for w in words[1:words.index(model)]]
        given = dict(w.split("=") for w in words if "=" in w)
        given = {key: local[value.strip("{}")] if value.startswith("{") else value
                 for key, value in given.items()}
        child = f"{path}.{words[0]}" if path else words[0]
        if model in KIT_DEVICES:
            width = metres(given["w"]) * 1e6
            length = metres(given["l"]) * 1e6
            fingers = int(given.get("ng", "1"))
            out.append(f"{child} {model} {width:g} {length:g} {fingers} " + " ".join(terminals))
        else:
            flatten(model, subckts, terminals, given, child, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("top")
    parser.add_argument("--out", required=True)
    parser.add_argument("--devices")
    parser.add_argument("--spice", default="spice")
    args = parser.parse_args(argv)
    try:
        subckts = read_subckts(args.spice)
        blocks = drawn_view(args.top, subckts)
        devices = []
        if args.devices:
            flatten(args.top, subckts, ports(subckts[args.top][0]), {}, "", devices)
    except InputError as error:
        print(f"drawnview: {error}", file=sys.stderr)
        return 1
    header = [
        "* " + "-" * 78,
        f"* {Path(args.out).name}    {args.top} without estimated loads",
        "* " + "-" * 78,
        f"* Generated by tools/drawnview.py from {args.spice}/. Do not edit by hand.",
        "",
    ]
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(header) + "\n\n".join(blocks) + "\n")
    if args.devices:
        Path(args.devices).write_text("\n".join(devices) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
