import argparse
import math
import pathlib
import types

import gdstk

# DEVICE TABLE
# Sizes as in cells/*.sp: w is the total width and nf the finger count of the drawing.
CCOMP = {
    "plate": dict(w=27.98, l=27.98),
    "plates": 5,
}

RTRIM = {
    "unit": dict(w=1.41, l=4.48),                      # res_high_po unit of every branch
    "strings": {                                        # units in series, one entry a string in parallel
        "f": (1, 2, 4), "3": (1,), "2": (2,), "1": (4,), "0": (8,),
    },
    "switch_n": {                                       # nfet_01v8_lvt, l 0.15
        "f": dict(w=42, nf=14), "3": dict(w=24, nf=8), "2": dict(w=12, nf=4),
        "1": dict(w=6, nf=2), "0": dict(w=3, nf=1),
    },
    "switch_p": {                                       # pfet_01v8, l 0.15
        "f": dict(w=21, nf=14), "3": dict(w=12, nf=8), "2": dict(w=6, nf=4),
        "1": dict(w=3, nf=2), "0": dict(w=1.5, nf=1),
    },
    "inverter_n": dict(w=0.5, nf=1),                    # nfet_01v8, l 0.15
    "inverter_p": dict(w=1, nf=1),                      # pfet_01v8, l 0.15
    "switch_l": 0.15,
}

OTA = {
    "xm1": dict(model="pfet_01v8_lvt", w=1200, l=0.8, nf=80),  # input pair
    "xm2": dict(model="pfet_01v8_lvt", w=1200, l=0.8, nf=80),
    "xm3": dict(model="nfet_01v8_lvt", w=200, l=1, nf=10),      # mirror
    "xm4": dict(model="nfet_01v8_lvt", w=200, l=1, nf=10),
    "xr3": dict(w=5.73, l=12),                                  # mirror degeneration
    "xr4": dict(w=5.73, l=12),
    "xm5": dict(model="pfet_01v8", w=489, l=1, nf=24),          # tail
    "xm6": dict(model="nfet_01v8", w=422.4, l=0.8, nf=16),      # second stage; 26.4 um fingers keep contacts on grid
    "xrs6_0": dict(w=5.73, l=2.74),                             # second-stage degeneration
    "xrs6_1": dict(w=5.73, l=2.74),
    "xrs6_2": dict(w=5.73, l=2.74),
    "xrs6_3": dict(w=5.73, l=2.74),
    "xm7": dict(model="pfet_01v8", w=1089, l=1, nf=45),          # second-stage load
    "xcl0": dict(w=24.7, l=24.7),                               # output load, MIM on vss
    "xcl1": dict(w=24.7, l=24.7),
    "xcl2": dict(w=24.7, l=24.7),
    "xcl3": dict(w=24.7, l=24.7),
}
MIRROR_ORDER = "ABBAABBAAB|BAABBAABBA"                          # A xm3, B xm4, one finger each
PAIR_ROWS = ("ABBA", "BAAB", "ABBA", "BAAB")                    # A xm1, B xm2, two fingers each
DEGENERATION = {"xr3": "s3", "xr4": "s4", "xrs6_0": "s6", "xrs6_1": "s6", "xrs6_2": "s6", "xrs6_3": "s6"}

# LAYERS
GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "rpm": (86, 20), "lvtn": (125, 44), "boundary": (235, 4),
}
LABELS = {"met2": (69, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

MODELS = {
    "nfet_01v8": dict(implant="nsdm", lvt=False, well=False),
    "nfet_01v8_lvt": dict(implant="nsdm", lvt=True, well=False),
    "pfet_01v8": dict(implant="psdm", lvt=False, well=True),
    "pfet_01v8_lvt": dict(implant="psdm", lvt=True, well=True),
}

SD = 0.29        # contacted source or drain
DRAIN = 1.2      # width of M7's vout columns
SPARSE = 1.36    # contact pitch on a wide column
BAR = 0.35       # diffusion to gate bar
BUS = 0.48       # metal-2 strap width
LINE = 0.4       # metal-3 line width
PAD = 0.6        # diffusion edge to gate pad centre
SPINE = 3.0      # metal-4 spine over a MIM plate


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    number, datatype = PINS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    rows = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            box(cell, layer, x, y, x + size, y + size)


# VIA STACK
def via(cell, x, y, bottom="met1", top="met3"):
    order = ["li", "met1", "met2", "met3", "met4"]
    cut = {"li": ("mcon", 0.17, 0.32), "met1": ("via1", 0.15, 0.32),
           "met2": ("via2", 0.2, LINE), "met3": ("via3", 0.2, 0.5)}
    x, y = snap(x), snap(y)
    for lower, upper in zip(order[order.index(bottom):order.index(top)], order[order.index(bottom) + 1:]):
        name, size, pad = cut[lower]
        box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        below = {"li": 0.17, "met1": 0.32, "met2": 0.37, "met3": 0.38}[lower]
        box(cell, lower, x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        box(cell, upper, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def hline(cell, y, x0, x1, layer="met2", width=BUS):
    box(cell, layer, min(x0, x1) - 0.25, y - width / 2, max(x0, x1) + 0.25, y + width / 2)


def vline(cell, x, y0, y1, layer="met3", width=LINE):
    box(cell, layer, x - width / 2, min(y0, y1) - 0.25, x + width / 2, max(y0, y1) + 0.25)


def jog(cell, x0, y0, x1, y1):
    """Metal-3 from (x0, y0) to height y1, metal-2 across to x1."""
    vline(cell, x0, y0, y1)
    via(cell, x0, y1, "met2", "met3")
    hline(cell, y1, x0, x1)


def riser(cell, x, ys):
    """Metal-3 line at x with a landing on the metal-2 at every y in ys."""
    for y in ys:
        via(cell, x, y, "met2", "met3")
    vline(cell, x, min(ys), max(ys))


# MOS FINGER ROW
def mos(cell, model, x0, y0, w, l, nets, gates, sides, wide=None):
    """One diffusion with len(gates) fingers; nets are the source and drain columns.

    A gate net sits on a poly bar above ("top") or below ("bottom") the diffusion. A gate
    given as None is a dummy tied to the outer column next to it. With wide, a (net,
    width) pair, the columns of that net are drawn that wide.

    A wide column holds its contacts and metal back from the gates to cut their fringe
    capacitance. Its contacts sit on separate local-interconnect pads at the SPARSE pitch,
    joined by a minimum-width metal-1 line, because a full-length local-interconnect strip
    couples more to the gates than that line does.
    """
    kind = MODELS[model]
    count = len(gates)
    widths = [wide[1] if wide and net == wide[0] else SD for net in nets]
    edges = [x0 + sum(widths[:index]) + index * l for index in range(len(nets) + 1)]
    x1 = edges[-1] - l
    y1 = y0 + w
    row = types.SimpleNamespace(model=model, x0=x0, y0=y0, x1=x1, y1=y1)
    row.columns = [(edge + width / 2, net) for edge, width, net in zip(edges, widths, nets)]
    row.pads = {}

    # diffusion and implants
    box(cell, "diff", x0, y0, x1, y1)
    box(cell, kind["implant"], x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind["lvt"]:
        box(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if kind["well"]:
        box(cell, "nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)

    # source and drain columns
    contacts = max(1, int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first = y0 + (w - (contacts - 1) * 0.34 - 0.17) / 2
    pads = max(1, int((w - 0.12 - 0.17) / SPARSE + 1e-6) + 1)
    lowest = y0 + (w - (pads - 1) * SPARSE - 0.17) / 2
    for (x, _), width in zip(row.columns, widths):
        if width != SD:
            for index in range(pads):
                y = lowest + index * SPARSE
                box(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
                box(cell, "li", x - 0.085, y - 0.085, x + 0.085, y + 0.255)
                box(cell, "mcon", x - 0.085, y, x + 0.085, y + 0.17)
                box(cell, "met1", x - 0.115, y - 0.06, x + 0.115, y + 0.23)
            box(cell, "met1", x - 0.07, y0, x + 0.07, y1)
            continue
        for index in range(contacts):
            y = first + index * 0.34
            box(cell, "licon", x - 0.085, y, x + 0.085, y + 0.17)
        box(cell, "li", x - 0.085, min(y0, first - 0.08), x + 0.085, max(y1, first + (contacts - 1) * 0.34 + 0.25))
        cuts(cell, "mcon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.19, 0.07)
        box(cell, "met1", x - 0.13, y0, x + 0.13, y1)

    # gates
    half = max(l / 2, 0.135)
    levels = {"top": (y1 + BAR, y1 + BAR + 0.37), "bottom": (y0 - BAR - 0.37, y0 - BAR)}
    fingers = [edge - l / 2 for edge in edges[1:count + 1]]
    for index, (centre, net) in enumerate(zip(fingers, gates)):
        if net is None:
            side = "bottom" if index == 0 else "top"
        else:
            side = sides[net]
        low, high = levels[side]
        if side == "top":
            box(cell, "poly", centre - l / 2, y0 - 0.13, centre + l / 2, high)
        else:
            box(cell, "poly", centre - l / 2, low, centre + l / 2, y1 + 0.13)
        box(cell, "licon", centre - 0.085, low + 0.1, centre + 0.085, low + 0.27)
        if net is None:
            column, _ = row.columns[0] if index == 0 else row.columns[-1]
            box(cell, "poly", centre - half, low, centre + half, high)
            box(cell, "li", min(column - 0.085, centre - 0.165), low + 0.1, max(column + 0.085, centre + 0.165), low + 0.27)
            box(cell, "li", column - 0.085, min(low + 0.1, y0), column + 0.085, max(low + 0.27, y1))
    for side, (low, high) in levels.items():
        real = [net for net in gates if net is not None and sides[net] == side]
        dummy = [index for index, net in enumerate(gates) if net is None and (index == 0) == (side == "bottom")]
        if real or dummy:
            box(cell, "npc", x0 - 0.05, low, x1 + 0.05, high)
        for net in sorted({net for net in gates if net is not None and sides[net] == side}):
            centres = [centre for centre, name in zip(fingers, gates) if name == net]
            box(cell, "poly", centres[0] - half, low, centres[-1] + half, high)
            pad = x0 - PAD if side == "top" else x1 + PAD
            box(cell, "li", min(pad, centres[0]) - 0.165, low + 0.1, max(pad, centres[-1]) + 0.165, low + 0.27)
            middle = low + 0.185
            box(cell, "mcon", pad - 0.085, middle - 0.085, pad + 0.085, middle + 0.085)
            box(cell, "met1", pad - 0.16, middle - 0.16, pad + 0.16, middle + 0.16)
            row.pads[net] = (pad, middle)
    return row


def strap(cell, row, net, y, reach=(), rail=False):
    """Metal-2 strap at height y on every column of net, reaching out to the x in reach.

    With rail, the columns only run on in metal 1 to a tap rail at y.
    """
    xs = [x for x, name in row.columns if name == net]
    for x in xs:
        if y > row.y1:
            box(cell, "met1", x - 0.13, row.y1 - 0.1, x + 0.13, y + 0.16)
        else:
            box(cell, "met1", x - 0.13, y - 0.16, x + 0.13, row.y0 + 0.1)
        if not rail:
            box(cell, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    xs = xs + list(reach)
    if not rail:
        hline(cell, y, min(xs), max(xs))
    return xs


# TAP ROW
def tap(cell, kind, x0, x1, y):
    """Substrate ("ptap") or well ("ntap") tap centred at height y, with a metal-1 rail."""
    box(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    box(cell, "psdm" if kind == "ptap" else "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts(cell, "licon", x0, y - 0.205, x1, y + 0.205, 0.17, 0.17, 0.12)
    box(cell, "li", x0, y - 0.085, x1, y + 0.085)
    cuts(cell, "mcon", x0, y - 0.085, x1, y + 0.085, 0.17, 0.19, 0.06)
    box(cell, "met1", x0, y - 0.16, x1, y + 0.16)


def tap_column(cell, kind, x, y0, y1):
    box(cell, "tap", x - 0.205, y0, x + 0.205, y1)
    box(cell, "psdm" if kind == "ptap" else "nsdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    cuts(cell, "licon", x - 0.205, y0, x + 0.205, y1, 0.17, 0.17, 0.12)
    box(cell, "li", x - 0.085, y0, x + 0.085, y1)
    cuts(cell, "mcon", x - 0.085, y0, x + 0.085, y1, 0.17, 0.19, 0.06)
    box(cell, "met1", x - 0.16, y0, x + 0.16, y1)


def tap_strip(cell, x0, x1, y):
    """Well tap in local interconnect only, so metal-1 columns may cross it; tied at its ends.

    Its contacts stop short of the ends, where a tap column with contacts of its own may cross.
    """
    box(cell, "tap", x0, y - 0.205, x1, y + 0.205)
    box(cell, "nsdm", x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    cuts(cell, "licon", x0 + 0.35, y - 0.205, x1 - 0.35, y + 0.205, 0.17, 0.17, 0.12)
    box(cell, "li", x0, y - 0.085, x1, y + 0.085)


# RES_HIGH_PO UNIT
def resistor(cell, x, y0, w, l):
    """Unit with its body centred on x; returns the bottom and top head centres."""
    head = 2.08
    y1 = y0 + l + 2 * head
    box(cell, "poly", x - w / 2, y0, x + w / 2, y1)
    box(cell, "polyres", x - w / 2, y0 + head, x + w / 2, y1 - head)
    box(cell, "npc", x - w / 2 - 0.095, y0 - 0.095, x + w / 2 + 0.095, y1 + 0.095)
    heads = []
    for bottom in (True, False):
        if bottom:
            slot, li, metal = (y0 + 0.08, y0 + 2.08), (y0, y0 + 2.16), (y0 + 0.03, y0 + 2.135)
        else:
            slot, li, metal = (y1 - 2.08, y1 - 0.08), (y1 - 2.16, y1), (y1 - 2.135, y1 - 0.03)
        for side in (-1, 1):
            centre = x + side * (w / 2 - 0.35)
            box(cell, "licon", centre - 0.095, slot[0], centre + 0.095, slot[1])
        box(cell, "li", x - w / 2, li[0], x + w / 2, li[1])
        cuts(cell, "mcon", x - w / 2, li[0], x + w / 2, li[1], 0.17, 0.19, 0.08)
        box(cell, "met1", x - w / 2 + 0.05, metal[0], x + w / 2 - 0.05, metal[1])
        heads.append((x, snap((metal[0] + metal[1]) / 2)))
    return heads


# MIM PLATE
def mim(cell, x0, y0, w, l, spine="x"):
    """Plate whose top is reached by one metal-4 spine along x or y through its middle.

    Magic counts metal 4 over the plate as overlap to metal 3 (84 aF/um2) on top of the
    kit's own MIM area, so the top plate is contacted by a spine instead of a full sheet.
    """
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    if spine == "x":
        middle = y0 + l / 2
        edges = (x0 + 0.195, middle - SPINE / 2, x0 + w - 0.195, middle + SPINE / 2)
    else:
        middle = x0 + w / 2
        edges = (middle - SPINE / 2, y0 + 0.195, middle + SPINE / 2, y0 + l - 0.195)
    box(cell, "met4", *edges)
    cuts(cell, "via3", edges[0] - 0.195, edges[1] - 0.195, edges[2] + 0.195, edges[3] + 0.195, 0.2, 0.2, 0.3)
    return (x0, y0, x0 + w, y0 + l)


# CCOMP
def draw_ccomp():
    """Plates in one row on a shared metal-3 sheet, their tops on one metal-4 spine."""
    cell = gdstk.Cell("ccomp")
    size = CCOMP["plate"]
    gap = 1.5
    plates = [mim(cell, index * (size["w"] + gap), 0, size["w"], size["l"]) for index in range(CCOMP["plates"])]
    x1 = plates[-1][2]
    y1 = plates[-1][3]

    # The metal-3 sheet is c1 of the kit's device, the bot port, which goes to vout. Its
    # substrate capacitance so lands on the low-impedance output and not on nz.
    box(cell, "met3", -0.14, -0.14, x1 + 2.0, y1 + 0.14)
    box(cell, "met4", 0.195, (y1 - SPINE) / 2, x1 - 0.195, (y1 + SPINE) / 2)
    pin(cell, "met3", "bot", x1 + 0.5, 1.0, x1 + 1.8, y1 - 1.0)
    pin(cell, "met4", "top", 1.0, (y1 - SPINE) / 2 + 0.5, 3.0, (y1 + SPINE) / 2 - 0.5)
    return cell


# RTRIM
def draw_rtrim():
    cell = gdstk.Cell("rtrim")
    l = RTRIM["switch_l"]
    branches = ["f", "3", "2", "1", "0"]
    bits = ["3", "2", "1", "0"]

    # heights, bottom up
    y_ntap = 0.5
    y_code = {bit: 1.4 + 0.9 * index for index, bit in enumerate(bits)}
    y_pm = y_code["0"] + 1.1
    y_p = y_pm + 0.24 + 0.5 + BAR + 0.37
    y_vdd = y_p + 1.5 + 0.8
    y_b = y_vdd + 0.9
    y_n = y_b + 0.8
    y_nm = y_n + 3.0 + BAR + 0.37 + 0.6
    y_on = {bit: y_nm + 0.9 * (index + 1) for index, bit in enumerate(bits)}
    y_ptap = y_on["0"] + 1.0
    y_track = {branch: y_ptap + 1.0 + 0.9 * index for index, branch in enumerate(branches)}
    y_res = y_track["0"] + 1.2

    # resistor units, a dummy at each end
    unit = RTRIM["unit"]
    pitch = unit["w"] + 0.48
    x_first = 3.0
    strings = [(branch, index) for branch in branches for index in range(len(RTRIM["strings"][branch]))]
    order = ["dummy"] + [string for string in strings for _ in range(RTRIM["strings"][string[0]][string[1]])] + ["dummy"]

    # INVERTERS
    x = 2.0
    inverters = {}
    for bit in bits:
        size_n, size_p = RTRIM["inverter_n"], RTRIM["inverter_p"]
        x0 = x + 1.0
        n = mos(cell, "nfet_01v8", x0, y_n, size_n["w"], l, ["vss", "on" + bit], ["code" + bit], {"code" + bit: "top"})
        p = mos(cell, "pfet_01v8", x0, y_p, size_p["w"], l, ["vdd", "on" + bit], ["code" + bit], {"code" + bit: "bottom"})
        strap(cell, n, "vss", y_b)
        strap(cell, p, "vdd", y_vdd)
        out = strap(cell, n, "on" + bit, y_nm)[0]
        strap(cell, p, "on" + bit, y_pm)
        inverters[bit] = (n, p, out)
        x = n.x1 + 1.0
    x_inverters = x
    hline(cell, y_b, 1.7, x_inverters - 0.5)
    hline(cell, y_vdd, 0.9, x_inverters + 0.5)

    # SWITCHES
    switches = {}
    x = x_inverters + 0.5
    for branch in branches:
        size_n, size_p = RTRIM["switch_n"][branch], RTRIM["switch_p"][branch]
        x0 = x + 1.0
        nets = ["b" if index % 2 == 0 else "m" + branch for index in range(size_n["nf"] + 1)]
        gate_n = "vdd" if branch == "f" else "on" + branch
        gate_p = "vss" if branch == "f" else "code" + branch
        n = mos(cell, "nfet_01v8_lvt", x0, y_n, size_n["w"] / size_n["nf"], l, nets, [gate_n] * size_n["nf"], {gate_n: "top"})
        p = mos(cell, "pfet_01v8", x0, y_p, size_p["w"] / size_p["nf"], l, nets, [gate_p] * size_p["nf"], {gate_p: "bottom"})
        strap(cell, n, "b", y_b)
        strap(cell, p, "b", y_b)
        strap(cell, n, "m" + branch, y_nm)
        strap(cell, p, "m" + branch, y_pm)
        switches[branch] = (n, p)
        x = n.x1 + 1.0
    x_end = max(x + 1.0, x_first + (len(order) - 1) * pitch + unit["w"] / 2 + 1.5)
    hline(cell, y_b, x_inverters + 1.5, x_end - 1.5)
    box(cell, "nwell", 0.2, y_ntap - 0.6, x_end - 0.2, y_p + 1.5 + 0.4)

    # TAPS AND SUPPLIES
    tap(cell, "ntap", 0.5, x_end - 0.5, y_ntap)
    tap(cell, "ptap", 0.5, x_end - 0.5, y_ptap)
    x_vdd, x_vss = 0.9, 1.7
    via(cell, x_vdd, y_ntap)
    via(cell, x_vdd, y_vdd, "met2", "met3")
    vline(cell, x_vdd, y_ntap, y_vdd)
    via(cell, x_vss, y_ptap)
    via(cell, x_vss, y_b, "met2", "met3")
    vline(cell, x_vss, y_b, y_ptap)

    # CODE AND INVERTER OUTPUTS
    for bit in bits:
        n, p, out = inverters[bit]
        via(cell, out, y_nm, "met2", "met3")
        via(cell, out, y_pm, "met2", "met3")
        vline(cell, out, y_pm, y_on[bit])
        via(cell, out, y_on[bit], "met2", "met3")
        gate_x, gate_y = switches[bit][0].pads["on" + bit]
        via(cell, gate_x, gate_y)
        jog(cell, gate_x, gate_y, out, y_on[bit])
        for pad_x, pad_y in (n.pads["code" + bit], p.pads["code" + bit], switches[bit][1].pads["code" + bit]):
            via(cell, pad_x, pad_y)
            vline(cell, pad_x, pad_y, y_code[bit])
            via(cell, pad_x, y_code[bit], "met2", "met3")
        hline(cell, y_code[bit], 0.5, switches[bit][1].pads["code" + bit][0])
        pin(cell, "met2", "code" + bit, 0.3, y_code[bit] - BUS / 2, 1.3, y_code[bit] + BUS / 2)

    # FIXED BRANCH GATES
    n, p = switches["f"]
    gate_x, gate_y = n.pads["vdd"]
    via(cell, gate_x, gate_y)
    hline(cell, y_vdd, x_inverters, gate_x)
    via(cell, gate_x, y_vdd, "met2", "met3")
    vline(cell, gate_x, y_vdd, gate_y)
    gate_x, gate_y = p.pads["vss"]
    via(cell, gate_x, gate_y)
    via(cell, gate_x, y_ptap)
    vline(cell, gate_x, gate_y, y_ptap)

    # RESISTOR ARRAY
    heads = [resistor(cell, x_first + index * pitch, y_res, unit["w"], unit["l"]) for index in range(len(order))]
    x_last = x_first + (len(order) - 1) * pitch
    y_top = y_res + unit["l"] + 4.16
    box(cell, "psdm", x_first - unit["w"] / 2 - 0.11, y_res - 0.11, x_last + unit["w"] / 2 + 0.11, y_top + 0.11)
    box(cell, "rpm", x_first - unit["w"] / 2 - 0.2, y_res - 0.2, x_last + unit["w"] / 2 + 0.2, y_top + 0.2)
    y_a = y_top + 0.9
    y_ptap_top = y_a + 1.1
    tap(cell, "ptap", 0.5, x_end - 0.5, y_ptap_top)
    via(cell, x_vss, y_ptap_top)
    vline(cell, x_vss, y_ptap, y_ptap_top)

    # chains, a at the top of the first unit of each string
    a_heads = []
    nodes = {branch: [] for branch in branches}
    for string in strings:
        indices = [index for index, name in enumerate(order) if name == string]
        a_heads.append(heads[indices[0]][1][0])
        for step, (left, right) in enumerate(zip(indices, indices[1:])):
            end = 0 if step % 2 == 0 else 1
            (xa, ya), (xb, _) = heads[left][end], heads[right][end]
            box(cell, "met1", xa, ya - 0.8, xb, ya + 0.8)
        end = 0 if len(indices) % 2 == 1 else 1
        nodes[string[0]].append(heads[indices[-1]][end])
    for x_head in a_heads:
        box(cell, "met1", x_head - 0.3, heads[0][1][1], x_head + 0.3, y_a + 0.16)
        box(cell, "via1", x_head - 0.075, y_a - 0.075, x_head + 0.075, y_a + 0.075)
    hline(cell, y_a, a_heads[0], a_heads[-1])
    pin(cell, "met2", "a", a_heads[0] - 0.2, y_a - BUS / 2, a_heads[0] + 0.8, y_a + BUS / 2)

    # dummies tied to the substrate rail
    for index in (0, len(order) - 1):
        (x_dummy, y_bottom), (_, y_head) = heads[index]
        side = -1 if index == 0 else 1
        edge = x_dummy + side * (unit["w"] / 2 - 0.05)
        box(cell, "met1", edge, y_bottom - 1.0, edge + side * 0.5, y_ptap_top)
        box(cell, "met1", x_dummy - 0.3, y_head, x_dummy + 0.3, y_ptap_top)

    # string ends down to the switches
    for branch in branches:
        n, p = switches[branch]
        x_switch = [x for x, net in n.columns if net == "m" + branch][-1]
        for x_node, y_node in nodes[branch]:
            if abs(x_switch - x_node) < 0.8:
                box(cell, "met3", min(x_switch, x_node) - LINE / 2, y_track[branch] - 0.25,
                    max(x_switch, x_node) + LINE / 2, y_track[branch] + 0.25)
            via(cell, x_node, y_node, "met1", "met3")
            vline(cell, x_node, y_node, y_track[branch])
            via(cell, x_node, y_track[branch], "met2", "met3")
        hline(cell, y_track[branch], min(x for x, _ in nodes[branch] + [(x_switch, 0)]), max(x for x, _ in nodes[branch] + [(x_switch, 0)]))
        via(cell, x_switch, y_track[branch], "met2", "met3")
        via(cell, x_switch, y_nm, "met2", "met3")
        via(cell, x_switch, y_pm, "met2", "met3")
        vline(cell, x_switch, y_pm, y_track[branch])

    # PORTS
    pin(cell, "met2", "b", x_end - 3.0, y_b - BUS / 2, x_end - 2.0, y_b + BUS / 2)
    pin(cell, "met1", "vdd", 0.6, y_ntap - 0.16, 1.6, y_ntap + 0.16)
    pin(cell, "met1", "vss", 2.2, y_ptap - 0.16, 3.2, y_ptap + 0.16)
    return cell

# OTA
def fingers(name):
    size = OTA[name]
    return size["model"], size["w"] / size["nf"], size["l"], size["nf"]


def mirror_units(cell, x0, y0):
    """Mirror fingers in MIRROR_ORDER, neighbours of one device sharing a diffusion.

    The sources are apart (s3, s4, each to its own resistor), so the halves share no
    column. The order reads the same both ways, so both centroids sit on the substrate
    tap ("|") in the middle, and single fingers face outwards so that each device has as
    many fingers facing left as right. The end fingers are dummies shorted to d2.
    Returns the diffusions and the x of the tap.
    """
    model, w, l, nf = fingers("xm3")
    names = {"A": "xm3", "B": "xm4"}
    drains = {"xm3": "d2", "xm4": "n1"}
    sources = {"xm3": "s3", "xm4": "s4"}
    groups = []
    for letter in MIRROR_ORDER:
        if groups and groups[-1][0] == letter != "|" and groups[-1][1] == 1:
            groups[-1][1] = 2
        else:
            groups.append([letter, 1])
    units = []
    x = x0
    for index, (letter, count) in enumerate(groups):
        if letter == "|":
            x_tap = x - 1.2 + 0.8
            x = x_tap + 0.8
            continue
        name = names[letter]
        drain, source = drains[name], sources[name]
        if count == 2:
            nets, gates = [drain, source, drain], ["d2", "d2"]
        elif index > len(groups) / 2:
            nets, gates = [source, drain], ["d2"]
        else:
            nets, gates = [drain, source], ["d2"]
        if index == 0:
            nets, gates = [nets[0]] + nets, [None] + gates
        if index == len(groups) - 1:
            nets, gates = nets + [nets[-1]], gates + [None]
        unit = mos(cell, model, x, y0, w, l, nets, gates, {"d2": "top"})
        units.append(unit)
        x = unit.x1 + 1.2
    return units, x_tap


def resistor_row(cell, x0, y0, y_rail, names):
    """Units of one size side by side, a dummy at each end tied to the vss rail at y_rail.

    Every bottom head goes down to the rail. Returns the top heads of the named units and
    the row's right edge.
    """
    unit = OTA[names[0]]
    pitch = unit["w"] + 0.6
    order = ["dummy"] + list(names) + ["dummy"]
    heads = [resistor(cell, x0 + unit["w"] / 2 + index * pitch, y0, unit["w"], unit["l"]) for index in range(len(order))]
    y1 = y0 + unit["l"] + 4.16
    x1 = x0 + unit["w"] + (len(order) - 1) * pitch
    box(cell, "psdm", x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)
    box(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    tops = {}
    for index, name in enumerate(order):
        (x_head, y_bottom), (_, y_top) = heads[index]
        box(cell, "met1", x_head - 0.3, y_rail, x_head + 0.3, y_bottom)
        if name == "dummy":
            side = -1 if index == 0 else 1
            edge = x_head + side * (unit["w"] / 2 - 0.05)
            box(cell, "met1", edge, y_rail, edge + side * 0.5, y_top)
        else:
            tops[name] = (x_head, y_top)
    return tops, x1, y1


def pair_row(cell, x0, y0, pattern):
    """One row of two-finger pair units on a shared tail, an end dummy on each side tied to it."""
    model, w, l, nf = fingers("xm1")
    names = {"A": "xm1", "B": "xm2"}
    drains = {"xm1": "n1", "xm2": "d2"}
    gates = {"xm1": "vinp", "xm2": "vinn"}
    repeats = nf // (2 * pattern.count("A") * len(PAIR_ROWS))
    nets, gate_nets = ["tail", "tail"], [None]
    for letter in pattern * repeats:
        nets += [drains[names[letter]], "tail"]
        gate_nets += [gates[names[letter]]] * 2
    nets.append("tail")
    return mos(cell, model, x0, y0, w, l, nets, gate_nets + [None], {"vinp": "top", "vinn": "bottom"})


def draw_ota():
    cell = gdstk.Cell("ota")
    x0 = 2.0
    y_vss = 1.0

    # MIRROR
    y_res = y_vss + 1.3
    y_s4 = y_res + OTA["xr3"]["l"] + 4.16 + 0.9
    y_s3 = y_s4 + 0.9
    model, w_mirror, l_mirror, nf = fingers("xm3")
    y_m = y_s3 + 0.24 + 0.6
    units, x_tap = mirror_units(cell, x0, y_m)
    y_n1 = y_m + w_mirror + BAR + 0.37 + 0.5
    y_d2 = y_n1 + 0.9

    # MIRROR DEGENERATION centred under the mirror, its tap column down the middle gap
    pitch = OTA["xr3"]["w"] + 0.6
    x_res = x_tap - 2 * pitch + 0.3
    mirror_heads, x_res_right, y_res_top = resistor_row(cell, x_res, y_res, y_vss, ["xr3", "xr4"])

    # INPUT PAIR
    # Rows bottom up, each with its n1 and d2 straps below it and its tail strap above.
    # Every row holds the same number of fingers of each device in mirrored order, so
    # both centroids fall on the middle of the array.
    pairs, levels = [], []
    y = y_d2
    for pattern in PAIR_ROWS:
        level = dict(n1=y + 0.9, d2=y + 1.8)
        row = pair_row(cell, x0, level["d2"] + 0.24 + 0.4 + BAR + 0.37 + 1.0, pattern)
        level["tail"] = y = row.y1 + BAR + 0.37 + 0.6
        pairs.append(row)
        levels.append(level)

    # TAIL
    model, w_tail, l_tail, nf = fingers("xm5")
    y_tail = levels[-1]["tail"]
    y_5 = y_tail + 0.9 + 0.24 + 0.4 + BAR + 0.37
    tail_nets = ["vdd" if index % 2 == 0 else "tail" for index in range(nf + 1)]
    tail = mos(cell, model, x0, y_5, w_tail, l_tail, tail_nets, ["vbp5"] * nf, {"vbp5": "bottom"})

    # SECOND STAGE over its degeneration, right of the left column
    x_left = max([row.x1 for row in pairs + units + [tail]] + [x_res_right])
    x_well = x_left + 1.4                                     # well tap column of the pair
    x_right = x_left + 5.0
    stage_names = [name for name in OTA if name.startswith("xrs6")]
    stage_heads, x_stage_res, y_stage_res = resistor_row(cell, x_right, y_res, y_vss, stage_names)
    y_s6 = y_stage_res + 0.9
    model, w_stage, l_stage, nf = fingers("xm6")
    y_6 = y_s6 + 0.24 + 0.6
    nets = ["s6" if index % 2 == 0 else "vout" for index in range(nf + 1)]
    stage = mos(cell, model, x_right, y_6, w_stage, l_stage, nets, ["n1"] * nf, {"n1": "top"})
    model, w_load, l_load, nf = fingers("xm7")
    y_vout = stage.y1 + BAR + 0.37 + 0.6
    y_7 = y_vout + 0.9 + 0.24 + 0.4 + BAR + 0.37
    # The load's vout columns are drawn wide to cut the kick of every output step into vbp7.
    nets = ["vdd" if index % 2 == 0 else "vout" for index in range(nf + 1)]
    load = mos(cell, model, x_right, y_7, w_load, l_load, nets, ["vbp7"] * nf, {"vbp7": "top"}, wide=("vout", DRAIN))

    # RAILS
    # The load has its own well and rail, joined in metal 1 to the pair's well tap column.
    x_end = max(stage.x1, load.x1, x_stage_res) + 3.5
    y_vdd = tail.y1 + 1.0
    y_vdd_load = load.y1 + 1.1                               # clears the gate contacts (licon.14)
    tap(cell, "ptap", 0.5, x_end, y_vss)
    tap(cell, "ntap", 0.5, x_well + 0.3, y_vdd)
    tap(cell, "ntap", x_right - 0.3, x_end, y_vdd_load)
    box(cell, "met1", x_well, y_vdd_load - 0.16, x_end + 0.1, y_vdd_load + 0.16)
    strap(cell, tail, "vdd", y_vdd, rail=True)
    strap(cell, load, "vdd", y_vdd_load, rail=True)

    # MIRROR STRAPS, gate line and the diode
    pads = [row.pads["d2"] for row in units]
    for pad in pads:
        via(cell, *pad, "met1", "met2")
    hline(cell, pads[0][1], pads[0][0], pads[-1][0])
    x_n1, x_d2 = stage.pads["n1"][0], x0 - 1.5
    for row in units:
        if any(net == "n1" for _, net in row.columns):
            strap(cell, row, "n1", y_n1, reach=[x_n1])
        if any(net == "d2" for _, net in row.columns):
            strap(cell, row, "d2", y_d2, reach=[x_d2])
        for net, y in (("s3", y_s3), ("s4", y_s4)):
            if any(name == net for _, name in row.columns):
                strap(cell, row, net, y)

    # PAIR STRAPS, with the tail joined over the array in metal 3
    for row, level in zip(pairs, levels):
        strap(cell, row, "n1", level["n1"], reach=[x_n1])
        strap(cell, row, "d2", level["d2"], reach=[x_d2])
        strap(cell, row, "tail", level["tail"])
    columns = [x for x, net in pairs[0].columns if net == "tail"]
    for x in columns[::len(columns) // 4]:
        riser(cell, x, [level["tail"] for level in levels])

    # RESISTOR TOPS to the sources
    heads = {**mirror_heads, **stage_heads}
    sources = {"s3": y_s3, "s4": y_s4, "s6": y_s6}
    columns = {net: [x for row in units + [stage] for x, name in row.columns if name == net] for net in sources}
    for name, net in DEGENERATION.items():
        x_head, y_top = heads[name]
        box(cell, "met1", x_head - 0.3, y_top, x_head + 0.3, sources[net] + 0.16)
        if all(abs(x - x_head) > 0.45 for x in columns[net]):
            via(cell, x_head, sources[net], "met1", "met2")
        hline(cell, sources[net], min(columns[net] + [x_head]), max(columns[net] + [x_head]))
    strap(cell, stage, "s6", y_s6)

    # The two rows meeting on one net are strapped 0.9 apart and joined by a plate, so their columns never meet.
    for upper, lower, net, y in ((tail, pairs[-1], "tail", y_tail), (load, stage, "vout", y_vout)):
        xs = strap(cell, lower, net, y) + strap(cell, upper, net, y + 0.9)
        box(cell, "met2", min(xs) - 0.25, y, max(xs) + 0.25, y + 0.9)

    # WELLS AND WELL TAPS
    # Strips under every pair row, between the pair and the tail and under the load keep
    # every p-diffusion within the latch-up distance of a tap.
    y_strips = [row.y0 - BAR - 0.37 - 0.6 for row in pairs] + [y_tail + 0.45]
    y_load_tap = y_vout + 0.45
    box(cell, "nwell", 0.2, y_strips[0] - 0.4, x_well + 0.6, y_vdd + 0.6)
    box(cell, "nwell", x_right - 0.6, y_vout - 0.1, x_end + 0.3, y_vdd_load + 0.6)
    for x, y_low, y_rail in ((0.75, y_strips[0], y_vdd), (x_well, y_strips[0], y_vdd), (load.x1 + 1.2, y_load_tap, y_vdd_load)):
        tap_column(cell, "ntap", x, y_low - 0.2, y_rail - 0.7)
        box(cell, "met1", x - 0.16, y_rail - 0.8, x + 0.16, y_rail)
        box(cell, "nsdm", x - 0.33, y_rail - 0.8, x + 0.33, y_rail)
    for y in y_strips:
        tap_strip(cell, 0.75, x_well, y)
    tap_strip(cell, load.x0 - 0.3, load.x1 + 1.2, y_load_tap)

    # SUBSTRATE TAPS beside the mirror and the second stage
    # The column right of the stage drops through a gap of its resistor row.
    pitch = OTA["xrs6_0"]["w"] + 0.6
    x_gap = x_right + math.ceil((stage.x1 - x_right + 0.8) / pitch) * pitch - 0.3
    for x, row in ((0.75, units[0]), (x_tap, units[0]), (max(units[-1].x1, x_res_right) + 0.8, units[-1]),
                   (x_right - 1.2, stage), (x_gap, stage)):
        tap_column(cell, "ptap", x, row.y0, row.y1)
        box(cell, "met1", x - 0.16, y_vss, x + 0.16, row.y0)

    # GATES AND DRAIN LINES
    # d2 runs up the left edge, the pair's gates up both sides of the array and n1 up the
    # gap to the second stage.
    via(cell, *pads[0])
    via(cell, *stage.pads["n1"])
    risers = [(pads[0][0], [pads[0][1], y_d2]), (x_d2, [y_d2] + [level["d2"] for level in levels]),
              (x_n1, [stage.pads["n1"][1], y_n1] + [level["n1"] for level in levels])]
    risers += [(pairs[0].pads[net][0], [row.pads[net][1] for row in pairs]) for net in ("vinp", "vinn")]
    for x, ys in risers:
        riser(cell, x, ys)
    for net in ("vinp", "vinn"):
        for row in pairs:
            via(cell, *row.pads[net], "met1", "met2")

    # BIAS LINES
    # M7's gate bar runs along the vdd rail and is contacted left of the output plates,
    # away from every vout wire, because each output step kicks this line through its
    # capacitance to vout.
    tail_x, tail_y = tail.pads["vbp5"]
    load_x, load_y = load.pads["vbp7"]
    via(cell, tail_x, tail_y, "met1", "met2")
    via(cell, load_x, load_y, "met1", "met2")

    # OUTPUT LOAD
    # Plates two by two above the load on one vss metal-3 sheet, each column's tops on a
    # metal-4 spine; the spines meet below the plates and drop to vout right of the load.
    size = OTA["xcl0"]
    y_mim = y_vdd_load + 2.5
    plates = [mim(cell, x_right + 1.5 + (index % 2) * (size["w"] + 1.5), y_mim + (index // 2) * (size["l"] + 1.5),
                  size["w"], size["l"], spine="y") for index, name in enumerate(name for name in OTA if name.startswith("xcl"))]
    y_top = max(plate[3] for plate in plates)
    box(cell, "met3", plates[0][0] - 0.14, y_mim - 0.14, x_end, y_top + 0.14)
    box(cell, "met3", x_end - 1.0, y_vss - 0.3, x_end, y_top + 0.14)
    via(cell, x_end - 0.5, y_vss, "met1", "met3")
    x_out = load.x1 + 0.8
    y_bar = y_mim - 1.2
    for plate in plates[:2]:
        x_spine = (plate[0] + plate[2]) / 2
        box(cell, "met4", x_spine - SPINE / 2, y_bar - 0.4, x_spine + SPINE / 2, y_top - 0.195)
    box(cell, "met4", plates[0][0], y_bar - 0.4, x_out + 0.4, y_bar + 0.4)
    hline(cell, y_vout, stage.x1 - 0.5, x_out)
    via(cell, x_out, y_vout, "met2", "met4")
    box(cell, "met3", x_out - 0.3, y_vout - 0.3, x_out + 0.3, y_vout + 0.3)
    box(cell, "met4", x_out - 0.4, y_vout - 0.5, x_out + 0.4, y_bar)

    # PORTS
    for net in ("vinp", "vinn"):
        pad_x, pad_y = pairs[0].pads[net]
        pin(cell, "met2", net, pad_x - 0.25, pad_y - 0.25, pad_x + 0.25, pad_y + 0.25)
    pin(cell, "met2", "n1", x_n1 - 0.5, y_n1 - BUS / 2, x_n1 + 0.25, y_n1 + BUS / 2)
    pin(cell, "met2", "vout", stage.x1 - 0.8, y_vout - BUS / 2, stage.x1, y_vout + BUS / 2)
    pin(cell, "met2", "vbp5", tail_x - 0.25, tail_y - BUS / 2, tail_x + 0.8, tail_y + BUS / 2)
    pin(cell, "met2", "vbp7", load_x - 0.8, load_y - 0.16, load_x + 0.16, load_y + 0.16)
    pin(cell, "met1", "vdd", 0.6, y_vdd - 0.16, 1.6, y_vdd + 0.16)
    pin(cell, "met1", "vss", 0.6, y_vss - 0.16, 1.6, y_vss + 0.16)

    # INNER NETS named for the benches' probes
    for net, x, y in (("tail", pairs[-1].x0 + 1.0, y_tail + 0.45), ("d2", x0, y_d2),
                      ("s3", units[0].x0 + 1.0, y_s3), ("s4", units[1].x0 + 1.0, y_s4),
                      ("s6", stage.x0 + 0.5, y_s6)):
        number, datatype = LABELS["met2"]
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=datatype))
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_ccomp, draw_rtrim, draw_ota):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
