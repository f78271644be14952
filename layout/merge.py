"""Merge the parallel fingers of an extracted cell into one multi-finger device each."""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "as", "pd", "ps")
KNOWN = {"w", "l", "nf", "m", *AREAS}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_params(fields):
    params = {}
    for field in fields:
        if "=" not in field:
            raise ValueError(f"not a parameter: {field!r}")
        name, value = field.split("=", 1)
        params[name.lower()] = spice_number(value)
    return params


def merge(lines):
    """Lines of a flat extracted subcircuit, with every group of parallel fingers made one device.

    Fingers are parallel when they share model, gate, bulk, width and length and
    join the same two nets, in either order. The merged device keeps the finger
    width (w per finger times nf) and the sum of the junction areas and perimeters,
    as the schematic writes a multi-finger device.
    """
    header, body, footer = [], [], []
    groups = {}
    order = []
    state = "header"
    for line in lines:
        stripped = line.strip()
        if state == "header":
            header.append(line)
            if stripped.lower().startswith(".subckt"):
                state = "body"
            continue
        if state == "footer" or stripped.lower().startswith(".ends"):
            state = "footer"
            footer.append(line)
            continue
        fields = stripped.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6 or not MOSFET.match(fields[5]):
            body.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = parse_params(fields[6:])
        for name in ("w", "l"):
            if name not in params:
                raise ValueError(f"{fields[0]} has no {name}")
        unknown = sorted(set(params) - KNOWN)
        if unknown:
            raise ValueError(f"{fields[0]} has parameters the merge would drop: {', '.join(unknown)}")
        if params.get("nf", 1) != 1 or "m" in params:
            raise ValueError(f"{fields[0]} is already a multi-finger device")
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        key = (model, drain, gate, source, bulk, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"count": 0, **{name: 0.0 for name in AREAS}}
            order.append(key)
        group = groups[key]
        group["count"] += 1
        for name in AREAS:
            group[name] += params.get(name, 0.0)
    if state != "footer":
        raise ValueError("no .subckt ... .ends in the extraction")

    devices = []
    for index, key in enumerate(order):
        model, drain, gate, source, bulk, width, length = key
        group = groups[key]
        count = group["count"]
        devices.append(f"{device_name(index, (drain, gate, source))} {drain} {gate} {source} {bulk} {model} "
                       f"w={width * count:.6g} l={length:.6g} nf={count} "
                       + " ".join(f"{name}={group[name]:.6g}" for name in AREAS) + "\n")
    others = []
    for index, line in enumerate(body, start=len(order)):
        fields = line.split()
        if fields and fields[0].upper().startswith("X"):
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            line = " ".join([device_name(index, nets)] + fields[1:]) + "\n"
        others.append(line)
    return header + devices + others + footer


def device_name(index, nets):
    """An instance name that carries the device's nets, so that a noise term can be traced to its stage."""
    return "X" + "_".join(re.sub(r"\W", "", net) for net in nets) + f"_{index}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    lines = args.extracted.read_text().splitlines(keepends=True)
    merged = merge(lines)
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text("* merged from " + args.extracted.name + " by layout/merge.py\n" + "".join(merged))
    return 0


if __name__ == "__main__":
    sys.exit(main())
