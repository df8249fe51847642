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
        self.terminals = []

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
            lay.terminals.append((net, x, (li_low + li_high) // 2))
            self.pins.setdefault(net, []).append((x, li_low if index in down else li_high))

        # gates, each with its own pad unless the strip shares one
        if join:
            self.gate(lay, self.gates[0], 0, len(self.gates) - 1, *next(iter(pads.values()), ("t", 0, None)))
            return
        for index, net in enumerate(self.gates):
            self.gate(lay, net, index, index, *pads.get(index, ("t", index % 2, None)))

    def gate(self, lay, net, first, last, side, level, at):
        left = self.gx[first] - self.l // 2
        right = self.gx[last] + self.l // 2
        if at is None:
            x = (self.gx[first] + self.gx[last]) // 2
        else:
            x = self.cx[at]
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
        lay.terminals.append((net, x, pad + 85))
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
        lay.box(MET2, min(xs) - 160, y - 150, max(xs) + 160, y + 150)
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


def pin(strip, net, index=0):
    return strip.pins[net][index]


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
        "sum_lower": "sum_raise", "sign_lower": "sign_raise"}
SWAP.update({value: key for key, value in SWAP.items()})
SHARED = {"inp", "inn", "clock", "bias", "vdd", "vss"}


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
            pads = {len(gates) - 1 - index: (s, level, None if at is None else last - at)
                    for index, (s, level, at) in pads.items()}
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
        # summing switch and its reset beside the drains
        d["switch", side] = half.mos("n", side, -3470, 4000, 1.5, 0.15, ["sum_lower", "dacp"], ["clock"],
                                     down={0}, pads={0: ("b", 0, 1)})
        d["reset", side] = half.mos("p", side, -5400, 4000, 1, 0.15, ["vdd", "sum_lower"], ["clock"],
                                    down={1}, pads={0: ("b", 0, 0)})
        # StrongARM and buffer nfets, tops aligned
        d["latch_n", side] = half.mos("n", side, -1600, 10600, 2, 0.15, ["dacp", "sa_n"], ["sa_p"], down={0},
                                      pads={0: ("t", 0, 0)}, align="top")
        d["first_n", side] = half.mos("n", side, -3700, 10600, 0.42, 0.15, ["vss", "buffer_n"], ["sa_n"],
                                      down={0}, pads={0: ("t", 0, 0)}, align="top")
        d["second_n", side] = half.mos("n", side, -5000, 10600, 1.26, 0.15, ["vss", "outn"], ["buffer_n"],
                                       down={0}, pads={0: ("t", 0, 0)}, align="top")
        # pfets, each drain straight above its nfet's
        d["latch_p", side] = half.mos("p", side, -1600, 14700, 2, 0.15, ["vdd", "sa_n"], ["sa_p"], down={1},
                                      pads={0: ("b", 0, 0)})
        d["pre_out", side] = half.mos("p", side, -2600, 14700, 1, 0.15, ["vdd", "sa_n"], ["clock"], down={1},
                                      pads={0: ("t", 0, 1)})
        d["first_p", side] = half.mos("p", side, -3700, 14700, 2.5, 0.15, ["vdd", "buffer_n"], ["sa_n"],
                                      down={1}, pads={0: ("b", 0, 0)})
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
    bar(lay, -435, pins("clock", "tail", "switch", "reset"), extent=[0])

    # tail, then the inputs on met3 over both halves
    bar(lay, 2300, pins(n("tail"), "tail", "pair"))
    inputs = [x(-1905), x(1905), 0]
    bar(lay, 3565, pins("inp", "pair"), extent=inputs, layer=MET3)
    bar(lay, 2900, pins("inn", "pair"), extent=inputs, layer=MET3)

    # summing node from the reset to the switch, then down to the sinks
    for side in (-1, 1):
        reset = d["reset", side].pins[n("sum_lower", side)][0]
        switch = d["switch", side].pins[n("sum_lower", side)][0]
        lay.box(MET1, reset[0] - 130, 3070, reset[0] + 130, reset[1])
        lay.box(MET1, min(reset[0], switch[0]) - 130, 3070, max(reset[0], switch[0]) + 130, 3330)
        lay.box(MET1, switch[0] - 130, -2000, switch[0] + 130, switch[1])

    # dacp and dacn bars of equal length
    span = [x(-6155), x(6155)]
    bar(lay, 6600, pins(n("dacp"), "pair", "switch", "latch_n"), extent=span)
    bar(lay, 7200, pins(n("dacn"), "pair", "switch", "latch_n"), extent=span)
    for side in (-1, 1):
        start = d["pre_dac", side].pins[n("dacp", side)][0]
        bar(lay, 13600, [start])
        riser(lay, start[0], 6600 if side < 0 else 7200, 13600)

    # buffer nfet sources
    for side in (-1, 1):
        low, high = sorted([x(7000 * side), x(2600 * side)])
        tap(lay, "p", low, 7700, high, [d[key, side].pins["vss"][0] for key in ("first_n", "second_n")])

    # StrongARM and buffer nodes, each nfet terminal straight below its pfet's
    for side in (-1, 1):
        for key, net in (("latch", "sa_n"), ("latch", "sa_p"), ("first", "buffer_n"), ("first", "sa_n"),
                         ("second", "outn"), ("second", "buffer_n")):
            net = n(net, side)
            (x0, y0), = [p for p in d[key + "_n", side].pins[net]]
            (x1, y1), = [p for p in d[key + "_p", side].pins[net]]
            assert x0 == x1, (key, net)
            straight(lay, x0, y0, y1)
    for name, y in (("sa_n", 11800), ("sa_p", 12400)):
        for x0, y0 in pins(n(name), "latch_n", "first_n", "pre_out"):
            via1(lay, x0, y)
            straight(lay, x0, y0, y)
        lay.box(MET2, x(-3555) - 160, y - 150, x(3555) + 160, y + 150)
    for side in (-1, 1):
        bar(lay, 13000, d["first_n", side].pins[n("buffer_n", side)] + d["second_n", side].pins[n("buffer_n", side)])

    # outputs up to the SR latch
    for side in (-1, 1):
        out = d["second_n", side].pins[n("outn", side)][0][0]
        stack(lay, out, 13600)
        riser(lay, out, 13600, 23800)

    # clock and supply above the pfets
    bar(lay, 17800, pins("clock", "pre_out", "pre_dac"), extent=[0])
    tap(lay, "n", x(-6000), 18400, x(6000), pins("vdd", "latch_p", "pre_out", "first_p", "second_p", "pre_dac",
                                                 "set_input", "set_hold"))
    for side in (-1, 1):
        vdd = d["reset", side].pins["vdd"][0]
        tap(lay, "n", vdd[0] - 400, 5600, vdd[0] + 400, [vdd])
        stack(lay, vdd[0], 5805)
        stack(lay, vdd[0], 18605)
        lay.box(MET3, vdd[0] - 170, 5805, vdd[0] + 170, 18605)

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
    for u, bottom in ((-6800, 7905), (6800, TIER_Y[0] - 5395)):
        stack(lay, x(u), 7905)
        stack(lay, x(u), 27605)
        stack(lay, x(u), bottom)
        lay.box(MET3, x(u) - 170, bottom, x(u) + 170, 27605)
    lay.label("inp", MET3, 0, 3565)
    lay.label("inn", MET3, 0, 2900)
    return d


# trim DAC under its slicer
# Four tiers of unit sinks a side. Each tier has a strip of mirror fingers over its strip of code
# and sign switches, whose stacks share their vss columns in pairs.
MIRROR_TIERS = [[4] * 8, [4] * 8, [3] * 8, [2, 2, 2, 2, 1, 1, 0]]
TIER_Y = [-3900, -10700, -17500, -24300]


def unit_switches(half, side, u0, y0, bit, units):
    """Code and sign switches of one bit, units in pairs back to back on one strip."""
    if units == 1:
        columns, gates = ["c", "s", "vss"], ["code", "sign_lower"]
    else:
        columns = ["c"] + ["s", "vss", "s", "c"] * (units // 2)
        gates = ["code", "sign_lower", "sign_lower", "code"] * (units // 2)
    columns = [name if name == "vss" else "lower_%s%d" % (name, bit) for name in columns]
    gates = [name if name != "code" else "code%d" % bit for name in gates]
    pads = {index: ("b", 0 if gate.startswith("code") else 1, None) for index, gate in enumerate(gates)}
    strip = half.mos("n", side, u0, y0, 0.63, 0.15, columns, gates, pads=pads)
    lay = half.lay

    # pads of one net joined on poly and li
    for level, prefix in ((0, "code"), (1, "sign")):
        pad = strip.y0 - 350 - level * 560 - 170
        xs = [strip.gx[index] for index, gate in enumerate(strip.gates)
              if (gate.startswith(half.code) and gate != half.code + "5") == (level == 0)]
        for a, b in zip(xs, xs[1:]):
            if b - a < 500:
                lay.box(POLY, a, pad - 80, b, pad + 250)
        lay.box(LI, min(xs) - 85, pad - 80, max(xs) + 85, pad + 250)

    # the stack nodes of a bit joined on li above the strip
    stack_x = [strip.cx[index] for index, net in enumerate(strip.columns) if net and net.endswith("_s%d" % bit)]
    if len(stack_x) > 1:
        lay.box(LI, min(stack_x) - 85, strip.y1 + 190, max(stack_x) + 85, strip.y1 + 360)
        for sx in stack_x:
            lay.box(LI, sx - 85, strip.y1, sx + 85, strip.y1 + 360)
    return strip


def draw_dac(half):
    lay, x, n = half.lay, half.x, half.net
    risers = {"bias": -645, "vss": -1500, "sign_lower": -2300, "sum_lower": -3325}
    reach = {}

    def join(net, side, y):
        u = risers[net] if side < 0 else -risers[net]
        reach.setdefault((net, side), []).append(y)
        return x(u)

    for tier, bits in enumerate(MIRROR_TIERS):
        ym = TIER_Y[tier]
        fingers = len(bits)
        u0 = -500 - (290 + fingers * 2780)
        columns = ["sum_lower"]
        for finger, bit in enumerate(bits):
            columns.append("lower_c%d" % bit if columns[-1] == "sum_lower" else "sum_lower")
        for side in (-1, 1):
            mirror = half.mos("n", side, u0, ym, 0.42, 2.5, columns, ["bias"] * fingers,
                              down=set(range(len(columns))), pads={0: ("t", 0, len(columns) - 1)},
                              join=True)
            pad = mirror.pins["bias"][0]
            stack(lay, pad[0], pad[1] - 165)
            reach.setdefault(("bias", side), []).append(pad[1] - 165)

            # switch strips under their bits
            groups = {}
            for bit in bits:
                groups[bit] = groups.get(bit, 0) + 1
            strips = []
            if len(groups) == 1:
                bit, units = next(iter(groups.items()))
                strips.append((bit, unit_switches(half, side, -500 - (290 + 2 * units * 430),
                                                               ym - 2830, bit, units)))
            else:
                for bit, start in ((2, -19000), (1, -8000), (0, -2400)):
                    strips.append((bit, unit_switches(half, side, start, ym - 2830, bit, 2 ** bit)))

            # sum, unit nodes and vss between the strips
            sum_net = n("sum_lower", side)
            bar(lay, ym - 500, mirror.pins[sum_net], extent=[join("sum_lower", side, ym - 500)])
            for bit, strip in strips:
                node = [key for key in strip.pins if key.endswith("_c%d" % bit)][0]
                bar(lay, ym - 1100, mirror.pins.get(node, []) + strip.pins[node])
                bar(lay, ym - 1700, strip.pins["vss"], extent=[join("vss", side, ym - 1700)])
                code = half.code + str(bit)
                sign = n("sign_lower", side)
                y0 = strip.y0
                levels = {0: y0 - 1500 - 500 * (2 - bit if tier == 3 else 0), 1: y0 - 2000 - (1000 if tier == 3 else 0)}
                bar(lay, levels[0], [strip.pins[code][0]], extent=[x(0)])
                bar(lay, levels[1], [strip.pins[sign][0]], extent=[join("sign_lower", side, levels[1])])
                if side < 0:
                    lay.label(code, MET2, x(0), levels[0])
        tap_y = ym - 5600 if tier < 3 else ym - 6700
        tap(lay, "p", x(-23030), tap_y, x(23030))
        for side in (-1, 1):
            stack(lay, join("vss", side, tap_y + 205), tap_y + 205)
        if tier == 1:
            riser(lay, x(0), y0 - 1500, TIER_Y[0] - 2830 - 1500)

    # summing node down from the switch
    for side in (-1, 1):
        top = x(risers["sum_lower"] * -side)
        stack(lay, top, -2100)
        reach[("sum_lower", side)].append(-2100)
    for (net, side), ys in reach.items():
        u = risers[net] if side < 0 else -risers[net]
        riser(lay, x(u), min(ys), max(ys))


def draw_pair():
    lay = Layout()
    half = Half(lay, COLUMN_X, "minus_", "mcode")
    draw_slicer(half, 3.5)
    draw_dac(half)

    # the plus half, mirrored about the centre line
    def rename(net):
        if net.startswith("minus_"):
            return "plus_" + net[6:]
        if net.startswith("mcode"):
            return "pcode" + net[5:]
        return net

    lay.boxes += [(layer, -x1, y0, -x0, y1) for layer, x0, y0, x1, y1 in lay.boxes]
    lay.terminals += [(rename(net), -x, y) for net, x, y in lay.terminals]
    lay.labels += [(rename(net), layer, -x, y) for net, layer, x, y in lay.labels if rename(net) != net]

    # clock spine on the centre line
    lay.box(MET2, -160, -585, 160, 17950)
    lay.label("clock", MET2, 0, 8000)
    return lay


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
