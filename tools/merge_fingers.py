#!/usr/bin/env python3
"""Merge the parallel fingers of a flat capacitance-only extraction into one instance each.

Magic writes every finger as its own transistor. With capacitance only, the
fingers of one device share their four nets, so one instance of the finger
with m = N is the same circuit. The kit's threshold shift at a corner scales
with the width that the instance is given, so the finger's own width is kept,
and mult = N gives its one mismatch draw the sigma of N fingers (the kit
divides by sqrt(l w mult)). Each finger's drain and source areas follow the
net that they sit on, so the end fingers' larger junctions are summed as drawn
and shared out evenly.
"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
AREAS = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text, line):
    """A SPICE number, with its scale suffix (1.8928k)."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise MergeError(f"line {line}: {text!r} is not a number")
    return float(found[1]) * SCALE.get(found[2], 1.0)


def parse_mos(fields, line):
    """Nets, model and parameters of one transistor line, or None for any other element."""
    models = [index for index, field in enumerate(fields) if field.lower().startswith("sky130_fd_pr__")]
    if len(models) != 1 or not MOS.match(fields[models[0]]):
        return None
    if models[0] != 5:
        raise MergeError(f"line {line}: a transistor needs four nets, found {models[0] - 1}")
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise MergeError(f"line {line}: {field!r} is not a parameter")
        key, value = field.split("=", 1)
        params[key.lower()] = number(value, line)
    for key in ("w", "l", *AREAS):
        if key not in params:
            raise MergeError(f"line {line}: transistor without {key}")
    if set(params) - {"w", "l", "nf", "m", "mult", *AREAS}:
        raise MergeError(f"line {line}: unexpected parameters {sorted(set(params) - {'w', 'l', 'nf', 'm', 'mult', *AREAS})}")
    if params.get("m", 1) != 1 or params.get("mult", 1) != 1 or params.get("nf", 1) != 1:
        raise MergeError(f"line {line}: a transistor that is already merged")
    drain, gate, source, body = fields[1:5]
    return {"drain": drain, "gate": gate, "source": source, "body": body, "model": fields[5], "params": params}


def merge(text):
    """The netlist with each set of parallel fingers written as one transistor."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's flat netlist")
    if sum(1 for line in lines if re.match(r"(?i)^\s*\.subckt\b", line)) != 1:
        raise MergeError("expected exactly one .subckt")
    if not any(re.match(r"(?i)^\s*\.ends\b", line) for line in lines):
        raise MergeError("the .subckt has no .ends")

    groups = OrderedDict()
    kept, first_device = [], None
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        device = parse_mos(fields, number_) if fields and fields[0][0] in "Xx" else None
        if device is None:
            if re.match(r"(?i)^\s*\.ends\b", line) and groups:
                kept.extend(written(groups))
                groups.clear()
            kept.append(line)
            continue
        params = device["params"]
        channel = tuple(sorted((device["drain"], device["source"])))
        key = (device["model"].lower(), device["gate"], device["body"], channel, params["l"], params["w"])
        group = groups.setdefault(key, {"name": fields[0], "model": device["model"], "fingers": 0,
                                        "area": {net: 0.0 for net in channel}, "perimeter": {net: 0.0 for net in channel}})
        group["fingers"] += 1
        group["area"][device["drain"]] += params["ad"]
        group["area"][device["source"]] += params["as"]
        group["perimeter"][device["drain"]] += params["pd"]
        group["perimeter"][device["source"]] += params["ps"]
        if first_device is None:
            first_device = number_
    if first_device is None:
        raise MergeError("no transistor in the netlist")
    return "\n".join(kept) + "\n"


def written(groups):
    for (model, gate, body, channel, length, width), group in groups.items():
        drain, source = orient(channel)
        fingers = group["fingers"]
        if drain == source:
            # a dummy with both ends on one net: its junctions split evenly
            group["area"][drain] /= 2
            group["perimeter"][drain] /= 2
        yield (f"{group['name']} {drain} {gate} {source} {body} {group['model']} "
               f"ad={group['area'][drain] / fingers:.6g} pd={group['perimeter'][drain] / fingers:.6g} "
               f"as={group['area'][source] / fingers:.6g} ps={group['perimeter'][source] / fingers:.6g} "
               f"w={width:.6g} l={length:.6g} mult={fingers} m={fingers}")


def orient(channel):
    """Source on a supply where there is one, else the nets in name order (the model is symmetric)."""
    first, second = channel
    if first.lower() in ("vss", "vdd"):
        return second, first
    return first, second


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args()
    try:
        text = args.extracted.read_text()
    except OSError as error:
        sys.exit(f"merge_fingers: can't read {args.extracted}: {error.strerror}")
    try:
        result = merge(text)
    except MergeError as error:
        sys.exit(f"merge_fingers: {args.extracted}: {error}")
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(f"* Written by tools/merge_fingers.py from {args.extracted.name}: parallel fingers merged\n" + result)


if __name__ == "__main__":
    main()
