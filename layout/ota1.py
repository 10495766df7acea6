#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ota1.py  Layout of OTA1 with its switched-capacitor CMFB (circuits/ota1.sp)
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/ota1.py build/gds/ota1.gds
#
# The cell is a column of transistor rows inside a P-tap guard ring, with the
# CMFB capacitors to its right. Every row is drawn the same way: gates are
# contacted on one side of the diffusion and the source/drain columns on the
# other, each on a vertical metal-1 stripe that drops a via onto a metal-2
# bus of its net, which runs only as far as its landings. Each net then has
# one vertical metal-3 trunk over the array that lands on every bus of its
# net; a port's trunk goes on to the top edge, where it is labelled, and an
# inner net's stops at its last bus. Metal 4 carries the capacitor plates.
#
# Rows, bottom to top:
#   R2 N pair    N pair and N cascode in four 4-finger units A B B A
#   R3 P pair    P pair and P cascode in four units A B B A, each a
#                2-finger pair island and an 8-finger cascode island
#   R4..R7 head  40 units of 8/1 in four equal rows with dummies
#   R8, R9       CMFB switches: P and N halves of each transmission gate in
#                one column, sharing their source/drain stripes
#   R1 tail      the tail units and 2 dummies, beside the CMFB that drives
#                their gates, so that the tail and cmfb nets stay short
# In the N row, unit A holds inp's pair finger pair and outn's cascode pair,
# unit B the inn/outp ones, and pair and cascode share a diffusion. The P
# cascode is ten times the width of the P pair for a small saturation
# voltage, so each P unit is two islands of their own width joined by the
# pa or pb bus. Tap strips across the array keep every diffusion within
# 15 um of a tap of its well.
import json
import os
import sys
import klayout.db as db

# ---------------------------------------------------------------------------
# Layers (GDS layer, datatype) of the kit
# ---------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "met3_label": (70, 5), "met3_pin": (70, 16), "boundary": (235, 4),
}

# ---------------------------------------------------------------------------
# Dimensions (um); kit minimums in brackets
# ---------------------------------------------------------------------------
CT = 0.17           # licon and mcon [0.17]
CT_PITCH = 0.34     # licon pitch along a column [0.17 space]
MCON_PITCH = 0.38   # mcon pitch along a column [0.19 space]
ISLAND_STEP = 1.6   # last terminal of an island to the first of the next
LI_W = 0.33         # li over a licon column: 0.08 on both sides [li.5]
M1_W = 0.32         # met1 stripe: 0.085 around a via1 [via.5a]
VIA1 = 0.15
VIA2 = 0.20
VIA3 = 0.20
BUS_W = 0.32        # met2 bus: 0.085 around via1, 0.06 around via2
BUS_PITCH = 0.70
TRUNK_W = 0.40      # met3 trunk: 0.1 around via2 and via3
TRUNK_PITCH = 1.00
HEAD_GAP = 0.30     # poly contact head from the diffusion edge
HEAD_H = 0.33       # licon plus 0.08 of poly above and below
ENDCAP = 0.20       # poly past the diffusion [0.13]
SDM = 0.125         # implant around diffusion [0.125]
LVT_ENC = 0.25      # lvtn around the row [0.18]
TAP_W = 0.50        # guard-ring tap width
TAIL_UNITS = 22     # XMtail's m in circuits/ota1.sp
PORTS = ["inp", "inn", "outp", "outn", "cmfb", "tail", "vcmo", "vbp", "vcp", "vcn", "vbn",
         "phi1", "phi1b", "phi2", "phi2b", "rst", "rstb", "pre", "preb", "vdda", "vssa"]


def snap(v):
    return round(v * 200) / 200


class Drawing:
    def __init__(self, name):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.cell = self.ly.create_cell(name)
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.landings = []      # (y, x) of every via1 onto a bus

    def land(self, x, y):
        """A via1 from a stripe down onto the bus at height y."""
        self.square("via1", x, y, VIA1)
        self.landings.append((y, x))

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.idx[layer]).insert(
            db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        t = db.Text(text, db.Trans(db.Point(round(snap(x) * 1000), round(snap(y) * 1000))))
        self.cell.shapes(self.idx["met3_label"]).insert(t)
        self.cell.shapes(self.idx["met3_pin"]).insert(t)
        self.square("met3_pin", x, y, 0.4)

    def contacts(self, layer, x, y1, y2, pitch):
        """A column of square cuts from y1 to y2, centred, at most pitch apart."""
        n = max(1, int((y2 - y1 - CT) / pitch + 1e-9) + 1)
        span = (n - 1) * pitch + CT
        y = (y1 + y2 - span) / 2 + CT / 2
        ys = []
        for _ in range(n):
            self.square(layer, x, y, CT)
            ys.append(y)
            y += pitch
        return ys


# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
class Row:
    """Islands of fingers sharing one length and type.

    islands: list of (terminals, gates[, width]), len(terminals) =
    len(gates) + 1; an island without a width takes the row's. Islands sit
    ISLAND_STEP apart from last to first terminal, so two rows of equal
    pitch line up terminal for terminal whatever their source/drain width.
    gates_up: gate contacts above the diffusion and stripes below, or the
    reverse. Islands of different width share the edge on the gate side.
    """

    def __init__(self, kind, lvt, w, l, sd, islands, gates_up):
        self.kind, self.lvt, self.l, self.sd = kind, lvt, l, sd
        self.islands = [(t, g, i[0] if i else w) for t, g, *i in islands]
        self.w = max(wi for _, _, wi in self.islands)
        self.gates_up = gates_up
        self.pitch = l + sd

    def width(self):
        return sum(len(g) * self.pitch for _, g, _ in self.islands) \
            + ISLAND_STEP * (len(self.islands) - 1) + self.sd

    def place(self, x_first, y0):
        """x_first: centre of the first terminal; y0: row bottom."""
        self.y0 = y0
        self.terms, self.gate_pins, self.spans = [], [], []
        x = x_first
        for terms, gates, wi in self.islands:
            yb = y0 + self.w - wi if self.gates_up else y0
            self.spans.append((x - self.sd / 2, x + len(gates) * self.pitch + self.sd / 2, yb, yb + wi))
            for j, net in enumerate(terms):
                self.terms.append((x + j * self.pitch, net, yb, yb + wi))
            for k, net in enumerate(gates):
                self.gate_pins.append((x + self.sd / 2 + k * self.pitch + self.l / 2, net, yb, yb + wi))
            x += len(gates) * self.pitch + ISLAND_STEP
        return self

    def draw(self, d, sd_bus, gate_bus):
        l = self.l
        xl, xr = self.spans[0][0], self.spans[-1][1]
        lo, hi = self.y0, self.y0 + self.w
        for sx1, sx2, sy1, sy2 in self.spans:
            d.box("diff", sx1, sy1, sx2, sy2)
        d.box("nsdm" if self.kind == "n" else "psdm", xl - SDM, lo - SDM, xr + SDM, hi + SDM)
        if self.lvt:
            d.box("lvtn", xl - LVT_ENC, lo - LVT_ENC, xr + LVT_ENC, hi + LVT_ENC)
        # source/drain columns: licon, li, mcon, met1 stripe to its bus
        for x, net, y1, y2 in self.terms:
            ys = d.contacts("licon", x, y1 + 0.06, y2 - 0.06, CT_PITCH)
            ms = d.contacts("mcon", x, y1 + 0.06, y2 - 0.06, MCON_PITCH)
            d.box("li", x - LI_W / 2, min(ys[0] - CT / 2 - 0.08, ms[0] - CT / 2),
                  x + LI_W / 2, max(ys[-1] + CT / 2 + 0.08, ms[-1] + CT / 2))
            yb = sd_bus[net]
            d.box("met1", x - M1_W / 2, min(yb - 0.16, ms[0] - CT / 2 - 0.06),
                  x + M1_W / 2, max(yb + 0.16, ms[-1] + CT / 2 + 0.06))
            d.land(x, yb)
        # gates: poly finger, contact head, met1 stub to its bus
        head_w = max(l, 0.37)
        if self.gates_up:
            h0, h1 = hi + HEAD_GAP, hi + HEAD_GAP + HEAD_H
        else:
            h0, h1 = lo - HEAD_GAP - HEAD_H, lo - HEAD_GAP
        hy = (h0 + h1) / 2
        for x, net, y1, y2 in self.gate_pins:
            if self.gates_up:
                d.box("poly", x - l / 2, y1 - ENDCAP, x + l / 2, h1)
            else:
                d.box("poly", x - l / 2, h0, x + l / 2, y2 + ENDCAP)
            d.box("poly", x - head_w / 2, h0, x + head_w / 2, h1)
            d.square("licon", x, hy, CT)
            d.box("li", x - 0.165, hy - 0.165, x + 0.165, hy + 0.165)
            d.square("mcon", x, hy, CT)
            yb = gate_bus[net]
            d.box("met1", x - M1_W / 2, min(yb - 0.16, hy - 0.145), x + M1_W / 2, max(yb + 0.16, hy + 0.145))
            d.land(x, yb)
        xs = [p[0] for p in self.gate_pins]
        d.box("npc", min(xs) - 0.3, hy - 0.2, max(xs) + 0.3, hy + 0.2)


def units(a, b, pattern, drain_a, drain_b, src, casc_gate, mid_a, mid_b):
    """Terminals and gates of a pair row: 4-finger units around the pattern.

    Unit A: src a mid_a casc drain_a casc mid_a a src (pair, cascode, cascode,
    pair); unit B alike. One dummy at each end shares the end source, with
    its gate on that source, so it is off and all its terminals are one net.
    """
    terms, gates = [src, src], [src]
    for u in pattern:
        g, mid, dr = (a, mid_a, drain_a) if u == "A" else (b, mid_b, drain_b)
        terms += [mid, dr, mid, src]
        gates += [g, casc_gate, casc_gate, g]
    terms.append(src)
    gates.append(src)
    return [(terms, gates)]


def split_units(a, b, pattern, drain_a, drain_b, src, casc_gate, mid_a, mid_b,
                pair_w, casc_w, casc_fingers):
    """Islands of a pair row whose cascode is wider than its pair.

    Unit A: a pair island src a mid_a a src and a cascode island mid_a casc
    drain_a ... mid_a; unit B alike. The second half of the pattern puts the
    cascode first, so both pairs and both cascodes share one centroid. The
    outer pair islands carry an off dummy on the row ends.
    """
    islands = []
    half = len(pattern) // 2
    for k, u in enumerate(pattern):
        g, mid, dr = (a, mid_a, drain_a) if u == "A" else (b, mid_b, drain_b)
        pair = [[src, mid, src], [g, g], pair_w]
        casc = [[mid] + [dr, mid] * (casc_fingers // 2), [casc_gate] * casc_fingers, casc_w]
        islands += [pair, casc] if k < half else [casc, pair]
    islands[0][0].insert(0, src)
    islands[0][1].insert(0, src)
    islands[-1][0].append(src)
    islands[-1][1].append(src)
    return [tuple(i) for i in islands]


def mirror(rail, out, gate, n):
    """A row of n equal units sharing source and drain, one dummy each end.

    The dummies share the end terminals; each has its gate and outer
    terminal on the net that it shares, so it is off and all one net.
    """
    terms = [out if i % 2 == 1 else rail for i in range(n + 1)]
    last = terms[-1]
    terms = [rail] + terms + [last]
    gates = [rail] + [gate] * n + [last]
    return [(terms, gates)]


def switches(phase1, phase2, on_pre, on_preb, k_w):
    """The CMFB switches of one type; P and N rows line up column by column.

    on_pre / on_preb: the gate of the half that conducts while pre is high /
    low (pre for N, preb for P and the other way round). k_w: the width of
    the K switches, which carry Cc's charge to the outputs.
    """
    return [
        (["outp", "ccp"], [on_preb], k_w),                              # XK p
        (["ccp", "sp", "vcmo", "ccp"], [phase2, phase1, on_pre]),        # S2 S1 R p
        (["vbn", "sb", "cmfb", "vbn"], [phase1, phase2, on_pre]),        # S1 S2 R b
        (["ccn", "sn", "vcmo", "ccn"], [phase2, phase1, on_pre]),        # S2 S1 R n
        (["ccn", "outn"], [on_preb], k_w),                              # XK n
    ]


# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------
def build(path):
    d = Drawing("ota1")

    # rows (x placed later)
    r_tail = Row("n", False, 4, 0.5, 0.36, mirror("vssa", "bot", "tail", TAIL_UNITS), gates_up=False)
    r_npair = Row("n", True, 10, 0.5, 0.36,
                  units("inp", "inn", "ABBA", "outn", "outp", "bot", "vcn", "na", "nb"),
                  gates_up=False)
    r_ppair = Row("p", True, 20, 1.0, 0.36,
                  split_units("inp", "inn", "ABBA", "outn", "outp", "top", "vcp", "pa", "pb",
                              8, 20, 8),
                  gates_up=False)
    heads = [Row("p", False, 8, 1.0, 0.36, mirror("vdda", "top", "vbp", 10), gates_up=(i % 2 == 0))
             for i in range(4)]
    # switches: equal pitch (0.8) so that each P column sits on its N column
    r_psw = Row("p", True, 1.68, 0.35, 0.45, switches("phi1b", "phi2b", "preb", "pre", 2.0), gates_up=False)
    r_nsw = Row("n", True, 0.84, 0.15, 0.65, switches("phi1", "phi2", "pre", "preb", 1.0), gates_up=True)

    # horizontal centre of every row
    xc = 0.0
    def centre(row):
        return xc - row.width() / 2 + row.sd / 2

    # ---- vertical stack ---------------------------------------------------
    # groups of buses: (nets, list of rows whose stripes land there)
    y = 0.0
    ring_p_bottom = y
    y += TAP_W + 1.0
    bus_rows = []      # (row, source/drain buses, gate buses) to draw
    strips = []        # (kind, y) of tap strips across the array

    def group(nets, y_start):
        ys = {net: y_start + 0.35 + k * BUS_PITCH for k, net in enumerate(nets)}
        return ys, y_start + len(nets) * BUS_PITCH

    buses = []         # (y, net)

    def add_group(nets):
        nonlocal y
        ys, y = group(nets, y)
        buses.extend((v, k) for k, v in ys.items())
        y += 0.3
        return ys

    def gates_below(row, gate_nets, sd_nets):
        """A row with its gate buses below it and its source/drain buses above."""
        nonlocal y
        gates = add_group(gate_nets)
        y += HEAD_GAP + HEAD_H + 0.3
        row.place(centre(row), y)
        y += row.w + ENDCAP + 0.4
        bus_rows.append((row, add_group(sd_nets), gates))

    # R2 N pair
    gates_below(r_npair, ["vcn", "inn", "inp", "bot"], ["outp", "outn", "nb", "na", "bot"])
    strips.append(("p", y + 0.1))    # substrate taps within 15 um of the N pair
    y += TAP_W + 0.4
    # N-tap ring bottom side and the N well edge
    y += 0.6
    ring_n_bottom = y
    y += TAP_W + 0.6
    # R3 P pair
    gates_below(r_ppair, ["top", "inp", "inn", "vcp"], ["outp", "outn", "pb", "pa", "top"])
    # R4..R7 head: identical rows, aligned; each pair of rows shares its
    # gate group, and the pairs share the source/drain group between them
    strips.append(("n", y))          # well taps within 15 um of the P pair
    y += TAP_W + 0.3
    s_below = add_group(["top", "vdda"])
    for k in (0, 2):
        y += ENDCAP + 0.2
        heads[k].place(centre(heads[k]), y)
        y += heads[k].w + HEAD_GAP + HEAD_H + 0.3
        g = add_group(["vbp", "vdda"])
        y += HEAD_GAP + HEAD_H + 0.3
        heads[k + 1].place(centre(heads[k + 1]), y)
        y += heads[k + 1].w + ENDCAP + 0.4
        strips.append(("n", y + 0.1))        # well taps after each pair of head rows
        y += TAP_W + 0.4
        s_above = add_group(["top", "vdda"])
        bus_rows += [(heads[k], s_below, g), (heads[k + 1], s_above, g)]
        s_below = s_above
    # R8 P switches: gates below; R9 N switches: gates above; the
    # source/drain stripes of both run through the group between them
    g8 = add_group(["pre", "preb", "phi2b", "phi1b"])
    y += HEAD_GAP + HEAD_H + 0.3
    sw_x = centre(r_psw)
    r_psw.place(sw_x, y)
    y += r_psw.w + 0.6
    ring_n_top = y
    y += TAP_W + 0.2
    s89 = add_group(["outp", "ccp", "sp", "vcmo", "vbn", "sb", "cmfb", "sn", "ccn", "outn"])
    y += 0.9
    r_nsw.place(sw_x, y)
    y += r_nsw.w + HEAD_GAP + HEAD_H + 0.3
    g9 = add_group(["phi1", "phi2", "preb", "pre"])
    bus_rows += [(r_psw, s89, g8), (r_nsw, s89, g9)]
    strips.append(("p", y + 0.1))    # substrate taps between the switches and the tail
    y += TAP_W + 0.4
    # R1 tail, beside the CMFB that drives its gate
    gates_below(r_tail, ["tail", "vssa"] + (["bot"] if TAIL_UNITS % 2 else []), ["bot", "vssa"])
    y += 0.6
    ring_p_top = y
    y_top = ring_p_top + TAP_W + 1.0

    # ---- horizontal plan ---------------------------------------------------
    half = max(r.width() for r in [r_tail, r_npair, r_ppair, heads[0], r_psw]) / 2
    n_in, n_out = half + 0.6, half + 0.6 + TAP_W      # N-tap ring, inner and outer x
    p_in, p_out = n_out + 1.0, n_out + 1.0 + TAP_W    # P-tap ring
    x_vssa = -(p_in + p_out) / 2
    x_vdda = -(n_in + n_out) / 2
    interior = ["tail", "vbn", "vcn", "bot", "vcp", "vbp", "top", "outn", "inn", "inp", "outp",
                "vcmo", "cmfb", "sb", "sp", "sn", "ccp", "ccn", "rst", "rstb",
                "pre", "preb", "phi1", "phi1b", "phi2", "phi2b"]
    trunk_x = {net: -(len(interior) - 1) / 2 * TRUNK_PITCH + k * TRUNK_PITCH
               for k, net in enumerate(interior)}
    trunks = [(x_vssa, "vssa"), (x_vdda, "vdda")] + [(x, n) for n, x in trunk_x.items()]

    # ---- draw rows, buses ---------------------------------------------------
    for row, sd_bus, gate_bus in bus_rows:
        row.draw(d, sd_bus, gate_bus)
    # each bus runs only from its first landing or trunk to its last
    trunk_of = {net: x for x, net in trunks}
    for yb, net in buses:
        xs = [x for y, x in d.landings if abs(y - yb) < 1e-6]
        if net in trunk_of:
            xs.append(trunk_of[net])
        d.box("met2", min(xs) - 0.25, yb - BUS_W / 2, max(xs) + 0.25, yb + BUS_W / 2)

    # ---- wells and rings ---------------------------------------------------
    nw_lo, nw_hi = ring_n_bottom - 0.18, ring_n_top + TAP_W + 0.18
    d.box("nwell", -n_out - 0.18, nw_lo, n_out + 0.18, nw_hi)
    ring(d, "n", -n_out, ring_n_bottom, n_out, ring_n_top + TAP_W)
    ring(d, "p", -p_out, ring_p_bottom, p_out, ring_p_top + TAP_W)
    for kind, ys in strips:
        x = p_out if kind == "p" else n_out
        strip(d, kind, -x, x, ys)

    # rail stacks: ring li up to the rail's trunk at row heights, where no
    # bus runs
    for row in [r_tail, r_npair, r_ppair] + heads + [r_psw, r_nsw]:
        ym = row.y0 + row.w / 2
        stack(d, x_vssa, ym)
        if row.kind == "p":
            stack(d, x_vdda, ym)

    # ---- capacitors ----------------------------------------------------------
    # beside the switch rows, so that the capacitor nets stay short
    cx0 = p_out + 3.0
    cap_straps = capacitors(d, cx0, min(r_psw.y0 - 8.0, y_top - 37.0))

    # ---- trunks ----------------------------------------------------------------
    lows = {}
    for yb, net in buses:
        lows[net] = min(lows.get(net, yb), yb)
    for net, ys in cap_straps.items():
        lows[net] = min(lows.get(net, ys), ys)
    highs = {net: max([y for y, n in buses if n == net] + [cap_straps.get(net, -1e9)]) for net in lows}
    lows["vssa"] = ring_p_bottom
    lows["vdda"] = ring_n_bottom
    for x, net in trunks:
        # a port runs to the top edge; an inner net only as far as it must
        lo = lows.get(net, y_top - 1.0)
        hi = y_top if net in PORTS else highs[net] + 0.25
        d.box("met3", x - TRUNK_W / 2, lo - 0.25, x + TRUNK_W / 2, hi)
        for yb, bnet in buses:
            if bnet == net:
                d.square("via2", x, yb, VIA2)
        if net in cap_straps:
            ys = cap_straps[net]
            d.square("via3", x, ys, VIA3)
            d.box("met4", x - 0.25, ys - 0.25, cx0 - 1.0, ys + 0.25)
        if net not in lows:
            # a pin with no device in the cell (rst, rstb): a landing pad
            # above the ring keeps the metal from floating
            d.square("via2", x, y_top - 0.5, VIA2)
            d.box("met2", x - 0.2, y_top - 0.7, x + 0.2, y_top - 0.3)
        if net in PORTS:
            d.label(net, x, y_top - 0.3)
    d.box("boundary", -p_out - 0.5, ring_p_bottom - 0.5, cx0 + 13.0, y_top)

    d.ly.write(path)

    # block outlines for the datasheet's picture, beside the GDS
    def extent(rows):
        return [min(r.spans[0][0] for r in rows) - 0.5, min(r.y0 for r in rows) - 0.5,
                max(r.spans[-1][1] for r in rows) + 0.5, max(r.y0 + r.w for r in rows) + 0.5]
    cap_y0 = min(r_psw.y0 - 8.0, y_top - 37.0)
    blocks = {"tail": extent([r_tail]), "N pair, cascodes": extent([r_npair]),
              "P pair, cascodes": extent([r_ppair]), "head": extent(heads),
              "CMFB switches": extent([r_psw, r_nsw]),
              "CMFB capacitors": [cx0 - 1.5, cap_y0 - 1.0, cx0 + 12.5, cap_y0 + 34.0]}
    with open(os.path.splitext(path)[0] + ".blocks.json", "w") as stream:
        json.dump({name: [round(v, 3) for v in box] for name, box in blocks.items()}, stream, indent=1)


def ring(d, kind, x1, y1, x2, y2):
    """A tap ring with li over it; licons along each side."""
    implant = "psdm" if kind == "p" else "nsdm"
    t = TAP_W
    sides = [(x1, y1, x2, y1 + t), (x1, y2 - t, x2, y2), (x1, y1, x1 + t, y2), (x2 - t, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        d.box("tap", sx1, sy1, sx2, sy2)
        d.box("li", sx1, sy1, sx2, sy2)
    d.box(implant, x1 - SDM, y1 - SDM, x2 + SDM, y1 + t + SDM)
    d.box(implant, x1 - SDM, y2 - t - SDM, x2 + SDM, y2 + SDM)
    d.box(implant, x1 - SDM, y1 - SDM, x1 + t + SDM, y2 + SDM)
    d.box(implant, x2 - t - SDM, y1 - SDM, x2 + SDM, y2 + SDM)
    # licons, 0.5 apart, clear of the corners
    c = t / 2
    n = int((x2 - x1 - 2 * t) / 0.5)
    for k in range(n):
        x = x1 + t + 0.25 + k * 0.5
        if x + 0.2 < x2 - t:
            d.square("licon", x, y1 + c, CT)
            d.square("licon", x, y2 - c, CT)
    n = int((y2 - y1 - 2 * t) / 0.5)
    for k in range(n):
        y = y1 + t + 0.25 + k * 0.5
        if y + 0.2 < y2 - t:
            d.square("licon", x1 + c, y, CT)
            d.square("licon", x2 - c, y, CT)


def strip(d, kind, x1, x2, y):
    """A tap strip from one ring side to the other, li over it."""
    d.box("tap", x1, y, x2, y + TAP_W)
    d.box("li", x1, y, x2, y + TAP_W)
    d.box("psdm" if kind == "p" else "nsdm", x1 - SDM, y - SDM, x2 + SDM, y + TAP_W + SDM)
    n = int((x2 - x1 - 2 * TAP_W) / 0.5)
    for k in range(n):
        x = x1 + TAP_W + 0.25 + k * 0.5
        if x + 0.2 < x2 - TAP_W:
            d.square("licon", x, y + TAP_W / 2, CT)


def stack(d, x, y):
    """li to met3: mcon, met1, via1, met2, via2 on a trunk."""
    d.square("mcon", x, y, CT)
    d.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.square("via1", x, y, VIA1)
    d.box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    d.square("via2", x, y, VIA2)


def capacitors(d, cx0, y0):
    """CMFB capacitors: Cc as 2 x 4 units interdigitated, Cs below.

    Every unit is 5 x 5 um of MIM (50 fF). Cc is four units a side, placed
    A B / B A / A B / B A (A = ccp, B = ccn) on one metal-3 plate (cmfb), so
    both halves share one centroid. Each unit row carries an A line and a B
    line on metal 4, dropping via3s only into its own units; the A lines
    meet on a collector at the left, the B lines at the right. Cs (sp, sn)
    are two units on their own plate (sb). Returns the y of each net's strap.
    """
    u, pitch = 5.0, 6.0
    straps = {}
    cs_y = y0                       # Cs unit bottom
    cc_y = cs_y + u + 1.0 + 1.5 + 1.5   # Cc unit row 0 bottom
    # Cc plate
    plate = (cx0 - 0.5, cc_y - 1.5, cx0 + pitch + u + 0.5, cc_y + 3 * pitch + u + 0.5)
    d.box("met3", *plate)
    lines = {"ccp": [], "ccn": []}
    for j in range(4):
        for i in range(2):
            x, yy = cx0 + i * pitch, cc_y + j * pitch
            d.box("capm", x, yy, x + u, yy + u)
            net = "ccp" if (i + j) % 2 == 0 else "ccn"
            ly = yy + (3.75 if net == "ccp" else 1.25)
            for k in range(9):
                d.square("via3", x + 0.5 + k * 0.5, ly, VIA3)
        lines["ccp"].append(cc_y + j * pitch + 3.75)
        lines["ccn"].append(cc_y + j * pitch + 1.25)
    xa0, xa1 = cx0 - 1.0, cx0 - 0.4            # A collector
    xb0, xb1 = cx0 + pitch + u + 0.4, cx0 + pitch + u + 1.0   # B collector
    for ly in lines["ccp"]:
        d.box("met4", xa0, ly - 0.3, cx0 + pitch + u, ly + 0.3)
    for ly in lines["ccn"]:
        d.box("met4", cx0 - 0.1, ly - 0.3, xb1, ly + 0.3)
    y_a = plate[3] + 1.0
    y_b = plate[3] + 2.0
    d.box("met4", xa0, lines["ccp"][0] - 0.3, xa1, y_a + 0.25)
    d.box("met4", xb0, lines["ccn"][0] - 0.3, xb1, y_b + 0.25)
    d.box("met4", xa0 - 0.5, y_a - 0.25, xa1, y_a + 0.25)
    d.box("met4", xa0 - 0.5, y_b - 0.25, xb1, y_b + 0.25)
    straps["ccp"], straps["ccn"] = y_a, y_b
    # cmfb: via3s on the plate's bottom margin
    y_c = cc_y - 1.0
    for k in range(20):
        d.square("via3", cx0 + k * 0.5, y_c, VIA3)
    d.box("met4", xa0 - 0.5, y_c - 0.25, cx0 + 9.75, y_c + 0.25)
    straps["cmfb"] = y_c
    # Cs plate and units
    d.box("met3", cx0 - 0.5, cs_y - 1.5, cx0 + pitch + u + 0.5, cs_y + u + 0.5)
    for i, (net, off) in enumerate([("sp", 3.75), ("sn", 1.25)]):
        x = cx0 + i * pitch
        d.box("capm", x, cs_y, x + u, cs_y + u)
        for k in range(9):
            d.square("via3", x + 0.5 + k * 0.5, cs_y + off, VIA3)
        d.box("met4", xa0 - 0.5, cs_y + off - 0.3, x + u, cs_y + off + 0.3)
        straps[net] = cs_y + off
    y_s = cs_y - 1.0
    for k in range(20):
        d.square("via3", cx0 + k * 0.5, y_s, VIA3)
    d.box("met4", xa0 - 0.5, y_s - 0.25, cx0 + 9.75, y_s + 0.25)
    straps["sb"] = y_s
    return straps


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: ota1.py OUT.gds")
    build(sys.argv[1])
