#!/usr/bin/env python3
"""gm/ID tables for sg13_lv_nmos and sg13_lv_pmos from ngspice sweeps."""

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "gmid"

WIDTH_UM = 5.0
DRAIN_V = 0.6
LENGTHS_UM = [0.13, 0.26, 0.5, 1.0]
GATE_START_V = 0.05
GATE_STOP_V = 1.2
GATE_STEP_V = 0.01

CORNERS = [
    ("tt", 27.0),
    ("ss", -40.0),
    ("ff", 85.0),
]

DEVICES = ["nmos", "pmos"]

# Gate capacitance is the intrinsic cgg plus both overlaps, as a sizing
# calculation needs it.
QUANTITIES = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]

COLUMNS = ["device", "corner", "temp", "l_um", "vgs", "id_per_um",
           "gm_over_id", "gm_over_gds", "ft_hz", "cgg_per_um"]


def instance(device, index):
    return f"n.x{index}.nsg13_lv_{device}"


def probe(device, index, quantity):
    return f"@{instance(device, index)}[{quantity}]"


def write_deck(path, device, corner, temp):
    # PMOS runs with negative drain and gate so the same sweep serves both.
    sign = 1 if device == "nmos" else -1
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    lines = [
        f"gm/ID sweep sg13_lv_{device} {corner} {temp:g} C",
        f".lib cornerMOSlv.lib mos_{corner}",
        f".temp {temp:g}",
        "vg g 0 0",
        f"vd d 0 {sign * DRAIN_V:g}",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(
            f"x{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM:g}u l={length:g}u "
            f"as={area:g}p ad={area:g}p ps={perimeter:g}u pd={perimeter:g}u")
    probes = [probe(device, index, quantity)
              for index in range(1, len(LENGTHS_UM) + 1)
              for quantity in QUANTITIES]
    start, stop, step = (sign * GATE_START_V, sign * GATE_STOP_V,
                         sign * GATE_STEP_V)
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(probes),
        f"dc vg {start:g} {stop:g} {step:g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata sweep.txt " + " ".join(probes),
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def run_sweep(folder, device, corner, temp):
    deck = folder / f"{device}_{corner}.sp"
    write_deck(deck, device, corner, temp)
    result_file = folder / "sweep.txt"
    if result_file.exists():
        result_file.unlink()

    environment = dict(os.environ, PDK="ihp-sg13g2")
    log = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                         env=environment, capture_output=True, text=True)
    failed = (log.returncode != 0 or not result_file.exists()
              or "error" in log.stdout.lower())
    if failed:
        sys.stderr.write(log.stdout + log.stderr)
        raise RuntimeError(f"ngspice failed for {device} at {corner}")

    with open(result_file) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    expected = round((GATE_STOP_V - GATE_START_V) / GATE_STEP_V) + 1
    if data.shape != (expected, len(names)) or not np.all(np.isfinite(data)):
        raise RuntimeError(f"incomplete sweep for {device} at {corner}")
    return {name: data[:, column] for column, name in enumerate(names)}


def table_rows(sweep, device, corner, temp):
    vgs = np.abs(sweep["v-sweep"])
    rows = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        def value(quantity):
            return np.abs(sweep[probe(device, index, quantity)])

        drain_current = value("ids")
        gm = value("gm")
        gds = value("gds")
        gate_capacitance = value("cgg") + value("cgsol") + value("cgdol")

        gm_over_id = gm / drain_current
        intrinsic_gain = gm / gds
        transit_frequency = gm / (2 * np.pi * gate_capacitance)

        for point in range(len(vgs)):
            rows.append([
                f"sg13_lv_{device}", corner, f"{temp:g}", f"{length:g}",
                f"{vgs[point]:.3f}",
                f"{drain_current[point] / WIDTH_UM:.5e}",
                f"{gm_over_id[point]:.4f}",
                f"{intrinsic_gain[point]:.4f}",
                f"{transit_frequency[point]:.5e}",
                f"{gate_capacitance[point] / WIDTH_UM:.5e}",
            ])
    return rows


def main():
    spiceinit = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
                 / "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    OUTPUT.mkdir(exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="gmid_") as scratch:
        folder = Path(scratch)
        shutil.copy(spiceinit, folder / ".spiceinit")

        for device in DEVICES:
            rows = []
            for corner, temp in CORNERS:
                sweep = run_sweep(folder, device, corner, temp)
                rows += table_rows(sweep, device, corner, temp)

            target = OUTPUT / f"sg13_lv_{device}.csv"
            with open(target, "w") as handle:
                handle.write("# generated by scripts/gmid_tables.py, "
                             "do not edit by hand\n")
                handle.write(",".join(COLUMNS) + "\n")
                for row in rows:
                    handle.write(",".join(row) + "\n")
            print(f"{target.relative_to(ROOT)}: {len(rows)} points")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"gmid_tables: {error}")
