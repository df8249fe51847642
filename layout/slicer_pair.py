# Slicer pair layout

import argparse
import pathlib
import re
import sys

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
PIN = {MET2: (69, 16), MET3: (70, 16)}

# geometry in nm
CUT = 170
CUT_PITCH = 340
MCON_PITCH = 360
GATE_SPACE = 55
DIFF_END = 60
CHAIN_SPACE = 340
ENDCAP = 130
PAD_LOW = 350
PAD_STEP = 560
STUB = 260
TRACK = 300
TRACK_PITCH = 460
TRACK_END = 200
COLUMN = 340
COLUMN_SPACE = 300
CHANNEL_GAP = 450
ROW_MARGIN = 500
CENTRE_GAP = 800
HALF_LATCH_GAP = 1000
ROW_GAP = 100

# sensitive nets take the tracks nearest their devices
FIRST_TRACKS = ["dac", "dacp", "dacn", "clock", "decision", "decision_b", "outp", "outn"]

# The slicer's differential nets get neighbours of the same kind on both sides.
TRACK_ORDER = {
    "slicer_p.gate": ["decision", "outp", "outn", "clock"],
    "slicer_p.sd": ["vdd", "dacn", "dacp", "vss", "tail"],
    "p.sd": ["vdd", "dacn", "dacp", "vss", "tail"],  # the slicer drawn alone
    "mux_p.sd": ["force_value", "mux_sel", "select", "mux_latch_node", "mux_latched", "mux_force_value_b",
                 "mux_sel_b", "mux_latch_b"],
}

# Nets that never meet along a channel of the pair share a track, which keeps the channel
# short. The latch's nets run only beside the slicer, and the mux's nets stay near their gates.
TRACK_SHARE = {
    "slicer_p.sd": {"decision_b": "dacn", "decision": "dacp", "latch_set_stack": "tail",
                    "latch_reset_stack": "tail"},
    "mux_p.sd": {"select": "force_value", "mux_force_select_b": "force_value", "out": "force_value",
                 "mux_force_value_b": "force_value", "mux_clock_b": "mux_sel", "mux_plus_gated": "mux_sel",
                 "mux_minus_gated": "mux_sel", "mux_sel_b": "mux_sel",
                 "mux_latch_b": "mux_latch_node", "mux_out_stack": "mux_latch_node"},
}

# shared nets that stay off the centre line in these rows, with a track in each half
# The slicer's clock runs from a column on the slicer's own axis, so that its tracks in the
# slicer rows load both sides of the StrongARM alike.
# The top channel's vdd track only reaches the tap.
LOCAL = {("clock", "slicer_p"), ("clock", "slicer_n"), ("vdd", "slicer_p")}

# balancing spurs (nm) on a differential net's track, beyond its mirrored extent
# Magic's extraction of this layout gives dacp more capacitance than dacn, because dacp owns
# the input pair's outer columns beside the dummies, and that shifts the slicer's threshold.
# The lighter track is drawn longer by this length. Retune it from the extraction whenever the
# slicer rows change.
SPURS = {("dacn", "slicer_p", "sd"): 4000}

# pairs whose tracks in the slicer rows are drawn as mirror images about the slicer's axis
BALANCED = [("dacp", "dacn")]

# nets that cross the centre line
SHARED = {"inp", "inn", "clock", "bias", "vdd", "vss"}

# dump switches of the trim DAC
# Set DUMP_KIND to "p" to draw them as pfets gated by the clock, which also drops the
# DAC's clock inverter.
DUMP_KIND = "n"


def nm(value):
    return int(round(value * 1000))


class Chain:
    """Fingers on one diffusion: columns[i] and columns[i + 1] flank gates[i]."""

    def __init__(self, kind, w, l, columns, gates):
        assert len(columns) == len(gates) + 1
        self.kind = kind
        self.w = nm(w)
        self.l = nm(l)
        self.columns = list(columns)
        self.gates = list(gates)
        self.up = set()
        self.link = set()
        self.pad_shift = {}
        self.nopad = False
        self.joined = False
        self.first_level = 0
        self.bar = 0
        self.local = set()
        self.pad_local = False
        self.pad_li = False
        self.straps = []

    def pitch(self):
        return self.l + 2 * GATE_SPACE + CUT

    def width(self):
        return 2 * DIFF_END + CUT + len(self.gates) * self.pitch()

    def column_x(self, index):
        return DIFF_END + CUT // 2 + index * self.pitch()

    def gate_x(self, index):
        return self.column_x(index) + CUT // 2 + GATE_SPACE + self.l // 2


def device(kind, drain, gate, source, w, l=0.15, fingers=1):
    columns = [drain]
    for finger in range(fingers):
        columns.append(source if finger % 2 == 0 else drain)
    return Chain(kind, w / fingers, l, columns, [gate] * fingers)


def stack(kind, out, gates, inner, rail, w, l=0.15):
    return Chain(kind, w, l, [out, inner, rail], gates)


def flip(chain):
    count = len(chain.gates)
    shifts = {}
    for start, shift in chain.pad_shift.items():
        end = start
        while end + 1 < count and chain.gates[end + 1] == chain.gates[start]:
            end += 1
        shifts[count - 1 - end] = (end - start) * chain.pitch() - shift
    chain.pad_shift = shifts
    chain.bar = -chain.bar
    groups = sum(1 for index in range(count) if index == 0 or chain.gates[index] != chain.gates[index - 1])
    chain.first_level = (chain.first_level + groups - 1) % 2
    chain.columns.reverse()
    chain.gates.reverse()
    chain.up = {count - index for index in chain.up}
    chain.link = {count - index for index in chain.link}
    chain.local = {count - index for index in chain.local}
    chain.straps = [(layer, -right, -left, bottom, top) for layer, left, right, bottom, top in chain.straps]
    return chain


def arrange(placed):
    """Chains at given left edges (nm), as a row list with spacers between them."""
    items = []
    end = None
    for x0, chain in sorted(placed, key=lambda item: item[0]):
        if end is not None:
            gap = x0 - end
            assert gap >= CHAIN_SPACE, "chains closer than the diffusion spacing"
            if gap != CHAIN_SPACE:
                items.append(gap - 2 * CHAIN_SPACE)
        items.append(chain)
        end = x0 + chain.width()
    return items


def aligned_centre(upper, lower):
    """Centre of the upper row that puts its poly-joined chains over the lower row's."""
    def offset(chains, index):
        return sum((item.width() if isinstance(item, Chain) else item) + CHAIN_SPACE for item in chains[:index])

    first = next(index for index, item in enumerate(lower) if isinstance(item, Chain) and item.joined)
    partner = next(index for index, item in enumerate(upper) if isinstance(item, Chain) and item.joined)
    start = Row("lower", "n", lower).x_start + offset(lower, first) - offset(upper, partner)
    return start - Row("upper", "p", upper).x_start


def dummy(kind, w, l):
    rail = "vss" if kind == "n" else "vdd"
    return Chain(kind, w, l, [rail, rail], [rail])


# leaf cells

def sr_latch(net, joined=False):
    s, r, q, qb = net("s"), net("r"), net("q"), net("qb")
    p = [device("p", q, s, "vdd", 2), device("p", q, qb, "vdd", 0.84),
         device("p", qb, q, "vdd", 0.84), device("p", qb, r, "vdd", 2)]
    set_stack, reset_stack = net("set_stack"), net("reset_stack")
    if not joined:
        return p, [stack("n", q, [s, qb], set_stack, "vss", 1.5), stack("n", qb, [r, q], reset_stack, "vss", 1.5)]

    # one nfet under each pfet, gates joined by poly, stacks closed through a track
    n = [device("n", q, s, set_stack, 1.5), device("n", set_stack, qb, "vss", 1.5),
         device("n", reset_stack, q, "vss", 1.5), device("n", qb, r, reset_stack, 1.5)]
    for chain in n:
        chain.nopad = True
    return p, n


def slicer(net):
    swap = {"p": "n", "n": "p"}

    def local(name, hand):
        if hand == "right" and name[-2:] in ("_p", "_n"):
            name = name[:-1] + swap[name[-1]]
        if hand == "right" and name in ("outp", "outn", "dacp", "dacn"):
            name = name[:-1] + swap[name[-1]]
        return net(name)

    # left edges from the slicer's axis, latch pads under the strongarm_p strap
    latch_x, first_x, second_x = -1635, -5545, -6605
    latch_pad = -1400

    def half(hand):
        sa_p, sa_n = local("strongarm_p", hand), local("strongarm_n", hand)
        buffer_p, outp, dacp = local("buffer_p", hand), local("outp", hand), local("dacp", hand)
        clock, tail = net("clock"), net("tail")

        # pfets over their nfets, output columns rising to the gate channel
        second_p = device("p", outp, buffer_p, "vdd", 0.84)
        second_p.up, second_p.pad_shift, second_p.pad_local = {0}, {0: 200}, True
        latch_p = flip(device("p", sa_n, sa_p, "vdd", 2))
        latch_p.local, latch_p.pad_local, latch_p.first_level = {1}, True, 1
        latch_p.pad_shift = {0: latch_pad - latch_x - latch_p.gate_x(0)}
        latch_p.pad_li = hand == "right"

        # The first stage takes its gate from the latch's pad through a poly bar, because a
        # met1 strap would cross the clock stub of the integration-node precharge.
        first_p = device("p", buffer_p, sa_p, "vdd", 2.5)
        first_p.local, first_p.first_level = {0}, 1
        first_p.bar = latch_pad - (first_x + first_p.gate_x(0) + first_p.l // 2)

        # the first stage's output joins the second stage's pad on met1, with no channel track
        centre = first_x + first_p.width() // 2
        output = first_x + first_p.column_x(0) - centre
        pad = second_x + second_p.gate_x(0) + second_p.pad_shift[0] - centre
        first_p.straps = [(MET1, output - STUB // 2, output + STUB // 2, (None, 500), (0, CUT + 60)),
                          (MET1, pad - STUB // 2, output + STUB // 2, (0, -60), (0, CUT + 60))]
        precharge_dac = device("p", dacp, clock, "vdd", 2)
        p = [(second_x, second_p), (first_x, first_p), (-2695, precharge_dac), (latch_x, latch_p)]

        # nfets, gates joined to the pfets above them
        second_n = device("n", outp, buffer_p, "vss", 1.26)
        first_n = device("n", buffer_p, sa_p, "vss", 0.42)
        latch_n = device("n", dacp, sa_p, sa_n, 2)
        for chain, column in ((second_n, 0), (first_n, 0), (latch_n, 1)):
            chain.link, chain.nopad = {column}, True

        # The dummy's inner column drops to the gate channel, so that no rail stub runs
        # beside the outer dacp columns of the input pair.
        end_dummy = dummy("n", 2, 0.25)
        end_dummy.up, end_dummy.pad_shift = {1}, {0: -265}
        n = [(second_x, second_n), (first_x, first_n), (-4485, end_dummy), (latch_x, latch_n)]

        # one half of the ABBA input pair, so that dacp and dacn each own two end columns
        n.append((-3325, Chain("n", 2, 0.25, [net("dacp"), tail, net("dacn")], [net("inp"), net("inn")])))
        return p, n

    # output precharge on the axis, its gates joined by poly to the tail below
    sa_p, sa_n, clock = net("strongarm_p"), net("strongarm_n"), net("clock")
    precharge_out = Chain("p", 1, 0.15, [sa_n, "vdd", sa_p], [clock, clock])
    precharge_out.nopad, precharge_out.local = True, {0, 2}
    tail_n = Chain("n", 1.75, 0.15, [net("tail"), "vss", net("tail")], [clock, clock])
    tail_n.pad_shift = {0: tail_n.width() // 2 - tail_n.gate_x(0)}
    centre_x = -(precharge_out.width() // 2)

    # The StrongARM nodes cross over the precharge, strongarm_n on li1 at the lower pad level
    # and strongarm_p on met1 at the upper one, so that neither needs a channel track.
    drain = latch_x + Chain("p", 2, 0.15, [sa_n, "vdd"], [sa_p]).column_x(1)
    inner = centre_x + precharge_out.column_x(0)
    half_li, half_m1 = CUT // 2, STUB // 2
    precharge_out.straps = [
        (LI, drain - half_li, inner + half_li, (None, 415), (None, 585)),
        (LI, drain - half_li, drain + half_li, (None, 500), (0, CUT + 80)),
        (LI, drain - half_li, -latch_pad + half_li, (0, -80), (0, CUT + 80)),
        (LI, -latch_pad - half_li, -latch_pad + half_li, (0, -80), (1, CUT + 80)),
        (MET1, -drain - half_m1, -inner + half_m1, (None, 370), (None, 630)),
        (MET1, -drain - half_m1, -drain + half_m1, (None, 500), (1, CUT + 60)),
        (MET1, latch_pad - half_m1, -drain + half_m1, (1, -60), (1, CUT + 60)),
    ]

    # the right half mirrored, with p and n swapped
    p, n = half("left")
    right_p, right_n = half("right")
    p_row = arrange(p + [(-(x0 + chain.width()), flip(chain)) for x0, chain in right_p]
                    + [(centre_x, precharge_out)])
    n_row = arrange(n + [(-(x0 + chain.width()), flip(chain)) for x0, chain in right_n] + [(centre_x, tail_n)])
    return p_row, n_row


DAC_MIRRORS = [(0.63, 2.2, 1), (1.26, 1.85, 1), (2.52, 1.85, 1), (5.04, 1.85, 1), (10.08, 1.85, 2)]
DAC_ENABLES = [(0.42, 1), (0.63, 1), (1.26, 1), (2.52, 1), (5.04, 2)]
DAC_STEERS = [(0.42, 1), (0.42, 1), (0.6, 1), (1.2, 1), (2.4, 2)]


def trim_dac(net, with_decap=True):
    code = [net("code%d" % bit) for bit in range(6)]
    clock, bias, sign_b = net("clock"), net("bias"), net("sign_b")
    clock_b = net("clock_b")
    dump_gate = clock_b if DUMP_KIND == "n" else clock

    # lower side feeds dacp, raise side dacn, the bits mirrored about the centre
    bits = list(range(5))
    order = [("lower", bit) for bit in reversed(bits)] + [("raise", bit) for bit in bits]

    steer, dump, mirror, enable, logic_n, logic_p = [], [], [], [], [], []
    for side, bit in order:
        node = net("%s%d_steer" % (side, bit))
        source = net("%s%d_source" % (side, bit))
        on = net("%s%d" % (side, bit))
        on_b = net("%s%d_b" % (side, bit))
        target = net("dacp") if side == "lower" else net("dacn")
        w, fingers = DAC_STEERS[bit]
        steer_chain = device("n", target, clock, node, w, fingers=fingers)
        dump_chain = device(DUMP_KIND, "vdd", dump_gate, node, w, fingers=fingers)
        if side == "lower":
            flip(steer_chain)
            flip(dump_chain)
        steer.append(steer_chain)
        dump.append(dump_chain)
        w, l, fingers = DAC_MIRRORS[bit]
        mirror.append(device("n", node, bias, source, w, l, fingers=fingers))
        w, fingers = DAC_ENABLES[bit]
        enable.append(device("n", source, on, "vss", w, fingers=fingers))
        select = sign_b if side == "lower" else code[5]
        logic_n.append(stack("n", on_b, [code[bit], select], net("%s%d_stack" % (side, bit)), "vss", 0.42))
        logic_n.append(device("n", on, on_b, "vss", 0.42))
        logic_p.append(Chain("p", 0.42, 0.15, ["vdd", on_b, "vdd"], [code[bit], select]))
        logic_p.append(device("p", on, on_b, "vdd", 0.84))

    # sign and clock inverters at the centre of the logic rows
    middle = len(logic_n) // 2
    logic_n[middle:middle] = [device("n", sign_b, code[5], "vss", 0.42)]
    logic_p[middle:middle] = [device("p", sign_b, code[5], "vdd", 0.84)]
    # pfet dumps need no clock inverter, and its room stays empty so that the logic keeps its columns
    inverter_n = device("n", clock_b, clock, "vss", 1.68)
    inverter_p = device("p", clock_b, clock, "vdd", 3.36, fingers=2)
    if DUMP_KIND == "n":
        logic_n[middle:middle] = [inverter_n]
        logic_p[middle:middle] = [inverter_p]
    else:
        logic_n[middle:middle] = [inverter_n.width()]
        logic_p[middle:middle] = [inverter_p.width()]

    if with_decap:
        mirror.append(device("n", "vss", bias, "vss", 8, 8, fingers=2))
    return [("steer", "n", steer), ("dump", DUMP_KIND, dump), ("mirror", "n", mirror),
            ("enable", "n", enable), ("logic_n", "n", logic_n), ("logic_p", "p", logic_p)]


def select_mux(net, decap=False):
    plus, minus, select = net("plus"), net("minus"), net("select")
    clock, clock_b = net("clock"), net("clock_b")
    force_select, force_value = net("force_select"), net("force_value")
    force_select_b, force_value_b = net("force_select_b"), net("force_value_b")
    latch_node, latch_b, latched = net("latch_node"), net("latch_b"), net("latched")
    sel, sel_b, out = net("sel"), net("sel_b"), net("out")
    plus_gated, minus_gated = net("plus_gated"), net("minus_gated")

    # data gates around the output gate in the middle, select latch and override either side
    p = [device("p", force_select_b, force_select, "vdd", 0.84),
         device("p", clock_b, clock, "vdd", 1.68),
         device("p", latch_node, clock_b, select, 1.68),
         device("p", latched, clock, latch_node, 0.42),
         Chain("p", 2.52, 0.15, [latched, sel, force_value], [force_select, force_select_b]),
         Chain("p", 2.5, 0.15, ["vdd", plus_gated, "vdd"], [plus, sel]),
         Chain("p", 2.5, 0.15, ["vdd", out, "vdd", out, "vdd"],
               [plus_gated, minus_gated, minus_gated, plus_gated]),
         Chain("p", 2.5, 0.15, ["vdd", minus_gated, "vdd"], [sel_b, minus]),
         Chain("p", 2.52, 0.15, [latch_b, sel_b, force_value_b], [force_select, force_select_b]),
         device("p", latch_b, latch_node, "vdd", 4, fingers=2),
         device("p", latched, latch_b, "vdd", 2.52),
         device("p", force_value_b, force_value, "vdd", 1.68)]
    n = [device("n", force_select_b, force_select, "vss", 0.42),
         device("n", clock_b, clock, "vss", 0.84),
         device("n", latch_node, clock, select, 0.84),
         device("n", latched, clock_b, latch_node, 0.42),
         Chain("n", 1.26, 0.15, [latched, sel, force_value], [force_select_b, force_select]),
         stack("n", plus_gated, [plus, sel], net("plus_stack"), "vss", 2.5),
         Chain("n", 2.5, 0.15, [out, net("out_stack"), "vss", net("out_stack"), out],
               [plus_gated, minus_gated, minus_gated, plus_gated]),
         flip(stack("n", minus_gated, [minus, sel_b], net("minus_stack"), "vss", 2.5)),
         Chain("n", 1.26, 0.15, [latch_b, sel_b, force_value_b], [force_select_b, force_select]),
         device("n", latch_b, latch_node, "vss", 2),
         device("n", latched, latch_b, "vss", 1.26),
         device("n", force_value_b, force_value, "vss", 0.84)]

    # Data and output gates are joined by poly across the shared channel and contacted on the
    # nfets' side, so that the decisions from the latches below need no track above the mux.
    for index in (5, 6, 7):
        p[index].joined = p[index].nopad = n[index].joined = True

    # the chains beyond them sit half a gate pitch apart in the two rows, which keeps their stubs clear
    p.insert(8, 0)
    n.insert(8, n[5].pitch() // 2)
    if decap:
        # both DACs' bias decaps, merged by LVS with the schematic's two in parallel
        n.insert(0, device("n", "vss", net("bias"), "vss", 8, 8, fingers=2))
        n.append(device("n", "vss", net("bias"), "vss", 8, 8, fingers=2))
    return p, n


# drawing

class Shapes:
    def __init__(self):
        self.boxes = []
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def mirrored(self):
        other = Shapes()
        for layer, x0, y0, x1, y1 in self.boxes:
            other.boxes.append((layer, -x1, y0, -x0, y1))
        return other

    def shifted(self, dy):
        other = Shapes()
        for layer, x0, y0, x1, y1 in self.boxes:
            other.boxes.append((layer, x0, y0 + dy, x1, y1 + dy))
        return other


class Pin:
    def __init__(self, net, x, y, channel, width=0):
        self.net = net
        self.x = x
        self.y = y
        self.channel = channel
        self.width = width


class Row:
    """Chains on one baseline, with a gate channel above and a source-drain channel below."""

    def __init__(self, name, kind, chains, x_centre=0, flipped=False):
        self.name = name
        self.kind = kind
        self.flipped = flipped
        self.chains = chains
        self.w_max = max(chain.w for chain in chains if isinstance(chain, Chain))
        width = sum(chain.width() if isinstance(chain, Chain) else chain for chain in chains)
        width += CHAIN_SPACE * (len(chains) - 1)
        self.x_start = x_centre - (width // 10) * 5
        self.x_end = self.x_start + width
        self.pad_y = [self.w_max + PAD_LOW, self.w_max + PAD_LOW + PAD_STEP]
        self.tap_y = self.pad_y[1] + CUT + 80 + 200
        self.top = self.tap_y + 410

    def draw(self, internal, extend_to=None):
        shapes = Shapes()
        pins = []
        x = self.x_start
        for chain in self.chains:
            if isinstance(chain, Chain):
                self.draw_chain(shapes, pins, chain, x, internal)
                x += chain.width() + CHAIN_SPACE
            else:
                x += chain + CHAIN_SPACE

        # tap strip with its stub at the outer end
        left = self.x_start - ROW_MARGIN
        right = self.x_end + ROW_MARGIN if extend_to is None else extend_to
        shapes.box(TAP, left, self.tap_y, right, self.tap_y + 410)
        count = (right - left - 240 - CUT) // CUT_PITCH + 1
        for index in range(count):
            cx = left + 120 + index * CUT_PITCH
            shapes.box(LICON, cx, self.tap_y + 120, cx + CUT, self.tap_y + 290)
        li_end = left + 120 + (count - 1) * CUT_PITCH + CUT + 80 if extend_to is None else extend_to
        shapes.box(LI, left + 40, self.tap_y + 120, li_end, self.tap_y + 290)
        shapes.box(MCON, left + 120, self.tap_y + 120, left + 290, self.tap_y + 290)
        pins.append(Pin("vss" if self.kind == "n" else "vdd", left + 205, self.tap_y + 60, "gate"))

        # implants, well and poly contact mask
        middle = self.w_max + 200
        device_implant, tap_implant = (NSDM, PSDM) if self.kind == "n" else (PSDM, NSDM)
        shapes.box(device_implant, left - 125, -125, right + 125, middle)
        shapes.box(tap_implant, left - 125, middle, right + 125, self.tap_y + 535)
        shapes.box(NPC, left, self.pad_y[0] - 100, right, self.pad_y[1] + CUT + 100)
        if self.kind == "p":
            shapes.box(NWELL, left - 300, -300, right + 300, self.tap_y + 410 + 300)

        # a flipped row faces its source-drain side up
        if self.flipped:
            shapes.boxes = [(layer, x0, -y1, x1, -y0) for layer, x0, y0, x1, y1 in shapes.boxes]
            for pin in pins:
                pin.y = -pin.y
        return shapes, pins

    def draw_chain(self, shapes, pins, chain, x0, internal):
        shapes.box(DIFF, x0, 0, x0 + chain.width(), chain.w)

        # source and drain columns
        count = max(1, (chain.w - 2 * DIFF_END - CUT) // CUT_PITCH + 1)
        first = (chain.w - (count - 1) * CUT_PITCH - CUT) // 2
        first -= first % 5
        for index, net in enumerate(chain.columns):
            cx = x0 + chain.column_x(index)
            for cut in range(count):
                cy = first + cut * CUT_PITCH
                shapes.box(LICON, cx - CUT // 2, cy, cx + CUT // 2, cy + CUT)
            top = first + (count - 1) * CUT_PITCH + CUT + 80
            if net not in internal:
                cy = first
                while cy + CUT <= top - 80:
                    shapes.box(MCON, cx - CUT // 2, cy, cx + CUT // 2, cy + CUT)
                    cy += MCON_PITCH
            shapes.box(LI, cx - CUT // 2, first - 80, cx + CUT // 2, top)
            if net not in internal:
                shapes.box(MET1, cx - STUB // 2, top, cx + STUB // 2, first - 80)
                if index in chain.local:
                    continue
                if index in chain.up:
                    pins.append(Pin(net, cx, first - 80, "gate"))
                elif index in chain.link:
                    pins.append(Pin(net, cx, top, "link"))
                else:
                    pins.append(Pin(net, cx, top, "sd"))

        # local straps, centred on the chain
        centre = x0 + chain.width() // 2
        for layer, left, right, bottom, top in chain.straps:
            low = bottom[1] + (self.pad_y[bottom[0]] if bottom[0] is not None else 0)
            high = top[1] + (self.pad_y[top[0]] if top[0] is not None else 0)
            shapes.box(layer, centre + left, low, centre + right, high)

        # gates joined by poly to the row across the shared channel
        if chain.nopad:
            for finger, net in enumerate(chain.gates):
                gx = x0 + chain.gate_x(finger)
                shapes.box(POLY, gx - chain.l // 2, -ENDCAP, gx + chain.l // 2, chain.w + ENDCAP)
                pins.append(Pin(net, gx, -ENDCAP, "poly", chain.l))
            return

        # gates, one contact for each run of fingers on the same net, alternating pad levels
        level = chain.first_level
        index = 0
        while index < len(chain.gates):
            net = chain.gates[index]
            end = index
            while end + 1 < len(chain.gates) and chain.gates[end + 1] == net:
                end += 1
            pad_y = self.pad_y[level]
            for finger in range(index, end + 1):
                gx = x0 + chain.gate_x(finger)
                shapes.box(POLY, gx - chain.l // 2, -ENDCAP, gx + chain.l // 2, pad_y + CUT + 80)
            finger_x = x0 + chain.gate_x(index)
            gx = finger_x + chain.pad_shift.get(index, 0)
            half = max(chain.l // 2, CUT // 2 + 50)
            right = x0 + chain.gate_x(end) + chain.l // 2

            # a bar that runs on to the next chain's pad takes the place of a contact
            if chain.bar:
                left_edge = finger_x - chain.l // 2
                shapes.box(POLY, min(left_edge, left_edge + chain.bar), pad_y - 80,
                           max(right, right + chain.bar), pad_y + CUT + 80)
                level = 1 - level
                index = end + 1
                continue
            shapes.box(POLY, min(gx - half, finger_x - chain.l // 2), pad_y - 80, max(gx + half, right),
                       pad_y + CUT + 80)
            shapes.box(LICON, gx - CUT // 2, pad_y, gx + CUT // 2, pad_y + CUT)
            shapes.box(LI, gx - CUT // 2, pad_y - 80, gx + CUT // 2, pad_y + CUT + 80)
            if not chain.pad_li:
                shapes.box(MCON, gx - CUT // 2, pad_y, gx + CUT // 2, pad_y + CUT)
                shapes.box(MET1, gx - STUB // 2, pad_y - 60, gx + STUB // 2, pad_y + CUT + 60)
            if not chain.pad_local:
                pins.append(Pin(net, gx, pad_y - 60, "gate"))
            level = 1 - level
            index = end + 1


def role(net):
    net = re.sub(r"^(plus|minus)_", "", net)
    return re.sub(r"^[pm]code", "code", net)


def mirror_name(net):
    if net.startswith("plus_"):
        return "minus_" + net[5:]
    if re.match(r"pcode\d$", net):
        return "m" + net[1:]
    return net


def build(rows, internal, columns, track_key, shared, labels, balance=None, track_share=None):
    """rows: list of (row, [(shapes, pins)]) top to bottom. Returns the finished Shapes."""
    out = Shapes()

    # a flipped row shares the source-drain channel of the row above it
    def channel_of(index, pin):
        row = rows[index][0]
        if row.flipped and pin.channel == "sd":
            return rows[index - 1][0].name, "sd"
        return row.name, pin.channel

    # tracks for each channel, by key so that mirrored nets share a track
    keys = {}
    sides = {}
    for index, (row, parts) in enumerate(rows):
        for _, pins in parts:
            for pin in pins:
                if pin.channel not in ("gate", "sd"):
                    continue
                channel = channel_of(index, pin)
                key = track_key(channel[0], channel[1], pin.net)
                keys.setdefault(channel, [])
                if key not in keys[channel]:
                    keys[channel].append(key)
                sides.setdefault((channel, key), set()).add(row.flipped)
    for channel, names in keys.items():
        preferred = TRACK_ORDER.get(channel[0] + "." + channel[1], FIRST_TRACKS)

        def order(key):
            band = {frozenset([False]): 0, frozenset([False, True]): 1, frozenset([True]): 2}
            first = preferred.index(key) if key in preferred else len(preferred)
            return band[frozenset(sides[(channel, key)])], first
        names.sort(key=order)

    # slots, with a sharing key on its partner's slot
    slots = {}
    for channel, names in keys.items():
        share = (track_share or {}).get(channel[0] + "." + channel[1], {})
        own = [key for key in names if share.get(key) not in names]
        slots[channel] = {key: own.index(share.get(key, key)) if key not in own else own.index(key)
                          for key in names}
        slots[channel][None] = len(own)

    # row baselines and track heights, top down
    y = 0
    baselines = {}
    track_y = {}
    for index, (row, parts) in enumerate(rows):
        gate_slots = slots.get((row.name, "gate"), {None: 0})
        sd_slots = slots.get((row.name, "sd"), {None: 0})
        gate_keys = [(gate_slots[key], key) for key in keys.get((row.name, "gate"), [])]
        sd_keys = [(sd_slots[key], key) for key in keys.get((row.name, "sd"), [])]
        gate_height = CHANNEL_GAP + gate_slots[None] * TRACK_PITCH
        sd_height = CHANNEL_GAP + sd_slots[None] * TRACK_PITCH
        shares = index + 1 < len(rows) and rows[index + 1][0].flipped
        if not row.flipped:
            base = y - gate_height - row.top
            for position, key in gate_keys:
                track_y[(row.name, "gate", key)] = base + row.top + CHANNEL_GAP + position * TRACK_PITCH + TRACK // 2
            for position, key in sd_keys:
                track_y[(row.name, "sd", key)] = base - CHANNEL_GAP - position * TRACK_PITCH - TRACK // 2
            y = base - sd_height - (CHANNEL_GAP if shares else ROW_GAP)
        else:
            base = y
            for position, key in gate_keys:
                track_y[(row.name, "gate", key)] = base - row.top - CHANNEL_GAP - position * TRACK_PITCH - TRACK // 2
            y = base - row.top - gate_height - ROW_GAP
        baselines[row.name] = base

    # pins in design coordinates, by net
    by_net = {}
    stubs = []
    for index, (row, parts) in enumerate(rows):
        base = baselines[row.name]
        for shapes, pins in parts:
            out.boxes.extend(shapes.shifted(base).boxes)
            for pin in pins:
                py = pin.y + base
                if pin.channel == "link":
                    upper = baselines[rows[index - 1][0].name]
                    out.box(MET1, pin.x - STUB // 2, py, pin.x + STUB // 2, upper + 200)
                    stubs.append((pin.net, pin.x, py, upper + 200))
                    continue
                if pin.channel == "poly":
                    other = rows[index - 1] if row.flipped else rows[index + 1]
                    end = baselines[other[0].name]
                    out.box(POLY, pin.x - pin.width // 2, py, pin.x + pin.width // 2, end)
                    continue
                channel = channel_of(index, pin)
                ty = track_y[channel + (track_key(channel[0], channel[1], pin.net),)]
                by_net.setdefault(pin.net, []).append((pin.x, py, ty, channel[0], channel[1]))

    # stubs from pins to their tracks
    # Stubs of one net that land close together on a track are bridged in met1 and share
    # the first via, because their vias would sit closer than the via spacing.
    for net, pins in by_net.items():
        last = {}
        for x, py, ty, _, channel in sorted(pins):
            end = ty - 160 if ty < py else ty + 160
            out.box(MET1, x - STUB // 2, py, x + STUB // 2, end)
            stubs.append((net, x, py, end))
            if ty in last and x - last[ty] < 400:
                out.box(MET1, last[ty], ty - 160, x, ty + 160)
                continue
            out.box(VIA1, x - 75, ty - 75, x + 75, ty + 75)
            last[ty] = x

    # columns join a net's tracks in several channels
    spans = {}
    placed = []
    for net, pins in sorted(by_net.items()):
        tracks = sorted({(ty, row, channel) for _, _, ty, row, channel in pins})
        if len(tracks) < 2:
            continue
        if net in columns:
            xs = columns[net]
        else:
            xs = sorted(p[0] for p in pins)
            xs = [xs[len(xs) // 2]]
        for x in xs:
            # a column given as (x, rows) joins only the tracks of those rows
            joined = tracks
            if isinstance(x, tuple):
                x, rows_joined = x
                joined = [track for track in tracks if track[1] in rows_joined]
            low = min(t[0] for t in joined)
            high = max(t[0] for t in joined)
            placed.append((net, x, low, high))
            for ty, row, channel in joined:
                spans.setdefault((net, ty), []).append(x)
                out.box(VIA2, x - 100, ty - 100, x + 100, ty + 100)
            out.box(MET3, x - COLUMN // 2, low - 165, x + COLUMN // 2, high + 165)
    clashes = []
    stubs.sort(key=lambda stub: stub[1])
    for index, (net, x, y0, y1) in enumerate(stubs):
        for other, ox, oy0, oy1 in stubs[index + 1:]:
            if ox - x >= STUB + 140:
                break
            if other != net and min(max(y0, y1), max(oy0, oy1)) + 140 > max(min(y0, y1), min(oy0, oy1)):
                clashes.append("stubs of %s and %s clash at x %d" % (net, other, x))
    for index, (net, x, low, high) in enumerate(placed):
        for other, ox, olow, ohigh in placed[index + 1:]:
            if abs(x - ox) < COLUMN + COLUMN_SPACE and low - 165 < ohigh + 165 + COLUMN_SPACE \
                    and olow - 165 < high + 165 + COLUMN_SPACE:
                clashes.append("columns of %s (%d) and %s (%d) clash" % (net, x, other, ox))

    # tracks cover their pins, their column and, for shared nets, the centre line
    extents = {}
    for net, pins in by_net.items():
        for x, _, ty, row, channel in pins:
            key = (row, channel, ty)
            extents.setdefault(key, {}).setdefault(net, []).append(x)
    for (net, ty), xs in spans.items():
        for key in extents:
            if key[2] == ty and net in extents[key]:
                extents[key][net].extend(xs)
    for key, nets in extents.items():
        if balance:
            mirrored = {}
            for net in nets:
                partner = balance(key[0], net)
                if partner and partner[0] in nets:
                    axis = partner[1]
                    mirrored[net] = [2 * axis - x for x in nets[partner[0]]]
            for net, xs in mirrored.items():
                nets[net] = nets[net] + xs
            for net in nets:
                partner = balance(key[0], net)
                spur = SPURS.get((role(net), key[0], key[1]))
                if partner and spur:
                    axis = partner[1]
                    reach = max(abs(x - axis) for x in nets[net])
                    side = 1 if sum(x - axis for x in nets[net]) > 0 else -1
                    nets[net] = nets[net] + [axis + side * (reach + spur)]
        ranges = []
        pieces = []
        for net, xs in nets.items():
            if (net, key[0]) in LOCAL:
                pieces += [(net, [x for x in xs if x < 0]), (net, [x for x in xs if x >= 0])]
            elif net in shared:
                pieces.append((net, xs + [0]))
            else:
                pieces.append((net, xs))
        for net, xs in pieces:
            if not xs:
                continue
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            if high - low < 600:
                high = low + 600
            if net in shared and max(xs) == 0:
                high = max(high, 0)
            ranges.append((low, high, net))
            out.box(MET2, low, key[2] - TRACK // 2, high, key[2] + TRACK // 2)
        ranges.sort()
        for (low, high, net), (olow, ohigh, other) in zip(ranges, ranges[1:]):
            if olow < high + 140:
                clashes.append("tracks of %s and %s overlap in %s %s" % (net, other, key[0], key[1]))

    # port labels on a track of each port
    for name in labels:
        pins = by_net.get(name)
        if not pins:
            clashes.append("port %s has no pin" % name)
            continue
        x, _, ty, _, _ = min(pins, key=lambda p: (abs(p[0]), p[2]))
        out.labels.append((name, x, ty))
    return out, clashes, by_net


def write(shapes, path, cell_name):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    regions = {}
    for layer, x0, y0, x1, y1 in shapes.boxes:
        regions.setdefault(layer, db.Region()).insert(db.Box(x0, y0, x1, y1))
    for layer, region in regions.items():
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    pin_layer = layout.layer(*PIN[MET2])
    for name, x, y in shapes.labels:
        cell.shapes(pin_layer).insert(db.Box(x - 100, y - 100, x + 100, y + 100))
        cell.shapes(pin_layer).insert(db.Text(name, db.Trans(x, y)))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def find_internal(row_chains):
    """Nets on exactly one diffusion column and on no gate need no contact to metal."""
    count = {}
    for chains in row_chains:
        for chain in chains:
            if not isinstance(chain, Chain):
                continue
            for net in chain.columns:
                count[net] = count.get(net, 0) + 1
            for net in chain.gates:
                count[net] = count.get(net, 0) + 2
    return {net for net, seen in count.items() if seen == 1}


def leaf_key(row, channel, net):
    return net


def draw_leaf(cell):
    ports = {
        "sr_latch": "s r q qb vdd vss",
        "slicer": "inp inn clock outp outn dacp dacn vdd vss",
        "trim_dac": "code5 code4 code3 code2 code1 code0 clock dacp dacn bias vdd vss",
        "select_mux": "plus minus select clock force_select force_value out vdd vss",
    }[cell].split()
    net = lambda name: name
    if cell == "sr_latch":
        p, n = sr_latch(net)
        specs = [("p", "p", p), ("n", "n", n)]
    elif cell == "slicer":
        p, n = slicer(net)
        specs = [("p", "p", p), ("n", "n", n, True)]
    elif cell == "select_mux":
        p, n = select_mux(lambda name: name if name in ports else "mux_" + name)
        specs = [("mux_p", "p", p), ("mux_n", "n", n, True)]
    else:
        specs = trim_dac(net)
    internal = find_internal([spec[2] for spec in specs])
    rows = []
    for spec in specs:
        x_centre = aligned_centre(p, n) if spec[0] == "mux_p" else 0
        row = Row(*spec[:3], x_centre=x_centre, flipped=len(spec) > 3)
        rows.append((row, [row.draw(internal)]))

    # columns in a bank left of the widest row
    left = min(row.x_start for row, _ in rows) - ROW_MARGIN - 1000
    nets = sorted({pin.net for _, parts in rows for _, pins in parts for pin in pins})
    columns = {net: [left - index * (COLUMN + COLUMN_SPACE)] for index, net in enumerate(nets)}
    return build(rows, internal, columns, leaf_key, set(), ports)


# columns of the plus half in um from the half's axis, mirrored for the minus half
HALF_COLUMNS = {
    "plus_dacp": -2.2, "plus_dacn": 2.2,
    "plus_decision_b": 9.6, "plus_decision": 11.91,
    "plus_sign_b": -0.7, "plus_clock_b": 0, "pcode5": 0.7,
    "bias": -15.0, "vdd": -17.0, "vss": -17.64,
}

# DAC columns from the left end of each bit's enable gate in the logic rows
# The steering node and the gate's output share a slot, because their spans never meet.
DAC_SLOTS = {"steer": 0, "b": 0, "on": 0.8, "source": 1.6, "code": 1.6}

# columns of the select mux in um from the centre line
MUX_COLUMNS = {
    "mux_force_select_b": -7.68, "force_select": -7.04, "mux_clock_b": -6.40, "select": -5.76,
    "mux_latch_node": -4.16, "mux_latched": -3.52, "mux_sel": -3.2, "force_value": -2.24,
    "mux_plus_gated": -1.28, "out": 0.64, "mux_minus_gated": 1.28, "mux_sel_b": 3.20,
    "mux_latch_b": 4.16, "mux_force_value_b": 5.76,
}


def half_net(name):
    if name in SHARED:
        return name
    if re.match(r"code\d$", name):
        return "p" + name
    return "plus_" + name


def draw_pair():
    # plus half, left of the centre line
    slicer_p, slicer_n = slicer(lambda name: half_net(name) if name not in ("outp", "outn", "dacp", "dacn")
                                else "plus_" + name)
    latch_names = {"s": "plus_outn", "r": "plus_outp", "q": "plus_decision", "qb": "plus_decision_b"}
    latch_p, latch_n = sr_latch(lambda name: latch_names.get(name, "plus_latch_" + name), joined=True)

    # reset side first, so that outp from the slicer's far buffer stops at the latch's near end
    latch_p = [flip(chain) for chain in reversed(latch_p)]
    latch_n = [flip(chain) for chain in reversed(latch_n)]
    dac_rows = trim_dac(lambda name: half_net(name) if name not in ("dacp", "dacn", "code5", "code4", "code3",
                                                                         "code2", "code1", "code0")
                        else ("plus_" + name if name.startswith("dac") else "p" + name), with_decap=False)
    mux_names = {"plus": "plus_decision", "minus": "minus_decision"}
    mux_p, mux_n = select_mux(lambda name: mux_names.get(name, name if name in SHARED or name in (
        "select", "force_select", "force_value", "out") else "mux_" + name), decap=True)

    # the latch sits beside the slicer on the centre side, with a matching gap outside so that
    # the slicer's input pair stays on the DAC's axis
    def beside(chains, latch):
        room = sum(chain.width() for chain in latch) + CHAIN_SPACE * len(latch) + HALF_LATCH_GAP
        return [room] + chains + [HALF_LATCH_GAP] + latch

    half_specs = [("slicer_p", "p", beside(slicer_p, latch_p)),
                  ("slicer_n", "n", beside(slicer_n, latch_n), True)] + dac_rows
    internal = find_internal([spec[2] for spec in half_specs] + [mux_p, mux_n])

    widest = max(Row(*spec[:3], x_centre=0).x_end * 2 for spec in half_specs)
    half_centre = -(CENTRE_GAP // 2 + widest // 2 + ROW_MARGIN)
    half_centre -= half_centre % 5
    # select mux and the bias decaps on the centre line, above the slicers
    rows = []
    mux_centre = aligned_centre(mux_p, mux_n)
    for name, kind, chains, flipped, x_centre in (("mux_p", "p", mux_p, False, mux_centre),
                                                  ("mux_n", "n", mux_n, True, 0)):
        row = Row(name, kind, chains, x_centre=x_centre, flipped=flipped)
        rows.append((row, [row.draw(internal)]))

    for spec in half_specs:
        row = Row(*spec[:3], x_centre=half_centre, flipped=len(spec) > 3)
        shapes, pins = row.draw(internal, extend_to=0)
        mirrored = shapes.mirrored()
        other = [Pin(mirror_name(pin.net), -pin.x, pin.y, pin.channel, pin.width) for pin in pins]
        rows.append((row, [(shapes, pins), (mirrored, other)]))

    # columns, mirrored into the minus half
    half = {net: half_centre + nm(x) for net, x in HALF_COLUMNS.items()}
    logic_row = [parts for row, parts in rows if row.name == "logic_n"][0]
    logic_pins = [pin for pin in logic_row[0][1] if pin.channel == "sd"]
    for side in ("lower", "raise"):
        for bit in range(5):
            name = "plus_%s%d" % (side, bit)
            start = min(pin.x for pin in logic_pins if pin.net == name + "_b")
            half[name + "_steer"] = start + nm(DAC_SLOTS["steer"])
            half[name + "_b"] = start + nm(DAC_SLOTS["b"])
            half[name] = start + nm(DAC_SLOTS["on"])
            half[name + "_source"] = start + nm(DAC_SLOTS["source"])
            if side == "lower":
                half["pcode%d" % bit] = start + nm(DAC_SLOTS["code"])
    columns = {"clock": [(0, ("mux_p", "mux_n", "steer", "dump", "logic_n", "logic_p")),
                         (half_centre, ("slicer_p", "slicer_n", "steer")),
                         (-half_centre, ("slicer_p", "slicer_n", "steer"))]}
    for net, x in half.items():
        x -= x % 10
        if mirror_name(net) != net:
            columns[net] = [x]
            columns[mirror_name(net)] = [-x]
        else:
            columns[net] = [x, -x]
    columns.update({net: [nm(x)] for net, x in MUX_COLUMNS.items() if net != "clock"})
    ports = ("inp inn clock pcode5 pcode4 pcode3 pcode2 pcode1 pcode0 mcode5 mcode4 mcode3 mcode2 mcode1 "
             "mcode0 select force_select force_value bias out vdd vss").split()
    def balance(row, net):
        if not row.startswith("slicer"):
            return None
        for first, second in BALANCED:
            for one, other in ((first, second), (second, first)):
                if role(net) == one:
                    side = half_centre if net.startswith(("plus_", "xplus_")) else -half_centre
                    return net.replace(one, other), side
        return None

    return build(rows, internal, columns, pair_key, SHARED, ports, balance, TRACK_SHARE)


def pair_key(row, channel, net):
    name = role(net)
    if row.startswith("logic"):
        return re.sub(r"^(lower|raise)\d(_b)?$", r"bit\2", name)
    if row == "mirror":
        return re.sub(r"^(lower|raise)\d_(steer|source)$", r"\2", name)
    if row == "steer" and name in ("dacp", "dacn"):
        return "dac"
    if row == "slicer_p" and channel == "gate" and name in ("buffer_p", "buffer_n"):
        return "buffer"
    return name


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="slicer_pair")
    parser.add_argument("--out", type=pathlib.Path)
    args = parser.parse_args()
    out = args.out or pathlib.Path("build/layout/%s.gds" % args.cell)
    print("drawing %s" % args.cell)
    if args.cell == "slicer_pair":
        shapes, clashes, _ = draw_pair()
    else:
        shapes, clashes, _ = draw_leaf(args.cell)
    for clash in clashes:
        print("error: " + clash)
    write(shapes, out, args.cell)
    print("wrote %s" % out)
    return 1 if clashes else 0


if __name__ == "__main__":
    sys.exit(main())
