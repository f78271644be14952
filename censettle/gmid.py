"""gm/ID tables of the sky130A core devices, swept in ngspice."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": +1,
    "nfet_01v8_lvt": +1,
    "pfet_01v8": -1,
    "pfet_01v8_lvt": -1,
}
LENGTHS = [0.15, 0.35, 0.5, 1.0, 2.0]
SHORTEST = {"pfet_01v8_lvt": 0.35}  # the kit bins this device from 0.35 um
WIDTH = 10.0
VDS = 0.6
COLUMNS = ["vgs", "id_per_um", "gm_id", "gain", "ft_hz"]


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise RuntimeError(f"no model library at {path}")
    return path


def lengths_of(device):
    return [length for length in LENGTHS if length >= SHORTEST.get(device, 0.15)]


def sweep_deck(device, process, temp):
    sign = DEVICES[device]
    model = f"sky130_fd_pr__{device}"
    lines = [f"gm/ID sweep of {device}",
             f".lib {kit_library()} {process}",
             f".temp {temp}",
             f"vg g 0 0",
             f"vd d 0 {sign * VDS}"]
    probes = []
    for index, length in enumerate(lengths_of(device)):
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH} l={length} "
                     f"ad={WIDTH * 0.29} as={WIDTH * 0.29} pd={2 * WIDTH + 0.58} ps={2 * WIDTH + 0.58}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        probes += [f"{inner}[{name}]" for name in ("id", "gm", "gds", "cgg")]
    lines += [".control", "set num_threads=1", "save " + " ".join(probes),
              f"dc vg 0 {sign * 1.8} {sign * 0.01}",
              "wrdata sweep.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_sweep(device, process="tt", temp=27):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "sweep.sp"
        deck.write_text(sweep_deck(device, process, temp))
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        data_file = Path(folder) / "sweep.txt"
        if result.returncode != 0 or not data_file.is_file():
            raise RuntimeError(f"ngspice sweep of {device} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        raw = np.loadtxt(data_file)
    # wrdata writes a (sweep, value) pair for every vector
    vgs = np.abs(raw[:, 0])
    values = raw[:, 1::2]
    tables = {}
    for index, length in enumerate(lengths_of(device)):
        drain, gm, gds, cgg = (np.abs(values[:, 4 * index + k]) for k in range(4))
        on = drain > 1e-12
        tables[length] = np.column_stack([
            vgs[on], drain[on] / WIDTH, gm[on] / drain[on],
            gm[on] / np.maximum(gds[on], 1e-15), gm[on] / (2 * np.pi * np.maximum(cgg[on], 1e-18))])
    return tables


def table_path(folder, device, length, process="tt", temp=27):
    return Path(folder) / f"{device}_l{length:g}_{process}_{temp:g}C.csv"


def write_tables(folder, process="tt", temp=27):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        for length, table in run_sweep(device, process, temp).items():
            np.savetxt(table_path(folder, device, length, process, temp), table,
                       delimiter=",", header=",".join(COLUMNS), comments="")


def lookup(folder, device, length, gm_id, process="tt", temp=27):
    """Current density, vgs, intrinsic gain and fT at a gm/ID on the falling side of the curve."""
    table = np.loadtxt(table_path(folder, device, length, process, temp), delimiter=",", skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"garbled table for {device} l={length}")
    peak = int(np.argmax(table[:, 2]))
    strong = table[peak:]
    order = np.argsort(strong[:, 2])
    gm_ids = strong[order, 2]
    if not gm_ids[0] <= gm_id <= gm_ids[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {gm_ids[0]:.2f} to {gm_ids[-1]:.2f} for {device} l={length}")
    return {name: float(np.interp(gm_id, gm_ids, strong[order, column]))
            for column, name in enumerate(COLUMNS) if name != "gm_id"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--process", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args(argv)
    write_tables(args.out, args.process, args.temp)

    print(f"device          L     gm/ID=5: uA/um  vgs   gain   fT/GHz | gm/ID=10: uA/um  vgs   gain   fT/GHz")
    for device in DEVICES:
        for length in lengths_of(device):
            row = [f"{device:14s} {length:4.2f}"]
            for target in (5, 10):
                try:
                    point = lookup(args.out, device, length, target, args.process, args.temp)
                    row.append(f"{point['id_per_um'] * 1e6:8.2f} {point['vgs']:5.2f} {point['gain']:6.1f} {point['ft_hz'] / 1e9:7.2f}")
                except ValueError:
                    row.append(" " * 30)
            print("   ".join(row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
