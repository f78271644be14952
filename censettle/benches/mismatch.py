"""Mismatch testbench: settling and INL at the frozen trim code, one die a seed."""

import argparse
import csv
import math
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from censettle import deck
from censettle.benches import inl
from censettle.benches.trim import production_setup, production_trim
from censettle.rtrim_mismatch import mismatch_header
from censettle.waves import report

SEEDS = range(1, 11)
WORKERS = 3
LIMITS = deck.ROOT / "signoff/censettle.limits.toml"
SETTLE_FIGURE = "trim.settle_margin_ns"
INL_FIGURE = "inl.inl_mv"
FIELDS = ("seed", "code", "settle_ns", "settle_margin_ns", "inl_mv", "status")
FIGURES = ("code", "settle_ns", "settle_margin_ns", "inl_mv")


@dataclass
class Limits:
    settle_margin_min: float
    inl_max: float


@dataclass
class Part:
    seed: int
    code: float = math.nan
    settle_ns: float = math.nan
    settle_margin_ns: float = math.nan
    inl_mv: float = math.nan
    failure: str = ""  # reason the run of this seed failed, empty when it ran


def row_limits(path=LIMITS):
    """The settling and INL limits of the specification, from the locked rows."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no limits file {path}")
    rows = tomllib.loads(path.read_text()).get("spec", [])

    def bound(figure, key):
        found = [row[key] for row in rows if row.get("figure") == figure and key in row and not row.get("stretch")]
        if len(found) != 1:
            raise ValueError(f"{path}: expected one {key} row on {figure}, found {len(found)}")
        value = float(found[0])
        if not math.isfinite(value):
            raise ValueError(f"{path}: {figure} {key} is not a number")
        return value

    return Limits(bound(SETTLE_FIGURE, "min"), bound(INL_FIGURE, "max"))


# ONE DIE


def die_setup(seed, folder):
    """A Bench in the seed's folder, with mismatch on at that seed in both headers.

    The production header is derived from the same mismatch header, so the trim at
    27 C and 1.8 V and the corner run see the same die."""
    header_text = Path(deck.environment()["SIGNOFF_HEADER"]).read_text()
    return production_setup(folder=folder, header_text=mismatch_header(header_text, seed))


def reason(error):
    lines = str(error).strip().splitlines()
    return f"{type(error).__name__}: {lines[0] if lines else 'no message'}"


def run_die(seed, folder):
    """The production trim, the frozen code's step at the corner and its INL."""
    part = Part(seed)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        env, bench, production, corner = die_setup(seed, folder)
        vdd = float(env["SIGNOFF_VDD"])
        part.code = production_trim(bench, production).code
        trimmed = bench.step(corner, "corner", part.code, vdd)
        worst = max(trimmed.settling.values())
        if np.isfinite(worst):
            part.settle_ns = worst * 1e9
            part.settle_margin_ns = min(trimmed.margin.values()) * 1e9
        else:
            part.failure = f"no settling at code {part.code}"
        part.inl_mv = inl.at_code(corner, env["SIGNOFF_NETLIST"], part.code, folder, vdd)["inl_mv"]
    except Exception as error:  # a failed seed is recorded, never dropped
        part.failure = "; ".join(filter(None, [part.failure, reason(error)]))
    return part


# SPREAD AND MISSES


def misses(part, limits):
    """Rows that this die misses; a failed run or an absent figure misses its row."""
    missed = []
    if part.failure or not part.settle_margin_ns >= limits.settle_margin_min:
        missed.append("settling")
    if part.failure or not part.inl_mv <= limits.inl_max:
        missed.append("inl")
    return missed


def status(part, limits):
    if part.failure:
        return f"failed: {part.failure}"
    missed = misses(part, limits)
    return "miss " + " ".join(missed) if missed else "pass"


def spread(values):
    """min, max, mean and sample sigma of the finite values, with their count."""
    values = np.asarray([value for value in values if math.isfinite(value)], dtype=float)
    if values.size == 0:
        return {"count": 0, "min": math.nan, "max": math.nan, "mean": math.nan, "sigma": math.nan}
    return {"count": values.size, "min": values.min(), "max": values.max(), "mean": values.mean(),
            "sigma": values.std(ddof=1) if values.size > 1 else math.nan}


def counts(parts, limits):
    rows = [misses(part, limits) for part in parts]
    return {"seeds": len(parts),
            "failed": sum(1 for part in parts if part.failure),
            "settle_misses": sum(1 for missed in rows if "settling" in missed),
            "inl_misses": sum(1 for missed in rows if "inl" in missed),
            "misses": sum(1 for missed in rows if missed)}


# TABLE


def number(value, digits):
    return "" if not math.isfinite(value) else f"{value:.{digits}f}"


def csv_row(part, limits):
    return [str(part.seed), number(part.code, 0), number(part.settle_ns, 3), number(part.settle_margin_ns, 3),
            number(part.inl_mv, 4), status(part, limits)]


def write_csv(parts, limits, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for part in parts:
            writer.writerow(csv_row(part, limits))


def read_csv(path):
    """The parts of a recorded run; a missing file, a garbled row or a lost figure fails."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no table {path}")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or tuple(rows[0]) != FIELDS:
        raise ValueError(f"{path}: header is not {','.join(FIELDS)}")
    if len(rows) < 2:
        raise ValueError(f"{path}: no seed")
    parts = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(FIELDS):
            raise ValueError(f"{path}:{line}: {len(row)} fields, not {len(FIELDS)}")
        try:
            seed = int(row[0])
            values = [float(field) if field else math.nan for field in row[1:5]]
        except ValueError:
            raise ValueError(f"{path}:{line}: unreadable number") from None
        if any(field and not math.isfinite(value) for field, value in zip(row[1:5], values)):
            raise ValueError(f"{path}:{line}: non-finite figure")
        text = row[5]
        failure = text[len("failed: "):] if text.startswith("failed: ") else ""
        if not failure and (text not in ("pass", "miss settling", "miss inl", "miss settling inl")
                            or any(math.isnan(value) for value in values)):
            raise ValueError(f"{path}:{line}: a seed that ran lacks a figure or has status {text!r}")
        parts.append(Part(seed, *values, failure=failure))
    seeds = [part.seed for part in parts]
    if len(set(seeds)) != len(seeds):
        raise ValueError(f"{path}: a seed is listed twice")
    return parts


def show(parts, limits):
    print(f"{'seed':>4} {'code':>4} {'settle_ns':>9} {'margin_ns':>9} {'inl_mv':>7}  status")
    for part in parts:
        seed, code, settle, margin, inl_mv, text = csv_row(part, limits)
        print(f"{seed:>4} {code or '-':>4} {settle or '-':>9} {margin or '-':>9} {inl_mv or '-':>7}  {text}")

    print(f"limits: settling margin {limits.settle_margin_min:g} ns or more, INL {limits.inl_max:g} mV or less")
    for name in FIGURES:
        figures = spread(getattr(part, name) for part in parts)
        report(f"{name}_seeds", figures["count"])
        for statistic in ("min", "max", "mean", "sigma"):
            if math.isfinite(figures[statistic]):
                report(f"{name}_{statistic}", figures[statistic])
            else:
                print(f"{name}_{statistic}: none")
    for name, value in counts(parts, limits).items():
        report(name, value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--workers", type=int, default=WORKERS, help="dies simulated at once, one ngspice each")
    parser.add_argument("--summary", type=Path, help="print the table and spread of a recorded mismatch.csv")
    args = parser.parse_args(argv)
    limits = row_limits()

    if args.summary is not None:
        parts = read_csv(args.summary)
    else:
        folder = Path(deck.environment()["SIGNOFF_DIR"])
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            parts = list(pool.map(lambda seed: run_die(seed, folder / f"seed{seed}"), args.seeds))
        write_csv(parts, limits, folder / "mismatch.csv")

    show(parts, limits)
    return 1 if any(part.failure for part in parts) else 0


if __name__ == "__main__":
    sys.exit(main())
