"""Rerun of the step and inl testbenches at tt with reltol 1e-6.

Each bench is run once through signoff at its own tolerance, then its deck (the
same header, cells and stimulus) is run again with reltol tightened to 1e-6, and
the same post-processing prints the figures of both runs.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

from censettle.stimulus import PERIOD

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/censettle.toml"
CORNER = "tt"
TIGHT = "1e-6"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def figures(text):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise RuntimeError("no figures printed")
    return found


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def periods(deck):
    match = re.search(r"(?m)^\.param tstop=([0-9.]+)n", deck)
    if not match:
        raise ValueError("deck has no .param tstop")
    return float(match.group(1)) * 1e-9 / PERIOD


def signoff_run(bench):
    subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", CORNER], cwd=ROOT, check=False,
                   capture_output=True, text=True)
    folder = ROOT / f"build/signoff/censettle.sim.{bench}/spec/{bench}/{CORNER}"
    if not (folder / "run.sp").is_file() or not (folder / "post.log").is_file():
        raise RuntimeError(f"signoff left no run of {bench} in {folder}")
    return folder


def tighten(deck):
    text, count = re.subn(r"(?m)^(\.options .*?)reltol=\S+", rf"\1reltol={TIGHT}", deck)
    if count != 1:
        raise ValueError("deck has no single .options line with reltol")
    # one thread, as signoff's own start-up file sets it
    text, count = re.subn(r"(?m)^\.control$", ".control\nset num_threads=1", text)
    if count != 1:
        raise ValueError("deck has no single .control line")
    return text


def rerun(bench, source, out):
    folder = out / bench
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    (folder / "run.sp").write_text(tighten((folder / "run.sp").read_text()))
    cpu = child_cpu()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    cpu = child_cpu() - cpu
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"(?m)^\s*(Error|.*[Aa]borted|.*[Tt]imestep too small)", result.stdout):
        raise RuntimeError(f"ngspice failed on the tight {bench} deck, see {folder / 'run.log'}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_CORNER=CORNER)
    post = subprocess.run([sys.executable, "-m", f"censettle.benches.{bench}"], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    if post.returncode != 0:
        raise RuntimeError(f"post of the tight {bench} run failed: {post.stderr.strip()[-300:]}")
    return figures(post.stdout), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tolerance"))
    parser.add_argument("--benches", nargs="+", default=["step", "inl"])
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for bench in args.benches:
        cpu = child_cpu()
        source = signoff_run(bench)
        cpu = child_cpu() - cpu
        loose = figures((source / "post.log").read_text())
        tight, tight_cpu = rerun(bench, source, out)
        count = periods((source / "run.sp").read_text())
        print(f"{bench} at {CORNER}: {count:.0f} clock periods, CPU {cpu / count:.1f} s a period "
              f"through signoff, {tight_cpu / count:.1f} s a period at reltol {TIGHT}")
        for name in sorted(loose):
            if name in tight:
                print(f"  {name:22s} {loose[name]:12.5g} {tight[name]:12.5g}  moved {tight[name] - loose[name]:+.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
