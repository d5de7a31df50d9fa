#!/usr/bin/env python3
"""Draws the SLATE core cells, slate_mixer_cell and slate_trim_bank, from the IHP SG13G2 PCells."""
import os
import sys
from pathlib import Path

# device sizes, um (they follow circuits/slate_mixer_cell.sp and circuits/slate_trim_bank.sp)
MIXER = {
    "steer_nx": 1,
    "steer_row": "RDDRRDDR",  # Q_R and Q_D instances, left to right
    "switch_nx": 4,
    "emitter": (4.0, 1.44),  # R_EE, rppd w, l
}
BANK = [
    # cap_cmim side, switch w, switch fingers, for trim0 to trim3
    (2.10, 5.0, 2),  # LSB
    (3.06, 5.0, 2),
    (4.32, 10.0, 4),
    (6.11, 20.0, 8),
]
SWITCH_L = 0.13
BLEED = (0.5, 19.0)  # rppd w, l

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api" / "source" / "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "HeatTrans": (51, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = {
    # cut above each metal: name, size, space, enclosure by the metals on both sides
    # The space is the one for arrays larger than 3 by 3 (V1.b1 and up), so every array may grow.
    "Metal1": ("Via1", 0.19, 0.29, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42),
}
TEXT_DATATYPE = 25
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, TEXT_DATATYPE)).insert(pya.DText(text, x, y))

    def cuts(self, name, size, space, x1, y1, x2, y2):
        """An array of cuts centred in a box."""
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
        y0 = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(name, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over the box, with the cuts between them."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.rect(metal, x1, y1, x2, y2)
        for metal in levels[:-1]:
            name, size, space, margin = VIAS[metal]
            self.cuts(name, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def device(self, pcell, params, x, y, mirror=False):
        """Places a kit PCell; mirror flips it left to right about its origin."""
        cell = self.layout.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("the kit has no PCell %s" % pcell)
        trans = pya.DTrans(x, y) * (pya.DTrans.M90 if mirror else pya.DTrans.R0)
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return Placed(self.layout, cell, trans)


class Placed:
    def __init__(self, layout, cell, trans):
        self.layout, self.cell, self.trans = layout, cell, trans

    def shapes(self, name, datatype=None):
        number, kind = LAYERS[name]
        index = self.layout.find_layer(number, kind if datatype is None else datatype)
        if index is None:
            return []
        region = pya.Region(self.cell.begin_shapes_rec(index)).merged()
        boxes = [polygon.bbox().to_dtype(self.layout.dbu).transformed(self.trans) for polygon in region.each()]
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def box(self):
        return self.cell.dbbox().transformed(self.trans)


def um(value):
    return "%gu" % value


# mixer cell

def npn_pins(device):
    """Collector and base are the upper and lower Metal1 pins, the emitter the Metal2 bar."""
    base, collector = device.shapes("Metal1", 2)
    emitter, = device.shapes("Metal2")
    return collector, base, emitter


def mixer_cell(layout):
    draw = Drawing(layout, "slate_mixer_cell")
    gap = 1.0

    # steering row, every instance the same way round
    # The idle share follows the V_be difference of the two sides, so Q_R and Q_D share
    # one row, one orientation and one centroid.
    row = MIXER["steer_row"]
    nx = MIXER["steer_nx"]
    probe = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx}).dbbox()
    start = -(len(row) - 1) * probe.width() / 2 - probe.center().x
    steering = [draw.device("npn13G2", {"Nx": nx}, start + index * probe.width(), 0) for index in range(len(row))]
    row_box = pya.DBox()
    for device in steering:
        row_box += device.box()
    collector, base, emitter = npn_pins(steering[0])
    collector_top, base_bottom = collector.top, base.bottom
    steer_x = [device.box().center().x for kind, device in zip(row, steering) if kind == "R"]
    dump_x = [device.box().center().x for kind, device in zip(row, steering) if kind == "D"]

    # switching pair above the row, QN mirrored
    probe = layout.create_cell("npn13G2", "SG13_dev", {"Nx": MIXER["switch_nx"]}).dbbox()
    pair_y = row_box.top + gap - probe.bottom
    qp = draw.device("npn13G2", {"Nx": MIXER["switch_nx"]}, -gap / 2 - probe.right, pair_y)
    qn = draw.device("npn13G2", {"Nx": MIXER["switch_nx"]}, gap / 2 + probe.right, pair_y, mirror=True)
    pair_box = qp.box() + qn.box()
    left = min(pair_box.left, row_box.left) - 2.0
    right = max(pair_box.right, row_box.right) + 2.0

    # collectors up to if_p and if_n, on Metal1 past the device and Metal2 above it
    # The collector stays off Metal2 beside the emitter bar, because that coupling loads
    # the common-emitter node p.
    top = pair_box.top + 2.0
    for device, port in ((qp, "if_p"), (qn, "if_n")):
        collector, base, emitter = npn_pins(device)
        draw.rect("Metal1", collector.left, collector.bottom, collector.right, top)
        draw.stack("Metal1", "Metal2", collector.left, top - 1.0, collector.right, top)
        draw.label("Metal2", port, collector.center().x, top - 0.5)

    # bases out to the sides on Metal1
    # A label's text runs to the right of its anchor, so lo_n sits further in to stay
    # inside the cell in the picture.
    for device, port, edge in ((qp, "lo_p", left), (qn, "lo_n", right)):
        collector, base, emitter = npn_pins(device)
        draw.rect("Metal1", edge, base.bottom - 0.06, base.center().x, base.top)
        draw.label("Metal1", port, edge + 0.5 if edge < 0 else edge - 4.5, base.center().y)

    # row collectors, Q_D to v_dump on Metal2
    dump_y = collector_top + 0.35
    strap_y = dump_y + 1.3
    for x in dump_x:
        draw.rect("Metal1", x - 0.5, collector_top - 0.24, x + 0.5, dump_y + 0.5)
        draw.stack("Metal1", "Metal2", x - 0.5, dump_y, x + 0.5, dump_y + 0.5)
    draw.rect("Metal2", dump_x[0] - 0.5, dump_y, dump_x[-1] + 0.5, dump_y + 0.5)
    draw.label("Metal2", "v_dump", dump_x[-1], dump_y + 0.25)

    # common-emitter node p on Metal3, one strap over the row and one drop to the pair
    # Every femtofarad on p counts, so p keeps to short stacks and this one strap, and the
    # pair's emitters are joined at their inner ends only. The first drawing stacked p
    # along whole device bars and put 16 fF on it, and the cell then broke its own
    # symmetry at fast_cold (design notes).
    for x in steer_x:
        draw.rect("Metal1", x - 0.3, collector_top - 0.24, x + 0.3, strap_y + 1.0)
        draw.stack("Metal1", "Metal3", x - 0.3, strap_y, x + 0.3, strap_y + 1.0)
    draw.rect("Metal3", steer_x[0] - 0.3, strap_y + 0.4, steer_x[-1] + 0.3, strap_y + 1.0)
    qp_emitter, qn_emitter = (npn_pins(device)[2] for device in (qp, qn))
    draw.stack("Metal2", "Metal3", qp_emitter.right - 1.5, qp_emitter.bottom, qp_emitter.right, qp_emitter.top)
    draw.stack("Metal2", "Metal3", qn_emitter.left, qn_emitter.bottom, qn_emitter.left + 1.5, qn_emitter.top)
    draw.rect("Metal3", qp_emitter.right - 1.5, qp_emitter.bottom, qn_emitter.left + 1.5, qp_emitter.top)
    draw.rect("Metal3", -0.5, strap_y + 0.4, 0.5, qp_emitter.top)

    # row bases: Q_D to v_off on Metal2, Q_R down to rf on Metal1
    off_y = base_bottom - 0.85
    rf_y = off_y - 1.3
    for x in dump_x:
        draw.rect("Metal1", x - 0.5, off_y, x + 0.5, base_bottom + 0.24)
        draw.stack("Metal1", "Metal2", x - 0.5, off_y, x + 0.5, off_y + 0.5)
    draw.rect("Metal2", dump_x[0] - 0.5, off_y, dump_x[-1] + 0.5, off_y + 0.5)
    draw.label("Metal2", "v_off", dump_x[-1], off_y + 0.25)
    for x in steer_x:
        draw.rect("Metal1", x - 0.5, rf_y, x + 0.5, base_bottom + 0.24)
    draw.rect("Metal1", left, rf_y, steer_x[-1] + 0.5, rf_y + 0.5)
    draw.label("Metal1", "rf", left + 0.5, rf_y + 0.25)

    # emitters joined on Metal2 through the row, and down the middle on Metal3 to R_EE
    first, last = npn_pins(steering[0])[2], npn_pins(steering[-1])[2]
    draw.rect("Metal2", first.left, first.bottom, last.right, first.top)
    w, l = MIXER["emitter"]
    probe = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l)}).dbbox()
    ree = draw.device("rppd", {"w": um(w), "l": um(l)}, -w / 2, rf_y - 1.2 - probe.top)
    ree_bottom, ree_top = ree.shapes("Metal1", 2)
    draw.stack("Metal2", "Metal3", -0.75, first.bottom, 0.75, first.top)
    draw.stack("Metal1", "Metal3", ree_top.left, ree_top.bottom, ree_top.right, ree_top.top + 0.6)
    draw.rect("Metal3", -0.75, ree_top.bottom, 0.75, first.top)

    # gnd bus along the bottom, with the substrate tie under it
    gnd_y = ree.box().bottom - 2.0
    draw.rect("Metal1", left, gnd_y, right, gnd_y + 1.0)
    draw.label("Metal1", "gnd", left + 0.5, gnd_y + 0.5)
    draw.device("ptap1", {"w": um(right - left - 1.0), "l": um(0.78)}, left + 0.5, gnd_y + 0.11)
    draw.rect("Metal1", ree_bottom.left, gnd_y, ree_bottom.right, ree_bottom.top)
    return draw.cell


# trim bank

def switch_row(draw, fingers, width, x, y):
    """An nmos in the kit's finger geometry; returns the source and drain strips and the right edge of the last gate."""
    pitch = 0.51
    draw.rect("Activ", x, y, x + fingers * pitch + 0.3, y + width)
    for finger in range(fingers):
        left = x + 0.34 + finger * pitch
        draw.rect("GatPoly", left, y - 0.18, left + SWITCH_L, y + width + 0.18)
        draw.rect("HeatTrans", left, y - 0.18, left + SWITCH_L, y + width + 0.18)

    # Sources are contacted over the lower half of each finger and drains over the upper half,
    # so no drain strip runs alongside a grounded source strip. The halved contacts add some
    # diffusion resistance to every finger, which the extraction leaves out.
    rows = [y + 0.07 + row * 0.43 for row in range(int((width - 0.3) / 0.43) + 1)]
    half = len(rows) // 2
    sources, drains = [], []
    for strip in range(fingers + 1):
        left = x + 0.07 + strip * pitch
        own = rows[:half] if strip % 2 == 0 else rows[half:]
        for bottom in own:
            draw.rect("Cont", left, bottom, left + 0.16, bottom + 0.16)
        box = pya.DBox(left, own[0] - 0.07, left + 0.16, own[-1] + 0.23)
        draw.rect("Metal1", box.left, box.bottom, box.right, box.top)
        (sources if strip % 2 == 0 else drains).append(box)
    return sources, drains, x + 0.34 + (fingers - 1) * pitch + SWITCH_L


def drain_stack(draw, strip):
    """One minimum via stack from a drain strip straight up to the bottom plate on Metal5."""
    middle, y = strip.center().x, strip.center().y
    draw.rect("Metal1", middle - 0.105, y - 0.25, middle + 0.105, y + 0.25)
    draw.cuts("Via1", 0.19, 0.29, middle - 0.095, y - 0.2, middle + 0.095, y + 0.2)
    draw.stack("Metal2", "Metal5", middle - 0.145, y - 0.25, middle + 0.145, y + 0.25)


def bank_half(layout):
    """The n side, drawn to the right of x = 0; the p side is its mirror image."""
    draw = Drawing(layout, "slate_trim_bank_half")
    width = BANK[0][1] / BANK[0][2]  # the same finger width in every bit
    bleed_w, bleed_l = BLEED
    probe = layout.create_cell("rppd", "SG13_dev", {"w": um(bleed_w), "l": um(bleed_l)}).dbbox()
    channel = [-1.6 - bit * 0.8 for bit in range(len(BANK))]
    plate_bottom = -0.2
    # bleed heads level with the middle of the fingers
    bleed_y = width / 2 - (probe.top - 0.33)
    gnd_top = bleed_y + probe.bottom - 0.8
    bus = plate_bottom + 0.6 + max(cap for cap, switch, fingers in BANK) + 2.0
    gates = []
    x = 1.5

    for bit, (cap, switch, fingers) in enumerate(BANK):
        # Every switch and its bleed head sit under the unit's own bottom plate, so the drain
        # node is little more than the plate, one via stack per drain strip and the head.
        gate = x + 0.8
        active = gate + 1.2

        # bleed, its head stacked up to the plate and its body down to the gnd bus
        bleed = draw.device("rppd", {"w": um(bleed_w), "l": um(bleed_l)}, x, bleed_y)
        bleed_bottom, bleed_head = bleed.shapes("Metal1", 2)
        draw.stack("Metal1", "Metal5", bleed_head.left, bleed_head.bottom - 0.05, bleed_head.right, bleed_head.top + 0.05)
        draw.rect("Metal1", x - 0.1, gnd_top - 0.5, x + 0.6, bleed_bottom.top)

        # switch, gate bar under the active and the gate down to its trim line
        sources, drains, last_gate = switch_row(draw, fingers, width, active, 0.0)
        draw.rect("GatPoly", gate + 0.5, -0.48, last_gate, -0.18)
        draw.rect("Cont", gate + 0.57, -0.41, gate + 0.73, -0.25)
        draw.stack("Metal1", "Metal2", gate + 0.45, -0.6, gate + 0.85, -0.1)
        draw.rect("Metal2", gate + 0.45, channel[bit] - 0.2, gate + 0.85, -0.1)
        draw.stack("Metal2", "Metal3", gate + 0.45, channel[bit] - 0.2, gate + 0.85, channel[bit] + 0.2)
        draw.rect("Metal3", -0.5, channel[bit] - 0.2, gate + 0.85, channel[bit] + 0.2)
        gates.append((gate + 0.65, channel[bit]))

        # sources to gnd down the right side, with a substrate tie beside the switch
        for strip in sources:
            draw.rect("Metal1", strip.left, -1.0, strip.right, strip.bottom)
        right = max(sources[-1].right, active + 1.0) + 0.3
        draw.rect("Metal1", sources[0].left, -1.0, right + 0.4, -0.7)
        draw.rect("Metal1", right, gnd_top - 0.5, right + 0.4, 0.69)
        draw.device("ptap1", {"w": um(0.78), "l": um(0.78)}, right, 0.0)

        # drains straight up to the plate
        for strip in drains:
            drain_stack(draw, strip)

        # cap over the switch
        capacitor = draw.device("cmim", {"w": um(cap), "l": um(cap)}, x + 0.45, plate_bottom + 0.6)
        plate, = capacitor.shapes("TopMetal1")
        bottom_plate, = capacitor.shapes("Metal5")
        middle = plate.center().x
        # the riser covers the whole top plate, because the smallest plates are under TM1.a
        draw.rect("TopMetal1", middle - 0.82, plate.bottom, middle + 0.82, bus + 1.0)

        x = max(bottom_plate.right + 1.0, right + 1.4)

    # f bus on TopMetal1, gnd bus on Metal1 with the substrate tie under it
    draw.rect("TopMetal1", 1.0, bus, x - 1.0, bus + 2.0)
    draw.rect("Metal1", -0.5, gnd_top - 1.0, x, gnd_top)
    draw.device("ptap1", {"w": um(x - 0.5), "l": um(0.78)}, 0.0, gnd_top - 0.89)
    return draw.cell, x / 2, bus + 1.0, gates, gnd_top - 0.5


def trim_bank(layout):
    half, middle, bus, gates, gnd = bank_half(layout)
    draw = Drawing(layout, "slate_trim_bank")
    draw.cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.R0))
    draw.cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans.M90))
    draw.cell.flatten(1, True)
    draw.label("TopMetal1", "f_n", middle, bus)
    draw.label("TopMetal1", "f_p", -middle, bus)
    for bit, (x, y) in enumerate(gates):
        draw.label("Metal3", "trim%d" % bit, x, y)
    draw.label("Metal1", "gnd", 0.0, gnd)
    return draw.cell


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    OUT.mkdir(parents=True, exist_ok=True)
    for build in (mixer_cell, trim_bank):
        cell = build(layout)
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        path = OUT / (cell.name + ".gds")
        layout.write(str(path), options)
        box = cell.dbbox()
        print("%s: %.2f x %.2f um, %s" % (cell.name, box.width(), box.height(), path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
