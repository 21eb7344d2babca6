"""Datasheet plots of the behavioural model: spectrum, SNDR against level, image rejection against trim."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from fogquadsdm import model, spectrum  # noqa: E402

LEVELS_DBFS = np.arange(-40, 1, 2)
SNDR_LIMIT_DB = 57
IMAGE_LIMIT_DB = 55
SIZE = (6.4, 3.6)
DPI = 100


def level_sweep(loop, parameters, trim_code):
    """SNDR of the measured record at each input level, two runs at a time."""
    rng = np.random.default_rng(parameters["seed"])
    noise_i, noise_q = model.noise(parameters, model.LENGTH + model.WARMUP, rng)

    # -6 dBFS is amplitude 0.5 exactly, so that point is the measured record
    def sndr(level):
        xi, xq = model.tone(amplitude=model.AMPLITUDE * 10 ** ((level + 6) / 20))
        record = loop.run(parameters, xi + noise_i, xq + noise_q, trim_code, name=f"level{int(level) + 60}")
        return model.measure(record)["sndr_db"]

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(sndr, LEVELS_DBFS))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameter file (JSON)")
    parser.add_argument("--work", default="build/model", help="folder for the model runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        parameters = model.load_parameters(arguments.parameters)
        loop = model.Model(arguments.work)
        search = model.search_trim(loop, parameters)
        xi, xq = model.tone()
        noise_i, noise_q = model.noise(parameters, xi.size, np.random.default_rng(parameters["seed"]))
        record = loop.run(parameters, xi + noise_i, xq + noise_q, search.code, name="measured")
        sndr = level_sweep(loop, parameters, search.code)
        image = model.sweep_trim(loop, parameters)
    except (model.ModelError, spectrum.RecordError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    source = arguments.parameters
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    figures = model.measure(record)
    for name in ("sndr_db", "image_rejection_db", "signal_dbfs"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"trim_code = {search.code}")

    # spectrum of I + jQ
    kept = slice(model.WARMUP, None)
    power = spectrum.power_spectrum(spectrum.code_to_level(record["douti"][kept]),
                                    spectrum.code_to_level(record["doutq"][kept]))
    # The Hann window spreads a tone over three bins holding 1.5 times its peak,
    # so the peak bin is scaled to read the tone's level.
    frequency = np.fft.fftshift(np.fft.fftfreq(power.size, 1 / spectrum.FS)) / 1e6
    levels = 10 * np.log10(np.fft.fftshift(power) * 1.5 + 1e-20)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.axvspan(3.5, 4.5, color="0.9", label="band")
    axes.plot(frequency, levels, linewidth=0.5, color="C0")
    axes.set_xlim(-8, 8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level per bin (dBFS)")
    axes.set_title(f"fogquadsdm model, {source}, trim {search.code}, 8192 clocks", fontsize=9)
    axes.text(0.02, 0.04, f"SNDR {figures['sndr_db']:.1f} dB, image rejection {figures['image_rejection_db']:.1f} dB",
              transform=axes.transAxes, fontsize=8)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")
    plt.close(figure)

    # SNDR against level
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(LEVELS_DBFS, sndr, marker="o", markersize=3)
    axes.plot(-6, SNDR_LIMIT_DB, marker="v", color="C3", linestyle="none", label="57 dB at -6 dBFS (specification)")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("in-band SNDR (dB)")
    axes.set_title(f"fogquadsdm model, {source}, trim {search.code}", fontsize=9)
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_sndr_level.png")
    plt.close(figure)

    # image rejection against trim code
    codes = sorted(image)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.plot(codes, [image[code] for code in codes], marker="o", markersize=3)
    axes.axvline(search.code, color="C2", linewidth=0.8, label=f"LMS code {search.code}")
    axes.axhline(IMAGE_LIMIT_DB, color="C3", linestyle="--", linewidth=0.8, label="55 dB (specification)")
    axes.set_xlabel("signed trim code")
    axes.set_ylabel("image rejection (dB)")
    axes.set_title(f"fogquadsdm model, {source}, -6 dBFS, 8192 clocks", fontsize=9)
    axes.legend(loc="lower left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_image_trim.png")
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
