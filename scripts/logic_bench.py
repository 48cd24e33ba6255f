"""Sequencer logic bench and reset test in Icarus, with the frame tables typed out by phases.py."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import phases

ROOT = Path(__file__).resolve().parent.parent
BENCHES = {
    "failures": ("gotsam_sequencer_tb", ["rtl/gotsam_sequencer.sv", "model/gotsam_model.sv", "rtl/gotsam_sequencer_tb.sv"]),
    "unknown_outputs": ("gotsam_reset_tb", ["rtl/gotsam_sequencer.sv", "rtl/gotsam_reset_tb.sv"]),
}


class BenchError(Exception):
    """A bench did not compile, did not run to its end, or printed no readable figure."""


def figure(text, name):
    """The count that a bench printed once as 'name = N'."""
    found = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"the bench printed {len(found)} lines of {name} where one is due")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", found[0])
    if not match:
        raise BenchError(f"the {name} line is not a whole count: {found[0].strip()!r}")
    return int(match.group(1))


def execute(command, log):
    """Runs a command from the project's root, writes its output to log, and returns that output."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}:\n{output.strip()[-2000:]}")
    return output


def write_tables(folder, channels):
    for mode in phases.MODES:
        (folder / f"table_{mode}.txt").write_text(phases.table(mode, channels))


def run_bench(name, folder, channels):
    top, sources = BENCHES[name]
    program = folder / f"{top}.vvp"
    execute(["iverilog", "-g2012", "-Wall", "-s", top, f"-P{top}.CHANNELS={channels}", "-o", str(program), *sources],
            folder / f"{top}.compile.log")
    output = execute(["vvp", "-n", str(program), f"+tables={folder}"], folder / f"{top}.log")
    count = figure(output, name)
    return [line for line in output.splitlines() if not re.match(rf"\s*{name}\s*=", line)], count


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--channels", type=int, choices=(3, 4), default=3, help="channels of the macro")
    args = parser.parse_args(argv)
    default = ROOT / "build" / ("logic" if args.channels == 3 else "logic_neutral")
    folder = Path(os.environ.get("SIGNOFF_DIR") or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        write_tables(folder, args.channels)
        results = {name: run_bench(name, folder, args.channels) for name in BENCHES}
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1
    for name, (lines, count) in results.items():
        print("\n".join(lines))
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
