"""Figures of two sign-off outputs side by side, each with the tolerance within which a bench cut is kept."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

FLOOR = {"V": 5e-6, "mV": 5e-3, "uV": 5.0}  # 5 uV in the row's unit
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CompareError(Exception):
    """An output or limits file is missing, garbled or does not pair with the other."""


def normal(word):
    """A case name or value with each number written the same way (rate_0.0 and rate_0 are one case)."""
    return "_".join(f"{float(token):g}" if re.fullmatch(NUMBER, token) else token for token in word.split("_"))


def load_limits(paths):
    """({figure: [row]}, {row name: row}, [corner names]) from the limits files."""
    by_figure, by_name, corners = {}, {}, []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CompareError(f"limits {path}: {error}") from None
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            if row.get("stretch") or "figure" not in row:
                continue
            by_figure.setdefault(row["figure"], []).append(row)
            by_name[row["name"]] = row
    if not by_name:
        raise CompareError("the limits files hold no rows")
    return by_figure, by_name, corners


def tolerance(row, before):
    """Largest move of a figure that a cut may make: max(5 uV, min(margin / 10, figure / 10))."""
    margin = row["max"] - before if "max" in row else before - row["min"]
    return max(FLOOR.get(row.get("unit"), 0.0), min(margin / 10, abs(before) / 10))


def tightest(rows, parameters):
    """The row whose limit is closest, of those whose corners and at-values hold for the run."""
    def holds(row):
        if "corners" in row and parameters["corner"] not in row["corners"]:
            return False
        for name, wanted in row.get("at", {}).items():
            wanted = wanted if isinstance(wanted, list) else [wanted]
            if name not in parameters or not any(math.isclose(parameters[name], value) for value in wanted):
                return False
        return True

    fitting = [row for row in rows if holds(row)]
    if not fitting:
        return None
    if all("max" in row for row in fitting):
        return min(fitting, key=lambda row: row["max"])
    if all("min" in row for row in fitting):
        return max(fitting, key=lambda row: row["min"])
    raise CompareError(f"rows {', '.join(row['name'] for row in fitting)} bound one figure from both sides")


def run_parameters(folder, corners):
    """Corner, temperature and deck parameters of one run, from its deck."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise CompareError(f"{folder} has no run.sp")
    found = {"corner": max((name for name in corners if folder.name.startswith(name + "_") or folder.name == name),
                           key=len, default=None)}
    if found["corner"] is None:
        raise CompareError(f"{folder.name} starts with none of the corners {', '.join(corners)}")
    for line in deck.read_text().splitlines():
        if match := re.fullmatch(rf"\.temp\s+({NUMBER})", line.strip()):
            found["temp"] = float(match[1])
        elif match := re.fullmatch(rf"\.param\s+(\w+)\s*=\s*({NUMBER})", line.strip()):
            found.setdefault(match[1].lower(), float(match[2]))
    return found


def run_figures(folder, names):
    """[(name, value)] in the order that the run printed them, from run.log and then post.log."""
    if not (folder / "run.log").is_file():
        raise CompareError(f"{folder} has no run.log")
    found = []
    for log in ("run.log", "post.log"):
        if (folder / log).is_file():
            for line in (folder / log).read_text(errors="replace").splitlines():
                match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if match and match[1] in names:
                    if not re.fullmatch(NUMBER, match[2]) or not math.isfinite(float(match[2])):
                        raise CompareError(f"{folder / log}: {match[1]} is not a number ({match[2]!r})")
                    found.append((match[1], float(match[2])))
    if not found:
        raise CompareError(f"{folder} printed none of {', '.join(sorted(names))}")
    return found


def run_seconds(folder):
    """Wall time of a run, from its command file to the last write of its logs."""
    command = folder / "run.log.cmd"
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    return max(log.stat().st_mtime for log in logs) - command.stat().st_mtime if command.is_file() and logs else None


def run_points(folder):
    """Time points of a transient run as ngspice counts its data rows, which the load of the machine does not change."""
    found = re.findall(r"No\. of Data Rows\s*:\s*(\d+)", (folder / "run.log").read_text(errors="replace"))
    return int(found[-1]) if found else None


def from_folder(root, limits, only=None, benches=None):
    """{(bench, case): {"figures": [(name, value, row)], "seconds": s}} from every run under ROOT/spec, or from those
    named in only, of every bench or of those named in benches."""
    by_figure, _, corners = limits
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise CompareError(f"{root} has no spec folder")
    found = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        bench = folder.parent.name
        if benches and bench not in benches:
            continue
        names = {figure.split(".", 1)[1] for figure in by_figure if figure.split(".", 1)[0] == bench}
        if not names or only is not None and (bench, normal(folder.name)) not in only:
            continue
        parameters = run_parameters(folder, corners)
        figures = []
        for name, value in run_figures(folder, names):
            row = tightest(by_figure[f"{bench}.{name}"], parameters)
            if row is None:
                raise CompareError(f"{folder}: no row of {bench}.{name} holds at {parameters}")
            figures.append((name, value, row))
        found[bench, normal(folder.name)] = {"figures": figures, "seconds": run_seconds(folder), "points": run_points(folder)}
    if not found and only is None:
        raise CompareError(f"{root} holds no run of a bench that the limits name")
    if benches and only is None and (missing := set(benches) - {bench for bench, _ in found}):
        raise CompareError(f"{root} holds no run of {', '.join(sorted(missing))}")
    return found


def from_values(path, limits):
    """{(row, where): {"figures": [(row, worst, row)], "seconds": None, "points": None}} from a values.csv."""
    _, by_name, _ = limits
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    values = {}
    for number, line in enumerate(lines, 2):
        try:
            name, where, value = line["row"], line["where"], float(line["value"])
        except (KeyError, TypeError, ValueError):
            raise CompareError(f"{path}:{number}: not a row, a case and a number") from None
        if name not in by_name or not math.isfinite(value):
            raise CompareError(f"{path}:{number}: {name!r} is not a row of the limits or {value} is not finite")
        values.setdefault((name, " ".join(normal(word) for word in where.replace("=", "_").split())), []).append(value)
    if not values:
        raise CompareError(f"{path} holds no values")
    found = {}
    for (name, where), seen in values.items():
        row = by_name[name]
        worst = max(seen) if "max" in row else min(seen)
        found[name, where] = {"figures": [(name, worst, row)], "seconds": None, "points": None}
    return found


def read(path, limits, only=None, benches=None):
    if Path(path).is_file():
        if benches:
            raise CompareError("--bench picks runs from output folders, not from a values.csv")
        return from_values(path, limits)
    return from_folder(path, limits, only, benches)


def compare(before, after):
    """[(key, name, before, after, tolerance, within)] for every run of AFTER; AFTER may hold fewer runs than BEFORE."""
    lines = []
    for key, run in sorted(after.items()):
        if key not in before:
            raise CompareError(f"{' '.join(key)} was not run before")
        old, new = before[key]["figures"], run["figures"]
        if [name for name, _, _ in old] != [name for name, _, _ in new]:
            raise CompareError(f"{' '.join(key)} printed {len(old)} figures before and {len(new)} after")
        for (name, first, row), (_, second, _) in zip(old, new):
            allowed = tolerance(row, first)
            lines.append((key, name, first, second, allowed, abs(second - first) <= allowed))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="values.csv, or a signoff output folder holding spec/BENCH/CASE runs")
    parser.add_argument("after", help="the same kind of file or folder, from the cut benches")
    parser.add_argument("--limits", action="append", required=True, help="limits file of the rows; may be repeated")
    parser.add_argument("--bench", action="append", help="compare only this bench's runs; may be repeated")
    args = parser.parse_args(argv)
    try:
        limits = load_limits(args.limits)
        if Path(args.before).is_file() != Path(args.after).is_file():
            raise CompareError("compare a values.csv with a values.csv, or a folder with a folder")
        after = read(args.after, limits, benches=args.bench)
        before = read(args.before, limits, set(after), args.bench)
        lines = compare(before, after)
    except CompareError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 2
    print(f"{'run':<44} {'figure':<12} {'before':>10} {'after':>10} {'change':>10} {'tolerance':>10}")
    for key, name, first, second, allowed, within in lines:
        print(f"{' '.join(key):<44} {name:<12} {first:>10.6g} {second:>10.6g} {second - first:>+10.3g} {allowed:>10.3g}"
              f"  {'within' if within else 'MOVED'}")
    for key in sorted(after):
        old, new = before[key]["seconds"], after[key]["seconds"]
        if old is not None and new is not None:
            print(f"{' '.join(key):<44} wall time {old:.0f} s before, {new:.0f} s after")
        old, new = before[key]["points"], after[key]["points"]
        if old and new:
            print(f"{' '.join(key):<44} time points {old} before, {new} after ({new / old:.0%})")
    moved = sum(not within for *_, within in lines)
    print(f"{len(lines)} figures compared, {moved} moved past their tolerance")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
