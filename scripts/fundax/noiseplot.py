#!/usr/bin/env python3
"""Phase noise by source at 4.5 GHz, from the jitter record that the blocks bench keeps."""

import argparse
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from model import noise  # noqa: E402


def load(path):
    record = json.loads(pathlib.Path(path).read_text())
    try:
        loop = noise.Loop(**record["loop"])
        sources = noise.Sources(**record["sources"])
    except (KeyError, TypeError) as error:
        raise noise.NoiseError(f"{path}: not a jitter record ({error})") from None
    return record, loop, sources


def plot(path, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record, loop, sources = load(path)
    frequency = noise.offsets(points=400)
    parts = noise.spectra(loop, sources, frequency)
    jitter = noise.jitter(loop, sources)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for name, spectrum in sorted(parts.items(), key=lambda item: -jitter[item[0]]):
        axes.semilogx(frequency, noise.dbc(spectrum), linewidth=1,
                      label=f"{name} ({jitter[name] * 1e12:.2f} ps)")
    axes.semilogx(frequency, noise.dbc(sum(parts.values())), color="black", linewidth=2,
                  label=f"total ({jitter['total'] * 1e12:.2f} ps rms)")
    axes.set_xlabel("offset from 4.5 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-160, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="jitter.json from a blocks bench's run folder")
    parser.add_argument("--output", required=True)
    parser.add_argument("--title", required=True, help="corner and run, printed on the plot")
    args = parser.parse_args()
    plot(args.record, args.output, args.title)


if __name__ == "__main__":
    main()
