"""GAMLO core pairs layout (netlist/gamlo_pairs.spice), drawn with klayout.db.

Run: $PYTHON_EXE layout/gamlo_pairs.py build/gds/gamlo_pairs.gds

Rows, bottom to top, each with its wiring channels (met2 tracks, one net a track):
  p-tap | ch GN1 GN2 | nfet pair D A B B A D | ch TP TAIL TN
  ch GP1 GP2 | pfet pair D A B B A D | ch TP VDD TN | n-tap
  p-tap, ch DAMP | damping low-Vt nfet D L R D (two mirrored halves) | ch TP TN
  ch VBN VBP | gate resistors RP1 RN1 RN2 RP2 | ch GN1 GP1 GN2 GP2
  coupling MIMs CN1 | CN2, above them CP1 | CP2 (TN top plates left, TP right)
A = MN1/MP1 (drain TP), B = MN2/MP2 (drain TN); D = dummies with every terminal on the
rail. Tracks meet met3 trunks, one a net, beside the device rows; TP and TN reach the MIM
top plates on met4. x = 0 is the axis of symmetry of the pairs.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_draw import Drawer  # noqa: E402

# ------------------------------------------------------------------ sizes (netlist)
# One edit here follows a re-size; the floorplan follows the sizes.
SIZES = {
    "mn": (96.0, 0.15, 24),     # MN1/MN2: W, L, nf (drawn as two halves, ABBA)
    "mp": (96.0, 0.15, 24),     # MP1/MP2
    "cn": 24.0,                 # CN1/CN2 MIM side (um, square)
    "cp": 24.0,                 # CP1/CP2
    "r_gate": 1.5,              # RN1/RN2/RP1/RP2 res_high_po_0p35 body length
    "dmp": (120.0, 0.15, 30),   # XDMP damping switch across TP/TN (two mirrored halves, low Vt)
}

PITCH = 0.8  # pitch of plain tracks and trunks (0.4 wide, 0.4 apart)
# wider tracks and trunks for the tank and supply currents (the coupling MIMs carry several
# mA at 2.4 GHz through TP/TN); plain nets are 0.4 um
WIDTH = {"TP": 1.2, "TN": 1.2, "TAIL": 1.2, "VDD": 0.8, "VSS": 0.8}


def hw(net):
    return WIDTH.get(net, 0.4) / 2
SEG_GAP = 0.7  # between a row's diffusions: implants 0.45 apart (nsdm.1/psdm.1: 0.38)


class Wiring:
    """Tracks (met2, horizontal) and trunks (met3, vertical) by net; the block's own plan."""

    def __init__(self, d):
        self.d = d
        self.tracks = []   # (net, y, [x ...])
        self.trunk_x = {}
        self.rails = []    # (net, y) of taps tied straight to a trunk

    def channel(self, y0, nets):
        """Tracks from y0 upward; returns {net: y} and the channel top."""
        ys = {}
        y = y0 + 0.1
        for n in nets:
            ys[n] = y + hw(n)
            self.tracks.append([n, y + hw(n), []])
            y += 2 * hw(n) + 0.4
        return ys, y + 0.1

    def tap_to(self, net, y, x):
        for t in self.tracks:
            if t[0] == net and abs(t[1] - y) < 1e-6:
                t[2].append(x)
                return
        raise KeyError((net, y))

    def drop(self, x, y_from, net, y):
        """met1 from a device terminal at y_from to the net's track at y, via1 there."""
        d = self.d
        h = hw(net)
        d.rect("m1", x - 0.115, min(y_from, y - h), x + 0.115, max(y_from, y + h))
        d.via12(x - 0.16, y - h, x + 0.16, y + h)
        self.tap_to(net, y, x)

    def finish(self):
        d = self.d
        spans = {}
        for net, y, xs in self.tracks:
            if not xs and net not in self.trunk_x:
                continue
            pts = list(xs)
            if net in self.trunk_x:
                pts.append(self.trunk_x[net])
            h = hw(net)
            d.rect("m2", min(pts) - h, y - h, max(pts) + h, y + h)
            if net in self.trunk_x:
                x = self.trunk_x[net]
                d.via23(x - h, y - h, x + h, y + h)
                lo, hi = spans.get(net, (y, y))
                spans[net] = (min(lo, y), max(hi, y))
        for net, y in self.rails:
            lo, hi = spans.get(net, (y, y))
            spans[net] = (min(lo, y), max(hi, y))
        return spans


def seg_width(nf, l):
    return (nf + 1) * 0.29 + nf * l


def rail(d, w, x1, x2, y, kind, net):
    """Tap strip with li and met1 from x1 to x2 at y (0.41 tall); returns its met1 box."""
    d.rect("tap", x1, y, x2, y + 0.41)
    d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    d.cuts("licon", x1, y, x2, y + 0.41, 0.17, 0.17, 0.12)
    d.rect("li", x1, y, x2, y + 0.41)
    d.cuts("mcon", x1, y, x2, y + 0.41, 0.17, 0.19, 0.06)
    # met1 out to the net's trunk, met3 via there
    xt = w.trunk_x[net]
    box = d.rect("m1", min(x1, xt - 0.2), y, max(x2, xt + 0.2), y + 0.41)
    d.via13(xt - hw(net), y - 0.0, xt + hw(net), y + 0.41)
    w.rails.append((net, y + 0.2))
    return box


def pair_row(d, w, y, kind, sizes, nets):
    """ABBA row with a dummy at each end. nets: drain A, drain B, source, gate A, gate B,
    rail. Gate bars below the diffusion, sources and drains up into the channel above.
    Returns the columns' top and bottom reach and the row's x extent."""
    wt, l, nf = sizes
    nh = nf // 2
    wseg = seg_width(nh, l)
    wd = seg_width(1, l)          # dummies: one finger at the row's own L
    gap = SEG_GAP
    order = ["D", "A", "B", "B", "A", "D"]
    widths = [wd if o == "D" else wseg for o in order]
    total = sum(widths) + gap * (len(order) - 1)
    x = -total / 2
    segs = []
    for o, sw in zip(order, widths):
        if o == "D":
            m = d.mos(x, y, kind, wt / nf, l, 1, gate="below", nwell=False)
        else:
            m = d.mos(x, y, kind, wt / 2, l, nh, gate="below", nwell=False)
        segs.append((o, m))
        x += sw + gap
    return segs, total


def build(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("gamlo_pairs")
    d = Drawer(ly, top)
    w = Wiring(d)

    wn, ln, nfn = SIZES["mn"]
    wp, lp, nfp = SIZES["mp"]
    half = max(seg_width(nfp // 2, lp) * 4 + seg_width(1, lp) * 2 + SEG_GAP * 5,
               seg_width(nfn // 2, ln) * 4 + seg_width(1, ln) * 2 + SEG_GAP * 5) / 2
    # trunks: '1' nets and the shared VSS/VBN on the left, '2' nets, VBP and VDD on the right
    left = ["TN", "GN1", "GP1", "VBN", "VSS"]
    right = ["TP", "GN2", "GP2", "VBP", "VDD"]
    xt0 = half + 1.5
    x_edge = 0.0
    for side, names in ((-1, left), (1, right)):
        x = xt0
        for n in names:
            w.trunk_x[n] = side * (x + hw(n))
            x += 2 * hw(n) + 0.4
        x_edge = max(x_edge, x - 0.4)

    # ---------------------------------------------------------------- row 1: nfet pair
    y = 0.0
    rail(d, w, -half, half, y, "p", "VSS")
    y_rail1 = y + 0.2
    chg, y = w.channel(y + 0.6, ["GN1", "GN2"])
    yrow = y + 0.8
    segs, _ = pair_row(d, w, yrow, "n", SIZES["mn"], None)
    wf = wn / nfn
    ytop = yrow + wf
    # TAIL between TP and TN; the dummies reach VSS on the p-tap rail below, so no VSS
    # track lies beside one of TP/TN only
    chs, y = w.channel(ytop + 0.3, ["TP", "TAIL", "TN"])
    for o, m in segs:
        cols = m["cols"]
        gbx = (m["gbar"][0] + m["gbar"][2]) / 2
        gby = m["gbar"][1]
        if o == "D":   # every terminal on VSS: both columns onto the gate bar, the outer
            for xc in cols:   # one on down to the p-tap rail
                d.rect("m1", xc - 0.115, m["gbar"][1], xc + 0.115, m["m1"][1] + 0.1)
            xo = cols[0] if cols[0] < 0 else cols[-1]
            d.rect("m1", xo - 0.115, y_rail1, xo + 0.115, m["gbar"][1] + 0.1)
            continue
        w.drop(gbx, gby, "GN1" if o == "A" else "GN2", chg["GN1" if o == "A" else "GN2"])
        for i, xc in enumerate(cols):
            net = "TAIL" if i % 2 == 0 else ("TP" if o == "A" else "TN")
            w.drop(xc, m["m1"][1], net, chs[net])
    # ---------------------------------------------------------------- row 2: pfet pair
    chg2, y = w.channel(y + 0.3, ["GP1", "GP2"])
    yrow2 = y + 0.8
    nw_lo = chg2["GP1"] - 0.6
    segs2, _ = pair_row(d, w, yrow2, "p", SIZES["mp"], None)
    wf2 = wp / nfp
    chs2, y = w.channel(yrow2 + wf2 + 0.3, ["TP", "VDD", "TN"])
    for o, m in segs2:
        cols = m["cols"]
        gbx = (m["gbar"][0] + m["gbar"][2]) / 2
        if o == "D":
            for xc in cols:
                d.rect("m1", xc - 0.115, m["gbar"][1], xc + 0.115, m["m1"][1] + 0.1)
            w.drop(cols[0], m["m1"][1], "VDD", chs2["VDD"])
            continue
        w.drop(gbx, m["gbar"][1], "GP1" if o == "A" else "GP2",
               chg2["GP1" if o == "A" else "GP2"])
        for i, xc in enumerate(cols):
            net = "VDD" if i % 2 == 0 else ("TP" if o == "A" else "TN")
            w.drop(xc, m["m1"][1], net, chs2[net])
    y += 0.3
    rail(d, w, -half, half, y, "n", "VDD")
    d.rect("nwell", -half - 0.6, nw_lo, half + 0.6, y + 0.41 + 0.4)
    y += 0.41 + 0.4 + 1.0

    # ---------------------------------------------------------------- row 3: damping switch
    # XDMP (W, L, nf) drawn as two halves of nf/2 mirrored about x = 0, a dummy at each
    # end: the left half's columns run TP TN TP ..., the right half's the mirror image, so
    # TP and TN each own half the columns and the same wiring on either side.
    rail(d, w, -half, half, y, "p", "VSS")
    y_rail3 = y + 0.2
    chd, y = w.channel(y + 0.6, ["DAMP"])
    yd = y + 0.8
    wdm, ldm, nfdm = SIZES["dmp"]
    nhd = nfdm // 2
    wfd = wdm / nfdm
    order = ["D", "L", "R", "D"]
    widths = [seg_width(1, ldm) if o == "D" else seg_width(nhd, ldm) for o in order]
    x = -(sum(widths) + SEG_GAP * (len(order) - 1)) / 2
    # low-Vt implant over the whole row, dummies included (nfet_01v8_lvt: the switch's
    # source sits at VDD/2, and the standard device had too little overdrive there)
    d.rect("lvtn", x - 0.3, yd - 0.3, -x + 0.3, yd + wfd + 0.3)
    dsegs = []
    for o, sw in zip(order, widths):
        if o == "D":
            m = d.mos(x, yd, "n", wfd, ldm, 1, gate="below")
        else:
            m = d.mos(x, yd, "n", wdm / 2, ldm, nhd, gate="below")
        dsegs.append((o, m))
        x += sw + SEG_GAP
    chd2, y = w.channel(yd + wfd + 0.3, ["TP", "TN"])
    for o, m in dsegs:
        cols = m["cols"]
        if o == "D":   # as in the nfet pair: onto the gate bar, the outer column to the rail
            for xc in cols:
                d.rect("m1", xc - 0.115, m["gbar"][1], xc + 0.115, m["m1"][1] + 0.1)
            xo = cols[0] if cols[0] < 0 else cols[-1]
            d.rect("m1", xo - 0.115, y_rail3, xo + 0.115, m["gbar"][1] + 0.1)
            continue
        gbx = (m["gbar"][0] + m["gbar"][2]) / 2
        w.drop(gbx, m["gbar"][1], "DAMP", chd["DAMP"])
        for i, xc in enumerate(cols):
            first = "TP" if o == "L" else "TN"
            other = "TN" if o == "L" else "TP"
            w.drop(xc, m["m1"][1], first if i % 2 == 0 else other, chd2[first if i % 2 == 0 else other])
    y += 1.0

    # ---------------------------------------------------------------- row 4: gate resistors
    chr1, y = w.channel(y, ["VBN", "VBP"])
    lr = SIZES["r_gate"]
    yr0 = y + 2.4
    rx = {"RP1": -3.75, "RN1": -1.25, "RN2": 1.25, "RP2": 3.75}
    rnets = {"RP1": ("VBP", "GP1"), "RN1": ("VBN", "GN1"), "RN2": ("VBN", "GN2"),
             "RP2": ("VBP", "GP2")}
    tops = {}
    for r, xc in rx.items():
        tb, tt = d.res_hpo(xc, yr0, lr)
        w.drop(xc, tb[1], rnets[r][0], chr1[rnets[r][0]])
        tops[r] = tt
    chr2, y = w.channel(yr0 + lr + 2.4, ["GN1", "GP1", "GN2", "GP2"])
    for r, xc in rx.items():
        w.drop(xc, tops[r][3], rnets[r][1], chr2[rnets[r][1]])

    # ---------------------------------------------------------------- row 5: coupling MIMs
    # 2 x 2: CN1 | CN2 below, CP1 | CP2 above (TN top plates left, TP right). The CN
    # plates' tabs drop from their inner ends; the CP row sits 2.2 um nearer the axis so
    # that its tabs drop straight down between CN1 and CN2, 1.4 um clear of their capm.
    cn, cp = SIZES["cn"], SIZES["cp"]
    ym = y + 1.6   # plates (capm - 0.2) >= 1.2 above the trunks' ends
    x_cp = 1.0                # inner capm edge of the CP row
    x_cn = x_cp + 2.2         # inner capm edge of the CN row: 1.4 from the CP tabs (capm.11: 1.34)
    ym2 = ym + cn + 2.0       # CP row: capm 2.0 above the CN row (m3 plates 1.6 apart)
    caps = [("CN1", -1, x_cn, cn, "GN1", "TN", ym), ("CN2", 1, x_cn, cn, "GN2", "TP", ym),
            ("CP1", -1, x_cp, cp, "GP1", "TN", ym2), ("CP2", 1, x_cp, cp, "GP2", "TP", ym2)]
    m4 = {}
    for name, s, xin, sz, bot, topnet, yc in caps:
        xa = s * xin if s > 0 else -(xin + sz)
        box = d.mim(xa, yc, sz, sz)
        m4.setdefault(topnet, []).append(box)
        # bottom plate with a tab down to its track in the channel below the MIMs
        d.rect("m3", xa - 0.2, yc - 0.2, xa + sz + 0.2, yc + sz + 0.2)
        tx = s * (xin + 1.0) if name.startswith("CN") else s * (xin + 0.5)
        ty = chr2[bot]
        d.rect("m3", tx - 0.3, ty - 0.3, tx + 0.3, yc)
        d.via23(tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
        w.tap_to(bot, ty, tx)
    # TN / TP: join each side's two top plates on met4 across the row gap, reach the trunk
    for net in ("TN", "TP"):
        lo_b, hi_b = m4[net]
        d.rect("m4", max(lo_b[0], hi_b[0]), lo_b[3] - 1.0, min(lo_b[2], hi_b[2]), hi_b[1] + 1.0)
        xt = w.trunk_x[net]
        d.rect("m4", xt - hw(net), chs[net] - hw(net), xt + hw(net), ym + 1.0)
    spans = w.finish()
    y_trunk_top = ym - 0.2 - 1.2 - 0.05
    for net, x in w.trunk_x.items():
        lo, hi = spans.get(net, (None, None))
        if lo is None:
            continue
        if net in ("TP", "TN"):
            hi = y_trunk_top
            d.via34(x - hw(net), hi - 1.2, x + hw(net), hi)
            d.rect("m4", x - hw(net), lo - hw(net), x + hw(net), ym + 1.0)
        if hi - lo < 0.6:   # a trunk with one track: 1.0 um long (m3.6 area 0.24)
            hi = lo + 0.6
        d.rect("m3", x - hw(net), lo - hw(net), x + hw(net),
               hi + hw(net) if net not in ("TP", "TN") else hi)
    # ---------------------------------------------------------------- labels
    for net in ("TP", "TN"):
        xs_ = [b for b in m4[net]]
        b = xs_[0]
        d.label("m4", net, (b[0] + b[2]) / 2, (b[1] + b[3]) / 2)
    for net in ("VBN", "VBP", "VDD", "VSS"):
        x = w.trunk_x[net]
        lo, hi = spans[net]
        d.label("m3", net, x, (lo + hi) / 2)
    d.label("m2", "TAIL", 0.0, chs["TAIL"])
    d.label("m2", "DAMP", 0.0, chd["DAMP"])

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("gamlo_pairs: %.2f x %.2f um = %.0f um2 -> %s" % (bb.width(), bb.height(),
                                                            bb.width() * bb.height(), out))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gamlo_pairs.gds")
