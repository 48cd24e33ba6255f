"""Write Magic's merged extraction so that each merged MOS keeps the area and junctions of its fingers."""

import sys
from collections import defaultdict

from netlist import NetlistError, read


def terminals(device):
    drain, gate, source, bulk = device.nodes
    return device.model, gate, bulk, frozenset((drain, source)), device.number("l")


def junctions(devices):
    """Drain and source area and perimeter on each node, summed over the devices and their M."""
    totals = defaultdict(float)
    for device in devices:
        count = device.number("m", 1.0)
        drain, _, source, _ = device.nodes
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals["area", node] += count * device.number(area)
            totals["perimeter", node] += count * device.number(perimeter)
    return totals


def rewrite(device, fingers):
    """One line with M and mult equal to the number of fingers, each finger's share of the junctions, and its own width."""
    count = device.number("m", 1.0)
    if len(fingers) != count:
        raise NetlistError(f"{device.name} stands for {count:g} fingers, but {len(fingers)} lie in parallel there")
    if len({finger.number("w") for finger in fingers}) != 1 or fingers[0].number("w") != device.number("w"):
        raise NetlistError(f"the fingers of {device.name} differ in width")
    if count == 1:
        return device.line
    totals = junctions(fingers)
    drain, _, source, _ = device.nodes
    shares = {}
    for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
        # A shorted dummy has drain and source on one node, so each side takes half of it.
        split = count * (2 if drain == source else 1)
        shares[area] = totals["area", node] / split
        shares[perimeter] = totals["perimeter", node] / split
    params = {key: value for key, value in device.params.items() if key not in ("m", "mult", "ad", "as", "pd", "ps")}
    params |= {key: f"{value:.8g}" for key, value in shares.items()}
    params |= {"m": f"{count:g}", "mult": f"{count:g}"}
    words = [device.name, *device.nodes, device.model, *(f"{key}={value}" for key, value in params.items())]
    return " ".join(words)


def merge(merged, fingers):
    groups = defaultdict(list)
    for finger in fingers.elements:
        if finger.mos:
            groups[terminals(finger)].append(finger)
    if (merged.name, merged.ports) != (fingers.name, fingers.ports):
        raise NetlistError("the merged and unmerged extractions have different subcircuit lines")

    lines, claimed, wiring = [], set(), []
    for element in merged.elements:
        if element.name[0] in "Cc":
            wiring.append(element)
            continue
        if not element.mos:
            lines.append(element.line)
            continue
        key = terminals(element)
        if key in claimed:
            raise NetlistError(f"{element.name} lies in parallel with another merged device")
        claimed.add(key)
        lines.append(rewrite(element, groups.get(key, [])))
    if left := set(groups) - claimed:
        raise NetlistError(f"{sum(len(groups[key]) for key in left)} fingers have no merged device")
    # Magic numbers and orders the wiring capacitors differently from one run to the next, which
    # moves ngspice's figures by up to 2 uV; sorted and renumbered, the netlist is the same each time.
    wiring.sort(key=lambda capacitor: (sorted(capacitor.nodes), capacitor.value, capacitor.nodes))
    lines += [f"C{number} {' '.join(capacitor.nodes)} {capacitor.line.split()[3]}" for number, capacitor in enumerate(wiring)]
    return lines


def main(argv):
    if len(argv) != 4:
        print("usage: merge_fingers.py MERGED FINGERS OUTPUT", file=sys.stderr)
        return 2
    try:
        merged, fingers = read(argv[1]), read(argv[2])
        lines = merge(merged, fingers)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    head = [f"* {merged.name}, Magic's extraction with parallel fingers merged", f".subckt {merged.name} {' '.join(merged.ports)}"]
    with open(argv[3], "w") as output:
        output.write("\n".join([*head, *lines, f".ends {merged.name}", ""]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
