"""Device and wiring primitives of the drawn blocks, in um on SKY130's layers (klayout.db)."""
import math

import klayout.db as db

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


GATE_UP = 0.2            # first contact band above the tallest diffusion of a mos_row
TRACK = 0.7              # pitch of a mos_row's met2 tracks below its diffusions


def mos_row(b, x0, y0, segs, pfet=False, lvt=False, gap=0.6, feed="right", order=None, widths=None):
    """Transistor diffusions of any width on one bottom edge y0, from x0: segs holds (w, l,
    strips, gates) per diffusion, nets as in nfet_row.  Each source/drain strip runs down in met1
    to its net's met2 track below the diffusions (so narrow devices route as wide ones); each gate
    runs up to its net's contact band (met1 strapped by met2) above the tallest.  A pfet row
    wants the n-well and n-tap ring that the caller draws.  Tracks and bands run from the feed
    side ("left" or "right") only as far as their net's last strip or gate.  Returns the row's
    geometry.  order gives the tracks from the diffusions down (default: first use); widths
    widens the tracks of the nets it names (default 0.4 um), for nets that carry current."""
    implant = "psdm" if pfet else "nsdm"
    ext = 0.045 if pfet else 0.0
    top = y0 + max(s[0] for s in segs)
    snets = order or list(dict.fromkeys(n for s in segs for n in s[2]))
    gnets = list(dict.fromkeys(n for s in segs for n in s[3]))
    tracks, y = {}, y0 - 0.5
    for net in snets:
        w = (widths or {}).get(net, TRACK - 0.3)
        tracks[net] = (y - w, y)
        y -= w + 0.3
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


def track_depth(nets, widths=None):
    """Depth of a mos_row's tracks below its diffusions."""
    return sum((widths or {}).get(net, TRACK - 0.3) + 0.3 for net in nets)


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
