# Batrel sampling array layout
import os
import sys
import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

PITCH = 1.8          # device slot
TRACK = 0.5          # met1 track pitch
BAND = 23.52         # two site rows, one logic tile
ROW = 11.76
BANDS = 10
CHANNEL_PITCH = 0.7  # met3 verticals
SLOT_BASE, SLOT_PITCH = 6.1, 0.64   # met4 slots above each capacitor row

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


# draw vias with their landing pads
def via1(cell, x, y):
    square(cell, "via1", x, y, 0.075)
    square(cell, "met1", x, y, 0.16)
    square(cell, "met2", x, y, 0.16)


def via2(cell, x, y, pad=0.19):
    square(cell, "via2", x, y, 0.1)
    square(cell, "met2", x, y, 0.185)
    square(cell, "met3", x, y, pad)


def via3(cell, x, y, pad=0.19):
    square(cell, "via3", x, y, 0.1)
    square(cell, "met3", x, y, pad)
    square(cell, "met4", x, y, 0.17)


def hwire(cell, name, y, x1, x2, width):
    box(cell, name, x1, y - width / 2, x2, y + width / 2)


def vwire(cell, name, x, y1, y2, width):
    box(cell, name, x - width / 2, y1, x + width / 2, y2)


def contact_to_met2(cell, x, y):
    square(cell, "mcon", x, y, 0.085)
    box(cell, "li1", x - 0.085, y - 0.18, x + 0.085, y + 0.18)
    via1(cell, x, y)


# draw one MOSFET, gate at x and diffusion from y, and return its source, gate and drain pins on met2
def transistor(cell, x, y, kind, w, l):
    half = l / 2
    contact_x = half + 0.055 + 0.085
    reach = half + 0.055 + 0.17 + 0.06
    box(cell, "diff", x - reach, y, x + reach, y + w)
    implant = "psdm" if kind.startswith("p") else "nsdm"
    box(cell, implant, x - reach - 0.125, y - 0.125, x + reach + 0.125, y + w + 0.125)
    if kind.endswith("l"):
        box(cell, "lvtn", x - half - 0.18, y - 0.18, x + half + 0.18, y + w + 0.18)

    # draw the gate and its contact above the diffusion
    gate_y = y + w + 0.4
    box(cell, "poly", x - half, y - 0.13, x + half, gate_y)
    box(cell, "poly", x - max(half, 0.135), gate_y - 0.165, x + max(half, 0.135), gate_y + 0.165)
    square(cell, "licon", x, gate_y, 0.085)
    square(cell, "npc", x, gate_y, 0.185)
    contact_to_met2(cell, x, gate_y)

    # jog the source and drain contacts out to their pins on li1
    count = max(1, int((w - 0.08 + 0.17) / 0.34 + 1e-6))
    span = 0.34 * count - 0.17
    first = y + (w - span) / 2
    pins = []
    for side in (-1, 1):
        column = x + side * contact_x
        for index in range(count):
            square(cell, "licon", column, first + 0.085 + 0.34 * index, 0.085)
        box(cell, "li1", column - 0.085, first - 0.08, column + 0.085, first + span + 0.08)
        pin_x = x + side * max(0.6, contact_x + 0.36)
        pin_y = first + 0.085
        box(cell, "li1", min(column, pin_x) - 0.085, pin_y - 0.085, max(column, pin_x) + 0.085, pin_y + 0.085)
        contact_to_met2(cell, pin_x, pin_y)
        pins.append((pin_x, pin_y))
    return pins[0], (x, gate_y), pins[1]


# draw a substrate or well tie and return its pin
def tap(cell, x, y, kind):
    box(cell, "tap", x - 0.25, y, x + 0.25, y + 0.5)
    box(cell, "psdm" if kind == "ptap" else "nsdm", x - 0.375, y - 0.125, x + 0.375, y + 0.625)
    square(cell, "licon", x, y + 0.25, 0.085)
    contact_to_met2(cell, x, y + 0.25)
    return (x, y + 0.25)


# place devices one slot each, left to right, and join every pin to its net's met1 track
def row_of_devices(cell, devices, tracks, base_y):
    spans = {}
    nwell = []
    x = PITCH / 2
    for device in devices:
        if device is None:
            x += PITCH
            continue
        if device[0] in ("ptap", "ntap"):
            pins = [(tap(cell, x, base_y, device[0]), device[1])]
            if device[0] == "ntap":
                nwell += [(x - 0.25, base_y + 0.5), (x + 0.25, base_y + 0.5)]
        else:
            kind, w, l, source, gate, drain = device
            pin_source, pin_gate, pin_drain = transistor(cell, x, base_y, kind, w, l)
            pins = [(pin_source, source), (pin_gate, gate), (pin_drain, drain)]
            if kind.startswith("p"):
                reach = l / 2 + 0.285
                nwell.append((x - reach, base_y + w))
                nwell.append((x + reach, base_y + w))
        for (pin_x, pin_y), net in pins:
            track_y = tracks[net]
            vwire(cell, "met2", pin_x, min(pin_y, track_y) - 0.16, max(pin_y, track_y) + 0.16, 0.26)
            via1(cell, pin_x, track_y)
            low, high = spans.get(net, (pin_x, pin_x))
            spans[net] = (min(low, pin_x), max(high, pin_x))
        x += PITCH

    # cover the pfets and their ties with one well, then draw the tracks
    if nwell:
        left = min(point[0] for point in nwell) - 0.18
        right = max(point[0] for point in nwell) + 0.18
        top = max(point[1] for point in nwell) + 0.18
        box(cell, "nwell", left, base_y - 0.18, right, top)
    for net, (low, high) in spans.items():
        hwire(cell, "met1", tracks[net], low - 0.16, high + 0.16, 0.26)
    return spans, x - PITCH / 2


# unit logic: plate A sampling and short, select drivers, local gates
# Plate A is sampled when the clamp opens and floats until its transfer, and any edge
# coupled into it while plate B floats moves its charge. Its tracks therefore run
# between vss shields, as far as the capacitor and the channel. The clamp lines sit
# apart, since their opposite edges slowed each other.
# The preamp lines each run between two supply tracks, so that both see one load.
LOGIC_NETS = ["shield0", "pre_p", "vss", "pre_n", "vdd", "ph1", "ph1e", "ph2", "w",
              "clamp", "share", "clampb", "sharb", "shield", "a_p", "a_n", "shield2",
              "samp", "sampb", "g1a", "g2a", "g3a", "r", "wn", "rn"]
GLOBAL_NETS = LOGIC_NETS[1:8]
LOGIC_TRACK = {net: 3.3 + TRACK * index for index, net in enumerate(LOGIC_NETS)}
LOGIC_DEVICES = [
    ("ptap", "vss"),
    ("n", 1.0, 0.15, "pre_p", "samp", "a_p"),
    ("n", 1.0, 0.15, "pre_n", "samp", "a_n"),
    ("ptap", "vss"),
    None,
    ("ntap", "vdd"),
    ("p", 1.0, 0.15, "pre_p", "sampb", "a_p"),
    ("p", 1.0, 0.15, "pre_n", "sampb", "a_n"),
    ("p", 1.0, 0.15, "a_n", "sharb", "a_p"),
    ("p", 0.84, 0.15, "vdd", "wn", "w"),
    ("p", 0.84, 0.15, "vdd", "rn", "r"),
    ("p", 0.42, 0.15, "vdd", "w", "sampb"),
    ("p", 0.42, 0.15, "vdd", "ph1", "sampb"),
    ("p", 0.84, 0.15, "vdd", "sampb", "samp"),
    ("p", 0.42, 0.15, "vdd", "w", "clampb"),
    ("p", 0.84, 0.15, "vdd", "ph1e", "clampb"),
    ("p", 1.68, 0.15, "vdd", "clampb", "clamp"),
    ("p", 0.42, 0.15, "vdd", "r", "sharb"),
    ("p", 0.42, 0.15, "vdd", "ph2", "sharb"),
    ("p", 0.84, 0.15, "vdd", "sharb", "share"),
    ("ntap", "vdd"),
    None,
    ("ptap", "vss"),
    ("n", 0.42, 0.15, "vss", "wn", "w"),
    ("n", 0.42, 0.15, "vss", "rn", "r"),
    ("n", 0.42, 0.15, "vss", "w", "g1a"),
    ("n", 0.42, 0.15, "g1a", "ph1", "sampb"),
    ("n", 0.42, 0.15, "vss", "sampb", "samp"),
    ("n", 0.42, 0.15, "vss", "w", "g2a"),
    ("n", 0.42, 0.15, "g2a", "ph1e", "clampb"),
    ("n", 0.84, 0.15, "vss", "clampb", "clamp"),
    ("n", 0.42, 0.15, "vss", "r", "g3a"),
    ("n", 0.42, 0.15, "g3a", "ph2", "sharb"),
    ("n", 0.42, 0.15, "vss", "sharb", "share"),
    ("ptap", "vss"),
]

# site: plate B switches of one capacitor, clamp to vcm and share to bus P
# The bus track runs below the devices, where no slot passes over it, so that the
# switch pins reach it by short stubs.
SITE_TRACK = {"b": 5.5, "vcm": 6.0, "vss": 6.5, "vdd": 7.0, "clamp": 7.8, "share": 8.3,
              "clampb": 8.8, "sharb": 9.3, "bus": 0.15}
SITE_GATES = ["clamp", "clampb", "share", "sharb"]
SITE_DEVICES = [
    ("ptap", "vss"),
    ("nl", 2.0, 0.15, "vcm", "clamp", "b"),
    ("ntap", "vdd"),
    ("p", 4.0, 0.15, "vcm", "clampb", "b"),
    ("pl", 0.42, 0.35, "b", "sharb", "bus"),
    ("nl", 0.5, 0.15, "bus", "share", "b"),
]
SITE_DROP = 2.6      # first gate drop from a met4 slot, inside the site cell, 2 um from plate B's
SITE_OFFSET = 5.6    # device row start inside the site cell
SITE_WIDTH = SITE_OFFSET + PITCH * len(SITE_DEVICES)

# the unit's wires to its n capacitor in channel order, plate A between two vss shields
# and the clamp lines apart, since their load sets how soon the clamp opens
LONG_NETS = ["clamp", None, "clampb", None, "share", "sharb", "vss", "a_n", "vss"]
# and their met4 slots along the capacitor row: plate A and its shields next to the
# capacitors, whose top plates float while they hold, the gate lines above, and one
# more shield in the top slot, below the plate B tab of the row above
# Slot 2 is the lowest that keeps a downward plate A arm 1.34 um from the capacitor below.
LONG_SLOTS = {"a_n": 2, "clamp": 4, "clampb": 6, "share": 7, "sharb": 8}
SHIELD_SLOTS = ((1,), (3, 9))


def make_logic():
    cell = layout.create_cell("sc_unit_logic")
    spans, width = row_of_devices(cell, LOGIC_DEVICES, LOGIC_TRACK, 0.4)
    for net in ("shield0", "shield", "shield2"):
        hwire(cell, "met1", LOGIC_TRACK[net], 0.0, width, 0.26)
        spans[net] = (0.0, width)
    return cell, spans, width


def make_site():
    cell = layout.create_cell("sc_site")
    inner = layout.create_cell("sc_site_devices")
    spans, width = row_of_devices(inner, SITE_DEVICES, SITE_TRACK, 0.6)
    cell.insert(db.DCellInstArray(inner.cell_index(), db.DTrans(SITE_OFFSET, 0)))

    # run gate and supply tracks from the capacitor's side and the bus track to the far end
    for net in SITE_GATES + ["vcm", "vss", "vdd"]:
        hwire(cell, "met1", SITE_TRACK[net], 0.0, SITE_OFFSET + spans[net][0], 0.26)
    hwire(cell, "met1", SITE_TRACK["bus"], SITE_OFFSET + spans["bus"][1], SITE_WIDTH, 0.26)
    hwire(cell, "met1", SITE_TRACK["b"], 0.44, SITE_OFFSET + spans["b"][0], 0.26)

    # drop plate B from the top plate's tab on met4 to the b track
    via3(cell, 0.6, 1.0, pad=0.25)
    via2(cell, 0.6, 1.0, pad=0.25)
    vwire(cell, "met2", 0.6, 1.0, SITE_TRACK["b"], 0.3)
    via1(cell, 0.6, SITE_TRACK["b"])
    return cell


# drawing in the left half's coordinates, mirrored about x_centre for the right half
class Side:

    def __init__(self, cell, side, centre):
        self.cell, self.side, self.centre = cell, side, centre

    def x(self, x):
        return x if self.side == 0 else 2 * self.centre - x

    def box(self, name, x1, y1, x2, y2):
        box(self.cell, name, self.x(x1), y1, self.x(x2), y2)

    def square(self, name, x, y, half):
        square(self.cell, name, self.x(x), y, half)

    def hwire(self, name, y, x1, x2, width):
        hwire(self.cell, name, y, self.x(x1), self.x(x2), width)

    def vwire(self, name, x, y1, y2, width):
        vwire(self.cell, name, self.x(x), min(y1, y2), max(y1, y2), width)

    def via(self, number, x, y, **pad):
        (via1, via2, via3)[number - 1](self.cell, self.x(x), y, **pad)

    def place(self, cell, x, y):
        trans = db.DTrans(x, y) if self.side == 0 else db.DTrans(db.DTrans.M90, self.x(x), y)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))

    def label(self, text, name, x, y):
        self.cell.shapes(layer[name]).insert(db.DText(text, db.DTrans(self.x(x), y)))


# draw one 5 um x 5 um MIM capacitor from (cx, cy), with plate A landed on the logic
# side ("left"), an arm to the met4 slot at y = plate_a, or both plates tied ("dummy")
def capacitor(draw, cx, cy, plate_a=None):
    draw.box("capm", cx, cy, cx + 5, cy + 5)
    draw.box("met3", cx - 0.14, cy - 0.14, cx + 5.14, cy + 5.14)
    # top plate contacts in one column on the site's side; a wider met4 cover only
    # adds wiring capacitance to plate A
    draw.box("met4", cx + 4.1, cy + 0.5, cx + 4.5, cy + 4.5)
    for j in range(4):
        draw.square("via3", cx + 4.3, cy + 0.7 + 1.2 * j, 0.1)
    if plate_a == "left":
        draw.box("met3", cx - 0.8, cy - 0.14, cx, cy + 5.14)
        draw.via(2, cx - 0.5, cy + 2.6)
    elif plate_a == "dummy":
        draw.box("met4", cx + 4.5, cy + 2.2, cx + 5.5, cy + 2.8)
        draw.square("via3", cx + 5.3, cy + 2.5, 0.1)
    elif plate_a is not None:
        if plate_a > cy:
            draw.box("met3", cx + 5, cy - 0.14, cx + 5.8, plate_a + 0.25)
        else:
            draw.box("met3", cx + 5, plate_a - 0.25, cx + 5.8, cy + 5.14)
        draw.via(3, cx + 5.5, plate_a)


def main(path):
    top = layout.create_cell("sc_array")
    logic, logic_spans, logic_width = make_logic()
    site = make_site()

    # lay out the left half, which the right half mirrors about x_centre
    # Each preamp spine runs between two supplies, the second vss before the phases.
    outer = {"vss": 1.0, "pre_p": 3.0, "vdd": 5.0, "pre_n": 7.0, "ph1": 10.0, "ph1e": 10.8, "ph2": 11.6}
    vss_second = 9.0
    x_logic = 13.0
    x_channel = x_logic + logic_width + 1.0
    x_dummy = x_channel + 10 * len(LONG_NETS) * CHANNEL_PITCH + 2.5
    x_cap = x_dummy + 8.0
    x_site = x_cap + 8.6
    x_centre = x_site + SITE_WIDTH + 1.6
    # Supply spines run between the capacitors and the sites, and bus P alone in the
    # centre, the near bus being bus_p on the left.
    spine = {"vcm": x_cap + 6.4, "vss": x_cap + 7.2, "vdd": x_cap + 8.0,
             "near": x_centre - 1.0, "far": x_centre + 1.0}
    y_top = BANDS * BAND
    y_links = {"pre_p": -14.0, "vss": -16.0, "pre_n": -18.0, "vdd": -20.0, "vcm": -22.0,
               "ph1": -23.0, "ph1e": -23.8, "ph2": -24.6}
    y_shield = -12.0

    # place compare units 18 and 19 in band 5, nearest the centre
    keep = iter(range(18))
    units = {}
    for band in range(BANDS):
        for side in (0, 1):
            units[(band, side)] = 18 + side if band == 5 else next(keep)

    bus_rows = {}
    for side in (0, 1):
        draw = Side(top, side, x_centre)

        # place the logic tiles and join their global nets
        for band in range(BANDS):
            y0 = band * BAND
            unit = units[(band, side)]
            draw.place(logic, x_logic, y0)
            for net in GLOBAL_NETS:
                y = y0 + LOGIC_TRACK[net]
                draw.hwire("met1", y, outer[net] - 0.16, x_logic + logic_spans[net][0], 0.26)
                draw.via(1, outer[net], y)
            draw.via(1, vss_second, y0 + LOGIC_TRACK["vss"])
            for net in ("shield0", "shield", "shield2"):
                y = y0 + LOGIC_TRACK[net]
                end = x_logic if net == "shield0" else x_cap - 1.0
                draw.hwire("met1", y, outer["vss"] - 0.16, end, 0.26)
                draw.via(1, outer["vss"], y)
            for net in ("wn", "rn"):
                y = y0 + LOGIC_TRACK[net]
                draw.hwire("met1", y, 0.0, x_logic + logic_spans[net][0], 0.26)
                draw.label("%s%d" % (net, unit), "met1_label", 0.2, y)

            # wire plate A and the plate B gates to the unit's p capacitor beside the tile
            y = y0 + LOGIC_TRACK["a_p"]
            draw.hwire("met1", y, x_logic + logic_spans["a_p"][1], x_cap - 0.5, 0.26)
            draw.via(1, x_cap - 0.5, y)
            draw.vwire("met2", x_cap - 0.5, y0 + 0.44 + 2.6, y, 0.3)
            for net in SITE_GATES:
                draw.hwire("met1", y0 + LOGIC_TRACK[net], x_logic + logic_spans[net][1], x_site + 0.2, 0.26)

            # wire the unit to its n capacitor, in row B of band 9 - band across the centre
            # The left half's wires run along row B and the right half's along row A below it.
            target = (BANDS - 1 - band) * BAND + ROW
            run = target if side == 0 else target - ROW
            shields = []
            for index, net in enumerate(LONG_NETS):
                x = x_channel + CHANNEL_PITCH * (len(LONG_NETS) * band + index) + 0.35
                if net is None:
                    continue
                if net == "vss":
                    shields.append(x)
                    continue
                y = y0 + LOGIC_TRACK[net]
                slot = run + SLOT_BASE + SLOT_PITCH * LONG_SLOTS[net]
                if net == "a_n":
                    draw.hwire("met1", y, x_logic + logic_spans[net][1], x, 0.26)
                    a_range = (min(y, slot), max(y, slot))
                draw.via(1, x, y)
                draw.via(2, x, y)
                draw.vwire("met3", x, y, slot, 0.3)
                draw.via(3, x, slot)
                if net == "a_n":
                    end = 2 * x_centre - (x_cap + 5.5)
                else:
                    end = 2 * x_centre - (x_site + SITE_DROP + 0.8 * SITE_GATES.index(net))
                    track = target + SITE_TRACK[net]
                    draw.via(3, end, slot, pad=0.25)
                    draw.via(2, end, slot, pad=0.25)
                    draw.vwire("met2", end, min(track, slot) - 0.185, max(track, slot) + 0.185, 0.37)
                    draw.via(1, end, track)
                draw.hwire("met4", slot, x, end, 0.34)

            # shield plate A in the channel and along the row, from the tile's vss track
            y = y0 + LOGIC_TRACK["vss"]
            draw.hwire("met1", y, x_logic + logic_spans["vss"][1], max(shields), 0.26)
            for x, slot_indices in zip(shields, SHIELD_SLOTS):
                slots = [run + SLOT_BASE + SLOT_PITCH * index for index in slot_indices]
                draw.via(1, x, y)
                draw.via(2, x, y)
                draw.vwire("met3", x, min([y, a_range[0] - 0.5] + slots), max([a_range[1] + 0.5] + slots), 0.3)
                for slot in slots:
                    draw.via(3, x, slot)
                    draw.hwire("met4", slot, x, 2 * x_centre - (x_cap + 5.2), 0.34)

        # place the sites: row A holds a p capacitor, row B the n capacitor of a unit across
        for row in range(2 * BANDS):
            y0 = row * ROW
            band = row // 2
            if row % 2 == 0:
                unit = units[(band, side)]
                polarity = "p"
                capacitor(draw, x_cap, y0 + 0.44, "left")
            else:
                unit = units[(BANDS - 1 - band, 1 - side)]
                polarity = "n"
                arm = y0 + SLOT_BASE + SLOT_PITCH * LONG_SLOTS["a_n"] - ROW * (1 - side)
                capacitor(draw, x_cap, y0 + 0.44, arm)
            draw.place(site, x_site, y0)
            draw.hwire("met4", y0 + 1.0, x_cap + 4.5, x_site + 0.85, 0.6)

            # join the site to the spines, keep units to bus P crossed
            straight = "bus_p" if polarity == "p" else "bus_n"
            crossed = "bus_n" if polarity == "p" else "bus_p"
            bus = straight if unit >= 18 else crossed
            near_bus = "bus_p" if side == 0 else "bus_n"
            for net in ("vdd", "vss", "vcm"):
                y = y0 + SITE_TRACK[net]
                draw.hwire("met1", y, spine[net] - 0.16, x_site + 0.2, 0.26)
                draw.via(1, spine[net], y)
            name = "near" if bus == near_bus else "far"
            y = y0 + SITE_TRACK["bus"]
            draw.hwire("met1", y, x_site + SITE_WIDTH - 0.2, spine[name] + 0.16, 0.26)
            draw.via(1, spine[name], y)
            bus_rows.setdefault(bus, []).append(y)

        # ring the capacitors with dummies, both plates on vss
        for row in range(-1, 2 * BANDS + 1):
            capacitor(draw, x_dummy, row * ROW + 0.44, "dummy")
        for row in (-1, 2 * BANDS):
            capacitor(draw, x_cap, row * ROW + 0.44, "dummy")
        draw.box("met3", x_dummy - 0.5, -ROW + 0.2, x_dummy + 5.6, 2 * BANDS * ROW + 5.7)
        for row in (-1, 2 * BANDS):
            draw.box("met3", x_dummy - 0.5, row * ROW + 0.2, x_cap + 5.6, row * ROW + 5.7)
        draw.via(2, x_cap + 5.3, -ROW + 3.0)
        draw.via(1, x_cap + 5.3, -ROW + 3.0)
        draw.hwire("met1", -ROW + 3.0, x_cap + 5.3, spine["vss"], 0.3)
        draw.via(1, spine["vss"], -ROW + 3.0)

        # draw the supply spines
        for name in ("vdd", "vss", "vcm"):
            draw.vwire("met2", spine[name], y_links[name] - 0.16, y_top, 0.3)
            draw.via(1, spine[name], y_links[name])

        # draw the outer spines
        for net, x in outer.items():
            draw.vwire("met2", x, y_links[net] - 0.16, y_top - BAND + LOGIC_TRACK[net] + 0.16, 0.3)
            draw.via(1, x, y_links[net])
        draw.vwire("met2", vss_second, y_links["vss"] - 0.16, y_top - BAND + LOGIC_TRACK["vss"] + 0.16, 0.3)
        for x in (outer["vss"], vss_second):
            draw.via(1, x, y_links["vss"])
            draw.via(1, x, y_shield)

    # draw bus P, each spine as long as its connections
    for side, name in ((0, "bus_p"), (1, "bus_n")):
        draw = Side(top, side, x_centre)
        draw.vwire("met2", spine["near"], min(bus_rows[name]) - 0.16, max(bus_rows[name]) + 0.16, 0.2)
        draw.label(name, "met2_label", spine["near"], min(bus_rows[name]))

    # link the halves below the array, with a vss shield above pre_p
    hwire(top, "met1", y_shield, outer["vss"] - 0.2, 2 * x_centre - outer["vss"] + 0.2, 0.3)
    for net in GLOBAL_NETS:
        hwire(top, "met1", y_links[net], outer[net] - 0.2, 2 * x_centre - outer[net] + 0.2, 0.3)
        top.shapes(layer["met1_label"]).insert(db.DText(net, db.DTrans(x_centre - 10.0, y_links[net])))
    hwire(top, "met1", y_links["vcm"], spine["vcm"] - 0.2, 2 * x_centre - spine["vcm"] + 0.2, 0.3)
    top.shapes(layer["met1_label"]).insert(db.DText("vcm", db.DTrans(x_centre, y_links["vcm"])))

    layout.write(path)


def picture(png, gds):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props("%s/sky130A/libs.tech/klayout/tech/sky130A.lyp" % os.environ.get("PDK_ROOT", "/opt/pdk"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 640, 640)
    print("sc_array_layout: wrote %s" % png)


if __name__ == "__main__":
    if sys.argv[1] == "--png":
        picture(sys.argv[2], sys.argv[3])
    else:
        main(sys.argv[1])
        print("sc_array_layout: wrote %s" % sys.argv[1])
