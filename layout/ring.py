#!/usr/bin/env python3

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "ring.gds"

# SIZES
# Widths and lengths in um as in circuits/ring.spice. A device of w and fingers is drawn as fingers of w / fingers.
STAGE = {"wp": 8.0, "wn": 4.0, "l": 0.15, "fingers": 4}  # XMP*, XMN*
KEEPER = {"wp": 4.0, "wn": 2.0, "l": 0.15, "fingers": 2}  # ring_keeper
START = {"wp": 0.42, "wn": 0.42, "l": 0.15, "fingers": 1}  # XMPS, XMNS
START_PULL = {"w": 1.0, "l": 0.15, "fingers": 1}  # XMSTN
SWITCH_L = 0.15
BANK = [  # bit, MIM w, MIM l, switch w, switch fingers
    (3, 4.0, 8.0, 4.0, 1),
    (2, 4.0, 4.0, 2.0, 1),
    (1, 2.0, 4.0, 1.0, 1),
    (0, 2.0, 2.0, 0.5, 1),
]

# LAYERS
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}

# RULES
GRID = 0.005
SD = 0.29  # source and drain length, the schematic's ad / w
ENDCAP = 0.13
TRACK = 0.32  # met1 track that lands a via1
STRAP = 0.3  # met2 vertical
CAPM_TO_MET3 = 1.34  # capm.11, capm to any met3 of another net
CAP_GAP = CAPM_TO_MET3 + 0.16  # capm to capm in a bank, past the other plate's 0.14 of met3


def snap(value):
    return round(value / GRID) * GRID


def island_width(fingers, length):
    return fingers * length + (fingers + 1) * SD


def finger(width, fingers):
    return snap(width / fingers)


class Painter:
    """Rectangles in one cell, moved by dx and mirrored about y = 0 when flip is -1."""

    def __init__(self, cell):
        self.cell = cell
        self.dx = 0.0
        self.flip = 1

    def place(self, dx=0.0, flip=1):
        self.dx, self.flip = dx, flip

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0 + self.dx), snap(x1 + self.dx)))
        y0, y1 = sorted((snap(self.flip * y0), snap(self.flip * y1)))
        if x1 > x0 and y1 > y0:
            number, datatype = LAYER[layer]
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def cut(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x + self.dx), snap(self.flip * y)), layer=number, texttype=datatype))

    # VIAS
    def via1(self, x, y):
        self.cut("via1", x, y, 0.15)
        self.cut("met1", x, y, TRACK)
        self.cut("met2", x, y, TRACK)

    def via2(self, x, y):
        self.cut("via2", x, y, 0.2)
        self.cut("met2", x, y, 0.4)
        self.cut("met3", x, y, 0.5)  # met3 area rule

    def via3(self, x, y):
        self.cut("via3", x, y, 0.2)
        self.cut("met3", x, y, 0.5)
        self.cut("met4", x, y, 0.5)

    def poly_contact(self, x, y):
        self.cut("licon", x, y, 0.17)
        self.cut("npc", x, y, 0.37)
        self.box("li", x - 0.085, y - 0.185, x + 0.085, y + 0.185)
        self.cut("mcon", x, y, 0.17)

    def contact_column(self, x, y0, y1, tap=False):
        """Licons, li1 and mcons down a source, drain or tap from y0 to y1; returns the met1 reach."""
        edge = 0.12 if tap else 0.06
        count = max(1, int((y1 - y0 - 2 * edge - 0.17) / 0.34 + 1e-6) + 1)
        span = (count - 1) * 0.34
        first = snap((y0 + y1 - span) / 2)  # cuts on the grid from here, so that none drifts under 0.17 apart
        for k in range(count):
            self.cut("licon", x, first + k * 0.34, 0.17)
        middle = first + span / 2
        li_half = max(span / 2 + 0.165, 0.185)
        self.box("li", x - 0.085, middle - li_half, x + 0.085, middle + li_half)
        count = max(1, int((2 * li_half - 0.17) / 0.36 + 1e-6) + 1)
        span = (count - 1) * 0.36
        first = snap(middle - span / 2)
        for k in range(count):
            self.cut("mcon", x, first + k * 0.36, 0.17)
        return first - 0.145, first + span + 0.145

    def strip(self, x, y0, y1):
        self.box("met1", x - 0.115, y0, x + 0.115, y1)

    def ties(self, x0, x1, y):
        x = x0
        while x <= x1:
            self.cut("licon", x, y, 0.17)
            self.cut("mcon", x, y, 0.17)
            x += 0.5
        self.box("li", x0 - 0.165, y - 0.085, x - 0.5 + 0.165, y + 0.085)


def mos_row(paint, x0, y0, width, fingers, length):
    """Diffusion of one row of fingers; returns the gate edges and the source and drain centres (even = source)."""
    paint.box("diff", x0, y0, x0 + island_width(fingers, length), y0 + width)
    gates = [x0 + SD + k * (SD + length) for k in range(fingers)]
    terminals = [x0 + SD / 2 + k * (SD + length) for k in range(fingers + 1)]
    return gates, terminals


# FLOORPLAN
# Four identical stage columns stand in a row. Each column is cut in two about the shared vss rail, and the
# p half above the rail is mirrored into the n half below it, so pk and nk of every stage see the same devices
# and the same wire. The bank of pk sits above its column and the bank of nk below it, mirrored, and each is
# centred on the vertical that carries its output, so every output reaches its bank through the same stub.
# A stage feeds the next column on the right on its met1 track. The feedback from stage 3 to stage 0 returns
# on met4, one track in each half, kept apart because p3 and n3 swing in opposite directions.

WFN = max(finger(STAGE["wn"], STAGE["fingers"]), finger(KEEPER["wn"], KEEPER["fingers"]),
          finger(START["wn"], START["fingers"]), finger(START_PULL["w"], START_PULL["fingers"]))
WFP = max(finger(STAGE["wp"], STAGE["fingers"]), finger(KEEPER["wp"], KEEPER["fingers"]),
          finger(START["wp"], START["fingers"]))

# HEIGHTS IN THE P HALF
Y_NTOP = snap(0.6 + WFN)  # every NMOS hangs from here
Y_BAR = (Y_NTOP + 0.1, Y_NTOP + 0.27)  # poly bar of an inverter
Y_ENB = Y_NTOP + 0.33  # li1 from the start inverter to XMSTN
Y_OUT = Y_NTOP + 0.79  # output track
Y_CROSS = Y_NTOP + 1.25  # keeper gate track, fed from the other half
Y_PBOT = Y_NTOP + 1.6  # every PMOS stands here
Y_PTOP = Y_PBOT + WFP
Y_VRING = Y_PTOP + 0.505
Y_NWELL = Y_VRING + 0.205 + 0.18
Y_WRAP = snap(Y_NTOP - WFN / 2)  # feedback on met4, over the NMOS
Y_BANK = Y_NWELL + 0.6  # bank vss rail
Y_LAND = Y_BANK + 1.1  # output lands on met4 here


# STAGE
def inverter(paint, x0, size):
    """NMOS under PMOS on shared gates; sources to the rails, each drain strip straight through the gap."""
    fingers, length = size["fingers"], size["l"]
    wn, wp = finger(size["wn"], fingers), finger(size["wp"], fingers)
    gates, terminals = mos_row(paint, x0, Y_NTOP - wn, wn, fingers, length)
    mos_row(paint, x0, Y_PBOT, wp, fingers, length)
    for gate in gates:
        paint.box("poly", gate, Y_NTOP - wn - ENDCAP, gate + length, Y_PBOT + wp + ENDCAP)
    paint.box("poly", gates[0], Y_BAR[0], gates[-1] + length, Y_BAR[1])
    for k, x in enumerate(terminals):
        n_low, n_high = paint.contact_column(x, Y_NTOP - wn, Y_NTOP)
        p_low, p_high = paint.contact_column(x, Y_PBOT, Y_PBOT + wp)
        if k % 2 == 0:
            paint.strip(x, 0.0, n_high)
            paint.strip(x, p_low, Y_VRING)
        else:
            paint.strip(x, n_low, p_high)
    return gates, terminals


def gate_pad(paint, x, y, bar_end):
    paint.box("poly", x - 0.135, Y_BAR[0], x + 0.135, y + 0.165)
    paint.box("poly", min(x, bar_end), Y_BAR[0], max(x, bar_end), Y_BAR[1])
    paint.poly_contact(x, y)


def column_plan():
    """x in a stage column from its left edge."""
    plan = {"main_pad": 0.4}
    plan["main"] = plan["main_pad"] + 0.5
    plan["slot"] = plan["main"] + island_width(STAGE["fingers"], STAGE["l"]) + 0.4
    plan["keeper"] = plan["slot"] + island_width(START_PULL["fingers"], START_PULL["l"]) + 0.4
    plan["v_p"] = plan["keeper"] + island_width(KEEPER["fingers"], KEEPER["l"]) + 0.45
    plan["v_n"] = plan["v_p"] + 0.6
    plan["keeper_pad"] = plan["v_n"] + 0.6
    plan["width"] = plan["keeper_pad"] + 0.4
    return plan


def half_stage(paint, plan, next_pad, own, other):
    """Stage inverter and keeper half on one output, which runs on to the gate pad at next_pad."""
    main_gates, main_terminals = inverter(paint, plan["main"], STAGE)
    keeper_gates, _ = inverter(paint, plan["keeper"], KEEPER)
    gate_pad(paint, plan["main_pad"], Y_OUT, main_gates[-1] + STAGE["l"])
    gate_pad(paint, plan["keeper_pad"], Y_CROSS, keeper_gates[0])
    paint.box("met1", main_terminals[1] - 0.115, Y_OUT - TRACK / 2, next_pad + 0.16, Y_OUT + TRACK / 2)
    paint.via1(own, Y_OUT)
    paint.box("met1", other - 0.16, Y_CROSS - TRACK / 2, plan["keeper_pad"] + 0.16, Y_CROSS + TRACK / 2)
    paint.via1(other, Y_CROSS)
    return main_terminals[1]


def start_pull(paint, x0):
    """XMSTN: drain on p0, gate on the enb line; returns where the line must reach."""
    fingers, length = START_PULL["fingers"], START_PULL["l"]
    width = finger(START_PULL["w"], fingers)
    gates, terminals = mos_row(paint, x0, Y_NTOP - width, width, fingers, length)
    for gate in gates:
        paint.box("poly", gate, Y_NTOP - width - ENDCAP, gate + length, Y_ENB)
    first, last = gates[0] + length / 2, gates[-1] + length / 2
    paint.box("poly", first - 0.135, Y_ENB - 0.165, last + 0.135, Y_ENB + 0.165)
    paint.cut("licon", first, Y_ENB, 0.17)
    paint.cut("npc", first, Y_ENB, 0.37)
    for k, x in enumerate(terminals):
        low, high = paint.contact_column(x, Y_NTOP - width, Y_NTOP)
        if k % 2 == 0:
            paint.strip(x, 0.0, high)
        else:
            paint.strip(x, low, Y_OUT)
    return first


# BANK
def bank_plan():
    """x in a bank from the centre of its capacitors, and the base of each row."""
    cap_width = max(w for _, w, _, _, _ in BANK)
    plan = {"cap_half": cap_width / 2}
    plan["switch"] = -(cap_width / 2 + 0.94 + max(island_width(f, SWITCH_L) for _, _, _, _, f in BANK))
    plan["tap"] = plan["switch"] - 0.575
    rows, y = [], Y_LAND + 0.25 + CAPM_TO_MET3 + 0.14
    for bit, w, l, switch_w, fingers in BANK:
        width = finger(switch_w, fingers)
        if width + 0.3 > l:
            sys.exit(f"ring.py: the switch finger of bit {bit} ({width} um) is taller than its capacitor; add fingers")
        rows.append((bit, w, l, width, fingers, y))
        y += l + CAP_GAP
    plan["rows"], plan["top"] = rows, y - CAP_GAP + 0.14
    return plan


def band_pad(row):
    bit, w, l, width, fingers, y = row
    return snap(y + l / 2 - width / 2) - 0.45


def bank(paint, plan):
    """Switches beside a column of MIM capacitors whose top plates share one met4 strap at x = 0."""
    tap = plan["tap"]
    paint.box("tap", tap - 0.205, Y_BANK + 0.6, tap + 0.205, plan["top"])
    paint.box("psdm", tap - 0.33, Y_BANK + 0.475, tap + 0.33, plan["top"] + 0.125)
    paint.contact_column(tap, Y_BANK + 0.6, plan["top"], tap=True)
    paint.box("met1", tap - 0.2, Y_BANK, tap + 0.2, plan["top"])
    x0 = plan["switch"]
    right = max(x0 + island_width(f, SWITCH_L) for _, _, _, _, f in BANK)
    paint.box("nsdm", x0 - 0.125, Y_BANK + 0.6, right + 0.125, plan["top"])
    paint.box("lvtn", x0 - 0.2, Y_BANK + 0.6, right + 0.2, plan["top"])

    for row in plan["rows"]:
        bit, w, l, width, fingers, y = row
        middle = y + l / 2
        bottom = snap(middle - width / 2)
        gates, terminals = mos_row(paint, x0, bottom, width, fingers, SWITCH_L)
        pad = band_pad(row)
        for gate in gates:
            paint.box("poly", gate, pad, gate + SWITCH_L, bottom + width + ENDCAP)
        first, last = gates[0] + SWITCH_L / 2, gates[-1] + SWITCH_L / 2
        paint.box("poly", first - 0.135, pad - 0.165, last + 0.135, pad + 0.165)
        paint.poly_contact(first, pad)
        paint.via1(first, pad)
        drains = []
        for k, x in enumerate(terminals):
            low, high = paint.contact_column(x, bottom, bottom + width)
            if k % 2 == 0:
                paint.strip(x, low, bottom + width + 0.5)
            else:
                paint.strip(x, low, high)
                paint.via1(x, middle)
                paint.via2(x, middle)
                drains.append(x)
        paint.box("met1", tap, bottom + width + 0.2, terminals[-1 if fingers % 2 == 0 else -2] + 0.115,
                  bottom + width + 0.5)

        # CAPACITOR
        paint.box("capm", -w / 2, y, w / 2, y + l)
        paint.box("met3", -w / 2 - 0.14, y - 0.14, w / 2 + 0.14, y + l + 0.14)
        paint.box("met3", drains[0] - 0.25, middle - 0.25, -w / 2 - 0.14, middle + 0.25)
        count = int((l - 0.48) / 0.4 + 1e-6) + 1
        span = (count - 1) * 0.4
        for k in range(count):
            for dx in (-0.2, 0.2):
                paint.cut("via3", dx, middle - span / 2 + k * 0.4, 0.2)

    top_row = plan["rows"][-1]
    paint.box("met4", -0.5, Y_LAND - 0.25, 0.5, top_row[5] + top_row[2])
    paint.via2(0.0, Y_LAND)
    paint.via3(0.0, Y_LAND)


# TOP
def draw():
    library = gdstk.Library("ring", unit=1e-6, precision=1e-9)
    paint = Painter(library.new_cell("ring"))
    column = column_plan()
    banks = bank_plan()

    # Pitch fits the wider of a stage column and a bank, whose tabs keep capm.11 from the next bank's caps.
    pitch = snap(max(column["width"], banks["cap_half"] + CAPM_TO_MET3 - banks["switch"] + 0.55))
    band_x = [0.4 + 0.6 * index for index in range(len(BANK))]
    start_x = band_x[-1] + 0.5
    start_pad = start_x + 0.4
    wrap_left = start_pad + 0.5 + island_width(START["fingers"], START["l"]) + 0.45
    wrap_start = (wrap_left, wrap_left + 0.5)
    origin = [snap(wrap_start[1] + 0.5 + k * pitch) for k in range(4)]
    wrap_end = (origin[3] + pitch + column["main_pad"], origin[3] + pitch + column["main_pad"] + 0.6)
    vss_x = wrap_end[1] + 0.9
    vring_x = vss_x + 0.6
    end_x = vring_x + 0.4

    # RAILS, TIES AND IMPLANTS
    for flip in (1, -1):
        paint.place(0, flip)
        paint.box("met1", start_x, Y_VRING - 0.3, end_x, Y_VRING + 0.3)
        paint.box("tap", start_x + 0.2, Y_VRING - 0.205, end_x - 0.2, Y_VRING + 0.205)
        paint.box("nsdm", start_x + 0.075, Y_VRING - 0.33, end_x - 0.075, Y_VRING + 0.33)
        paint.ties(start_x + 0.4, end_x - 0.4, Y_VRING)
        paint.box("nwell", start_x - 0.1, Y_PBOT - 0.18, end_x + 0.1, Y_NWELL)
        paint.box("psdm", start_x, Y_PBOT - 0.125, end_x, Y_PTOP + 0.125)
        paint.box("nsdm", start_x, Y_NTOP - WFN - 0.125, end_x, Y_NTOP + 0.125)
        paint.box("lvtn", start_x, Y_NTOP - WFN - 0.18, end_x, Y_NTOP + 0.25)
        paint.box("met1", start_x, Y_BANK, vss_x + 0.2, Y_BANK + 0.6)
    paint.place()
    paint.box("met1", start_x, -0.3, end_x, 0.3)
    paint.box("tap", start_x + 0.2, -0.205, end_x - 0.2, 0.205)
    paint.box("psdm", start_x + 0.075, -0.33, end_x - 0.075, 0.33)
    paint.ties(start_x + 0.4, end_x - 0.4, 0.0)

    # STAGES AND BANKS
    for k in range(4):
        x = {name: value + origin[k] for name, value in column.items() if name != "width"}
        next_pad = origin[k] + pitch + column["main_pad"]
        for flip, own, other, name in ((1, x["v_p"], x["v_n"], f"p{k}"), (-1, x["v_n"], x["v_p"], f"n{k}")):
            paint.place(0, flip)
            track = half_stage(paint, x, next_pad if k < 3 else wrap_end[0 if flip == 1 else 1], own, other)
            paint.label("met1", name, track, Y_OUT)
        paint.place()
        paint.box("met2", x["v_p"] - STRAP / 2, -Y_CROSS, x["v_p"] + STRAP / 2, Y_LAND)
        paint.box("met2", x["v_n"] - STRAP / 2, -Y_LAND, x["v_n"] + STRAP / 2, Y_CROSS)
        paint.place(x["v_p"], 1)
        bank(paint, banks)
        paint.place(x["v_n"], -1)
        bank(paint, banks)
    paint.place()

    # START-UP
    # Every column keeps a slot for XMSTN, so the four columns stay alike; only stage 0 fills it.
    pull_gate = start_pull(paint, origin[0] + column["slot"])
    gates, terminals = inverter(paint, start_pad + 0.5, START)
    gate_pad(paint, start_pad, Y_OUT, gates[-1] + START["l"])
    paint.box("met1", start_pad - 0.16, Y_OUT - TRACK / 2, start_pad + 0.16, Y_OUT + TRACK / 2)
    paint.label("met1", "en", start_pad, Y_OUT)
    for drain in terminals[1::2]:
        paint.cut("mcon", drain, Y_ENB, 0.17)
    paint.box("li", terminals[1] - 0.085, Y_ENB - 0.085, pull_gate + 0.165, Y_ENB + 0.085)

    # FEEDBACK
    # p3 returns to the n half of stage 0 and n3 to its p half.
    for flip, x_end, x_start in ((1, wrap_end[0], wrap_start[0]), (-1, wrap_end[1], wrap_start[1])):
        paint.place(0, flip)
        paint.via1(x_end, Y_OUT)
        paint.box("met2", x_end - STRAP / 2, Y_WRAP, x_end + STRAP / 2, Y_OUT)
        paint.via2(x_end, Y_WRAP)
        paint.via3(x_end, Y_WRAP)
        paint.box("met4", x_start - 0.25, Y_WRAP - 0.15, x_end + 0.25, Y_WRAP + 0.15)
        paint.via3(x_start, Y_WRAP)
        paint.via2(x_start, Y_WRAP)
        paint.box("met2", x_start - STRAP / 2, -Y_OUT, x_start + STRAP / 2, Y_WRAP)
        paint.via1(x_start, -Y_OUT)
        paint.box("met1", x_start - 0.16, -Y_OUT - TRACK / 2, origin[0] + column["main_pad"] + 0.16,
                  -Y_OUT + TRACK / 2)

    # BAND LINES
    # Each bit runs on met2 along its row of switches, and its two rows meet in the channel on the left.
    last = origin[3] + column["v_n"] + banks["switch"] + 0.6
    for x, row in zip(band_x, banks["rows"]):
        y = band_pad(row)
        for flip in (1, -1):
            paint.place(0, flip)
            paint.via1(x, y)
            paint.box("met2", x - 0.16, y - 0.15, last, y + 0.15)
        paint.place()
        paint.box("met1", x - 0.16, -y, x + 0.16, y)
        paint.label("met1", f"band{row[0]}", x, 0.0)

    # SUPPLY STRAPS
    # vss joins the stage rail to both bank rails at the right end, and vring joins the two stage rails.
    for flip in (1, -1):
        paint.place(0, flip)
        paint.via1(vss_x, Y_BANK + 0.3)
        paint.via1(vring_x, Y_VRING)
    paint.place()
    paint.via1(vss_x, 0.0)
    paint.box("met2", vss_x - 0.2, -Y_BANK - 0.6, vss_x + 0.2, Y_BANK + 0.6)
    paint.box("met2", vring_x - 0.2, -Y_VRING - 0.3, vring_x + 0.2, Y_VRING + 0.3)
    paint.label("met1", "vss", vss_x - 1.0, 0.0)
    paint.label("met2", "vring", vring_x, 0.0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    draw()
