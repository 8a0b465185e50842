#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# csa_core.py  layout of the CSA amplifier core
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import gdstk

# ------------------------------------------------------------------------------
# Layers of the kit (GDS layer, datatype)
# ------------------------------------------------------------------------------

ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
SALBLOCK  = (28, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3TXT = (30, 25)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
EXTBLOCK  = (111, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES   = (128, 0)
VMIM      = (129, 0)

# ------------------------------------------------------------------------------
# Rules used in the drawing (um)
# ------------------------------------------------------------------------------

GRID         = 0.005
CONT_SIZE    = 0.16
CONT_SPACE   = 0.18
CONT_ENCLOSE = 0.07    # Activ and GatPoly around Cont
CONT_GATE    = 0.11    # Cont on Activ to GatPoly
GATE_ENDCAP  = 0.18
M1_ENDCAP    = 0.05
VIA_SIZE     = 0.19
VIA_PITCH    = 0.41
BAR_GAP      = 0.18    # Activ to the gate strap
BAR_HEIGHT   = 0.30
BAND_MARGIN  = 0.35    # half of the space between two device rows
TAP_HEIGHT   = 0.36
TAP_MARGIN   = 0.55
PSD_GATE     = 0.30

# ------------------------------------------------------------------------------
# Devices, as in circuits/csa_core.spice
# ------------------------------------------------------------------------------

SINK_UNITS     = 120
SINK_PER_ROW   = 60
LOAD_UNITS     = 60
LOAD_PER_ROW   = 10
CASCODE_UNITS  = 60
CASCODE_PER_ROW = 20
INPUT_FINGERS  = 200
FOLD_FINGERS   = 48

BLOCK_LEFT  = 0.0
BLOCK_RIGHT = 200.0
CENTRE      = 100.0


def snap(value):
    return round(value / GRID) * GRID


class Core:
    def __init__(self):
        self.cell = gdstk.Cell("csa_core")
        self.rails = []
        self.trunks = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)),
                                      layer=layer[0], datatype=layer[1]))

    def rail(self, net, x1, y1, x2, y2):
        self.box(METAL2, x1, y1, x2, y2)
        self.rails.append((net, snap(x1), snap(y1), snap(x2), snap(y2)))

    # via rows -----------------------------------------------------------------

    def via_column(self, layer, x, y1, y2):
        """Vias centred on x, spread over y1..y2 with 0.05 of endcap."""
        count = max(1, int((y2 - y1 - 2 * M1_ENDCAP + VIA_PITCH - VIA_SIZE) / VIA_PITCH + 1e-6))
        span = count * VIA_PITCH - (VIA_PITCH - VIA_SIZE)
        start = (y1 + y2 - span) / 2
        for index in range(count):
            y = start + index * VIA_PITCH
            self.box(layer, x - VIA_SIZE / 2, y, x + VIA_SIZE / 2, y + VIA_SIZE)

    def via_row(self, layer, x1, x2, y, step=1.0):
        """Vias along y, one per step between x1 and x2."""
        count = max(1, int((x2 - x1 - 2 * M1_ENDCAP - VIA_SIZE) / step) + 1)
        span = (count - 1) * step + VIA_SIZE
        start = (x1 + x2 - span) / 2
        for index in range(count):
            x = start + index * step
            self.box(layer, x, y - VIA_SIZE / 2, x + VIA_SIZE, y + VIA_SIZE / 2)

    def via_array(self, layer, x1, y1, x2, y2):
        """At most 3 x 3 vias, centred in the box, so the array spacing rule never applies."""
        columns = min(3, max(1, int((x2 - x1 - 0.1 + VIA_PITCH - VIA_SIZE) / VIA_PITCH + 1e-6)))
        rows = min(3, max(1, int((y2 - y1 - 0.1 + VIA_PITCH - VIA_SIZE) / VIA_PITCH + 1e-6)))
        left = (x1 + x2 - (columns * VIA_PITCH - (VIA_PITCH - VIA_SIZE))) / 2
        bottom = (y1 + y2 - (rows * VIA_PITCH - (VIA_PITCH - VIA_SIZE))) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * VIA_PITCH
                y = bottom + row * VIA_PITCH
                self.box(layer, x, y, x + VIA_SIZE, y + VIA_SIZE)

    # contacts -----------------------------------------------------------------

    def contact_column(self, x, y1, y2):
        """Contacts of one source or drain strip, left edge at x."""
        length = y2 - y1 - 2 * CONT_ENCLOSE
        count = int((length + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6)
        span = count * (CONT_SIZE + CONT_SPACE) - CONT_SPACE
        start = snap(y1 + CONT_ENCLOSE + (length - span) / 2)
        for index in range(count):
            y = start + index * (CONT_SIZE + CONT_SPACE)
            self.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)

    def contact_row(self, x1, x2, y):
        """Contacts along a strap, bottom edge at y."""
        length = x2 - x1 - 2 * CONT_ENCLOSE
        count = int((length + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-6)
        span = count * (CONT_SIZE + CONT_SPACE) - CONT_SPACE
        start = snap(x1 + CONT_ENCLOSE + (length - span) / 2)
        for index in range(count):
            x = start + index * (CONT_SIZE + CONT_SPACE)
            self.box(CONT, x, y, x + CONT_SIZE, y + CONT_SIZE)

    # transistors --------------------------------------------------------------

    def transistor(self, x0, y0, width, length, fingers, top, bottom):
        """One multi-finger device with its source at the left.

        Returns the strip x positions (contact left edges) and poly ranges.
        The poly runs on to the gate straps named by top and bottom.
        """
        pitch = CONT_SIZE + 2 * CONT_GATE + length
        strips = [x0 + CONT_ENCLOSE + index * pitch for index in range(fingers + 1)]
        polys = [(strip + CONT_SIZE + CONT_GATE, strip + CONT_SIZE + CONT_GATE + length)
                 for strip in strips[:-1]]
        right = strips[-1] + CONT_SIZE + CONT_ENCLOSE
        self.box(ACTIV, x0, y0, right, y0 + width)
        low = y0 - (BAR_GAP + BAR_HEIGHT if bottom else GATE_ENDCAP)
        high = y0 + width + (BAR_GAP + BAR_HEIGHT if top else GATE_ENDCAP)
        for left, poly_right in polys:
            self.box(GATPOLY, left, low, poly_right, high)
        for strip in strips:
            self.contact_column(strip, y0, y0 + width)
            self.box(METAL1, strip - M1_ENDCAP, y0, strip + CONT_SIZE + M1_ENDCAP, y0 + width)
        return strips, polys, right

    def gate_strap(self, net, x1, x2, y):
        """Poly strap with contacts, Metal1 and a Metal2 rail; y is its lower edge."""
        self.box(GATPOLY, x1, y, x2, y + BAR_HEIGHT)
        self.contact_row(x1, x2, y + CONT_ENCLOSE)
        self.box(METAL1, x1, y + 0.02, x2, y + BAR_HEIGHT - 0.02)
        self.rail(net, x1, y + 0.02, x2, y + BAR_HEIGHT - 0.02)
        self.via_row(VIA1, x1, x2, y + BAR_HEIGHT / 2, step=2.0)

    def device_row(self, y0, width, length, fingers, units, gap, gate, source, drain,
                   top=True, bottom=False, dummies=False):
        """A row of identical units in one orientation, centred on the block.

        Each unit has its own Activ, source strip at the left. Rails of the
        source (lower half) and the drain (upper half) run over the row.
        """
        unit_width = (fingers + 1) * CONT_SIZE + fingers * (2 * CONT_GATE + length) + 2 * CONT_ENCLOSE
        if dummies:
            fingers += 2
            unit_width += 2 * (2 * CONT_GATE + length + CONT_SIZE)
        total = units * unit_width + (units - 1) * gap
        x0 = snap(CENTRE - total / 2)
        source_strips, drain_strips, gates = [], [], []
        for unit in range(units):
            left = x0 + unit * (unit_width + gap)
            strips, polys, right = self.transistor(left, y0, width, length, fingers, top, bottom)
            if dummies:
                self.dummy_gate(strips[0], polys[0], y0 + width, right_side=False)
                self.dummy_gate(strips[-1], polys[-1], y0 + width, right_side=True)
                source_strips += [strips[0], strips[-1]]
                strips, polys = strips[1:-1], polys[1:-1]
            for index, strip in enumerate(strips):
                (source_strips if index % 2 == 0 else drain_strips).append(strip)
            gates += polys
        x1, x2 = x0, x0 + total
        middle = y0 + width / 2
        self.rail(source, x1, y0 + 0.1, x2, middle - 0.15)
        self.rail(drain, x1, middle + 0.15, x2, y0 + width - 0.1)
        for strip in source_strips:
            self.via_column(VIA1, strip + CONT_SIZE / 2, y0 + 0.1, middle - 0.15)
        for strip in drain_strips:
            self.via_column(VIA1, strip + CONT_SIZE / 2, middle + 0.15, y0 + width - 0.1)
        strap_left, strap_right = gates[0][0], gates[-1][1]
        if top:
            self.gate_strap(gate, strap_left, strap_right, y0 + width + BAR_GAP)
        if bottom:
            self.gate_strap(gate, strap_left, strap_right, y0 - BAR_GAP - BAR_HEIGHT)
        return x1, x2

    def dummy_gate(self, strip, poly, y, right_side):
        """Ties an end dummy's gate to its outer strip, which is the source net."""
        centre = (poly[0] + poly[1]) / 2
        head = CONT_SIZE / 2 + CONT_ENCLOSE
        self.box(GATPOLY, centre - head, y + BAR_GAP, centre + head, y + BAR_GAP + BAR_HEIGHT)
        self.box(CONT, centre - CONT_SIZE / 2, y + BAR_GAP + CONT_ENCLOSE,
                 centre + CONT_SIZE / 2, y + BAR_GAP + CONT_ENCLOSE + CONT_SIZE)
        low = y + BAR_GAP + 0.02
        high = y + BAR_GAP + BAR_HEIGHT - 0.02
        if right_side:
            self.box(METAL1, centre - CONT_SIZE / 2 - M1_ENDCAP, low, strip + CONT_SIZE + M1_ENDCAP, high)
        else:
            self.box(METAL1, strip - M1_ENDCAP, low, centre + CONT_SIZE / 2 + M1_ENDCAP, high)
        self.box(METAL1, strip - M1_ENDCAP, y - 0.5, strip + CONT_SIZE + M1_ENDCAP, high)

    # taps ---------------------------------------------------------------------

    def tap_band(self, y, net, substrate):
        """A full-width tap strip; returns the top of its band."""
        low = y + TAP_MARGIN
        high = low + TAP_HEIGHT
        x1, x2 = BLOCK_LEFT + 1.0, BLOCK_RIGHT - 1.0
        self.box(ACTIV, x1, low, x2, high)
        if substrate:
            self.box(PSD, x1 - 0.03, low - 0.03, x2 + 0.03, high + 0.03)
        self.contact_row(x1, x2, low + (TAP_HEIGHT - CONT_SIZE) / 2)
        self.box(METAL1, x1, low, x2, high)
        self.rail(net, x1, low, x2, high)
        self.via_row(VIA1, x1, x2, (low + high) / 2)
        return high + TAP_MARGIN

    # passives -----------------------------------------------------------------

    def resistor(self, x0, y0, width, length, top_net):
        """Straight rppd; the heads are drawn as in the kit's PCell with b = 0."""
        head = 0.43
        self.box(POLYRES, x0, y0, x0 + width, y0 + length)
        self.box(GATPOLY, x0, y0 - head, x0 + width, y0)
        self.box(GATPOLY, x0, y0 + length, x0 + width, y0 + length + head)
        self.box(SALBLOCK, x0 - 0.2, y0, x0 + width + 0.2, y0 + length)
        self.box(EXTBLOCK, x0 - 0.2, y0 - head - 0.18, x0 + width + 0.2, y0 + length + head + 0.18)
        self.box(PSD, x0 - 0.18, y0 - head - 0.18, x0 + width + 0.18, y0 + length + head + 0.18)

        # contacts sit exactly 0.2 from the SalBlock (Rppd.c)
        self.contact_row(x0, x0 + width, y0 - 0.2 - CONT_SIZE)
        self.contact_row(x0, x0 + width, y0 + length + 0.2)
        self.box(METAL1, x0 + 0.02, y0 - head, x0 + width - 0.02, y0 - 0.13)
        self.box(METAL1, x0 + 0.02, y0 + length + 0.13, x0 + width - 0.02, y0 + length + head)
        self.rail(top_net, x0 + 0.02, y0 + length + 0.13, x0 + width - 0.02, y0 + length + head)
        self.via_row(VIA1, x0 + 0.02, x0 + width - 0.02, y0 + length + 0.28)

    def capacitor(self, x0, y0, size, top_rail, bottom_rail):
        """cap_cmim with its top plate taken down to top_rail and its bottom plate to bottom_rail."""
        self.box(MIM, x0, y0, x0 + size, y0 + size)
        self.box(METAL5, x0 - 0.6, y0 - 0.6, x0 + size + 0.6, y0 + size + 0.6)
        count = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
        offset = snap((size - (count * 1.26 - 0.84 + 0.72)) / 2)
        for column in range(count):
            for row in range(count):
                x = x0 + offset + 0.36 + column * 1.26
                y = y0 + offset + 0.36 + row * 1.26
                self.box(VMIM, x, y, x + 0.42, y + 0.42)

        # top plate: TopMetal1 widened to the right over a separate Metal5 island
        island_left = x0 + size + 1.4
        island = (island_left, top_rail - 0.73, island_left + 1.46, top_rail + 0.73)
        self.box(TOPMETAL1, x0 - 0.04, y0 - 0.04, island[2] + 0.44, y0 + size + 0.04)
        self.box(METAL5, *island)
        for column in range(2):
            for row in range(2):
                x = island[0] + 0.1 + column * 0.84
                y = island[1] + 0.1 + row * 0.84
                self.box(TOPVIA1, x, y, x + 0.42, y + 0.42)
        self.stack(island, 4)

        # bottom plate: a Metal5 tab down to the VSS tap rail
        tab = (x0, bottom_rail[0] - 0.3, x0 + 1.6, bottom_rail[1] + 0.3)
        self.box(METAL5, tab[0], tab[1], tab[2], y0)
        self.stack(tab, 4)
        return island

    def stack(self, area, top):
        """Metal and via arrays from Metal(top) down to Metal2 over one area."""
        vias = {4: VIA4, 3: VIA3, 2: VIA2}
        metals = {4: METAL4, 3: METAL3, 2: METAL2}
        for level in range(top, 1, -1):
            self.via_array(vias[level], *area)
            self.box(metals[level], *area)

    # vertical wiring ----------------------------------------------------------

    def trunk(self, net, x, width):
        """Metal3 line joining every rail of net that it crosses."""
        left, right = x - width / 2, x + width / 2
        crossed = [rail for rail in self.rails
                   if rail[0] == net and rail[1] <= left - 0.1 and rail[3] >= right + 0.1]
        if not crossed:
            raise SystemExit(f"csa_core.py: the {net} line at x = {x} crosses no {net} rail")
        low = min(rail[2] for rail in crossed)
        high = max(rail[4] for rail in crossed)
        for other in self.trunks:
            if (other[0] != net and other[1] < right + 0.4 and other[2] > left - 0.4
                    and other[3] < high + 0.4 and other[4] > low - 0.4):
                raise SystemExit(f"csa_core.py: the {net} line at x = {x} meets a {other[0]} line")
        self.trunks.append((net, left, right, low, high))
        self.box(METAL3, left, low, right, high)
        for rail in crossed:
            self.via_array(VIA2, left, rail[2], right, rail[4])
        return (x, (low + high) / 2)

    def label(self, net, point):
        self.cell.add(gdstk.Label(net, point, layer=METAL3TXT[0], texttype=METAL3TXT[1]))


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def device_band(core, y, width, length, fingers, units, gap, gate, source, drain,
                top=True, bottom=False, dummies=False):
    below = BAR_GAP + BAR_HEIGHT if bottom else GATE_ENDCAP
    above = BAR_GAP + BAR_HEIGHT if top else GATE_ENDCAP
    y0 = snap(y + BAND_MARGIN + below)
    core.device_row(y0, width, length, fingers, units, gap, gate, source, drain,
                    top=top, bottom=bottom, dummies=dummies)
    return snap(y0 + width + above + BAND_MARGIN), y0


def build():
    core = Core()
    y = 0.0

    # NMOS half: taps, degeneration, fold sink and cascode
    y = core.tap_band(y, "VSS", substrate=True)
    first_tap = core.rails[-1]
    resistor_y = snap(y + 1.0 + 0.61)
    resistor_x = CENTRE - 10.0
    core.resistor(resistor_x, resistor_y, 20.0, 6.1, "SSINK")
    core.box(METAL1, resistor_x + 0.02, first_tap[2], resistor_x + 20.0 - 0.02, resistor_y - 0.13)
    y = snap(resistor_y + 6.1 + 0.61 + 1.0)
    y = core.tap_band(y, "VSS", substrate=True)
    for row in range(SINK_UNITS // SINK_PER_ROW):
        y, _ = device_band(core, y, 3.0, 1.0, 1, SINK_PER_ROW, 0.42, "NB", "SSINK", "FOLD")
    y = core.tap_band(y, "VSS", substrate=True)
    cap_tap = core.rails[-1]
    cascode_bottom = y
    y, cascode_y0 = device_band(core, y, 10.0, 1.0, FOLD_FINGERS, 1, 0.0, "CG", "FOLD", "OUT")
    out_rail = core.rails[-2]
    y = core.tap_band(y, "VSS", substrate=True)

    # PMOS half in one NWell: input pair, load cascode and load
    well_bottom = y
    y = core.tap_band(y, "VDD", substrate=False)
    pmos_bands = []
    start = y
    y, _ = device_band(core, y, 5.0, 0.15, INPUT_FINGERS, 1, 0.0, "IN", "VDD", "FOLD",
                       top=True, bottom=True, dummies=True)
    pmos_bands.append((start, y))
    y = core.tap_band(y, "VDD", substrate=False)
    start = y
    for row in range(CASCODE_UNITS // CASCODE_PER_ROW):
        y, _ = device_band(core, y, 5.0, 1.0, 4, CASCODE_PER_ROW, 0.48, "PG", "LOADC", "OUT")
    pmos_bands.append((start, y))
    y = core.tap_band(y, "VDD", substrate=False)
    rows = LOAD_UNITS // LOAD_PER_ROW
    for group in (rows // 2, rows - rows // 2):
        start = y
        for row in range(group):
            y, _ = device_band(core, y, 5.0, 2.0, 6, LOAD_PER_ROW, 0.42, "PB", "VDD", "LOADC")
        pmos_bands.append((start, y))
        y = core.tap_band(y, "VDD", substrate=False)
    core.box(NWELL, BLOCK_LEFT, well_bottom, BLOCK_RIGHT, y)
    for low, high in pmos_bands:
        core.box(PSD, BLOCK_LEFT + 0.5, low, BLOCK_RIGHT - 0.5, high)

    # compensation capacitor beside the cascode, OUT rail run out to it
    cap_x = 4.0
    island = core.capacitor(cap_x, cascode_bottom + 0.8, 10.0,
                            (out_rail[2] + out_rail[4]) / 2, (cap_tap[2], cap_tap[4]))
    core.rail("OUT", island[0], out_rail[2], out_rail[1] + 1.0, out_rail[4])

    # Metal3 lines, x positions chosen by hand so no two nets meet
    lines = [
        ("VSS",   40, 1.0), ("VSS",   46, 1.0), ("VSS",   154, 1.0), ("VSS",   160, 1.0),
        ("NB",    52, 0.6),
        ("IN",    49, 0.6), ("IN",    151, 0.6),
        ("VDD",   43, 1.0), ("VDD",   55, 1.0), ("VDD",   139, 1.0), ("VDD",   145, 1.0),
        ("LOADC", 40, 1.0), ("LOADC", 46, 1.0), ("LOADC", 154, 1.0), ("LOADC", 160, 1.0),
        ("PG",    58, 0.6), ("PB",    142, 0.6),
        ("FOLD",  70, 1.0), ("FOLD",  82, 1.0), ("FOLD",  94, 1.0),
        ("FOLD",  106, 1.0), ("FOLD", 118, 1.0), ("FOLD",  130, 1.0),
        ("OUT",   76, 1.0), ("OUT",   88, 1.0), ("OUT",   112, 1.0), ("OUT",   124, 1.0),
        ("CG",    100, 0.6),
        ("SSINK", 91, 1.0), ("SSINK", 97, 1.0), ("SSINK", 103, 1.0), ("SSINK", 109, 1.0),
    ]
    labelled = set()
    for net, x, width in lines:
        point = core.trunk(net, x, width)
        if net not in labelled:
            core.label(net, point)
            labelled.add(net)
    return core.cell


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

COLOURS = {
    NWELL: "#d8d8d8", ACTIV: "#2e8b57", GATPOLY: "#c0392b", POLYRES: "#8e44ad",
    METAL1: "#2c6fbb", METAL2: "#e67e22", METAL3: "#16a085", METAL5: "#7f8c8d",
    TOPMETAL1: "#34495e",
}


def plot(cell, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    figure, axes = plt.subplots(figsize=(6.5, 5.5), dpi=110)
    for layer, colour in COLOURS.items():
        shapes = [polygon.points for polygon in cell.polygons
                  if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=0.45 if layer != NWELL else 0.6))
    (x1, y1), (x2, y2) = cell.bounding_box()
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("csa_core layout (drawn by layout/csa_core.py)")
    figure.tight_layout()
    figure.savefig(path)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print("usage: csa_core.py OUTPUT.gds [PICTURE.png]", file=sys.stderr)
        return 2
    cell = build()
    library = gdstk.Library("csa_core", unit=1e-6, precision=1e-9)
    library.add(cell)
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(argv[1])
    if len(argv) == 3:
        Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
        plot(cell, argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
