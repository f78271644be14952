import argparse
import math
import pathlib

import gdstk

# DEVICE TABLE
# Sizes as in cells/*.sp: w is the total width, nf the number of fingers.
CCOMP = {
    "xc1": dict(w=31.5, l=31.5),
}

# ACCESS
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
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))


def pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    number, datatype = PINS[layer]
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=number, texttype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a box with a centred array of square cuts, keeping margin to its edges."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin + space) // pitch + 1e-9))
    rows = max(1, int((y1 - y0 - 2 * margin + space) // pitch + 1e-9))
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


# MIM PLATE
def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 with its capm corner at (x0, y0); returns the plate box."""
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    box(cell, "met3", x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    box(cell, "met4", x0 + 0.195, y0 + 0.195, x0 + w - 0.195, y0 + l - 0.195)
    cuts(cell, "via3", x0, y0, x0 + w, y0 + l, 0.2, 0.2, 0.3)
    return (x0, y0, x0 + w, y0 + l)


# CCOMP
def draw_ccomp():
    cell = gdstk.Cell("ccomp")
    size = CCOMP["xc1"]
    x0, y0, x1, y1 = mim(cell, 0, 0, size["w"], size["l"])

    # The metal-3 plate is c1 of the kit's device, the bot port, which goes to vout.
    box(cell, "met3", x1, y0 - 0.14, x1 + 2.0, y1 + 0.14)
    pin(cell, "met3", "bot", x1 + 0.5, y0 + 1, x1 + 1.8, y1 - 1)
    pin(cell, "met4", "top", x0 + 1, y0 + 1, x0 + 3, y1 - 1)
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    arguments = parser.parse_args()
    out = pathlib.Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (draw_ccomp,):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
