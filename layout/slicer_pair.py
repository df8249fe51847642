# Slicer pair layout

import argparse
import pathlib

import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16)}

# half the centre distance of the two slicer columns (nm)
COLUMN_X = 24000


def nm(value):
    return int(round(value * 1000 / 5)) * 5


class Layout:
    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, net, layer, x, y):
        self.labels.append((net, layer, x, y))


class Strip:
    """Fingers on one diffusion, columns[i] and columns[i + 1] either side of gates[i]."""

    def __init__(self, lay, kind, x0, y0, w, l, columns, gates, down=(), pads=None, align="bottom", join=False):
        self.w, self.l = nm(w), nm(l)
        self.pitch = self.l + 280
        self.x0 = x0
        self.y0 = y0 if align == "bottom" else y0 - self.w
        self.y1 = self.y0 + self.w
        self.columns, self.gates = columns, gates
        self.cx = [x0 + 145 + index * self.pitch for index in range(len(columns))]
        self.gx = [self.cx[index] + 140 + self.l // 2 for index in range(len(gates))]
        self.x1 = self.cx[-1] + 145
        self.pins = {}
        self.npc = {}
        self.draw(lay, kind, set(down), pads or {}, join)
        for boxes in self.npc.values():
            lay.box(NPC, min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes),
                    max(b[3] for b in boxes))

    def draw(self, lay, kind, down, pads, join):
        lay.box(DIFF, self.x0, self.y0, self.x1, self.y1)
        implant = NSDM if kind == "n" else PSDM
        lay.box(implant, self.x0 - 125, self.y0 - 125, self.x1 + 125, self.y1 + 125)
        if kind == "p":
            lay.box(NWELL, self.x0 - 180, self.y0 - 180, self.x1 + 180, self.y1 + 180)

        # source and drain columns
        count = max(1, (self.w - 290) // 340 + 1)
        first = self.y0 + (self.w - (count - 1) * 340 - 170) // 2
        first -= first % 5
        li_low, li_high = first - 80, first + (count - 1) * 340 + 250
        for index, net in enumerate(self.columns):
            x = self.cx[index]
            for cut in range(count):
                lay.box(LICON, x - 85, first + cut * 340, x + 85, first + cut * 340 + 170)
            lay.box(LI, x - 85, li_low, x + 85, li_high)
            if net is None:
                continue
            y = first
            while y + 170 <= li_high - 80:
                lay.box(MCON, x - 85, y, x + 85, y + 170)
                y += 360
            lay.box(MET1, x - 130, li_low, x + 130, li_high)
            self.pins.setdefault(net, []).append((x, li_low if index in down else li_high))

        # gates, each with its own pad unless the strip shares one
        if join:
            self.gate(lay, self.gates[0], 0, len(self.gates) - 1, *next(iter(pads.values()), ("t", 0, None)))
            return
        for index, net in enumerate(self.gates):
            spec = pads.get(index, ("t", index % 2, None))
            if spec is None:
                # contacted elsewhere, through poly shared with another strip
                lay.box(POLY, self.gx[index] - self.l // 2, self.y0 - 130, self.gx[index] + self.l // 2, self.y1 + 130)
                continue
            self.gate(lay, net, index, index, *spec)

    def gate(self, lay, net, first, last, side, level, at):
        left = self.gx[first] - self.l // 2
        right = self.gx[last] + self.l // 2
        if at is None:
            x = (self.gx[first] + self.gx[last]) // 2
        else:
            x = self.cx[at] if isinstance(at, int) else self.cx[at[0]] + at[1]
        offset = 350 + level * 560
        pad = self.y1 + offset if side == "t" else self.y0 - offset - 170
        for finger in range(first, last + 1):
            gx = self.gx[finger]
            if side == "t":
                lay.box(POLY, gx - self.l // 2, self.y0 - 130, gx + self.l // 2, pad + 250)
            else:
                lay.box(POLY, gx - self.l // 2, pad - 80, gx + self.l // 2, self.y1 + 130)
        lay.box(POLY, min(left, x - 135), pad - 80, max(right, x + 135), pad + 250)
        lay.box(LICON, x - 85, pad, x + 85, pad + 170)
        self.npc.setdefault(side, []).append((x - 185, pad - 100, x + 185, pad + 270))
        lay.box(LI, x - 85, pad - 80, x + 85, pad + 250)
        lay.box(MCON, x - 85, pad, x + 85, pad + 170)
        lay.box(MET1, x - 130, pad - 80, x + 130, pad + 250)
        self.pins.setdefault(net, []).append((x, pad + 250 if side == "t" else pad - 80))


def via1(lay, x, y):
    lay.box(VIA1, x - 75, y - 75, x + 75, y + 75)
    lay.box(MET1, x - 130, y - 160, x + 130, y + 160)
    lay.box(MET2, x - 160, y - 150, x + 160, y + 150)


def via2(lay, x, y):
    lay.box(VIA2, x - 100, y - 100, x + 100, y + 100)
    lay.box(MET2, x - 185, y - 150, x + 185, y + 150)
    lay.box(MET3, x - 165, y - 165, x + 165, y + 165)


def bar(lay, y, pins, extent=None, layer=MET2):
    """Met1 stubs from pins to a horizontal bar at y, which spans at least extent."""
    xs = [x for x, _ in pins] + list(extent or ())
    last = None
    for x, start in sorted(pins):
        lay.box(MET1, x - 130, start, x + 130, y)
        if last is not None and x - last < 500:
            lay.box(MET1, last, y - 160, x, y + 160)
            continue
        via1(lay, x, y)
        if layer == MET3:
            via2(lay, x, y)
        last = x
    if layer == MET2:
        lay.box(MET2, min(xs) - 160, y - 100, max(xs) + 160, y + 100)
    else:
        lay.box(MET3, min(xs) - 250, y - 170, max(xs) + 250, y + 170)


def riser(lay, x, y0, y1):
    """Met3 between two met2 bars."""
    via2(lay, x, y0)
    via2(lay, x, y1)
    lay.box(MET3, x - 170, y0, x + 170, y1)


def tap(lay, kind, x0, y0, x1, pins=()):
    """Substrate or well tap 0.41 um high from y0, with met1 stubs from pins."""
    y1 = y0 + 410
    lay.box(TAP, x0, y0, x1, y1)
    implant = PSDM if kind == "p" else NSDM
    lay.box(implant, x0 - 125, y0 - 125, x1 + 125, y1 + 125)
    if kind == "n":
        lay.box(NWELL, x0 - 250, y0 - 250, x1 + 250, y1 + 250)
    count = (x1 - x0 - 240 - 170) // 340 + 1
    for index in range(count):
        x = x0 + 120 + index * 340
        lay.box(LICON, x, y0 + 120, x + 170, y0 + 290)
        if index % 2 == 0:
            lay.box(MCON, x, y0 + 120, x + 170, y0 + 290)
    lay.box(LI, x0 + 40, y0 + 40, x1 - 40, y1 - 40)
    lay.box(MET1, x0 + 40, y0 + 60, x1 - 40, y1 - 60)
    for x, start in pins:
        lay.box(MET1, x - 130, start, x + 130, y0 + 200)


def stack(lay, x, y):
    via1(lay, x, y)
    via2(lay, x, y)


def straight(lay, x, y0, y1):
    lay.box(MET1, x - 130, y0, x + 130, y1)


# one half of the pair
# Each half is drawn in its column's frame u (nm) from the column's axis, the a side (dacp,
# strongarm_n, outn, the set side, the lower sinks) at u < 0 facing the centre line. The b side
# is its mirror image with the names swapped. The other half is the mirror image of this one.
SWAP = {"dacp": "dacn", "sa_n": "sa_p", "buffer_n": "buffer_p", "outn": "outp", "q": "qb",
        "sign_lower": "sign_raise"}
SWAP.update({value: key for key, value in SWAP.items()})
SHARED = {"inp", "inn", "clock", "bias", "vdd", "vss"}


def mirror(at, last):
    if at is None:
        return None
    if isinstance(at, int):
        return last - at
    return last - at[0], -at[1]


class Half:
    def __init__(self, lay, axis, prefix, code):
        self.lay, self.axis, self.prefix, self.code = lay, axis, prefix, code

    def x(self, u):
        return self.axis + u

    def net(self, name, side=-1):
        if side > 0:
            name = SWAP.get(name, name)
            if name and name.startswith("lower_"):
                name = "raise_" + name[6:]
        if name in SHARED or name is None:
            return name
        if name.startswith("code"):
            return self.code + name[4:]
        if name == "sign_raise":
            return self.code + "5"
        if name == "sign_lower":
            return self.prefix + "sign_b"
        return self.prefix + name

    def mos(self, kind, side, u0, y0, w, l, columns, gates, down=(), pads=None, align="bottom", swap=True,
            join=False):
        """A strip at u0 on the a side (side -1), or its mirror image on the b side (side 1)."""
        width = 290 + len(gates) * (nm(l) + 280)
        rename = (lambda name: self.net(name, side)) if swap else self.net
        columns = [rename(name) if name else None for name in columns]
        gates = [rename(name) for name in gates]
        down = set(down)
        pads = dict(pads or {})
        if side > 0:
            u0 = -(u0 + width)
            last = len(columns) - 1
            columns, gates = columns[::-1], gates[::-1]
            down = {last - index for index in down}
            pads = {len(gates) - 1 - index: spec and (spec[0], spec[1], mirror(spec[2], last))
                    for index, spec in pads.items()}
        return Strip(self.lay, kind, self.x(u0), y0, w, l, columns, gates, down, pads, align, join)


def draw_slicer(half, tail_w):
    lay, x = half.lay, half.x
    d = {}
    for side in (-1, 1):
        # input pair, ABBA over two strips, so that dacp and dacn each own two end columns
        d["pair", side] = half.mos("n", side, -2050, 4000, 2, 0.25, ["dacp", "tail", "dacn"], ["inp", "inn"],
                                   down={1}, pads={0: ("b", 0, 0), 1: ("b", 0, 2)}, swap=False)
        # end dummies
        for u in (-2050 - 330, -700 + 330):
            u = u if side < 0 else -u
            lay.box(POLY, x(u) - 125, 3870, x(u) + 125, 6130)
        # the DAC's steer and dump switches beside the drains, every pad under a dacp column
        # Bits 4 and 3 share one strip at 1.2 um (bit 4 as two fingers), bits 2, 1 and 0 sit lower
        # and further out, below the mux's tap.
        d["steer", side] = half.mos("n", side, -5620, 4000, 1.2, 0.15,
                                    ["vdd", "lower_steer4", "dacp", "lower_steer4", "vdd", "lower_steer3", "dacp"],
                                    ["clock_b", "clock", "clock", "clock_b", "clock_b", "clock"],
                                    down={0, 1, 3, 4, 5}, pads={0: ("b", 1, 2), 1: ("b", 0, 2), 2: ("b", 0, 2),
                                                                3: ("b", 1, 6), 4: ("b", 1, 6), 5: ("b", 0, 6)})
        d["steer_low", side] = half.mos("n", side, -9990, 2400, 0.42, 0.15,
                                        ["vdd", "lower_steer1", "dacp", "lower_steer0", "vdd"],
                                        ["clock_b", "clock", "clock", "clock_b"], down={0, 1, 3, 4},
                                        pads={0: ("b", 1, 2), 1: ("b", 0, 2), 2: ("b", 0, 2), 3: ("b", 1, 2)})
        d["steer_two", side] = half.mos("n", side, -7710, 2400, 0.6, 0.15, ["vdd", "lower_steer2", "dacp"],
                                        ["clock_b", "clock"], down={0, 1}, pads={0: ("b", 1, 2), 1: ("b", 0, 2)})
        # StrongARM and buffer nfets, tops aligned
        # The latch gates' pads stand off from the drain line between them.
        d["latch_n", side] = half.mos("n", side, -1600, 10600, 2, 0.15, ["dacp", "sa_n"], ["sa_p"], down={0},
                                      pads={0: ("t", 0, (0, -150))}, align="top")
        # The first inverter's gate pads sit outboard of its vss and vdd columns, away from its
        # own output.
        d["first_n", side] = half.mos("n", side, -3700, 10600, 0.42, 0.15, ["vss", "buffer_n"], ["sa_n"],
                                      down={0}, pads={0: ("t", 0, (0, -330))}, align="top")
        d["second_n", side] = half.mos("n", side, -5000, 10600, 1.26, 0.15, ["vss", "outn"], ["buffer_n"],
                                       down={0}, pads={0: ("t", 0, 0)}, align="top")
        # pfets, each drain straight above its nfet's
        # The latch pfet sits a column inboard of its nfet, so that their gates, joined by the bar,
        # run beside the drain only partly.
        d["latch_p", side] = half.mos("p", side, -1170, 14700, 2, 0.15, ["sa_n", "vdd"], ["sa_p"], down={0},
                                      pads={0: ("b", 0, (1, 300))})
        d["pre_out", side] = half.mos("p", side, -2600, 14700, 1, 0.15, ["vdd", "sa_n"], ["clock"], down={1},
                                      pads={0: ("t", 0, 1)})
        d["first_p", side] = half.mos("p", side, -3700, 14700, 2.5, 0.15, ["vdd", "buffer_n"], ["sa_n"],
                                      down={1}, pads={0: ("b", 0, (0, -330))})
        d["second_p", side] = half.mos("p", side, -5000, 14700, 0.84, 0.15, ["vdd", "outn"], ["buffer_n"],
                                       down={1}, pads={0: ("b", 0, 0)})
        d["pre_dac", side] = half.mos("p", side, -6300, 14700, 2, 0.15, ["dacp", "vdd"], ["clock"], down={0},
                                      pads={0: ("t", 0, 0)})
        # SR latch, set side on the a side
        d["set_input", side] = half.mos("p", side, -1900, 19400, 2, 0.15, ["vdd", "q"], ["outn"], down={0},
                                        pads={0: ("t", 0, 0)})
        d["set_hold", side] = half.mos("p", side, -900, 19400, 0.84, 0.15, ["vdd", "q"], ["qb"], down={0},
                                       pads={0: ("t", 0, 0)})
        d["set_n", side] = half.mos("n", side, -1600, 25200, 1.5, 0.15, ["q", None, "vss"], ["outn", "qb"],
                                    pads={0: ("b", 0, None), 1: ("b", 1, None)})

    # tail, its clock contacts under both tail columns
    n = half.net
    d["tail"] = Strip(lay, "n", x(-575), 0, tail_w / 2, 0.15, [n("tail"), "vss", n("tail")], ["clock", "clock"],
                      down={1}, pads={0: ("b", 0, 0), 1: ("b", 0, 2)})
    tap(lay, "p", x(-1800), -1600, x(1800), d["tail"].pins["vss"])

    def pins(net, *keys):
        strips = [d["tail"]] if "tail" in keys else []
        strips += [d[key, side] for key in keys if key != "tail" for side in (-1, 1)]
        return [p for strip in strips for p in strip.pins.get(net, [])]

    # clock under the tail, on to the spine on the centre line
    tracks = [(x(-2325), 3565), (x(2325), 3565)]
    bar(lay, -435, pins("clock", "tail") + tracks, extent=[0, x(11500)])

    # tail, then the inputs on met3 over both halves
    bar(lay, 2300, pins(n("tail"), "tail", "pair"))
    # Both trunks run on past the b side's DAC strips, so that they pass the same dacp and dacn
    # wiring that they cross on the a side on their way from the centre line.
    inputs = [x(-1905), x(9900), 0]
    bar(lay, 3565, pins("inp", "pair"), extent=inputs, layer=MET3)
    bar(lay, 2900, pins("inn", "pair"), extent=inputs, layer=MET3)

    # dacp and dacn bars, each on the lower track on its own side
    # They swap tracks on the axis, dacn down on met2 and dacp over it on met3, so that each sees
    # the same neighbours: the upper track runs under the buffers' vss taps.
    for name, sign in (("dacp", -1), ("dacn", 1)):
        group = pins(n(name), "pair", "steer", "latch_n") + [(x(6305 * sign), 3450)]
        for side, y in ((sign, 6500), (-sign, 7400)):
            inner = 0 if name == "dacn" else 600
            bar(lay, y, [p for p in group if (p[0] - half.axis) * side > 0], extent=[x(6155 * side), x(inner * side)])
    lay.box(MET2, x(-100), 6500, x(100), 7400)
    via2(lay, x(-600), 6500)
    via2(lay, x(600), 7400)
    lay.box(MET3, x(-770), 6500, x(-430), 7120)
    lay.box(MET3, x(-770), 6780, x(770), 7120)
    lay.box(MET3, x(430), 6780, x(770), 7400)
    for side in (-1, 1):
        # The riser stands inboard of the pfet, away from the mux beside the minus column.
        start = d["pre_dac", side].pins[n("dacp", side)][0]
        bar(lay, 13600, [start], extent=[x(5600 * side)])
        riser(lay, x(5600 * side), 6500, 13600)

    # buffer nfet sources
    for side in (-1, 1):
        low, high = sorted([x(7000 * side), x(2600 * side)])
        tap(lay, "p", low, 7700, high, [d[key, side].pins["vss"][0] for key in ("first_n", "second_n")])

    # StrongARM and buffer nodes, each nfet terminal straight below its pfet's
    for side in (-1, 1):
        for key, net in (("latch", "sa_n"), ("first", "buffer_n"), ("first", "sa_n"),
                         ("second", "outn"), ("second", "buffer_n")):
            net = n(net, side)
            (x0, y0), = [p for p in d[key + "_n", side].pins[net]]
            (x1, y1), = [p for p in d[key + "_p", side].pins[net]]
            assert x0 == x1, (key, net)
            straight(lay, x0, y0, y1)
    # Each bar ends at its own last pin, so that the two overlap only across the latch.
    for name, y in (("sa_n", 11800), ("sa_p", 13000)):
        group = pins(n(name), "latch_n", "first_n", "pre_out", "latch_p")
        for x0, y0 in group:
            via1(lay, x0, y)
            straight(lay, x0, y0, y)
        lay.box(MET2, min(p[0] for p in group) - 160, y - 150, max(p[0] for p in group) + 160, y + 150)
    for side in (-1, 1):
        bar(lay, 12400, d["first_n", side].pins[n("buffer_n", side)] + d["second_n", side].pins[n("buffer_n", side)])

    # outputs up to the SR latch
    for side in (-1, 1):
        out = d["second_n", side].pins[n("outn", side)][0][0]
        stack(lay, out, 13600)
        riser(lay, out, 13600, 23800)

    # clock up outside the column, clear of the input trunks, then the vdd tap
    # Inside the column the riser ran beside only the b side's nets.
    bar(lay, 17800, pins("clock", "pre_out", "pre_dac"), extent=[x(11500)])
    riser(lay, x(11500), -435, 17800)
    tap(lay, "n", x(-24000) - 545, 18400, x(6000), pins("vdd", "latch_p", "pre_out", "first_p", "second_p", "pre_dac",
                                                 "set_input", "set_hold"))

    # SR latch: q and qb low in the channel, the inputs above them
    for name, y in (("q", 22600), ("qb", 23200)):
        group = pins(n(name), "set_input", "set_hold", "set_n")
        high = [p for p in group if p[1] > 26000]
        for x0, y0 in high:
            # the nfet drain, up to its own channel and back down by met3
            straight(lay, x0, y0, 27000)
            via1(lay, x0, 27000)
            riser(lay, x0, y, 27000)
        bar(lay, y, [p for p in group if p[1] < 26000], extent=[p[0] for p in high])
    for side in (-1, 1):
        group = [p for p in pins(n("outn", side), "set_input", "set_n")]
        bar(lay, 23800, group, extent=[d["second_n", side].pins[n("outn", side)][0][0]])
    tap(lay, "p", x(-7000), 27400, x(7000), pins("vss", "set_n"))

    # vss taps joined by met3 at the column's edges, clear of the input trunks
    for u in (-6800, 6800):
        stack(lay, x(u), 7905)
        stack(lay, x(u), 27605)
        lay.box(MET3, x(u) - 170, 7905, x(u) + 170, 27605)
    # The b side's drop to the DAC's tap steps outboard, clear of the dacn track and the input trunks.
    lay.box(MET3, x(6800) - 170, 7740, x(10800) + 170, 8070)
    riser(lay, x(10800), DAC_TAP + 205, 7905)
    lay.label("inp", MET3, 0, 3565)
    lay.label("inn", MET3, 0, 2900)
    return d


# trim DAC under its slicer
# Rows from the top: the steering nodes' mirrors (tops aligned), the enables (bottoms aligned) over
# the vss tap, then the enable decode in two rows whose nfet and pfet gates share their poly, over
# the vdd tap and the code bars. Each bit's mirror, enable and decode sit in one column under its
# steering node's line, bit 4's decode half a column inboard, clear of the b side's vss riser.
MIRROR_TOP, ENABLE_Y, DAC_TAP, DECODE_N, DECODE_P, DECODE_TAP = -2700, -18300, -19900, -21300, -23700, -27800
LB_Y, OUT_Y = -22120, -22720
# bit: (mirror width, mirror length, mirror left edge, enable width, decode output column)
BITS = {3: (5.04, 1.85, -3470, 2.52, -1195), 4: (10.08, 1.85, -6460, 5.04, -5815),
        2: (2.52, 1.85, -9410, 1.26, -9265), 1: (1.26, 1.85, -12130, 0.63, -11985),
        0: (0.63, 2.2, -15200, 0.42, -15055)}


def contact(lay, x, y, gate_x, length):
    """Poly contact at x beside a gate whose poly runs through y."""
    lay.box(POLY, min(x - 135, gate_x - length // 2), y - 165, max(x + 135, gate_x + length // 2), y + 165)
    lay.box(LICON, x - 85, y - 85, x + 85, y + 85)
    lay.box(NPC, x - 185, y - 185, x + 185, y + 185)
    lay.box(LI, x - 85, y - 165, x + 85, y + 165)
    lay.box(MCON, x - 85, y - 85, x + 85, y + 85)
    lay.box(MET1, x - 130, y - 165, x + 130, y + 165)


def gate_pair(lay, n_strip, p_strip):
    """Poly from each nfet gate down to the pfet gate below it."""
    for gx in n_strip.gx:
        lay.box(POLY, gx - n_strip.l // 2, p_strip.y1, gx + n_strip.l // 2, n_strip.y0)


def draw_dac(half, d):
    lay, x, n = half.lay, half.x, half.net

    def at(u, side):
        return x(u if side < 0 else -u)

    def pin(strip, net):
        return strip.pins[net][0]

    vss_pins, vdd_pins, bias_pins = [], [], []
    code_y = {bit: DECODE_TAP - 800 - 600 * bit for bit in range(5)}
    sign_y = DECODE_N + 995
    for side in (-1, 1):
        steer, low, two = d["steer", side], d["steer_low", side], d["steer_two", side]

        # clock and clock_b from the pads under the dacp columns to their tracks
        for strip, clock_y, dump_y in ((steer, 3565, 3005), (low, 1965, 1405), (two, 1965, 1405)):
            for net, y in (("clock", clock_y), (n("clock_b", side), dump_y)):
                for px, _ in strip.pins[net]:
                    via1(lay, px, y)
        xs = sorted(p[0] for p in steer.pins["clock"])
        inner = xs[-1] if side < 0 else xs[0]
        track = at(-2325, side)
        lay.box(MET1, min(inner, track) - 130, 3400, max(inner, track) + 130, 3730)
        lay.box(MET2, xs[0] - 160, 3465, xs[-1] + 160, 3665)
        lay.box(MET2, min(xs[0], at(-5890, side)) - 160, 2905, max(xs[-1], at(-5890, side)) + 160, 3105)
        straight(lay, at(-5890, side), 400, 3005)
        for y in (400, 1405, 3005):
            via1(lay, at(-5890, side), y)
        via1(lay, track, 1965)
        bar(lay, 1965, [], extent=[at(-8985, side), track])
        bar(lay, 1405, [], extent=[at(-8985, side), at(-5890, side)])

        # dacp of the lower strips up the track beside the mux
        bar(lay, 3450, [pin(low, n("dacp", side)), pin(two, n("dacp", side))], extent=[at(-6305, side)])
        via1(lay, at(-6305, side), 3450)
        # fill the notch between the two vias
        lay.box(MET2, min(at(-6305, side), at(-6705, side)), 3300, max(at(-6305, side), at(-6705, side)), 3600)
        vdd_pins += steer.pins["vdd"] + low.pins["vdd"] + two.pins["vdd"]

        # steering nodes down to their mirrors
        mirrors = {}
        for bit, (width, length, left, enable_w, out_u) in BITS.items():
            columns = ["lower_steer%d" % bit, "lower_source%d" % bit]
            if bit != 3:
                columns = columns[::-1]
            source = columns.index("lower_source%d" % bit)
            mirrors[bit] = half.mos("n", side, left, MIRROR_TOP, width, length, columns, ["bias"],
                                    down={source}, pads={0: ("t", 0, source)}, align="top")
            bias_pins += mirrors[bit].pins["bias"]
        node = lambda bit: n("lower_steer%d" % bit, side)
        bar(lay, 2450, steer.pins[node(4)] + [pin(mirrors[4], node(4))])
        straight(lay, pin(steer, node(3))[0], pin(mirrors[3], node(3))[1], pin(steer, node(3))[1])
        straight(lay, pin(two, node(2))[0], pin(mirrors[2], node(2))[1], pin(two, node(2))[1])
        bar(lay, -900, [pin(low, node(0)), pin(mirrors[0], node(0))])
        bar(lay, -1350, [pin(low, node(1)), pin(mirrors[1], node(1))])

        # enables under the mirrors' sources, their gates' decode below the vss tap
        for bit, (width, length, left, enable_w, out_u) in BITS.items():
            source_net = n("lower_source%d" % bit, side)
            source = pin(mirrors[bit], source_net)
            source_u = source[0] - half.axis if side < 0 else half.axis - source[0]
            enable = half.mos("n", side, source_u - 575, ENABLE_Y, enable_w, 0.15,
                              ["vss", "lower_source%d" % bit], ["lower_enable%d" % bit], down={0},
                              pads={0: ("b", 0, 1)})
            straight(lay, source[0], pin(enable, source_net)[1], source[1])
            vss_pins.extend(enable.pins["vss"])
            gate = pin(enable, n("lower_enable%d" % bit, side))
            out = at(out_u, side)
            via1(lay, gate[0], gate[1] + 165)
            lay.box(MET2, min(gate[0], out) - 160, gate[1] + 15, max(gate[0], out) + 160, gate[1] + 315)
            riser(lay, out, OUT_Y, gate[1] + 165)
            via1(lay, out, OUT_Y)

            # nand and inverter, nfets over pfets
            c0 = out_u - 1990
            enable_b = "lower_enable_b%d" % bit
            nand_n = half.mos("n", side, c0 - 145, DECODE_N, 0.42, 0.15, [enable_b, None, "vss"],
                              ["code%d" % bit, "sign_lower"], down={0}, pads={0: ("t", 0, 0), 1: ("t", 1, 1)},
                              align="top")
            nand_p = half.mos("p", side, c0 - 145, DECODE_P, 0.42, 0.15, ["vdd", enable_b, "vdd"],
                              ["code%d" % bit, "sign_lower"], down={0, 2}, pads={0: None, 1: None}, align="top")
            inv_n = half.mos("n", side, out_u - 575, DECODE_N, 0.42, 0.15, ["vss", "lower_enable%d" % bit],
                             [enable_b], down={1}, pads={0: None}, align="top")
            inv_p = half.mos("p", side, out_u - 575, DECODE_P, 0.84, 0.15, ["vdd", "lower_enable%d" % bit],
                             [enable_b], down={0}, pads={0: None}, align="top")
            for upper, lower in ((nand_n, nand_p), (inv_n, inv_p)):
                gate_pair(lay, upper, lower)
            vss_pins.extend(nand_n.pins["vss"] + inv_n.pins["vss"])
            vdd_pins.extend(nand_p.pins["vdd"] + inv_p.pins["vdd"])
            enable = n("lower_enable%d" % bit, side)
            straight(lay, out, pin(inv_p, enable)[1], pin(inv_n, enable)[1])
            inverter_gate = at(out_u - 430, side)
            contact(lay, inverter_gate, LB_Y, inv_n.gx[0], inv_n.l)
            bar(lay, LB_Y, [pin(nand_n, n(enable_b, side)), pin(nand_p, n(enable_b, side)), (inverter_gate, LB_Y)])

            # code down to its bar under the decode, sign along the pads
            code = pin(nand_n, half.code + str(bit))
            stack(lay, code[0], code[1] - 165)
            riser(lay, code[0], code_y[bit], code[1] - 165)
            lay.box(MET2, at(c0, -1) - 160, code_y[bit] - 100, at(c0, 1) + 160, code_y[bit] + 100)
            bar(lay, sign_y, [pin(nand_n, n("sign_lower", side))], extent=[at(-320, side)])
    for bit, y in code_y.items():
        lay.label(half.code + str(bit), MET2, x(0), y)
    lay.label(half.code + "5", MET2, x(2000), sign_y)

    # sign inverter on the centre line, sign_b to the a side, code5 from the b side
    sign_b = n("sign_lower")
    inverter_n = Strip(lay, "n", x(-465), DECODE_N - 420, 0.42, 0.15, [sign_b, "vss"], [half.code + "5"],
                       down={0}, pads={0: None})
    inverter_p = Strip(lay, "p", x(-465), DECODE_P - 840, 0.84, 0.15, [sign_b, "vdd"], [half.code + "5"],
                       down={1}, pads={0: None})
    gate_pair(lay, inverter_n, inverter_p)
    straight(lay, x(-320), inverter_p.pins[sign_b][0][1], inverter_n.pins[sign_b][0][1])
    stack(lay, x(-320), OUT_Y)
    riser(lay, x(-320), OUT_Y, sign_y)
    contact(lay, x(320), LB_Y, inverter_n.gx[0], inverter_n.l)
    stack(lay, x(320), LB_Y)
    riser(lay, x(320), LB_Y, sign_y)
    vss_pins += inverter_n.pins["vss"]
    vdd_pins += inverter_p.pins["vdd"]

    # clock inverter past bit 0, clock from the tail's bar and clock_b up to its bar
    clock_b = n("clock_b")
    clock_n = Strip(lay, "n", x(-18750), DECODE_N - 1680, 1.68, 0.15, ["vss", clock_b], ["clock"], down={1},
                    pads={0: None})
    clock_p = Strip(lay, "p", x(-18750), DECODE_P - 3360, 3.36, 0.15, ["vdd", clock_b], ["clock"], down={0},
                    pads={0: None})
    gate_pair(lay, clock_n, clock_p)
    straight(lay, x(-18175), clock_p.pins[clock_b][0][1], clock_n.pins[clock_b][0][1])
    contact(lay, x(-18905), -23340, clock_n.gx[0], clock_n.l)
    for u, top in ((-18905, -435), (-18175, 400)):
        stack(lay, x(u), -23340)
        riser(lay, x(u), -23340, top)
    bar(lay, 400, [], extent=[x(-18175), x(5740)])
    vss_pins += clock_n.pins["vss"]
    vdd_pins += clock_p.pins["vdd"]

    # bias decap in two halves, one a side, and the bias bar over the mirrors to the centre line
    for side in (-1, 1):
        decap = half.mos("n", side, -16050, -6300, 4, 8, ["vss", "vss"], ["bias"], down={0, 1},
                         pads={0: ("t", 0, 0)}, align="top")
        bias_pins += decap.pins["bias"]
        vss_pins += decap.pins["vss"]
    bar(lay, MIRROR_TOP + 435, bias_pins, extent=[x(-24000)])
    lay.label("bias", MET2, x(-24000) + 500, MIRROR_TOP + 435)

    # vss tap under the enables, joined to the tail's tap, the b side's riser and across the centre line
    tap(lay, "p", x(-24000) - 545, DAC_TAP, x(17300), vss_pins)
    # The centre riser starts above the tap, clear of the sign risers' ends.
    stack(lay, x(0), -1395)
    straight(lay, x(0), DAC_TAP + 200, -19000)
    stack(lay, x(0), -19000)
    stack(lay, x(10800), DAC_TAP + 205)
    riser(lay, x(0), -19000, -1395)
    lay.label("vss", MET1, x(-23500), DAC_TAP + 205)

    # vdd: the dump drains' bar up to the vdd tap, the decode's tap up to the bar
    tap(lay, "n", x(-19150), DECODE_TAP, x(17300), [p for p in vdd_pins if p[1] < DECODE_N])
    lay.box(NWELL, x(-19450), DECODE_TAP - 250, x(17600), DECODE_P + 200)
    bar(lay, 850, [p for p in vdd_pins if p[1] > 0], extent=[x(12200)])
    # The riser stays outside the column, clear of the b side's dacn wiring.
    riser(lay, x(12200), 850, 18605)
    riser(lay, x(8450), DECODE_TAP + 205, 850)
    stack(lay, x(8450), DECODE_TAP + 205)
    bar(lay, 18605, [], extent=[x(5300), x(12200)])
    via1(lay, x(5300), 18605)


def draw_pair():
    lay = Layout()
    half = Half(lay, COLUMN_X, "minus_", "mcode")
    draw_dac(half, draw_slicer(half, 3.5))

    # the plus half, mirrored about the centre line
    def rename(net):
        if net.startswith("minus_"):
            return "plus_" + net[6:]
        if net.startswith("mcode"):
            return "pcode" + net[5:]
        return net

    lay.boxes += [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in lay.boxes]
    lay.labels += [(rename(net), layer, -x, y) for net, layer, x, y in lay.labels if rename(net) != net]

    draw_mux(lay)
    return lay


# select mux between the columns
# Rows: vss tap, nfets (tops aligned), the gate channel, pfets, the vdd tap. The nand and output
# gates sit on the left, the select latch and its override to their right, so that sel and sel_b
# reach the nand gates in a few microns. A net shared by both rows runs straight across the
# channel. A gate whose strip has every column in the channel takes its pad past the strip's end.
MUX_N, MUX_P = 7800, 13900
SLOT = [9400, 9900, 10900, 10400, 11400, 11900, 12400]


def draw_mux(lay):
    n = lambda name: "mux_" + name
    pg, mg, out, sel, sel_b = n("plus_gated"), n("minus_gated"), "out", n("sel"), n("sel_b")
    fs, fsb, fv, clock_b, latch_input = "force_select", n("force_select_b"), "force_value", n("clock_b"), n("latch_input")
    decision = {"plus": "plus_q", "minus": "minus_q"}

    # nand gates, the output gate's two stack nodes joined on li under it
    plus_n = Strip(lay, "n", -3500, MUX_N, 3, 0.15, ["vss", None, pg], [sel, decision["plus"]], down=(0,),
                   pads={0: ("t", 0, 0), 1: ("t", 1, 1)}, align="top")
    plus_sel = Strip(lay, "p", -3500, MUX_P, 4, 0.15, ["vdd", pg], [sel], down=(1,), pads={0: ("b", 0, 0)})
    plus_input = Strip(lay, "p", -4800, MUX_P, 4, 0.15, ["vdd", pg], [decision["plus"]], down=(1,),
                       pads={0: ("b", 0, 0)})
    minus_n = Strip(lay, "n", 2350, MUX_N, 3, 0.15, [mg, None, "vss"], [decision["minus"], sel_b], down=(2,),
                    pads={0: ("t", 1, 1), 1: ("t", 0, 2)}, align="top")
    minus_sel = Strip(lay, "p", 2780, MUX_P, 4, 0.15, [mg, "vdd"], [sel_b], down=(0,), pads={0: ("b", 0, 1)})
    minus_input = Strip(lay, "p", 4080, MUX_P, 4, 0.15, [mg, "vdd"], [decision["minus"]], down=(0,),
                        pads={0: ("b", 0, 1)})
    # Its gate pads stand off from the output line between them.
    out_n = Strip(lay, "n", -1005, MUX_N, 2.5, 0.15, ["vss", None, out, None, "vss"], [mg, pg, pg, mg],
                  down=(0, 4), pads={0: ("t", 0, (0, -200)), 1: ("t", 1, (1, -170)), 2: ("t", 1, (3, 170)),
                                     3: ("t", 0, (4, 200))}, align="top")
    lay.box(LI, out_n.cx[1] - 85, out_n.y0 - 360, out_n.cx[3] + 85, out_n.y0 - 190)
    for index in (1, 3):
        lay.box(LI, out_n.cx[index] - 85, out_n.y0 - 360, out_n.cx[index] + 85, out_n.y0 + 100)
    out_plus = Strip(lay, "p", -2000, MUX_P, 4, 0.15, [out, "vdd", out], [pg, pg], down=(0, 2),
                     pads={0: ("b", 0, 1)}, join=True)
    out_minus = Strip(lay, "p", 850, MUX_P, 4, 0.15, [out, "vdd", out], [mg, mg], down=(0, 2),
                      pads={0: ("b", 0, 1)}, join=True)
    straight(lay, plus_n.pins[sel][0][0], plus_n.pins[sel][0][1], plus_sel.pins[sel][0][1])
    straight(lay, minus_n.pins[sel_b][0][0], minus_n.pins[sel_b][0][1], minus_sel.pins[sel_b][0][1])

    def pair(x0, n_w, p_w, n_cols, p_cols, n_gates, p_gates, n_pads, p_pads, n_down=(), p_down=(), join=False):
        lower = Strip(lay, "n", x0, MUX_N, n_w, 0.15, n_cols, n_gates, down=n_down, pads=n_pads, align="top",
                      join=join)
        upper = Strip(lay, "p", x0, MUX_P, p_w, 0.15, p_cols, p_gates, down=p_down, pads=p_pads, join=join)
        return lower, upper

    # clock inverter, keeper and latch inverter
    clock_inverter = pair(5300, 1, 2, ["vss", clock_b, "vss"], ["vdd", clock_b, "vdd"], ["clock"] * 2,
                          ["clock"] * 2, {0: ("t", 0, 0)}, {0: ("b", 0, 0)}, n_down=(0, 2), p_down=(1,), join=True)
    keeper = pair(6865, 0.42, 0.84, [sel, None, "vss"], [sel, None, "vdd"], [clock_b, sel_b], ["clock", sel_b],
                  {0: ("t", 1, 1), 1: ("t", 0, 2)}, {0: ("b", 0, (0, -500)), 1: ("b", 0, 2)}, n_down=(2,),
                  p_down=(0,))
    latch_inverter = pair(8515, 1.5, 3, ["vss", sel_b, "vss"], ["vdd", sel_b, "vdd"], [sel] * 2, [sel] * 2,
                          {0: ("t", 0, 0)}, {0: ("b", 0, 0)}, n_down=(0, 2), p_down=(1,), join=True)

    # latch pass gate and the two override gates in front of it
    passgate = pair(10375, 2, 4, [latch_input, sel, latch_input], [latch_input, sel, latch_input], ["clock"] * 2,
                    [clock_b] * 2, {0: ("t", 0, (0, -500))}, {0: ("b", 0, (2, 500))}, p_down=(0, 1, 2), join=True)
    select_gate = pair(12655, 2, 4, ["select", latch_input, "select"], ["select", latch_input, "select"],
                       [fsb] * 2, [fs] * 2, {0: ("t", 0, (0, -500))}, {0: ("b", 0, (2, 500))}, p_down=(0, 1, 2),
                       join=True)
    force_gate = pair(14515, 2, 4, [fv, latch_input], [fv, latch_input], [fs], [fsb], {0: ("t", 0, (0, -500))},
                      {0: ("b", 0, (1, 500))}, p_down=(0, 1))
    fs_inverter = pair(15945, 0.42, 0.84, ["vss", fsb], ["vdd", fsb], [fs], [fs], {0: ("t", 0, 0)},
                       {0: ("b", 0, 0)}, n_down=(0,), p_down=(1,))
    cells = (clock_inverter, keeper, latch_inverter, passgate, select_gate, force_gate, fs_inverter)

    # straight nets across the gate channel
    # The latch input crosses once, at the pass gate's outer column. Its other columns and the
    # pass gate's sel column stop at bars near their own row, clear of their neighbours' columns.
    lines = {}
    split = {latch_input: passgate[0].pins[latch_input][1:] + select_gate[0].pins[latch_input]
             + force_gate[0].pins[latch_input], sel: passgate[0].pins[sel]}
    for lower, upper in cells:
        for net, ends in lower.pins.items():
            for x0, y0 in ends:
                match = [p for p in upper.pins.get(net, []) if p[0] == x0 and net not in ("vss", "vdd")]
                if match and (x0, y0) not in split.get(net, []):
                    straight(lay, x0, y0, match[0][1])
                    lines.setdefault(net, []).append(x0)
    (x0, y0), = force_gate[0].pins[fs]
    assert x0 == select_gate[1].pins[fs][0][0]
    straight(lay, x0, y0, select_gate[1].pins[fs][0][1])
    lines[fs].append(x0)

    def slot(net, y, stubs=(), extent=()):
        for x0 in lines.get(net, []):
            via1(lay, x0, y)
        bar(lay, y, list(stubs), extent=lines.get(net, []) + list(extent))

    # gate channel slots
    slot("clock", SLOT[0], [keeper[1].pins["clock"][0], passgate[0].pins["clock"][0]], extent=[0])
    via1(lay, plus_n.pins[sel][0][0], SLOT[1])
    slot(sel, SLOT[1], split[sel], extent=[plus_n.pins[sel][0][0]])
    via1(lay, latch_inverter[0].pins[sel][0][0], SLOT[5])
    bar(lay, SLOT[5], passgate[1].pins[sel], extent=[latch_inverter[0].pins[sel][0][0]])
    via1(lay, minus_n.pins[sel_b][0][0], SLOT[2])
    slot(sel_b, SLOT[2], extent=[minus_n.pins[sel_b][0][0]])
    for strips, name in (((plus_n, plus_input), "plus"), ((minus_n, minus_input), "minus")):
        bar(lay, SLOT[3], [strip.pins[decision[name]][0] for strip in strips],
            extent=[4400 if name == "minus" else -4400])
    slot(clock_b, SLOT[3], [keeper[0].pins[clock_b][0], passgate[1].pins[clock_b][0]])
    slot(fs, SLOT[3])
    slot(latch_input, SLOT[0], split[latch_input])
    slot(latch_input, SLOT[6], [p for p in passgate[1].pins[latch_input] + select_gate[1].pins[latch_input]
                                + force_gate[1].pins[latch_input] if p[0] not in lines[latch_input]])
    slot(mg, SLOT[4], out_n.pins[mg] + out_minus.pins[mg] + minus_n.pins[mg] + minus_sel.pins[mg] + minus_input.pins[mg])
    slot(pg, SLOT[5], out_n.pins[pg] + out_plus.pins[pg] + plus_n.pins[pg] + plus_sel.pins[pg] + plus_input.pins[pg])
    slot(fsb, SLOT[5], [select_gate[0].pins[fsb][0], force_gate[1].pins[fsb][0]])
    slot(out, SLOT[6], out_n.pins[out] + out_plus.pins[out] + out_minus.pins[out])
    slot("select", SLOT[2])
    lay.label("out", MET2, 0, SLOT[6])
    lay.label("select", MET2, select_gate[0].pins["select"][0][0], SLOT[2])
    lay.label("force_select", MET2, fs_inverter[0].pins[fs][0][0], SLOT[3])
    lay.label("force_value", MET1, force_gate[0].pins[fv][0][0], SLOT[3])

    # decisions from the SR latches, the clock spine and the supplies
    for sign, name in ((-1, "plus"), (1, "minus")):
        q = sign * (COLUMN_X - 1455)
        lay.box(MET2, min(q, sign * 4400) - 160, 22500, max(q, sign * 4400) + 160, 22700)
        riser(lay, sign * 4400, SLOT[3], 22600)
    lay.box(MET2, -160, -585, 160, SLOT[0])
    lay.label("clock", MET2, 0, 2000)
    lowers = [plus_n, minus_n, out_n] + [cell[0] for cell in cells]
    tap(lay, "p", -5000, 3800, 17400, [p for strip in lowers for p in strip.pins.get("vss", [])])
    lay.box(MET1, 17020, 3900, 17280, 8005)
    uppers = [plus_sel, plus_input, minus_sel, minus_input, out_plus, out_minus] + [cell[1] for cell in cells]
    for strip in uppers:
        for x0, y0 in strip.pins.get("vdd", []):
            straight(lay, x0, y0, 18600)
    lay.box(NWELL, -5100, MUX_P - 300, 17000, 18700)
    lay.label("vdd", MET1, 0, 18605)


def write(lay, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slicer_pair")
    regions = {}
    for layer, x0, y0, x1, y1 in lay.boxes:
        regions.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))

    # implants, well and poly contact mask closed over gaps narrower than their spacing
    for layer, gap in ((NSDM, 380), (PSDM, 380), (NWELL, 1270), (NPC, 270)):
        if layer in regions:
            regions[layer] = regions[layer].merged().sized(gap // 2).sized(-(gap // 2))
    for layer, region in regions.items():
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    for net, layer, x, y in lay.labels:
        cell.shapes(layout.layer(*PIN[layer])).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        cell.shapes(layout.layer(*PIN[layer])).insert(db.Text(net, db.Trans(x, y)))
        cell.shapes(layout.layer(*layer)).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/layout/slicer_pair.gds"))
    args = parser.parse_args()
    print("drawing slicer_pair")
    lay = draw_pair()
    write(lay, args.out)
    print("wrote %s" % args.out)


if __name__ == "__main__":
    main()
