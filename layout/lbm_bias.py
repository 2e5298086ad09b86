#!/usr/bin/env python3
# Layout of the bias network, placed and wired over devices from the kit's Magic generators.

import os

from lbm_draw import OUT, Router, cuts, fingers, layout, mos, pin, put, rect, res, row, sizes, span, tracks, write

# nfet mirror from west to east, the copy in halves about the reference
NFETS = ["dummy", "xmcopy_a", "xmref", "xmcopy_b", "dummy"]

# pfet mirror from west to east, each output in halves about the diode
PFETS = ["dummy", "xmprf_a", "xmplo_a", "xmpgm_a", "xmpsw_a", "xmpbuf_a", "xmpdio",
         "xmpbuf_b", "xmpsw_b", "xmpgm_b", "xmplo_b", "xmprf_b", "dummy"]

# output tracks over the pfet row, bottom up
OUTPUTS = [("xmpbuf", "ib_buf"), ("xmpsw", "ib_sw"), ("xmpgm", "ib_gm"), ("xmplo", "ib_lo"), ("xmprf", "ib_rf")]


def bias():
    cell = layout.create_cell("lbm_bias")
    r = Router(cell)
    gap = 0.8

    size = sizes("lbm_bias")
    nfet_tiles = [mos("nfet", *fingers(size["xmref" if name == "dummy" else name])) for name in NFETS]
    pfet_tiles = [mos("pfet", *fingers(size[PFETS[1] if name == "dummy" else name])) for name in PFETS]
    unit, half = nfet_tiles[0], pfet_tiles[0]
    switch, inv_n = (mos("nfet", *fingers(size[name])) for name in ("xmnsw", "xminvn"))
    pull_up, inv_p = (mos("pfet", *fingers(size[name])) for name in ("xmpup", "xminvp"))
    shift = res(size["xrshift"]["w"], size["xrshift"]["l"])

    def link(first, last, name):
        """met2 along one bar from the first tile of a row to the last."""
        a, b = first.bar(name), last.bar(name)
        rect(cell, "met2", a[0], a[1], b[2], a[3])

    def source_to_rail(placed):
        """Source bar to guard rail in met2, at the east end of the bars."""
        s, rail = placed.bar("s"), placed.bar("b")
        rect(cell, "met2", s[2] - 0.28, rail[1], s[2], s[3])

    # west column: inverter, then the pull-up beside the pfet row
    x_pull = -span(pfet_tiles) / 2 - gap - pull_up.ring[2]
    x_inv = x_pull + pull_up.ring[0] - gap - inv_p.ring[2]
    edge = -(x_inv + inv_p.ring[0]) + gap

    # vss strap along the bottom edge
    c_vss = 0.8

    # nfet band: inverter and switch at the west, the mirror on the axis, the drain resistor at the east
    # The switch keeps 2 um from the mirror's ring for the gate line east of it.
    y_n = c_vss + 1.4
    mirror = row(cell, nfet_tiles, 0, y_n - unit.ring[1])
    x_switch = mirror[0].x + unit.ring[0] - 2.0 - switch.ring[2]
    sw_at = put(cell, switch, x_switch, y_n - switch.ring[1])
    invn_at = put(cell, inv_n, x_inv, y_n - inv_n.ring[1])
    x_shift = mirror[-1].x + unit.ring[2] + gap - shift.ring[0]
    shift_at = put(cell, shift, x_shift, y_n - shift.ring[1])
    top_n = y_n + max(2 * max(unit.ring[3], switch.ring[3], inv_n.ring[3]), shift.ring[3] - shift.ring[1])
    c1 = tracks(top_n, ["nsw", "nref", "iref", "pdb", "pd", "pbias"])

    # vdd strap under the pfet band
    c_vdd = c1["pbias"] + 1.2

    # pfet band: the matched row on the axis, pull-up and inverter at the west
    y_p = c_vdd + 1.2
    pfets = row(cell, pfet_tiles, 0, y_p - half.ring[1])
    pull_at = put(cell, pull_up, x_pull, y_p - pull_up.ring[1])
    invp_at = put(cell, inv_p, x_inv, y_p - inv_p.ring[1])
    top_p = y_p + 2 * half.ring[3]
    rect(cell, "nwell", invp_at.x + inv_p.ring[0] - 0.2, y_p - 0.2, span(pfet_tiles) / 2 + 0.2, top_p + 0.2)
    c2 = tracks(top_p, [net for _, net in OUTPUTS])

    # nfet mirror: gates and sources joined along the row, reference on the axis
    link(mirror[1], mirror[-2], "g")
    link(mirror[0], mirror[-1], "s")
    for placed, name in zip(mirror, NFETS):
        x = placed.x
        if name == "dummy":
            r.line("vss", x, placed.bar("g")[3], c_vss, bars=[(placed, b) for b in ("g", "d", "s", "b")], ends=[c_vss])
            continue
        if name == "xmref":
            r.line("nref", x - 1.0, placed.bar("d")[1], c1["nref"], bars=[(placed, "d")], ends=[c1["nref"]])
            r.line("iref", x + 1.0, placed.bar("g")[1], c1["iref"], bars=[(placed, "g")], ends=[c1["iref"]])
        else:
            r.line("nsw", x, placed.bar("d")[1], c1["nsw"], bars=[(placed, "d")], ends=[c1["nsw"]])
        r.line("vss", x, placed.bar("s")[3], c_vss, bars=[(placed, "s"), (placed, "b")], ends=[c_vss])

    # drain resistor: top end to iref, bottom end to nref, guard ring to vss
    r.line("iref", x_shift - 0.32, shift_at.bar("a")[1], c1["iref"], bars=[(shift_at, "a")], ends=[c1["iref"]])
    r.line("nref", x_shift + 0.32, shift_at.bar("b")[1], c1["nref"], bars=[(shift_at, "b")], ends=[c1["nref"]])
    r.line("vss", x_shift, shift_at.bar("sub")[3], c_vss, bars=[(shift_at, "sub")], ends=[c_vss])

    # switch: source to nsw, drain to pbias, gate carried east in met2 to its own line
    r.line("nsw", sw_at.x - 0.32, sw_at.bar("s")[1], c1["nsw"], bars=[(sw_at, "s")], ends=[c1["nsw"]])
    r.line("pbias", sw_at.x + 0.32, sw_at.bar("d")[1], c1["pbias"], bars=[(sw_at, "d")], ends=[c1["pbias"]])
    g = sw_at.bar("g")
    x_gate = sw_at.x + switch.ring[2] + 0.3
    rect(cell, "met2", g[2] - 0.1, g[1], x_gate + 0.3, g[3])
    drawn = cuts(cell, "met2", x_gate - 0.15, g[1], x_gate + 0.15, g[3], pad=False)
    r.claim("met3", "pdb", drawn["met3"])
    r.line("pdb", x_gate, g[1], c1["pdb"], ends=[c1["pdb"]])

    # inverter: one column, the nfet under the pfet, sources tied to their rails
    source_to_rail(invn_at)
    source_to_rail(invp_at)
    r.line("pdb", x_inv - 0.32, invn_at.bar("d")[1], invp_at.bar("d")[3], bars=[(invn_at, "d"), (invp_at, "d")], ends=[c1["pdb"]])
    r.line("pd", x_inv + 0.32, invn_at.bar("g")[1], invp_at.bar("g")[3], bars=[(invn_at, "g"), (invp_at, "g")], ends=[c1["pd"]])

    # guard rails of the small devices joined to the mirror rows, which carry them to the straps
    for first, last in ((invn_at, mirror[0]), (invp_at, pfets[0])):
        a, b = first.bar("b"), last.bar("b")
        rect(cell, "met2", a[0], a[1], b[2], a[3])

    # pull-up: drain to pbias, gate to pdb, source on its rail
    source_to_rail(pull_at)
    r.line("pbias", pull_at.x - 0.32, pull_at.bar("d")[3], c1["pbias"], bars=[(pull_at, "d")], ends=[c1["pbias"]])
    r.line("pdb", pull_at.x + 0.32, pull_at.bar("g")[3], c1["pdb"], bars=[(pull_at, "g")], ends=[c1["pdb"]])

    # pfet mirror: gates and sources joined along the row, diode on the axis
    link(pfets[1], pfets[-2], "g")
    link(pfets[0], pfets[-1], "s")
    net_of = dict(OUTPUTS)
    halves = {}
    for placed, name in zip(pfets, PFETS):
        x = placed.x
        if name == "dummy":
            r.line("vdd", x, placed.bar("g")[3], c_vdd, bars=[(placed, b) for b in ("g", "d", "s", "b")], ends=[c_vdd])
            continue
        if name == "xmpdio":
            r.line("pbias", x, placed.bar("g")[3], c1["pbias"], bars=[(placed, "g"), (placed, "d")], ends=[c1["pbias"]])
            for offset in (-1.2, 1.2):
                r.line("vdd", x + offset, placed.bar("s")[3], c_vdd, bars=[(placed, "s"), (placed, "b")], ends=[c_vdd])
            continue
        net = net_of[name.rsplit("_", 1)[0]]
        halves.setdefault(net, []).append(x)
        r.line(net, x, placed.bar("d")[1], c2[net], bars=[(placed, "d")], ends=[c2[net]])
        r.line("vdd", x, placed.bar("s")[3], c_vdd, bars=[(placed, "s"), (placed, "b")], ends=[c_vdd])

    # tracks
    r.track("nsw", c1["nsw"], sw_at.x - 0.32, mirror[-2].x)
    r.track("nref", c1["nref"], -1.0, x_shift + 0.32)
    r.track("iref", c1["iref"], -edge + 0.25, x_shift - 0.32)
    r.track("pdb", c1["pdb"], x_inv - 0.32, x_gate)
    r.track("pd", c1["pd"], -edge + 0.25, x_inv + 0.32)
    r.track("pbias", c1["pbias"], pull_at.x - 0.32, 0)
    for net, y in c2.items():
        r.track(net, y, min(halves[net]), edge - 0.25)

    # supplies
    west, east = -span(pfet_tiles) / 2, span(pfet_tiles) / 2
    r.track("vss", c_vss, -edge + 0.4, edge - 0.4, width=1.2)
    r.track("vdd", c_vdd, west, east, width=1.2)
    # taps every 12 um along the pfet row, under both straps
    reach = int((east - 1.0) // 12)
    for x in (12.0 * k for k in range(-reach, reach + 1)):
        r.tap("vss", x, c_vss)
        r.tap("vdd", x, c_vdd)
    for net, y in (("vss", c_vss), ("vdd", c_vdd)):
        rect(cell, "met5", -edge, y - 0.8, edge, y + 0.8)
        pin(cell, "met5", net, -edge, y - 0.8, -edge + 1.6, y + 0.8)

    # ports: iref and pd at the west edge, the outputs at the east edge
    for net in ("iref", "pd"):
        pin(cell, "met4", net, -edge, c1[net] - 0.2, -edge + 0.5, c1[net] + 0.2)
    for net, y in c2.items():
        pin(cell, "met4", net, edge - 0.5, y - 0.2, edge, y + 0.2)
    return cell


def main():
    write(bias(), os.path.join(OUT, "lbm_bias.gds"))


if __name__ == "__main__":
    main()
