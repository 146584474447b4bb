import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import measure, post


def plot_pulse(folder, target_ghz, png):
    figures = post.pulse(folder, target_ghz)
    path = Path(folder) / f"pulse_code{figures['code']}"
    waves = measure.read_wrdata(path, post.PULSE_VECTORS)
    time = waves["time"]
    start, stop, frequency, magnitude = post.pulse_spectrum(waves)
    decibels = 20 * np.log10(np.maximum(magnitude / magnitude.max(), 1e-6))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), dpi=80)
    inside = (time >= start) & (time <= stop)
    upper.plot(1e9 * (time[inside] - start), 1e3 * waves["v(load)"][inside], linewidth=0.8)
    upper.set_xlabel("time from window start (ns)")
    upper.set_ylabel("v(load) (mV)")
    upper.set_title(f"code {figures['code']}: centre {figures['centre_hz'] / 1e9:.3f} GHz, "
                    f"-10 dB width {figures['bw_ghz']:.3f} GHz, {figures['swing_mv']:.0f} mV p-p", fontsize=9)
    band = frequency < 8e9
    lower.plot(frequency[band] / 1e9, decibels[band], linewidth=0.8)
    lower.axhline(-10, color="grey", linestyle=":", linewidth=0.8)
    lower.set_xlabel("frequency (GHz)")
    lower.set_ylabel("magnitude (dB)")
    lower.set_ylim(-40, 2)
    figure.tight_layout()
    figure.savefig(png)
    return figures


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m model.plot RUN_FOLDER TARGET_GHZ OUT.png", file=sys.stderr)
        return 2
    try:
        figures = plot_pulse(argv[1], argv[2], argv[3])
    except (measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
