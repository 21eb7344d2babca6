"""Harmonic distortion of the charge that the first stage samples from its input pins."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from fogquadsdm.spectrum import RecordError, read_record

RECORD = "distortion.txt"
COLUMNS = ("held", "instant")
PERIOD = 1 / 16e6
FAILED_DBC = 0.0

# Sampling instants may wander by a small part of a clock (the edge moves with
# the corner), never by a whole clock.
TIMING_TOLERANCE = 0.02


def fold(harmonic, tone_bin, length):
    """Bin of the record's spectrum on which a harmonic of the tone lands after sampling."""
    bin_ = (harmonic * tone_bin) % length
    return min(bin_, length - bin_)


def check_instants(instants, period=PERIOD):
    """Raise unless every sample is taken one clock after the one before."""
    steps = np.diff(instants)
    if np.any(instants <= 0) or np.any(np.abs(steps - period) > TIMING_TOLERANCE * period):
        raise RecordError("the samples are not taken one clock apart (a missed or extra edge)")


def measure(samples, tone_bin):
    """Second and third harmonic of a coherently sampled tone, in dB below the tone.

    The record must hold a whole number of tone periods, so that no window is
    needed and each harmonic sits on one bin. The tone must be the largest
    component, and no harmonic up to the third may fold onto the tone or DC.
    """
    samples = np.asarray(samples, dtype=float)
    length = samples.size
    if length < 8:
        raise RecordError(f"a record needs at least 8 samples (got {length})")
    if not 0 < tone_bin < length / 2 or np.gcd(tone_bin, length) != 1:
        raise RecordError(f"tone bin {tone_bin} must lie below {length // 2} and share no factor with {length}")
    bins = {harmonic: fold(harmonic, tone_bin, length) for harmonic in (2, 3)}
    if any(bin_ in (0, tone_bin) for bin_ in bins.values()):
        raise RecordError(f"a harmonic of bin {tone_bin} folds onto the tone or DC in {length} samples")

    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    if np.argmax(power) != tone_bin:
        raise RecordError(f"the largest component is on bin {np.argmax(power)}, not on the tone bin {tone_bin}")
    tiny = np.finfo(float).tiny
    figures = {f"hd{harmonic}_dbc": float(10 * np.log10(max(power[bin_], tiny) / power[tone_bin]))
               for harmonic, bin_ in bins.items()}
    figures["tone_v"] = float(2 * np.sqrt(power[tone_bin]) / length)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogquadsdm.distortion", description=__doc__)
    parser.add_argument("--bin", type=int, required=True, help="tone bin of the record")
    parser.add_argument("--record", help=f"record to read (default: {RECORD} in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.record or Path(os.environ.get("SIGNOFF_DIR", ".")) / RECORD)

    try:
        record = read_record(path, COLUMNS, minimum=8)
        check_instants(record["instant"])
        figures = measure(record["held"], arguments.bin)
    except RecordError as error:
        print(f"hd3_dbc = {FAILED_DBC:g}")
        print(f"distortion: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
