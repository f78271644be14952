"""Rerun of the step and inl testbenches at tt with another tolerance or maximum step.

Each bench is run once through signoff with its own settings, then its deck (the
same header, cells and stimulus) is run again with reltol or the maximum time step
changed, and the same post-processing prints the figures of both runs.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from censettle.stimulus import PERIOD

ROOT = Path(__file__).resolve().parent.parent
# inl signs off as a command bench (trim search, then the sequence), so its deck
# version at code 8 is taken from the crossings configuration, on the schematic
CONFIGS = {"step": "signoff/censettle.toml", "inl": "benches/crossings.toml"}
CORNER = "tt"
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
    config = CONFIGS.get(bench)
    if config is None:
        raise ValueError(f"no configuration for bench {bench}")
    subprocess.run(["signoff", "sim", config, bench, "--corner", CORNER], cwd=ROOT, check=False,
                   capture_output=True, text=True)
    folder = ROOT / f"build/signoff/{Path(config).stem}.sim.{bench}/spec/{bench}/{CORNER}"
    if not (folder / "run.sp").is_file() or not (folder / "post.log").is_file():
        raise RuntimeError(f"signoff left no run of {bench} in {folder}")
    return folder


def retune(deck, reltol=None, maxstep=None):
    text = deck
    if reltol is not None:
        text, count = re.subn(r"(?m)^(\.options .*?)reltol=\S+", rf"\g<1>reltol={reltol}", text)
        if count != 1:
            raise ValueError("deck has no single .options line with reltol")
    if maxstep is not None:
        text, count = re.subn(r"(?m)^(\.tran \S+ \S+ \S+ )\S+$", rf"\g<1>{maxstep}", text)
        if count != 1:
            raise ValueError("deck has no single .tran line with a maximum step")
    # one thread, as signoff's own start-up file sets it
    text, count = re.subn(r"(?m)^\.control$", ".control\nset num_threads=1", text)
    if count != 1:
        raise ValueError("deck has no single .control line")
    return text


def rerun(bench, source, out, reltol, maxstep):
    folder = out / bench
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(source, folder)
    (folder / "run.sp").write_text(retune((folder / "run.sp").read_text(), reltol, maxstep))
    # signoff's start-up file (compatibility mode, model checks) goes beside the rerun
    start_up = source.parents[2] / "spice/.spiceinit"
    if not start_up.is_file():
        raise RuntimeError(f"signoff left no start-up file {start_up}")
    shutil.copy(start_up, folder / ".spiceinit")
    # wait4 gives this child's own CPU time while other reruns go on beside it
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = (folder / "run.log").read_text()
    if process.returncode != 0 or re.search(r"(?m)^\s*(Error|.*[Aa]borted|.*[Tt]imestep too small)", output):
        raise RuntimeError(f"ngspice failed on the retuned {bench} deck, see {folder / 'run.log'}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_CORNER=CORNER)
    post = subprocess.run([sys.executable, "-m", f"censettle.benches.{bench}"], cwd=ROOT,
                          capture_output=True, text=True, env=environment)
    if post.returncode != 0:
        raise RuntimeError(f"post of the retuned {bench} run failed: {post.stderr.strip()[-300:]}")
    return figures(post.stdout), cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/tolerance"))
    parser.add_argument("--benches", nargs="+", default=["step", "inl"])
    parser.add_argument("--reltol", help="reltol of the rerun, for example 1e-6")
    parser.add_argument("--maxstep", nargs="+", default=[None],
                        help="maximum time steps of the reruns, for example 50p 100p")
    args = parser.parse_args()
    if args.reltol is None and args.maxstep == [None]:
        parser.error("give --reltol, --maxstep or both")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for bench in args.benches:
        cpu = child_cpu()
        source = signoff_run(bench)
        cpu = child_cpu() - cpu
        loose = figures((source / "post.log").read_text())
        count = periods((source / "run.sp").read_text())
        print(f"{bench} at {CORNER}: {count:.0f} clock periods, CPU {cpu / count:.1f} s a period through signoff")
        with ThreadPoolExecutor(max_workers=len(args.maxstep)) as pool:
            runs = [pool.submit(rerun, bench, source, out / (maxstep or "reltol"), args.reltol, maxstep)
                    for maxstep in args.maxstep]
            results = [run.result() for run in runs]
        for maxstep, (changed, changed_cpu) in zip(args.maxstep, results):
            change = " ".join(f"{name} {value}" for name, value in (("reltol", args.reltol), ("maxstep", maxstep))
                              if value is not None)
            print(f"  at {change}: {changed_cpu / count:.1f} s a period")
            for name in sorted(loose):
                if name in changed:
                    print(f"    {name:22s} {loose[name]:12.5g} {changed[name]:12.5g}  "
                          f"moved {changed[name] - loose[name]:+.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
