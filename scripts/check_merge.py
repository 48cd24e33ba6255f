"""Compare each device of a merged extraction with the fingers that it replaces in the unmerged one."""

import math
import sys
from collections import Counter, defaultdict

from netlist import NetlistError, read

TOLERANCE = 1e-4  # relative, for sizes written with six digits


def same(first, second):
    return math.isclose(first, second, rel_tol=TOLERANCE, abs_tol=1e-12)


def parallel(device):
    drain, gate, source, bulk = device.nodes
    return device.model, gate, bulk, tuple(sorted({drain, source}))


def totals(devices):
    """Width, l w mult, lengths and junctions of devices in parallel."""
    found = {"width": 0.0, "mismatch area": 0.0, "lengths": set(), "junctions": defaultdict(float)}
    for device in devices:
        count, length, width = device.number("m", 1.0), device.number("l"), device.number("w")
        found["width"] += count * width
        found["mismatch area"] += length * width * device.number("mult", 1.0)
        found["lengths"].add(length)
        drain, _, source, _ = device.nodes
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            found["junctions"]["area", node] += count * device.number(area)
            found["junctions"]["perimeter", node] += count * device.number(perimeter)
    return found


def compare_mos(merged, fingers):
    problems = []
    groups = {"merged": defaultdict(list), "fingers": defaultdict(list)}
    for side, netlist in (("merged", merged), ("fingers", fingers)):
        for device in netlist.elements:
            if device.mos:
                groups[side][parallel(device)].append(device)
    for key in sorted(set(groups["merged"]) | set(groups["fingers"])):
        devices, replaced = groups["merged"][key], groups["fingers"][key]
        names = " ".join(device.name for device in devices) or f"the {len(replaced)} fingers of {key[0]} at gate {key[1]}"
        if not devices or not replaced:
            problems.append(f"{names}: no counterpart in the other extraction")
            continue
        mine, theirs = totals(devices), totals(replaced)
        if mine["lengths"] != theirs["lengths"]:
            problems.append(f"{names}: length {sorted(mine['lengths'])} against {sorted(theirs['lengths'])} um")
        for quantity in ("width", "mismatch area"):
            if not same(mine[quantity], theirs[quantity]):
                problems.append(f"{names}: {quantity} {mine[quantity]:.6g} against {theirs[quantity]:.6g} in its fingers")
        for junction in sorted(set(mine["junctions"]) | set(theirs["junctions"])):
            if not same(mine["junctions"][junction], theirs["junctions"][junction]):
                kind, node = junction
                problems.append(f"{names}: junction {kind} on {node} {mine['junctions'][junction]:.6g} against "
                                f"{theirs['junctions'][junction]:.6g} in its fingers")
    return problems, sum(map(len, groups["merged"].values())), sum(map(len, groups["fingers"].values()))


def others(netlist):
    return Counter((device.model, tuple(device.nodes), tuple(sorted(device.params.items())))
                   for device in netlist.elements if device.model and not device.mos)


def wiring(netlist):
    return Counter((tuple(sorted(capacitor.nodes)), f"{capacitor.value:.6g}") for capacitor in netlist.elements if not capacitor.model)


def check(merged, fingers):
    problems = []
    if (merged.name, merged.ports) != (fingers.name, fingers.ports):
        problems.append(f"subcircuit {merged.name} ({' '.join(merged.ports)}) against {fingers.name} ({' '.join(fingers.ports)})")
    for device in merged.elements:
        if device.model and not device.mos and {"m", "mult"} & set(device.params):
            problems.append(f"{device.name}: {device.model} is written with a multiplier, so its units share one mismatch draw")
    found, devices, replaced = compare_mos(merged, fingers)
    problems += found
    mine, theirs = others(merged), others(fingers)
    if mine != theirs:
        problems.append(f"{sum((mine - theirs).values())} other devices differ from the unmerged extraction, "
                        f"{sum((theirs - mine).values())} of its are missing")
    mine, theirs = wiring(merged), wiring(fingers)
    if mine != theirs:
        problems.append(f"{sum((mine - theirs).values())} wiring capacitors differ from the unmerged extraction, "
                        f"{sum((theirs - mine).values())} of its are missing")
    return problems, f"{devices} transistors for {replaced} fingers, {sum(theirs.values())} wiring capacitors"


def main(argv):
    if len(argv) != 3:
        print("usage: check_merge.py MERGED FINGERS", file=sys.stderr)
        return 2
    try:
        problems, summary = check(read(argv[1]), read(argv[2]))
    except NetlistError as error:
        print(f"check_merge: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"check_merge: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"check_merge: {summary}, every merged size agrees with its fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
