"""GAMLO's own SKY130 device drawing with klayout.db (no PCell library loads here).

Each function draws one device or one contact stack in um, on the 5 nm grid, with
the kit's rules taken with margin (min values in comments). Wires are plain
rectangles placed by the block scripts; there is no router here.
"""
import math

import klayout.db as db

L = {  # (layer, datatype)
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "lvtn": (125, 44),
    "m1lbl": (68, 5), "m2lbl": (69, 5), "m3lbl": (70, 5), "m4lbl": (71, 5),
    "prb": (235, 4),
}
GRID = 0.005


def g(v):
    """Snap to the 5 nm grid."""
    return round(v / GRID) * GRID


class Drawer:
    def __init__(self, layout, cell):
        self.ly = layout
        self.cell = cell
        self.idx = {k: layout.layer(*v) for k, v in L.items()}

    def rect(self, lay, x1, y1, x2, y2):
        x1, x2 = sorted((g(x1), g(x2)))
        y1, y2 = sorted((g(y1), g(y2)))
        self.cell.shapes(self.idx[lay]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, lay, text, x, y):
        self.cell.shapes(self.idx[lay + "lbl"]).insert(db.DText(text, g(x), g(y)))

    # ---------------------------------------------------------------- cuts
    def cuts(self, lay, x1, y1, x2, y2, size, space, margin):
        """Array of square cuts centred in a box, at least margin inside it."""
        n_x = max(1, int(math.floor((x2 - x1 - 2 * margin + space) / (size + space) + 1e-9)))
        n_y = max(1, int(math.floor((y2 - y1 - 2 * margin + space) / (size + space) + 1e-9)))
        wx = n_x * size + (n_x - 1) * space
        wy = n_y * size + (n_y - 1) * space
        x0 = g((x1 + x2 - wx) / 2)
        y0 = g((y1 + y2 - wy) / 2)
        for i in range(n_x):
            for j in range(n_y):
                xa = x0 + i * (size + space)
                ya = y0 + j * (size + space)
                self.rect(lay, xa, ya, xa + size, ya + size)
        return n_x * n_y

    def via12(self, x1, y1, x2, y2):
        """met1-met2 contact filling a box (both metals drawn as the box; >= 0.32 each side)."""
        self.rect("m1", x1, y1, x2, y2)
        self.rect("m2", x1, y1, x2, y2)
        self.cuts("via1", x1, y1, x2, y2, 0.15, 0.17, 0.085)  # via.4a/5a, m2.4/5: 0.085

    def via23(self, x1, y1, x2, y2):
        """met2-met3 contact (box >= 0.37 each side)."""
        self.rect("m2", x1, y1, x2, y2)
        self.rect("m3", x1, y1, x2, y2)
        self.cuts("via2", x1, y1, x2, y2, 0.2, 0.2, 0.085)  # via2.4/5, m3.4: 0.065/0.085

    def via34(self, x1, y1, x2, y2):
        """met3-met4 contact (box >= 0.38 each side)."""
        self.rect("m3", x1, y1, x2, y2)
        self.rect("m4", x1, y1, x2, y2)
        self.cuts("via3", x1, y1, x2, y2, 0.2, 0.2, 0.09)  # via3.4/5, m4.3

    def via14(self, x1, y1, x2, y2):
        """met1 up to met4 in one box (>= 0.38 each side)."""
        self.via12(x1, y1, x2, y2)
        self.via23(x1, y1, x2, y2)
        self.via34(x1, y1, x2, y2)

    def via13(self, x1, y1, x2, y2):
        self.via12(x1, y1, x2, y2)
        self.via23(x1, y1, x2, y2)

    def li_m1(self, x1, y1, x2, y2):
        """li-met1 contact (mcon 0.17, space 0.19; met1 0.06 around)."""
        self.rect("li", x1, y1, x2, y2)
        self.rect("m1", x1, y1, x2, y2)
        self.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)

    # ---------------------------------------------------------------- MOS
    def mos(self, x0, y0, kind, w, l, nf, gate="below", nwell=True):
        """Multi-finger MOS, fingers vertical, lower-left diffusion corner at (x0, y0).

        Source/drain columns are 0.29 wide (licon 0.17 + 0.06 to the gate each side),
        each covered by a li stripe and a met1 stripe (0.23 wide). Gates are joined by a
        poly bar below (or above) the diffusion, contacted on li and met1 along its length.
        Returns the column centres, the met1 stripe extent and the gate met1 bar box.
        """
        wf = g(w / nf)
        sd = 0.29
        pitch = sd + l
        xd2 = x0 + (nf + 1) * sd + nf * l
        self.rect("diff", x0, y0, xd2, y0 + wf)
        imp = "nsdm" if kind == "n" else "psdm"
        self.rect(imp, x0 - 0.125, y0 - 0.125, xd2 + 0.125, y0 + wf + 0.125)
        if kind == "p" and nwell:
            self.rect("nwell", x0 - 0.2, y0 - 0.2, xd2 + 0.2, y0 + wf + 0.2)
        cols = []
        # contacts per column
        n_l = max(1, int(math.floor((wf - 0.12 + 0.17) / 0.34 + 1e-9)))
        span_l = n_l * 0.17 + (n_l - 1) * 0.17
        yl0 = g(y0 + (wf - span_l) / 2)
        n_m = max(1, int(math.floor((wf - 0.1 + 0.19) / 0.36 + 1e-9)))
        span_m = n_m * 0.17 + (n_m - 1) * 0.19
        ym0 = g(y0 + (wf - span_m) / 2)
        for i in range(nf + 1):
            xc = g(x0 + i * pitch + sd / 2)
            cols.append(xc)
            for j in range(n_l):
                ya = yl0 + j * 0.34
                self.rect("licon", xc - 0.085, ya, xc + 0.085, ya + 0.17)
            for j in range(n_m):
                ya = ym0 + j * 0.36
                self.rect("mcon", xc - 0.085, ya, xc + 0.085, ya + 0.17)
            lb = min(yl0 - 0.08, ym0)
            lt = max(yl0 + span_l + 0.08, ym0 + span_m)
            if lt - lb < 0.4:
                lb, lt = (lb + lt) / 2 - 0.2, (lb + lt) / 2 + 0.2
            self.rect("li", xc - 0.085, lb, xc + 0.085, lt)
            mb = ym0 - 0.06
            mt = ym0 + span_m + 0.06
            if mt - mb < 0.4:
                mb, mt = (mb + mt) / 2 - 0.2, (mb + mt) / 2 + 0.2
            self.rect("m1", xc - 0.115, mb, xc + 0.115, mt)
        m1span = (g(mb), g(mt))
        # gates
        gx = []
        for i in range(nf):
            xa = x0 + sd + i * pitch
            gx.append((xa, xa + l))
        bx1 = min(gx[0][0], cols[0])  # bar wide enough for a licon even at nf=1
        bx2 = max(gx[-1][1], cols[-1])
        if gate == "below":
            ya, yb = y0 - 0.55, y0 - 0.2  # bar 0.2 from diff (poly.4: 0.075)
            for xa, xb in gx:
                self.rect("poly", xa, yb, xb, y0 + wf + 0.13)
        else:
            ya, yb = y0 + wf + 0.2, y0 + wf + 0.55
            for xa, xb in gx:
                self.rect("poly", xa, y0 - 0.13, xb, ya)
        self.rect("poly", bx1, ya, bx2, yb)
        # licons on the bar, one under each mcon pitch, at least 0.08 inside its ends
        nb = max(1, int(math.floor((bx2 - bx1 - 0.16 + 0.19) / 0.36 + 1e-9)))
        spanb = nb * 0.17 + (nb - 1) * 0.19
        xb0 = g((bx1 + bx2 - spanb) / 2)
        yc = g((ya + yb) / 2)
        # npc 0.01 around the bar and at least 0.1 around its licons (licon.15)
        self.rect("npc", min(bx1 - 0.01, xb0 - 0.1), ya - 0.01,
                  max(bx2 + 0.01, xb0 + spanb + 0.1), yb + 0.01)
        for i in range(nb):
            xa = xb0 + i * 0.36
            self.rect("licon", xa, yc - 0.085, xa + 0.17, yc + 0.085)
            self.rect("mcon", xa, yc - 0.085, xa + 0.17, yc + 0.085)
        self.rect("li", xb0 - 0.08, yc - 0.085, xb0 + spanb + 0.08, yc + 0.085)
        gbar = self.rect("m1", xb0 - 0.06, yc - 0.145, xb0 + spanb + 0.06, yc + 0.145)
        return {"cols": cols, "m1": m1span, "gbar": gbar, "diff": (x0, y0, xd2, y0 + wf),
                "gx": gx}

    # ---------------------------------------------------------------- taps
    def tap(self, x1, y1, x2, y2, kind):
        """Substrate (kind 'p') or well (kind 'n') tap with li and met1 over it."""
        self.rect("tap", x1, y1, x2, y2)
        imp = "psdm" if kind == "p" else "nsdm"
        self.rect(imp, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        if kind == "n":
            self.rect("nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
        self.cuts("licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
        self.rect("li", x1, y1, x2, y2)
        self.rect("m1", x1, y1, x2, y2)
        self.cuts("mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)

    # ---------------------------------------------------------------- poly resistor
    def res_hpo(self, xc, y0, lb, w=0.35):
        """sky130_fd_pr__res_high_po of width w (0.35 or 1.41), vertical, body of length lb
        from y0 upward.

        Returns the met1 boxes of the bottom and top terminals. The head geometry
        follows the kit's device (2.0 um contact slots, rpm 0.46 around the poly); a wider
        body gets as many 0.19 um slots across it as fit at 0.36 um pitch.
        """
        hw = w / 2
        yb, yt = y0, y0 + lb
        self.rect("poly", xc - hw, yb - 2.08, xc + hw, yt + 2.08)
        self.rect("polyres", xc - hw, yb, xc + hw, yt)
        self.rect("psdm", xc - hw - 0.11, yb - 2.19, xc + hw + 0.11, yt + 2.19)
        self.rect("rpm", xc - hw - 0.46, yb - 2.28, xc + hw + 0.46, yt + 2.28)
        self.rect("npc", xc - hw - 0.095, yb - 2.175, xc + hw + 0.095, yt + 2.175)
        ns = max(1, int(math.floor((w - 0.16 + 0.17) / 0.36 + 1e-9)))
        span = ns * 0.19 + (ns - 1) * 0.17
        xs = [g(xc - span / 2 + 0.095 + i * 0.36) for i in range(ns)]
        mhw = max(0.125, span / 2 + 0.02)
        terms = []
        for s, ye in ((-1, yb), (1, yt)):
            ya, yz = sorted((ye, ye + s * 2.0))
            for x in xs:
                self.rect("licon", x - 0.095, ya, x + 0.095, yz)
            la, lz = sorted((ye - s * 0.08, ye + s * 2.08))
            self.rect("li", xc - max(hw, span / 2 + 0.08), la, xc + max(hw, span / 2 + 0.08), lz)
            for x in xs:
                for j in range(6):
                    ym = ye + s * (0.01 + 0.36 * j) + (0 if s > 0 else -0.17)
                    self.rect("mcon", x - 0.085, ym, x + 0.085, ym + 0.17)
            ma, mz = sorted((ye - s * 0.055, ye + s * 2.05))
            terms.append(self.rect("m1", xc - mhw, ma, xc + mhw, mz))
        return terms

    # ---------------------------------------------------------------- MIM
    def mim(self, x1, y1, w, l):
        """sky130_fd_pr__cap_mim_m3_1 of w x l: capm and via3 array under a met4 top plate.

        The met3 bottom plate (>= 0.14 around capm) is drawn by the caller, so that units
        can share it. Returns the met4 top-plate box.
        """
        self.rect("capm", x1, y1, x1 + w, y1 + l)
        self.cuts("via3", x1, y1, x1 + w, y1 + l, 0.2, 0.2, 0.3)
        return self.rect("m4", x1 + 0.195, y1 + 0.195, x1 + w - 0.195, y1 + l - 0.195)
