"""Run time of each bench run in a sign-off output folder, from its files' times, as an RST table."""

import sys
from collections import defaultdict
from pathlib import Path


def run_times(folder):
    """{bench: [(run, seconds)]}: from the command file's time to the log's last write, for decks and command benches."""
    found = defaultdict(list)
    commands = list(Path(folder).glob("spec/*/*/run.log.cmd")) + list(Path(folder).glob("spec/*/*/command.log.cmd"))
    for command in sorted(commands):
        log = command.with_suffix("")
        if log.is_file():
            found[command.parent.parent.name].append((command.parent.name, log.stat().st_mtime - command.stat().st_mtime))
        else:
            print(f"run_times: {command.parent} has no {log.name}, so it is left out of the table", file=sys.stderr)
    return found


def table(found):
    rule = "+" + "-" * 18 + "+" + "-" * 8 + "+" + "-" * 14 + "+" + "-" * 14 + "+"
    lines = [rule, f"| {'Bench':<16} | {'Runs':>6} | {'Longest, min':>12} | {'Total, min':>12} |", rule.replace("-", "=")]
    total = 0.0
    for bench in sorted(found):
        seconds = [second for _, second in found[bench]]
        total += sum(seconds)
        lines += [f"| {bench:<16} | {len(seconds):>6} | {max(seconds) / 60:>12.1f} | {sum(seconds) / 60:>12.1f} |", rule]
    lines += [f"| {'all':<16} | {sum(map(len, found.values())):>6} | {'':>12} | {total / 60:>12.1f} |", rule]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: run_times.py SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    found = run_times(argv[1])
    if not found:
        print(f"run_times: no bench runs under {argv[1]}/spec", file=sys.stderr)
        return 1
    print(table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
