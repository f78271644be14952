import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from censettle import deck, measure, solver, stimulus
from censettle.benches.op import read_values
from censettle.benches.step import BAND, analyse
from censettle.benches.trim import Bench
from censettle.model import (FITTED, Amplifier, HoldStart, Kick, Reference, Slew, StaticTransfer, Switch,
                             fit_loop, hold_derivative, hold_start, hold_step, ktc_samples,
                             magnitude_error_db, phase_error_deg, rk4, settle_error_pct, sfdr_db, track)
from censettle.waves import column, read_table, report

CODE = 8
LEVELS = (0.5, 0.9, 1.3)
HOLD_DECK = deck.ROOT / "benches/model/hold.sp"
SWITCH_DECK = deck.ROOT / "benches/model/switch.sp"
KICK_DECK = deck.ROOT / "benches/model/kick.sp"
KICK_FRACTIONS = 41
STEP_DECK = deck.ROOT / "benches/step.sp"
OTA = deck.ROOT / "cells/ota.sp"
PROBE_FREQUENCY = 10e6  # of the hold deck's loop figures

# SPECTRUM
RATE = 10e6
RECORD = 4096
SIGNAL_BIN = 2003       # prime, 4.89 MHz
MIDDLE, AMPLITUDE = 0.9, 0.4
KTC_SEED = 1
# The record's holds are integrated at 20 ps; at tt the SFDR moved by less than 1e-9 dB
# against the 5 ps of the single steps, at a quarter of the time.
RECORD_STEP = 20e-12

# STEPS
# One full-scale step each way after the start-up, each read against its own
# stretched hold, as the step bench reads them.
STEPS = {
    "up": ([0.5, 0.5, 1.3, 1.3], (3,)),
    "down": ([1.3, 1.3, 0.5, 0.5], (3,)),
}
STEP_PAIRS = ((2, 3),)

# AMPLIFIER PROBES
# Copies of the amplifier's devices at its own node voltages, read for their small-
# signal figures only. The controlled sources draw nothing from the macro, and the
# copies stay valid on the extracted amplifier, whose devices are renumbered.
DEVICES = ("xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "xm7")
NODES = {"n1": "xdut.n1", "vinp": "vcm", "vinn": "xdut.x", "tail": "xdut.xota.tail",
         "d2": "xdut.xota.d2", "s3": "xdut.xota.s3", "s4": "xdut.xota.s4", "s6": "xdut.xota.s6",
         "vout": "xdut.amp", "vbp5": "xdut.vbp5", "vbp7": "xdut.vbp7",
         "vdd": "vdd"}
DEVICE_FIGURES = ("gm", "gmbs", "gds", "cgg", "cdd", "capbd", "css", "capbs", "id")
NODE_FIGURES = {"n1": "xdut.n1", "nz": "xdut.nz", "amp": "xdut.amp", "x": "xdut.x", "vcm": "vcm",
                "s3": "xdut.xota.s3", "s4": "xdut.xota.s4", "s6": "xdut.xota.s6"}
FIT_BAND = 2            # the fit is judged up to this multiple of the transistors' crossover
# and made up to this one: at ss and -40 C near mid-supply the transistors' phase falls
# 20 to 40 degrees further above it, from a pole that the model does not carry, where the
# loop gain is already more than 14 dB below unity
FIT_LIMIT = 5
MIM = "sky130_fd_pr__cap_mim_m3_1"
CAPACITOR_GROUPS = ("own", "sampling", "converter")


# NETLIST READING


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}[match.group(2)]
    return float(match.group(1)) * scale


def subcircuit(text, name):
    """Element lines of one subcircuit, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?$(.*?)^\.ends\b", joined)
    if not match:
        raise ValueError(f"no subcircuit {name}")
    return [line.strip() for line in match.group(1).splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def mim_instances(lines, nets):
    """Parameters of the MIM capacitors between exactly the two nets given."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == MIM and {fields[1], fields[2]} == set(nets):
            found.append(" ".join(field for field in fields[4:] if "=" in field))
    return found


def wire_capacitance(lines, net):
    """Sum of the plain capacitors on a net, taken as grounded."""
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields[0][0] in "cC" and len(fields) >= 4 and net in fields[1:3]:
            total += spice_number(fields[3])
    return total


def device_lines(cell_text, names=DEVICES):
    lines = {line.split()[0]: line.split() for line in subcircuit(cell_text, "ota")}
    missing = [name for name in names if name not in lines]
    if missing:
        raise ValueError("ota lacks " + ", ".join(missing))
    return {name: lines[name] for name in names}


# HOLD DECK


def hold_top():
    """The top level with the amplifier broken from vout and Cc's current probed."""
    text = deck.top_level(loop_break=True)
    swaps = [("rhold_level x vout 1e9\n", ""),
             ("xccomp nz amp ccomp\n", "vcc_probe nz nz_probe dc 0\nxccomp nz_probe amp ccomp\n")]
    for old, new in swaps:
        if old not in text:
            raise ValueError(f"loop-broken top level lacks {old.strip()!r}")
        text = text.replace(old, new)
    return text


def probes(netlist_text):
    devices = device_lines(OTA.read_text())
    lines = ["* DEVICE COPIES"]
    for net, node in NODES.items():
        lines.append(f"ecopy_{net} copy_{net} 0 {node} 0 1")
    for name, fields in devices.items():
        nets = ["0" if net == "vss" else f"copy_{net}" for net in fields[1:5]]
        lines.append(f"xcopy_{name} {' '.join(nets)} {' '.join(fields[5:])}")

    # Test-only sources, each driving copies of one group of MIM capacitors.
    fixture = [line for line in deck.FIXTURE.read_text().splitlines() if line and line[0] != "*"]
    groups = {
        "own": mim_instances(subcircuit(netlist_text, "ota"), ("vout", "vss")),
        "sampling": mim_instances(subcircuit(netlist_text, "sampler"), ("x", "b")),
        "converter": mim_instances(fixture, ("adc_top", "0")),
    }
    lines.append("* MIM COPIES")
    for group, instances in groups.items():
        if not instances:
            raise ValueError(f"no MIM capacitors found for {group}")
        lines.append(f"vmim_{group} mim_{group} 0 dc 0 ac 1")
        lines += [f"xmim_{group}{index} mim_{group} 0 {MIM} {parameters}"
                  for index, parameters in enumerate(instances)]
    return "\n".join(lines)


def control_lines():
    operating = []
    names = []
    for name, node in NODE_FIGURES.items():
        operating.append(f"  let {name}_v = v({node})")
        names.append(f"{name}_v")
    models = device_lines(OTA.read_text())
    for name, fields in models.items():
        device = name[1:]
        for figure in DEVICE_FIGURES:
            operating.append(f"  let {device}_{figure} = @m.xcopy_{name}.m{fields[5]}[{figure}]")
            names.append(f"{device}_{figure}")
    operating.append(f"  print {' '.join(names)} > hold_$level")
    capacitors = [f"  let mim_{group}_f = abs(imag(i(vmim_{group}))) / omega" for group in CAPACITOR_GROUPS]
    loop_names = ["beta", "load_f", "rz_ohm", "cc_f", "vcm_x_re", "vcm_x_im"]
    loop_names += [f"mim_{group}_f" for group in CAPACITOR_GROUPS]
    capacitors.append(f"  print {' '.join(loop_names)} >> hold_$level")
    return "\n".join(operating), "\n".join(capacitors), names + ["dc_gain"] + loop_names


def hold_deck(header, netlist, top):
    netlist_text = Path(netlist).read_text()
    title, body = HOLD_DECK.read_text().split("\n", 1)
    operating, capacitors, _ = control_lines()
    for marker, text in (("$PROBES", probes(netlist_text)), ("$OPERATING_POINT", operating),
                         ("$CAPACITORS", capacitors)):
        if marker not in body:
            raise ValueError(f"hold deck lacks {marker}")
        body = body.replace(marker, text)
    body = body.replace(".param code=8", f".param code={CODE}").replace("$ROOT", str(deck.ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n.include {deck.WIRES}\n.include {top}\n{body}"


def fixture_resistor(name):
    """A source resistance of the bench fixture, ohm."""
    for line in deck.FIXTURE.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            return spice_number(fields[3])
    raise ValueError(f"fixture has no {name}")


@dataclass
class Point:
    """Model parameters at one held level, with the figures that they came from."""
    level: float
    amplifier: Amplifier
    slew: Slew
    reference: Reference
    values: dict
    figures: dict
    start: Amplifier = None     # the devices' estimate that the fit began from
    loop: tuple = None  # (frequency, loop gain) of the transistors


def degenerated(values, device, source):
    """Transconductance and output conductance of a device over its source resistor."""
    resistor = values[f"{source}_v"] / values[f"{device}_id"]
    if resistor <= 0:
        raise ValueError(f"{device} source resistor reads {resistor} ohm")
    factor = 1 + (values[f"{device}_gm"] + values[f"{device}_gmbs"] + values[f"{device}_gds"]) * resistor
    return values[f"{device}_gm"] / factor, values[f"{device}_gds"] / factor


def point(values, wires):
    """Parameters of the three-pole one-zero model at one held level."""
    for name in ("m1_gm", "m2_gm", "m6_gm", "m1_gds", "m7_gds", "dc_gain", "rz_ohm", "cc_f", "load_f"):
        if values[name] <= 0:
            raise ValueError(f"{name} reads {values[name]}, not a positive figure")
    gm1 = (values["m1_gm"] + values["m2_gm"]) / 2
    _, gds4 = degenerated(values, "m4", "s4")
    gm2, gds6 = degenerated(values, "m6", "s6")
    r2 = 1 / (gds6 + values["m7_gds"])
    # R1 is taken from the gain measured at the pins; the devices' own sum is printed beside it
    r1 = values["dc_gain"] / (gm1 * gm2 * r2)
    c1 = (values["m6_cgg"] + values["m1_cdd"] + values["m1_capbd"] + values["m4_cdd"]
          + values["m4_capbd"] + wires["n1"])
    c2 = (values["m6_cdd"] + values["m6_capbd"] + values["m7_cdd"] + values["m7_capbd"]
          + values["mim_own_f"] + wires["out"])

    # mirror: the diode's node over its degenerated conductance, the zero at twice the pole
    gm3, _ = degenerated(values, "m3", "s3")
    diode_node = (values["m3_cgg"] + values["m4_cgg"] + values["m2_cdd"] + values["m2_capbd"]
                  + values["m3_capbd"])
    lag = diode_node / gm3

    # tail: the pair's sources and M5's drain over the pair's transconductance
    tail_node = sum(abs(values[f"{device}_{figure}"]) for device in ("m1", "m2")
                    for figure in ("css", "capbs")) + values["m5_cdd"] + values["m5_capbd"]
    tail = tail_node / (values["m1_gm"] + values["m2_gm"])

    amplifier = Amplifier(gm1=gm1, r1=r1, c1=c1, gm2=gm2, r2=r2, c2=c2, rz=values["rz_ohm"],
                          cc=values["cc_f"], beta=values["beta"], load=values["load_f"],
                          mirror_lag=lag, mirror_lead=lag / 2, tail=tail)
    mirror_resistor = values["s3_v"] / values["m3_id"]
    slew = Slew(tail=abs(values["m1_id"]) + abs(values["m2_id"]), output=abs(values["m7_id"]),
                degeneration=values["s6_v"] / values["m6_id"],
                mirror_degeneration=values["m3_gm"] * mirror_resistor)
    reference = Reference.from_ratio(complex(values["vcm_x_re"], values["vcm_x_im"]), PROBE_FREQUENCY,
                                     fixture_resistor("rvcm"))
    figures = {"r1_devices": 1 / (values["m1_gds"] + gds4)}
    return Point(values["amp_v"], amplifier, slew, reference, values, figures)


def wire_loads(netlist):
    text = Path(netlist).read_text()
    wires = subcircuit(deck.WIRES.read_text(), "censettle_wires")
    ota = subcircuit(text, "ota")
    n1 = (wire_capacitance(ota, "n1") + wire_capacitance(subcircuit(text, "rtrim"), "a")
          + wire_capacitance(wires, "n1"))
    return {"n1": n1, "out": wire_capacitance(ota, "vout")}


def read_loop(folder, level):
    """The transistors' hold-loop gain at one level, from the two runs of Tian's probe."""
    runs = [Bench.ac_pair(Path(folder) / f"loop_{run}_{level}") for run in ("v", "i")]
    if not np.array_equal(runs[0][0], runs[1][0]):
        raise ValueError(f"the two loop runs at {level} V are at different frequencies")
    return runs[0][0], measure.tian_loop_gain(runs[0][1:], runs[1][1:])


def fitted(item, frequency, gain):
    """The point with its amplifier fitted to the transistors' loop gain."""
    crossover, _ = measure.phase_margin(frequency, gain)
    amplifier = fit_loop(item.amplifier, item.reference, frequency, gain, limit=FIT_LIMIT * crossover)
    return replace(item, amplifier=amplifier, start=item.amplifier, loop=(frequency, gain))


def loop_agreement(item, band=FIT_BAND):
    """Crossover and phase margin of the transistors and of the fitted model, and the
    model's worst magnitude and phase error up to band times the crossover."""
    frequency, gain = item.loop
    model = item.amplifier.loop_gain(frequency) * item.reference.factor(frequency)
    crossover, margin = measure.phase_margin(frequency, gain)
    model_crossover, model_margin = measure.phase_margin(frequency, model)
    inside = frequency <= band * crossover
    return {"ugf_loop_mhz": crossover / 1e6, "pm_loop_deg": margin,
            "ugf_model_mhz": model_crossover / 1e6, "pm_model_deg": model_margin,
            "crossover_error_pct": (model_crossover / crossover - 1) * 100,
            "pm_error_deg": model_margin - margin,
            "fit_magnitude_db": float(np.max(np.abs(magnitude_error_db(model[inside], gain[inside])))),
            "fit_phase_deg": float(np.max(np.abs(phase_error_deg(model[inside], gain[inside]))))}


def read_hold(folder, netlist):
    _, _, names = control_lines()
    wires = wire_loads(netlist)
    points = [point(read_values(Path(folder) / f"hold_{level}", names), wires) for level in LEVELS]
    points = [fitted(item, *read_loop(folder, level)) for item, level in zip(points, LEVELS)]
    table = read_table(Path(folder) / "static.txt")
    output = column(table, "v(vout)")
    static = StaticTransfer(output, column(table, "v(xdut.x)") - column(table, "v(vcm)"))
    return points, static


def read_switch(folder):
    """S1 and the sampler's capacitances from the switch deck, with the wires on vin and b."""
    resistance = read_table(Path(folder) / "switch.txt")
    capacitance = read_table(Path(folder) / "capacitance.txt")
    level = column(resistance, "v(level)")
    if not np.allclose(column(capacitance, "swept"), level, rtol=0, atol=1e-6):
        raise ValueError("the capacitance and resistance sweeps are at different levels")
    wires = subcircuit(deck.WIRES.read_text(), "censettle_wires")
    return Switch(level, column(resistance, "resistance"),
                  column(capacitance, "input") + wire_capacitance(wires, "vin"),
                  column(capacitance, "plate") + wire_capacitance(wires, "b"))


def read_gate_drive(folder, switch):
    """S1's bootstrapped gate above the level at each level of the switch sweep, V."""
    table = read_table(Path(folder) / "gate.txt")
    if not np.allclose(column(table, "v(level)"), switch.level, rtol=0, atol=1e-6):
        raise ValueError("the gate drive and the switch sweep are at different levels")
    drive = column(table, "drive")
    if np.any(drive <= 0):
        raise ValueError("S1's gate sits below the level in track")
    return drive


def read_kick(folder, vdd):
    """Gap, X's move across it and the bottom plate's move at its end, a kick a level."""
    kicks = []
    for level in LEVELS:
        table = read_table(Path(folder) / f"kick_{level}")
        time = column(table, "time")
        opened = measure.falling_edges(time, column(table, "v(xdut.phi1e)"), vdd / 2)
        closed = measure.rising_edges(time, column(table, "v(xdut.phi2)"), vdd / 2)
        if len(opened) != 1 or len(closed) != 1 or closed[0] <= opened[0]:
            raise ValueError(f"kick at {level} V: {len(opened)} phi1e falls, {len(closed)} phi2 rises, "
                             "not one each in order")
        moments = np.linspace(opened[0], closed[0], KICK_FRACTIONS)
        x = measure.sample_at(time, column(table, "v(xdut.x)"), moments)
        plate = measure.sample_at(time, column(table, "v(xdut.b)"), np.array([opened[0], closed[0]]))
        kicks.append(Kick(gap=closed[0] - opened[0], x=x - x[0], plate=plate[1] - plate[0]))
    return kicks


# THE MODEL AT THE CORNER


class Corner:
    def __init__(self, points, static, switch, temperature, kicks=None):
        self.points = points
        self.kicks = kicks
        self.static = static
        self.switch = switch
        self.temperature = temperature
        self.levels = np.array([item.level for item in points])
        if np.any(np.diff(self.levels) <= 0):
            raise ValueError(f"held levels {self.levels} do not rise")
        middle = points[len(points) // 2]
        self.beta = float(middle.amplifier.beta)
        self.vcm = middle.values["vcm_v"]
        self.sampling = middle.values["mim_sampling_f"]
        self.converter = middle.values["mim_converter_f"]
        self.track_level = self.vcm + float(static.at(self.vcm))

        # Bottom plate as the hold loop sees it, for the report only: what the loop load
        # holds beyond the converter and Cs in series with X. Track reads the sweep.
        series = self.sampling * (1 - self.beta)
        plate = float(middle.amplifier.load) - self.converter - series
        if plate < -0.1 * self.sampling:
            raise ValueError(f"the loop load leaves {plate * 1e12:.2f} pF for the bottom plate")
        self.bottom = self.sampling + max(plate, 0.0)

    def amplifier(self, level):
        stacked = {name: np.array([getattr(item.amplifier, name) for item in self.points])
                   for name in ("gm1", "r1", "c1", "gm2", "r2", "c2", "rz", "cc", "beta", "load",
                                "mirror_lag", "mirror_lead", "tail")}
        return Amplifier(**stacked).at(self.levels, level)

    def slew(self, level):
        return Slew(**{name: np.interp(level, self.levels, [getattr(item.slew, name) for item in self.points])
                       for name in ("tail", "output", "degeneration", "mirror_degeneration")})

    def reference(self, level):
        return Reference(**{name: np.interp(level, self.levels, [getattr(item.reference, name)
                                                                 for item in self.points])
                            for name in ("coupling", "capacitance", "resistance")})

    def kick(self, level):
        if self.kicks is None:
            return None
        level = np.asarray(level, dtype=float)
        x = np.stack([np.interp(level, LEVELS, [item.x[column] for item in self.kicks])
                      for column in range(KICK_FRACTIONS)], axis=-1)
        return Kick(gap=np.interp(level, LEVELS, [item.gap for item in self.kicks]), x=x,
                    plate=np.interp(level, LEVELS, [item.plate for item in self.kicks]))

    def start(self, sampled, previous):
        final = self.static.held(sampled, self.track_level, self.beta)
        return HoldStart(sampled=sampled, previous=previous, track=self.track_level, final=final,
                         c_converter=self.converter)

    def step(self, sampled, previous_sampled, duration):
        previous = self.static.held(previous_sampled, self.track_level, self.beta)
        start = self.start(sampled, previous)
        time, voltage = hold_step(self.amplifier(start.final), self.slew(start.final),
                                  self.reference(start.final), start, duration, kick=self.kick(sampled))
        return time, voltage, start.final

    def record(self, hold, count=RECORD, signal_bin=SIGNAL_BIN, rate=RATE, settle=True):
        """Held values of a coherent sine record near Nyquist."""
        frequency = signal_bin * rate / count
        times = np.arange(count) / rate

        def signal(t):
            return MIDDLE + AMPLITUDE * np.sin(2 * np.pi * frequency * t)

        sampled = track(self.switch, fixture_resistor("rinput"), signal, times)
        sampled = sampled + ktc_samples(self.temperature, self.sampling, count, KTC_SEED)
        final = self.static.held(sampled, self.track_level, self.beta)
        if not settle:
            return final
        start = HoldStart(sampled=sampled, previous=np.roll(final, 1), track=self.track_level,
                          final=final, c_converter=self.converter)
        amplifier, slew, reference = self.amplifier(final), self.slew(final), self.reference(final)
        state = hold_start(amplifier, slew, reference, start, self.kick(sampled), RECORD_STEP)
        end = rk4(lambda _, state: hold_derivative(amplifier, slew, reference, state), state, hold,
                  step=RECORD_STEP, keep=False)
        return final + end[2]


# TRANSISTOR STEPS


def transistor_step(folder, header, netlist, vdd, direction):
    folder = Path(folder) / f"step_{direction}"
    folder.mkdir(exist_ok=True)
    levels, stretched = STEPS[direction]
    samples = stimulus.schedule(levels, stretched)
    stimulus.write(folder / "stimulus.sp", f"model {direction} step clock and input", samples)
    stimulus.write_schedule(folder / "schedule.csv", samples)
    deck.run(deck.step_deck(header, netlist, CODE, folder / "stimulus.sp"), folder, "step")
    table = read_table(folder / "step.txt")
    run = analyse(table, vdd, folder, "schedule.csv", STEP_PAIRS)
    return run, levels


def run_deck(text, folder, name):
    folder.mkdir(exist_ok=True)
    deck.run(text, folder, name)
    return folder


def run_hold(folder, header, netlist):
    folder.mkdir(exist_ok=True)
    top = folder / "censettle_hold.sp"
    top.write_text(hold_top())
    return run_deck(hold_deck(header, netlist, top), folder, "hold")


# REPORT


def report_model(corner):
    agreement = [loop_agreement(item) for item in corner.points]
    for item, figures in zip(corner.points, agreement):
        amplifier, tag = item.amplifier, f"{item.level:.1f}".replace(".", "v")
        report(f"gm1_ms_{tag}", amplifier.gm1 * 1e3)
        report(f"r1_kohm_{tag}", amplifier.r1 / 1e3)
        report(f"r1_devices_kohm_{tag}", item.figures["r1_devices"] / 1e3)
        report(f"c1_pf_{tag}", amplifier.c1 * 1e12)
        report(f"gm2_ms_{tag}", amplifier.gm2 * 1e3)
        report(f"r2_kohm_{tag}", amplifier.r2 / 1e3)
        report(f"c2_pf_{tag}", amplifier.c2 * 1e12)
        report(f"load_pf_{tag}", amplifier.load * 1e12)
        report(f"rz_ohm_{tag}", amplifier.rz)
        report(f"cc_pf_{tag}", amplifier.cc * 1e12)
        report(f"beta_{tag}", amplifier.beta)
        report(f"tail_ua_{tag}", item.slew.tail * 1e6)
        report(f"output_ua_{tag}", item.slew.output * 1e6)
        report(f"dc_gain_{tag}", amplifier.dc_gain)
        poles = amplifier.poles()
        report(f"pole1_khz_{tag}", abs(poles[0]) / (2 * np.pi) / 1e3)
        for number, pole in enumerate(poles[1:], start=2):
            report(f"pole{number}_mhz_{tag}", abs(pole) / (2 * np.pi) / 1e6)
        report(f"zero_mhz_{tag}", amplifier.zero() / (2 * np.pi) / 1e6)
        report(f"mirror_pole_mhz_{tag}", 1 / amplifier.mirror_lag / (2 * np.pi) / 1e6)
        report(f"mirror_zero_mhz_{tag}", 1 / amplifier.mirror_lead / (2 * np.pi) / 1e6)
        report(f"tail_pole_mhz_{tag}", 1 / amplifier.tail / (2 * np.pi) / 1e6)
        for name in FITTED:
            report(f"fit_{name}_ratio_{tag}", getattr(amplifier, name) / getattr(item.start, name))
        reference = item.reference
        report(f"vcm_coupling_pf_{tag}", reference.coupling * 1e12)
        report(f"vcm_pf_{tag}", reference.capacitance * 1e12)
        for name, value in figures.items():
            report(f"{name}_{tag}", value)
    for level, kick in zip(LEVELS, corner.kicks):
        tag = f"{level:.1f}".replace(".", "v")
        report(f"gap_ns_{tag}", kick.gap * 1e9)
        report(f"kick_x_mv_{tag}", kick.x[-1] * 1e3)
        report(f"kick_plate_mv_{tag}", kick.plate * 1e3)
    report_agreement(agreement)
    report("m6_source_ohm", corner.points[1].slew.degeneration)
    report("mirror_degeneration", corner.points[1].slew.mirror_degeneration)
    report("slew_rising_v_per_us", min(item.slew.tail / item.amplifier.cc for item in corner.points) / 1e6)
    report("cs_pf", corner.sampling * 1e12)
    report("bottom_plate_pf", corner.bottom * 1e12)
    report("converter_pf", corner.converter * 1e12)
    report("s1_change_ohm", corner.switch.change)
    report("s1_max_ohm", float(corner.switch.resistance.max()))
    for level in LEVELS:
        tag = f"{level:.1f}".replace(".", "v")
        report(f"vin_pf_{tag}", float(corner.switch.input_at(level)) * 1e12)
        report(f"plate_pf_{tag}", float(corner.switch.plate_at(level)) * 1e12)


def report_agreement(figures):
    """The middle level's loop figures, and the worst error of the fitted loop over the
    levels, from loop_agreement at each level in order."""
    middle = figures[len(figures) // 2]
    for name in ("ugf_loop_mhz", "pm_loop_deg", "ugf_model_mhz", "pm_model_deg"):
        report(name, middle[name])
    for name in ("crossover_error_pct", "pm_error_deg", "fit_magnitude_db", "fit_phase_deg"):
        report(name, max((item[name] for item in figures), key=abs))


def write_spectrum(path, record, rate=RATE):
    """One-sided spectrum of the held record in dB against full scale, for the datasheet."""
    power = np.abs(np.fft.rfft(record - np.mean(record))) ** 2
    full_scale = (AMPLITUDE * record.size / 2) ** 2
    level = 10 * np.log10(np.maximum(power / full_scale, 1e-30))
    frequency = np.arange(power.size) * rate / record.size
    rows = ["frequency_hz,dbfs"] + [f"{f:.6g},{db:.3f}" for f, db in zip(frequency, level)]
    path.write_text("\n".join(rows) + "\n")


def solver_loop(amplifier, reference=None):
    """The fitted hold loop as the solver takes it: the mirror and the tail node as gm1's
    own factor, and with a reference the kick on vcm as beta's."""
    names = ("gm1", "r1", "c1", "gm2", "r2", "c2", "rz", "cc", "beta")
    first = tuple(tuple(float(value) for value in part) for part in amplifier.first_stage())
    feedback = ((1.0,), (1.0,))
    if reference is not None:
        resistance = float(reference.resistance)
        feedback = ((1.0, resistance * float(reference.capacitance - reference.coupling)),
                    (1.0, resistance * float(reference.capacitance)))
    return solver.Amplifier(**{name: float(getattr(amplifier, name)) for name in names},
                            c_load=float(amplifier.load), first_stage=first, feedback=feedback)


def report_sizing(amplifier, reference, band=BAND / (2 * AMPLITUDE)):
    """The solver's two-pole and decompressed sizings of the fitted amplifier at 0.1%, small signal.

    The sizings are of the amplifier's own loop. The kick on vcm is a slow doublet of
    the reference pin, which Rz and Cc cannot place, and with it in the loop no sizing
    puts both extrema on the bounds; the design's settling is printed with it and without.
    """
    report("settle_design_small_ns", solver.settle(solver_loop(amplifier, reference), band) * 1e9)
    loop = solver_loop(amplifier)
    report("settle_design_amplifier_ns", solver.settle(loop, band) * 1e9)
    rz, cc = solver.two_pole_sizing(loop, band)
    report("rz_twopole_ohm", rz)
    report("cc_twopole_pf", cc * 1e12)
    report("settle_twopole_small_ns", solver.settle(loop.sized(rz, cc), band) * 1e9)
    try:
        sizing = solver.decompressed_sizing(loop, band)
    except solver.SizingError as error:
        print(f"solver: {error}")
        return
    report("rz_solver_ohm", sizing.rz)
    report("cc_solver_pf", sizing.cc * 1e12)
    report("settle_solver_small_ns", sizing.settling * 1e9)


def main():
    env = deck.environment()
    folder = Path(env["SIGNOFF_DIR"])
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    vdd, temperature = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])

    # Two ngspice runs at once, one thread each: the block runs, then the two steps.
    with ThreadPoolExecutor(max_workers=2) as pool:
        hold_run = pool.submit(run_hold, folder / "hold", header, netlist)
        switch_run = pool.submit(run_deck, deck.bench_deck(SWITCH_DECK, header, netlist),
                                 folder / "switch", "switch")
        kick_run = pool.submit(run_deck, deck.bench_deck(KICK_DECK, header, netlist), folder / "kick", "kick")
        steps = {direction: pool.submit(transistor_step, folder, header, netlist, vdd, direction)
                 for direction in STEPS}
        points, static = read_hold(hold_run.result(), netlist)
        switch = read_switch(switch_run.result())
        drive = read_gate_drive(switch_run.result(), switch)
        corner = Corner(points, static, switch, temperature, read_kick(kick_run.result(), vdd))
        report_model(corner)
        report("s1_min_ohm", float(switch.resistance.min()))
        report("s1_drive_min_v", float(drive.min()))
        report("s1_drive_max_v", float(drive.max()))

        model_settling, transistor_settling, windows = {}, {}, []
        for direction, future in steps.items():
            run, levels = future.result()
            response = run.responses["up"]
            duration = response.t_end - response.t_start
            windows.append(duration)
            time, voltage, final = corner.step(levels[2], levels[1], duration)
            model_settling[direction] = measure.last_exit(time, voltage, final, BAND, 0.0, duration)
            transistor_settling[direction] = run.settling["up"]
            report(f"settle_{direction}_model_ns", model_settling[direction] * 1e9)
            report(f"settle_{direction}_ns", transistor_settling[direction] * 1e9)
            report(f"final_{direction}_model_mv", (final - levels[2]) * 1e3)
            report(f"final_{direction}_mv", (response.final - levels[2]) * 1e3)
            report(f"left_{direction}_model_mv", (voltage[-1] - final) * 1e3)
            left = measure.sample_at(response.time, response.voltage, response.t_end) - response.final
            report(f"left_{direction}_mv", left * 1e3)

    report("settle_error_pct", settle_error_pct(model_settling, transistor_settling))
    hold = min(windows)
    report("hold_window_ns", hold * 1e9)
    report("sfdr_track_db", sfdr_db(corner.record(hold, settle=False), SIGNAL_BIN))
    record = corner.record(hold)
    report("sfdr_db", sfdr_db(record, SIGNAL_BIN))
    write_spectrum(folder / "spectrum.csv", record)
    report_sizing(corner.amplifier(MIDDLE), corner.reference(MIDDLE))
    return 0


if __name__ == "__main__":
    sys.exit(main())
