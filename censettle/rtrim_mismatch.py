"""rtrim resistance against code over fixed seeds of the kit's mismatch."""

import re
from pathlib import Path

import numpy as np

from censettle import deck
from censettle.waves import report

CODES_DECK = deck.ROOT / "benches/cells/rtrim_codes.sp"
SEEDS = range(1, 21)
CODES = 16


def mismatch_header(text, seed):
    """The corner's header with device mismatch on and its seed fixed.

    The seed goes in as `.option seed`, because `set rndseed` in a start-up file did not
    repeat its draw in ngspice 45 with this kit."""
    text, count = re.subn(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
    if count != 1:
        raise ValueError("header has no single MC_MM_SWITCH parameter")
    text, count = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\S+.*$", f".option seed={seed}", text)
    if count != 1:
        raise ValueError("header has no single seed option")
    return text


def codes_deck(header, netlist):
    title, body = CODES_DECK.read_text().split("\n", 1)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def read_resistances(log):
    values = {int(code): float(value) for code, value in
              re.findall(r"(?m)^r(\d+)_ohm = ([-+0-9.eE]+)\s*$", log)}
    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise ValueError(f"log lacks the resistance at codes {missing}")
    resistance = np.array([values[code] for code in range(CODES)])
    if not np.all(np.isfinite(resistance)) or np.any(resistance <= 0):
        raise ValueError("resistance not finite and positive at every code")
    return resistance


def steps_pct(resistance):
    resistance = np.asarray(resistance, dtype=float)
    if resistance.shape != (CODES,):
        raise ValueError(f"expected {CODES} resistances, got {resistance.shape}")
    return 100 * (resistance[1:] / resistance[:-1] - 1)


def summary(laws):
    """Worst steps and the spread of code 8 over the seeds, from a seed-by-code array."""
    laws = np.asarray(laws, dtype=float)
    if laws.ndim != 2 or len(laws) < 2:
        raise ValueError("need the laws of at least two seeds")
    steps = np.array([steps_pct(law) for law in laws])
    seed_index, code = np.unravel_index(np.argmin(steps), steps.shape)
    mid = laws[:, 8]
    return {"step_min_pct": steps.min(), "step_max_pct": steps.max(),
            "worst_seed_index": seed_index, "worst_step_code": code + 1,
            "r8_sigma_pct": 100 * np.std(mid, ddof=1) / np.mean(mid)}


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header_text = Path(env["SIGNOFF_HEADER"]).read_text()

    laws = []
    for seed in SEEDS:
        seed_folder = folder / f"seed{seed}"
        seed_folder.mkdir(exist_ok=True)
        header = seed_folder / "header.sp"
        header.write_text(mismatch_header(header_text, seed))
        deck.run(codes_deck(header, env["SIGNOFF_NETLIST"]), seed_folder, "codes")
        laws.append(read_resistances((seed_folder / "codes.log").read_text()))

    figures = summary(laws)
    report("seeds", len(laws))
    report("step_min_pct", figures["step_min_pct"])
    report("step_max_pct", figures["step_max_pct"])
    report("worst_seed", list(SEEDS)[figures["worst_seed_index"]])
    report("worst_step_code", figures["worst_step_code"])
    report("r8_sigma_pct", figures["r8_sigma_pct"])


if __name__ == "__main__":
    main()
