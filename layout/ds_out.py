"""ds_out: followers M3 and M5, sinks M4 and M6, their copies and mirror diodes, caps and straps."""
from devices import (CUT, METALS, SD, Block, cuts, fingers, gate_contact, interleave, isolated_pwell, mim,
                     mim_array, mos_row, res_poly, stack, vwire)

# main paths: met3 + met4 straps (1.5 + 1.5 mA/um), current at tt and width
#   vdd into M3 and M3c   8.9 mA   4.0 um
#   so, M3 to M4, Cout    6.4 mA   5.0 um
#   so_r, M3c to M4c      2.6 mA   3.0 um
#   vss, sink row         9.4 mA   5.0 um   met1 to met4 (4.3 mA/um), pin at the centre (Md4)
LS, MS = 0.18, 0.2       # licon and mcon spacing: Magic merges cuts at 0.17 (mcon 0.19) into one point
WIDE = 1.0               # M3 and M3c strips: three licon columns, 1.3 mA a strip in a met2 + met3 bar


def strap(b, x1, y1, x2, y2, lo, hi, pitch=4.0, col=1.2):
    """Horizontal strap: metal on every layer from lo to hi over the box, joined by via arrays in
    columns col wide every pitch, so that Magic meshes the plain metal between them as layers in
    parallel (a box of via arrays reads as one layer)."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        b.box(METALS[k], x1, y1, x2, y2)
    n = max(2, round((x2 - x1 - col) / pitch) + 1)
    step = (x2 - x1 - col) / (n - 1)
    for c in range(n):
        xa = x1 + c * step
        for k in range(i, j):
            layer, size, space, enc = CUT[k]
            cuts(b, layer, xa + enc, y1 + enc, xa + col - enc, y2 - enc, size, space)


def band_contact(b, gx1, gx2, pa, pb):
    """Poly band from gx1 to gx2 between pa and pb, contacted up to met1 on separate cuts."""
    b.box("poly", gx1, pa, gx2, pb)
    cuts(b, "licon", gx1 + 0.05, pa + 0.08, gx2 - 0.05, pb - 0.08, 0.17, LS)
    b.box("li", gx1 + 0.05, pa, gx2 - 0.05, pb)
    cuts(b, "mcon", gx1 + 0.05, pa + 0.08, gx2 - 0.05, pb - 0.08, 0.17, MS)


def bar_row(b, x0, y0, w, l, strips, up, y_up, y_down, m2_down, sd=WIDE):
    """Row of fingers with wide strips, each strip under a bar of met2 and met3: the bars of net up
    run up to y_up over the gate band, the others down to y_down (their met2 to m2_down).  One gate
    net, contacted at both ends of every finger, the two bands joined in met1 beyond the last strip.
    Returns the row's geometry."""
    pitch = sd + l
    x_end = x0 + len(strips) * sd + (len(strips) - 1) * l
    b.box("diff", x0, y0, x_end, y0 + w)
    b.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)
    band = (y0 + w + 0.11, y0 + w + 0.44)
    low = (y0 - 0.44, y0 - 0.11)
    for j in range(len(strips) - 1):
        gx = x0 + sd + j * pitch
        b.box("poly", gx, low[0], gx + l, band[1])
    for (pa, pb) in (band, low):
        band_contact(b, x0 + sd, x_end - sd, pa, pb)
        b.box("met1", x0, pa - 0.01, x_end + 1.0, pb + 0.01)
    b.box("npc", x0, y0 + w + 0.09, x_end, band[1] + 0.1)
    b.box("npc", x0, low[0] - 0.1, x_end, y0 - 0.09)
    b.box("met1", x_end + 0.4, low[0] - 0.01, x_end + 1.0, band[1] + 0.01)
    bars = {}
    for i, net in enumerate(strips):
        sx = x0 + i * pitch
        ya, yb = y0 + 0.145, y0 + w - 0.145
        cuts(b, "licon", sx + 0.06, ya + 0.08, sx + sd - 0.06, yb - 0.08, 0.17, LS)
        b.box("li", sx + 0.06, ya, sx + sd - 0.06, yb)
        cuts(b, "mcon", sx + 0.06, ya + 0.06, sx + sd - 0.06, yb - 0.06, 0.17, MS)
        b.box("met1", sx + 0.015, ya, sx + sd - 0.015, yb)
        cuts(b, "via", sx + 0.1, ya + 0.085, sx + sd - 0.1, yb - 0.085, 0.15, 0.17)
        lo, hi = (ya, y_up) if net == up else (y_down, yb)
        lo2 = lo if net == up else m2_down
        b.box("met2", sx, lo2, sx + sd, hi)
        b.box("met3", sx + 0.15, lo, sx + sd - 0.15, hi)
        cuts(b, "via2", sx + sd / 2 - 0.2, lo2 + 0.1, sx + sd / 2 + 0.2, hi - 0.1, 0.2, 0.2)
        bars.setdefault(net, []).append((sx, sx + sd))
    return {"x1": x0, "x2": x_end, "y1": y0, "y2": y0 + w, "band": band, "bars": bars}


def comb_row(b, x0, y0, w, l, strips, down, tops, diode):
    """Row of minimum strips, all gates on one net contacted on the top side.  Strips of net down
    run down in met1 (widened below the diffusion) to a strap that ends at y0 - 1; strips of a net
    in tops run up in met2 over the gate band to (ya, yb), where a via2 column lands them on that
    net's met3 strap; strips of net diode join the gate band in met1.  Returns the geometry."""
    pitch = SD + l
    x_end = x0 + len(strips) * SD + (len(strips) - 1) * l
    b.box("diff", x0, y0, x_end, y0 + w)
    b.box("nsdm", x0 - 0.125, y0 - 0.125, x_end + 0.125, y0 + w + 0.125)
    band = (y0 + w + 0.11, y0 + w + 0.44)
    for j in range(len(strips) - 1):
        gx = x0 + SD + j * pitch
        b.box("poly", gx, y0 - 0.13, gx + l, band[1])
    gate_contact(b, x0 + SD, x_end - SD, *band)
    b.box("npc", x0, y0 + w + 0.09, x_end, band[1] + 0.1)
    b.box("met1", x0, band[0] - 0.01, x_end, band[1] + 0.01)
    xs = {}
    for i, net in enumerate(strips):
        sx = x0 + i * pitch
        ya, yb = y0 + 0.145, y0 + w - 0.145
        cuts(b, "licon", sx + 0.06, ya + 0.08, sx + 0.23, yb - 0.08, 0.17, 0.17)
        b.box("li", sx + 0.06, ya, sx + 0.23, yb)
        cuts(b, "mcon", sx + 0.06, ya + 0.06, sx + 0.23, yb - 0.06, 0.17, 0.19)
        b.box("met1", sx + 0.015, ya, sx + 0.275, yb)
        c = sx + SD / 2
        if net == down:
            b.box("met1", sx + 0.015, y0 - 1.0, sx + 0.275, ya)
            b.box("met1", c - 0.3, y0 - 1.0, c + 0.3, y0 - 0.15)
        elif net == diode:
            b.box("met1", sx + 0.015, yb, sx + 0.275, band[1])
        else:
            ta, tb = tops[net]
            cuts(b, "via", sx + 0.07, ya + 0.085, sx + 0.22, yb - 0.085, 0.15, 0.17)
            b.box("met2", c - 0.25, ya, c + 0.25, tb)
            cuts(b, "via2", c - 0.15, ta + 0.1, c + 0.15, tb - 0.1, 0.2, 0.2)
        xs.setdefault(net, []).append(sx)
    return {"x1": x0, "x2": x_end, "y1": y0, "y2": y0 + w, "band": band, "xs": xs}


def ptap_stripe(b, x1, y1, x2, y2):
    """Substrate tap under a vss strap, up to met1."""
    b.box("tap", x1, y1, x2, y2)
    b.box("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(b, "licon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.17)
    b.box("li", x1, y1, x2, y2)
    cuts(b, "mcon", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12, 0.17, 0.19)
    b.box("met1", x1, y1, x2, y2)


def ds_out():
    """Output stage with its copies (cells/ds_out.spice)."""
    b = Block("ds_out")

    # SINK ROW: M4 (80), M4c (32) and Md4 (4) on one vss strap, in pairs sharing a drain strip;
    # M4 and M4c interleaved, Md4 at the centre where vss reaches its pin
    pairs = interleave([("so", 40), ("so_r", 16)])
    pairs = pairs[:28] + ["vsink", "vsink"] + pairs[28:]
    strips = ["vss"]
    for d in pairs:
        strips += [d, "vss"]
    y_vss = (0.0, 5.0)                          # vss strap, met1 to met4
    y_sr = (12.5, 15.5)                         # so_r strap, met3 and met4
    y_so = (16.3, 21.3)                         # so strap, met3 and met4
    sink = comb_row(b, 0.0, 6.0, 5.0, 0.18, strips, "vss",
                    {"so": y_so, "so_r": y_sr}, "vsink")
    xr = sink["x2"]
    strap(b, -1.0, y_vss[0], xr + 1.0, y_vss[1], "met1", "met4")
    ptap_stripe(b, 0.0, 1.0, xr, 1.6)
    ptap_stripe(b, 0.0, 5.2, xr, 5.6)           # the row's body, 0.4 um under its diffusion
    b.box("met1", -1.0, y_vss[1] - 0.1, xr + 1.0, 5.6)
    ptap_stripe(b, 0.0, 11.9, xr, 12.3)         # and over its gate band, tied down at the ends
    for x in (-1.0, xr + 0.5):
        b.box("met1", x, y_vss[1] - 0.1, x + 0.5, 12.3)
    b.box("met1", -1.0, 11.9, 0.0, 12.3)
    b.box("met1", xr, 11.9, xr + 1.0, 12.3)
    b.label("met4", "vss", xr / 2, 2.5)

    # Md4's drains on the band; the vsink feed lands there from met5 and leaves down to Csink
    md = sink["xs"]["vsink"]
    mx1, mx2 = md[0] - 0.3, md[-1] + SD + 0.3
    b.box("met2", mx1, 6.5, mx2, 11.9)
    for sx in md:
        cuts(b, "via", sx + 0.07, 6.5 + 0.085, sx + 0.22, 10.855 - 0.085, 0.15, 0.17)
    cuts(b, "via", mx1 + 0.1, sink["band"][0] + 0.085 - 0.01, mx2 - 0.1, sink["band"][1] - 0.085 + 0.01,
         0.15, 0.17)
    stack(b, mx1, 6.5, mx2, 11.9, "met2", "met4")
    vc = (mx1 + mx2) / 2
    stack(b, vc - 0.8, 6.5, vc + 0.8, 11.9, "met4", "met5")

    # so_r and so straps over the row; so_r on to M3c at the left, so on to Cout at the right. The
    # so_r pin, which both replica loops sense, sits at the strap's far end from M3c: there it reads
    # within 0.21 mV of M5's sources, where M3c's end read 0.8 to 0.9 mV above them (doc/paths.md)
    strap(b, -17.5, y_sr[0], xr + 0.5, y_sr[1], "met3", "met4")
    b.label("met3", "so_r", xr - 0.5, sum(y_sr) / 2)
    cout_x = 64.0
    strap(b, -0.5, y_so[0], cout_x - 1.6, y_so[1], "met3", "met4")     # met3 1.34 off Cout
    b.box("met4", -0.5, y_so[0], cout_x + 1.0, y_so[1])

    # M3 and M3c: wide strips, isolated p-wells side by side (6.3 um between deep n-wells)
    pw_y1, y0 = 22.0, 25.1
    pw_y2 = y0 + 5.0 + 0.95 + 2.1
    y_vdd = (pw_y2 + 0.8, pw_y2 + 4.8)
    m3_x1 = 0.0
    m3_strips = ["so", "vdd"] * 5 + ["so"]
    m3w = len(m3_strips) * WIDE + (len(m3_strips) - 1) * 0.15
    m3_x2 = m3_x1 + 2.1 + 0.6 + m3w + 1.3 + 2.1
    isolated_pwell(b, m3_x1, pw_y1, m3_x2, pw_y2)
    m3 = bar_row(b, m3_x1 + 2.7, y0, 5.0, 0.15, m3_strips, "vdd", y_vdd[0] + 0.5, y_so[1] - 0.5,
                 y_so[1] + 0.3)
    m3c_strips = ["so_r", "vdd"] * 2 + ["so_r"]
    m3cw = len(m3c_strips) * WIDE + (len(m3c_strips) - 1) * 0.15
    c_x2 = m3_x1 - 6.3
    c_x1 = c_x2 - (2.1 + 0.6 + m3cw + 1.3 + 2.1)
    isolated_pwell(b, c_x1, pw_y1, c_x2, pw_y2)
    m3c = bar_row(b, c_x1 + 2.7, y0, 5.0, 0.15, m3c_strips, "vdd", y_vdd[0] + 0.5, y_sr[1] - 0.5,
                  y_sr[1] - 0.5)
    # rings: the bars tie the p-tap ring (bottom side) to the source and the n-tap ring (top) to vdd
    for (row, x1, x2, src) in ((m3, m3_x1, m3_x2, "so"), (m3c, c_x1, c_x2, "so_r")):
        for (sa, sb) in row["bars"][src]:
            cuts(b, "via", sa + 0.1, pw_y1 + 1.69 + 0.085, sb - 0.1, pw_y1 + 2.1 - 0.085, 0.15, 0.17)
        for (sa, sb) in row["bars"]["vdd"]:
            cuts(b, "via", sa + 0.1, pw_y2 - 0.5 + 0.085, sb - 0.1, pw_y2 - 0.09 - 0.085, 0.15, 0.17)
    strap(b, c_x1 - 0.5, y_vdd[0], m3_x2 + 0.5, y_vdd[1], "met3", "met4")
    b.label("met3", "vdd", c_x1, sum(y_vdd) / 2)

    # gate bands out of the p-wells in met2: g3 right to Cc3, vgm_i to its pin
    gy = m3["band"]
    ex = m3["x2"] + 0.4
    stack(b, ex, gy[0] - 0.01, ex + 0.6, gy[1] + 0.01, "met1", "met2")
    g3x = m3_x2 + 1.5
    b.box("met2", ex, gy[0] - 0.01, g3x + 0.4, gy[1] + 0.01)
    gy = m3c["band"]
    ex = m3c["x2"] + 0.4
    stack(b, ex, gy[0] - 0.01, ex + 0.6, gy[1] + 0.01, "met1", "met2")
    b.box("met2", ex, gy[0] - 0.01, c_x2 + 1.5, gy[1] + 0.01)
    b.label("met2", "vgm_i", c_x2 + 1.2, sum(gy) / 2)

    # CAPACITORS AND GATE RESISTORS: Cc3 over the copies, Cc5 beside it, tank between top plates
    cc_y = y_vdd[1] + 1.5
    cc3_x = c_x1
    mim(b, cc3_x, cc_y, 32, 32)
    cc5_x = g3x + 3.0
    cc5_y = 47.0
    mim(b, cc5_x, cc5_y, 32, 32)
    vwire(b, "met2", g3x + 0.2, m3["band"][0] - 0.01, cc_y + 4.0, 0.8)
    stack(b, g3x - 0.2, cc_y + 2.4, g3x + 0.6, cc_y + 4.0, "met2", "met3")
    b.box("met3", cc3_x + 32, cc_y + 2.4, g3x + 0.6, cc_y + 4.0)
    b.box("met4", cc3_x + 31.0, cc5_y + 2.0, cc5_x + 1.0, cc5_y + 18.0)
    stack(b, cc3_x + 32.5, cc5_y + 2.0, cc5_x - 0.5, cc5_y + 18.0, "met4", "met5")
    b.label("met5", "tank", (cc3_x + cc5_x + 32) / 2, cc5_y + 10.0)
    rg3 = res_poly(b, cc3_x - 3.0, cc_y, 0.35, 21.5, "high")
    b.label("met1", "vg_main", cc3_x - 2.825, sum(rg3[1][1::2]) / 2)
    h = rg3[0]
    stack(b, h[0] - 0.2, h[1], h[2] + 0.2, h[3], "met1", "met3")
    b.box("met3", h[0] - 0.2, h[1], cc3_x, h[3])

    # M6, M6c, Md6 on one vss track, symmetric; M5 | M5c | M5 above, their so joined at M5's centre
    x6, y6 = 24.0, 28.0
    va, ia = "vsink_aux", "iaux"
    m6 = mos_row(b, x6, y6, [(4, 2, ["so", "vss", "s5c"], [va, va]), (4, 2, ["so", "vss", ia], [va, ia]),
                             (4, 2, ["so", "vss"], [va]), (4, 2, [ia, "vss", "so"], [ia, va]),
                             (4, 2, ["s5c", "vss", "so"], [va, va])],
                 order=["so", "s5c", ia, "vss"])
    y5 = 38.0
    m5 = mos_row(b, x6, y5, [(5, 0.15, *fingers("vdd_aux", "g5", "so", 10)),
                             (5, 0.15, *fingers("vdd_rep", "vga_i", "s5c", 8)),
                             (5, 0.15, *fingers("vdd_aux", "g5", "so", 10))],
                 order=["so", "s5c", "vdd_aux", "vdd_rep"])
    e6 = m6["x2"] - 0.3                          # M6's last diffusion edge
    t = m5["tracks"]
    for net in ("vdd_aux", "vdd_rep", "s5c"):
        b.label("met2", net, m5["x2"] - 0.8, sum(t[net]) / 2)
    b.label("met2", "vga_i", m5["x2"] - 0.8, sum(m5["bands"]["vga_i"]) / 2)

    # so: one met3 link from the middle of M5's so track down through M6's so track to the so strap,
    # on five via2 cuts (I5 drops 25 uV there)
    xc = (m5["x1"] + m5["x2"]) / 2
    ta = t["so"]
    xl = xc + 1.5
    vwire(b, "met3", xl, y_so[1] - 0.5, ta[1], 0.5)
    a6 = m6["tracks"]["so"]
    for (ya, yb) in (ta, a6):
        b.box("met3", xl - 1.0, ya, xl + 1.0, yb)
        cuts(b, "via2", xl - 1.0, ya + 0.085, xl + 1.0, yb - 0.085, 0.2, 0.2)
    # s5c: M5c's sources to M6c's drains
    xs5 = 36.0
    s5, s6 = t["s5c"], m6["tracks"]["s5c"]
    vwire(b, "met3", xs5, s6[0], s5[1], 0.5)
    stack(b, xs5 - 0.25, s5[0], xs5 + 0.25, s5[1], "met2", "met3")
    stack(b, xs5 - 0.25, s6[0], xs5 + 0.25, s6[1], "met2", "met3")

    # iaux: Md6's drains to its gates (met3), the band on to Rsa and the pin
    ti, bi = m6["tracks"][ia], m6["bands"][ia]
    b.box("met2", e6, ti[0], e6 + 1.0, ti[1])
    vwire(b, "met3", e6 + 0.7, ti[0], bi[1], 0.4)
    stack(b, e6 + 0.5, ti[0], e6 + 0.9, ti[1], "met2", "met3")
    stack(b, e6 + 0.5, bi[0], e6 + 0.9, bi[1], "met2", "met3")
    rsa_x = 61.8
    b.box("met2", m6["x2"], bi[0], rsa_x + 0.55, bi[1])
    b.label("met2", ia, rsa_x - 2.0, sum(bi) / 2)
    rsa = res_poly(b, rsa_x, -25.0, 0.35, 54, "high")
    h = rsa[1]
    stack(b, rsa_x - 0.2, h[1], rsa_x + 0.55, bi[1], "met1", "met2")
    # vsink_aux: M6's gates down in met5 to Csa, and through Rsa
    bv = m6["bands"][va]
    cy = sum(bv) / 2
    b.box("met2", m6["x2"], bv[0], 51.5, bv[1])
    stack(b, 49.9, cy - 0.8, 51.5, cy + 0.8, "met2", "met5")
    xva = 50.7
    # vss of M6's row: its track out to a pad, met5 down to the vss strap; a substrate tap under it
    tv = m6["tracks"]["vss"]
    b.box("met2", e6, tv[0], 54.9, tv[1])
    ptap_stripe(b, x6, 22.0, 52.5, 22.6)
    b.box("met1", 52.5, 22.0, 54.9, 22.6)
    stack(b, 53.3, 22.0, 54.9, tv[1], "met1", "met5")
    ptap_stripe(b, x6, 34.2, 52.6, 34.6)          # under M5's tracks and over its bands: its body
    ptap_stripe(b, x6, 45.1, 52.6, 45.5)
    b.box("met1", 52.6, 22.0, 53.3, 45.5)
    vwire(b, "met5", 54.1, 0.5, tv[1], 1.6)
    stack(b, 53.3, 0.5, 54.9, 4.5, "met4", "met5")

    # g5 up to Cc5's bottom plate; Rg5 from vg_aux beside it
    bg = m5["bands"]["g5"]
    stack(b, m5["x2"] - 0.6, bg[0], m5["x2"] - 0.2, bg[1], "met2", "met3")
    vwire(b, "met3", m5["x2"] - 0.4, bg[0], cc5_y + 1.0, 0.4)
    rg5_x = cc5_x + 34.5
    rg5 = res_poly(b, rg5_x, cc5_y, 0.35, 21.5, "high")
    h = rg5[0]
    stack(b, h[0] - 0.2, h[1], h[2] + 0.2, h[3], "met1", "met3")
    b.box("met3", cc5_x + 32, h[1], h[2] + 0.2, h[3])
    b.label("met1", "vg_aux", rg5_x + 0.175, sum(rg5[1][1::2]) / 2)

    # Csink and Csa under the vss strap, bottom plates on it; their top plates up in met5
    cs_x, ca_x = 15.0, 38.0
    mim(b, cs_x, -23.0, 20, 20)
    mim(b, ca_x, -25.0, 22, 22)
    b.box("met3", cs_x, -3.0, cs_x + 20, 0.5)
    b.box("met3", ca_x, -3.0, ca_x + 22, 0.5)
    b.box("met3", -1.0, -0.5, 55.81, 0.5)
    for (x, top) in ((vc, -3.0), (xva, -3.0)):
        b.box("met4", x - 0.9, top - 0.6, x + 0.9, -1.0)
        stack(b, x - 0.9, -2.8, x + 0.9, -1.0, "met4", "met5")
    vwire(b, "met5", vc, -2.8, 11.9, 1.6)
    vwire(b, "met5", xva, -2.8, cy + 0.8, 1.6)
    b.label("met5", "vsink", vc, -2.0)
    # Rsa's lower head on Csa's top plate
    h = rsa[0]
    stack(b, rsa_x - 0.2, h[1], rsa_x + 0.55, h[3], "met1", "met4")
    b.box("met4", ca_x + 21.5, h[1], rsa_x + 0.55, h[3])

    # Cout: 2 x 2 units of 31.5, top plates on the so strap (met4), bottom plate out
    mim_array(b, cout_x, 0.0, 31.5, 31.5, 2, 2)
    ox = cout_x + 2 * 31.5 + 1.2
    b.box("met3", ox, 28.0, ox + 2.0, 36.0)
    b.label("met3", "out", ox + 1.0, 32.0)
    return b
