"""Decks that the Python command benches write around the top level."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "netlist/censettle.sp"
WIRES = ROOT / "netlist/wires.sp"
FIXTURE = ROOT / "benches/fixture.sp"
NGSPICE_SECONDS = 1800


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def retarget_header(text, temp=None, vdd=None):
    """The corner's header at another temperature or supply, for the production trim."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise ValueError("header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise ValueError("header has no single .param vdd line")
    return text


def top_level(loop_break=False):
    """The top level; with loop_break the amplifier output (ota and ccomp) is split
    from the rest of vout by a Tian probe, and X gets a DC path to vout.

    The path is 1 Gohm, not 1 Tohm: the off S4 leaks about 0.6 pA out of X, which
    across 1 Tohm would park the held output near 1.2 V, a level set by leakage that
    moves with corner. 1 Gohm with Cs is a pole at 80 Hz, far below the sweep."""
    text = TOP.read_text()
    if not loop_break:
        return text
    replacements = [
        (r"(?m)^(xota \S+ \S+ )vout( )", r"\1amp\2"),
        (r"(?m)^(xccomp \S+ )vout( ccomp)$", r"\1amp\2"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text)
        if count != 1:
            raise ValueError(f"top level does not match {pattern!r}")
    probe = ("vbreak amp vout dc 0 ac {tian_v}\n"
             "ibreak 0 amp dc 0 ac {tian_i}\n"
             "rhold_level x vout 1e9\n")
    text = text.replace(".ends censettle", probe + ".ends censettle")
    return text


def with_code(text, code):
    """A deck's text, written at code 8, at another code."""
    old = ".param code=8"
    if text.count(old) != 1:
        raise ValueError(f"deck does not hold exactly one {old}")
    return text.replace(old, f".param code={int(code)}")


def bench_deck(path, header, netlist, code=None, root=ROOT):
    """A bench deck with the corner's header and the cells' netlist after its title."""
    title, body = Path(path).read_text().split("\n", 1)
    if code is not None:
        body = with_code(body, code)
    body = body.replace("$ROOT", str(root))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def step_deck(header, netlist, code, stimulus, top=None):
    """benches/step.sp at another code and stimulus, and optionally another top level."""
    title, body = (ROOT / "benches/step.sp").read_text().split("\n", 1)
    swaps = [(".param code=8", f".param code={code}"),
             ("$ROOT/benches/stimulus/step.sp", str(stimulus))]
    if top is not None:
        swaps.append((".include $ROOT/netlist/censettle.sp", f".include {top}"))
    for old, new in swaps:
        if old not in body:
            raise ValueError(f"step deck lacks {old}")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(deck_text, folder, name):
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=NGSPICE_SECONDS)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    fatal = re.search(r"(?m)^\s*(Error|ERROR|.*[Aa]borted|.*[Ss]ingular matrix|.*[Tt]imestep too small).*$",
                      result.stdout + result.stderr)
    if result.returncode != 0 or fatal:
        raise RuntimeError(f"ngspice failed on {deck}: {fatal.group(0) if fatal else result.returncode}")
    return folder
