"""GAMLO coarse bank layout (netlist/gamlo_coarse.spice), drawn with klayout.db.

Run: $PYTHON_EXE layout/gamlo_coarse.py build/gds/gamlo_coarse.gds

Floorplan (x = 0 is the tank's axis of symmetry; TP side left, TN side right):
  top     bit 3 (8 rows), bit 2 (4), bit 1 (2), bit 0 (1): one row = TP MIM unit |
          nfet switch unit | TN MIM unit; a bit's MIMs share one met3 bottom plate per side.
          TP and TN are met4 columns over the MIM top plates.
  sides   bias resistors RA (left) and RB (right), mirrored, beside the bank; beside each,
          a met3 line from the bit's plate tab down to its rail tie.
  bottom  the 8 inverters, each bit's pull-downs D (pa, pb to VSS) under its I inverter,
          the pa|pb, hn and gn lines (met2), the rail ties under the resistor columns (nfet
          T over pfet U in an n-well on the rail; a to TP left, b to TN right, the rails'
          met4 brought down over them), a p-tap strip, the hn capacitors K, CC inputs on
          met3 at the bottom edge.
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sky130_draw import Drawer  # noqa: E402

# ------------------------------------------------------------------ sizes (netlist)
SIZES = {
    "mim_unit": 8.4,                 # um square, every bit: 1, 2, 4, 8 units a side
    "sw": (40.0, 0.15, 8),           # switch W, L, nf per unit
    "inv_n": (0.5, 0.15), "inv_p": (1.0, 0.15),
    "r_bias": 60.0,                  # res_high_po_0p35 body length
    "pd": (0.5, 0.15), "tie": (1.0, 0.15), "ptie": (1.0, 0.35), "kcap": (4.0, 3.0),
}
NBITS = 4

# ------------------------------------------------------------------ floorplan
ROW = 9.6                  # row pitch: MIM 8.4 + 1.2 (capm space >= 0.84)
GROUP_GAP = 1.6            # plate-to-plate >= 1.2 (capm.2b)
PLATE_IN = 3.4             # inner edge of the met3 bottom plates (|x|)
CAPM_IN = 4.6              # inner edge of capm
G_X = [-1.2, -0.4, 0.4, 1.2]          # gn met3 lines (>= 1.2 from the plates)
R_X = [15.3 + 2.4 * i for i in range(NBITS)]  # bias resistor columns and a/b met2 lines
Y_BANK = 16.0             # plates 1.4 above the gn jogs (capm.2b_a: 1.2)
Y_TRK = [3.8 - 0.6 * i for i in range(3 * NBITS)]   # met2 lines, 0.4 wide
Y_PN = [Y_TRK[3 * b] for b in range(NBITS)]          # pa (left half) | pb (right half)
Y_HN = [Y_TRK[3 * b + 1] for b in range(NBITS)]      # hn, full width
Y_GN = [Y_TRK[3 * b + 2] for b in range(NBITS)]      # gn, full width
YD = 4.6                   # pull-downs, under the inverters
YT = -4.8                  # nfet rail ties
YU = -6.4                  # pfet rail ties, in an n-well on TP (left) or TN (right)
Y_NTAP = (-7.7, -7.4)      # the n-wells' taps
Y_STRIP = (-8.8, -8.39)    # p-tap strip (VSS)
YK = -13.3                 # hn capacitors
Y_BOT = -14.1              # bottom edge (CC labels)
# rail ties under each bit's resistor column: the drain's via at x = -R_X (left), +R_X
T_LEFT = [-x - 0.88 for x in R_X]
T_RIGHT = [x - 0.88 for x in R_X]
K_X = [-8.0, -3.9, 0.2, 4.3]
K_R = 2.5                  # K's met3 riser, from its x0
R_Y0 = 14.0                # resistor bodies, beside the bank, from here up
YN = 7.0                   # inverter nfets
INV_X = [-7.0, -3.0, 1.0, 5.0]  # I inverter of each bit; J at +2
JOG_Y = [14.0, 12.5, 12.5, 14.0]
TAP_X = 13.45             # bank p-tap strips (|x|), outside the plates, 11.5 um from the switches


def inverter(d, xc, yn):
    """One inverter, nfet W 0.5 and pfet W 1 (L 0.15), one vertical gate.

    Returns the boxes: gate pad (met1), drain column x, source stubs reach.
    """
    wn, l = SIZES["inv_n"]
    wp, _ = SIZES["inv_p"]
    yp = yn + 1.15  # poly licon 0.265 from the p-diffusion (licon.9 + psdm.5a: 0.235)
    ym = yn + 0.8
    xd1, xd2 = xc - 0.075 - 0.29, xc + 0.075 + 0.29
    d.rect("diff", xd1, yn, xd2, yn + wn)
    d.rect("nsdm", xd1 - 0.125, yn - 0.125, xd2 + 0.125, yn + wn + 0.125)
    d.rect("diff", xd1, yp, xd2, yp + wp)
    d.rect("psdm", xd1 - 0.125, yp - 0.125, xd2 + 0.125, yp + wp + 0.125)
    d.rect("poly", xc - l / 2, yn - 0.13, xc + l / 2, yp + wp + 0.13)
    # gate head on the left, between the diffusions
    d.rect("poly", xc - 0.63, ym - 0.165, xc + l / 2, ym + 0.165)
    d.rect("npc", xc - 0.65, ym - 0.185, xc - 0.28, ym + 0.185)
    d.rect("licon", xc - 0.55, ym - 0.085, xc - 0.38, ym + 0.085)
    d.rect("li", xc - 0.63, ym - 0.085, xc - 0.30, ym + 0.085)
    d.rect("mcon", xc - 0.55, ym - 0.085, xc - 0.38, ym + 0.085)
    gate = d.rect("m1", xc - 0.61, ym - 0.16, xc - 0.31, ym + 0.16)
    cols = (xc - 0.22, xc + 0.22)
    for y0, w in ((yn, wn), (yp, wp)):
        n = max(1, int((w - 0.12 + 0.17) / 0.34 + 1e-9))
        span = n * 0.34 - 0.17
        ya = y0 + (w - span) / 2
        for x in cols:
            for j in range(n):
                d.rect("licon", x - 0.085, ya + 0.34 * j, x + 0.085, ya + 0.34 * j + 0.17)
            d.rect("li", x - 0.085, min(ya - 0.08, y0 + w / 2 - 0.2), x + 0.085,
                   max(ya + span + 0.08, y0 + w / 2 + 0.2))
        nm = max(1, int((w - 0.4 + 0.19) / 0.36 + 1e-9))
        spm = nm * 0.36 - 0.19
        ym0 = y0 + (w - spm) / 2
        for x in cols:
            for j in range(nm):
                d.rect("mcon", x - 0.085, ym0 + 0.36 * j, x + 0.085, ym0 + 0.36 * j + 0.17)
    # drain: one met1 column from the nfet to the pfet
    d.rect("m1", cols[1] - 0.115, yn + 0.05, cols[1] + 0.115, yp + wp - 0.05)
    return {"gate": gate, "src": cols[0], "drn": cols[1], "ym": ym, "yp": yp}


def build(out):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("gamlo_coarse")
    d = Drawer(ly, top)
    u = SIZES["mim_unit"]
    w_sw, l_sw, nf_sw = SIZES["sw"]

    # ---------------------------------------------------------------- bank
    y = Y_BANK
    groups = []
    for b in range(NBITS):
        n = 2 ** b
        y_lo = y
        for r in range(n):
            yr = y + r * ROW
            for s in (-1, 1):  # left TP/a, right TN/b
                x_c = s * CAPM_IN
                d.mim(min(x_c, x_c + s * u), yr, u, u)
            # switch: the 9 columns alternate a/b; a takes the 5 outer-and-even columns
            # in even rows and the 4 odd ones in odd rows, so a and b see the same
            # column wiring over a bit of two or more units
            yd = yr + 1.7
            m = d.mos(-((nf_sw + 1) * 0.29 + nf_sw * l_sw) / 2, yd, "n", w_sw, l_sw, nf_sw,
                      gate="below")
            dx1, dy1, dx2, dy2 = m["diff"]
            d.rect("lvtn", dx1 - 0.3, dy1 - 0.3, dx2 + 0.3, dy2 + 0.3)   # low-Vt switch
            wf = w_sw / nf_sw
            cols = m["cols"]
            a_par = r % 2
            a_cols = [xc for i, xc in enumerate(cols) if i % 2 == a_par]
            b_cols = [xc for i, xc in enumerate(cols) if i % 2 != a_par]
            for xc in a_cols:
                d.via12(xc - 0.16, yd + wf - 0.6, xc + 0.16, yd + wf - 0.1)
            for xc in b_cols:
                d.via12(xc - 0.16, yd + 0.1, xc + 0.16, yd + 0.6)
            d.rect("m2", -PLATE_IN - 0.8, yd + wf - 0.6, max(a_cols) + 0.16, yd + wf - 0.1)
            d.via23(-PLATE_IN - 0.8, yd + wf - 0.6, -PLATE_IN, yd + wf - 0.1)
            d.rect("m2", min(b_cols) - 0.16, yd + 0.1, PLATE_IN + 0.8, yd + 0.6)
            d.via23(PLATE_IN, yd + 0.1, PLATE_IN + 0.8, yd + 0.6)
            # gate to the bit's gn line
            gy = (m["gbar"][1] + m["gbar"][3]) / 2
            d.via13(G_X[b] - 0.2, gy - 0.2, G_X[b] + 0.2, gy + 0.2)
        y_hi = y + (n - 1) * ROW + u
        # bottom plates, with a tab out to the bit's a/b met2 line
        for s in (-1, 1):
            xo = s * (CAPM_IN + u + 0.2)
            d.rect("m3", s * PLATE_IN, y_lo - 0.2, xo, y_hi + 0.2)
            xl = s * R_X[b]
            d.rect("m3", xo, y_lo - 0.2, xl + s * 0.3, y_lo + 1.0)
            d.via23(xl - 0.3, y_lo - 0.2 + 0.3, xl + 0.3, y_lo + 0.9)
            d.rect("m2", xl - 0.2, R_Y0 + SIZES["r_bias"] + 1.0, xl + 0.2, y_lo + 0.9)
            # plate down to its rail tie (met3 over the resistor column)
            d.rect("m3", xl - 0.2, YT + 0.05, xl + 0.2, y_lo + 0.5)
        groups.append((y_lo, y_hi))
        y = y_hi + 0.4 + GROUP_GAP
    y_top = groups[-1][1]
    # p-taps beside the bank (LU.2: every switch within 15 um of a tap), down to VSS
    for s in (-1, 1):
        xa, xb = s * TAP_X, s * (TAP_X + 0.41)
        d.rect("tap", xa, Y_BANK - 0.2, xb, y_top)
        d.rect("psdm", min(xa, xb) - 0.125, Y_BANK - 0.325, max(xa, xb) + 0.125, y_top + 0.125)
        d.rect("li", xa, Y_BANK - 0.2, xb, y_top)
        d.cuts("licon", min(xa, xb), Y_BANK - 0.2, max(xa, xb), y_top, 0.17, 0.17, 0.12)
        d.rect("m1", xa, Y_BANK - 0.2, xb, Y_BANK + 0.6)
        d.cuts("mcon", min(xa, xb), Y_BANK - 0.2, max(xa, xb), Y_BANK + 0.6, 0.17, 0.19, 0.06)
        xm = s * (TAP_X + 0.205)
        d.rect("m1", xm - 0.15, Y_STRIP[0], xm + 0.15, Y_BANK + 0.6)
        x_rail = (INV_X[0] - 1.6) if s < 0 else INV_X[-1] + 3.0
        d.rect("m1", x_rail - s * 0.4, YN - 1.0, xm, YN - 0.59)
        if s > 0:  # the left end already has the VSS label's contacts
            d.cuts("mcon", x_rail - 0.4, YN - 1.0, x_rail, YN - 0.59, 0.17, 0.19, 0.06)
    # gn lines, from the top of each bit's rows down to its jog
    for b in range(NBITS):
        y_g = groups[b][1] - u + 1.6
        d.rect("m3", G_X[b] - 0.2, JOG_Y[b] - 0.2, G_X[b] + 0.2, y_g)
    # TP / TN met4 columns over the top plates
    for s, name in ((-1, "TP"), (1, "TN")):
        xa, xb = s * (CAPM_IN + 0.195), s * (CAPM_IN + u - 0.195)
        d.rect("m4", xa, Y_NTAP[0] - 0.3, xb, y_top - 0.195)  # down over the drivers to the ties
        d.label("m4", name, (xa + xb) / 2, Y_BANK + 4.2)

    # ---------------------------------------------------------------- drivers
    lb = SIZES["r_bias"]
    for b in range(NBITS):
        for s in (-1, 1):
            xr = s * R_X[b]
            t_bot, t_top = d.res_hpo(xr, R_Y0, lb)
            d.via12(xr - 0.2, t_top[3] - 1.2, xr + 0.2, t_top[3])  # to the a/b line
            d.rect("m2", xr - 0.2, t_top[3] - 1.2, xr + 0.2, R_Y0 + lb + 1.0)
            d.rect("m1", xr - 0.125, Y_PN[b] - 0.2, xr + 0.125, t_bot[3])
            d.via12(xr - 0.2, Y_PN[b] - 0.2, xr + 0.2, Y_PN[b] + 0.2)
        xsplit = INV_X[b] + 0.715   # between the two pull-downs' drains (gn crosses here)
        d.rect("m2", -R_X[b] - 0.2, Y_PN[b] - 0.2, xsplit - 0.13, Y_PN[b] + 0.2)
        d.rect("m2", xsplit + 0.13, Y_PN[b] - 0.2, R_X[b] + 0.2, Y_PN[b] + 0.2)
    # inverter row
    x_lo, x_hi = INV_X[0] - 1.6, INV_X[-1] + 2.0 + 1.0
    y_vss = (YN - 1.0, YN - 0.59)
    y_vdd = (YN + 2.7, YN + 3.11)
    for (ya, yb), k in ((y_vss, "p"), (y_vdd, "n")):
        d.rect("tap", x_lo, ya, x_hi, yb)
        d.rect("psdm" if k == "p" else "nsdm", x_lo - 0.125, ya - 0.125, x_hi + 0.125, yb + 0.125)
        d.rect("li", x_lo, ya, x_hi, yb)
        d.cuts("licon", x_lo, ya, x_hi, yb, 0.17, 0.17, 0.12)
    d.rect("nwell", x_lo - 0.3, YN + 0.9, x_hi + 0.3, y_vdd[1] + 0.3)
    for b in range(NBITS):
        xi, xj = INV_X[b], INV_X[b] + 2.0
        ii = inverter(d, xi, YN)
        jj = inverter(d, xj, YN)
        for inv in (ii, jj):
            xs = inv["src"]
            # sources to the rails: met1 stub with an mcon onto the tap's li
            d.rect("m1", xs - 0.115, y_vss[0], xs + 0.115, YN + 0.45)
            d.cuts("mcon", xs - 0.115, y_vss[0], xs + 0.115, y_vss[1], 0.17, 0.19, 0.03)
            d.rect("m1", xs - 0.115, inv["yp"] + 0.175, xs + 0.115, y_vdd[1])
            d.cuts("mcon", xs - 0.115, y_vdd[0], xs + 0.115, y_vdd[1], 0.17, 0.19, 0.03)
        ym = ii["ym"]
        # gn: I drain to J gate on met1, and up to the bit's met3 line
        d.rect("m1", ii["drn"] - 0.115, ym - 0.16, jj["gate"][0] + 0.05, ym + 0.16)
        xv = xi + 0.9
        d.via13(xv - 0.2, ym - 0.2, xv + 0.2, ym + 0.2)
        d.rect("m3", xv - 0.2, ym - 0.2, xv + 0.2, JOG_Y[b] + 0.2)
        d.rect("m3", min(xv, G_X[b]) - 0.2, JOG_Y[b] - 0.2, max(xv, G_X[b]) + 0.2, JOG_Y[b] + 0.2)
        # hn: J drain down to the bit's hn line
        xd = jj["drn"]
        d.rect("m1", xd - 0.115, Y_HN[b] - 0.2, xd + 0.115, YN + 0.3)
        d.via12(xd - 0.2, Y_HN[b] - 0.2, xd + 0.2, Y_HN[b] + 0.2)
        hn_x = [xd]
        # pull-downs D: a (left) and b (right) under I, gates joined on met1 to I's drain
        wd, ld = SIZES["pd"]
        da = d.mos(xi - 0.4, YD, "n", wd, ld, 1, gate="above")
        db_ = d.mos(xi + 1.05, YD, "n", wd, ld, 1, gate="above")
        d.rect("nsdm", xi - 0.525, YD - 0.125, xi + 1.955, YD + wd + 0.125)
        d.rect("m1", da["gbar"][0], da["gbar"][1], db_["gbar"][2], da["gbar"][3])
        d.rect("m1", ii["drn"] - 0.115, da["gbar"][1], ii["drn"] + 0.115, YN + 0.3)
        # gn down between the pull-downs to the bit's gn line
        xgn = INV_X[b] + 0.715
        d.rect("m1", xgn - 0.115, Y_GN[b] - 0.2, xgn + 0.115, da["gbar"][3])
        d.via12(xgn - 0.2, Y_GN[b] - 0.2, xgn + 0.2, Y_GN[b] + 0.2)
        gn_x = [xgn]
        m1a, m1b = da["m1"]
        # sources: jog outward, up to the VSS rail (joins the inverters' source stubs)
        xsa, xda = da["cols"]
        xdb, xsb = db_["cols"]
        d.rect("m1", xi - 0.55, m1a, xsa + 0.115, m1b)
        d.rect("m1", xi - 0.55, m1a, xi - 0.32, y_vss[1])
        d.rect("m1", xsb - 0.115, m1a, xi + 1.94, m1b)
        d.rect("m1", xi + 1.71, m1a, xi + 1.94, y_vss[1])
        # drains down to pa (left half) and pb (right half)
        for xc in (xda, xdb):
            d.rect("m1", xc - 0.115, Y_PN[b] - 0.2, xc + 0.115, m1b)
            d.via12(xc - 0.2, Y_PN[b] - 0.2, xc + 0.2, Y_PN[b] + 0.2)
        # rail ties T: plate a to TP (left), b to TN (right)
        wt, lt = SIZES["tie"]
        for x0 in (T_LEFT[b], T_RIGHT[b]):
            t = d.mos(x0, YT, "n", wt, lt, 1, gate="above")
            xs_t, xd_t = t["cols"]
            ta, tb = t["m1"]
            # source pad 0.5 square (met3 area), its right edge on the source column
            d.via14(xs_t - 0.385, YT + wt / 2 - 0.25, xs_t + 0.115, YT + wt / 2 + 0.25)
            # drain: jog right, up to the plate's met3 line
            xr_t = x0 + 0.965
            d.rect("m1", xd_t - 0.115, ta, xr_t + 0.115, ta + 0.3)
            d.via13(x0 + 0.68, ta - 0.05, x0 + 1.08, ta + 0.35)
            # gate: up to the hn line
            xg_t = x0 + 0.365
            d.rect("m1", xg_t - 0.115, t["gbar"][1], xg_t + 0.115, Y_HN[b] + 0.2)
            d.via12(xg_t - 0.2, Y_HN[b] - 0.2, xg_t + 0.2, Y_HN[b] + 0.2)
            hn_x.append(xg_t)
            # pfet tie U under it: source pad to TP/TN, drain to T's drain, gate bar
            # below, out right and up on met1 to the gn line
            wu, lu = SIZES["ptie"]
            u = d.mos(x0, YU, "p", wu, lu, 1, gate="below", nwell=False)
            xs_u, xd_u = u["cols"]
            ua, ub = u["m1"]
            d.via14(xs_u - 0.385, YU + wu / 2 - 0.25, xs_u + 0.115, YU + wu / 2 + 0.25)
            d.rect("m1", xd_u - 0.115, ua, xr_t + 0.115, ua + 0.3)
            d.rect("m1", xr_t - 0.115, ua, xr_t + 0.115, ta + 0.3)
            gu = u["gbar"]
            yg = (gu[1] + gu[3]) / 2
            d.rect("m1", gu[0], gu[1], x0 + 1.58, gu[3])
            d.rect("m1", x0 + 1.35, gu[1], x0 + 1.58, Y_GN[b] + 0.2)
            d.via12(x0 + 1.265, Y_GN[b] - 0.2, x0 + 1.665, Y_GN[b] + 0.2)
            gn_x.append(x0 + 1.465)
            # n-well tap to TP/TN
            d.via14(xs_u - 0.25, Y_NTAP[0] - 0.1, xs_u + 0.25, Y_NTAP[1] + 0.1)
        # hn capacitor K: gate bar below, met3 up to the hn line; source and drain to VSS
        wk, lk = SIZES["kcap"]
        k = d.mos(K_X[b], YK, "n", wk, lk, 1, gate="below")
        for xc in k["cols"]:
            d.rect("m1", xc - 0.115, k["m1"][0], xc + 0.115, Y_STRIP[1])
        xk = K_X[b] + K_R
        gb = k["gbar"]
        d.via13(xk - 0.2, (gb[1] + gb[3]) / 2 - 0.2, xk + 0.2, (gb[1] + gb[3]) / 2 + 0.2)
        d.rect("m3", xk - 0.2, (gb[1] + gb[3]) / 2 - 0.2, xk + 0.2, Y_HN[b] + 0.2)
        d.via23(xk - 0.2, Y_HN[b] - 0.2, xk + 0.2, Y_HN[b] + 0.2)
        hn_x.append(xk)
        d.rect("m2", min(hn_x) - 0.2, Y_HN[b] - 0.2, max(hn_x) + 0.2, Y_HN[b] + 0.2)
        d.rect("m2", min(gn_x) - 0.2, Y_GN[b] - 0.2, max(gn_x) + 0.2, Y_GN[b] + 0.2)
        # CC input: I gate pad to a met3 line down to the bottom edge
        gx1, gy1, gx2, gy2 = ii["gate"]
        d.rect("m1", xi - 1.05, gy1, gx2, gy2)
        d.via13(xi - 1.05, ym - 0.2, xi - 0.65, ym + 0.2)
        d.rect("m3", xi - 1.05, Y_BOT, xi - 0.65, ym + 0.2)
        d.label("m3", "CC%d" % b, xi - 0.85, Y_BOT + 0.3)
    # p-tap strip under the ties, over the hn capacitors (VSS through the bank's tap
    # columns); one lvtn and one nsdm over the ties of a side, one nsdm over the K row
    xst = R_X[-1] + 1.5
    d.rect("tap", -xst, Y_STRIP[0], xst, Y_STRIP[1])
    d.rect("psdm", -xst - 0.125, Y_STRIP[0] - 0.125, xst + 0.125, Y_STRIP[1] + 0.125)
    d.rect("li", -xst, Y_STRIP[0], xst, Y_STRIP[1])
    d.cuts("licon", -xst, Y_STRIP[0], xst, Y_STRIP[1], 0.17, 0.17, 0.12)
    d.rect("m1", -xst, Y_STRIP[0], xst, Y_STRIP[1])
    d.cuts("mcon", -xst, Y_STRIP[0], xst, Y_STRIP[1], 0.17, 0.19, 0.06)
    wt = SIZES["tie"][0]
    wu, lu = SIZES["ptie"]
    xu = 2 * 0.29 + lu
    for xs, sgn in ((sorted(T_LEFT), -1), (sorted(T_RIGHT), 1)):
        # the rail's met4 over the ties' source and well-tap pads
        xm4 = (-CAPM_IN - 0.195) if sgn < 0 else (CAPM_IN + 0.195)
        d.rect("m4", xm4, Y_NTAP[0] - 0.3, xs[0] - 0.5 if sgn < 0 else xs[-1] + xu + 0.5,
               YT + wt + 0.3)
        d.rect("lvtn", xs[0] - 0.3, YT - 0.3, xs[-1] + 0.73 + 0.3, YT + wt + 0.3)
        d.rect("nsdm", xs[0] - 0.125, YT - 0.125, xs[-1] + 0.73 + 0.125, YT + wt + 0.125)
        # pfet ties: one n-well a side (the rail), low-Vt, tap strip under the gate bars
        d.rect("lvtn", xs[0] - 0.3, YU - 0.3, xs[-1] + xu + 0.3, YU + wu + 0.3)
        d.rect("psdm", xs[0] - 0.125, YU - 0.125, xs[-1] + xu + 0.125, YU + wu + 0.125)
        d.rect("tap", xs[0] - 0.3, Y_NTAP[0], xs[-1] + xu + 0.3, Y_NTAP[1])
        d.rect("nsdm", xs[0] - 0.425, Y_NTAP[0] - 0.125, xs[-1] + xu + 0.425, Y_NTAP[1] + 0.125)
        d.rect("li", xs[0] - 0.3, Y_NTAP[0], xs[-1] + xu + 0.3, Y_NTAP[1])
        d.cuts("licon", xs[0] - 0.3, Y_NTAP[0], xs[-1] + xu + 0.3, Y_NTAP[1], 0.17, 0.17, 0.065)
        d.rect("m1", xs[0] - 0.3, Y_NTAP[0], xs[-1] + xu + 0.3, Y_NTAP[1])
        d.cuts("mcon", xs[0] - 0.3, Y_NTAP[0], xs[-1] + xu + 0.3, Y_NTAP[1], 0.17, 0.19, 0.06)
        d.rect("nwell", xs[0] - 0.5, Y_NTAP[0] - 0.2, xs[-1] + xu + 0.5, YU + wu + 0.2)
    wk, lk = SIZES["kcap"]
    d.rect("nsdm", K_X[0] - 0.125, YK - 0.125, K_X[-1] + 2 * 0.29 + lk + 0.125, YK + wk + 0.125)
    d.label("m1", "VSS", x_lo + 0.3, sum(y_vss) / 2)
    d.rect("m1", x_lo, y_vss[0], x_lo + 0.6, y_vss[1])
    d.cuts("mcon", x_lo, y_vss[0], x_lo + 0.6, y_vss[1], 0.17, 0.19, 0.06)
    d.label("m1", "VDD", x_lo + 0.3, sum(y_vdd) / 2)
    d.rect("m1", x_lo, y_vdd[0], x_lo + 0.6, y_vdd[1])
    d.cuts("mcon", x_lo, y_vdd[0], x_lo + 0.6, y_vdd[1], 0.17, 0.19, 0.06)

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
    bb = top.dbbox()
    print("gamlo_coarse: %.2f x %.2f um = %.0f um2 -> %s" % (bb.width(), bb.height(),
                                                             bb.width() * bb.height(), out))


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/gamlo_coarse.gds")
