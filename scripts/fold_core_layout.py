#!/usr/bin/env python3
# ============================================================================
# fold_core_layout.py  layout of the folders and interpolation ring
# ============================================================================
"""Draw fold_core in SKY130 with gdstk.

Usage: python3 scripts/fold_core_layout.py build/gds/fold_core.gds
       python3 scripts/fold_core_layout.py --png doc/img/fold_core_layout.png build/gds/fold_core.gds
"""

import os
import sys
from pathlib import Path

import gdstk

# ============================================================================
# Devices
# ============================================================================
# Each folder is a list of slots. A slot holds one tail (cascode over unit
# current source) and either an input pair above it or, for a balancing
# tail, the output net that its drain feeds. A pair is
# (positive gate, its drain, negative gate, its drain).

PAIR_W        = 16.0    # nfet_01v8_lvt, four fingers of PAIR_W / 4 in two units
PAIR_L        = 0.15
CASCODE_W     = 19.0    # nfet_01v8, shares its strip with the source below
CASCODE_L     = 0.5
TAIL_W        = 19.0    # nfet_01v8, two fingers of TAIL_W / 2
TAIL_L        = 1.0
BALANCE_W     = 18.5    # cascode and source of a balancing tail
LOAD_L        = 11.1    # res_high_po_1p41
RING_SIZE     = 32

# res_high_po_1p41 lengths, ring resistor n from tap n to tap n + 1
RING_L = [17.4, 11.6, 11.6, 17.4] * (RING_SIZE // 4)

# slots of each folder, polarity alternating

FOLDERS = [
    [("p0p",  "r16", "p0n",  "r0"),  ("p4p",  "r0",  "p4n",  "r16"),
     ("p8p",  "r16", "p8n",  "r0"),  ("p12p", "r0",  "p12n", "r16"),
     ("php",  "r16", "phn",  "r0")],
    [("p1p",  "r20", "p1n",  "r4"),  ("p5p",  "r4",  "p5n",  "r20"),
     ("p9p",  "r20", "p9n",  "r4"),  ("p13p", "r4",  "p13n", "r20"), "r4"],
    [("p2p",  "r24", "p2n",  "r8"),  ("p6p",  "r8",  "p6n",  "r24"),
     ("p10p", "r24", "p10n", "r8"),  ("p14p", "r8",  "p14n", "r24"), "r8"],
    [("p3p",  "r28", "p3n",  "r12"), ("p7p",  "r12", "p7n",  "r28"),
     ("p11p", "r28", "p11n", "r12"), ("p15p", "r12", "p15n", "r28"),
     ("plp",  "r12", "pln",  "r28")],
]

# load resistors from vdda, in row order
LOADS = ["r0", "r16", "r4", "r20", "r8", "r24", "r12", "r28"]

# ============================================================================
# Layers and rules
# ============================================================================

DIFF, TAP, POLY, LICON, LI, MCON = (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
VIA3, MET4 = (70, 44), (71, 20)
NSDM, PSDM, LVTN, NPC, RPM, POLYRES = (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)
MET1_LABEL = (68, 5)

GRID          = 0.005
CONTACT       = 0.17    # licon and mcon
CONTACT_PITCH = 0.34
REGION        = 0.6     # source or drain strip between two tail gates
PAIR_REGION   = 0.4     # the same between two pair gates
SLOT_GAP      = 0.8     # between tail islands, sets the slot pitch of 6.8
DUMMY_GAP     = 0.2     # diffusion edge to the dummy poly at each row end
STRAP         = 0.4     # met1 straps, met2 stubs
TRACK         = 0.5     # met3 channel tracks
TRACK_PITCH   = 1.5
HEAD          = 0.33    # poly contact head
RES_W         = 1.41
RES_HEAD      = 2.08    # poly beyond the resistor body at each end
RES_PITCH     = 2.4
GUARD         = 0.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    """Shapes of the top cell, with the routed metal kept per net for a short check."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.routes = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.routes.append((layer, (x0, y0, x1, y1), net))

    def label(self, text, x, y, layer=MET1_LABEL):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def contacts(self, layer, x0, y0, x1, y1, size=CONTACT, pitch=CONTACT_PITCH):
        """Fill a box with a centred array of square cuts."""
        columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = left + i * pitch, bottom + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y, net):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
        self.rect(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def via2(self, x, y, net):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.2, y - 0.25, x + 0.2, y + 0.25, net)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)

    def via3(self, x, y, net):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET3, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)
        self.rect(MET4, x - 0.25, y - 0.25, x + 0.25, y + 0.25, net)

    def mcon(self, x, y):
        self.rect(MCON, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    def check(self):
        """Refuse stubs, drops and tracks of two nets that touch or come too close.

        Only met2 to met4 are checked, where a moved row makes long wires
        collide; local met1 is left to LVS.
        """
        spacing = {MET2: 0.14, MET3: 0.3, MET4: 0.3}
        by_layer = {}
        for layer, box, net in self.routes:
            if layer in spacing:
                by_layer.setdefault(layer, []).append((box, net))
        for layer, shapes in by_layer.items():
            gap = spacing[layer]
            shapes.sort()
            for i, (a, net_a) in enumerate(shapes):
                for b, net_b in shapes[i + 1:]:
                    if b[0] >= a[2] + gap:
                        break
                    if net_a == net_b:
                        continue
                    if b[1] < a[3] + gap and a[1] < b[3] + gap:
                        raise SystemExit(f"{net_a} and {net_b} meet on {layer} at {a} {b}")


# ============================================================================
# Transistor rows
# ============================================================================

def mos_row(layout, x0, y0, width, regions, gates, lvt=False, dummies=(True, True), span=None):
    """One diffusion strip of gates and source/drain regions, left to right.

    regions: list of (net, strip width); gates: list of (net, length, head
    side "top" or "bottom"). A dummy poly stripe of the end gate's length
    is placed off each end that dummies asks for. Top heads sit above a
    strip of height span, so that rows of unequal width share one gate line.
    Returns the centre x of every region, the gates and the heads by net and
    side.
    """
    region_x, gate_x = [], []
    x = x0
    for index, (net, strip) in enumerate(regions):
        region_x.append(x + strip / 2)
        x += strip
        if index < len(gates):
            gate_x.append(x + gates[index][1] / 2)
            x += gates[index][1]
    x1 = x
    y1 = y0 + width
    layout.rect(DIFF, x0, y0, x1, y1)

    # Dummy gates stand on field poly, off the diffusion, so that Magic
    # extracts no device from them and the simulated netlist stays short.
    end_left, end_right = gates[0][1], gates[-1][1]
    dummy_left, dummy_right = x0, x1
    if dummies[0]:
        dummy_left = x0 - DUMMY_GAP - end_left
        layout.rect(POLY, dummy_left, y0 - 0.13, dummy_left + end_left, y1 + 0.13)
    if dummies[1]:
        dummy_right = x1 + DUMMY_GAP + end_right
        layout.rect(POLY, dummy_right - end_right, y0 - 0.13, dummy_right, y1 + 0.13)
    layout.rect(NSDM, dummy_left - 0.125, y0 - 0.125, dummy_right + 0.125, y1 + 0.125)
    if lvt:
        layout.rect(LVTN, dummy_left - 0.18, y0 - 0.18, dummy_right + 0.18, y1 + 0.18)

    # source and drain strips
    for cx in region_x:
        layout.contacts(LICON, cx - CONTACT / 2, y0 + 0.12, cx + CONTACT / 2, y1 - 0.12)
        layout.rect(LI, cx - CONTACT / 2, y0, cx + CONTACT / 2, y1)

    # gates and their contact heads
    heads = {}
    for cx, (net, length, side) in zip(gate_x, gates):
        head_width = max(length, HEAD)
        if side == "top":
            head_y = y0 + (span or width) + 0.15 + HEAD / 2
            layout.rect(POLY, cx - length / 2, y0 - 0.13, cx + length / 2, head_y)
        else:
            head_y = y0 - 0.15 - HEAD / 2
            layout.rect(POLY, cx - length / 2, head_y, cx + length / 2, y1 + 0.13)
        layout.rect(POLY, cx - head_width / 2, head_y - HEAD / 2, cx + head_width / 2, head_y + HEAD / 2)
        layout.rect(LICON, cx - CONTACT / 2, head_y - CONTACT / 2, cx + CONTACT / 2, head_y + CONTACT / 2)
        layout.rect(LI, cx - 0.165, head_y - CONTACT / 2, cx + 0.165, head_y + CONTACT / 2)
        heads.setdefault((net, side), []).append((cx, head_y))

    # one nitride cut over the heads of each side, close heads would leave slivers
    for side in ("top", "bottom"):
        points = [p for (net, edge), group in heads.items() if edge == side for p in group]
        if points:
            xs = [p[0] for p in points]
            y = points[0][1]
            layout.rect(NPC, min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)

    # gate bars in li1, end dummies tied apart
    for (net, side), points in heads.items():
        if len(points) > 1:
            xs = [p[0] for p in points]
            y = points[0][1]
            layout.rect(LI, min(xs) - 0.165, y - CONTACT / 2, max(xs) + 0.165, y + CONTACT / 2)
    return region_x, gate_x, heads


def strap(layout, xs, y, net):
    """Horizontal met1 strap over the strips at xs, with one mcon on each."""
    layout.rect(MET1, min(xs) - 0.2, y - STRAP / 2, max(xs) + 0.2, y + STRAP / 2, net)
    for x in xs:
        layout.mcon(x, y)


# ============================================================================
# Resistors
# ============================================================================

def resistor(layout, cx, y0, length):
    """res_high_po_1p41 body from y0 to y0 + length; returns its head centres."""
    half = RES_W / 2
    layout.rect(POLY, cx - half, y0 - RES_HEAD, cx + half, y0 + length + RES_HEAD)
    layout.rect(POLYRES, cx - half, y0, cx + half, y0 + length)
    heads = []
    for bottom in (y0 - 2.0, y0 + length):
        for offset in (-0.45, 0.26):
            layout.rect(LICON, cx + offset, bottom, cx + offset + 0.19, bottom + 2.0)
        layout.rect(LI, cx - half, bottom - 0.08, cx + half, bottom + 2.08)
        layout.contacts(MCON, cx - half + 0.08, bottom + 0.01, cx + half - 0.08, bottom + 1.99,
                        pitch=0.36)
        heads.append((cx, bottom + 1.0))
    return heads


def resistor_row(layout, x0, y0, lengths):
    """Row of resistors sharing one implant, bottoms aligned; returns centres and heads."""
    centres = [x0 + RES_W / 2 + i * RES_PITCH for i in range(len(lengths))]
    x1 = centres[-1] + RES_W / 2
    top = y0 + max(lengths) + RES_HEAD
    bottom = y0 - RES_HEAD
    layout.rect(RPM, x0 - 0.2, bottom - 0.2, x1 + 0.2, top + 0.2)
    layout.rect(PSDM, x0 - 0.11, bottom - 0.11, x1 + 0.11, top + 0.11)
    layout.rect(NPC, x0 - 0.095, bottom - 0.095, x1 + 0.095, top + 0.095)
    heads = [resistor(layout, cx, y0, length) for cx, length in zip(centres, lengths)]
    return centres, heads


def head_metal(layout, cx, cy, net, reach=None):
    """met1 over one resistor head, joined to the head at reach = (x, y) when given.

    The lower head is carried up over its own column to the higher one, so
    that no metal crosses a resistor body.
    """
    layout.rect(MET1, cx - 0.655, cy - 1.05, cx + 0.655, cy + 1.05, net)
    if reach is None:
        return
    (low_x, low_y), (_, high_y) = sorted([(cx, cy), reach], key=lambda head: head[1])
    layout.rect(MET1, low_x - 0.655, low_y - 1.05, low_x + 0.655, high_y + 1.05, net)
    layout.rect(MET1, min(cx, reach[0]) - 0.655, high_y - 1.05, max(cx, reach[0]) + 0.655, high_y + 1.05, net)


# ============================================================================
# Floor plan
# ============================================================================

def build(path):
    if CASCODE_W != TAIL_W:
        raise SystemExit("a cascode and its source share one strip, so CASCODE_W must equal TAIL_W")
    layout = Layout("fold_core")
    track_nets = sorted(LOADS, key=lambda net: int(net[1:]))

    # rows, bottom up
    margin = 2.0
    tail_y = GUARD + margin + 1.2
    tail_w = max(TAIL_W, BALANCE_W) / 2
    pair_y = tail_y + tail_w + 4.5
    pair_w = PAIR_W / 4
    channel_y = pair_y + pair_w + 2.5
    track_y = {net: channel_y + i * TRACK_PITCH for i, net in enumerate(track_nets)}
    res_y = channel_y + len(track_nets) * TRACK_PITCH + 1.5 + RES_HEAD

    stubs = {net: [] for net in track_nets}
    tail_gate_y = {}
    x = GUARD + margin

    # folders, one tail island a slot
    for index, slots in enumerate(FOLDERS):
        source_x = []
        x += TAIL_L + DUMMY_GAP
        for slot, entry in enumerate(slots):
            finger = (BALANCE_W if isinstance(entry, str) else TAIL_W) / 2
            regions = [("vss", REGION), ("t", REGION), ("s", REGION), ("t", REGION), ("vss", REGION)]
            gates = [("vbn", TAIL_L, "bottom"), ("vcn_fold", CASCODE_L, "top"),
                     ("vcn_fold", CASCODE_L, "top"), ("vbn", TAIL_L, "bottom")]
            ends = (slot == 0, slot == len(slots) - 1)
            region_x, _, heads = mos_row(layout, x, tail_y, finger, regions, gates, dummies=ends, span=tail_w)
            tail_gate_y["vcn_fold"] = heads[("vcn_fold", "top")][0][1]
            tail_gate_y["vbn"] = heads[("vbn", "bottom")][0][1]
            for net, side in (("vcn_fold", "top"), ("vbn", "bottom")):
                for cx, cy in heads[(net, side)]:
                    layout.mcon(cx, cy)

            # ground and inner tail straps
            strap(layout, [region_x[0], region_x[4]], tail_y + 1.0, "vss")
            strap(layout, [region_x[1], region_x[3]], tail_y + 2.0, f"f{index}t{slot}")
            source_x.append(region_x[2])
            x = region_x[4] + REGION / 2 + SLOT_GAP

        # pairs above their tails, balancing tails straight to the channel
        pad_y = tail_y + min(TAIL_W, BALANCE_W) / 2 - 1.0
        for slot, (entry, source) in enumerate(zip(slots, source_x)):
            net = entry if isinstance(entry, str) else f"f{index}s{slot}"
            strap(layout, [source], pad_y, net)
            layout.via1(source, pad_y, net)
            if isinstance(entry, str):
                top = track_y[entry]
                layout.rect(MET2, source - 0.2, pad_y, source + 0.2, top, entry)
                layout.via2(source, top, entry)
                stubs[entry].append(source)
                continue

            # two-finger units A B B A, drains inside, sources outside
            positive, drain_p, negative, drain_n = entry
            quad_regions = [(net, PAIR_REGION), (drain_p, PAIR_REGION), (net, PAIR_REGION),
                            (drain_n, PAIR_REGION), (net, PAIR_REGION), (drain_n, PAIR_REGION),
                            (net, PAIR_REGION), (drain_p, PAIR_REGION), (net, PAIR_REGION)]
            quad_gates = ([(positive, PAIR_L, "top")] * 2 + [(negative, PAIR_L, "bottom")] * 4
                          + [(positive, PAIR_L, "top")] * 2)
            left = source - 4.5 * PAIR_REGION - 4 * PAIR_L
            qx, _, quad_heads = mos_row(layout, left, pair_y, pair_w, quad_regions, quad_gates, lvt=True)

            # input gates, labelled on met1
            for gate_net, side in ((positive, "top"), (negative, "bottom")):
                gx, gy = quad_heads[(gate_net, side)][0]
                layout.mcon(gx, gy)
                layout.rect(MET1, gx - 0.3, gy - 0.145, gx + 0.3, gy + 0.145, gate_net)
                layout.label(gate_net, gx, gy)

            # drains up to the channel, source down to its tail
            top_y, middle_y, bottom_y = pair_y + pair_w - 0.6, pair_y + pair_w / 2, pair_y + 0.6
            strap(layout, [qx[1], qx[7]], top_y, drain_p)
            strap(layout, [qx[i] for i in (0, 2, 4, 6, 8)], middle_y, net)
            strap(layout, [qx[3], qx[5]], bottom_y, drain_n)
            layout.via1(source, middle_y, net)
            layout.rect(MET2, source - 0.2, pad_y, source + 0.2, middle_y, net)
            for drain, dx, dy in ((drain_p, qx[7], top_y), (drain_n, qx[5], bottom_y)):
                layout.via1(dx, dy, drain)
                layout.rect(MET2, dx - 0.2, dy, dx + 0.2, track_y[drain], drain)
                layout.via2(dx, track_y[drain], drain)
                stubs[drain].append(dx)
        x += DUMMY_GAP + TAIL_L + 2.0 - SLOT_GAP

    width = x - 2.0 + margin + GUARD

    # tail gate lines across every folder
    for net, y in tail_gate_y.items():
        layout.rect(MET1, GUARD + 0.5, y - 0.145, width - GUARD - 0.5, y + 0.145, net)
        layout.label(net, GUARD + 1.0, y)
    ground_y = tail_y + 1.0
    layout.rect(MET1, 0, ground_y - STRAP / 2, width, ground_y + STRAP / 2, "vss")

    # substrate tie between tails and pairs, every pair within reach of a tap
    tie_y = tail_y + tail_w + 1.5
    layout.rect(TAP, GUARD, tie_y, width - GUARD, tie_y + GUARD)
    layout.rect(PSDM, GUARD, tie_y - 0.125, width - GUARD, tie_y + GUARD + 0.125)
    layout.rect(LI, GUARD, tie_y, width - GUARD, tie_y + GUARD)
    layout.rect(MET1, 0, tie_y, width, tie_y + GUARD, "vss")
    layout.contacts(LICON, GUARD + 0.2, tie_y + 0.1, width - GUARD - 0.2, tie_y + GUARD - 0.1)
    layout.contacts(MCON, GUARD + 0.2, tie_y + 0.1, width - GUARD - 0.2, tie_y + GUARD - 0.1, pitch=0.36)

    # ring row: R15 .. R0 then R16 .. R31, each pair mirrored about the centre
    order = list(range(RING_SIZE // 2 - 1, -1, -1)) + list(range(RING_SIZE // 2, RING_SIZE))
    ring_x0 = GUARD + margin
    lengths = [RING_L[n] for n in order]
    lengths = [lengths[0]] + lengths + [lengths[-1]]
    centres, heads = resistor_row(layout, ring_x0, res_y, lengths)
    ring_top = res_y + max(lengths) + RES_HEAD
    drops = {}
    for position in range(RING_SIZE - 1):
        if position == RING_SIZE // 2 - 1:
            continue
        left, right = order[position], order[position + 1]
        node = max(left, right) if abs(left - right) == 1 else None
        side = 1 if position % 2 == 0 else 0
        a, b = heads[position + 1][side], heads[position + 2][side]
        head_metal(layout, a[0], a[1], f"r{node}", reach=b)
        layout.label(f"r{node}", a[0], a[1])
        if f"r{node}" in track_nets:
            drops[f"r{node}"] = [(a[0] + b[0]) / 2]
    for position in (0, RING_SIZE // 2 - 1, RING_SIZE // 2, RING_SIZE - 1):
        node = f"r{0 if order[position] in (0, RING_SIZE - 1) else RING_SIZE // 2}"
        cx, cy = heads[position + 1][0]
        head_metal(layout, cx, cy, node)
        layout.label(node, cx, cy)
        drops.setdefault(node, []).append(cx)
    for position in (0, RING_SIZE + 1):
        dummy(layout, heads[position], ring_top + margin + GUARD / 2)

    # load row beside the ring, outputs at the bottom
    load_x0 = centres[-1] + RES_W / 2 + 3.0
    load_y = ring_top - RES_HEAD - LOAD_L
    load_centres, load_heads = resistor_row(layout, load_x0, load_y, [LOAD_L] * (len(LOADS) + 2))
    for i, bottom in enumerate(LOADS):
        cx, cy = load_heads[i + 1][0]
        head_metal(layout, cx, cy, bottom)
        drops[bottom].append(cx)
    first, last = load_heads[1][1], load_heads[len(LOADS)][1]
    head_metal(layout, first[0], first[1], "vdda", reach=last)
    layout.label("vdda", first[0], first[1])
    for position in (0, len(LOADS) + 1):
        dummy(layout, load_heads[position], ring_top + margin + GUARD / 2)
    width = max(width, load_centres[-1] + RES_W / 2 + margin + GUARD)

    # ring taps and loads down to the channel in met4, clear of the met2 stubs
    for net, xs in drops.items():
        for dx in xs:
            hy = res_y - 1.0 if dx < load_x0 else load_y - 1.0
            layout.via1(dx, hy, net)
            layout.via2(dx, hy, net)
            layout.via3(dx, hy, net)
            layout.rect(MET4, dx - 0.25, track_y[net], dx + 0.25, hy, net)
            layout.via3(dx, track_y[net], net)
            stubs[net].append(dx)
    for net, xs in stubs.items():
        y = track_y[net]
        layout.rect(MET3, min(xs) - 0.25, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2, net)

    height = ring_top + margin + GUARD
    guard_ring(layout, width, height)
    layout.label("vss", GUARD / 2, height / 2)
    layout.check()

    library = gdstk.Library("fold_core", unit=1e-6, precision=1e-9)
    library.add(layout.cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"fold_core {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def dummy(layout, heads, top):
    """Short a dummy resistor over its length and tie it to the guard ring."""
    (cx, bottom), _ = heads
    layout.rect(MET1, cx - 0.655, bottom - 1.05, cx + 0.655, top, "vss")


def guard_ring(layout, width, height):
    """p+ tap ring on vss around the whole cell."""
    sides = [(0, 0, width, GUARD), (0, height - GUARD, width, height),
             (0, GUARD, GUARD, height - GUARD), (width - GUARD, GUARD, width, height - GUARD)]
    for x0, y0, x1, y1 in sides:
        layout.rect(TAP, x0, y0, x1, y1)
        layout.rect(LI, x0, y0, x1, y1)
        layout.rect(MET1, x0, y0, x1, y1, "vss")
        if x1 - x0 > y1 - y0:
            inner = (x0 + 0.6, y0 + 0.1, x1 - 0.6, y1 - 0.1)
        else:
            inner = (x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)
        layout.contacts(LICON, *inner)
        layout.contacts(MCON, *inner, pitch=0.36)
    layout.rect(PSDM, -0.125, -0.125, width + 0.125, GUARD + 0.125)
    layout.rect(PSDM, -0.125, height - GUARD - 0.125, width + 0.125, height + 0.125)
    layout.rect(PSDM, -0.125, -0.125, GUARD + 0.125, height + 0.125)
    layout.rect(PSDM, width - GUARD - 0.125, -0.125, width + 0.125, height + 0.125)


# ============================================================================
# Picture
# ============================================================================

def picture(gds, png):
    """Render the GDS with the kit's KLayout colours."""
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1200, 440)


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--png":
        picture(sys.argv[3], sys.argv[2])
    elif len(sys.argv) == 2:
        build(sys.argv[1])
    else:
        raise SystemExit("usage: fold_core_layout.py [--png OUTPUT.png] OUTPUT.gds")
