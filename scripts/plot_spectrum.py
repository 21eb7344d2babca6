"""Plot the output spectrum of a modulator run and print its figures."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fogquadsdm import spectrum  # noqa: E402

FS = 16e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="codes.txt written by the modulator bench")
    parser.add_argument("--bin", type=int, default=65, help="tone bin")
    parser.add_argument("--png", help="write the spectrum plot here")
    parser.add_argument("--title", default="fogquadsdm output spectrum")
    args = parser.parse_args()

    codes = np.loadtxt(args.codes, dtype=int)
    if codes.ndim != 2 or codes.shape[1] != 2:
        raise SystemExit(f"{args.codes}: expected two columns of codes")
    figures = spectrum.measure_codes(codes[:, 0], codes[:, 1], args.bin)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if args.png:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt

        count = len(codes)
        y = (2 * codes[:, 0] - 7) / 7 + 1j * (2 * codes[:, 1] - 7) / 7
        window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
        power = np.abs(np.fft.fft(y * window)) ** 2
        # full scale: a complex tone of amplitude 1 reads 0 dBFS
        power /= (np.sum(window)) ** 2
        frequency = np.fft.fftshift(np.fft.fftfreq(count, 1 / FS))
        level = 10 * np.log10(np.fft.fftshift(power) + 1e-30)

        figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
        axis.plot(frequency / 1e6, level, linewidth=0.8)
        axis.axvspan(3.5, 4.5, color="tab:green", alpha=0.12, label="signal band")
        axis.set_xlabel("frequency (MHz)")
        axis.set_ylabel("power (dBFS)")
        axis.set_ylim(-110, 5)
        axis.set_xlim(-8, 8)
        axis.set_title(f"{args.title}\nSNDR {figures['sndr_db']:.1f} dB, tone {figures['signal_dbfs']:.1f} dBFS",
                       fontsize=9)
        axis.grid(alpha=0.3)
        axis.legend(loc="lower left", fontsize=8)
        figure.tight_layout()
        figure.savefig(args.png)


if __name__ == "__main__":
    main()
