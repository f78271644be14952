"""Reading what the testbenches write."""

import os
from pathlib import Path

import numpy as np


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RuntimeError("SIGNOFF_VDD is not set")
    return float(value)


def read_table(path):
    """A wrdata file written with wr_vecnames and wr_singlescale, as name -> column."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path} holds no waveform")
    names = lines[0].split()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite values")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise ValueError(f"waveform {name} missing; have {sorted(table)}")
    return table[name]


def report(name, value, digits=4):
    if np.isnan(value):
        raise ValueError(f"{name} is not a number")
    if np.isinf(value):
        # never settled: a figure far past every limit, with its sign
        print(f"{name} = {np.sign(value) * 1e30:g}")
    else:
        print(f"{name} = {value:.{digits}g}")
