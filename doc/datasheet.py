"""Datasheet results table and plots from the run folder of `signoff run signoff/censettle.toml`."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from censettle import measure  # noqa: E402
from censettle.benches import mismatch as mismatch_bench  # noqa: E402
from censettle.benches.held import held_values  # noqa: E402
from censettle.benches.step import BAND, analyse  # noqa: E402
from censettle.waves import read_table  # noqa: E402

ABSENT = "not in this run"
NOT_RUN = "not run"
CONFIG = ROOT / "signoff/censettle.toml"
MID_CODE = 8
STAGES = ("first_stage", "second_stage", "bias", "trim", "switches", "sources")
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
LOGS = ("run.log", "post.log", "command.log")

# Bench figures that are not rows, each as (bench, figure, label, unit)
CORNER_FIGURES = (
    ("trim", "code", "Frozen trim code", ""),
    ("trim", "settle_ns", "Settling, trimmed", "ns"),
    ("trim", "settle_mid_ns", "Settling at code 8", "ns"),
    ("trim", "ugf_hold_mhz", "Hold loop crossover, trimmed", "MHz"),
    ("trim", "read_error_mv", "Held value less the step's final value, trimmed", "mV"),
    ("step", "settle_up_ns", "Rising step settling, code 8", "ns"),
    ("step", "settle_down_ns", "Falling step settling, code 8", "ns"),
    ("step", "memory_mv", "Memory of a full-scale move, code 8", "mV"),
    ("noise", "x_weight", "X's charge weight k at 125 C", ""),
    ("noise", "noise_track_uv", "Track noise at 125 C", "uV"),
    ("noise", "noise_hold_uv", "Hold noise at 125 C", "uV"),
)
MODEL_SETTLING = (
    ("settle_up_model_ns", "Rising, model", "ns"),
    ("settle_up_ns", "Rising, transistors", "ns"),
    ("settle_down_model_ns", "Falling, model", "ns"),
    ("settle_down_ns", "Falling, transistors", "ns"),
    ("settle_error_pct", "Settling error", "%"),
    ("sfdr_db", "SFDR near Nyquist", "dB"),
)
MODEL_LOOP = (
    ("ugf_loop_mhz", "Crossover, transistors", "MHz"),
    ("ugf_model_mhz", "Crossover, model", "MHz"),
    ("crossover_error_pct", "Crossover error", "%"),
    ("pm_loop_deg", "Phase margin, transistors", "deg"),
    ("pm_model_deg", "Phase margin, model", "deg"),
    ("pm_error_deg", "Phase margin error", "deg"),
    ("fit_magnitude_db", "Fit error, magnitude", "dB"),
    ("fit_phase_deg", "Fit error, phase", "deg"),
)
SINE_FIGURES = (
    ("code", "Production code", ""),
    ("sfdr_db", "SFDR, transistors", "dB"),
    ("sfdr_model_db", "SFDR, model on the same record", "dB"),
    ("hold_window_ns", "Shortest hold window", "ns"),
)


class DatasheetError(Exception):
    pass


# CONFIGURATION


@dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    corners: list | None
    stretch: bool
    own: bool

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit(self):
        if self.low is not None and self.high is not None:
            text = f"{number(self.low)} to {number(self.high)}"
        elif self.low is not None:
            text = f"at least {number(self.low)}"
        elif self.high is not None:
            text = f"at most {number(self.high)}"
        else:
            raise DatasheetError(f"row {self.name} has no limit")
        return f"{text} (stretch)" if self.stretch else text


@dataclass
class Config:
    corners: dict               # name -> corner table, in the configuration's order
    rows: list
    drawn: list                 # cells simulated from their extraction


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def load_config(path, root=ROOT):
    """Corners, rows and drawn cells of a configuration and the files that it includes."""
    project = read_toml(path)
    includes = project.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    parts = [(read_toml(Path(root) / name), False) for name in includes] + [(project, True)]

    corners, rows, drawn = {}, [], []
    for data, own in parts:
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            if "figure" not in spec or "." not in spec["figure"]:
                raise DatasheetError(f"row {spec.get('name')} names no bench figure")
            rows.append(Row(spec["name"], spec["figure"], spec.get("about", ""), spec.get("unit", ""),
                            spec.get("min"), spec.get("max"), spec.get("corners"),
                            bool(spec.get("stretch", False)), own))
        drawn += [cell["name"] for cell in data.get("cell", []) if "layout" in cell]
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return Config(corners, rows, drawn)


# RUN FOLDER


@dataclass
class Run:
    folder: Path
    report: dict
    values: dict                # (row, corner) -> (value, netlist)
    qualifiers: dict = field(default_factory=dict)  # row -> what follows the corner in "where"

    @property
    def spec(self):
        return self.folder / "spec"


def finite(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: unreadable number {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: non-finite number {text!r}")
    return value


def load_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no {path}; run signoff run signoff/censettle.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict) \
            or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict, figures or checks")
    for name, value in report["figures"].items():
        finite(value, f"{path}: {name}")
    return report


def split_where(where):
    corner, _, rest = where.partition(" ")
    corner = corner.rstrip(",")
    return corner, rest.strip(" ,")


def load_values(folder, corners):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    values, qualifiers = {}, {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: header is not row,where,value,unit,netlist")
        for line, entry in enumerate(reader, start=2):
            if None in entry.values() or None in entry:
                raise DatasheetError(f"{path}:{line}: wrong number of fields")
            corner, qualifier = split_where(entry["where"])
            if corner not in corners:
                raise DatasheetError(f"{path}:{line}: unknown corner {corner!r}")
            key = (entry["row"], corner)
            if key in values:
                raise DatasheetError(f"{path}:{line}: {entry['row']} at {corner} twice")
            values[key] = (finite(entry["value"], f"{path}:{line}"), entry["netlist"])
            if qualifier:
                qualifiers[entry["row"]] = qualifier
    return values, qualifiers


def load_run(folder, config):
    folder = Path(folder)
    report = load_report(folder)
    values, qualifiers = load_values(folder, config.corners)
    run = Run(folder, report, values, qualifiers)
    check_worst(run, config)
    return run


def check_worst(run, config):
    """The report's figure of each row must be the worst of its values in values.csv."""
    for row in config.rows:
        figure = run.report["figures"].get(f"spec.{row.name}")
        found = [value for (name, _), (value, _) in run.values.items() if name == row.name]
        if figure is None and not found:
            continue
        if figure is None or not found:
            raise DatasheetError(f"row {row.name}: report.json and values.csv disagree on whether it ran")
        worst = ([min(found)] if row.low is not None else []) + ([max(found)] if row.high is not None else [])
        if not any(math.isclose(value, figure, rel_tol=1e-3, abs_tol=1e-12) for value in worst):
            raise DatasheetError(f"row {row.name}: worst of values.csv {worst} against report.json {figure:g}")


def read_figures(folder):
    """Figures that a bench printed in one run folder, as name -> value."""
    folder = Path(folder)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise DatasheetError(f"no bench log in {folder}")
    figures = {}
    for log in logs:
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match[1]] = finite(match[2], f"{log}: {match[1]}")
    return figures


def bench_folder(spec, bench, corner):
    """The run folder of a bench at a corner; a row taken at another temperature has a suffix."""
    exact = Path(spec) / bench / corner
    if exact.is_dir():
        return exact
    found = sorted((Path(spec) / bench).glob(f"{corner}_*"))
    return found[0] if len(found) == 1 else None


def bench_figures(spec, bench, corner):
    folder = bench_folder(spec, bench, corner)
    return read_figures(folder) if folder is not None else {}


# FORMATTING


def number(value, digits=4):
    if value is None:
        return ABSENT
    if not math.isfinite(value):
        raise DatasheetError(f"non-finite figure {value}")
    if abs(value) >= 1e29:
        return "never settled"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def with_unit(label, unit):
    return f"{label} ({unit})" if unit else label


def source_of(row, netlists, drawn):
    if row.bench == "model":
        return "model, parameters from block runs at the corner"
    if not netlists:
        return ABSENT
    if len(set(netlists)) != 1:
        raise DatasheetError(f"row {row.name} mixes netlists {sorted(set(netlists))}")
    netlist = netlists[0]
    if netlist == "configured":
        return "published macromodel, solver and ngspice"
    if netlist == "schematic":
        return f"schematic, {join(drawn)} extracted" if drawn else "schematic"
    if netlist == "extracted":
        return "extracted layout"
    raise DatasheetError(f"row {row.name}: unknown netlist {netlist!r}")


def join(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def status_of(run, row):
    items = run.report["checks"].get("spec", {}).get("items", [])
    for item in items:
        if item.get("name") == row.name:
            return {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status") or ABSENT)
    # stretch rows are reported as notes, not items
    for note in run.report["checks"].get("spec", {}).get("notes", []):
        match = re.match(rf"stretch row {re.escape(row.name)}, (met|missed)\b", note)
        if match:
            return f"{match.group(1)} (stretch)"
    return ABSENT


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for entry in [header] + rows:
        for index, cell in enumerate(entry):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}" if cell != "" else
                         f"   {'*' if index == 0 else ' '} -")
    return "\n".join(lines) + "\n"


# TABLES


@dataclass
class Source:
    commit: str
    command: str

    def text(self):
        return f"``{self.command}`` at {self.commit}" if self.commit else f"``{self.command}``, commit not recorded"


def row_cells(run, config, row):
    covered = row.corners or list(config.corners)
    cells, netlists = [], []
    for corner in config.corners:
        if corner not in covered:
            cells.append("")
            continue
        entry = run.values.get((row.name, corner))
        cells.append(number(entry[0]) if entry else ABSENT)
        if entry:
            netlists.append(entry[1])
    return cells, netlists


def rows_table(run, config, source):
    header = ["Row", "Limit", "Unit"] + list(config.corners) + ["Status", "Source", "Run"]
    table = []
    for row in config.rows:
        cells, netlists = row_cells(run, config, row)
        label = f"``{row.name}``{' (own row)' if row.own else ''}: {row.about}"
        if row.name in run.qualifiers:
            label += f" ({run.qualifiers[row.name]})"
        table.append([label, row.limit(), row.unit] + cells
                     + [status_of(run, row), source_of(row, netlists, config.drawn), source.commit or "not recorded"])
    return list_table(f"Rows, {source.text()}", header, table)


def corner_table(title, spec, corners, bench, figures):
    """One table row a figure, one column a corner; a figure absent at a corner says so."""
    printed = {corner: bench_figures(spec, bench, corner) for corner in corners}
    table = []
    for name, label, unit in figures:
        table.append([with_unit(label, unit)] + [number(printed[corner].get(name)) for corner in corners])
    return list_table(title, ["Figure"] + list(corners), table)


def figures_table(run, config, source):
    corners = list(config.corners)
    printed = {(bench, corner): bench_figures(run.spec, bench, corner)
               for bench in {entry[0] for entry in CORNER_FIGURES} for corner in corners}
    table = []
    for bench, name, label, unit in CORNER_FIGURES:
        table.append([with_unit(label, unit), f"``{bench}``"]
                     + [number(printed[(bench, corner)].get(name)) for corner in corners])
    return list_table(f"Bench figures that are not rows, {source.text()}", ["Figure", "Bench"] + corners, table)


def sine_table(folder, source):
    title = f"Transistor SFDR check, ``sine``, {source.text()}"
    if folder is None or not Path(folder).is_dir():
        return list_table("Transistor SFDR check, ``sine``", ["Figure", "Result"],
                          [["SFDR of a held sine on transistors", NOT_RUN]])
    found = sorted(Path(folder).glob("**/sine/*/command.log"))
    if not found:
        raise DatasheetError(f"{folder}: no sine run")
    corners = [path.parent.name for path in found]
    spec = found[0].parent.parent.parent
    return corner_table(title, spec, corners, "sine", SINE_FIGURES)


def read_mismatch(path):
    """The dies of a mismatch run, read by the bench's own reader."""
    try:
        return mismatch_bench.read_csv(path)
    except ValueError as error:
        raise DatasheetError(str(error)) from None


def mismatch_table(folder, source):
    title = "Mismatch at the frozen code, ``mismatch``"
    if folder is None or not (Path(folder) / "mismatch.csv").is_file():
        if folder is not None and Path(folder).exists():
            raise DatasheetError(f"{folder}: no mismatch.csv")
        return list_table(title, ["Figure", "Result"], [["Settling and INL over fixed seeds", NOT_RUN]])
    dies = read_mismatch(Path(folder) / "mismatch.csv")
    ran = [die for die in dies if not die.failure]
    table = [["Seeds", str(len(dies))],
             ["Seeds that failed to run", str(len(dies) - len(ran))],
             ["Seeds that miss a row", str(mismatch_bench.counts(ran, mismatch_bench.row_limits())["misses"])],
             ["Frozen codes", ", ".join(str(code) for code in sorted({int(die.code) for die in ran}))
              or ABSENT]]
    for name, label in (("settle_margin_ns", "Settling margin (ns)"), ("inl_mv", "INL (mV)")):
        found = [getattr(die, name) for die in ran]
        spread = f"{number(min(found))} to {number(max(found))}, mean {number(float(np.mean(found)))}" \
            if found else ABSENT
        table.append([label, spread])
    return list_table(f"{title}, {source.text()}", ["Figure", "Result"], table)


def results_rst(run_folder, commit, command, config_path=CONFIG, sine=None, sine_source=None,
                mismatch=None, mismatch_source=None, root=ROOT):
    config = load_config(config_path, root)
    run = load_run(run_folder, config)
    source = Source(commit, command)
    sine_source = sine_source or Source("", "make sine")
    mismatch_source = mismatch_source or Source("", "make mismatch")
    parts = [
        f".. Generated by doc/datasheet.py from the run folder {shown(run_folder, root)}; do not edit.",
        "",
        f".. |run| replace:: {source.text()}",
        "",
        f"Verdict of the run: {run.report['verdict']}.",
        "",
        rows_table(run, config, source),
        figures_table(run, config, source),
        corner_table(f"Model against the transistors at code 8, {source.text()}", run.spec,
                     list(config.corners), "model", MODEL_SETTLING),
        corner_table(f"Model's hold loop fitted to the transistors' loop gain, {source.text()}", run.spec,
                     list(config.corners), "model", MODEL_LOOP),
        sine_table(sine, sine_source),
        mismatch_table(mismatch, mismatch_source),
    ]
    return "\n".join(parts)


def shown(path, root=ROOT):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(Path(root).resolve()))
    except ValueError:
        parts = path.parts
        return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(path)


# PLOTS


def frozen_code(spec, corner):
    code = bench_figures(spec, "trim", corner).get("code")
    if code is None:
        return None
    if not (spec / "trim" / corner / f"corner_code{int(code)}").is_dir():
        raise DatasheetError(f"no corner run at the frozen code {int(code)} at {corner}")
    return int(code)


def rising_step(folder, vdd):
    run = analyse(read_table(folder / "step.txt"), vdd, ROOT)
    response = run.responses["up"]
    keep = (response.time >= response.t_start) & (response.time <= response.t_end)
    time = (response.time[keep] - response.t_start) * 1e9
    return time, (response.voltage[keep] - response.final) * 1e3, run.settling["up"] * 1e9


def absent_panel(axis, title):
    axis.text(0.5, 0.5, ABSENT, ha="center", va="center", fontsize=8, transform=axis.transAxes)
    axis.set_title(title, fontsize=8)
    axis.set_xticks([])
    axis.set_yticks([])


def plot_steps(pyplot, spec, config, out):
    corners = list(config.corners)
    figure, axes = pyplot.subplots(1, len(corners), figsize=(11, 2.6), dpi=80, sharey=True)
    for axis, corner in zip(axes, corners):
        code = frozen_code(spec, corner)
        if code is None:
            absent_panel(axis, corner)
            continue
        for number_, label in ((code, "trimmed"), (MID_CODE, "mid")):
            if label == "mid" and code == MID_CODE:
                continue
            time, error, settling = rising_step(spec / "trim" / corner / f"corner_code{number_}",
                                                config.corners[corner]["vdd"])
            settled = f"{settling:.1f} ns" if np.isfinite(settling) else "not settled"
            axis.plot(time, error, linewidth=1, label=f"code {number_} ({label}), {settled}")
        for bound in (BAND, -BAND):
            axis.axhline(bound * 1e3, color="grey", linewidth=0.6, linestyle="--")
        axis.set_ylim(-5, 5)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("time in hold (ns)", fontsize=8)
        axis.legend(fontsize=6, loc="lower right")
    axes[0].set_ylabel("vout - final value (mV)", fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def plot_trim(pyplot, spec, run, config, out):
    corners = list(config.corners)
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=80)
    for index, corner in enumerate(corners):
        code = frozen_code(spec, corner)
        margin = run.values.get(("settling", corner))
        if code is None:
            axis.text(index, 1, ABSENT, ha="center", fontsize=6, rotation=90)
            continue
        axis.bar(index, code, color="tab:blue", width=0.5)
        axis.text(index, code + 0.3, f"{margin[0]:.1f} ns" if margin else ABSENT, ha="center", fontsize=7)
    axis.set_xticks(range(len(corners)), corners, fontsize=8)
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
        raise DatasheetError(f"{folder}: INL curve disagrees with the bench's measure")
    return levels, deviation * 1e3


def plot_inl(pyplot, spec, config, out):
    figure, axis = pyplot.subplots(figsize=(5, 2.8), dpi=80)
    limit = next(row.high for row in config.rows if row.name == "inl")
    for corner in config.corners:
        folders = sorted((spec / "inl" / corner).glob("inl_code*"))
        if len(folders) > 1:
            raise DatasheetError(f"expected one INL run at {corner}, found {len(folders)}")
        if not folders:
            continue
        levels, deviation = inl_curve(folders[0], config.corners[corner]["vdd"])
        axis.plot(levels, deviation, marker=".", linewidth=1,
                  label=f"{corner}, {folders[0].name[4:].replace('_', ' ')}")
    for bound in (limit, -limit):
        axis.axhline(bound, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("input level (V)", fontsize=8)
    axis.set_ylabel("INL (mV)", fontsize=8)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)


def stage_terms(folder):
    power = {stage: 0.0 for stage in STAGES}
    path = folder / "terms.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    with path.open() as handle:
        for entry in csv.DictReader(handle):
            if entry["stage"] not in power:
                raise DatasheetError(f"{folder}: unknown stage {entry['stage']}")
            power[entry["stage"]] += finite(entry["track_uv"], path) ** 2 + finite(entry["hold_uv"], path) ** 2
    return {stage: float(np.sqrt(value)) for stage, value in power.items()}


def plot_noise(pyplot, spec, config, out):
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=80)
    positions = np.arange(len(STAGES))
    totals = {corner: bench_figures(spec, "noise", corner).get("noise_uv") for corner in config.corners}
    ran = [corner for corner, total in totals.items() if total is not None]
    if not ran:
        absent_panel(axis, "Noise terms at 125 C")
    else:
        shown_corners = ["tt"] if "tt" in ran else []
        worst = max(ran, key=lambda corner: totals[corner])
        shown_corners += [worst] if worst not in shown_corners else []
        for offset, corner in zip((-0.2, 0.2), shown_corners):
            folder = bench_folder(spec, "noise", corner)
            terms = stage_terms(folder)
            weight = bench_figures(spec, "noise", corner).get("x_weight")
            label = f"{corner}, 125 C, k {number(weight)}, total {number(totals[corner])} uV"
            axis.barh(positions + offset, [terms[stage] for stage in STAGES], height=0.4, label=label)
        axis.set_yticks(positions, [stage.replace("_", " ") for stage in STAGES], fontsize=8)
        axis.invert_yaxis()
        axis.set_xlabel("output noise, track and hold (uV rms)", fontsize=8)
        axis.set_xlim(0, 1.8 * axis.get_xlim()[1])
        axis.legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)


def plot_sfdr(pyplot, spec, config, out):
    corners = list(config.corners)
    figure, axis = pyplot.subplots(figsize=(5, 2.4), dpi=80)
    values = [bench_figures(spec, "model", corner).get("sfdr_db") for corner in corners]
    for index, value in enumerate(values):
        if value is None:
            axis.text(index, 5, ABSENT, ha="center", fontsize=6, rotation=90)
        else:
            axis.bar(index, value, color="tab:blue", width=0.5)
            axis.text(index, value + 1, f"{value:.1f}", ha="center", fontsize=7)
    for row in config.rows:
        if row.figure == "model.sfdr_db" and row.low is not None:
            axis.axhline(row.low, color="grey", linewidth=0.6, linestyle=":" if row.stretch else "--")
    axis.set_xticks(range(len(corners)), corners, fontsize=8)
    axis.set_ylim(0, 100)
    axis.set_ylabel("SFDR (dB)", fontsize=8)
    axis.set_title("Model SFDR near Nyquist at code 8", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def paired_panel(axis, corners, printed, pairs, title, unit):
    """Bars of transistor and model figures side by side; what the run lacks is left out."""
    drawn = False
    width = 0.8 / len(pairs)
    for index, (name, label) in enumerate(pairs):
        xs = [position for position, corner in enumerate(corners) if name in printed[corner]]
        ys = [printed[corner][name] for corner in corners if name in printed[corner]]
        if xs:
            axis.bar(np.array(xs) + (index - (len(pairs) - 1) / 2) * width, ys, width=width, label=label)
            drawn = True
    if not drawn:
        absent_panel(axis, title)
        return
    axis.set_xticks(range(len(corners)), corners, fontsize=7, rotation=30)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.set_ylim(0, 1.5 * axis.get_ylim()[1])
    for position, corner in enumerate(corners):
        if not any(name in printed[corner] for name, _ in pairs):
            axis.text(position, 0.05 * axis.get_ylim()[1], ABSENT, ha="center", fontsize=6, rotation=90)
    axis.set_title(title, fontsize=8)
    axis.set_ylabel(unit, fontsize=8)
    axis.legend(fontsize=6, ncol=2, loc="upper left")


def plot_model(pyplot, spec, config, out):
    corners = list(config.corners)
    printed = {corner: bench_figures(spec, "model", corner) for corner in corners}
    figure, axes = pyplot.subplots(1, 3, figsize=(11, 2.8), dpi=80)
    paired_panel(axes[0], corners, printed,
                 (("settle_up_ns", "rising, transistors"), ("settle_up_model_ns", "rising, model"),
                  ("settle_down_ns", "falling, transistors"), ("settle_down_model_ns", "falling, model")),
                 "0.1% settling at code 8", "ns")
    paired_panel(axes[1], corners, printed,
                 (("ugf_loop_mhz", "transistors"), ("ugf_model_mhz", "model")), "Hold loop crossover", "MHz")
    paired_panel(axes[2], corners, printed,
                 (("pm_loop_deg", "transistors"), ("pm_model_deg", "model")), "Hold loop phase margin", "deg")
    figure.tight_layout()
    figure.savefig(out)


def plot_spectrum(pyplot, spec, config, out):
    corner = next(iter(next(row.corners for row in config.rows if row.name == "sfdr")))
    path = spec / "model" / corner / "spectrum.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if not np.all(np.isfinite(data)):
        raise DatasheetError(f"{path}: non-finite values")
    figure, axis = pyplot.subplots(figsize=(5, 2.6), dpi=80)
    axis.plot(data[:, 0] / 1e6, data[:, 1], linewidth=0.6)
    axis.set_xlabel("frequency (MHz)", fontsize=8)
    axis.set_ylabel("dBFS", fontsize=8)
    axis.set_ylim(-140, 5)
    axis.set_title(f"Model, {corner}: held samples at 10 MS/s", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def plots(run_folder, out, config_path=CONFIG):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    config = load_config(config_path)
    run = load_run(run_folder, config)
    spec = run.spec
    plot_steps(pyplot, spec, config, out / "step.png")
    plot_trim(pyplot, spec, run, config, out / "trim.png")
    plot_inl(pyplot, spec, config, out / "inl.png")
    plot_noise(pyplot, spec, config, out / "noise.png")
    plot_sfdr(pyplot, spec, config, out / "sfdr.png")
    plot_model(pyplot, spec, config, out / "model.png")
    plot_spectrum(pyplot, spec, config, out / "spectrum.png")
    pyplot.close("all")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build/signoff/censettle"),
                        help="folder of a signoff run, with report.json and spec/")
    parser.add_argument("--commit", required=True, help="commit that the run was made on")
    parser.add_argument("--command", default="signoff run signoff/censettle.toml")
    parser.add_argument("--sine", help="folder of make sine")
    parser.add_argument("--sine-commit", default="")
    parser.add_argument("--mismatch", help="folder of make mismatch, with mismatch.csv")
    parser.add_argument("--mismatch-commit", default="")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--no-plots", action="store_true")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        parser.error(f"--commit {args.commit!r} is not a commit hash")

    out = Path(args.out)
    try:
        text = results_rst(args.run, args.commit, args.command, sine=args.sine,
                           sine_source=Source(args.sine_commit, "make sine"),
                           mismatch=args.mismatch, mismatch_source=Source(args.mismatch_commit, "make mismatch"))
        if not args.no_plots:
            plots(Path(args.run), out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (out / "results.rst").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
