"""Draw the LNA's analog blocks on SKY130 with klayout.db: python3 layout/draw.py [--png] [CELL ...]"""
import math
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# GDS layer, datatype (libs.tech/klayout/tech/sky130A.map, Magic's cifinput)
LAYER = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "polyres": (66, 13), "npc": (95, 20),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
        "met4": (71, 5), "met5": (72, 5)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]
# cut between METALS[i] and METALS[i+1]: layer, size, space, enclosure by both metals
CUT = [("mcon", 0.17, 0.19, 0.06), ("via", 0.15, 0.17, 0.085),
       ("via2", 0.2, 0.2, 0.085), ("via3", 0.2, 0.2, 0.09), ("via4", 0.8, 0.8, 0.31)]

SD = 0.29                # source/drain strip: licon 0.17 and 0.06 to the gate on each side
BAND = 1.2               # pitch of the gate-contact bands beyond the diffusion (0.85 um apart)


def nm(v):
    return int(round(v * 1000))


def grid(v):
    """Down to the 5 nm manufacturing grid."""
    return math.floor(v * 200 + 1e-6) / 200


class Block:
    """One top cell, drawn in um."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*LAYER[layer])
        self.cell.shapes(li).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)),
                                           nm(max(x1, x2)), nm(max(y1, y2))))

    def label(self, metal, text, x, y):
        self.box(metal, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        li = self.layout.layer(*TEXT[metal])
        self.cell.shapes(li).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def save(self, path):
        for li in self.layout.layer_indexes():
            region = db.Region(self.cell.shapes(li))
            if region.is_empty() or self.layout.get_info(li).datatype == 5:
                continue
            self.cell.shapes(li).clear()
            self.cell.shapes(li).insert(region.merged())
        self.layout.write(path)


def cuts(b, layer, x1, y1, x2, y2, size, space):
    """Centred array of square cuts inside the box; at least one."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = grid((x1 + x2 - (nx - 1) * pitch - size) / 2)
    y0 = grid((y1 + y2 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            b.box(layer, x, y, x + size, y + size)


def stack(b, x1, y1, x2, y2, lo, hi):
    """Metal on every layer from lo to hi over the box, joined by cut arrays."""
    i, j = METALS.index(lo), METALS.index(hi)
    for k in range(i, j + 1):
        b.box(METALS[k], x1, y1, x2, y2)
    for k in range(i, j):
        layer, size, space, enc = CUT[k]
        cuts(b, layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)


def hwire(b, metal, x1, x2, y, width):
    """Straight horizontal wire centred on y."""
    b.box(metal, x1, y - width / 2, x2, y + width / 2)


def vwire(b, metal, x, y1, y2, width):
    """Straight vertical wire centred on x."""
    b.box(metal, x - width / 2, y1, x + width / 2, y2)


def track_out(b, row, net, x, width, lo="met2", hi="met3"):
    """Run a row's met2 track of net out to a column [x, x + width] and stack it there from lo
    to hi (met1 to met2 lands it on a ring)."""
    a, c = row["tracks"][net]
    b.box("met2", min(x, row["x1"]), a, max(x + width, row["x2"]), c)
    stack(b, x, a, x + width, c, lo, hi)


# DEVICES

def nfet_row(b, x0, y0, w, l, strips, gates, sides=("top", "bottom"), order=None, margin=0.3,
             implant="nsdm"):
    """Multi-finger nfet row; implant="psdm" makes it a pfet row, in an n-well with an n-tap ring
    that the caller draws.  strips[i] is the net of source/drain strip i, gates[j] the net of the
    gate between strips j and j+1.  Each gate net gets a band of poly contacts on each of its
    sides (a tuple for all, or a dict by net), the first net nearest the diffusion; bands are met1
    strapped by met2.  Every strip net gets a met2 track across the diffusion, in the given order
    from the bottom, margin inside the strips.  Returns the geometry the caller routes from."""
    assert len(strips) == len(gates) + 1
    pitch = SD + l
    x_end = x0 + len(strips) * SD + len(gates) * l
    y1, y2 = y0, y0 + w
    b.box("diff", x0, y1, x_end, y2)
    b.box(implant, x0 - 0.125, y1 - 0.125, x_end + 0.125, y2 + 0.125)

    gnets = list(dict.fromkeys(gates))
    snets = order or list(dict.fromkeys(strips))
    if not isinstance(sides, dict):
        sides = {net: sides for net in gnets}
    ext = 0.0 if implant == "nsdm" else 0.045   # poly licon 0.235 from p+ diffusion

    # gates: each runs out to its own band on every contacted side
    for j, net in enumerate(gates):
        gx = x0 + SD + j * pitch
        k = gnets.index(net)
        top = y2 + (ext + 0.44 + k * BAND if "top" in sides[net] else 0.13)
        bot = y1 - (ext + 0.44 + k * BAND if "bottom" in sides[net] else 0.13)
        b.box("poly", gx, bot, gx + l, top)

    # contact bands: groups of neighbouring gates of one net share a poly bridge
    bands = {}
    for side in ("top", "bottom"):
        sgn = 1 if side == "top" else -1
        edge = y2 if side == "top" else y1
        here = [k for k, net in enumerate(gnets) if side in sides[net]]
        for k in here:
            net = gnets[k]
            lo = edge + sgn * (ext + 0.11 + k * BAND)
            hi = edge + sgn * (ext + 0.44 + k * BAND)
            pa, pb = min(lo, hi), max(lo, hi)
            j = 0
            while j < len(gates):
                if gates[j] != net:
                    j += 1
                    continue
                j2 = j
                while j2 + 1 < len(gates) and gates[j2 + 1] == net:
                    j2 += 1
                gx1 = x0 + SD + j * pitch
                gx2 = x0 + SD + j2 * pitch + l
                gate_contact(b, gx1, gx2, pa, pb)
                j = j2 + 1
            ma, mb = pa - 0.01, pb + 0.01
            b.box("met1", x0 - 0.3, ma, x_end + 0.3, mb)
            b.box("met2", x0 - 0.3, ma, x_end + 0.3, mb)
            cuts(b, "via", x0 - 0.2, ma + 0.085, x_end + 0.2, mb - 0.085, 0.15, 0.5)
            bands.setdefault(net, []).append((ma, mb))
        if here:
            far = edge + sgn * (ext + 0.44 + max(here) * BAND + 0.1)
            b.box("npc", x0, edge + sgn * 0.09, x_end, far)

    # source/drain strips and their met2 tracks
    inner1, inner2 = y1 + 0.145, y2 - 0.145
    n = len(snets)
    gap = 0.2
    th = grid((inner2 - inner1 - 2 * margin - (n - 1) * gap) / n)
    tracks = {net: (inner1 + margin + i * (th + gap), inner1 + margin + i * (th + gap) + th)
              for i, net in enumerate(snets)}
    for i, net in enumerate(strips):
        sx = x0 + i * pitch
        cuts(b, "licon", sx + 0.06, inner1 + 0.08, sx + 0.23, inner2 - 0.08, 0.17, 0.17)
        b.box("li", sx + 0.06, inner1, sx + 0.23, inner2)
        cuts(b, "mcon", sx + 0.06, inner1 + 0.06, sx + 0.23, inner2 - 0.06, 0.17, 0.19)
        b.box("met1", sx + 0.015, inner1, sx + 0.275, inner2)
        ta, tb = tracks[net]
        cuts(b, "via", sx + 0.07, ta + 0.085, sx + 0.22, tb - 0.085, 0.15, 0.17)
    for net, (ta, tb) in tracks.items():
        b.box("met2", x0, ta, x_end, tb)

    return {"x1": x0, "x2": x_end, "y1": y1, "y2": y2, "tracks": tracks, "bands": bands}


def ptap_ring(b, x1, y1, x2, y2, width=0.41):
    """P+ substrate ring, inner edge on the box, strapped in li and met1."""
    _ring(b, x1, y1, x2, y2, width, "psdm")


def ntap_ring(b, x1, y1, x2, y2, width=0.41):
    """N+ ring in an n-well ring, inner edge on the box."""
    _ring(b, x1, y1, x2, y2, width, "nsdm")


def gate_contact(b, gx1, gx2, pa, pb):
    """Poly band from gx1 to gx2 between pa and pb, widened to 0.27 um if narrower, contacted up to met1."""
    if gx2 - gx1 < 0.27:
        c = (gx1 + gx2) / 2
        gx1, gx2 = c - 0.135, c + 0.135
    b.box("poly", gx1, pa, gx2, pb)
    cuts(b, "licon", gx1 + 0.05, pa + 0.08, gx2 - 0.05, pb - 0.08, 0.17, 0.17)
    b.box("li", gx1 + 0.05, pa, gx2 - 0.05, pb)
    cuts(b, "mcon", gx1 + 0.05, pa + 0.08, gx2 - 0.05, pb - 0.08, 0.17, 0.19)


def isolated_pwell(b, x1, y1, x2, y2):
    """Deep n-well over the box with its n-well ring and n-tap ring (on the outer net); inside,
    a p-tap ring on the isolated p-well.  Returns the p-tap ring's inner box."""
    b.box("dnwell", x1, y1, x2, y2)
    # n-well ring: 0.4 outside the deep n-well, 1.03 inside (nwell.6)
    for (a, c, d, e) in [(x1 - 0.4, y1 - 0.4, x2 + 0.4, y1 + 1.03),
                         (x1 - 0.4, y2 - 1.03, x2 + 0.4, y2 + 0.4),
                         (x1 - 0.4, y1, x1 + 1.03, y2), (x2 - 1.03, y1, x2 + 0.4, y2)]:
        b.box("nwell", a, c, d, e)
    ntap_ring(b, x1 + 0.5, y1 + 0.5, x2 - 0.5, y2 - 0.5)
    inner = (x1 + 2.1, y1 + 2.1, x2 - 2.1, y2 - 2.1)
    ptap_ring(b, *inner)
    return inner


def _ring(b, x1, y1, x2, y2, wd, implant):
    sides = [(x1 - wd, y1 - wd, x2 + wd, y1), (x1 - wd, y2, x2 + wd, y2 + wd),
             (x1 - wd, y1, x1, y2), (x2, y1, x2 + wd, y2)]
    for (a, c, d, e) in sides:
        b.box("tap", a, c, d, e)
        b.box(implant, a - 0.125, c - 0.125, d + 0.125, e + 0.125)
        b.box("li", a, c, d, e)
        b.box("met1", a, c, d, e)
    for (a, c, d, e) in sides[:2]:
        cuts(b, "licon", a + 0.12, c + 0.12, d - 0.12, e - 0.12, 0.17, 0.17)
        cuts(b, "mcon", a + 0.12, c + 0.12, d - 0.12, e - 0.12, 0.17, 0.19)
    for (a, c, d, e) in sides[2:]:
        cuts(b, "licon", a + 0.12, c + 0.3, d - 0.12, e - 0.3, 0.17, 0.17)
        cuts(b, "mcon", a + 0.12, c + 0.3, d - 0.12, e - 0.3, 0.17, 0.19)


def mim(b, x, y, w, l, bars=False, plate=0.2):
    """MIM unit (cap_mim_m3_1): capm w x l on its met3 bottom plate (c1), met4 top plate (c0).
    Magic counts met4 over capm as met4-to-met3 wiring on top of the device (76 fF on a 30 um
    unit), though capm shields it; bars=True draws the met4 as bars 1 um wide, about 12 um
    apart, which cuts that to a third but adds met4 edge to the substrate: for a top plate on a
    node that only the bottom plate loads."""
    b.box("capm", x, y, x + w, y + l)
    b.box("met3", x - plate, y - plate, x + w + plate, y + l + plate)
    e = 0.195
    if not bars:
        b.box("met4", x + e, y + e, x + w - e, y + l - e)
        cuts(b, "via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.8)
        return
    n = max(2, round(w / 12.0) + 1)
    for k in range(n):
        a = grid(x + e + k * (w - 2 * e - 1.0) / (n - 1))
        b.box("met4", a, y + e, a + 1.0, y + l - e)
        cuts(b, "via3", a + 0.09, y + e + 0.09, a + 0.91, y + l - e - 0.09, 0.2, 0.8)


def mim_array(b, x, y, w, l, nx, ny, gap=1.2, bars=False):
    """nx x ny MIM units on one bottom plate, top plates joined in met4 across the gaps."""
    for i in range(nx):
        for j in range(ny):
            mim(b, x + i * (w + gap), y + j * (l + gap), w, l, bars)
    xw, yw = x + nx * w + (nx - 1) * gap, y + ny * l + (ny - 1) * gap
    b.box("met3", x - 0.2, y - 0.2, xw + 0.2, yw + 0.2)
    for i in range(nx - 1):
        xa = x + (i + 1) * w + i * gap
        for j in range(ny):
            yc = y + j * (l + gap) + l / 2
            b.box("met4", xa - 0.5, yc - 2, xa + gap + 0.5, yc + 2)
    for j in range(ny - 1):
        ya = y + (j + 1) * l + j * gap
        for i in range(nx):
            xe = x + i * (w + gap) + 0.195
            b.box("met4", xe, ya - 0.5, xe + 1.0, ya + gap + 0.5)
    return (x, y, xw, yw)


def res_poly(b, x, y, w, l, kind):
    """Vertical poly resistor bar from (x, y): kind "high" (res_high_po: P+ poly in RPM, 0.19 x 2
    licon slots) or "generic" (res_generic_po: plain poly, rows of licons).  Returns the met1
    boxes of the bottom (r0 side at y) and top heads."""
    if kind == "high":
        head = 2.16
        b.box("poly", x, y, x + w, y + 2 * head + l)
        b.box("polyres", x, y + head, x + w, y + head + l)
        ex = max(0.2, (1.27 - w) / 2)   # rpm.1a: RPM at least 1.27 wide
        b.box("rpm", x - ex, y - 0.2, x + w + ex, y + 2 * head + l + 0.2)
        b.box("psdm", x - ex, y - 0.2, x + w + ex, y + 2 * head + l + 0.2)
        b.box("npc", x - 0.095, y - 0.095, x + w + 0.095, y + 2 * head + l + 0.095)
        n = max(1, int((w - 0.19 - 0.57) / 0.71 + 1e-6) + 1) if w > 0.69 else 1
        sx0 = x + (w - (n - 1) * 0.71 - 0.19) / 2
        heads = []
        for (ya, yb) in ((y, y + head), (y + head + l, y + 2 * head + l)):
            for i in range(n):
                b.box("licon", sx0 + i * 0.71, ya + 0.08, sx0 + i * 0.71 + 0.19, yb - 0.08)
            b.box("li", x, ya, x + w, yb)
            mx1 = x + (w - 0.17) / 2 if w < 0.6 else x + 0.06
            mx2 = mx1 + 0.17 if w < 0.6 else x + w - 0.06
            cuts(b, "mcon", mx1, ya + 0.1, mx2, yb - 0.1, 0.17, 0.19)
            b.box("met1", min(x, mx1 - 0.06), ya + 0.04, max(x + w, mx2 + 0.06), yb - 0.04)
            heads.append((min(x, mx1 - 0.06), ya + 0.04, max(x + w, mx2 + 0.06), yb - 0.04))
        return heads
    head = 0.75
    b.box("poly", x, y, x + w, y + 2 * head + l)
    b.box("polyres", x, y + head, x + w, y + head + l)
    heads = []
    for (ya, yb) in ((y, y + head), (y + head + l, y + 2 * head + l)):
        b.box("npc", x - 0.1, ya - 0.02, x + w + 0.1, yb + 0.02)
        cuts(b, "licon", x + 0.08, ya + 0.08, x + w - 0.08, yb - 0.08, 0.17, 0.17)
        b.box("li", x, ya, x + w, yb)
        cuts(b, "mcon", x + 0.08, ya + 0.08, x + w - 0.08, yb - 0.08, 0.17, 0.19)
        b.box("met1", x, ya, x + w, yb)
        heads.append((x, ya, x + w, yb))
    return heads


# BLOCKS

def lna_core():
    """Cascode M1/M2 with Cin, Cex, C1, Rb1, Rg1 and Rt (cells/lna_core.spice)."""
    b = Block("lna_core")
    # M1 and M2 interleaved: src | M1 | nc | M2 | tank | M2 | nc | M1 | src ...
    strips = ["src", "nc", "tank", "nc"] * 25 + ["src"]
    gates = ["gate1", "vcas", "vcas", "gate1"] * 25
    # tank on the middle track, away from M1's gate bands
    row = nfet_row(b, 0, 0, 3.0, 0.15, strips, gates, order=["nc", "tank", "src"], margin=0.5,
                   sides={"gate1": ("top", "bottom"), "vcas": ("top",)})
    x1, x2 = row["x1"], row["x2"]

    # gate1 bands at both ends joined by a met3 strap on the left
    gx = x1 - 2.2
    for (a, c) in row["bands"]["gate1"]:
        b.box("met2", gx, a, x1, c)
        stack(b, gx, a - 0.1, gx + 0.8, c + 0.1, "met2", "met3")
    vwire(b, "met3", gx + 0.4, -0.55, 5.5, 0.8)
    # vcas band (top only) out on the right, down past the ring
    vx = x2 + 1.2
    for (a, c) in row["bands"]["vcas"]:
        b.box("met2", x2, a, vx + 0.8, c)
        stack(b, vx, a - 0.1, vx + 0.8, c + 0.1, "met2", "met3")
    vwire(b, "met3", vx + 0.4, -6.0, max(c for (a, c) in row["bands"]["vcas"]) + 0.1, 0.8)
    b.label("met3", "vcas", vx + 0.4, -5.6)

    # substrate ring on vss
    ptap_ring(b, x1 - 3.5, -3.0, x2 + 3.5, 6.0)
    b.label("met1", "vss", (x1 + x2) / 2, 6.2)

    # Rg1 (res_generic_po, 7 wide, 0.5 long): g1 head below, gate1 head above
    (g1h, gateh) = res_poly(b, -12.0, 3.5, 7.0, 0.5, "generic")
    stack(b, *gateh, "met1", "met3")
    b.box("met3", gateh[0], gateh[1], gx + 0.8, gateh[3])
    stack(b, *g1h, "met1", "met4")

    # Cex 14 x 14: top plate g1 from Rg1, bottom plate src from the row's left end
    cx, cy = -30.0, -6.0
    mim(b, cx, cy, 14, 14)
    b.box("met4", cx + 13.5, g1h[1], g1h[0] + 0.5, g1h[3])
    sa, sb = row["tracks"]["src"]
    track_out(b, row, "src", cx + 14.6, 0.8)
    b.box("met3", cx + 14, sa, cx + 15.4, sb)
    b.label("met3", "src", cx + 15.0, (sa + sb) / 2)

    # Rb1 (res_high_po 0.35 x 40) up the left side: vb1 below, g1 above into Cin's top plates
    rb1h = res_poly(b, -33.0, -6.0, 0.35, 40.0, "high")[1]
    b.label("met1", "vb1", -32.825, -5.0)
    stack(b, -33.4, rb1h[1], -32.25, rb1h[3], "met1", "met4")
    b.box("met4", -33.4, rb1h[1] + 0.2, 1.0, rb1h[3] - 0.2)

    # Cin: 2 x 2 units of 30 x 30 on one in plate, g1 top plates
    ix1, iy1 = mim_array(b, 0, 12.0, 30, 30, 2, 2)[:2]
    b.label("met3", "in", ix1 + 15, iy1 + 15)
    vwire(b, "met4", -19.0, cy + 13.0, iy1 + 3.0, 2.0)
    hwire(b, "met4", -20.0, ix1 + 1.0, iy1 + 2.0, 2.0)

    # tank: right track out past the ring to Rt and C1 in met4
    ta, tb = row["tracks"]["tank"]
    track_out(b, row, "tank", 49.0, 1.5, "met2", "met4")
    (vddh, tankh) = res_poly(b, 52.0, -7.0, 5.73, 4.6, "high")
    stack(b, *tankh, "met1", "met4")
    b.box("met4", 49.0, tankh[1], 65.0, tb)
    b.label("met4", "tank", 51.2, 1.0)
    # C1: two 22.5 units on one vdd plate, tank top plates
    mim_array(b, 64.0, -7.0, 22.5, 22.5, 1, 2, bars=True)
    stack(b, *vddh, "met1", "met3")
    b.box("met3", vddh[0], vddh[1] + 0.3, 64.0, vddh[3] - 0.3)
    b.label("met3", "vdd", 75.75, 4.75)
    return b


def ds_out():
    """Followers M3 and M5, sinks M4 and M6, Cc3, Cc5, Rg3, Rg5 and Cout (cells/ds_out.spice)."""
    b = Block("ds_out")
    spine = 39.4            # so, met4, right of the rows
    vddx = -3.0             # vdd, met3, left of the rows
    auxx = -5.2             # vdd_aux and vss_aux, met3, left of the ring

    # substrate rows, one netlist unit a finger: M4 80, M5 20, M6 5
    m4 = nfet_row(b, 0, 0, 5.0, 0.18, ["vss", "so"] * 40 + ["vss"], ["vsink"] * 80, sides=("top",))
    m5 = nfet_row(b, 0, 7.0, 5.0, 0.15, ["so", "vdd_aux"] * 10 + ["so"], ["g5"] * 20,
                  sides=("top",))
    m6 = nfet_row(b, 0, 14.0, 4.0, 2.0, ["vss_aux", "so"] * 3, ["vsink_aux"] * 5, sides=("top",))
    rx1 = -3.5
    ptap_ring(b, rx1, -2.5, 41.5, 19.5)
    b.label("met1", "vss", 20.0, -2.7)
    track_out(b, m4, "vss", rx1 - 0.41, 0.41, "met1", "met2")
    for row in (m4, m5, m6):
        track_out(b, row, "so", spine, 1.0, "met2", "met4")
    # M5 drains and M6 sources on pins of their own, for their currents; met2 under vdd and ring
    for row, net in ((m5, "vdd_aux"), (m6, "vss_aux")):
        track_out(b, row, net, auxx, 0.8)
        b.label("met3", net, auxx + 0.4, sum(row["tracks"][net]) / 2)
    b.label("met1", "vsink", 20.0, sum(m4["bands"]["vsink"][0]) / 2)
    b.label("met1", "vsink_aux", 1.0, sum(m6["bands"]["vsink_aux"][0]) / 2)

    # M3, 10 fingers on its own p-well (so) over deep n-well (n-tap ring on vdd)
    px2 = isolated_pwell(b, 0, 24.0, 12.0, 36.5)[2]
    m3 = nfet_row(b, 3.5, 27.5, 5.0, 0.15, ["so", "vdd"] * 5 + ["so"], ["g3"] * 10, sides=("top",))
    track_out(b, m3, "vdd", vddx, 0.8)
    track_out(b, m3, "vdd", 0.09, 0.41, "met1", "met2")      # n-tap ring
    track_out(b, m3, "so", spine, 1.0, "met2", "met4")
    track_out(b, m3, "so", px2, 0.41, "met1", "met2")        # p-well ring
    vwire(b, "met3", vddx + 0.4, 9.0, 32.5, 0.8)
    b.label("met3", "vdd", vddx + 0.4, 20.5)
    vwire(b, "met4", spine + 0.5, 2.0, 39.0, 1.0)

    # g3: band out to Cc3's bottom plate; Cc3 32 x 32, top plate tank; Rg3 from vg_main
    (a, c) = m3["bands"]["g3"][0]
    b.box("met2", 2.2, a, m3["x1"], c)
    stack(b, 2.2, a - 0.1, 3.0, c + 0.1, "met2", "met3")
    vwire(b, "met3", 2.6, a, 42.0, 0.8)
    mim(b, 0, 42.0, 32, 32)
    g3h = res_poly(b, -6.0, 42.0, 0.35, 21.5, "high")[1]
    b.label("met1", "vg_main", -5.825, 43.0)
    stack(b, -6.4, g3h[1], -5.25, g3h[3], "met1", "met3")
    b.box("met3", -6.4, g3h[1], 0.0, g3h[3])

    # g5: band out to Cc5's bottom plate; Rg5 from vg_aux
    (a, c) = m5["bands"]["g5"][0]
    b.box("met2", m5["x2"], a, 36.3, c)
    stack(b, 35.5, a - 0.1, 36.3, c + 0.1, "met2", "met3")
    vwire(b, "met3", 35.9, a, 42.0, 0.8)
    mim(b, 34.0, 42.0, 32, 32)
    g5h = res_poly(b, 68.5, 42.0, 0.35, 21.5, "high")[1]
    b.label("met1", "vg_aux", 68.675, 43.0)
    stack(b, 68.1, g5h[1], 69.25, g5h[3], "met1", "met3")
    b.box("met3", 66.0, g5h[1], 69.25, g5h[3])
    hwire(b, "met4", 31.0, 35.0, 58.0, 4.0)                 # tank: Cc3 and Cc5 top plates
    b.label("met4", "tank", 33.0, 58.0)

    # Cout: 2 x 2 units of 31.5 x 31.5 (8 pF), top plates so, bottom plate out
    mim_array(b, 72.0, 0.0, 31.5, 31.5, 2, 2)
    hwire(b, "met4", spine, 73.0, 38.0, 2.0)
    b.label("met3", "out", 88.0, 16.0)
    return b


# DS_BIAS

GATE_UP = 0.2            # first contact band above the tallest diffusion of a mos_row
TRACK = 0.7              # pitch of a mos_row's met2 tracks below its diffusions


def mos_row(b, x0, y0, segs, pfet=False, lvt=False, gap=0.6, feed="right", order=None):
    """Transistor diffusions of any width on one bottom edge y0, from x0: segs holds (w, l,
    strips, gates) per diffusion, nets as in nfet_row.  Each source/drain strip runs down in met1
    to its net's met2 track below the diffusions (so narrow devices route as wide ones); each gate
    runs up to its net's contact band (met1 strapped by met2) above the tallest.  A pfet row
    wants the n-well and n-tap ring that the caller draws.  Tracks and bands run from the feed
    side ("left" or "right") only as far as their net's last strip or gate.  Returns the row's
    geometry.  order gives the tracks from the diffusions down (default: first use)."""
    implant = "psdm" if pfet else "nsdm"
    ext = 0.045 if pfet else 0.0
    top = y0 + max(s[0] for s in segs)
    snets = order or list(dict.fromkeys(n for s in segs for n in s[2]))
    gnets = list(dict.fromkeys(n for s in segs for n in s[3]))
    tracks = {net: (y0 - 0.9 - i * TRACK, y0 - 0.5 - i * TRACK) for i, net in enumerate(snets)}
    bands = {net: (top + ext + GATE_UP + k * BAND, top + ext + GATE_UP + 0.33 + k * BAND)
             for k, net in enumerate(gnets)}
    reach = {}                   # net: x extent of its strips and gates
    x = x0

    def used(net, a, c):
        lo, hi = reach.get(net, (a, c))
        reach[net] = (min(lo, a), max(hi, c))

    for (w, l, strips, gates) in segs:
        assert len(strips) == len(gates) + 1
        pitch = SD + l
        x_end = x + len(strips) * SD + len(gates) * l
        for i, net in enumerate(strips):
            used(("s", net), x + i * pitch, x + i * pitch + SD)
        for j, net in enumerate(gates):
            used(("g", net), x + SD + j * pitch, x + SD + j * pitch + l)
        b.box("diff", x, y0, x_end, y0 + w)
        for i, net in enumerate(strips):
            sx = x + i * pitch
            cuts(b, "licon", sx + 0.06, y0 + 0.1, sx + 0.23, y0 + w - 0.1, 0.17, 0.17)
            b.box("li", sx + 0.06, y0, sx + 0.23, y0 + w)
            cuts(b, "mcon", sx + 0.06, y0 + 0.1, sx + 0.23, y0 + w - 0.1, 0.17, 0.19)
            ta, tb = tracks[net]
            b.box("met1", sx + 0.015, ta, sx + 0.275, y0 + w - 0.04)
            cuts(b, "via", sx + 0.07, ta + 0.085, sx + 0.22, tb - 0.085, 0.15, 0.17)
        j = 0
        while j < len(gates):
            net = gates[j]
            j2 = j
            while j2 + 1 < len(gates) and gates[j2 + 1] == net:
                j2 += 1
            pa, pb = bands[net]
            for k in range(j, j2 + 1):
                gx = x + SD + k * pitch
                b.box("poly", gx, y0 - 0.13, gx + l, pb)
            gx1, gx2 = x + SD + j * pitch, x + SD + j2 * pitch + l
            gate_contact(b, gx1, gx2, pa, pb)
            j = j2 + 1
        x = x_end + gap
    x_end = x - gap

    def extent(key):
        lo, hi = reach[key]
        return (x0, hi) if feed == "left" else (lo, x_end)

    for net, (pa, pb) in bands.items():
        ma, mb = pa - 0.01, pb + 0.01
        a, c = extent(("g", net))
        b.box("met1", a - 0.3, ma, c + 0.3, mb)
        b.box("met2", a - 0.3, ma, c + 0.3, mb)
        cuts(b, "via", a - 0.2, ma + 0.085, c + 0.2, mb - 0.085, 0.15, 0.5)
        bands[net] = (ma, mb)
    far = top + ext + GATE_UP + 0.33 + (len(gnets) - 1) * BAND + 0.1
    b.box(implant, x0 - 0.125, y0 - 0.125, x_end + 0.125, top + 0.125)
    b.box("npc", x0, top + 0.09, x_end, far)
    for net, (ta, tb) in tracks.items():
        a, c = extent(("s", net))
        b.box("met2", a, ta, c, tb)
    if lvt:
        b.box("lvtn", x0 - 0.18, y0 - 0.18, x_end + 0.18, top + 0.18)
    return {"x1": x0 - 0.3, "x2": x_end + 0.3, "y1": min(t[0] for t in tracks.values()),
            "y2": far, "tracks": tracks, "bands": bands}


def row_width(segs, gap=0.6):
    """Width of a mos_row's diffusions."""
    return sum(len(s) * SD + len(g) * l for (w, l, s, g) in segs) + gap * (len(segs) - 1)


def shared(units, common):
    """Unit devices (drain, gate) in the given order as diffusions that share the common
    terminal between pairs and a drain between neighbours of one net."""
    segs = []
    for d, g in units:
        if segs and segs[-1][0][-1] == common:
            segs[-1][0].append(d)
            segs[-1][1].append(g)
        elif segs and segs[-1][0][-1] == d:
            segs[-1][0].append(common)
            segs[-1][1].append(g)
        else:
            segs.append(([d, common], [g]))
    return segs


def finger(w, n):
    """Finger width of a device of total width w in n fingers, on the 5 nm grid."""
    return round(w / n * 200) / 200


def fingers(drain, gate, source, n):
    """One device of n fingers, sources outside."""
    return [source if i % 2 == 0 else drain for i in range(n + 1)], [gate] * n


def dummy_ends(segs, rail):
    """A dummy finger at each end of a row of segments, every terminal on the rail (an off
    device that LVS drops): it shares the end strip where that is the rail, else it stands on a
    diffusion of its own."""
    segs = list(segs)
    for k, side in ((0, 0), (-1, -1)):
        w, l, strips, gates = segs[k]
        if strips[side] == rail:
            strips = [rail] + strips if side == 0 else strips + [rail]
            gates = [rail] + gates if side == 0 else gates + [rail]
            segs[k] = (w, l, strips, gates)
        elif side == 0:
            segs.insert(0, (w, l, [rail, rail], [rail]))
        else:
            segs.append((w, l, [rail, rail], [rail]))
    return segs


def interleave(groups):
    """Order unit devices so that each group's units spread evenly and centre on the array:
    groups holds (key, count); returns the keys in array order."""
    n = sum(c for _, c in groups)
    slots = [((i + 0.5) * n / c, -c, k) for k, (key, c) in enumerate(groups) for i in range(c)]
    return [groups[k][0] for _, _, k in sorted(slots)]


def ds_bias():
    """Pin inverters, mirrors, Ispec cell, auxiliary-current law, trim units, output-stage replica,
    the two replica loops and the gate filters (cells/ds_bias.spice)."""
    # sizes that may still change with the netlist
    MP1_W = 48                   # vb1 mirror, in 4 um fingers as Mp0 and Mp2
    MP3_W, MP3_NF = 94.4, 14     # sink-gate mirror, four of them
    MGX_W, MGX_NF = 184, 23      # law device
    RG_L = 13                    # law resistor
    MGM_W, MGM_NF = 96, 12       # main-loop sense device
    MP4_W, MP4_NF = 16, 2        # main-loop load

    rows = {}                    # name: (segs, pfet, lvt, isolated)

    # PIN LOGIC: inverters, trim switches, their dumps to vss, parking devices
    rows["pins_p"] = ([
        (0.84, 0.15, ["en_b", "vdd", "t0_b"], ["aux_en", "trim0"]),
        (0.84, 0.15, ["t1_b", "vdd", "t2_b"], ["trim1", "trim2"]),
        (2, 0.15, ["u0", "iaux", "u1"], ["vss", "t0_b"]),
        (2, 0.15, ["u2", "iaux", "u3"], ["t1_b", "t2_b"]),
        (2, 0.15, ["u1", "vss", "u2"], ["trim0", "trim1"]),
        (2, 0.15, ["u3", "vss"], ["trim2"]),
        (2, 0.15, ["iaux_g", "iaux"], ["en_b"])], True, False, False)
    rows["pins_n"] = ([
        (0.42, 0.15, ["en_b", "vss", "t0_b"], ["aux_en", "trim0"]),
        (0.42, 0.15, ["t1_b", "vss", "t2_b"], ["trim1", "trim2"]),
        (0.42, 0.15, ["vsink_aux", "vss", "iaux_g"], ["en_b", "en_b"]),
        (0.42, 0.15, ["vga_i", "vss"], ["en_b"])], False, False, False)

    # ISPEC, LAW AND TRIM UNITS: one array of 64 um2 units in two rows, dummies at the ends
    groups = [(("gfx", "pgs_b"), 8), (("c0", "pgt"), 4), (("c3", "pgt"), 4), (("gax", "pgs_b"), 4),
              (("pcx", "pgs"), 4), (("pdx", "pgs_b"), 4), (("c2", "pgt"), 2), (("pbx", "pgs"), 1),
              (("pax", "pgs"), 1), (("pqx", "pgs"), 1), (("ptx", "pgt"), 1), (("c1", "pgt"), 1)]
    order = interleave(groups)
    for name, half in (("units_a", order[0::2]), ("units_b", order[1::2])):
        rows[name] = (dummy_ends([(8, 8, s, g) for s, g in shared(half, "vdd")], "vdd"),
                      True, False, False)
    # their cascodes, lvt, the two lvt diodes and the two start-up clamps
    casc = [("na", "pax", 2, 1), ("pgs", "pbx", 2, 1), ("nq", "pqx", 2, 1), ("pgt", "ptx", 2, 1),
            ("u1", "c1", 2, 1), ("u2", "c2", 4, 1), ("u0", "c0", 8, 1), ("u3", "c3", 8, 1),
            ("ga", "gax", 8, 1), ("xg", "gfx", 8, 2), ("nc", "pcx", 8, 1), ("pgs_b", "pdx", 8, 1)]
    rows["casc_p"] = ([(w, 0.5, *fingers(d, "vpk", s, n)) for d, s, w, n in casc]
                      + [(10, 0.5, *fingers("vsink", "vpk", "p3x", 4 * 16)),
                         (1, 2, ["vpk", "vdd"], ["vpk"]), (0.84, 2, ["vpc", "vdd"], ["vpc"]),
                         (2, 0.5, ["pgs_b", "vss", "pgt"], ["pgs", "pgs"])],
                      True, True, False)
    # law: Mga beside Mgx
    rows["law_n"] = (dummy_ends([(10, 2, *fingers("ga", "ga", "vss", 8)),
                                 (finger(MGX_W, MGX_NF), 2, *fingers("pgt", "ga", "xg", MGX_NF))],
                                "vss"), False, False, False)
    # Ispec pair: Ma between the halves of Mb, 20 um fingers
    mb = fingers("pgs", "na", "xr", 8)
    rows["ispec_n"] = (dummy_ends([(20, 4, *mb), (20, 4, ["na", "vss", "na"], ["na", "na"]),
                                   (20, 4, *mb)], "vss"), False, False, False)
    rows["misc_n"] = ([
        (2, 16, ["nq", "vss"], ["nq"]),
        (6, 12, ["nc", "vss", "pgs_b"], ["nc", "nc"]),
        (4.8, 16, ["xr", "vss"], ["nq"]),
        (4, 0.5, ["ib2", "vss", "ib2"], ["nq", "nq"]),
        (1, 1, ["pgs", "vss"], ["ib2"]),
        (3, 0.15, ["vb1", "vss"], ["vb1"]),
        (1, 2, ["vkg", "vss"], ["vkg"]),
        (4, 0.5, ["vgm_i", "dgm"], ["vkg"])], False, False, False)

    # MIRRORS: the followers' sources (ABBA) and Mp4 by the channel, pb at l = 1 in 4 um units
    # (Mp0, Mp1, Mp2 interleaved); Mp3 at l = 2 in a row of its own; the ib1 mirror in 1 um units
    pbm = interleave([(("pb", "pb"), 2), (("vb1", "pb"), round(MP1_W / 4)), (("vkg", "pb"), 2)])
    pfb = shared([("fr", "pb"), ("f5", "pb"), ("f5", "pb"), ("fr", "pb")], "vdd")
    rows["mirror_p"] = (dummy_ends([(8, 8, s, g) for s, g in pfb], "vdd")
                        + [(finger(MP4_W, MP4_NF), 4, *fingers("vgm_i", "pb", "vdd", MP4_NF))]
                        + dummy_ends([(4, 1, s, g) for s, g in shared(pbm, "vdd")], "vdd"),
                        True, False, False)
    # Mp3: its four devices as one row of fingers beside their cascodes
    p3 = fingers("p3x", "pgs_b", "vdd", 4 * MP3_NF)
    rows["mp3_p"] = (dummy_ends([(finger(MP3_W, MP3_NF), 2, *p3)], "vdd"), True, False, False)
    ib = shared([(d, "ib1") for d in ["ib1", "ib1", "pb", "pb", "ta", "ta", "vpc", "vpk", "vpc",
                                      "ta", "ta", "pb", "pb", "ib1", "ib1"]], "vss")
    rows["mirror_n"] = (dummy_ends([(1, 1, s, g) for s, g in ib], "vss"), False, False, False)

    # LOOPS: Mgm; OTA pair (ABBA), its cascodes, loads (ABBA) and followers (ABBA)
    rows["mgm_n"] = (dummy_ends([(finger(MGM_W, MGM_NF), 1,
                                  *fingers("dgm", "so_r", "vss", MGM_NF))],
                                "vss"), False, True, False)
    nab = shared([("ca", "fr"), ("cb", "f5"), ("cb", "f5"), ("ca", "fr")], "ta")
    rows["pair_n"] = (dummy_ends([(8, 4, s, g) for s, g in nab], "vss"), False, False, False)
    rows["casc_n"] = ([(8, 2, *fingers("om", "fr", "ca", 4)),
                       (8, 2, *fingers("vga_i", "fr", "cb", 4))], False, True, False)
    la = shared([("la", "om"), ("lb", "om"), ("lb", "om"), ("la", "om")] * 2, "vdd")
    rows["load_p"] = (dummy_ends([(16, 8, s, g) for s, g in la], "vdd"), True, True, False)
    pf = shared([("fr", "so_r"), ("f5", "s5c"), ("f5", "s5c"), ("fr", "so_r")] * 2, "vss")
    rows["ota_p"] = (dummy_ends([(8, 8, s, g) for s, g in pf], "vdd")
                     + [(8, 2, *fingers("om", "vpc", "la", 8)),
                        (8, 2, *fingers("vga_i", "vpc", "lb", 8))], True, True, False)

    # OUTPUT-STAGE COPIES: M5c, M6c with Md6 (ABBA), M4c with Md4 in the middle; M3c on its
    # own p-well (so_r)
    m6 = shared([("iaux_g", "iaux_g"), ("s5c", "vsink_aux"), ("s5c", "vsink_aux"),
                 ("iaux_g", "iaux_g")], "vss")
    m4 = shared([("so_r", "vsink")] * 16 + [("vsink", "vsink")] * 4 + [("so_r", "vsink")] * 16,
                "vss")
    rows["copy_n"] = (dummy_ends([(5, 0.15, *fingers("vdd", "vga_i", "s5c", 8))], "vss")
                      + dummy_ends([(4, 2, s, g) for s, g in m6], "vss")
                      + dummy_ends([(5, 0.18, s, g) for s, g in m4], "vss"),
                      False, False, False)
    rows["m3c_n"] = (dummy_ends([(5, 0.15, *fingers("vdd", "vgm_i", "so_r", 4))], "so_r"),
                     False, False, True)

    # Two stacks of rows face a channel of met3 columns: every track and band runs in met2 to
    # its net's column on its own side, and a net on both sides joins its two columns by a met4
    # bridge.  The capacitors sit over the rows, each top plate on a met4 stub to its column.
    left = ["pins_n", "pins_p", "units_a", "units_b", "mp3_p", "casc_p", "law_n", "ispec_n",
            "misc_n"]
    right = ["mirror_n", "mirror_p", "pair_n", "casc_n", "load_p", "ota_p", "copy_n", "mgm_n",
             "m3c_n"]
    assert sorted(left + right) == sorted(rows)
    caps = {"L": [("vsink_aux", 22), ("vsink", 20), ("vb1", 20), ("vcas", 30)],
            "R": [("vg_aux", 22), ("vga_i", 22), ("vg_main", 22), ("vgm_i", 22)]}
    res = [("vdd", "vcas", 0.35, 54), ("iaux_g", "vsink_aux", 0.35, 54),
           ("vgm_i", "vg_main", 0.35, 54), ("vga_i", "vg_aux", 0.35, 54)]
    wide = {"vdd": 1.6, "vss": 1.6, "so_r": 1.6}
    # nets that swing rail to rail when a pin or trim bit changes: their tracks and columns
    # keep a rail between them and the bias nets (a trim step kicked pgt through 8 fF)
    loud = {"aux_en", "trim0", "trim1", "trim2", "en_b", "t0_b", "t1_b", "t2_b", "iaux",
            "u0", "u1", "u2", "u3", "c0", "c1", "c2", "c3"}

    def kind(net):
        return 2 if net in loud else 1 if net in ("vdd", "vss") else 0

    def place(b, xl, xr):
        """Rows, resistors and capacitors for a channel from xl to xr; returns the stubs
        (side, net, y1, y2, x the stub starts from, metal)."""
        stubs, tops = [], {}
        for side, names in (("L", left), ("R", right)):
            sgn = -1 if side == "L" else 1
            edge = xl if side == "L" else xr
            y = 0.0
            for name in names:
                segs, pfet, lvt, iso = rows[name]
                snets = sorted(dict.fromkeys(n for s in segs for n in s[2]), key=kind)
                x0 = xl - 0.3 - row_width(segs) if side == "L" else xr + 0.3
                y0 = y + (2.1 if iso else 0.0) + 2.4 + len(snets) * TRACK + (0.6 if pfet else 0.0)
                r = mos_row(b, x0, y0, segs, pfet, lvt, feed="right" if side == "L" else "left",
                            order=snets)
                ring = (r["x1"] - 0.6, r["y1"] - 0.6, r["x2"] + 0.6, r["y2"] + 0.5)
                for net, (a, c) in list(r["tracks"].items()) + list(r["bands"].items()):
                    stubs.append((side, net, a, c, edge + sgn * 1.0, "met2"))
                bottom = (ring[0] - 0.41, ring[1] - 0.41, ring[2] + 0.41, ring[1])
                end = bottom[2] - 0.3 if side == "L" else bottom[0] + 0.3
                if iso:
                    d = (ring[0] - 2.1, ring[1] - 2.1, ring[2] + 2.1, ring[3] + 2.1)
                    isolated_pwell(b, *d)
                    # n-tap ring to vdd, p-tap ring to so_r, both along their bottom sides
                    stack(b, d[0] + 0.09, d[1] + 0.09, d[2] - 0.09, d[1] + 0.5, "met1", "met2")
                    x = d[2] - 0.5 if side == "L" else d[0] + 0.5
                    stubs.append((side, "vdd", d[1] + 0.09, d[1] + 0.5, x, "met2"))
                    stack(b, *bottom, "met1", "met2")
                    stubs.append((side, "so_r", bottom[1], bottom[3], end, "met2"))
                    top = d[3] + 0.4
                else:
                    (ntap_ring if pfet else ptap_ring)(b, *ring)
                    stack(b, *bottom, "met1", "met2")
                    stubs.append((side, "vdd" if pfet else "vss", bottom[1], bottom[3], end,
                                  "met2"))
                    top = ring[3] + 0.41
                    if pfet:
                        b.box("nwell", ring[0] - 0.7, ring[1] - 0.7, ring[2] + 0.7, ring[3] + 0.7)
                        top = ring[3] + 0.7
                y = top + (5.0 if iso or name == "ota_p" else 1.5)
            tops[side] = y

        # RESISTORS on the lower stack: the 54 um ones folded in two bars joined at the top,
        # both terminals below, each on a met2 stub of its own height; Rg beyond them
        side = "L" if tops["L"] < tops["R"] else "R"
        sgn = -1 if side == "L" else 1
        rx = xl - 4.0 if side == "L" else xr + 4.0
        ry = tops[side] + 1.0
        bar = [rx - i * 2.4 - 0.35 if side == "L" else rx + i * 2.4 for i in range(8)]
        for k, (n0, n1, w, l) in enumerate(res):
            yk = ry + 1.4 * k
            for j, net in enumerate((n0, n1)):
                h = res_poly(b, bar[2 * k + j], yk, w, l / 2, "high")
                c = (h[0][0] + h[0][2]) / 2
                ys = yk + 0.25 + 0.7 * j
                stack(b, c - 0.25, ys, c + 0.25, ys + 0.4, "met1", "met2")
                stubs.append((side, net, ys, ys + 0.4, c, "met2"))
                if j == 0:
                    join = h[1]
                else:
                    b.box("met1", min(h[1][0], join[0]), h[1][1], max(h[1][2], join[2]), h[1][3])
        xg = rx - 8 * 2.4 - 1.0 if side == "L" else rx + 8 * 2.4
        h = res_poly(b, xg, ry + 5.6, 1.0, RG_L, "high")
        for net, (h1, h2, h3, h4) in zip(("xg", "vss"), h):
            c = (h1 + h3) / 2
            stack(b, c - 0.25, h2 + 0.25, c + 0.25, h2 + 0.65, "met1", "met2")
            stubs.append((side, net, h2 + 0.25, h2 + 0.65, c, "met2"))
        ry2 = ry + max(1.4 * 3 + 4.32 + 27, 5.6 + 4.32 + RG_L) + 1.5
        far = rx + sgn * (8 * 2.4 + 3.0)
        ring = (min(rx - 1.5 * sgn, far), ry - 1.5, max(rx - 1.5 * sgn, far), ry2)
        ptap_ring(b, *ring)
        bottom = (ring[0] - 0.41, ring[1] - 0.41, ring[2] + 0.41, ring[1])
        stack(b, *bottom, "met1", "met2")
        stubs.append((side, "vss", bottom[1], bottom[3],
                      bottom[2] - 0.3 if side == "L" else bottom[0] + 0.3, "met2"))
        tops[side] = ry2 + 0.41

        # CAPACITORS, a column over each stack by the channel; bottom plates on vss, joined
        # on the channel side and taken to the vss column from the gap under each
        ends = {}
        for side in ("L", "R"):
            cy = 4.0
            for net, s in caps[side]:
                x = xl - 3.0 - s if side == "L" else xr + 3.0
                mim(b, x, cy, s, s)
                tab = xl - 4.7 if side == "L" else xr + 3.0
                stubs.append((side, net, cy + s / 2 - 0.5, cy + s / 2 + 0.5,
                              x + 1.0 if side == "L" else x + s - 1.0, "met4"))
                b.box("met3", tab - 0.2, cy - 3.0, tab + 1.5, cy)
                stack(b, tab - 0.2, cy - 2.0, tab + 1.5, cy - 1.0, "met3", "met4")
                stubs.append((side, "vss", cy - 2.0, cy - 1.0, tab, "met4"))
                cy += s + 3.0
            ends[side] = cy
            assert cy < tops[side]
        # Csp from pgs to vdd, on a bottom plate of its own, above the left column
        cy = ends["L"] + 3.0
        mim(b, xl - 13.0, cy, 10, 10)
        stubs.append(("L", "pgs", cy + 4.5, cy + 5.5, xl - 12.0, "met4"))
        b.box("met3", xl - 4.7, cy - 3.0, xl - 3.0, cy)
        stack(b, xl - 4.7, cy - 2.5, xl - 3.0, cy - 1.5, "met3", "met4")
        stubs.append(("L", "vdd", cy - 2.5, cy - 1.5, xl - 4.7, "met4"))
        assert cy + 10 < tops["L"]
        return stubs

    def lanes(stubs):
        """Bridges between the two columns of a net, then a lane for each column: columns
        share a lane where their spans stay apart (left-edge assignment)."""
        span = {}
        for side, net, a, c, x, metal in stubs:
            lo, hi = span.get((side, net), (a, c))
            span[side, net] = (min(lo, a), max(hi, c))
        taken = sorted((a, c) for side, net, a, c, x, metal in stubs if metal == "met4")
        bridges = {}
        for net in sorted({n for s, n in span if ("L", n) in span and ("R", n) in span}):
            (l1, l2), (r1, r2) = span["L", net], span["R", net]
            h = wide.get(net, 0.6) / 2     # bridges of at least 0.6
            y = grid((max(l1, r1) + min(l2, r2)) / 2)     # between the spans' inner ends
            for k in range(2000):
                yc = y + (k + 1) // 2 * 0.2 * (1 if k % 2 else -1)
                if all(yc + h + 0.4 < a or yc - h - 0.4 > c for a, c in taken):
                    break
            else:
                raise ValueError(f"no room for the bridge of {net}")
            taken.append((yc - h, yc + h))
            bridges[net] = (yc - h, yc + h)
            for side in ("L", "R"):
                lo, hi = span[side, net]
                span[side, net] = (min(lo, yc - h), max(hi, yc + h))
        col, width = {}, {}
        for side in ("L", "R"):
            # loud columns by the rows, then the rails, then the bias nets
            free, x = [], 0.0
            for key in sorted((k for k in span if k[0] == side),
                              key=lambda k: (-kind(k[1]), k[1] not in wide, span[k][0])):
                lo, hi = span[key]
                for lane in free:
                    if (key[1] not in wide and lane[2] == 0.4 and lane[3] == kind(key[1])
                            and lane[1] + 1.0 < lo):
                        lane[1] = hi
                        col[key] = lane
                        break
                else:
                    w = wide.get(key[1], 0.4)
                    free.append([x, hi, w, kind(key[1])])
                    col[key] = free[-1]
                    x += w + 0.35
            width[side] = x
        return span, bridges, col, width

    # a first placement finds the spans and so the channel's width; the second draws
    span, bridges, col, width = lanes(place(Block("scratch"), 0.0, 300.0))
    xl = 0.0
    xr = xl + 1.0 + width["L"] + 0.5 + width["R"] + 1.0
    b = Block("ds_bias")
    stubs = place(b, xl, xr)

    def lane_x(side, net):
        x, _, w, _ = col[side, net]
        return (xl + 1.0 + x if side == "L" else xr - 1.0 - x - w), w

    for side, net, a, c, xa, metal in stubs:
        x, w = lane_x(side, net)
        b.box(metal, min(xa, x), a, max(xa, x + w), c)
        if c - a < 0.4:
            m = (a + c) / 2
            a, c = m - 0.2, m + 0.2
        stack(b, x, a, x + w, c, *(("met2", "met3") if metal == "met2" else ("met3", "met4")))
    for (side, net), (lo, hi) in span.items():
        x, w = lane_x(side, net)
        m = (lo + hi) / 2
        b.box("met3", x, min(lo, m - 0.4), x + w, max(hi, m + 0.4))     # met3.6
    for net, (a, c) in bridges.items():
        (x1, w1), (x2, w2) = lane_x("L", net), lane_x("R", net)
        stack(b, x1, a, x1 + w1, c, "met3", "met4")
        stack(b, x2, a, x2 + w2, c, "met3", "met4")
        b.box("met4", x1, a, x2 + w2, c)
    # ports, and the two loop nets that the offset row probes
    for net in ["vdd", "vss", "ib1", "ib2", "aux_en", "trim2", "trim1", "trim0", "vb1", "vcas",
                "vg_main", "vg_aux", "vsink", "vsink_aux", "s5c", "so_r"]:
        side = "L" if ("L", net) in span else "R"
        x, w = lane_x(side, net)
        b.label("met3", net, x + w / 2, sum(span[side, net]) / 2)
    return b


BLOCKS = {"lna_core": lna_core, "ds_out": ds_out, "ds_bias": ds_bias}


def png(gds, path):
    """A view of the drawn block with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1000, 700)


def main(args):
    """Each named block (default all) to build/gds/; --png also renders layout/CELL.png."""
    names = [a for a in args if not a.startswith("--")] or list(BLOCKS)
    out = os.path.join(ROOT, "build", "gds")
    os.makedirs(out, exist_ok=True)
    for name in names:
        gds = os.path.join(out, name + ".gds")
        BLOCKS[name]().save(gds)
        print(f"{name}: {gds}")
        if "--png" in args:
            png(gds, os.path.join(ROOT, "layout", name + ".png"))


if __name__ == "__main__":
    main(sys.argv[1:])
