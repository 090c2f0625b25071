"""tdac_array, drawn: 255 unit sources in a ring of dummy units, and eight bit cells below them.

    $PYTHON_EXE layout/tdac_array.py [--png doc/tdac_array.png]    writes build/gds/tdac_array.gds

The unit (tdac_unit) is the source MS alone, pfet_01v8 4/12 (spice/tdac_array.sp), under the
VDD tap strip, with its VBP poly contact at the top of the gate and its drain contacted at the
bottom. Rows come in pairs that share a tap strip (the upper row turned 180 degrees), so the
drains of two pairs face each other. Each row has one metal-2 drain line a bit (xk) over the
sources, over an li sheet on VDD that keeps the lines off the VBP poly; a metal-1 stub takes
each unit's drain up to its bit's line. The lines meet a metal-3 trunk a bit at the left, which
turns in a channel under the array to its bit cell. VBP (metal 1) and VDD (metal 1) rails meet
metal-2 collectors at the right.

The bit cells sit side by side under the channel, bit 0 at the left. A cell is the bit's
cascode MCk, 2^k fingers of lvt 2/1 in rows that share a VBC poly strap and metal-1 rail in
pairs, and under it the switch pair: MOk (fingers of lvt 0.35 long, drain on the IOUT bus)
and MDk (drain on the dump, VSS). Every node of the cell is on metal-2 straps: xk and ck over
each cascode row, ck over the switch pair, ck's straps joined by a short metal-3 line. ck and
IOUT ride on the DAC node, so they stay inside the cell and on one metal-2 bus along the cells;
the long runs are on xk. The gate lines SWk and SWBk leave the switches downward on metal 3 to
the block's lower edge, away from ck and IOUT. n-tap strips between the cascode pairs, under
the switches and under the array keep every p-diffusion under 15 um from a tap; a p-tap strip
under the n-well ties the substrate to VSS.

Placement (16 x 16 positions, 255 units and one dummy): the array is four mirrored 8 x 8
quadrants, so every bit of 4 or more units sits symmetric about both axes through the array
centre, and its centroid is the centre (the 10-bit current-steering paper, Section 2, Figure 5:
a linear or quadratic gradient then cancels within each bit). Within a quadrant the positions are
dealt out in the order of an 8 x 8 ordered-dither (Bayer) matrix, whose index ranges
[2^m, 2^(m+1)) are spread evenly over the quadrant: index 1 to bit 2, 2-3 to bit 3, ..., 32-63
to bit 7. Index 0 is the central 2 x 2: bit 1 on one diagonal (centroid at the centre), bit 0
and the spare dummy on the other (bit 0, one unit, is half a pitch off).
A ring of dummy units surrounds the 16 x 16. A dummy is the unit with its drain and gate tied
to VDD on li: all its terminals are on one net, which signoff's lvs drops as a shorted dummy,
and it draws no current. So spice/tdac_array.sp needs no dummies.
"""
import os
import sys

import klayout.db as db

CELL = "tdac_array"
N = 16                       # unit positions a side
PX, H = 4.9, 13.36           # unit pitch across a row; unit height, drain side to VDD side
W_LINE = 0.28                # metal-2 drain lines

# GDS layer/datatype of sky130 (libs.tech/klayout/tech/sky130A.lyp)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), li=(67, 20),
         mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
         m2lbl=(69, 5), m3lbl=(70, 5), bound=(235, 4))

# The drain lines over a row, y of each centre in the unit's frame (bit k's line), and the x of
# each unit's drain stub.
LINE_Y = {k: 1.0 + 0.44 * k for k in range(8)}
STUB_X = 2.45

# Bit cells. The cascode rows: fingers a row (one row for bit 0, rows in pairs for the rest).
CAS_F = {k: min(16, max(1, 2 ** k // 2)) for k in range(8)}
# Output switch MOk: (finger width, fingers); dump switch MDk: width. All 0.35 long.
MO = {0: (0.42, 1), 1: (0.42, 1), 2: (0.84, 1), 3: (1.68, 1), 4: (3.36, 1), 5: (3.36, 2),
      6: (3.36, 4), 7: (3.36, 8)}
MD = {0: 0.42, 1: 0.42, 2: 0.42, 3: 0.42, 4: 0.42, 5: 0.42, 6: 0.75, 7: 1.5}
SD = 0.29                    # contacted source/drain strip
WC, LC, LS = 2.0, 1.0, 0.35  # cascode finger w and l; switch l
GAP = 1.0                    # between bit cells
PAIR = 5.85                  # pitch of the cascode pairs (a tap strip between two)
# Metal-2 straps, y of each centre in a finger row's frame (from its diffusion's edge): in a
# cascode row xk nearer the VBC rail and ck away from it, the two ~1 um apart (their coupling
# is on ck); in the switch row IOUT low, ck, then the dump.
CAS_STRAP = {"x": 0.35, "c": 1.65}
SW_STRAP = {"IOUT": 0.25, "c": 1.05, "VSS": 2.2}
# Heights in the array's frame: the switch rows' diffusions start at Y_SW; the first cascode
# pair is centred 6.4 above; the channel's tracks (one a bit's xk) and its tap strip under the
# array.
Y_SW = -32.6
TRACK_Y = {k: -1.6 - 0.6 * k for k in range(8)}
Y_CHAN_TAP = -0.6
X_CELLS = -0.5               # left edge of bit 0's cell; the trunks are left of it
X_TRUNK = {k: -1.2 - 0.8 * k for k in range(8)}


def bayer(n):
    m = [[0]]
    while len(m) < n:
        s = len(m)
        m = [[4 * m[i % s][j % s] + (0, 2, 3, 1)[2 * (i // s) + (j // s)] for j in range(2 * s)]
             for i in range(2 * s)]
    return m


def placement():
    """{(col, row): bit or None (dummy)} over the 16 x 16 positions; col, row 0..15."""
    b = bayer(N // 2)
    out = {}
    for i in range(N):
        for j in range(N):
            qa, qb = (7 - i if i < 8 else i - 8), (7 - j if j < 8 else j - 8)
            idx = b[qa][qb]
            if idx == 0:
                out[i, j] = {(7, 7): 0, (8, 8): None}.get((i, j), 1)
            else:
                out[i, j] = idx.bit_length() + 1     # 1 -> 2, 2-3 -> 3, ..., 32-63 -> 7
    return out


class Drawer:
    def __init__(self, layout, cell):
        self.ly, self.cell = layout, cell
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.idx[layer]).insert(db.DBox(min(x1, x2), min(y1, y2),
                                                         max(x1, x2), max(y1, y2)))

    def sq(self, layer, xc, yc, a):
        self.box(layer, xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.idx[layer]).insert(db.DText(name, x, y))


def draw_unit(d, dummy):
    """One unit in its own frame: x 0..PX, drain side at y = 0, VDD tap strip centred on y = H.
    What the unit shares with its neighbours (tap strip, rails) is symmetric about x = PX / 2,
    so that a turned row lays the same contacts on it."""
    b = d.box
    # MS, pfet_01v8 4/12: diffusion x 0.65-4.65, gate y 0.54-12.54; poly 0.235 um clear of it
    # for the VBP contact (licon.9 + psdm.5a), and 0.315 um from the next unit's poly.
    b("diff", 0.65, 0.2, 4.65, 12.88)
    b("poly", 0.195, 0.54, 4.78, 12.54)
    for k in range(8):                                   # source and drain contacts, li strips
        b("licon", 0.75 + 0.5 * k, 12.65, 0.92 + 0.5 * k, 12.82)
        b("licon", 0.75 + 0.5 * k, 0.26, 0.92 + 0.5 * k, 0.43)
    b("li", 0.67, 12.57, 4.63, 12.90)
    b("li", 0.67, 0.18, 4.63, 0.51)
    for x in (2.5, 4.0):                                 # source to the tap strip
        b("li", x, 12.57, x + 0.17, H)
    # li shield on VDD over the gate, under the drain lines: it keeps their steps off VBP
    b("li", 0.12, 0.70, 4.83, 12.02)
    b("li", 0.585, 12.02, 4.63, 12.90)
    # VBP: poly contact left of the diffusion at the top of the gate, li, mcon, metal-1 rail
    b("licon", 0.245, 12.29, 0.415, 12.46)
    b("npc", 0.145, 12.19, 0.515, 12.56)
    b("li", 0.245, 12.21, 0.415, 12.54)
    b("m1", 0, 12.225, PX, 12.525)
    # VDD: n-tap strip shared with the neighbouring row, li and metal-1 rail; the nsdm runs
    # 0.125 um past the unit's frame, so the strip's ends at the array's edges keep nsd.5a
    b("tap", 0, H - 0.205, PX, H + 0.205)
    b("nsdm", -0.125, H - 0.33, PX + 0.125, H + 0.33)
    b("li", 0, H - 0.165, PX, H + 0.165)
    for k in range(10):
        d.sq("licon", 0.29 + 0.48 * k, H, 0.17)
    for k in range(5):
        d.sq("mcon", 0.53 + 0.96 * k, H, 0.17)
    b("m1", 0, H - 0.2, PX, H + 0.2)
    b("psdm", 0, 0, PX, H - 0.33)
    if dummy:
        # drain and gate to VDD on li (source = drain = gate = body: dropped by lvs)
        b("li", 0.67, 0.18, 4.63, 0.75)
        b("li", 0.245, 12.21, 1.37, 12.90)
    else:
        b("mcon", 0.245, 12.29, 0.415, 12.46)
        d.sq("mcon", STUB_X, 0.345, 0.17)                # drain: mcon, start of its stub


def contacts(w):
    """y of each contact's lower edge across a strip of diffusion w wide."""
    ys = [0.1]
    while ys[-1] + 0.36 + 0.17 <= w - 0.1 + 1e-9:
        ys.append(ys[-1] + 0.36)
    return ys


def fingers(d, x0, yb, w, length, nets, via_y, flip=False):
    """A row of fingers: diffusion w high from x0, its lower edge at yb (its upper edge, the row
    mirrored, if flip); strips of SD, nets[i] on strip i, between gates `length` long. Each strip
    is contacted on li, and to metal 1 only at its via (at via_y[net], row frame): a full-length
    metal-1 strip beside each gate would couple every ck strip to its xk and IOUT neighbours
    (the currents are a few uA at most, so one mcon a strip is enough); the gates are joined
    by a poly strap under the diffusion, contacted to li and a metal-1 strap. Returns the strips'
    (x, net) and the gates' x centres."""
    def b(layer, x1, v1, x2, v2):
        d.box(layer, x1, yb - v1 if flip else yb + v1, x2, yb - v2 if flip else yb + v2)
    pitch = SD + length
    x1 = x0 + (len(nets) - 1) * pitch + SD
    b("diff", x0, 0, x1, w)
    cts = contacts(w)
    strips = []
    for i, net in enumerate(nets):
        xc = x0 + i * pitch + SD / 2
        for v in cts:
            b("licon", xc - 0.085, v, xc + 0.085, v + 0.17)
        b("li", xc - 0.085, cts[0] - 0.08, xc + 0.085, max(cts[-1] + 0.25, cts[0] + 0.42))
        vv = via_y[net]
        vm = min(cts, key=lambda v: abs(v + 0.085 - vv))
        b("mcon", xc - 0.085, vm, xc + 0.085, vm + 0.17)
        b("m1", xc - 0.13, min(vm - 0.06, vv - 0.16), xc + 0.13, max(vm + 0.23, vv + 0.16))
        b("via", xc - 0.075, vv - 0.075, xc + 0.075, vv + 0.075)
        strips.append((xc, net))
    gates = [x0 + SD + i * pitch + length / 2 for i in range(len(nets) - 1)]
    for xg in gates:
        b("poly", xg - length / 2, -0.525, xg + length / 2, w + 0.13)
        b("licon", xg - 0.085, -0.41, xg + 0.085, -0.24)
        b("mcon", xg - 0.085, -0.41, xg + 0.085, -0.24)
    b("poly", gates[0] - length / 2, -0.525, gates[-1] + length / 2, -0.125)
    b("npc", gates[0] - 0.185, -0.51, gates[-1] + 0.185, -0.14)
    b("li", gates[0] - 0.165, -0.43, gates[-1] + 0.165, -0.22)
    b("m1", gates[0] - 0.145, -0.49, gates[-1] + 0.145, -0.16)
    return strips, gates


def tap_strip(d, y, xa, xb, implant, x_rail):
    """A tap strip from xa to xb at y (implant nsdm: an n-tap; psdm: a p-tap), on li and a
    metal-1 rail out to the metal-2 line at x_rail."""
    b = d.box
    b("tap", xa, y - 0.205, xb, y + 0.205)
    b(implant, xa - 0.125, y - 0.33, xb + 0.125, y + 0.33)
    b("li", xa, y - 0.165, xb, y + 0.165)
    for k in range(int((xb - xa - 0.4) / 0.48) + 1):
        d.sq("licon", xa + 0.285 + 0.48 * k, y, 0.17)
    for k in range(int((xb - xa - 0.4) / 0.96) + 1):
        d.sq("mcon", xa + 0.285 + 0.96 * k, y, 0.17)
    b("m1", xa, y - 0.15, x_rail + 0.25, y + 0.15)
    d.sq("via", x_rail, y, 0.15)


def ntap(d, y, xa, xb, x_vdd):
    """An n-tap strip out to the VDD collector."""
    tap_strip(d, y, xa, xb, "nsdm", x_vdd)


def via2(d, x, y):
    d.sq("via2", x, y, 0.2)


def build():
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    unit = {}
    for dummy in (False, True):
        c = ly.create_cell("tdac_dummy" if dummy else "tdac_unit")
        draw_unit(Drawer(ly, c), dummy)
        unit[dummy] = c
    d = Drawer(ly, top)
    b = d.box
    place = placement()
    n = N + 2                                   # rows and columns with the ring
    width = n * PX
    top_y = n * H

    # --- Bit cells: x extents (bit 0 at the left), cascode rows a bit ---
    cells, x = {}, X_CELLS
    for k in range(8):
        f = CAS_F[k]
        rows = 2 ** k // f
        w_cas = f * (SD + LC) + SD
        w_mo = MO[k][1] * (SD + LS) + SD
        w_sw = w_mo + 0.4 + (2 * SD + LS)
        cw = max(w_cas, w_sw)
        cells[k] = dict(x0=x, x1=x + cw, f=f, rows=rows, w_cas=w_cas, w_mo=w_mo)
        x += cw + GAP
    x_cells_end = x - GAP
    xr = max(width, x_cells_end)
    x_vss = xr + 0.6                            # metal 3, the dump down to the substrate tie
    coll = {"VBC": xr + 1.4, "VBP": xr + 2.2, "VDD": xr + 3.0}
    y_pin = Y_SW - 3.6
    y_ntap_low, y_ptap = Y_SW - 1.4, Y_SW - 2.8
    x_left = X_TRUNK[7] - 0.5

    # --- The source array ---
    # Rows bottom to top: 0 (ring) .. 17 (ring); even rows upright (drain side down), odd rows
    # turned 180 degrees, so rows 2i and 2i + 1 share a tap strip and drains face drains.
    lines = {}                                  # (row, bit) -> [(x, y)] of the stubs' vias
    for r in range(n):
        y0, turned = r * H, r % 2 == 1
        for c in range(n):
            bit = place[c - 1, r - 1] if 1 <= r <= N and 1 <= c <= N else None
            x0 = c * PX
            t = (db.DCplxTrans(1, 180, False, x0 + PX, y0 + H) if turned
                 else db.DCplxTrans(1, 0, False, x0, y0))
            top.insert(db.DCellInstArray(unit[bit is None].cell_index(), t))
            if bit is None:
                continue
            xs = x0 + PX - STUB_X if turned else x0 + STUB_X
            if turned:
                yl = y0 + H - LINE_Y[bit]
                b("m1", xs - 0.13, yl - 0.16, xs + 0.13, y0 + H - 0.2)
            else:
                yl = y0 + LINE_Y[bit]
                b("m1", xs - 0.13, y0 + 0.2, xs + 0.13, yl + 0.16)
            d.sq("via", xs, yl, 0.15)
            lines.setdefault((r, bit), []).append((xs, yl))

    # Each row's drain lines run left to their bit's metal-3 trunk; the trunk runs down to its
    # track in the channel under the array, which runs right to the bit cell.
    top_line = {}
    for (r, bit), pts in lines.items():
        yl, xt = pts[0][1], X_TRUNK[bit]
        b("m2", xt - 0.185, yl - W_LINE / 2, max(x for x, _ in pts) + 0.2, yl + W_LINE / 2)
        via2(d, xt, yl)
        top_line[bit] = max(top_line.get(bit, yl), yl)
    for k in range(8):
        xt, yt, xd = X_TRUNK[k], TRACK_Y[k], cells[k]["x1"] - 0.35
        b("m3", xt - 0.2, yt - 0.3, xt + 0.2, top_line[k] + 0.3)
        via2(d, xt, yt)
        b("m2", xt - 0.185, yt - W_LINE / 2, xd + 0.2, yt + W_LINE / 2)
        via2(d, xd, yt)
        d.text("m2lbl", f"x{k}", (xt + xd) / 2, yt)

    # VBP and VDD rails of every row out to their collectors on the right.
    for r in range(n):
        y0, turned = r * H, r % 2 == 1
        for name, (ya, yb) in (("VBP", (12.225, 12.525)), ("VDD", (H - 0.2, H + 0.2))):
            y1, y2 = (y0 + H - yb, y0 + H - ya) if turned else (y0 + ya, y0 + yb)
            b("m1", width, y1, coll[name] + 0.25, y2)
            d.sq("via", coll[name], (y1 + y2) / 2, 0.15)
    ntap(d, Y_CHAN_TAP, 0, width, coll["VDD"])
    b("m2", coll["VBP"] - 0.15, 0, coll["VBP"] + 0.15, top_y)
    d.text("m2lbl", "VBP", coll["VBP"], 0.2)

    # --- Bit cells ---
    # Switch row: MOk (IOUT strips at both ends, ck between) then MDk, diffusions from Y_SW.
    y_pair0 = Y_SW + 6.8
    levels = max(-(-cells[k]["rows"] // 2) for k in range(8))
    for k in range(8):
        cl = cells[k]
        x0, x1 = cl["x0"], cl["x1"]
        w_mo, nf = MO[k]
        nets = ["IOUT" if i % 2 == 0 else "c" for i in range(nf + 1)]
        s_mo, g_mo = fingers(d, x0, Y_SW, w_mo, LS, nets, SW_STRAP)
        xm = x0 + cl["w_mo"] + 0.4
        s_md, g_md = fingers(d, xm, Y_SW, MD[k], LS, ["c", "VSS"], SW_STRAP)
        top_sw = Y_SW + max(w_mo, MD[k])
        b("psdm", x0 - 0.125, Y_SW - 0.125, xm + 2 * SD + LS + 0.125, top_sw + 0.125)
        yc = Y_SW + SW_STRAP["c"]
        b("m2", x0, yc - 0.16, xm + 0.4, yc + 0.16)      # ck over the switch pair
        d.text("m2lbl", f"c{k}", x0 + 0.35, yc)
        # gates: metal 1, via, metal 2, via2 and a metal-3 line down to the lower edge
        for name, xg in ((f"SW{k}", g_mo[0]), (f"SWB{k}", g_md[0])):
            yg = Y_SW - 0.325
            d.sq("via", xg, yg, 0.15)
            d.sq("m2", xg, yg, 0.38)
            via2(d, xg, yg)
            b("m3", xg - 0.2, y_pin - 0.3, xg + 0.2, yg + 0.165)
            d.text("m3lbl", name, xg, y_pin)
        # Cascode rows: row 2j above the VBC strap of pair j, row 2j + 1 turned below it.
        ys = {"x": [], "c": [yc]}
        for row in range(cl["rows"]):
            yp = y_pair0 + PAIR * (row // 2)
            flip = row % 2 == 1
            yb = yp - 0.325 if flip else yp + 0.325
            nets = ["x" if i % 2 == 0 else "c" for i in range(cl["f"] + 1)]
            fingers(d, x0, yb, WC, LC, nets, CAS_STRAP, flip)
            for net, v in CAS_STRAP.items():
                y = yb - v if flip else yb + v
                b("m2", x0, y - 0.16, x1, y + 0.16)
                ys[net].append(y)
            b("psdm", x0 - 0.125, yp - 2.45, x0 + cl["w_cas"] + 0.125, yp + 2.45)
        xc, xx = x0 + 0.35, x1 - 0.35                    # ck's and xk's metal-3 lines
        for y in ys["c"]:
            via2(d, xc, y)
        b("m3", xc - 0.2, min(ys["c"]) - 0.165, xc + 0.2, max(ys["c"]) + 0.165)
        for y in ys["x"]:
            via2(d, xx, y)
        b("m3", xx - 0.2, min(ys["x"]) - 0.165, xx + 0.2, TRACK_Y[k] + 0.3)
        y_top = y_pair0 + PAIR * ((cl["rows"] - 1) // 2) + 2.6
        b("lvtn", x0 - 0.3, Y_SW - 0.7, x1 + 0.3, y_top)

    # An n-tap strip between the switch rows and the first cascode pair: it shields the cascodes'
    # VBC poly from the switch gates (SWk, SWBk), whose edges would otherwise couple into VBC.
    ntap(d, Y_SW + 3.9, X_CELLS, x_cells_end, coll["VDD"])

    # VBC: a metal-1 rail along each pair's strap, out to its collector.
    for j in range(levels):
        yp = y_pair0 + PAIR * j
        xa = min(cells[k]["x0"] for k in range(8) if cells[k]["rows"] > 2 * j)
        b("m1", xa, yp - 0.165, coll["VBC"] + 0.25, yp + 0.165)
        d.sq("via", coll["VBC"], yp, 0.15)
        if j < levels - 1:                              # n-taps between pairs
            ntap(d, yp + PAIR / 2, X_CELLS, x_cells_end, coll["VDD"])
    b("m2", coll["VBC"] - 0.15, y_pair0 - 0.3, coll["VBC"] + 0.15,
      y_pair0 + PAIR * (levels - 1) + 0.3)
    d.text("m2lbl", "VBC", coll["VBC"], y_pair0)

    # IOUT: one metal-2 bus along the switch rows, out to the left edge.
    yi = Y_SW + SW_STRAP["IOUT"]
    x_io = max(cells[k]["x0"] + cells[k]["w_mo"] for k in range(8))
    b("m2", x_left, yi - 0.16, x_io + 0.1, yi + 0.16)
    d.text("m2lbl", "IOUT", x_left + 0.2, yi)
    # The dump: a metal-2 bus along the switch rows, metal 3 down to the substrate tie.
    yv = Y_SW + SW_STRAP["VSS"]
    b("m2", cells[0]["x0"], yv - 0.16, x_vss + 0.2, yv + 0.16)
    via2(d, x_vss, yv)
    b("m3", x_vss - 0.2, y_pin - 0.3, x_vss + 0.2, yv + 0.165)
    d.text("m3lbl", "VSS", x_vss, y_pin)

    # n-tap under the switch rows; substrate tie, a p-tap strip under the n-well.
    ntap(d, y_ntap_low, X_CELLS, x_cells_end, coll["VDD"])
    b("m2", coll["VDD"] - 0.15, y_ntap_low - 0.3, coll["VDD"] + 0.15, top_y)
    d.text("m2lbl", "VDD", coll["VDD"], y_ntap_low)
    tap_strip(d, y_ptap, X_CELLS, x_cells_end, "psdm", x_vss)
    d.sq("m2", x_vss, y_ptap, 0.38)
    via2(d, x_vss, y_ptap)

    b("nwell", X_CELLS - 0.5, y_ntap_low - 0.6, xr + 0.5, top_y + 0.5)
    b("bound", x_left, y_pin - 0.3, coll["VDD"] + 0.5, top_y + 0.6)
    return ly, top


def picture(gds, png):
    """A PNG of the drawn array in the kit's layer colours (for doc/)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(png, 420, 1200)


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    ly, top = build()
    out = os.path.join(root, "build", "gds", CELL + ".gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    print(f"wrote {out}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")
    if argv[:1] == ["--png"] and len(argv) == 2:
        picture(out, argv[1])
        print(f"wrote {argv[1]}")
    elif argv:
        sys.exit("usage: tdac_array.py [--png FILE]")


if __name__ == "__main__":
    main(sys.argv[1:])
