"""Synthetic wrdata files with known answers."""

import numpy

VDD = 1.8
STEP = 1e-9


def logic(time, intervals):
    value = numpy.zeros_like(time)
    for start, end in intervals:
        value[(time >= start) & (time < end)] = VDD
    return value


def write(path, columns, drop=None, garble=None, mark="x"):
    """Write the columns, leaving out the column DROP, and spoil line GARBLE with MARK for an
    unreadable number."""
    names = [name for name in columns if name != drop]
    table = numpy.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        numpy.savetxt(handle, table, fmt="%.12e")
    if garble is not None:
        lines = path.read_text().split("\n")
        lines[garble] = lines[garble].replace("e", mark, 1)
        path.write_text("\n".join(lines))
    return path
