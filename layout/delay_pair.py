#!/usr/bin/env python3
"""Draw delay_pair, both skew-trim lines of orgel-skew, with gdstk."""

import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "delay_pair.gds"
PICTURE = ROOT / "layout" / "delay_pair.png"

# kit layers (layer, datatype), coordinates in nm
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
LABEL = 25

# varactor slot and strip pitch
SLOT = 1140
STRIP = 510

# banks left to right (control line, strips, units per strip)
BANKS = [("C5", 16, 10), ("C4", 16, 5), ("C3", 8, 5), ("C2", 4, 5), ("C1", 2, 5), ("C0", 1, 5),
         ("F5", 16, 2), ("F4", 8, 2), ("F3", 4, 2), ("F2", 2, 2), ("F1", 1, 2), ("F0", 1, 1)]

# drivers per code bit, NAND (pairs, NMOS and PMOS finger) and inverter (fingers, NMOS and PMOS finger)
NANDS = {5: (24, 2000, 500), 4: (12, 2000, 500), 3: (6, 2000, 500), 2: (3, 2000, 500), 1: (2, 1500, 375), 0: (1, 1500, 375)}
INVERTERS = {5: (3, 1600, 800), 4: (2, 1200, 600), 3: (1, 1200, 600), 2: (1, 600, 300), 1: (1, 300, 150), 0: (1, 150, 150)}

# decoupling MIM sides by shelf
SHELVES = [
    [("C5", 24000), ("C4", 17000), ("C3", 12000), ("F5", 10700), ("C2", 8490), ("F4", 7590)],
    [("C1", 6000), ("F3", 5370), ("C0", 4240), ("F2", 3790), ("F1", 2680), ("F0", 1900)],
]


class Cell:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        if any(value % 5 for value in (x0, y0, x1, y1)):
            raise ValueError(f"off the 5 nm grid on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))

    def via(self, level, x, y):
        self.box(VIA[level], x - 95, y - 95, x + 95, y + 95)

    def stack(self, x, y, low, high):
        """Vias from metal low up to metal high, with a 390 nm pad on every metal."""
        for level in range(low, high + 1):
            self.box(METAL[level], x - 195, y - 195, x + 195, y + 195)
        for level in range(low, high):
            self.via(level, x, y)

    def contacts(self, x, y0, y1):
        """One column of contacts inside [y0, y1], which already leaves the 70 nm enclosure."""
        count = max(1, (y1 - y0 + 180) // 340)
        used = count * 160 + (count - 1) * 180
        start = y0 + (y1 - y0 - used) // 10 * 5
        for index in range(count):
            bottom = start + index * 340
            self.box(CONT, x - 80, bottom, x + 80, bottom + 160)


# logic rows

def row(c, y, rails, devices):
    """Rails over rails=(x0, x1); substrate and well ties, well and p implant over devices=(x0, x1)."""
    c.box(METAL[1], rails[0], y, rails[1], y + 480)
    c.box(METAL[1], rails[0], y + 7100, rails[1], y + 7580)
    x0, x1 = devices
    c.box(ACTIV, x0, y + 90, x1, y + 390)
    c.box(PSD, x0 - 30, y + 60, x1 + 30, y + 420)
    c.box(ACTIV, x0, y + 7200, x1, y + 7500)
    for x in range(x0 + 200, x1 - 150, 400):
        c.box(CONT, x - 80, y + 160, x + 80, y + 320)
        c.box(CONT, x - 80, y + 7270, x + 80, y + 7430)
    c.box(NWELL, x0 - 240, y + 4490, x1 + 240, y + 7800)
    c.box(PSD, x0, y + 4500, x1, y + 7170)


def stripe(c, x0, y, length, wn, wp, nets_n, nets_p, gates, levels, inner=None):
    """NMOS and PMOS fingers on common poly. Returns the diffusion x, the outputs' x and the gate pads' x.

    levels maps each gate net to "A" (bus at y + 3800) or "B" (y + 4250). Source columns on VSS and
    VDD run to the rails, the NMOS-only net inner to a Metal2 bus across the NMOS, and every other net
    to a Metal1 bus at y + 3350 between the devices.
    """
    gap = 80 + (140 if min(wn, wp) < 300 else 110)
    pitch = length + 2 * gap
    xs = [x0 + index * pitch for index in range(len(nets_n))]
    outputs, ends = {}, {}
    for side, width, nets in (("n", wn, nets_n), ("p", wp, nets_p)):
        # Narrow devices are inset so their contact heads stay clear of the well edge.
        inset = 75 if width < 300 else 0
        bottom = y + 3000 - width - inset if side == "n" else y + 4800 + inset
        top = bottom + width
        middle = (bottom + top) // 2
        ends[side] = bottom if side == "n" else top
        if width >= 300:
            c.box(ACTIV, xs[0] - 150, bottom, xs[-1] + 150, top)
            low, high = bottom + 70, top - 70
        else:
            c.box(ACTIV, xs[0], bottom, xs[-1], top)
            low, high = middle - 80, middle + 80
        for x, net in zip(xs, nets):
            if net is None:
                continue
            if width < 300:
                c.box(ACTIV, x - 150, middle - 150, x + 150, middle + 150)
            c.contacts(x, low, high)
            if net == "VSS":
                c.box(METAL[1], x - 80, y, x + 80, high + 50)
            elif net == inner:
                c.box(METAL[1], x - 80, low - 50, x + 80, high + 50)
                c.box(METAL[1], x - 145, middle - 105, x + 145, middle + 105)
                c.via(1, x, middle)
                outputs.setdefault(net, set()).add(x)
            elif net == "VDD":
                c.box(METAL[1], x - 80, low - 50, x + 80, y + 7580)
            else:
                if side == "n":
                    c.box(METAL[1], x - 80, low - 50, x + 80, y + 3470)
                else:
                    c.box(METAL[1], x - 80, y + 3230, x + 80, high + 50)
                outputs.setdefault(net, set()).add(x)

    for index in range(len(gates)):
        c.box(GATPOLY, xs[index] + gap, ends["n"] - 180, xs[index + 1] - gap, ends["p"] + 180)

    # gate bars and contacts
    groups = []
    for index, net in enumerate(gates):
        if groups and groups[-1][0] == net:
            groups[-1][2] = index
        else:
            groups.append([net, index, index])
    pads = {}
    for net, first, last in groups:
        middle = (first + last + 1) / 2
        column = min(range(first, last + 2), key=lambda k: (k % 2, abs(k - middle), k))
        xc = xs[column]
        c.box(GATPOLY, min(xs[first] + gap, xc - 150), y + 3650, max(xs[last + 1] - gap, xc + 150), y + 3950)
        c.box(CONT, xc - 80, y + 3720, xc + 80, y + 3880)
        level = y + (3800 if levels[net] == "A" else 4250)
        c.box(METAL[1], xc - 160, y + 3655, xc + 160, level + 145)
        c.via(1, xc, level)
        pads.setdefault(net, []).append(xc)
    for net, places in pads.items():
        level = y + (3800 if levels[net] == "A" else 4250)
        c.box(METAL[2], min(places) - 145, level - 100, max(places) + 145, level + 100)

    for net, places in outputs.items():
        if net == inner:
            middle = y + 3000 - wn // 2
            run(c, METAL[2], min(places), max(places), middle)
        else:
            c.box(METAL[1], min(places) - 145, y + 3230, max(places) + 145, y + 3470)
        outputs[net] = sorted(places)
    return xs, outputs, pads


def inverter(c, x0, y, length, wn, wp, fingers, node_in, node_out):
    nets_n = ["VSS" if k % 2 == 0 else node_out for k in range(fingers + 1)]
    nets_p = ["VDD" if k % 2 == 0 else node_out for k in range(fingers + 1)]
    return stripe(c, x0, y, length, wn, wp, nets_n, nets_p, [node_in] * fingers, {node_in: "A"})


def nand(c, x0, y, wn, wp, pairs, code, node_out):
    """Series NMOS (code at the output, RANGE at the rail) and parallel PMOS, pairs fingers each."""
    count = 2 * pairs + 1
    inner = node_out + "m"
    nets_n = ["VSS" if k % 4 == 0 else node_out if k % 4 == 2 else inner for k in range(count)]
    nets_p = ["VDD" if k % 2 == 0 else node_out for k in range(count)]
    gates = ["RANGE" if k % 4 in (0, 3) else code for k in range(2 * pairs)]
    return stripe(c, x0, y, 130, wn, wp, nets_n, nets_p, gates, {code: "A", "RANGE": "B"}, inner)


def run(c, layer, x0, x1, y):
    """A 200 nm wide horizontal wire over vias at x0 and x1, at least the minimum area long."""
    grow = max(145, (760 - (x1 - x0)) // 10 * 5 + 5)
    c.box(layer, x0 - grow, y - 100, x1 + grow, y + 100)


def output_via(c, x, y, down=None, up=False):
    """Via from an output bus to Metal2 at y + 3340, then Metal2 down to y=down and/or Metal3 up."""
    level = y + 3340
    c.via(1, x, level)
    c.box(METAL[2], x - 100, level - 145 if down is None else down, x + 100, level + 145)
    if up:
        c.via(2, x, level)
        c.box(METAL[3], x - 100, level - 145, x + 100, level + 145)
    return level


# varactor array

def bank_array(c, x_start, y0):
    """The banks of one line, a column each, strips upward from y0. Returns each bank's control strap
    (x, lowest y), the N2 strap's y range and the array's right end and top.

    Every poly finger crosses all strips of its column and meets the N2 strap below the array once.
    The end fingers are dummies: gate, source and drain on the bank's own line.
    """
    straps, x, top = {}, x_start, y0
    for bank, strips, units in BANKS:
        slots = units + 2
        last = x + slots * SLOT
        high = y0 + (strips - 1) * STRIP
        for strip in range(strips):
            middle = y0 + strip * STRIP
            c.box(ACTIV, x, middle - 75, last, middle + 75)
            for slot in range(slots + 1):
                xc = x + slot * SLOT
                c.box(ACTIV, xc - 150, middle - 150, xc + 150, middle + 150)
                c.box(CONT, xc - 80, middle - 80, xc + 80, middle + 80)
        for slot in range(slots + 1):
            xc = x + slot * SLOT
            c.box(METAL[1], xc - 80, y0 - 130, xc + 80, high + 330)
        for slot in range(slots):
            gate = x + slot * SLOT + 220
            if slot in (0, slots - 1):
                c.box(GATPOLY, gate, y0 - 255, gate + 700, high + 560)
                c.box(CONT, gate + 270, high + 330, gate + 430, high + 490)
            else:
                c.box(GATPOLY, gate, y0 - 255, gate + 700, high + 255)
                c.box(GATPOLY, gate + 200, y0 - 590, gate + 500, y0 - 255)
                c.box(CONT, gate + 270, y0 - 520, gate + 430, y0 - 360)
        strap = last + 500
        c.box(METAL[1], x - 130, high + 280, strap + 145, high + 540)
        c.via(1, strap, high + 410)
        straps[bank] = (strap, high + 265)
        top = max(top, high + 540)
        x = strap + 500
    return straps, (y0 - 570, y0 - 310), x - 500, top


def substrate_strip(c, x0, x1, y, rail_from):
    """Substrate tie centred at y, its Metal1 run left to x=rail_from."""
    c.box(ACTIV, x0, y - 150, x1, y + 150)
    c.box(PSD, x0 - 30, y - 180, x1 + 30, y + 180)
    for x in range(x0 + 200, x1 - 150, 400):
        c.box(CONT, x - 80, y - 80, x + 80, y + 80)
    c.box(METAL[1], rail_from, y - 130, x1, y + 130)


# decoupling

def mim(c, x0, y0, side, land):
    """One cap_cmim with its top plate led down to a TopVia1 landing at x=land. Returns the landing's y."""
    c.box(MIM, x0, y0, x0 + side, y0 + side)
    c.box(TOPMETAL1, x0 - 100, y0 - 100, x0 + side + 100, y0 + side + 100)
    count = max(1, (side - 720 + 840) // 1260)
    start = x0 + (side - (count * 1260 - 840)) // 10 * 5
    for i in range(count):
        for j in range(count):
            x, y = start + i * 1260, y0 + (start - x0) + j * 1260
            c.box(VMIM, x, y, x + 420, y + 420)
    y = y0 - 1510
    c.box(TOPMETAL1, land - 820, y - 630, land + 820, y0)
    c.box(TOPVIA1, land - 210, y - 210, land + 210, y + 210)
    c.box(METAL[5], land - 310, y - 310, land + 310, y + 310)
    c.via(4, land, y)
    c.box(METAL[4], land - 195, y - 195, land + 195, y + 195)
    return y


# one line

def draw_line():
    c = Cell("delay_line")
    marks = {}

    # clock stages
    ys = 2000
    x_in, x = 2000, 2800
    xs1, out1, _ = inverter(c, x, ys, 200, 800, 1600, 1, "IN", "N1")
    x = xs1[-1] + 800
    xs2, out2, _ = inverter(c, x, ys, 130, 1750, 1750, 2, "N1", "N2")
    x = xs2[-1] + 800
    xs3, out3, _ = inverter(c, x, ys, 200, 1000, 2000, 1, "N2", "N3")
    x = xs3[-1] + 800
    xs4, out4, _ = inverter(c, x, ys, 130, 1000, 2000, 1, "N3", "OUT")
    stage_end = xs4[-1] + 500

    for source, target in ((out1["N1"][0], xs2[0]), (out2["N2"][0], xs3[0]), (out3["N3"][0], xs4[0])):
        level = output_via(c, source, ys)
        c.box(METAL[2], source - 100, level, source + 100, ys + 3900)
        c.box(METAL[2], source - 100, ys + 3700, target, ys + 3900)
    c.box(METAL[2], x_in - 100, ys + 3700, xs1[0], ys + 3900)
    c.box(METAL[2], x_in - 100, 500, x_in + 100, ys + 3900)
    marks["IN"] = x_in
    x_out = out4["OUT"][0]
    output_via(c, x_out, ys, down=0)
    marks["OUT"] = x_out

    # varactor banks and N2 strap
    spine = out2["N2"][0]
    y0 = ys + 9600
    straps, (n2_low, n2_high), array_end, array_top = bank_array(c, spine + 700, y0)
    c.box(METAL[1], spine - 145, n2_low, array_end, n2_high)
    c.via(1, spine, (n2_low + n2_high) // 2)
    c.box(METAL[2], spine - 100, ys + 3340, spine + 100, (n2_low + n2_high) // 2 + 145)

    # array substrate ties
    substrate_strip(c, spine + 400, array_end, n2_low - 500, 300)
    substrate_strip(c, spine + 400, array_end, array_top + 600, 300)
    array_top += 790

    # drivers, NAND and inverter of each bit
    yd = array_top + 12 * 460 + 1000
    x = 3200
    drivers, codes = {}, {}
    range_x = x - 700
    taken = [strap for strap, _low in straps.values()]
    for bit in range(5, -1, -1):
        pairs, wn, wp = NANDS[bit]
        while min(abs(x + pairs * 1020 + 300 - other) for other in taken) < 410:
            x += 100
        xs, outs, pads = nand(c, x, yd, wn, wp, pairs, f"CODE{bit}", f"C{bit}")
        # The output is tapped beside the NAND, where no series-node bus runs.
        tap = xs[-1] + 300
        c.box(METAL[1], max(outs[f"C{bit}"]), yd + 3230, tap + 145, yd + 3470)
        drivers[f"C{bit}"] = tap
        codes[bit] = xs[-1] + 800
        taken += [tap, codes[bit]]
        x = xs[-1] + 1200
        fingers, wn, wp = INVERTERS[bit]
        pitch = 130 + 2 * (80 + (140 if min(wn, wp) < 300 else 110))
        while min(abs(x + pitch - other) for other in taken) < 410:
            x += 100
        xs, outs, inverter_pads = inverter(c, x, yd, 130, wn, wp, fingers, f"CODE{bit}", f"F{bit}")
        taken.append(outs[f"F{bit}"][0])
        drivers[f"F{bit}"] = outs[f"F{bit}"][0]
        c.box(METAL[2], min(pads[f"CODE{bit}"]) - 145, yd + 3700, inverter_pads[f"CODE{bit}"][0] + 145, yd + 3900)
        x = xs[-1] + 800
    driver_end = x - 300
    c.box(METAL[2], range_x - 145, yd + 4150, driver_end - 500, yd + 4350)
    for code_x in codes.values():
        c.via(2, code_x, yd + 3800)
    c.via(2, range_x, yd + 4250)

    # lower channel to the bank straps
    nets = [f"C{bit}" for bit in range(5, -1, -1)] + [f"F{bit}" for bit in range(5, -1, -1)]
    verticals = [straps[net][0] for net in nets] + [drivers[net] for net in nets]
    apart(verticals, 410, "Metal2 verticals of the lower channel")
    apart([drivers[net] for net in nets] + list(codes.values()) + [range_x], 410, "Metal3 risers of the drivers")
    for index, net in enumerate(nets):
        track = array_top + 600 + index * 460
        strap, low = straps[net]
        driver = drivers[net]
        c.box(METAL[2], strap - 100, low, strap + 100, track + 145)
        c.via(2, strap, track)
        c.via(2, driver, track)
        run(c, METAL[3], min(strap, driver), max(strap, driver), track)
        output_via(c, driver, yd, down=track - 145, up=True)

    # decoupling shelves and their risers
    upper = yd + 7800 + 600
    shelf_y = upper + 11 * 460 + 2500
    risers = [drivers[net] for net in nets] + list(codes.values()) + [range_x]
    landings, plates, right = {}, [], 0
    for shelf in SHELVES:
        x = 3000
        for net, side in shelf:
            land = free_place(x - 100 + 820, x + side - 720, risers, 420)
            risers.append(land)
            landings[net] = (land, mim(c, x, shelf_y, side, land))
            x += side + 2000
        right = max(right, x - 2000 + 600)
        top = shelf_y + shelf[0][1] + 600
        plates.append((shelf_y - 600, top))
        shelf_y = top + 3400
    for bottom, top in plates:
        c.box(METAL[5], 300, bottom, right, top)
    for index, net in enumerate(nets):
        track = upper + index * 460
        driver = drivers[net]
        land, land_y = landings[net]
        c.box(METAL[3], driver - 100, yd + 3340, driver + 100, track + 145)
        c.via(3, driver, track)
        c.via(3, land, track)
        c.via(3, land, land_y)
        c.box(METAL[3], land - 100, track - 145, land + 100, land_y + 195)
        run(c, METAL[4], min(driver, land), max(driver, land), track)

    # rails and supply risers
    width = max(right, driver_end, straps["F0"][0] + 600) + 1500
    y_range = plates[-1][1] + 800
    y_vss, y_vdd, y_top = y_range + 800, y_range + 1600, y_range + 2400
    row(c, ys, (300, width - 300), (2300, stage_end))
    row(c, yd, (300, width - 300), (2600, driver_end))
    c.box(METAL[3], 300, ys, 1300, y_vss + 195)
    c.box(METAL[3], width - 1300, ys + 7100, width - 300, y_vdd + 195)
    for y in (ys + 240, n2_low - 500, array_top - 190, yd + 240):
        c.stack(800, y, 1, 3)
    for y in (ys + 7340, yd + 7340):
        c.stack(width - 800, y, 1, 3)
    for bottom, top in plates:
        c.stack(800, (bottom + top) // 2, 3, 5)
    c.stack(800, y_vss, 3, 4)
    c.stack(width - 800, y_vdd, 3, 4)
    for code_x in codes.values():
        c.box(METAL[3], code_x - 100, yd + 3655, code_x + 100, y_top)
    c.box(METAL[3], range_x - 100, yd + 4105, range_x + 100, y_range + 145)
    c.via(3, range_x, y_range)

    marks.update(width=width, codes=codes, range=range_x, y_range=y_range, y_vss=y_vss, y_vdd=y_vdd, y_top=y_top)
    return c, marks


def apart(places, distance, what):
    ordered = sorted(places)
    for a, b in zip(ordered, ordered[1:]):
        if b - a < distance:
            raise SystemExit(f"{what}: {a} and {b} nm are closer than {distance} nm")


def free_place(low, high, used, distance):
    """The place in [low, high] on a 5 nm grid nearest its middle that keeps distance from every used one."""
    middle = (low + high) // 10 * 5
    for step in range(0, high - low + 5, 5):
        for x in (middle - step, middle + step):
            if low <= x <= high and all(abs(x - other) >= distance for other in used):
                return x
    raise SystemExit(f"no free riser between {low} and {high} nm")


# the pair

def draw_pair():
    line, marks = draw_line()
    pair = Cell("delay_pair")
    pitch = marks["width"] + 1000
    for index in range(2):
        pair.cell.add(gdstk.Reference(line.cell, (index * pitch / 1000, 0)))

    # The IN label sits midway on the trunk, so both first stages see the same length.
    left, right = marks["IN"], marks["IN"] + pitch
    for x in (left, right):
        pair.stack(x, 500, 2, 4)
    pair.box(METAL[4], left - 195, 400, right + 195, 600)
    label(pair, "IN", METAL[4], (left + right) // 2, 500)

    ends = (0, pitch + marks["width"])
    pair.box(METAL[4], ends[0] + 300, marks["y_range"] - 100, ends[1] - 300, marks["y_range"] + 100)
    pair.box(METAL[4], ends[0] + 300, marks["y_vss"] - 195, ends[1] - 300, marks["y_vss"] + 195)
    pair.box(METAL[4], ends[0] + 300, marks["y_vdd"] - 195, ends[1] - 300, marks["y_vdd"] + 195)
    label(pair, "RANGE", METAL[4], ends[0] + 600, marks["y_range"])
    label(pair, "VSS", METAL[4], ends[0] + 600, marks["y_vss"])
    label(pair, "VDD", METAL[4], ends[0] + 600, marks["y_vdd"])
    for index in range(2):
        shift = index * pitch
        label(pair, f"OUT{index}", METAL[2], shift + marks["OUT"], 100)
        for bit, x in marks["codes"].items():
            label(pair, f"CODE{index}_{bit}", METAL[3], shift + x, marks["y_top"] - 100)
    return line, pair


def label(c, text, layer, x, y):
    c.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL))


# picture

COLOURS = [("Activ", ACTIV, "#3a9d23"), ("GatPoly", GATPOLY, "#d62728"), ("Metal1", METAL[1], "#1f77b4"),
           ("Metal2", METAL[2], "#9467bd"), ("Metal3", METAL[3], "#17becf"), ("Metal4", METAL[4], "#bcbd22"),
           ("MIM", MIM, "#ff7f0e")]


def picture(pair):
    flat = pair.cell.copy("picture", deep_copy=True).flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(10, 10 * (y1 - y0) / (x1 - x0) + 1.2), dpi=100)
    for name, layer, colour in COLOURS:
        for polygon in flat.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.fill(*polygon.points.T, color=colour, alpha=0.35, linewidth=0)
        axes.fill([], [], color=colour, alpha=0.35, label=name)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.12), ncol=len(COLOURS), frameon=False, fontsize=8)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("delay_pair")
    figure.tight_layout()
    PICTURE.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PICTURE)
    plt.close(figure)


def main():
    line, pair = draw_pair()
    library = gdstk.Library("delay_pair", unit=1e-6, precision=1e-9)
    library.add(line.cell, pair.cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    picture(pair)


if __name__ == "__main__":
    main()
