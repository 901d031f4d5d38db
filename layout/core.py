"""Core layout of north-rail: the pass device, the bias, the fast stage and the slow-loop OTA, drawn with gdstk."""

import itertools
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

TECH = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech"


def read_layers():
    """GDS numbers by 'layer.purpose' from the kit's KLayout files."""
    layers = {}
    # The map names only li1, the metals, their cuts and the wells, so the
    # front-end layers come from the layer properties file beside it.
    text = (TECH / "sky130A.lyp").read_text()
    for name, purpose, number, datatype in re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", text):
        layers.setdefault(f"{name}.{purpose}", (int(number), int(datatype)))
    for line in (TECH / "sky130A.map").read_text().splitlines():
        words = line.split()
        if len(words) != 4 or line.startswith("#"):
            continue
        name, purposes, number, datatype = words
        if name == "NAME":
            layers[purposes.partition("/")[0] + ".label"] = (int(number), int(datatype))
        elif {"NET", "VIA"} & set(purposes.split(",")):
            layers[name + ".drawing"] = (int(number), int(datatype))
    return layers


LAYERS = read_layers()

# Sizes and spaces in nm
SD = 290            # source or drain between gates: licon 170 and 60 to each gate
POLY_END = 130
BAR = (250, 580)    # gate bar above the diffusion
TRACK_SPACE = 380   # between the m2 tracks beside a row
CHANNEL = 900       # pitch of the m3 tracks in the channel
ISLAND_GAP = 700
MOS_LAYERS = {
    "nfet_01v8": ("nsdm", None),
    "nfet_01v8_lvt": ("nsdm", "lvtn"),
    "pfet_01v8": ("psdm", None),
    "pfet_01v8_lvt": ("psdm", "lvtn"),
}


class Drawing:
    """One flat cell, with a vertical m3 track for each net in a channel at its left."""

    def __init__(self, name, channel, widths=None, space=TRACK_SPACE):
        self.cell = gdstk.Cell(name)
        self.channel = channel
        self.widths = widths or {}
        self.space = space
        self.reach = defaultdict(list)

    def width(self, net):
        return self.widths.get(net, 320)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer if "." in layer else layer + ".drawing"]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """A centred array of square cuts inside a box; returns the array's extent."""
        columns = max(1, (x1 - x0 - size) // (size + space) + 1)
        rows = max(1, (y1 - y0 - size) // (size + space) + 1)
        left = x0 + (x1 - x0 - columns * size - (columns - 1) * space) // 10 * 5
        bottom = y0 + (y1 - y0 - rows * size - (rows - 1) * space) // 10 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * (size + space), bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + columns * size + (columns - 1) * space, bottom + rows * size + (rows - 1) * space

    def label(self, net, x, y, layer="met3"):
        number, datatype = LAYERS[layer + ".label"]
        self.cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=number, texttype=datatype))

    def via1(self, x, y):
        self.box("via", x - 75, y - 75, x + 75, y + 75)

    def to_channel(self, net, x0, x1, y, width=None):
        """An m2 track from x0 to x1 at height y, stretched to the net's channel track with its via2.

        A net with no channel track keeps the stretch from x0 to x1 alone."""
        half = (width or self.width(net)) // 2
        if net not in self.channel:
            self.box("met2", x0, y - half, x1, y + half)
            return
        xc, side = self.channel[net], max(400, self.width(net)) // 2
        self.box("met2", min(xc - side, x0), y - half, max(xc + side, x1), y + half)
        self.cuts("via2", xc - side + 100, y - half + 60, xc + side - 100, y + half - 60, 200, 200)
        self.reach[net].append(y)

    def finish(self, ports):
        for net, ys in self.reach.items():
            xc, half, side = self.channel[net], self.width(net) // 2, max(400, self.width(net)) // 2
            self.box("met3", xc - side, min(ys) - half - 40, xc + side, max(max(ys) + half + 40, min(ys) + 600))
            if net in ports:
                self.label(net, xc, max(ys))


def island(d, x, y, w, l, gates, nets):
    """Fingers on one diffusion strip with its lower left corner at (x, y).

    gates holds each finger's gate net, nets the source or drain net of each strip
    between and beside them, and l one length for every finger or a list of them.
    Returns the width, the strips as (net, x, m1 bottom, m1 top) and the gate groups
    as (net, x, m1 bottom)."""
    assert len(nets) == len(gates) + 1
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(gates)
    starts, cursor = [], x + SD
    for length in lengths:
        starts.append(cursor)
        cursor += length + SD
    width = cursor - x
    d.box("diff", x, y, x + width, y + w)
    for gx, length in zip(starts, lengths):
        d.box("poly", gx, y - POLY_END, gx + length, y + w + BAR[1])

    # source and drain strips
    strips = []
    for i, net in enumerate(nets):
        cx = x + SD // 2 if i == 0 else starts[i - 1] + lengths[i - 1] + SD // 2
        _, c0, _, c1 = d.cuts("licon1", cx - 85, y + 60, cx + 85, y + w - 60, 170, 170)
        d.box("li1", cx - 85, c0 - 80, cx + 85, c1 + 80)
        _, m0, _, m1 = d.cuts("mcon", cx - 85, c0 - 80, cx + 85, c1 + 80, 170, 190)
        strips.append((net, cx, m0 - 60, m1 + 60))

    # gate bars, one for each run of fingers on one net
    groups = []
    bar0, bar1 = y + w + BAR[0], y + w + BAR[1]
    start = 0
    for i in range(1, len(gates) + 1):
        if i < len(gates) and gates[i] == gates[start]:
            continue
        g0, g1 = starts[start], starts[i - 1] + lengths[i - 1]
        # A lone finger shorter than a contact gets a bar 270 nm wide, which leaves
        # 170 nm to a neighbour doing the same: keep such fingers on one net.
        if g1 - g0 < 270:
            g0, g1 = (g0 + g1) // 10 * 5 - 135, (g0 + g1) // 10 * 5 + 135
        d.box("poly", g0, bar0, g1, bar1)
        c0, _, c1, _ = d.cuts("licon1", g0 + 50, bar0 + 80, g1 - 50, bar1 - 80, 170, 170)
        d.box("li1", c0 - 80, bar0, c1 + 80, bar1)
        m0, _, m1, _ = d.cuts("mcon", c0, bar0 + 80, c1, bar1 - 80, 170, 190)
        d.box("met1", m0 - 60, bar0 + 50, m1 + 60, bar1 - 50)
        groups.append((gates[start], (g0 + g1) // 10 * 5, bar0 + 50))
        start = i
    d.box("npc", x, bar0 - 20, x + width, bar1 + 20)
    return width, strips, groups


def row(d, x, y, kind, islands, gate_nets, strip_nets):
    """Islands side by side on one diffusion baseline y, gate tracks above and
    source and drain tracks below, each track running left into the channel.

    islands holds (w, l, gates, nets), with a fifth item for an island whose kind
    differs from the row's in threshold only. A strip whose net is not in strip_nets
    is a node inside a series stack and stays in the diffusion. Returns the row's
    extent as (x0, y0, x1, y1)."""
    implant = MOS_LAYERS[kind][0]
    top = y + max(w for w, *_ in islands)
    gate_y, edge = {}, top + 940
    for net in gate_nets:
        gate_y[net] = edge + d.width(net) // 2
        edge += d.width(net) + d.space
    upper = edge - d.space
    strip_y, edge = {}, y - 540
    for net in strip_nets:
        strip_y[net] = edge - d.width(net) // 2
        edge -= d.width(net) + d.space
    lower = edge + d.space
    ends = {}

    def reach(net, track, cx):
        low, high = ends.get((net, track), (cx - 200, cx + 200))
        ends[net, track] = (min(low, cx - 200), max(high, cx + 200))

    marks = []
    cursor = x
    for w, l, gates, nets, *own in islands:
        own_implant, threshold = MOS_LAYERS[own[0] if own else kind]
        assert own_implant == implant
        width, strips, groups = island(d, cursor, y, w, l, gates, nets)
        for net, cx, strip_bottom, strip_top in strips:
            # a pad tall enough for the met1 area rule
            if net not in strip_y:
                d.box("met1", cx - 130, min(strip_bottom, strip_top - 400), cx + 130, strip_top)
                continue
            d.box("met1", cx - 130, strip_y[net] - 160, cx + 130, strip_top)
            d.via1(cx, strip_y[net])
            reach(net, strip_y[net], cx)
        for net, cx, bar in groups:
            d.box("met1", cx - 130, bar, cx + 130, gate_y[net] + 160)
            d.via1(cx, gate_y[net])
            reach(net, gate_y[net], cx)
        marks.append((threshold, cursor, cursor + width))
        cursor += width + ISLAND_GAP
    right = cursor - ISLAND_GAP
    for (net, track), (low, high) in ends.items():
        d.to_channel(net, low, high, track)

    d.box(implant, x - 125, y - 125, right + 125, top + 125)
    for threshold, run in itertools.groupby(marks, key=lambda mark: mark[0]):
        run = list(run)
        if threshold:
            d.box(threshold, run[0][1] - 180, y - 180, run[-1][2] + 180, top + 180)
    return x, lower, right, upper


def tap(d, x0, x1, y, net, implant):
    """A substrate or well tap strip 530 nm high, tied to its net's track."""
    d.box("tap", x0, y, x1, y + 530)
    d.box(implant, x0 - 125, y - 125, x1 + 125, y + 655)
    c0, _, c1, _ = d.cuts("licon1", x0 + 120, y + 180, x1 - 120, y + 350, 170, 170)
    d.box("li1", c0 - 80, y + 100, c1 + 80, y + 430)
    m0, _, m1, _ = d.cuts("mcon", c0, y + 180, c1, y + 350, 170, 190)
    d.box("met1", m0 - 60, y + 100, m1 + 60, y + 430)
    d.cuts("via", m0, y + 190, m1, y + 340, 150, 170)
    d.to_channel(net, x0, m1 + 60, y + 265, 330)
    return y - 125, y + 655


def mim(d, x, y, w, l, top, bottom):
    """sky130_fd_pr__cap_mim_m3_1 of w by l with its lower left corner at (x, y).

    The top plate leaves on met4 at mid-height, the bottom plate through a met3
    extension below the cap and a met4 wire under it, both towards the channel."""
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - 200, y - 2000, x + w + 200, y + l + 200)
    d.box("met4", x, y, x + w, y + l)
    # a large plate gets one via3 every 4 um to keep the cut count low
    d.cuts("via3", x + 300, y + 300, x + w - 300, y + l - 300, 200, 3800 if w > 20000 else 200)

    mid = y + l // 2
    d.box("met4", x + w, mid - 250, d.channel[top] + 200, mid + 250)
    d.box("via3", d.channel[top] - 100, mid - 100, d.channel[top] + 100, mid + 100)
    d.reach[top].append(mid)

    low = y - 1250
    d.cuts("via3", x + w - 1200, low - 100, x + w - 200, low + 100, 200, 200)
    d.box("met4", x + w - 1300, low - 250, d.channel[bottom] + 200, low + 250)
    d.box("via3", d.channel[bottom] - 100, low - 100, d.channel[bottom] + 100, low + 100)
    d.reach[bottom].append(low)
    return y - 2200, y + l + 200


def resistor(d, x, y, length, count, w=350, space=1000, dummy=None):
    """sky130_fd_pr__res_high_po as count straight bodies side by side, joined head to
    head on met1 into one series chain; (x, y) is the lower left corner of the first body.

    Each body is length / count long between its heads. With a dummy net, one more body
    is drawn at each end of the row. Returns the met1 pads at the two ends as (x, y)
    centres, the first at the bottom of the first body."""
    body = length // count
    pitch = w + space
    head = 2160
    slots = (w - 350) // 710 + 1
    ends = []
    for k in range(-1, count + 1) if dummy else range(count):
        bx = x + k * pitch
        d.box("poly", bx, y - head, bx + w, y + body + head)
        d.box("poly.res", bx, y, bx + w, y + body)
        for y0 in (y - head, y + body):
            # contact slots 190 wide and 520 apart across a wide body
            left = bx + 80 + (w - 160 - slots * 190 - (slots - 1) * 520) // 10 * 5
            for slot in range(slots):
                d.box("licon1", left + slot * 710, y0 + 80, left + slot * 710 + 190, y0 + head - 80)
            d.box("li1", bx + 35, y0, bx + w - 35, y0 + head)
            _, m0, _, m1 = d.cuts("mcon", bx + 35, y0 + 80, bx + w - 35, y0 + head - 80, 170, 190)
            d.box("met1", bx + 15, m0 - 60, bx + w - 15, m1 + 60)
            ends.append((bx + w // 2, y0 + head // 2))

        # A dummy is shorted by met1 along its body and tied to the dummy net under the row,
        # so LVS drops it as a shorted device.
        if k < 0 or k == count:
            ends[-2:] = []
            low = y - head - 700
            d.box("met1", bx + 15, low - 160, bx + w - 15, y + body + head - 35)
            d.via1(bx + w // 2, low)
            if k == count:
                d.to_channel(dummy, x - pitch + w // 2 - 200, bx + w // 2 + 200, low)

        # join to the next body at the top after an even body, at the bottom after an odd one
        elif k + 1 < count:
            y0 = y + body if k % 2 == 0 else y - head
            d.box("met1", bx + 15, y0 + 500, bx + pitch + w - 15, y0 + head - 500)
    side = pitch if dummy else 0
    outline = (x - side - 460, y - head - 200, x + (count - 1) * pitch + side + w + 460, y + body + head + 200)
    for layer in ("rpm", "psdm", "npc"):
        d.box(layer, *outline)
    last = ends[-1] if count % 2 else ends[-2]
    return ends[0], last


def units(pattern, a, b):
    """Fingers for a pattern such as 'ABBA' of two-finger units sharing a drain.

    a and b are (gate, source, drain) of the two devices; consecutive units
    share a diffusion where their sources agree, else they are split."""
    out = []
    for letter in pattern:
        gate, source, drain = a if letter == "A" else b
        out.append([gate, [source, drain, source]])
    return out


def islands_of(units_list, w, l):
    """Joins units into diffusion islands and puts a dummy at each end of the group.

    A dummy has its gate, source and drain all on the outer strip's net, so it
    carries no current and LVS drops it."""
    merged = []
    for gate, nets in units_list:
        if merged and merged[-1][1][-1] == nets[0]:
            merged[-1][0].extend([gate] * (len(nets) - 1))
            merged[-1][1].extend(nets[1:])
        else:
            merged.append([[gate] * (len(nets) - 1), list(nets)])
    merged[0][0].insert(0, merged[0][1][0])
    merged[0][1].insert(0, merged[0][1][0])
    merged[-1][0].append(merged[-1][1][-1])
    merged[-1][1].append(merged[-1][1][-1])
    return [(w, l, gates, nets) for gates, nets in merged]


def chain(w, l, fingers):
    """One island from (gate, [left, right]) fingers that share their strips in order."""
    gates = [gate for gate, _ in fingers]
    nets = [fingers[0][1][0]] + [pair[1] for _, pair in fingers]
    for (_, (_, right)), (_, (left, _)) in zip(fingers, fingers[1:]):
        assert right == left
    return (w, l, gates, nets)


def interleave(pattern, devices, source, start="drain"):
    """Single fingers for a pattern such as 'ABBA' on strips that alternate between a
    drain and the common source. devices maps each letter to its (gate, drain)."""
    fingers = []
    for k, letter in enumerate(pattern):
        gate, drain = devices[letter]
        pair = [drain, source] if (k % 2 == 0) == (start == "drain") else [source, drain]
        fingers.append((gate, pair))
    return fingers


def row_width(islands):
    total = 0
    for _, l, gates, *_ in islands:
        lengths = l if isinstance(l, (list, tuple)) else [l] * len(gates)
        total += SD + sum(length + SD for length in lengths)
    return total + ISLAND_GAP * (len(islands) - 1)


def stack(d, x, right, cursor, rows, tie, implant):
    """Rows one above the other from cursor upwards, with a tap strip below, between
    and above them to keep every diffusion within the latch-up distance of a tap."""
    cursor = tap(d, x, right, cursor + 125, tie, implant)[1] + 400
    for kind, islands, gate_nets, strip_nets in rows:
        base = cursor + 540 + sum(d.width(net) + d.space for net in strip_nets) - d.space
        *_, top = row(d, x, base, kind, islands, gate_nets, strip_nets)
        cursor = tap(d, x, right, top + 525, tie, implant)[1] + 400
    return cursor


def stage(d, x, base, nmos, pmos, ports):
    """NMOS rows from base up, PMOS rows in one nwell above them, then tracks and port labels."""
    right = x + max(row_width(islands) for _, islands, *_ in nmos + pmos)

    well = stack(d, x, right, base, nmos, "vss", "psdm") + 1000
    top = stack(d, x, right, well + 500, pmos, "vdd", "nsdm")
    d.box("nwell", x - 1000, well, right + 1000, top + 100)
    d.finish(ports)
    return d.cell


def draw_pass():
    # the load current leaves on 2 um tracks
    d = Drawing("nr_pass", {"gate": 0, "vout": 2000, "vdd": 4500}, {"vout": 2000, "vdd": 2000})
    x = 6500

    # eight instances of 16 fingers 5 um wide, two to a row
    instance = (5000, 150, ["gate"] * 16, ["vdd", "vout"] * 8 + ["vdd"])
    rows = [("pfet_01v8", [instance, instance], ["gate"], ["vdd", "vout"])] * 4
    right = x + row_width(rows[0][1])
    top = stack(d, x, right, 1500, rows, "vdd", "nsdm")
    d.box("nwell", x - 1000, 1000, right + 1000, top + 100)
    d.finish({"vdd", "gate", "vout"})
    return d.cell


def draw_bias():
    # The resistor pads reach the channel from the left on met2, so their nets come first.
    nets = ["vss", "vdd", "rtop", "uvtap", "nbias", "fb", "vref", "vset", "kmirror", "ncore", "pmirror", "cmp_mirror",
            "cmp", "cell_ok", "cell_ok_n", "low", "hold", "fresh", "aged", "start_n", "start", "ready", "pull_off",
            "pull_on", "held", "run", "leak3", "gate"]
    left, pitch = 36400, 700
    d = Drawing("nr_bias", {net: left + k * pitch for k, net in enumerate(nets)}, space=200)
    x = left + len(nets) * pitch + 1000

    def pad(net, px, py):
        d.box("met1", px - 130, py - 160, px + 130, py + 160)
        d.via1(px, py)
        d.to_channel(net, px - 200, px + 200, py)

    # detector divider, tapped between xru7 and xru8
    # The core resistor sits within the span of these bodies, so their pads' tracks pass above and below it.
    bottom, top = resistor(d, 2210, 3600, 15 * 85000, 15, space=400, dummy="vss")
    pad("vdd", *bottom)
    pad("vss", top[0], top[1] + 400)
    pad("uvtap", 2210 + 6 * 750 + (750 + 350) // 2, top[1] - 400)

    # core resistor
    # rtop's track runs under the far pad, so the two pads sit at different heights
    bottom, top = resistor(d, 18040, 20000, 8 * 53700, 8, w=1410, space=400, dummy="vss")
    pad("rtop", bottom[0], bottom[1] - 400)
    pad("vss", top[0], top[1] + 400)

    # MIM capacitors over the resistors
    mim(d, 3000, 4000, 22360, 22360, "aged", "vss")
    mim(d, 3000, 30400, 12000, 12000, "hold", "vdd")
    mim(d, 3000, 46400, 8000, 8000, "low", "vdd")
    mim(d, 3000, 58400, 5000, 5000, "pull_on", "vss")

    # NMOS: logic, release delay, nbias diode, hold pull-down, start device, K = 4 pair with xnb among the four
    # xna units
    pair = units("AABAA", ("ncore", "rtop", "pmirror"), ("ncore", "vss", "ncore"))
    logic = [
        (420, 500, ["hold", "hold", "low", "fresh", "start_n"],
         ["ready", "vss", "start_n", "start_low", "vss", "start"]),
        (420, 500, ["run", "hold", "low", "held"], ["held", "vss", "run", "vss", "pull_on"]),
        (420, 500, ["pull_on", "hold"], ["pull_off", "vss", "aged"]),
        (420, 1000, ["aged", "cmp"], ["fresh", "vss", "cell_ok_n"]),
        (420, 1000, ["cell_ok_n"], ["cell_ok", "vss"]),
    ]
    core = ([island + ("nfet_01v8_lvt",) for island in logic]
            + [(420, [500, 4000], ["cell_ok", "nbias"], ["low", "low_starve", "vss"]),
               chain(2000, 2000, [("nbias", ["nbias", "vss"])]),
               chain(2000, 2000, [("ncore", ["vss", "hold"]), ("ncore", ["hold", "vss"])]),
               chain(2000, 500, [("hold", ["rtop", "pmirror"])])]
            + islands_of(pair, 2000, 2000))

    # NMOS: keeper pair and its tail, comparator pair and its tail, vset park
    keeper = interleave("ABBA", {"A": ("fb", "vset"), "B": ("vref", "kmirror")}, "ktail")
    comparator = interleave("ABBA", {"A": ("uvtap", "cmp_mirror"), "B": ("vref", "cmp")}, "cmp_tail")
    pairs = (islands_of(keeper, 8000, 4000)
             + [chain(2000, 500, [("pull_off", ["ktail", "ktail_sw"])]),
                (2000, 2000, ["nbias"], ["ktail_sw", "vss"], "nfet_01v8"),
                (420, 4000, ["nbias"], ["vss", "cmp_tail"], "nfet_01v8")]
             + islands_of(comparator, 2000, 2000) + [chain(2000, 500, [("hold", ["vref", "vset"])])])
    nmos = [
        ("nfet_01v8", core,
         ["ncore", "nbias", "rtop", "cell_ok", "hold", "fresh", "low", "start_n", "run", "held", "pull_on", "aged",
          "cmp", "cell_ok_n"],
         ["pmirror", "rtop", "ncore", "nbias", "vss", "hold", "ready", "low", "start_n", "start", "held", "run",
          "pull_on", "pull_off", "aged", "fresh", "cell_ok_n", "cell_ok"]),
        ("nfet_01v8_lvt", pairs, ["vset", "vref", "nbias", "pull_off", "uvtap", "cmp_mirror", "hold", "fb"],
         ["vset", "ktail", "kmirror", "ktail_sw", "cmp_mirror", "cmp_tail", "vss", "cmp", "vref"]),
    ]

    # PMOS: keeper load and the vset park
    load = interleave("ABBA", {"A": ("kmirror", "kmirror"), "B": ("kmirror", "vset")}, "vdd")
    keeper_load = islands_of(load, 16000, 8000) + [chain(4000, 500, [("ready", ["vset", "vref"])])]

    # PMOS: comparator load, gate switch, small copies of the mirror, then xpa and xpb with xpo's four halves
    # around them
    mirror = interleave("AOOBBOOA", {"A": ("pmirror", "pmirror"), "O": ("pmirror", "nbias"),
                                     "B": ("pmirror", "ncore")}, "vdd")
    mirrors = ([chain(2000, 2000, [("cmp_mirror", ["cmp", "vdd"]), ("cmp_mirror", ["vdd", "cmp_mirror"])]),
                chain(4000, 1000, [("ready", ["gate", "vdd"]), ("ready", ["vdd", "gate"])]),
                (420, [350, 4000, 4000], ["held", "pmirror", "pmirror"], ["pull_on", "pull_mid", "vdd", "aged"])]
               + islands_of(mirror, 4000, 4000))

    # PMOS: start-up stack over two rows, the logic ahead of its lower part
    stack_top = [(420, 20000, ["nbias"] * 3, ["vdd", "leak1", "leak2", "leak3"])]
    stack_bottom = [
        (840, 350, ["low", "hold", "hold", "low", "fresh"], ["run", "run_mid", "vdd", "start_mid", "start_n",
                                                              "start_mid"]),
        (420, [1000, 1000], ["aged", "cmp"], ["fresh", "vdd", "cell_ok_n"]),
        (420, [1000, 350], ["cell_ok_n", "run"], ["cell_ok", "vdd", "held"]),
        (420, 350, ["start_n", "hold"], ["start", "vdd", "ready"]),
        (420, 350, ["pull_on"], ["pull_off", "vdd"]),
        (1000, 500, ["cell_ok"], ["low", "vdd"], "pfet_01v8"),
        (420, 20000, ["nbias"] * 2, ["leak3", "leak4", "hold"]),
    ]
    pmos = [
        ("pfet_01v8_lvt", keeper_load, ["kmirror", "ready"], ["vdd", "kmirror", "vset", "vref"]),
        ("pfet_01v8_lvt", mirrors, ["pmirror", "held", "cmp_mirror", "ready"],
         ["vdd", "gate", "aged", "pull_on", "cmp", "cmp_mirror", "pmirror", "nbias", "ncore"]),
        ("pfet_01v8_lvt", stack_top, ["nbias"], ["vdd", "leak3"]),
        ("pfet_01v8_lvt", stack_bottom,
         ["nbias", "cell_ok", "low", "fresh", "hold", "aged", "cmp", "cell_ok_n", "run", "start_n", "pull_on"],
         ["leak3", "hold", "run", "vdd", "start_mid", "start_n", "fresh", "cell_ok_n", "cell_ok", "held", "start",
          "ready", "pull_off", "low"]),
    ]
    ports = {"vdd", "vss", "vref", "fb", "nbias", "gate", "vset", "run", "start", "held", "pull_on"}
    return stage(d, x, 1000, nmos, pmos, ports)


def draw_fast():
    nets = ["vss", "vdd", "vset", "vsense", "vout", "gate", "nbias", "tail", "sense_load", "set_load", "fold",
            "replica", "adapt", "pref", "track", "nz", "comp", "kick_up", "kick_up_d", "kick_dn", "kick_dn_d",
            "sink_ref", "sink_gate", "sink_drain", "kick_rep", "rep_d", "held", "run"]
    left = 65000
    d = Drawing("nr_fast", {net: left + k * CHANNEL for k, net in enumerate(nets)})
    x = left + len(nets) * CHANNEL + 1000

    # MIM capacitors, stacked at the left
    mim(d, 1000, 4000, 50000, 50000, "gate", "comp")
    mim(d, 1000, 58300, 28300, 28300, "kick_up", "vout")
    mim(d, 1000, 90900, 20000, 20000, "kick_dn", "vout")
    mim(d, 1000, 115200, 45000, 45000, "sink_gate", "vss")
    mim(d, 1000, 164600, 20000, 20000, "kick_rep", "vss")

    # spike path resistors below the devices
    # The 300 um body folds into ten, which brings both its ends to the bottom, so
    # the short one sits higher to keep its bottom pad clear of their two tracks.
    def pad(net, px, py):
        d.box("met1", px - 130, py - 160, px + 130, py + 160)
        d.via1(px, py)
        d.to_channel(net, x, px + 200, py)

    low, high = resistor(d, x + 500, 7000, 30000, 1)
    pad("nbias", *low)
    pad("kick_up", *high)
    first, last = resistor(d, x + 3500, 4000, 300000, 10)
    pad("pref", first[0], first[1] + 480)
    pad("kick_dn", last[0], last[1] - 220)
    # The filter's pads sit higher than those of the 300 um body, so that the two pairs of tracks clear each other.
    first, last = resistor(d, x + 19000, 5500, 530000, 20)
    pad("sink_ref", first[0], first[1] + 480)
    pad("sink_gate", last[0], last[1] - 220)
    # the replica detector's bias, a copy of the 300 um body, with its pads below all the others
    first, last = resistor(d, x + 48500, 2500, 300000, 10)
    pad("pref", first[0], first[1] + 480)
    pad("kick_rep", last[0], last[1] - 220)

    # NMOS: input pair, fold mirror, undershoot mirror, then the long-channel mirrors
    pair = interleave("ABBA", {"A": ("vsense", "sense_load"), "B": ("vset", "set_load")}, "tail")
    fold = interleave("AB", {"A": ("fold", "fold"), "B": ("fold", "gate")}, "vss")
    kick_down = interleave("HD" + "K" * 16, {"H": ("held", "kick_dn_d"), "D": ("kick_dn_d", "kick_dn_d"),
                                              "K": ("kick_dn_d", "gate")}, "vss", start="source")
    tail = interleave("ATTTT", {"A": ("adapt", "adapt"), "T": ("adapt", "tail")}, "vss")
    track = interleave("NT", {"N": ("track", "nz"), "T": ("track", "track")}, "vss")
    units_of_nbias = interleave("XPPOORRO", {"X": ("nbias", "tail"), "P": ("nbias", "pref"),
                                             "O": ("rep_d", "kick_dn_d"), "R": ("rep_d", "rep_d")}, "vss")
    detector = interleave("DD", {"D": ("kick_up", "kick_up_d")}, "vss")
    nmos = [
        ("nfet_01v8", islands_of(pair, 5000, 500) + islands_of(fold, 5000, 1000) + [chain(1000, 150, kick_down)]
         + [chain(8000, 500, [("sink_drain", ["sink_drain", "vss"])])],
         ["vsense", "vset", "sense_load", "fold", "gate", "kick_dn_d", "sink_drain", "held"],
         ["sense_load", "tail", "set_load", "fold", "vss", "gate", "kick_dn_d", "sink_drain"]),
        ("nfet_01v8", [chain(2000, 2000, tail), chain(2000, 2000, track),
                       chain(2000, 2000, [("nbias", ["vss", "sink_ref"])]), chain(1000, 2000, units_of_nbias),
                       chain(1000, 2000, detector)],
         ["adapt", "track", "nbias", "kick_up", "rep_d"],
         ["adapt", "vss", "tail", "nz", "track", "sink_ref", "pref", "kick_dn_d", "kick_up_d", "rep_d"]),
    ]

    # PMOS: interdigitated loads and mirrors, spike-path units and nulling devices, the adaptive sink, replicas
    # and overshoot mirror
    loads = interleave("UFFUUAABBFFUUF", {"U": ("sense_load", "gate"), "F": ("set_load", "fold"),
                                          "A": ("sense_load", "sense_load"), "B": ("set_load", "set_load")}, "vdd")
    limit = interleave("LLLL", {"L": ("pref", "adapt")}, "replica")
    units_of_pref = interleave("OOOPPDDRR", {"O": ("pref", "kick_up_d"), "P": ("pref", "pref"),
                                             "D": ("kick_dn", "kick_dn_d"), "R": ("kick_rep", "rep_d")}, "vdd")
    null = interleave("X" * 16, {"X": ("nz", "comp")}, "vout")
    null_diode = interleave("DDDD", {"D": ("nz", "nz")}, "vout")
    sink = interleave("R" + "S" * 18, {"R": ("sink_ref", "sink_ref"), "S": ("sink_gate", "sink_drain")}, "vout")
    replicas = interleave("RRZ", {"R": ("gate", "replica"), "Z": ("gate", "track")}, "vdd", start="source")
    kick_up = interleave("RD" + "K" * 48, {"R": ("run", "kick_up_d"), "D": ("kick_up_d", "kick_up_d"),
                                            "K": ("kick_up_d", "gate")}, "vdd", start="source")
    pmos = [
        ("pfet_01v8_lvt", islands_of(loads, 2000, 1000), ["sense_load", "set_load", "gate", "fold"],
         ["vdd", "gate", "fold", "sense_load", "set_load"]),
        ("pfet_01v8_lvt", [chain(1000, 1000, limit), chain(1000, 1000, units_of_pref), chain(6000, 1000, null),
                           chain(4000, 1000, null_diode)],
         ["pref", "kick_dn", "nz", "kick_rep"],
         ["adapt", "replica", "kick_up_d", "vdd", "pref", "kick_dn_d", "comp", "vout", "nz", "rep_d"]),
        ("pfet_01v8_lvt", [chain(5000, 1000, sink)], ["sink_ref", "sink_gate"], ["vout", "sink_ref", "sink_drain"]),
        ("pfet_01v8", [chain(5000, 150, replicas), chain(1000, 500, kick_up)], ["gate", "kick_up_d", "run"],
         ["replica", "vdd", "track", "kick_up_d", "gate"]),
    ]
    return stage(d, x, 40000, nmos, pmos, {"vdd", "vss", "vset", "vsense", "vout", "gate", "nbias", "held", "run"})


def draw_ota():
    nets = ["vss", "vdd", "vref", "fb", "vset", "nbias", "run", "start", "tail", "cas1", "cas2", "mirror", "first",
            "vcas", "sink", "pbias", "load1", "load2", "pull", "pbias_start", "pull_on"]
    side = 100000
    left = side + 5000
    d = Drawing("nr_ota", {net: left + k * CHANNEL for k, net in enumerate(nets)})
    x = left + len(nets) * CHANNEL + 1000

    # MIM capacitors, stacked at the left
    mim(d, 1000, 4000, side, side, "vset", "cas2")
    mim(d, 1000, side + 8500, side, side, "cas1", "vss")
    mim(d, 1000, 2 * side + 13000, 3430, 3430, "mirror", "vss")
    mim(d, 1000, 2 * side + 24100, 22360, 22360, "vset", "vss")
    mim(d, 1000, 2 * side + 50000, 40000, 40000, "pbias_start", "vss")

    # NMOS: unit mirrors of nbias with the tail diode, input pair, input cascodes
    mirrors = [("pull", ["pull", "pull"]), ("nbias", ["pull", "vss"]), ("nbias", ["vss", "tail"]),
               ("vcas", ["tail", "vcas"]), ("vcas", ["vcas", "vcas"])]
    small = [("tail", ["tail", "tail"]), ("nbias", ["tail", "vss"]), ("nbias", ["vss", "sink"]), ("sink", ["sink", "sink"])]
    pair = units("ABBA", ("fb", "tail", "cas1"), ("vref", "tail", "cas2"))
    cascodes = units("ABBABAAB", ("vcas", "cas1", "mirror"), ("vcas", "cas2", "first"))
    nmos = [
        ("nfet_01v8", [chain(2000, 2000, mirrors), chain(420, 2000, small), chain(1000, 500, [("pull_on", ["pull", "vset"])])],
         ["nbias", "vcas", "pull", "tail", "sink", "pull_on"], ["pull", "vss", "tail", "vcas", "sink", "vset"]),
        ("nfet_01v8_lvt", islands_of(pair, 6000, 2000), ["fb", "vref", "tail"], ["tail", "cas1", "cas2"]),
        ("nfet_01v8_lvt", islands_of(cascodes, 4000, 4000) + [chain(2000, 1000, [("nbias", ["sink", "pbias"])]),
                                                            chain(2000, 500, [("start", ["pbias", "pbias_start"])])],
         ["vcas", "cas1", "cas2", "nbias", "start"], ["cas1", "cas2", "mirror", "first", "sink", "pbias", "pbias_start"]),
    ]

    # PMOS: mirror, its cascodes, then the output device with its hold switch and the cascode bias pair
    mirror = units("ABBAABBA", ("mirror", "vdd", "load1"), ("mirror", "vdd", "load2"))
    loads = units("ABBABAAB", ("pbias", "load1", "mirror"), ("pbias", "load2", "first"))
    pmos = [
        ("pfet_01v8_lvt", islands_of(mirror, 9000, 4000), ["mirror", "vdd"], ["vdd", "load1", "load2"]),
        ("pfet_01v8_lvt", islands_of(loads, 10000, 4000), ["pbias", "load1", "load2"], ["load1", "load2", "mirror", "first"]),
        ("pfet_01v8_lvt", islands_of([["first", ["vdd", "vset"] * 6 + ["vdd"]]], 10000, 6000)
         + [chain(4000, 1000, [("run", ["first", "vdd"])])]
         + islands_of([["pbias", ["pbias", "vdd", "vcas"]]], 5000, 8000),
         ["first", "run", "pbias", "vdd", "vcas"], ["vdd", "vset", "first", "pbias", "vcas"]),
    ]
    return stage(d, x, 2000, nmos, pmos, {"vdd", "vss", "vref", "fb", "vset", "nbias", "run", "start", "pull_on"})


def main(folder="build/gds"):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for cell in (draw_pass(), draw_bias(), draw_fast(), draw_ota()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
