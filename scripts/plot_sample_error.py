"""Plot of the sampled-value error against input level at each corner, from model bench runs."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

CHARACTERISED = re.compile(r"frame \d+ \(([\w-]+)\), channel \d: ([+-]?\d+\.\d+) V held with an error of ([+-]?\d+\.\d+) mV")
COMPARED = re.compile(r"channel (\d) at ([+-]?\d+\.?\d*) V, sampled-value error: [^-+\d]*([+-]?\d+\.\d+) mV")
COLORS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def points(text):
    """([(level V, error mV)] of the characterisation's static frames, which the fit uses, [(level, error)] of the fresh transistor runs)."""
    characterised = [(float(level), float(error)) for kind, level, error in CHARACTERISED.findall(text) if kind == "static"]
    compared = [(float(level), float(error)) for _, level, error in COMPARED.findall(text)]
    if not characterised or not compared:
        raise ValueError("the log holds no characterisation or no comparison lines")
    return characterised, compared


def main(argv):
    if len(argv) < 3:
        print("usage: plot_sample_error.py OUTPUT.png MODEL_RUN_FOLDER...", file=sys.stderr)
        return 2
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=100)
    for folder in map(Path, argv[2:]):
        log = folder / "command.log"
        try:
            characterised, compared = points(log.read_text())
        except (OSError, ValueError) as error:
            print(f"plot_sample_error: {log}: {error}", file=sys.stderr)
            return 1
        color = COLORS.get(folder.name, None)
        axes.plot(*zip(*sorted(characterised)), "o", ms=3, color=color, label=f"{folder.name}, characterisation")
        axes.plot(*zip(*sorted(compared)), "x", ms=5, color=color, label=f"{folder.name}, fresh runs")
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("sampled-value error (mV)")
    axes.axhline(0, color="0.5", lw=0.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
