"""Core layout of north-rail: the pass device, the bias, the fast stage and the slow-loop OTA, drawn with gdstk."""

import itertools
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from northrail.divider import CODES, UNITS, UNITS_BELOW_CODE0  # noqa: E402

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


# Divider sizes in nm. String units sit on a grid of 1.62 by 8.84 um, and a slot of two grid
# columns holds a pair of tap switches with their select gates below them.
UNIT = (1410, 4220)     # res_high_po body, width and length
HEAD = 2160             # contact head at each end of a unit
GRID = (1620, 8840)
SLOT = 2 * GRID[0]
TRACK_PITCH = 400


def precision_unit(d, x, y):
    """A res_high_po unit with its lower left corner at (x, y), two 0.19 by 2 um slots in
    each head and the heads covered in li1."""
    width, length = UNIT
    top = y + 2 * HEAD + length
    d.box("poly", x, y, x + width, top)
    d.box("poly.res", x, y + HEAD, x + width, top - HEAD)
    for bottom in (y, top - HEAD):
        for left in (255, 965):
            d.box("licon1", x + left, bottom + 80, x + left + 190, bottom + HEAD - 80)
        d.box("li1", x, bottom, x + width, bottom + HEAD)


def string_order(columns, rows, left):
    """Grid places (row, column) of the string from its top end, with the spare places after it.

    Row 0 is walked whole from left to right and holds the taps. The columns above it are walked
    up and down, those left of column `left` before row 0 and the others after it, so both ends
    of the string lie on the top edge. left must be odd."""
    order = []
    for k, column in enumerate(range(left - 1, -1, -1)):
        order += [(row, column) for row in (range(rows - 1, 0, -1) if k % 2 == 0 else range(1, rows))]
    order += [(0, column) for column in range(columns)]
    for k, column in enumerate(range(columns - 1, left - 1, -1)):
        order += [(row, column) for row in (range(1, rows) if k % 2 == 0 else range(rows - 1, 0, -1))]
    return order


def entries(order):
    """The head (0 bottom, 1 top) through which the string enters each place."""
    sides = [1 if order[1][0] < order[0][0] else 0]
    for (row, _), (next_row, _) in zip(order, order[1:]):
        leave = 1 - sides[-1]
        if next_row != row:
            assert leave == (next_row > row)
            sides.append(1 - leave)
        else:
            sides.append(leave)
    return sides


def contacts(d, x, y0, y1, metal=True):
    """A column of licons centred on x between y0 and y1 under li1, with mcons and met1 over them."""
    _, bottom, _, top = d.cuts("licon1", x - 85, y0, x + 85, y1, 170, 170)
    d.box("li1", x - 85, bottom - 80, x + 85, top + 80)
    if metal:
        _, bottom, _, top = d.cuts("mcon", x - 85, bottom, x + 85, top, 170, 190)
        d.box("met1", x - 115, bottom - 60, x + 115, top + 60)


def mcon_at(d, x, y):
    d.box("mcon", x - 85, y - 85, x + 85, y + 85)
    d.box("met1", x - 115, y - 145, x + 115, y + 145)


def via1_at(d, x, y):
    """A via with its met1 long in y and its met2 long in x, to fit a met2 track."""
    d.box("via", x - 75, y - 75, x + 75, y + 75)
    d.box("met1", x - 130, y - 160, x + 130, y + 160)
    d.box("met2", x - 160, y - 130, x + 160, y + 130)


def gate_pad(d, x, y):
    """A poly pad 270 by 330 nm with its licon, li1, mcon and met1."""
    d.box("poly", x - 135, y - 165, x + 135, y + 165)
    d.box("licon1", x - 85, y - 85, x + 85, y + 85)
    d.box("li1", x - 85, y - 165, x + 85, y + 165)
    mcon_at(d, x, y)


def tap_rail(d, x0, x1, y, implant):
    """A tap strip 410 nm high under a li1 rail and no metal, so that met1 can cross it."""
    d.box("tap", x0, y, x1, y + 410)
    d.box(implant, x0 - 125, y - 125, x1 + 125, y + 535)
    d.cuts("licon1", x0 + 60, y + 120, x1 - 60, y + 290, 170, 170)
    d.box("li1", x0, y + 40, x1, y + 370)


def gate_rows(y, tracks):
    """Heights of a decoder stack from its lower ptap rail up: NAND NMOS, input tracks on met2,
    NAND PMOS, ntap rail, inverter PMOS, inverter NMOS and the upper ptap rail."""
    rows = {"low_tap": y, "nand_n": y + 710}
    rows["tracks"] = [rows["nand_n"] + 1115 + TRACK_PITCH * t for t in range(tracks)]
    rows["nand_p"] = rows["tracks"][-1] + 325
    rows["ntap"] = rows["nand_p"] + 1140
    rows["inv_p"] = rows["ntap"] + 710
    rows["pad"] = rows["inv_p"] + 1190
    rows["inv_n"] = rows["inv_p"] + 1540
    rows["high_tap"] = rows["inv_n"] + 720
    return rows


def gate_stack(d, x0, x1, rows):
    """Rails, wells and implants of a decoder stack between x0 and x1."""
    tap_rail(d, x0, x1, rows["low_tap"], "psdm")
    tap_rail(d, x0, x1, rows["ntap"], "nsdm")
    tap_rail(d, x0, x1, rows["high_tap"], "psdm")
    for name, height, implant in (("nand_n", 840, "nsdm"), ("nand_p", 840, "psdm"), ("inv_p", 840, "psdm"),
                                  ("inv_n", 420, "nsdm")):
        d.box(implant, x0 - 125, rows[name] - 125, x1 + 125, rows[name] + height + 125)
    d.box("nwell", x0 - 180, rows["nand_p"] - 200, x1 + 180, rows["inv_p"] + 1190)
    d.box("lvtn", x0 - 125, rows["nand_p"] - 180, x1 + 125, rows["inv_p"] + 1020)
    # poly contacts of the inputs and of the inverter gates
    d.box("npc", x0, rows["nand_n"] + 890, x1, rows["nand_p"] - 50)
    d.box("npc", x0, rows["pad"] - 265, x1, rows["pad"] + 265)


def inverter(d, rows, gate, output):
    """Gate line of a decoder inverter at x = gate, and the contacts of its output strips at x = output."""
    ni, pi, pad = rows["inv_n"], rows["inv_p"], rows["pad"]
    d.box("poly", gate - 75, pad, gate + 75, ni + 550)
    d.box("poly", gate - 175, pi - 130, gate + 175, pad)
    gate_pad(d, gate, pad)
    d.box("licon1", output - 85, ni + 125, output + 85, ni + 295)
    d.cuts("licon1", output - 85, pi + 60, output + 85, pi + 780, 170, 170)
    d.box("li1", output - 85, pi + 85, output + 85, ni + 375)


def port(d, net, x, y, start="met1"):
    """A met3 pad with its label, over a via stack from met1 or met2."""
    if start == "met1":
        d.box("via", x - 75, y - 75, x + 75, y + 75)
        d.box("met1", x - 130, y - 160, x + 130, y + 160)
    d.box("met2", x - 300, y - 300, x + 300, y + 300)
    d.box("via2", x - 100, y - 100, x + 100, y + 100)
    d.box("met3", x - 300, y - 300, x + 300, y + 300)
    d.label(net, x, y)


def input_line(d, x, rows, track):
    """A NAND input: one poly line through both stacks of the NAND, picked up on its track."""
    nn, pn, y = rows["nand_n"], rows["nand_p"], rows["tracks"][track]
    d.box("poly", x - 175, pn - 130, x + 175, pn + 970)
    d.box("poly", x - 75, nn - 130, x + 75, pn - 130)
    gate_pad(d, x, y)
    via1_at(d, x, y)
    # a pad on the top track would leave a notch under the wider PMOS gate
    if pn - 130 - (y + 165) < 210:
        d.box("poly", x - 135, y, x + 135, pn - 130)


def select_pair(d, x, rows, switch, codes):
    """Two select gates (NAND and inverter) mirrored about the middle of a slot. Each drives the gate
    of the tap switch above it, and codes holds the codes of the left and the right one."""
    nn, pn, ni, pi, pad = (rows[name] for name in ("nand_n", "nand_p", "inv_n", "inv_p", "pad"))

    # supply strips on the middle line, shared by both gates
    d.box("diff", x + 195, nn, x + 3045, nn + 840)
    d.box("diff", x + 775, pi, x + 2465, pi + 840)
    d.box("diff", x + 775, ni, x + 2465, ni + 420)
    middle = x + SLOT // 2
    for y0, y1, rail, inner in ((nn + 60, nn + 780, rows["low_tap"] + 40, nn + 755),
                                (pn + 60, pn + 780, rows["ntap"] + 370, pn + 85),
                                (pi + 60, pi + 780, rows["ntap"] + 40, pi + 755),
                                (ni + 125, ni + 295, rows["high_tap"] + 370, ni + 45)):
        contacts(d, middle, y0, y1, metal=False)
        d.box("li1", middle - 85, min(rail, inner), middle + 85, max(rail, inner))

    for side, code in enumerate(codes):
        def at(a):
            return x + a if side else x + SLOT - a

        def box(layer, a, y0, b, y1):
            d.box(layer, min(at(a), at(b)), y0, max(at(a), at(b)), y1)

        # inverter and its output up to the switch gate
        inverter(d, rows, at(2000), at(2340))
        mcon_at(d, at(2340), ni + 210)
        box("met1", 2225, ni + 65, 2455, switch - 250)
        box("licon1", 2255, switch - 480, 2425, switch - 310)
        box("li1", 2255, switch - 560, 2425, switch - 230)
        mcon_at(d, at(2340), switch - 395)

        # NAND output to the inverter gate on a met1 line at the slot's edge
        contacts(d, at(2900), nn + 60, nn + 780, metal=False)
        contacts(d, at(2360), pn + 60, pn + 780, metal=False)
        mcon_at(d, at(2900), nn + 420)
        mcon_at(d, at(2360), pn + 420)
        box("met1", 2785, nn + 275, 3090, nn + 565)
        box("met1", 2245, pn + 275, 3090, pn + 565)
        box("met1", 2950, nn + 275, 3090, pad + 115)
        box("met1", 1855, pad - 115, 3090, pad + 115)

        # low predecode input nearer the middle, high one outside
        for centre, track in ((2040, code % 4), (2680, 4 + code // 4)):
            input_line(d, at(centre), rows, track)


def predecode(d, x, rows, inputs, target):
    """A predecode AND of two or three trim literals in a slot, drawn as a NAND and an inverter.
    inputs holds the tracks of the literals from the vss end of the NMOS stack. The output goes up
    on met1 to the track at height target in the stack above."""
    nn, pn, ni, pi, pad = (rows[name] for name in ("nand_n", "nand_p", "inv_n", "inv_p", "pad"))
    count = len(inputs)
    nand_out = 1525 + 640 * (count - 2)
    d.box("diff", x + 200, pn, x + 490 + 640 * count, pn + 840)
    d.box("diff", x + 300, nn, x + nand_out + 145, nn + 840)
    slot_inverter(d, x, rows)

    # NMOS in series from vss, PMOS in parallel on strips that alternate between vdd and the output
    contacts(d, x + 445, nn + 60, nn + 780, metal=False)
    d.box("li1", x + 360, rows["low_tap"] + 40, x + 530, nn + 755)
    contacts(d, x + nand_out, nn + 60, nn + 780, metal=False)
    mcon_at(d, x + nand_out, nn + 420)
    d.box("met1", x + nand_out - 115, nn + 275, x + 2740, nn + 565)
    for strip in range(count + 1):
        centre = x + 345 + 640 * strip
        contacts(d, centre, pn + 60, pn + 780, metal=False)
        if strip % 2:
            mcon_at(d, centre, pn + 420)
        else:
            d.box("li1", centre - 85, pn + 85, centre + 85, rows["ntap"] + 370)
    d.box("met1", x + 870, pn + 275, x + 2740, pn + 565)
    d.box("met1", x + 2600, nn + 275, x + 2740, pad + 115)
    d.box("met1", x + 1165, pad - 115, x + 2740, pad + 115)
    for k, track in enumerate(inputs):
        input_line(d, x + 665 + 640 * k, rows, track)

    mcon_at(d, x + 1620, ni + 210)
    d.box("met1", x + 1505, ni + 65, x + 1735, target + 160)
    via1_at(d, x + 1620, target)


def slot_inverter(d, x, rows):
    """The inverter of a predecode or trim slot, with its supply strips on the rails."""
    ni, pi = rows["inv_n"], rows["inv_p"]
    d.box("diff", x + 915, ni, x + 1765, ni + 420)
    d.box("diff", x + 815, pi, x + 1765, pi + 840)
    inverter(d, rows, x + 1280, x + 1620)
    contacts(d, x + 1060, ni + 125, ni + 295, metal=False)
    d.box("li1", x + 975, ni + 45, x + 1145, rows["high_tap"] + 370)
    contacts(d, x + 960, pi + 60, pi + 780, metal=False)
    d.box("li1", x + 875, rows["ntap"] + 40, x + 1045, pi + 755)


def trim_inverter(d, x, rows, bit):
    """Inverter from the trim input's track to its complement's track, both on met1 lines."""
    slot_inverter(d, x, rows)
    pad, pi = rows["pad"], rows["inv_p"]
    trim, complement = rows["tracks"][2 * bit], rows["tracks"][2 * bit + 1]
    via1_at(d, x + 370, trim)
    d.box("met1", x + 300, trim, x + 440, pad + 115)
    d.box("met1", x + 300, pad - 115, x + 1395, pad + 115)
    mcon_at(d, x + 1620, pi + 420)
    d.box("met1", x + 1505, complement - 160, x + 1735, pi + 565)
    via1_at(d, x + 1620, complement)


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
    ports = {"vdd", "vss", "vref", "fb", "nbias", "gate", "vset", "run", "start", "pull_on"}
    return stage(d, x, 1000, nmos, pmos, ports)


def draw_fast():
    nets = ["vss", "vdd", "vset", "vsense", "vout", "gate", "nbias", "tail", "sense_load", "set_load", "fold",
            "replica", "adapt", "pref", "track", "nz", "comp", "kick_up", "kick_up_d", "kick_dn", "kick_dn_d",
            "sink_ref", "sink_gate", "sink_drain", "kick_rep", "rep_d", "pull_on", "spike_off", "null_clamp"]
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

    # nulling clamp resistor, above the PMOS well
    low, high = resistor(d, x + 500, 142000, 6500, 1)
    pad("comp", *low)
    pad("null_clamp", *high)

    # NMOS: input pair, fold mirror, undershoot mirror, then the long-channel mirrors
    pair = interleave("ABBA", {"A": ("vsense", "sense_load"), "B": ("vset", "set_load")}, "tail")
    fold = interleave("AB", {"A": ("fold", "fold"), "B": ("fold", "gate")}, "vss")
    kick_down = interleave("HD" + "K" * 16, {"H": ("spike_off", "kick_dn_d"), "D": ("kick_dn_d", "kick_dn_d"),
                                              "K": ("kick_dn_d", "gate")}, "vss", start="source")
    tail = interleave("ATTTT", {"A": ("adapt", "adapt"), "T": ("adapt", "tail")}, "vss")
    track = interleave("NT", {"N": ("track", "nz"), "T": ("track", "track")}, "vss")
    units_of_nbias = interleave("XPPOORRO", {"X": ("nbias", "tail"), "P": ("nbias", "pref"),
                                             "O": ("rep_d", "kick_dn_d"), "R": ("rep_d", "rep_d")}, "vss")
    detector = interleave("DD", {"D": ("kick_up", "kick_up_d")}, "vss")
    nmos = [
        ("nfet_01v8", islands_of(pair, 5000, 500) + islands_of(fold, 5000, 1000) + [chain(1000, 150, kick_down)]
         + [chain(8000, 500, [("sink_drain", ["sink_drain", "vss"])]),
            chain(4000, 150, [("vset", ["null_clamp", "vout"])]) + ("nfet_01v8_lvt",)],
         ["vsense", "vset", "sense_load", "fold", "gate", "kick_dn_d", "sink_drain", "spike_off"],
         ["sense_load", "tail", "set_load", "fold", "vss", "gate", "kick_dn_d", "sink_drain", "null_clamp", "vout"]),
        ("nfet_01v8", [chain(2000, 2000, tail), chain(2000, 2000, track),
                       chain(2000, 2000, [("nbias", ["vss", "sink_ref"])]), chain(1000, 2000, units_of_nbias),
                       chain(1000, 2000, detector), (420, 500, ["pull_on"], ["spike_off", "vss"], "nfet_01v8_lvt")],
         ["adapt", "track", "nbias", "kick_up", "rep_d", "pull_on"],
         ["adapt", "vss", "tail", "nz", "track", "sink_ref", "pref", "kick_dn_d", "kick_up_d", "rep_d", "spike_off"]),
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
    kick_up = interleave("RD" + "K" * 48, {"R": ("pull_on", "kick_up_d"), "D": ("kick_up_d", "kick_up_d"),
                                            "K": ("kick_up_d", "gate")}, "vdd", start="source")
    pmos = [
        ("pfet_01v8_lvt", islands_of(loads, 2000, 1000), ["sense_load", "set_load", "gate", "fold"],
         ["vdd", "gate", "fold", "sense_load", "set_load"]),
        ("pfet_01v8_lvt", [chain(1000, 1000, limit), chain(1000, 1000, units_of_pref), chain(6000, 1000, null),
                           chain(4000, 1000, null_diode), (420, 350, ["pull_on"], ["spike_off", "vdd"])],
         ["pref", "kick_dn", "nz", "kick_rep", "pull_on"],
         ["adapt", "replica", "kick_up_d", "vdd", "pref", "kick_dn_d", "comp", "vout", "nz", "rep_d", "spike_off"]),
        ("pfet_01v8_lvt", [chain(5000, 1000, sink)], ["sink_ref", "sink_gate"], ["vout", "sink_ref", "sink_drain"]),
        ("pfet_01v8", [chain(5000, 150, replicas), chain(1000, 500, kick_up)], ["gate", "kick_up_d", "pull_on"],
         ["replica", "vdd", "track", "kick_up_d", "gate"]),
    ]
    return stage(d, x, 40000, nmos, pmos, {"vdd", "vss", "vset", "vsense", "vout", "gate", "nbias", "pull_on"})


def draw_ota():
    nets = ["vss", "vdd", "vref", "fb", "vset", "nbias", "run", "start", "tail", "cas1", "cas2", "mirror", "first",
            "vcas", "sink", "pbias", "load1", "load2", "pull", "pbias_start", "pull_on", "sink_v", "pbias_v"]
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
    mim(d, 47000, 2 * side + 73000, 16000, 16000, "pbias_v", "vss")

    # NMOS: unit mirrors of nbias with the tail diode, input pair, input cascodes
    mirrors = [("pull", ["pull", "pull"]), ("nbias", ["pull", "vss"]), ("nbias", ["vss", "tail"]),
               ("vcas", ["tail", "vcas"]), ("vcas", ["vcas", "vcas"])]
    small = [("tail", ["tail", "tail"]), ("nbias", ["tail", "vss"]), ("nbias", ["vss", "sink"]), ("sink", ["sink", "sink"])]
    pair = units("ABBA", ("fb", "tail", "cas1"), ("vref", "tail", "cas2"))
    cascodes = units("ABBABAAB", ("vcas", "cas1", "mirror"), ("vcas", "cas2", "first"))
    nmos = [
        ("nfet_01v8", [chain(2000, 2000, mirrors), chain(420, 2000, small), chain(1000, 500, [("pull_on", ["pull", "vset"])]),
                       chain(420, 2000, [("nbias", ["vss", "sink_v"])])],
         ["nbias", "vcas", "pull", "tail", "sink", "pull_on"], ["pull", "vss", "tail", "vcas", "sink", "vset", "sink_v"]),
        ("nfet_01v8_lvt", islands_of(pair, 6000, 2000), ["fb", "vref", "tail"], ["tail", "cas1", "cas2"]),
        ("nfet_01v8_lvt", islands_of(cascodes, 4000, 4000) + [chain(2000, 1000, [("nbias", ["sink", "pbias"])]),
                                                            chain(2000, 500, [("start", ["pbias", "pbias_start"])]),
                                                            chain(2000, 1000, [("nbias", ["sink_v", "pbias_v"])])],
         ["vcas", "cas1", "cas2", "nbias", "start"],
         ["cas1", "cas2", "mirror", "first", "sink", "pbias", "pbias_start", "sink_v", "pbias_v"]),
    ]

    # PMOS: mirror, its cascodes, then the output device with its hold switch and the cascode bias pair
    mirror = units("ABBAABBA", ("mirror", "vdd", "load1"), ("mirror", "vdd", "load2"))
    loads = units("ABBABAAB", ("pbias", "load1", "mirror"), ("pbias", "load2", "first"))
    pmos = [
        ("pfet_01v8_lvt", islands_of(mirror, 9000, 4000), ["mirror", "vdd"], ["vdd", "load1", "load2"]),
        ("pfet_01v8_lvt", islands_of(loads, 10000, 4000), ["pbias", "load1", "load2"], ["load1", "load2", "mirror", "first"]),
        ("pfet_01v8_lvt", islands_of([["first", ["vdd", "vset"] * 6 + ["vdd"]]], 10000, 6000)
         + [chain(4000, 1000, [("run", ["first", "vdd"])])]
         + [chain(5000, 8000, [("pbias", ["pbias", "vdd"])])]
         + [chain(5000, 8000, [("pbias_v", ["pbias_v", "vdd"]), ("pbias_v", ["vdd", "vcas"])])],
         ["first", "run", "pbias", "vdd", "vcas", "pbias_v"], ["vdd", "vset", "first", "pbias", "vcas", "pbias_v"]),
    ]
    return stage(d, x, 2000, nmos, pmos, {"vdd", "vss", "vref", "fb", "vset", "nbias", "run", "start", "pull_on"})


def draw_divider():
    d = Drawing("nr_divider", {})
    columns, rows, left, bits = 48, 8, 17, 5
    order = string_order(columns, rows, left)
    sides = entries(order)
    first = UNITS - UNITS_BELOW_CODE0
    assert len(order) >= UNITS and all(order[k][0] == 0 for k in range(first - 1, first + CODES))

    # Each predecode line is the AND of one literal of each of its trim bits. The lower stack
    # carries trim k and its complement on tracks 2k and 2k + 1, the upper one the four low and
    # eight high predecode lines in that order.
    literal = [[2 * bit + 1 - (index >> (bit - low) & 1) for bit in range(low, low + count)]
               for low, count in ((0, 2), (2, 3)) for index in range(2 ** count)]

    # heights: predecode stack, select stack, tap switches, substrate rail, string
    pre = gate_rows(0, 2 * bits)
    select = gate_rows(pre["high_tap"], len(literal))
    switch = select["high_tap"] + 1270
    fb_y = switch + 10000
    body_tap = switch + 20300
    base = body_tap + 1010
    top = base + rows * GRID[1] - 300
    right = (columns + 1) * GRID[0] + UNIT[0]

    def place(row, column):
        return (column + 1) * GRID[0], base + row * GRID[1]

    def head(row, column, side):
        x, y = place(row, column)
        y += side * (HEAD + UNIT[1])
        return x, y, x + UNIT[0], y + HEAD

    def join(a, b, side):
        if a[0] != b[0]:
            x, y = place(min(a[0], b[0]), a[1])
            d.box("li1", x, y + GRID[1] - 300, x + UNIT[0], y + GRID[1])
        else:
            _, y0, x1, y1 = head(a[0], min(a[1], b[1]), side)
            d.box("li1", x1, y0, x1 + GRID[0] - UNIT[0], y1)

    def tie(x, row, column, side):
        """mcons from the head to a met1 strap centred on x"""
        _, y0, _, y1 = head(row, column, side)
        d.cuts("mcon", x - 85, y0 + 200, x + 85, y1 - 200, 170, 190)

    # String with a dummy column at each side. The spare places at the end of the walk are dummies
    # too. Every dummy has both heads on vss, so Magic extracts it as a res_high_po from vss to vss
    # and netgen drops it as shorted, which leaves the schematic without dummies.
    for row in range(rows):
        for column in range(-1, columns + 1):
            precision_unit(d, *place(row, column))
    for k in range(len(order) - 1):
        join(order[k], order[k + 1], 1 - sides[k])
    for column in (-1, columns):
        for row in range(rows - 1):
            join((row, column), (row + 1, column), 1)
    d.box("rpm", -300, base - 300, right + 300, top + 300)
    d.box("npc", -300, base - 300, right + 300, top + 300)
    d.box("psdm", -300, body_tap + 400, right + 300, top + 300)

    # vss straps over the dummies, and the top line that joins the spare column to the right one
    spare = place(*order[UNITS])[0] + 705
    d.box("met1", 400, body_tap + 40, 1010, top)
    d.box("met1", spare - 305, head(*order[UNITS - 1], 1 - sides[UNITS - 1])[1], spare + 305, top)
    d.box("met1", right - 1010, fb_y - 1000, right - 400, top)
    for row in range(rows):
        for side in (0, 1):
            tie(705, row, -1, side)
            tie(right - 705, row, columns, side)
    tie(spare, *order[UNITS - 1], 1 - sides[UNITS - 1])
    for row, column in order[UNITS:]:
        tie(spare, row, column, 0)
        tie(spare, row, column, 1)
    d.box("met1", spare - 305, top - 1700, right - 400, top - 1300)

    # vout from the first head
    x0, y0, x1, y1 = head(*order[0], sides[0])
    d.cuts("mcon", x0 + 200, y0 + 200, x1 - 200, y1 - 200, 170, 190)
    d.box("met1", x0 + 140, y0 + 140, x1 - 140, y1 - 140)
    port(d, "vout", (x0 + x1) // 2, (y0 + y1) // 2)

    # tap switches, one pair a slot, with their taps on met1 straight up to the string
    def slot(p):
        return place(*order[first + 2 * p])[0]

    pairs = CODES // 2
    for p in range(pairs):
        x = slot(p)
        d.box("diff", x + 185, switch, x + 3055, switch + 20000)
        for gate in (475, 1765):
            d.box("poly", x + gate, switch - 560, x + gate + 1000, switch + 20130)
        for strip in (330, 1620, 2910):
            contacts(d, x + strip, switch + 60, switch + 19940)
        via1_at(d, x + 1620, fb_y)
        for code, strip in ((2 * p, 330), (2 * p + 1, 2910)):
            k = first + code - 1
            ends = [head(*order[k + n], 1 - sides[k]) for n in (0, 1)]
            x0, y0, x1, y1 = next(box for box in ends if box[0] + 100 <= x + strip <= box[2] - 100)
            d.box("met1", x + strip - 115, switch + 19000, x + strip + 115, y1 - 140)
            tie(x + strip, *order[k + (x0 != ends[0][0])], 1 - sides[k])
    d.box("nsdm", slot(0) + 60, switch - 125, slot(pairs - 1) + 3180, switch + 20125)
    d.box("lvtn", slot(0) + 5, switch - 180, slot(pairs - 1) + 3235, switch + 20180)
    d.box("npc", slot(0) + 375, switch - 660, slot(pairs - 1) + 2865, switch - 210)
    tap_rail(d, 200, right - 200, body_tap, "psdm")

    # fb on met2 over the switches between two vss lines, away from every vdd wire
    fb_end = right - 3800
    d.box("met2", slot(0) + 1490, fb_y - 200, fb_end, fb_y + 200)
    for y in (fb_y - 800, fb_y + 800):
        d.box("met2", 400, y - 200, right - 400, y + 200)
        via1_at(d, 705, y)
        via1_at(d, right - 705, y)
    port(d, "fb", fb_end - 300, fb_y, "met2")
    port(d, "vss", fb_end + 1000, fb_y + 800, "met2")

    # decoder: predecode and trim inverters in the lower stack, select gates in the upper one
    x_end = slot(pairs) + SLOT + 200
    gate_stack(d, 200, x_end, pre)
    gate_stack(d, 200, x_end, select)
    for p in range(pairs):
        select_pair(d, slot(p), select, switch, (2 * p, 2 * p + 1))
    d.box("diff", slot(0) + 95, select["nand_p"], slot(pairs - 1) + 3145, select["nand_p"] + 840)
    for p in range(pairs + 1):
        x = slot(p) + (240 if p == 0 else -240 if p == pairs else 0)
        contacts(d, x, select["nand_p"] + 60, select["nand_p"] + 780, metal=False)
        d.box("li1", x - 85, select["nand_p"] + 85, x + 85, select["ntap"] + 370)
    for y in select["tracks"]:
        d.box("met2", slot(0) + 200, y - 130, slot(pairs - 1) + SLOT - 200, y + 130)

    for p, inputs in enumerate(literal):
        predecode(d, slot(p), pre, inputs, select["tracks"][p])
    for bit in range(bits):
        trim_inverter(d, slot(len(literal) + bit), pre, bit)

    # trim pins at the right, staggered because a pad is higher than two tracks
    for t, y in enumerate(pre["tracks"]):
        end = slot(pairs) + SLOT - 200 if t % 2 else x_end + 600 + 1300 * (t // 2 % 2)
        d.box("met2", slot(0) + 200, y - 130, end, y + 130)
        if t % 2 == 0:
            port(d, f"trim{t // 2}", end - 300, y, "met2")

    # supply straps at the left, vss from the dummy column down through every ptap rail and vdd
    # through both ntap rails
    d.box("met1", 400, pre["low_tap"] + 40, 1010, body_tap + 370)
    for y in (pre["low_tap"], pre["high_tap"], select["high_tap"], body_tap):
        d.cuts("mcon", 435, y + 120, 975, y + 290, 170, 190)
    d.cuts("mcon", right - 975, body_tap + 120, right - 435, body_tap + 290, 170, 190)
    d.box("met1", 2400, pre["ntap"] + 40, 3010, select["ntap"] + 370)
    for y in (pre["ntap"], select["ntap"]):
        d.cuts("mcon", 2435, y + 120, 2975, y + 290, 170, 190)
    port(d, "vdd", 2705, (pre["ntap"] + select["ntap"]) // 2)
    return d.cell


def main(folder="build/gds"):
    out = Path(folder)
    out.mkdir(parents=True, exist_ok=True)
    for cell in (draw_pass(), draw_bias(), draw_fast(), draw_ota(), draw_divider()):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")


if __name__ == "__main__":
    main(*sys.argv[1:])
