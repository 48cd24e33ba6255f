"""Plot of the settling error of every judged modulator phase, from settling bench runs."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

import settling_error  # noqa: E402
import waves  # noqa: E402

LIMIT_MV = 0.2


def main(argv):
    if len(argv) < 3:
        print("usage: plot_settling.py OUTPUT.png RUN_FOLDER...", file=sys.stderr)
        return 2
    folders = [Path(name) for name in argv[2:]]
    figure, panels = plot.subplots(1, len(folders), figsize=(4 * len(folders), 3.2), dpi=100, sharey=True, squeeze=False)
    for axes, folder in zip(panels[0], folders):
        try:
            data = waves.read(folder / "settling.dat", settling_error.SIGNALS)
            found = settling_error.judged(data)
        except waves.WaveError as error:
            print(f"plot_settling: {error}", file=sys.stderr)
            return 1
        for channel, (start, _, _), _, pairs in found:
            clocks = [(end - start) * 12.582912e6 for end, _ in pairs]
            axes.plot(clocks, [error * 1e3 for _, error in pairs], ".-", ms=3, lw=0.6, label=f"channel {channel}")
        for level in (-LIMIT_MV, LIMIT_MV):
            axes.axhline(level, color="tab:red", lw=0.8, ls="--")
        axes.set_title(folder.name.replace("_", " "), fontsize=9)
        axes.set_xlabel("clocks into the conversion")
        axes.grid(alpha=0.3)
    panels[0][0].set_ylabel("VM error at phase end (mV)")
    panels[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(argv[1])
    print(f"wrote {argv[1]} from {', '.join(str(folder) for folder in folders)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
