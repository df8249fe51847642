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
            self.gate(lay, net, index, index, *pads.get(index, ("t", index % 2, None)))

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


def vertical_tap(lay, x, y0, y1):
    """Substrate tap 0.41 um wide centred on x, from y0 up to y1."""
    lay.box(TAP, x - 205, y0, x + 205, y1)
    lay.box(PSDM, x - 330, y0 - 125, x + 330, y1 + 125)
    for index in range((y1 - y0 - 410) // 340 + 1):
        y = y0 + 120 + index * 340
        lay.box(LICON, x - 85, y, x + 85, y + 170)
        if index % 2 == 0:
            lay.box(MCON, x - 85, y, x + 85, y + 170)
    lay.box(LI, x - 165, y0 - 250, x + 165, y1 - 40)
    lay.box(MET1, x - 145, y0 - 250, x + 145, y1 - 60)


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
        d["second_n", side] = half.mos("n", side, -5000, 10600, 2, 0.15, ["vss", "outn"], ["buffer_n"],
                                       down={0}, pads={0: ("t", 0, 0)}, align="top")
        # pfets, each drain straight above its nfet's
        # The latch pfet sits a column inboard of its nfet, so that their gates, joined by the bar,
        # run beside the drain only partly.
        d["latch_p", side] = half.mos("p", side, -1170, 14700, 1, 0.15, ["sa_n", "vdd"], ["sa_p"], down={0},
                                      pads={0: ("b", 0, 1)})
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
    bar(lay, 6500, pins(n("dacp"), "pair", "switch", "latch_n"), extent=span)
    bar(lay, 7400, pins(n("dacn"), "pair", "switch", "latch_n"), extent=span)
    for side in (-1, 1):
        start = d["pre_dac", side].pins[n("dacp", side)][0]
        bar(lay, 13600, [start])
        riser(lay, start[0], 6500 if side < 0 else 7400, 13600)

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

    # clock up the b side from the tail's bar, clear of the input trunks, then the vdd tap
    bar(lay, 17800, pins("clock", "pre_out", "pre_dac"), extent=[x(3600)])
    riser(lay, x(3600), -435, 17800)
    tap(lay, "n", x(-24000) - 545, 18400, x(6000), pins("vdd", "latch_p", "pre_out", "first_p", "second_p", "pre_dac",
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
    for u, bottom in ((-6800, 7905), (6800, SUM_Y[0] + 2620)):
        stack(lay, x(u), 7905)
        stack(lay, x(u), 27605)
        via2(lay, x(u), bottom)
        lay.box(MET3, x(u) - 170, bottom, x(u) + 170, 27605)
    lay.label("inp", MET3, 0, 3565)
    lay.label("inn", MET3, 0, 2900)
    return d


# trim DAC under its slicer
# Tiers of unit sinks in facing pairs, each pair's two mirror strips either side of one summing
# bar, the upper tier's switches above its mirrors and the lower tier's below. Each bit has a
# strip of mirror fingers over its strip of code and sign switches, whose stacks share their vss
# columns in pairs. The top bit's sixteen units take the first pair's two tiers.
MIRROR_W, MIRROR_L = 0.42, 2.5
TIERS = [[(4, 8)], [(4, 8)], [(3, 8)], [(2, 4), (1, 2), (0, 1)]]
SUM_Y = [-8350, -20350]


def unit_switches(half, side, u0, y0, bit, units, up):
    """Code and sign switches of one bit, units in pairs back to back on one strip."""
    if units == 1:
        columns, gates = ["c", "s", "vss"], ["code", "sign_lower"]
    else:
        columns = ["c"] + ["s", "vss", "s", "c"] * (units // 2)
        gates = ["code", "sign_lower", "sign_lower", "code"] * (units // 2)
    columns = [name if name == "vss" else "lower_%s%d" % (name, bit) for name in columns]
    gates = [name if name != "code" else "code%d" % bit for name in gates]
    pad_side = "t" if up else "b"
    pads = {index: (pad_side, 0 if gate.startswith("code") else 1, None) for index, gate in enumerate(gates)}
    down = set(range(len(columns))) if up else ()
    strip = half.mos("n", side, u0, y0, 0.63, 0.15, columns, gates, down=down, pads=pads)
    lay = half.lay

    # pads of one net joined on poly and li
    for level, prefix in ((0, "code"), (1, "sign")):
        pad = strip.y1 + 350 + level * 560 if up else strip.y0 - 350 - level * 560 - 170
        xs = [strip.gx[index] for index, gate in enumerate(strip.gates)
              if (gate.startswith(half.code) and gate != half.code + "5") == (level == 0)]
        for a, b in zip(xs, xs[1:]):
            if b - a < 500:
                lay.box(POLY, a, pad - 80, b, pad + 250)
        lay.box(LI, min(xs) - 85, pad - 80, max(xs) + 85, pad + 250)

    # the stack nodes of a bit joined on li on the strip's bar side
    stack_x = [strip.cx[index] for index, net in enumerate(strip.columns) if net and net.endswith("_s%d" % bit)]
    if len(stack_x) > 1:
        y = strip.y0 - 360 if up else strip.y1 + 190
        lay.box(LI, min(stack_x) - 85, y, max(stack_x) + 85, y + 170)
        for sx in stack_x:
            lay.box(LI, sx - 85, min(y, strip.y0), sx + 85, max(y + 170, strip.y1))
    return strip


def draw_dac(half):
    lay, x, n = half.lay, half.x, half.net
    risers = {"bias": -23400, "vss": -1500, "sign_lower": -750, "sum_lower": -3325}
    reach = {}
    split = {}

    def join(net, side, y):
        u = risers[net] if side < 0 else -risers[net]
        reach.setdefault((net, side), []).append(y)
        return x(u)

    for tier, bits in enumerate(TIERS):
        # the upper tier of a pair faces down onto the summing bar, the lower one up
        up = 1 if tier % 2 == 0 else -1
        bar_y = SUM_Y[tier // 2]
        for side in (-1, 1):
            sum_net, sign = n("sum_lower", side), n("sign_lower", side)
            sums, pads = [], []

            # bits from the centre line outwards, each in a slot as wide as its wider strip
            right = -500
            for bit, units in bits[::-1]:
                switch_width = 290 + (2 if units == 1 else 2 * units) * 430
                mirror_width = 290 + units * (nm(MIRROR_L) + 280)
                slot = max(switch_width, mirror_width)
                u0 = right - slot
                right = u0 - 600
                switches = unit_switches(half, side, u0 + slot - switch_width,
                                         bar_y + 3120 if up > 0 else bar_y - 3750, bit, units, up > 0)
                columns = ["sum_lower"]
                for unit in range(units):
                    columns.append("lower_c%d" % bit if columns[-1] == "sum_lower" else "sum_lower")
                odd = set(range(1, len(columns), 2))
                mirror = half.mos("n", side, u0 + (slot - mirror_width) // 2,
                                  bar_y + 500 if up > 0 else bar_y - 920, MIRROR_W, MIRROR_L, columns,
                                  ["bias"] * units, down=set(range(len(columns))) - odd if up > 0 else odd,
                                  pads={0: ("t" if up > 0 else "b", 0, 0)}, join=True)
                sums += mirror.pins[sum_net]
                pads.append(mirror.pins["bias"][0])

                # unit nodes and vss beside the mirrors, code and sign past the switches
                node = [key for key in switches.pins if key.endswith("_c%d" % bit)][0]
                bar(lay, bar_y + 2020 * up, mirror.pins[node] + switches.pins[node])
                bar(lay, bar_y + 2620 * up, switches.pins["vss"],
                    extent=[join("vss", side, bar_y + 2620 * up), x(0), x(6800 * side)])
                edge = switches.y1 if up > 0 else switches.y0
                code = half.code + str(bit)
                levels = (edge + up * (1500 + 500 * (bits[0][0] - bit)), edge + up * (2000 + 500 * (len(bits) - 1)))
                bar(lay, levels[0], [switches.pins[code][0]], extent=[x(0)])
                bar(lay, levels[1], [switches.pins[sign][0]], extent=[join("sign_lower", side, levels[1])])
                if side < 0:
                    lay.label(code, MET2, x(0), levels[0])

                # a bit split over a pair joins its unit nodes, stacks and code across the bar
                if units < 8:
                    continue
                ends = (switches.cx[0 if side < 0 else -1], switches.cx[7 if side < 0 else -8],
                        (switches.y0 + switches.y1) // 2, levels[0])
                if bit in split.get(side, {}):
                    node_x, stack_x, stack_y, code_y = split[side][bit]
                    riser(lay, node_x, bar_y - 2020, bar_y + 2020)
                    stack(lay, stack_x, stack_y)
                    stack(lay, stack_x, ends[2])
                    riser(lay, stack_x, min(stack_y, ends[2]), max(stack_y, ends[2]))
                    riser(lay, x(0), min(code_y, levels[0]), max(code_y, levels[0]))
                split.setdefault(side, {})[bit] = ends
            via1(lay, x(0), bar_y + 2620 * up)

            # summing node and bias along the tier
            bar(lay, bar_y, sums, extent=[join("sum_lower", side, bar_y)])
            bias_y = pads[0][1] - 165 * up
            for pad in pads:
                via1(lay, pad[0], bias_y)
            bar(lay, bias_y, [], extent=[pad[0] for pad in pads] + [join("bias", side, bias_y)])

    # substrate taps along both ends of the tiers, down to the bottom tap
    for u in (-23530, 0, 23530):
        vertical_tap(lay, x(u), -34260, -2220)

    # bias decap in two halves, one a side
    decaps = [half.mos("n", side, -21000, -33470, 4, 8, ["vss", "vss"], ["bias"], down={0, 1},
                       pads={0: ("t", 0, None)}) for side in (-1, 1)]
    bar(lay, -28470, [strip.pins["bias"][0] for strip in decaps], extent=[x(-24000), x(-risers["bias"])])
    for side in (-1, 1):
        join("bias", side, -28470)
    lay.label("bias", MET2, x(-24000), -28470)

    # sign inverter
    code5, sign_b = half.code + "5", n("sign_lower")
    inverter_p = Strip(lay, "p", x(1500), -30970, 0.84, 0.15, ["vdd", sign_b], [code5], down={1},
                       pads={0: ("b", 0, 0)})
    inverter_n = Strip(lay, "n", x(1500), -32970, 0.42, 0.15, ["vss", sign_b], [code5], down={0},
                       pads={0: ("t", 0, 0)})
    for net in (code5, sign_b):
        straight(lay, inverter_n.pins[net][0][0], inverter_n.pins[net][0][1], inverter_p.pins[net][0][1])
    tap(lay, "n", x(1300), -29770, x(2500), inverter_p.pins["vdd"])
    via1(lay, x(1800), -29565)
    lay.box(MET2, x(1800) - 160, -29715, x(5255) + 160, -29415)
    riser(lay, x(5255), -29565, 5805)
    via1(lay, x(1645), -31720)
    lay.box(MET2, x(1645) - 160, -31870, join("sign_lower", 1, -31720) + 160, -31570)
    lay.label(code5, MET2, x(1900), -31720)
    via1(lay, x(2075), -31170)
    lay.box(MET2, join("sign_lower", -1, -31170) - 160, -31320, x(2075) + 160, -31020)

    # vss tap along the bottom, on to the centre line
    tap(lay, "p", x(-24000) - 545, -34670, x(23735), [p for strip in decaps for p in strip.pins["vss"]]
        + inverter_n.pins["vss"])
    for side in (-1, 1):
        stack(lay, join("vss", side, -34465), -34465)
    lay.label("vss", MET1, x(-23500), -34465)

    # summing node down from the switch, vss up to the tail's tap
    for side in (-1, 1):
        stack(lay, join("vss", side, -1395), -1395)
        top = x(risers["sum_lower"] * -side)
        stack(lay, top, -2100)
        reach[("sum_lower", side)].append(-2100)
    for (net, side), ys in reach.items():
        u = risers[net] if side < 0 else -risers[net]
        riser(lay, x(u), min(ys), max(ys))
        for y in ys:
            via2(lay, x(u), y)


def draw_pair():
    lay = Layout()
    half = Half(lay, COLUMN_X, "minus_", "mcode")
    draw_slicer(half, 5.25)
    draw_dac(half)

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
SLOT = [9400, 9900, 10400, 10900, 11400, 11900, 12400]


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
    out_n = Strip(lay, "n", -1005, MUX_N, 2.5, 0.15, ["vss", None, out, None, "vss"], [mg, pg, pg, mg],
                  down=(0, 4), pads={0: ("t", 0, 0), 1: ("t", 1, 1), 2: ("t", 1, 3), 3: ("t", 0, 4)}, align="top")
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
