"""lna_core: the cascode M1 and M2 with Cin, Cex, C1, Rb1, Rg1 and Rt."""
from devices import SD, Block, cuts, grid, mim, mim_array, ptap_ring, res_poly, stack

# RF and milliamp paths: met3 + met4 straps (EM 1.5 + 1.5 mA/um), via arrays at every strip
#   src, M1's sources to the pin      5 mA   6.6 um x 45 um, pin at mid-row, Cex below
#   tank, M2's drains to C1, Rt, pin  5 mA   5.3 um x 61 um, met4 alone on over C1's plate
#   strip to strap                    0.2 mA met2 0.5 um, met3 0.56 um, 3 via and 2 via2 cuts;
#                                            tank strips on in met4 0.56 um over 4 via3
#   gate1, both bands to Rg1          RF     met1 + met2, 1.43 um below and 0.65 um above, joined at both ends
#   vdd, C1 and Rt to the pin         RF     C1's met3 plate
PITCH = SD + 0.15
BAR = 0.68               # poly contact bridge: two rows of licons 0.18 apart
GAP = 0.21               # poly spacing
RG_HEAD = 1.44           # Rg1's heads: four rows of 19 licons
CIN_Y = 16.0             # Cin 4.7 um above the tank strap
C1_X = 68.0              # C1 6.6 um right of Cin: its tank bars off Cin's g1 plates
SPLIT = 1.17             # top of the src pads; the tank pads 0.16 above


def cascode_row(b, x0, y0, w, l, n):
    """M1 and M2 interleaved in one row of 2n fingers: src | M1 | nc | M2 | tank | M2 | nc | M1 | src.
    M1's gates are contacted at both ends, M2's on top past M1's contacts, neighbouring gates
    of one net on one bridge of two by two licons.  Each src strip drops a met3
    finger down from the diffusion's lower half, each tank strip raises a met4 finger from its
    upper half, and nc strips share a met2 track at the top of the diffusion.  Returns the row's geometry."""
    strips = ["src", "nc", "tank", "nc"] * (n // 2) + ["src"]
    gates = ["gate1", "vcas", "vcas", "gate1"] * (n // 2)
    x_end = x0 + len(strips) * SD + len(gates) * l
    y1, y2 = y0, y0 + w
    b.box("diff", x0, y1, x_end, y2)
    b.box("nsdm", x0 - 0.125, y1 - 0.125, x_end + 0.125, y2 + 0.125)

    g_bot = (y1 - 0.11 - BAR, y1 - 0.11)                 # gate1 bridges below
    g_top = (y2 + 0.11, y2 + 0.11 + BAR)                  # gate1 bridges above
    v_top = (g_top[1] + GAP + 0.09, g_top[1] + GAP + 0.09 + BAR)   # vcas bridges, met1 0.28 from gate1's
    for j, net in enumerate(gates):
        gx = x0 + SD + j * PITCH
        if net == "gate1":
            b.box("poly", gx, g_bot[0], gx + l, g_top[1])
        else:
            b.box("poly", gx, y1 - 0.13, gx + l, v_top[1])
    # neighbouring gates of one net share a bridge, each its own contact (Magic merges a
    # continuous row of licons into one contact at one point)
    j = 0
    while j < len(gates):
        net = gates[j]
        j2 = j + 1 if j + 1 < len(gates) and gates[j + 1] == net else j
        gx1, gx2 = x0 + SD + j * PITCH - 0.015, x0 + SD + j2 * PITCH + l + 0.015
        if gx2 - gx1 < 0.27:
            c = (gx1 + gx2) / 2
            gx1, gx2 = c - 0.135, c + 0.135
        for (pa, pb) in ((g_bot, g_top) if net == "gate1" else (v_top,)):
            _contact(b, gx1, gx2, pa, pb)
        j = j2 + 1
    b.box("npc", x0 - 0.1, g_bot[0] - 0.1, x_end + 0.1, y1 - 0.09)
    b.box("npc", x0 - 0.1, y2 + 0.09, x_end + 0.1, v_top[1] + 0.1)

    # strips: src via stacks on the lower part of the diffusion, tank's on the upper, so their
    # met3 fingers never run side by side; nc on one met2 track at the top
    inner1, inner2 = y1 + 0.145, y2 - 0.145
    nc_track = (inner2 - 0.355, inner2)
    pads = {"src": (inner1, y1 + SPLIT), "tank": (y1 + SPLIT + 0.16, inner2 - 0.555)}
    fingers = {"src": [], "tank": []}
    for i, net in enumerate(strips):
        sx = x0 + i * PITCH
        # 8 licons under 8 mcons, each cut its own contact; li 0.17 from the bridges' li
        stacked_cuts(b, (sx + 0.06, y1 + 0.14, sx + 0.23, y2 - 0.14), (sx + 0.06, y1 + 0.06, sx + 0.23, y2 - 0.06))
        b.box("li", sx + 0.06, y1 + 0.06, sx + 0.23, y2 - 0.06)
        b.box("met1", sx + 0.015, y1, sx + 0.275, y2 - (0.06 if net == "tank" else 0))   # tank 0.2 off the gate band
        if net == "nc":
            cuts(b, "via", sx + 0.07, nc_track[0] + 0.085, sx + 0.22, nc_track[1] - 0.085, 0.15, 0.17)
            continue
        pa, pb = pads[net]
        cuts(b, "via", sx + 0.07, pa + 0.06, sx + 0.22, pb - 0.06, 0.15, 0.2)      # 3 cuts
        b.box("met2", sx - 0.105, pa, sx + 0.395, pb)
        cuts(b, "via2", sx + 0.045, pa + 0.065, sx + 0.245, pb - 0.065, 0.2, 0.22)  # 2 cuts
        if net == "tank":
            # up to met4 on the diffusion: the gate band sees met4, not met3
            b.box("met3", sx - 0.135, pa, sx + 0.425, y2 - 0.25)
            cuts(b, "via3", sx + 0.045, pa + 0.065, sx + 0.245, y2 - 0.315, 0.2, 0.21)  # 4 cuts
        fingers[net].append((sx - 0.135, sx + 0.425))
    b.box("met2", x0, nc_track[0], x_end, nc_track[1])
    return {"x1": x0, "x2": x_end, "y1": y1, "y2": y2, "pads": pads, "fingers": fingers,
            "bands": {"gate1": [(g_bot[0] - 0.01, g_bot[1] - 0.03), (g_top[0] + 0.03, g_top[1] + 0.01)],
                      "vcas": [(v_top[0] - 0.01, v_top[1] + 0.01)]}}


def _contact(b, x1, x2, pa, pb):
    """Poly bridge with licons under mcons, li over it."""
    b.box("poly", x1, pa, x2, pb)
    stacked_cuts(b, (x1 + 0.05, pa + 0.08, x2 - 0.05, pb - 0.08), (x1 + 0.03, pa + 0.06, x2 - 0.03, pb - 0.06))
    b.box("li", x1, pa, x2, pb)


def _centres(a, c, pitch):
    """Centres of a row of 0.17 um cuts at pitch, centred in [a, c]."""
    n = max(1, int((c - a - 0.17) / pitch + 1e-6) + 1)
    return [grid((a + c) / 2 + (k - (n - 1) / 2) * pitch - 0.085) + 0.085 for k in range(n)]


def stacked_cuts(b, lic, mc):
    """mcons 0.2 um apart in box mc, a licon under each, moved only as far as box lic needs.
    Magic merges cuts at the minimum spacing (licon 0.17, mcon 0.19) into one contact; these
    stay apart (at least 0.18 and 0.2) and each is its own contact."""
    mx, my = _centres(mc[0], mc[2], 0.37), _centres(mc[1], mc[3], 0.37)
    for x in mx:
        lx = min(max(x, lic[0] + 0.085), lic[2] - 0.085)
        for y in my:
            ly = min(max(y, lic[1] + 0.085), lic[3] - 0.085)
            b.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            b.box("licon", lx - 0.085, ly - 0.085, lx + 0.085, ly + 0.085)


def rg1(b, x, y, w, l, head):
    """res_generic_po bar from (x, y), heads head deep with separate licons under mcons: a bar of
    a few squares costs more in its heads than in its body.  Returns the met1 boxes of the
    bottom (r0) and top heads."""
    b.box("poly", x, y, x + w, y + 2 * head + l)
    b.box("polyres", x, y + head, x + w, y + head + l)
    heads = []
    for (ya, yb) in ((y, y + head), (y + head + l, y + 2 * head + l)):
        b.box("npc", x - 0.1, ya - 0.02, x + w + 0.1, yb + 0.02)
        stacked_cuts(b, (x + 0.08, ya + 0.08, x + w - 0.08, yb - 0.08), (x + 0.06, ya + 0.06, x + w - 0.06, yb - 0.06))
        b.box("li", x, ya, x + w, yb)
        b.box("met1", x, ya, x + w, yb)
        heads.append((x, ya, x + w, yb))
    return heads


def band(b, x1, x2, ya, yb):
    """met1 and met2 over a contact band, joined by a via array."""
    b.box("met1", x1, ya, x2, yb)
    b.box("met2", x1, ya, x2, yb)
    cuts(b, "via", x1 + 0.085, ya + 0.085, x2 - 0.085, yb - 0.085, 0.15, 0.17)


def lna_core():
    """Cascode M1/M2 with Cin, Cex, C1, Rb1, Rg1 and Rt (cells/lna_core.spice)."""
    b = Block("lna_core")
    row = cascode_row(b, 0, 0, 3.0, 0.15, 50)
    x1, x2 = row["x1"], row["x2"]
    (gb_a, gb_b), (gt_a, gt_b) = row["bands"]["gate1"]
    va, vb = row["bands"]["vcas"][0]

    # gate1: bottom band widened down to 1.45 um, both bands joined at each end of the row
    band(b, x1 - 2.3, x2 + 0.9, gb_a - 0.78, gb_b)
    band(b, x1 - 2.3, x2 + 0.9, gt_a, gt_b)
    band(b, x1 - 2.3, x1 - 0.3, gb_b, gt_a)             # left join, Rg1 beside it
    band(b, x2 + 0.3, x2 + 0.9, gb_b, gt_a)             # right join
    # vcas: top bar out on the right, down in met2 past the ring
    band(b, x1, x2 + 2.3, va, vb)
    vx = x2 + 1.5
    b.box("met2", vx, -8.0, vx + 0.8, vb)
    stack(b, vx, -8.0, vx + 0.8, -7.2, "met2", "met3")
    b.label("met3", "vcas", vx + 0.4, -7.6)

    # src strap: met3 + met4 under the row, every src finger dropped into it, pin at mid-row
    s_top = gb_b + 0.06
    for (fa, fb) in row["fingers"]["src"]:
        b.box("met3", fa, s_top - 0.5, fb, row["pads"]["src"][1])
    stack(b, x1 - 0.4, -7.2, x2 + 0.4, s_top - 0.5, "met3", "met4")
    b.label("met3", "src", (x1 + x2) / 2, -6.8)

    # tank strap: met4 fingers from the strips over the bands, met3 + met4 strap to Rt, met4
    # alone on to C1's top plates; starts at the first tank finger, away from the g1 trunk
    t_bot = vb + 1.0                 # 1 um above the vcas band
    for (fa, fb) in row["fingers"]["tank"]:
        b.box("met4", fa, row["pads"]["tank"][0], fb, t_bot + 0.5)
    t_top = 11.1                     # 4.7 um below Cin's plate
    t_x1 = row["fingers"]["tank"][0][0]
    stack(b, t_x1, t_bot, 62.0, t_top, "met3", "met4")
    b.box("met4", 62.0, t_bot, C1_X + 22.3, t_top)
    b.label("met4", "tank", 60.0, (t_bot + t_top) / 2)

    # vss shield in met3 over the top gate band, under the tank's met4 fingers
    b.box("met3", x1 - 2.3, row["y2"] + 0.05, x2 + 3.41, gt_b + 0.1)
    stack(b, x2 + 3.0, row["y2"] + 0.05, x2 + 3.41, gt_b + 0.1, "met1", "met3")
    # substrate ring on vss around the row and Rg1
    ptap_ring(b, x1 - 10.8, -4.4, x2 + 3.0, vb + 0.4)
    b.label("met1", "vss", (x1 + x2) / 2, vb + 0.8)

    # Rg1 (res_generic_po, 7 wide, 0.5 long) beside the left join: gate1 head on top, g1 below
    (g1h, gateh) = rg1(b, x1 - 9.6, 0.65 - RG_HEAD, 7.0, 0.5, RG_HEAD)
    band(b, gateh[0], x1 - 2.3, gateh[1], gateh[3])
    stack(b, *g1h, "met1", "met4")

    # g1: one met4 trunk from Rg1 down to Cex, 3.5 um up to Cin, 6.8 um off the tank strap
    tx1, tx2 = g1h[0], g1h[2]
    b.box("met4", tx1, -17.0, tx2, g1h[3])
    b.box("met4", tx1, g1h[3], tx1 + 3.5, CIN_Y + 4.0)

    # Cex 12 x 12 below the src strap: bottom plate (src) into the strap, top plate to the trunk
    cx, cy = x1 + 2.0, -20.0
    mim(b, cx, cy, 12, 12)
    b.box("met3", cx - 0.2, cy + 11.0, cx + 12.2, -7.2)
    b.box("met4", tx1, -17.0, cx + 1.0, -13.0)

    # Rb1 (res_high_po 0.35 x 40) up the left side: vb1 below, g1 above into Cin's top plates
    rb1h = res_poly(b, -33.0, -6.0, 0.35, 40.0, "high")[1]
    b.label("met1", "vb1", -32.825, -5.0)
    stack(b, -33.4, rb1h[1], -32.25, rb1h[3], "met1", "met4")
    b.box("met4", -33.4, rb1h[1] + 0.2, 1.0, rb1h[3] - 0.2)

    # Cin: 2 x 2 units of 30 x 30 on one in plate, g1 top plates, the trunk into the first
    ix1, iy1 = mim_array(b, 0, CIN_Y, 30, 30, 2, 2)[:2]
    b.label("met3", "in", ix1 + 15, iy1 + 15)
    b.box("met4", tx1, CIN_Y + 0.5, ix1 + 1.0, CIN_Y + 4.0)

    # Rt beside the ring: tank head up into the strap, vdd head to C1's plate
    (vddh, tankh) = res_poly(b, 52.0, -7.0, 5.73, 4.6, "high")
    stack(b, *tankh, "met1", "met4")
    b.box("met4", tankh[0], tankh[1], tankh[2], t_bot + 1.0)
    # C1: two 22.5 units on one vdd plate, tank top plates
    mim_array(b, C1_X, -7.0, 22.5, 22.5, 1, 2, bars=True)
    # every top-plate bar joined across the gap: the tank's loop current reaches the upper unit
    for k in range(3):
        a = C1_X + 0.195 + k * (22.5 - 0.39 - 1.0) / 2
        b.box("met4", a, 15.0, a + 1.0, 17.2)
    stack(b, *vddh, "met1", "met3")
    b.box("met3", vddh[0], vddh[1] + 0.3, C1_X, vddh[3] - 0.3)
    b.label("met3", "vdd", C1_X + 11.75, -1.0)
    return b
