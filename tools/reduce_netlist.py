"""Parallel fingers of an extracted netlist merged into one device each, for benches without mismatch."""

import re
from collections import defaultdict
from pathlib import Path

import netlist
import spicerun

# Magic numbers its devices X0, X1 and so on, and gives each one only its geometry.
EXTRACTED = re.compile(r"^x\d+$", re.I)
FET = re.compile(r"^sky130_fd_pr__[np]fet\w*$", re.I)
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


def parse_device(line):
    """(name, [d, g, s, b], model, {geometry}) of an extracted transistor line, or None for any other line."""
    words = line.split()
    if len(words) != 6 + len(GEOMETRY) or not EXTRACTED.match(words[0]) or not FET.match(words[5]):
        return None
    values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
    if set(values) != set(GEOMETRY):
        return None
    try:
        return words[0], [node.lower() for node in words[1:5]], words[5], {key: float(value) for key, value in values.items()}
    except ValueError:
        return None


def merge_key(device):
    _, (drain, gate, source, bulk), model, geometry = device
    return model.lower(), gate, bulk, tuple(sorted((drain, source))), geometry["w"], geometry["l"]


def mergeable(devices):
    """The kit's models have permod = 1, so each side's sidewall is its perimeter less the width, clipped at zero.
    A merged device averages the perimeters, which equals the sum over the fingers only when none is clipped."""
    return all(geometry[side] >= geometry["w"] for *_, geometry in devices for side in ("pd", "ps"))


def merged_line(devices):
    """One device with m = mult = the finger count and the fingers' mean diffusion, drain on the key's first net."""
    name, (_, gate, _, bulk), model, first = devices[0]
    low, high = merge_key(devices[0])[3]
    total = dict.fromkeys(("ad", "pd", "as", "ps"), 0.0)
    for _, (drain, _, _, _), _, geometry in devices:
        swapped = drain != low
        total["ad"] += geometry["as" if swapped else "ad"]
        total["pd"] += geometry["ps" if swapped else "pd"]
        total["as"] += geometry["ad" if swapped else "as"]
        total["ps"] += geometry["pd" if swapped else "ps"]
    count = len(devices)
    sizes = " ".join(f"{key}={total[key] / count:.9g}" for key in ("ad", "pd", "as", "ps"))
    return f"{name} {low} {gate} {high} {bulk} {model} {sizes} w={first['w']:g} l={first['l']:g} m={count} mult={count}"


def reduce_body(lines):
    """(lines, devices before, devices after) of one subcircuit body. A merged device takes the place of its first
    finger."""
    devices = [parse_device(line) for line in lines]
    groups = defaultdict(list)
    for device in devices:
        if device is not None and len(set(device[1])) > 1:
            groups[merge_key(device)].append(device)
    kept, after = [], 0
    for line, device in zip(lines, devices):
        if device is None:
            kept.append(line)
            continue
        if len(set(device[1])) == 1:
            continue
        group = groups[merge_key(device)]
        if len(group) > 1 and mergeable(group):
            if device is group[0]:
                kept.append(merged_line(group))
                after += 1
        else:
            kept.append(line)
            after += 1
    return kept, sum(device is not None for device in devices), after


def reduce_text(text):
    """(text, devices before, devices after). Every extracted transistor with all four terminals on one net is
    dropped, because it carries no current and no charge, and fingers with the same model, size, gate, bulk and
    channel nets are merged. Schematic devices and every other line are kept as they are."""
    out, body, inside = [], [], False
    before = after = 0
    for line in text.split("\n"):
        first = line.split()[0].lower() if line.split() else ""
        if inside and first == ".ends":
            lines, found, left = reduce_body(body)
            out += lines + [line]
            before, after, body, inside = before + found, after + left, [], False
        elif inside:
            body.append(line)
        else:
            out.append(line)
            inside = first == ".subckt"
    if inside:
        raise netlist.NetlistError("the netlist ends inside a subcircuit")
    return "\n".join(out), before, after


def reduced(path, folder):
    """Writes the reduced copy of the netlist at path into folder; returns (its path, devices before, after)."""
    text, before, after = reduce_text(Path(path).read_text())
    target = Path(folder) / "cells_reduced.spice"
    target.write_text(text)
    return target, before, after


def mismatch(header_text):
    """True when the kit header turns the mismatch draws on."""
    match = re.search(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", header_text)
    return bool(match) and float(match[1]) != 0


def bench_netlist(folder=None):
    """The netlist a bench includes: the reduced copy, or signoff's own netlist under mismatch. Each instance draws
    its mismatch in netlist order, so dropping or merging any finger would give every later device another
    sample."""
    header, cells = Path(spicerun.environment("SIGNOFF_HEADER")), Path(spicerun.environment("SIGNOFF_NETLIST"))
    if mismatch(header.read_text()):
        return cells
    return reduced(cells, folder or spicerun.environment("SIGNOFF_DIR"))[0]
