"""Datasheet plots from the run folder of `signoff run signoff/censettle.toml`."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from censettle import measure  # noqa: E402
from censettle.benches.held import held_values  # noqa: E402
from censettle.benches.step import BAND, analyse  # noqa: E402
from censettle.waves import read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
SUPPLY = {"tt": 1.8, "ss_hot": 1.7, "ss_cold": 1.7, "ff_cold": 1.9, "ff_hot": 1.9}
STAGES = ("first_stage", "second_stage", "bias", "trim", "switches", "sources")
MID_CODE = 8


def values(spec):
    """Figures of the run as (row, corner) -> value."""
    path = spec / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}; run signoff run signoff/censettle.toml first")
    with path.open() as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def frozen_code(spec, corner):
    codes = {int(path.name.removeprefix("corner_code")) for path in (spec / "trim" / corner).glob("corner_code*")}
    others = codes - {MID_CODE}
    if len(others) > 1 or not codes:
        raise SystemExit(f"cannot tell the frozen code at {corner} from {sorted(codes)}")
    return others.pop() if others else MID_CODE


def rising_step(folder, vdd):
    run = analyse(read_table(folder / "step.txt"), vdd, ROOT)
    response = run.responses["up"]
    keep = (response.time >= response.t_start) & (response.time <= response.t_end)
    time = (response.time[keep] - response.t_start) * 1e9
    return time, (response.voltage[keep] - response.final) * 1e3, run.settling["up"] * 1e9


def plot_steps(pyplot, spec, out):
    shown = ("tt", "ss_hot", "ff_cold")
    figure, axes = pyplot.subplots(1, len(shown), figsize=(9, 2.8), dpi=100, sharey=True)
    for axis, corner in zip(axes, shown):
        code = frozen_code(spec, corner)
        for number, label in ((code, "trimmed"), (MID_CODE, "mid")):
            if label == "mid" and code == MID_CODE:
                continue
            time, error, settling = rising_step(spec / "trim" / corner / f"corner_code{number}", SUPPLY[corner])
            settled = f"{settling:.1f} ns" if np.isfinite(settling) else "not settled"
            axis.plot(time, error, linewidth=1, label=f"code {number} ({label}), {settled}")
        for bound in (BAND, -BAND):
            axis.axhline(bound * 1e3, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylim(-8, 8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time in hold (ns)", fontsize=8)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("vout - held value (mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_trim(pyplot, spec, figures, out):
    codes = [frozen_code(spec, corner) for corner in CORNERS]
    margins = [figures[("settling", corner)] for corner in CORNERS]
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=100)
    axis.bar(CORNERS, codes, color="tab:blue", width=0.5)
    for index, (code, margin) in enumerate(zip(codes, margins)):
        axis.text(index, code + 0.3, f"{margin:.1f} ns", ha="center", fontsize=7)
    axis.axhline(MID_CODE, color="grey", linewidth=0.6, linestyle="--")
    axis.set_ylim(0, 15.9)
    axis.set_ylabel("frozen code", fontsize=8)
    axis.set_title("Frozen trim code and its settling margin", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def inl_curve(folder, vdd):
    held = held_values(read_table(folder / "inl.txt"), ROOT / "benches/stimulus/inl.csv", vdd)[1:]
    levels = np.array([item.sample.level for item in held])
    outputs = np.array([item.value for item in held])
    line = outputs[0] + (outputs[-1] - outputs[0]) * (levels - levels[0]) / (levels[-1] - levels[0])
    deviation = outputs - line
    if not np.isclose(np.max(np.abs(deviation)), measure.endpoint_inl(levels, outputs), rtol=1e-9):
        raise SystemExit(f"{folder}: INL curve disagrees with the bench's measure")
    return levels, deviation * 1e3


def plot_inl(pyplot, spec, out):
    figure, axis = pyplot.subplots(figsize=(5, 2.8), dpi=100)
    for corner in CORNERS:
        folders = sorted((spec / "inl" / corner).glob("inl_code*"))
        if len(folders) != 1:
            raise SystemExit(f"expected one INL run at {corner}, found {len(folders)}")
        levels, deviation = inl_curve(folders[0], SUPPLY[corner])
        axis.plot(levels, deviation, marker=".", linewidth=1, label=f"{corner}, {folders[0].name[4:].replace('_', ' ')}")
    for bound in (0.4, -0.4):
        axis.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("input level (V)", fontsize=8)
    axis.set_ylabel("INL (mV)", fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def stage_terms(folder):
    power = {stage: 0.0 for stage in STAGES}
    with (folder / "terms.csv").open() as handle:
        for row in csv.DictReader(handle):
            if row["stage"] not in power:
                raise SystemExit(f"{folder}: unknown stage {row['stage']}")
            power[row["stage"]] += float(row["track_uv"]) ** 2 + float(row["hold_uv"]) ** 2
    return {stage: float(np.sqrt(value)) for stage, value in power.items()}


def plot_noise(pyplot, spec, out):
    shown = ("tt", "ff_hot")
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=100)
    positions = np.arange(len(STAGES))
    for offset, corner in zip((-0.2, 0.2), shown):
        terms = stage_terms(spec / "noise" / f"{corner}_temp_125")
        axis.barh(positions + offset, [terms[stage] for stage in STAGES], height=0.4, label=f"{corner}, 125 C")
    axis.set_yticks(positions, [stage.replace("_", " ") for stage in STAGES], fontsize=8)
    axis.invert_yaxis()
    axis.set_xlabel("output noise, track and hold (uV rms)", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def plot_spectrum(pyplot, spec, out):
    path = spec / "model" / "ss_hot" / "spectrum.csv"
    if not path.is_file():
        raise SystemExit(f"no {path}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=100)
    axis.plot(data[:, 0] / 1e6, data[:, 1], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("dBFS", fontsize=8)
    axis.set_ylim(-140, 5)
    axis.set_title("Model, ss_hot: 4096 held samples at 10 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default=str(ROOT / "build/signoff/censettle/spec"),
                        help="the spec folder of a signoff run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    spec, out = Path(args.spec), Path(args.out)
    figures = values(spec)
    plot_steps(pyplot, spec, out / "step.png")
    plot_trim(pyplot, spec, figures, out / "trim.png")
    plot_inl(pyplot, spec, out / "inl.png")
    plot_noise(pyplot, spec, out / "noise.png")
    plot_spectrum(pyplot, spec, out / "spectrum.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
