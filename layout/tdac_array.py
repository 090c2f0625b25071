"""tdac_array, drawn: 16 x 16 unit positions in a ring of dummy units (spice/tdac_array.sp).

    $PYTHON_EXE layout/tdac_array.py [--png doc/tdac_array.png]    writes build/gds/tdac_array.gds

The unit (tdac_unit) is drawn once, tall and narrow: the pfet_01v8 source MS (4/12) at the top
under the VDD tap strip, the lvt cascode MC (2/1) below it in the same diffusion, and the lvt
switch pair MO/MD (0.42/0.35 each, sharing the common node c) at the bottom. Rows come in pairs
about a channel (the lower row turned 180 degrees) that holds IOUT and an n-tap strip alone, so
each IOUT stub is 0.8-2.2 um long and the unit's width, not its height, sets the length of IOUT
(its budget: 0.25 pF with the switches' drains). The dump (VSS) and the gate lines (SWk beside
SWBk) run along each row on metal 2 over the sources, over an li sheet on VDD that keeps them
off the VBP poly, and are reached by metal-1 stubs that go up from the switches. VBP (metal 1),
VBC (metal 2) and VDD (metal 1) rails meet collectors at the right; IOUT, the dump and the gate
lines meet metal-3 trunks at the left. Ports are labelled at the trunks' and collectors' ends.

Placement (16 x 16 positions, 255 units and one dummy): the array is four mirrored 8 x 8
quadrants, so every bit of 4 or more units sits symmetric about both axes through the array
centre, and its centroid is the centre (the 10-bit current-steering paper, Section 2, Figure 5:
a linear or quadratic gradient then cancels within each bit). Within a quadrant the positions are
dealt out in the order of an 8 x 8 ordered-dither (Bayer) matrix, whose index ranges
[2^m, 2^(m+1)) are spread evenly over the quadrant: index 1 to bit 2, 2-3 to bit 3, ..., 32-63
to bit 7. Index 0 is the central 2 x 2: bit 1 on one diagonal (centroid at the centre), bit 0
and the spare dummy on the other (bit 0, one unit, is half a pitch off).
A ring of dummy units surrounds the 16 x 16. A dummy is the unit with every node and gate tied
to VDD on li: its devices have all terminals on one net, which signoff's lvs drops as shorted
dummies, and draw no current. So spice/tdac_array.sp needs no dummies.
"""
import os
import sys

import klayout.db as db

CELL = "tdac_array"
N = 16                       # unit positions a side
PX, H = 4.9, 16.27           # unit pitch across a row; unit height, switch side to VDD side
W_LINE = 0.28                # metal-2 lines

# GDS layer/datatype of sky130 (libs.tech/klayout/tech/sky130A.lyp)
L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), li=(67, 20),
         mcon=(67, 44), m1=(68, 20), via=(68, 44), m2=(69, 20), via2=(69, 44), m3=(70, 20),
         m2lbl=(69, 5), m3lbl=(70, 5), lilbl=(67, 5), bound=(235, 4))

BITS = [f"SW{k}" for k in range(8)] + [f"SWB{k}" for k in range(8)]
# The channel holds IOUT (nearest the upper row) and an n-tap strip alone: depth of each centre
# below the upper row's switch side. Its height sets the length of every IOUT stub.
CHAN = {"IOUT": 0.45, "tap": 1.30}
HC = 1.8                     # channel height
# The dump and the gate lines run along each row over the source MS (metal 2 over an li sheet
# on VDD that covers the VBP poly): y of each centre in the unit's frame, SW0..SW7 then
# SWB7..SWB0, so that SWk and SWBk lie symmetric about the middle.
GATE_Y = {n: 4.0 + 0.44 * i for i, n in
          enumerate(["VSS"] + [f"SW{k}" for k in range(8)] + [f"SWB{k}" for k in range(7, -1, -1)]
                    + ["guard"])}
# Dump lines laid only as guards, in the unit's frame: one above the gate lines, so that SWk and
# SWBk sit symmetric between two VSS lines (their coupling to VBP cancels); one over the switches,
# between IOUT's channel and the VBC rail.
GUARD_Y = (GATE_Y.pop("guard"), 1.2)
# Turned rows swap the places of SWk and SWBk: each bit has half its units in turned rows, so
# neither line is always the one nearer the VBP rail and poly contacts (extraction: without the
# swap SWB7 had 1.1 fF more to VBP than SW7).
GATE_Y_TURNED = {n: GATE_Y[n.replace("SWB", "SW") if "SWB" in n else n.replace("SW", "SWB")]
                 for n in GATE_Y}
# Switch-side taps of a unit: x of the metal-1 stub (unit's own frame) for each of its nets.
TRACK = {"IOUT": 0.385, "SW": 0.965, "SWB": 1.605, "VSS": 2.185}
# The MSB unit whose source drain (x) and common node (c) carry labels, so that the extracted
# netlist names them as the schematic does (the benches' bias probes, design review R2 and R3):
# column 2, row 1 of the array with its ring, and one unit of bit 7 in the schematic.
PROBE = (2, 1)
MSB = "xb7/xa/xa/xa/xa/xa/xa/xa"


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
    """One unit in its own frame: x 0..PX, switch side at y = 0, VDD tap strip centred on y = H.
    What the unit shares with its neighbours (tap strip, rails) is symmetric about x = PX / 2,
    so that a turned row lays the same contacts on it."""
    b = d.box
    # MS, pfet_01v8 4/12: diffusion x 0.65-4.65, gate y 3.45-15.45; poly 0.235 um clear of it
    # for the VBP contact (licon.9 + psdm.5a), and 0.315 um from the next unit's poly.
    b("diff", 0.65, 2.95, 4.65, 15.79)
    b("poly", 0.195, 3.45, 4.78, 15.45)
    for k in range(8):                                   # source contacts, li strip
        b("licon", 0.75 + 0.5 * k, 15.56, 0.92 + 0.5 * k, 15.73)
    b("li", 0.67, 15.48, 4.63, 15.81)
    for x in (2.5, 4.0):                                 # source to the tap strip
        b("li", x, 15.48, x + 0.17, H)
    # li shield on VDD over the gate, under the dump and gate lines: without it a code step
    # couples the lines' unequal capacitances to VBP (doc/failures.md)
    b("li", 0.12, 3.2, 4.83, 14.93)
    b("li", 0.585, 14.93, 4.63, 15.81)
    # VBP: poly contact left of the diffusion at the top of the gate, li, mcon, metal-1 rail
    b("licon", 0.245, 15.2, 0.415, 15.37)
    b("npc", 0.145, 15.1, 0.515, 15.47)
    b("li", 0.245, 15.12, 0.415, 15.45)
    b("m1", 0, 15.135, PX, 15.435)
    # VDD: n-tap strip shared with the neighbouring row, li and metal-1 rail
    b("tap", 0, H - 0.205, PX, H + 0.205)
    b("nsdm", 0, H - 0.33, PX, H + 0.33)
    b("li", 0, H - 0.165, PX, H + 0.165)
    for k in range(10):
        d.sq("licon", 0.29 + 0.48 * k, H, 0.17)
    for k in range(5):
        d.sq("mcon", 0.53 + 0.96 * k, H, 0.17)
    b("m1", 0, H - 0.2, PX, H + 0.2)
    b("psdm", 0, 0, PX, H - 0.33)
    # node x: MS drain and MC source, 2 wide below y = 2.95; contacted on li
    b("diff", 0.65, 1.25, 2.65, 2.95)
    b("licon", 1.2, 2.65, 1.37, 2.82)
    b("li", 1.2, 2.565, 1.37, 2.905)
    # MC, pfet_01v8_lvt 2/1: gate y 1.55-2.55, VBC contact right of it; drain = node c
    b("poly", 0.195, 1.55, 4.78, 2.55)
    b("licon", 1.2, 1.31, 1.37, 1.48)
    b("licon", 3.5, 1.965, 3.67, 2.135)
    b("npc", 3.4, 1.865, 3.77, 2.235)
    b("li", 3.5, 1.875, 3.67, 2.225)
    b("m2", 0, 1.9, PX, 2.2)                             # VBC rail, under the gate stubs' metal 1
    # switches MO (SW, drain IOUT) and MD (SWB, drain VSS), lvt 0.42/0.35, channel along x:
    # [IOUT 0.5-0.79] [SW gate] [c 1.14-1.43] [SWB gate] [VSS 1.78-2.07], y 0.55-0.97
    b("diff", 0.5, 0.55, 2.07, 0.97)
    for x in (0.56, 1.2, 1.84):
        b("licon", x, 0.675, x + 0.17, 0.845)
    b("li", 1.2, 0.595, 1.37, 1.56)                      # c: switch pair to MC drain
    b("li", 0.30, 0.675, 0.81, 0.845)                    # IOUT drain, out to its track
    b("li", 0.30, 0.05, 0.47, 0.845)
    b("li", 1.76, 0.675, 2.27, 0.845)                    # VSS drain, out to its track
    b("li", 2.10, 0.05, 2.27, 0.845)
    for x in (0.79, 1.43):                               # gates, contacted 0.24 below the strip
        b("poly", x, 0.06, x + 0.35, 1.10)
        b("licon", x + 0.09, 0.14, x + 0.26, 0.31)
        b("li", x + 0.09, 0.05, x + 0.26, 0.39)
    b("npc", 0.78, 0.04, 1.79, 0.41)
    b("lvtn", 0, 0, PX, 3.0)
    if dummy:
        # every node and gate of the dummy to VDD on li (source = drain = gate: dropped by lvs)
        b("li", 1.2, 0.05, 1.37, 15.81)
        b("li", 0.30, 0.675, 2.27, 0.925)
        b("li", 0.88, 0.05, 1.69, 0.39)
        b("li", 0.245, 15.12, 1.37, 15.81)
        b("li", 1.2, 1.875, 3.67, 2.225)
    else:
        b("mcon", 0.245, 15.2, 0.415, 15.37)
        b("mcon", 3.5, 1.965, 3.67, 2.135)
        b("m1", 3.455, 1.86, 3.715, 2.24)
        d.sq("via", 3.585, 2.05, 0.15)
        for t in TRACK.values():                         # mcon on each tap, metal-1 stub start
            b("mcon", t - 0.085, 0.14, t + 0.085, 0.31)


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

    # Rows bottom to top: 0 (ring), pairs (1, 2) ... (15, 16) about channels 0..7, 17 (ring).
    # Odd rows are turned 180 degrees (VDD side down, switch side up), even rows upright.
    y, rows, chan_top = 0.0, [], []
    for r in range(n):
        rows.append((y, r % 2 == 1))
        y += H
        if r % 2 == 1 and r < n - 1:
            y += HC
            chan_top.append(y)
    top_y = y

    taps = {}                    # ("chan", channel, net) or ("row", row, net) -> [(x, y)]
    for r, (y0, turned) in enumerate(rows):
        for c in range(n):
            bit = place[c - 1, r - 1] if 1 <= r <= N and 1 <= c <= N else None
            x0 = c * PX
            t = (db.DCplxTrans(1, 180, False, x0 + PX, y0 + H) if turned
                 else db.DCplxTrans(1, 0, False, x0, y0))
            top.insert(db.DCellInstArray(unit[bit is None].cell_index(), t))
            if bit is None:
                continue
            if (c, r) == PROBE:          # one MSB unit's inner nodes, named as in the schematic
                for node, (u, v) in (("x", (1.285, 2.735)), ("c", (1.285, 1.2))):
                    p = t.trans(db.DPoint(u, v))
                    d.text("lilbl", f"{MSB}/{node}", p.x, p.y)
            ch = (r - 1) // 2
            for net, tx in TRACK.items():
                name = {"SW": f"SW{bit}", "SWB": f"SWB{bit}"}.get(net, net)
                x = x0 + PX - tx if turned else x0 + tx
                if name in CHAN:         # IOUT: a stub into the channel
                    yl = chan_top[ch] - CHAN[name]
                    if turned:
                        b("m1", x - 0.13, y0 + H - 0.37, x + 0.13, yl + 0.16)
                    else:
                        b("m1", x - 0.13, yl - 0.16, x + 0.13, y0 + 0.37)
                    key = ("chan", ch, name)
                else:                    # the dump or a gate: a stub up to its line over MS
                    if turned:
                        yl = y0 + H - GATE_Y_TURNED[name]
                        b("m1", x - 0.13, yl - 0.16, x + 0.13, y0 + H - 0.08)
                    else:
                        yl = y0 + GATE_Y[name]
                        b("m1", x - 0.13, y0 + 0.08, x + 0.13, yl + 0.16)
                    key = ("row", r, name)
                d.sq("via", x, yl, 0.15)
                taps.setdefault(key, []).append((x, yl))

    for r, (y0, turned) in enumerate(rows):     # the guards, as long as the row's lines
        xs = [x for key, pts in taps.items() if key[0] == "row" and key[1] == r for x, _ in pts]
        for i, gy in enumerate(GUARD_Y):
            if xs:
                taps[f"guard{i}", r, "VSS"] = [(max(xs), y0 + H - gy if turned else y0 + gy)]

    # Left: a metal-3 trunk a net, IOUT nearest the array and 2 um from the rest (its
    # capacitance); the metal-2 lines run out to them.
    trunk = {name: -3.2 - 0.8 * i for i, name in enumerate(BITS + ["VSS"])}
    trunk["IOUT"] = -1.2
    y_pin = -3.0
    for name, xt in trunk.items():
        ys = []
        for key, pts in taps.items():
            if key[2] != name:
                continue
            yl = pts[0][1]
            b("m2", xt - 0.185, yl - W_LINE / 2, max(x for x, _ in pts) + 0.2, yl + W_LINE / 2)
            d.sq("via2", xt, yl, 0.2)
            ys.append(yl)
        if name == "IOUT":       # IOUT's pin at its lowest line: no trunk below it
            b("m3", xt - 0.2, min(ys) - 0.3, xt + 0.2, max(ys) + 0.3)
            d.text("m3lbl", name, xt, min(ys))
        else:
            b("m3", xt - 0.2, y_pin - 0.3, xt + 0.2, max(ys) + 0.3)
            d.text("m3lbl", name, xt, y_pin)

    # Right: metal-2 collectors of VBC, VBP and VDD; each row's rails run out to them (VBC's on
    # metal 2, VBP's and VDD's on metal 1).
    coll = {"VBC": width + 1.0, "VBP": width + 1.8, "VDD": width + 2.6}
    for r, (y0, turned) in enumerate(rows):
        for name, (ya, yb) in (("VBC", (1.9, 2.2)), ("VBP", (15.135, 15.435)),
                               ("VDD", (H - 0.2, H + 0.2))):
            y1, y2 = (y0 + H - yb, y0 + H - ya) if turned else (y0 + ya, y0 + yb)
            xc = coll[name]
            if name == "VBC":
                b("m2", width, y1, xc, y2)
            else:
                b("m1", width, y1, xc + 0.25, y2)
                d.sq("via", xc, (y1 + y2) / 2, 0.15)
    for name, xc in coll.items():
        b("m2", xc - 0.15, y_pin - 0.3, xc + 0.15, top_y + 0.6)
        d.text("m2lbl", name, xc, y_pin)

    # More n-taps, so that no p-diffusion is 15 um or more from one (LU.3): a strip in each
    # channel below the IOUT line, and one outside each ring row; li, then metal 1 at the right.
    ntaps = [yt - CHAN["tap"] for yt in chan_top] + [-0.405, top_y + 0.405]
    for yt in ntaps:
        b("tap", 0, yt - 0.205, width, yt + 0.205)
        b("li", 0, yt - 0.165, width + 0.17, yt + 0.165)
        for k in range(int(width / 0.96)):
            d.sq("licon", 0.53 + 0.96 * k, yt, 0.17)
        d.sq("mcon", width + 0.085, yt, 0.17)
        b("m1", width - 0.05, yt - 0.15, coll["VDD"] + 0.25, yt + 0.15)
        d.sq("via", coll["VDD"], yt, 0.15)
    b("nsdm", 0 - 0.125, -0.735, width + 0.125, 0)
    b("nsdm", 0 - 0.125, top_y, width + 0.125, top_y + 0.735)
    for yt in ntaps[:-2]:                       # to the lower row's psdm, which it abuts
        b("nsdm", -0.125, yt - (HC - CHAN["tap"]), width + 0.125, yt + 0.33)

    # Substrate tie: a p-tap strip below the n-well, to the VSS trunk.
    yt = -1.605
    b("tap", 0, yt - 0.205, width, yt + 0.205)
    b("psdm", -0.125, yt - 0.33, width + 0.125, yt + 0.33)
    b("li", 0, yt - 0.165, width, yt + 0.165)
    for k in range(int(width / 0.48)):
        d.sq("licon", 0.29 + 0.48 * k, yt, 0.17)
    for k in range(int(width / 0.96)):
        d.sq("mcon", 0.53 + 0.96 * k, yt, 0.17)
    xv = trunk["VSS"]
    b("m1", xv - 0.2, yt - 0.2, width, yt + 0.2)
    d.sq("via", xv, yt, 0.15)
    b("m2", xv - 0.2, yt - 0.2, xv + 0.2, yt + 0.2)
    d.sq("via2", xv, yt, 0.2)

    b("nwell", -0.5, -0.9, width + 0.5, top_y + 0.9)
    b("bound", trunk["VSS"] - 0.5, y_pin - 0.5, coll["VDD"] + 0.5, top_y + 1.0)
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
