"""ds_bias: the mirrors, the Ispec cell, the auxiliary law, the trim units and the replica loops."""
from devices import (Block, dummy_ends, finger, fingers, grid, interleave, isolated_pwell, mim,
                     mos_row, ntap_ring, ptap_ring, res_poly, row_width, shared, stack, track_depth)


def ds_bias():
    """Pin inverters, mirrors, Ispec cell, auxiliary-current law, trim units,
    the two replica loops and the gate filters (cells/ds_bias.spice)."""
    # sizes that may still change with the netlist
    MP1_W = 48                   # vb1 mirror, in 4 um fingers as Mp0 and Mp2
    MP3_W, MP3_NF = 94.4, 14     # sink-gate mirror, four of them
    MGX_W, MGX_NF = 120, 15      # law device
    CHAIN, CHAIN_L = 7, 5        # law reference: equal poly bars from xv to vss, xg on the last
    MGM_W, MGM_NF = 96, 12       # main-loop sense device
    MP4_W, MP4_NF = 16, 2        # main-loop load

    rows = {}                    # name: (segs, pfet, lvt, isolated)

    # PIN LOGIC: inverters, trim switches, their dumps to vss, parking devices
    rows["pins_p"] = ([
        (0.84, 0.15, ["en_b", "vdd", "t0_b"], ["aux_en", "trim0"]),
        (0.84, 0.15, ["t1_b", "vdd", "t2_b"], ["trim1", "trim2"]),
        (2, 0.15, ["u0", "itrim", "u1"], ["vss", "t0_b"]),
        (2, 0.15, ["u2", "itrim", "u3"], ["t1_b", "t2_b"]),
        (2, 0.15, ["u1", "vss", "u2"], ["trim0", "trim1"]),
        (2, 0.15, ["u3", "vss"], ["trim2"]),
        (2, 0.15, ["iaux", "itrim"], ["en_b"])], True, False, False)
    rows["pins_n"] = ([
        (0.42, 0.15, ["en_b", "vss", "t0_b"], ["aux_en", "trim0"]),
        (0.42, 0.15, ["t1_b", "vss", "t2_b"], ["trim1", "trim2"]),
        (0.42, 0.15, ["iaux", "vss"], ["en_b"]),
        (0.42, 0.15, ["vga_i", "vss"], ["en_b"])], False, False, False)

    # ISPEC, LAW AND TRIM UNITS: one array of 64 um2 units in two rows, dummies at the ends
    groups = [(("lv", "pgs_b"), 1), (("c0", "pgt"), 4), (("c3", "pgt"), 4), (("gax", "pgs_b"), 4),
              (("pcx", "pgs"), 4), (("pdx", "pgs_b"), 4), (("c2", "pgt"), 2), (("pbx", "pgs"), 1),
              (("pax", "pgs"), 1), (("pqx", "pgs"), 1), (("ptx", "pgt"), 1), (("c1", "pgt"), 1)]
    order = interleave(groups)
    for name, half in (("units_a", order[0::2]), ("units_b", order[1::2])):
        rows[name] = (dummy_ends([(8, 8, s, g) for s, g in shared(half, "vdd")], "vdd"),
                      True, False, False)
    # their cascodes, lvt, the two lvt diodes and the two start-up clamps
    casc = [("na", "pax", 2, 1), ("pgs", "pbx", 2, 1), ("nq", "pqx", 2, 1), ("pgt", "ptx", 2, 1),
            ("u1", "c1", 2, 1), ("u2", "c2", 4, 1), ("u0", "c0", 8, 1), ("u3", "c3", 8, 1),
            ("ga", "gax", 8, 1), ("nc", "pcx", 8, 1), ("pgs_b", "pdx", 8, 1)]
    rows["casc_p"] = ([(w, 0.5, *fingers(d, "vpk", s, n)) for d, s, w, n in casc]
                      + [(10, 0.5, *fingers("vsink", "vpk", "p3x", 4 * 16)),
                         (1, 2, ["vpk", "vdd"], ["vpk"]), (0.84, 2, ["vpc", "vdd"], ["vpc"]),
                         (2, 0.5, ["pgs_b", "vss", "pgt"], ["pgs", "pgs"])],
                      True, True, False)
    # law: Mga beside Mgx
    rows["law_n"] = (dummy_ends([(10, 2, *fingers("ga", "ga", "vss", 8)),
                                 (finger(MGX_W, MGX_NF), 2, *fingers("pgt", "ga", "xg", MGX_NF))],
                                "vss"), False, False, False)
    # law reference: Mv1 beside its follower Mv2, lvt
    rows["lawref_n"] = (dummy_ends([(10, 2, *fingers("lv", "xv", "vss", 4)),
                                    (8, 0.5, *fingers("vdd", "lv", "xv", 4))], "vss"),
                        False, True, False)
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

    # Two stacks of rows face a channel of met3 columns: every track and band runs in met2 to
    # its net's column on its own side, and a net on both sides joins its two columns by a met4
    # bridge.  The capacitors sit over the rows, each top plate on a met4 stub to its column.
    left = ["pins_n", "pins_p", "units_a", "units_b", "mp3_p", "casc_p", "law_n", "lawref_n",
            "ispec_n", "misc_n"]
    right = ["mirror_n", "mirror_p", "pair_n", "casc_n", "load_p", "ota_p", "mgm_n"]
    assert sorted(left + right) == sorted(rows)
    caps = {"L": [("lv", 16), ("vb1", 20), ("vcas", 30)],
            "R": [("vg_aux", 22), ("vga_i", 22), ("vg_main", 22), ("vgm_i", 22)]}
    res = [("vdd", "vcas", 0.35, 54),
           ("vgm_i", "vg_main", 0.35, 54), ("vga_i", "vg_aux", 0.35, 54)]
    wide = {"vdd": 4.0, "vss": 4.0}
    # rows whose rail carries tens of uA or more get wide source tracks: a drop there moves the
    # mirror it feeds (Mp3's 0.37 mA once shifted its sources 9 mV and the sink current 10 %)
    rails = {"mp3_p": {"vdd": 3.0}, "mirror_p": {"vdd": 2.0}, "misc_n": {"vss": 2.0},
             "units_a": {"vdd": 1.0}, "units_b": {"vdd": 1.0}, "mirror_n": {"vss": 1.0}}
    # nets that swing rail to rail when a pin or trim bit changes: their tracks and columns
    # keep a rail between them and the bias nets (a trim step kicked pgt through 8 fF)
    loud = {"aux_en", "trim0", "trim1", "trim2", "en_b", "t0_b", "t1_b", "t2_b", "itrim",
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
                y0 = (y + (2.1 if iso else 0.0) + 2.4 + track_depth(snets, rails.get(name))
                      + (0.6 if pfet else 0.0))
                r = mos_row(b, x0, y0, segs, pfet, lvt, feed="right" if side == "L" else "left",
                            order=snets, widths=rails.get(name))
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
        # both terminals below, each on a met2 stub of its own height; the law's chain beyond them
        side = "L" if tops["L"] < tops["R"] else "R"
        sgn = -1 if side == "L" else 1
        rx = xl - 4.0 if side == "L" else xr + 4.0
        ry = tops[side] + 1.5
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
        # the chain: bars turn at alternate ends; xv and xg leave from the bottom heads on
        # stubs of two heights, vss from the last bar's top
        heads = []
        for i in range(CHAIN):
            x = rx - 8 * 2.4 - 1.0 - i * 2.4 if side == "L" else rx + 8 * 2.4 + i * 2.4
            h = res_poly(b, x, ry + 5.6, 1.0, CHAIN_L, "high")
            heads.append(h if i % 2 == 0 else h[::-1])      # (the n_i end, the n_i+1 end)
        for i in range(CHAIN - 1):
            a, c = heads[i][1], heads[i + 1][0]
            b.box("met1", min(a[0], c[0]), a[1], max(a[2], c[2]), a[3])
        for net, (h1, h2, h3, h4), dy in (("xv", heads[0][0], 0.25), ("xg", heads[-1][0], 1.15),
                                          ("vss", heads[-1][1], 0.25)):
            c = (h1 + h3) / 2
            stack(b, c - 0.25, h2 + dy, c + 0.25, h2 + dy + 0.4, "met1", "met2")
            stubs.append((side, net, h2 + dy, h2 + dy + 0.4, c, "met2"))
        ry2 = ry + max(1.4 * 3 + 4.32 + 27, 5.6 + 4.32 + CHAIN_L) + 1.5
        far = rx + sgn * (8 * 2.4 + (CHAIN - 1) * 2.4 + 1.0 + 2.0)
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
                    x += w + 0.45          # met3.3d: 0.4 um beside wide metal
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
    # ports
    for net in ["vdd", "vss", "ib1", "ib2", "aux_en", "trim2", "trim1", "trim0", "vb1", "vcas",
                "vg_main", "vg_aux", "vgm_i", "vga_i", "vsink", "iaux", "so_r", "s5c"]:
        side = "L" if ("L", net) in span else "R"
        x, w = lane_x(side, net)
        b.label("met3", net, x + w / 2, sum(span[side, net]) / 2)
    return b
