"""In-band spectrum figures of the complex output I + jQ."""

import argparse
import sys
from pathlib import Path

import numpy as np

FS = 16e6
BAND = (3.5e6, 4.5e6)
LEVELS = 7
OVERLOAD = 8 / 7


class RecordError(ValueError):
    """A record that cannot be measured."""


def code_to_level(codes):
    codes = np.asarray(codes, dtype=float)
    rounded = np.rint(codes)
    if codes.size and (np.any(np.abs(codes - rounded) > 1e-6) or rounded.min() < 0 or rounded.max() > LEVELS):
        raise RecordError(f"codes must be whole numbers from 0 to {LEVELS}")
    return (2 * rounded - LEVELS) / LEVELS


def hann(length):
    """Periodic Hann window, so that a tone on a bin leaks into its two neighbours only."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def power_spectrum(i_levels, q_levels):
    """Power per bin of I + jQ, scaled so that a complex tone of amplitude A sums to A^2 over its three bins."""
    i_levels = np.asarray(i_levels, dtype=float)
    q_levels = np.asarray(q_levels, dtype=float)
    if i_levels.shape != q_levels.shape or i_levels.ndim != 1:
        raise RecordError("I and Q must be records of equal length")
    length = i_levels.size
    window = hann(length)
    spectrum = np.fft.fft(window * (i_levels + 1j * q_levels))
    return np.abs(spectrum) ** 2 / (length * np.sum(window**2))


def band_bins(length, fs=FS, band=BAND):
    """Bins of positive frequency inside the band."""
    frequencies = np.arange(length // 2) * fs / length
    return np.flatnonzero((frequencies >= band[0]) & (frequencies <= band[1]))


def measure_levels(i_levels, q_levels, tone_bin, fs=FS, band=BAND):
    """SNDR, signal level and image rejection of a tone on tone_bin, from levels where full scale is 1.

    Image rejection is given only when the image bins (N/2 - tone_bin and its
    neighbours) are clear of the signal bins.
    """
    power = power_spectrum(i_levels, q_levels)
    length = power.size
    if length < 16 or length % 2:
        raise RecordError(f"a record needs an even number of samples, at least 16 (got {length})")
    inside = band_bins(length, fs, band)
    signal_bins = np.arange(tone_bin - 1, tone_bin + 2)
    if not np.all(np.isin(signal_bins, inside)):
        raise RecordError(f"tone bin {tone_bin} and its neighbours must lie in the band")
    image_bins = length // 2 - signal_bins
    noise_bins = np.setdiff1d(inside, signal_bins)

    tiny = np.finfo(float).tiny
    signal = max(power[signal_bins].sum(), tiny)
    noise = max(power[noise_bins].sum(), tiny)
    figures = {"sndr_db": float(10 * np.log10(signal / noise)), "signal_dbfs": float(10 * np.log10(signal))}

    # In short records the image lies within a bin or two of the tone, where
    # the two cannot be told apart, so the figure is left out.
    if not np.intersect1d(image_bins, signal_bins).size:
        image = max(power[image_bins].sum(), tiny)
        figures["image_rejection_db"] = float(10 * np.log10(signal / image))
    return figures


def measure_codes(i_codes, q_codes, tone_bin, fs=FS, band=BAND):
    return measure_levels(code_to_level(i_codes), code_to_level(q_codes), tone_bin, fs, band)


def overload_count(values, full_scale=1.0):
    """Quantizer input samples beyond 8/7 of full scale, the edge of the last level."""
    values = np.asarray(values, dtype=float)
    return int(np.count_nonzero(np.abs(values) > OVERLOAD * full_scale))


def read_record(path, columns, minimum=1):
    """Named columns of a whitespace-separated text record with a header line ('#' lines are skipped)."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    rows = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]
    if not rows:
        raise RecordError(f"{path}: empty record")
    header, body = rows[0][1], rows[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise RecordError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")
    record = {}
    for name in columns:
        index = header.index(name)
        values = []
        for number, row in body:
            if len(row) != len(header):
                raise RecordError(f"{path}: line {number} has {len(row)} fields, the header {len(header)}")
            try:
                value = float(row[index])
            except ValueError:
                raise RecordError(f"{path}: line {number}: {name} = {row[index]!r} is not a number") from None
            if not np.isfinite(value):
                raise RecordError(f"{path}: line {number}: {name} is not finite")
            values.append(value)
        record[name] = np.array(values)
    if len(body) < minimum:
        raise RecordError(f"{path}: {len(body)} samples, at least {minimum} needed")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogquadsdm.spectrum", description=__doc__)
    parser.add_argument("record", help="text record with a header line")
    parser.add_argument("--bin", type=int, required=True, help="tone bin of the measured samples")
    parser.add_argument("--i-column", default="douti")
    parser.add_argument("--q-column", default="doutq")
    parser.add_argument("--skip", type=int, default=0, help="warm-up samples dropped first")
    parser.add_argument("--samples", type=int, help="samples measured after the warm-up (default: all)")
    parser.add_argument("--overload", nargs="+", metavar="COLUMN", help="quantizer input columns to count overloads in")
    parser.add_argument("--full-scale", type=float, default=1.0, help="full scale of the overload columns")
    arguments = parser.parse_args(argv)

    try:
        if arguments.skip < 0 or arguments.samples is not None and arguments.samples < 16:
            raise RecordError("--skip must not be negative and --samples must be at least 16")
        columns = [arguments.i_column, arguments.q_column, *(arguments.overload or [])]
        needed = arguments.skip + (arguments.samples or 16)
        record = read_record(arguments.record, columns, needed)
        stop = arguments.skip + arguments.samples if arguments.samples else None
        window = slice(arguments.skip, stop)
        figures = measure_codes(record[arguments.i_column][window], record[arguments.q_column][window], arguments.bin)
        if arguments.overload:
            figures["overload_count"] = sum(overload_count(record[name][window], arguments.full_scale) for name in arguments.overload)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
