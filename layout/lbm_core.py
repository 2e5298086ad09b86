#!/usr/bin/env python3
# Layout of the mixer core, placed and wired over devices from the kit's Magic generators.

import os
import sys

from lbm_draw import (OUT, Router, cuts, fingers, layout, mim, mos, pin, pins, place, put, rect, res, row,
                      sizes, span, split, tie, tracks, via, wire, write)


# blocks

# Both baluns put their pd pin at this x, east of the Gilbert cell's width, so that one core line joins them.
PD_X = 34.5


def gilbert():
    cell = layout.create_cell("lbm_gilbert")
    r = Router(cell)
    gap, stack, pitch, edge = 0.8, 0.8, 0.8, 30.5

    size = sizes("lbm_gilbert")
    quad = mos("nfet", *fingers(size["xsw1"], 2))
    pair = mos("nfet", *fingers(size["xgm_p"], 2))
    small = mos("nfet", *fingers(size["xrep"]))
    tail = mos("nfet", *fingers(size["xtail"], 2))
    reference = mos("nfet", *fingers(size["xref_gm"]))
    bias = mos("nfet", *fingers(size["xref_sw"]))
    bleed = mos("pfet", *fingers(size["xbleed_p"]))
    diode = mos("pfet", *fingers(size["xpdio"]))
    rgate, rrep, rdeg = (res(size[name]["w"], size[name]["l"]) for name in ("xrgp", "xrrep", "xrdeg_p"))
    rlob, rlo, rload = (res(size[name]["w"], size[name]["l"]) for name in ("xrlob", "xrlgp", "xrl_p"))
    crf, clo, cif = (mim(size[name]["w"], size[name]["l"]) for name in ("xcrf_p", "xclo_p", "xcif"))

    # rf caps and gate feed
    c0 = {"rf_bias": 1.0}
    y_r = 2.0 + rgate.ring[3]
    rrep_at = put(cell, rrep, 0, y_r)
    x_rg = pair.ring[2] - 0.085 + 0.8
    rg_p, rg_n = put(cell, rgate, -x_rg, y_r), put(cell, rgate, x_rg, y_r, True)
    x_crf = x_rg + rgate.ring[2] + 0.85 + crf.ring[2]
    crf_p, crf_n = put(cell, crf, -x_crf, y_r, True), put(cell, crf, x_crf, y_r)
    top_r = y_r + rgate.ring[3]

    # substrate tie and vss strap between the rf input and the tail
    y_vss1 = top_r + 1.2
    c1 = {"vss": y_vss1, "ib_gm": y_vss1 + 1.2}
    tie(cell, -27.5, y_vss1 - 0.45, 27.5, y_vss1 + 0.45)

    # tail mirror and degeneration in one row, the tail halves either side of the axis
    y_t = c1["ib_gm"] + 0.6 + tail.ring[3]
    t_west, t_east = row(cell, [tail, tail], 0, y_t)
    x_reference = t_east.x + tail.ring[2] + gap + reference.ring[2]
    ref_gm, leg = put(cell, reference, -x_reference, y_t), put(cell, reference, x_reference, y_t, True)
    x_rdeg = x_reference + reference.ring[2] + gap + rdeg.ring[2]
    rdeg_p, rdeg_n = put(cell, rdeg, -x_rdeg, y_t), put(cell, rdeg, x_rdeg, y_t, True)
    top_t = y_t + tail.ring[3]
    c2 = tracks(top_t, ["rf_gp", "rf_gn", "rf_bias", "rep_src", "tail", "src_p", "src_n", "pmir", "vss"])

    # gm pair as a cross-coupled pair of halves, dummies and the replica at the ends
    y_m1 = max(c2.values()) + pitch + pair.ring[3]
    y_m2 = y_m1 + 2 * pair.ring[3] + stack
    m_low = row(cell, [small, small, pair, pair, small, small], 0, y_m1)
    m_up = row(cell, [small, small, pair, pair, small, small], 0, y_m2)
    top_m = y_m2 + pair.ring[3]
    c3 = tracks(top_m, ["vss", "sw_p", "sw_n"])

    # switching quad as a cross-quad, gate rows [1 2 4 3] over [3 4 2 1]
    y_q1 = max(c3.values()) + pitch + quad.ring[3]
    y_q2 = y_q1 + 2 * quad.ring[3] + stack
    q_low = row(cell, [quad] * 4, 0, y_q1)
    q_up = row(cell, [quad] * 4, 0, y_q2)
    top_q = y_q2 + quad.ring[3]

    # pfet rows beside the quad, each bleeder abutting the diode (east) or the replica feed (west)
    x_diode = 10.0 + diode.ring[2]
    x_bleed = x_diode + diode.ring[2] - 0.17 + bleed.ring[2]
    y_p = top_q - bleed.ring[3]
    prep, pdio = put(cell, diode, -x_diode, y_p, True), put(cell, diode, x_diode, y_p)
    bleed_p, bleed_n = put(cell, bleed, -x_bleed, y_p, True), put(cell, bleed, x_bleed, y_p)
    x_pfet = x_bleed + bleed.ring[2]
    for side in (-1, 1):
        rect(cell, "nwell", side * 9.8, y_p - bleed.ring[3] - 0.2, side * (x_pfet + 0.2), top_q + 0.2)

    # loads
    x_load = x_pfet + 0.9 + rload.ring[2]
    y_load = (y_q1 - quad.ring[3] + top_q) / 2
    rl_p, rl_n = put(cell, rload, -x_load, y_load, True), put(cell, rload, x_load, y_load)
    c4 = tracks(top_q, ["if_p", "if_n", "lo_gp", "lo_gn", "vss"])
    c4["vdd"] = c4["vss"] + 1.2

    # quad gate bias
    y_bias = c4["vdd"] + 1.2 + rlo.ring[3]
    x_rlo = 5.8
    rlo_p, rlo_n = put(cell, rlo, -x_rlo, y_bias), put(cell, rlo, x_rlo, y_bias, True)
    rlob_at = put(cell, rlob, 0, c4["vdd"] + 1.2 + rlob.ring[3])
    top_b = y_bias + rlo.ring[3]
    ref_sw, sw_mir = row(cell, [bias, bias], -22.64, top_b - bias.ring[3])
    c5 = tracks(top_b, ["lo_bias", "ib_sw"])

    # lo and if caps
    y_step = max(c5.values()) + 0.9
    y_l = y_step + 1.6 + cif.ring[3]
    cif_at = put(cell, cif, 0, y_l)
    x_clo = cif.ring[2] + 1.6 + clo.ring[2]
    clo_p, clo_n = put(cell, clo, -x_clo, y_l, True), put(cell, clo, x_clo, y_l)
    top = y_l + cif.ring[3] + 1.0

    for net, cap in (("rf", crf_p), ("rf", crf_n), ("lo", clo_p), ("lo", clo_n)):
        side = "_p" if cap.x < 0 else "_n"
        r.plate(net + side, cap, "ring", "met3")
        r.plate(net + side, cap, "bottom", "met4")
        r.plate(net + "_g" + side[1], cap, "top", "met4")
    r.plate("if_n", cif_at, "ring", "met3")
    r.plate("if_n", cif_at, "bottom", "met4")
    r.plate("if_p", cif_at, "top", "met4")

    # rf input: pins at the bottom edge, plates to the gate feeds
    for side, cap, rg, net in ((-1, crf_p, rg_p, "p"), (1, crf_n, rg_n, "n")):
        strip = cap.bar("bottom")
        r.fill("met4", "rf_" + net, (strip[0], 0, strip[2], strip[1]))
        pin(cell, "met4", "rf_" + net, strip[0], 0, strip[2], 0.6)
        x = rg.x
        y_join = rg.bar("a")[1] + 0.45
        r.fill("met4", "rf_g" + net, (min(x, cap.bar("top")[2 if side < 0 else 0]) - 0.25, y_join - 0.25,
                                       max(x, cap.bar("top")[2 if side < 0 else 0]) + 0.25, y_join + 0.25))
        r.line("rf_g" + net, x, rg.bar("a")[1], c2["rf_g" + net], bars=[(rg, "a")], ends=[y_join, c2["rf_g" + net]])
        r.line("rf_bias", x, rg.bar("b")[3], c0["rf_bias"], bars=[(rg, "b")], ends=[c0["rf_bias"]])
        r.line("vss", x - side * 0.8, rg.bar("sub")[1], c1["vss"], bars=[(rg, "sub")], ends=[c1["vss"]])
    r.track("rf_bias", c0["rf_bias"], -x_rg, x_rg)
    r.line("rf_bias", -0.55, c0["rf_bias"], c2["rf_bias"], ends=[c0["rf_bias"], c2["rf_bias"]])
    r.line("rep_src", 0.6, rrep_at.bar("a")[1], c2["rep_src"], bars=[(rrep_at, "a")], ends=[c2["rep_src"]])
    r.line("vss", 0.2, rrep_at.bar("sub")[1], rrep_at.bar("b")[3], bars=[(rrep_at, "sub"), (rrep_at, "b")])
    r.line("vss", -1.25, rrep_at.bar("sub")[1], c1["vss"], bars=[(rrep_at, "sub")], ends=[c1["vss"]])

    # tail halves
    # The x values keep clear of the gate-feed, rf_bias and rep_src lines that rise through the band,
    # and of the vss via stacks at 8.5 um, whose via3 arrays would merge with those of a 0.9 um line.
    for side, half in ((-1, t_west), (1, t_east)):
        for x in (4.2, 6.4, 10.3):
            r.line("tail", side * x, half.bar("d")[1], c2["tail"], bars=[(half, "d")], ends=[c2["tail"]])
        for x in (5.0, 7.4, 12.3):
            r.line("vss", side * x, half.bar("s")[3], c1["vss"], bars=[(half, "s"), (half, "b")], width=0.9)
            r.step("vss", side * x, c1["vss"], 0.9, 0.9)
        r.line("ib_gm", side * 13.5, half.bar("g")[3], c1["ib_gm"], bars=[(half, "g")], ends=[c1["ib_gm"]])

    # reference, pfet leg and degeneration
    # xleg's vss line is on its inner side, since its via3 would come 0.05 um from the via stack at 18 um.
    r.line("ib_gm", ref_gm.x + 0.4, ref_gm.bar("g")[3], c1["ib_gm"], bars=[(ref_gm, "g"), (ref_gm, "d")], ends=[c1["ib_gm"]])
    r.line("vss", ref_gm.x - 0.4, ref_gm.bar("s")[3], c1["vss"], bars=[(ref_gm, "s"), (ref_gm, "b")], ends=[c1["vss"]])
    r.line("ib_gm", leg.x, leg.bar("g")[3], c1["ib_gm"], bars=[(leg, "g")], ends=[c1["ib_gm"]])
    r.line("pmir", leg.x + 0.65, leg.bar("d")[1], c2["pmir"], bars=[(leg, "d")], ends=[c2["pmir"]])
    r.line("vss", leg.x - 0.65, leg.bar("s")[3], c1["vss"], bars=[(leg, "s"), (leg, "b")], ends=[c1["vss"]])
    for rd, side in ((rdeg_p, -1), (rdeg_n, 1)):
        r.line("vss", rd.x, rd.bar("sub")[3], c1["vss"], bars=[(rd, "sub")], ends=[c1["vss"]])
        net = "src_" + ("p" if side < 0 else "n")
        r.line(net, rd.x + side * 1.5, rd.bar("a")[1], c2[net], bars=[(rd, "a")], ends=[c2[net]])
        r.line("tail", rd.x - side * 1.5, rd.bar("b")[1], c2["tail"], bars=[(rd, "b")], ends=[c2["tail"]])
    r.track("ib_gm", c1["ib_gm"], -edge, leg.x)
    pin(cell, "met4", "ib_gm", -edge, c1["ib_gm"] - 0.2, -edge + 0.5, c1["ib_gm"] + 0.2)
    r.track("tail", c2["tail"], -rdeg_n.x + 1.5, rdeg_n.x - 1.5)

    # gm pair: column A holds gm_p over gm_n, column B gm_n over gm_p
    for column, side in ((2, -1), (3, 1)):
        up, low = m_up[column], m_low[column]
        p_up = side < 0
        up_nets = ("rf_gp", "sw_p", "src_p") if p_up else ("rf_gn", "sw_n", "src_n")
        low_nets = ("rf_gn", "sw_n", "src_n") if p_up else ("rf_gp", "sw_p", "src_p")
        at = lambda offset: up.x + side * offset
        r.line(low_nets[1], at(1.6), low.bar("d")[1], c3[low_nets[1]], bars=[(low, "d")], ends=[c3[low_nets[1]]])
        r.line(up_nets[0], at(0.8), up.bar("g")[3], c2[up_nets[0]], bars=[(up, "g")], ends=[c2[up_nets[0]]])
        r.line(up_nets[2], at(0.0), up.bar("s")[3], c2[up_nets[2]], bars=[(up, "s")], ends=[c2[up_nets[2]]])
        r.line(up_nets[1], at(-0.8), up.bar("d")[1], c3[up_nets[1]], bars=[(up, "d")], ends=[c3[up_nets[1]]])
        r.line(low_nets[0], at(-0.8), low.bar("g")[3], c2[low_nets[0]], bars=[(low, "g")], ends=[c2[low_nets[0]]])
        r.line(low_nets[2], at(-1.6), low.bar("s")[3], c2[low_nets[2]], bars=[(low, "s")], ends=[c2[low_nets[2]]])
    for column in (1, 4, 5):
        bars = [(t[column], b) for t in (m_up, m_low) for b in ("g", "d", "s", "b")]
        r.line("vss", m_up[column].x, m_up[column].bar("g")[3], c2["vss"], bars=bars, ends=[c2["vss"]])
    corner, rep = m_up[0], m_low[0]
    r.line("vss", corner.x, corner.bar("g")[3], corner.bar("b")[1], bars=[(corner, b) for b in ("g", "d", "s", "b")])
    r.line("rf_bias", rep.x - 0.4, rep.bar("g")[3], c2["rf_bias"], bars=[(rep, "g"), (rep, "d")], ends=[c2["rf_bias"]])
    r.line("rep_src", rep.x + 0.4, rep.bar("s")[3], c2["rep_src"], bars=[(rep, "s")], ends=[c2["rep_src"]])

    # quad: drains shared by column, gates up to the lo tracks, sources down to the sw tracks
    up_devices, low_devices = (1, 2, 4, 3), (3, 4, 2, 1)
    gate = {1: "lo_gp", 4: "lo_gp", 2: "lo_gn", 3: "lo_gn"}
    drain = {1: "if_p", 3: "if_p", 2: "if_n", 4: "if_n"}
    source = {1: "sw_p", 2: "sw_p", 3: "sw_n", 4: "sw_n"}
    for column in range(4):
        up, low = q_up[column], q_low[column]
        side = 1 if column < 2 else -1
        at = lambda offset: up.x + side * offset
        a, b = up_devices[column], low_devices[column]
        r.line(drain[a], at(-0.365), low.bar("d")[1], c4[drain[a]], bars=[(low, "d"), (up, "d")], ends=[c4[drain[a]]])
        r.line(gate[a], at(1.1), up.bar("g")[1], c4[gate[a]], bars=[(up, "g")], ends=[c4[gate[a]]])
        r.line(gate[b], at(0.365), low.bar("g")[1], c4[gate[b]], bars=[(low, "g")], ends=[c4[gate[b]]])
        r.line(source[a], at(-1.1), up.bar("s")[3], c3[source[a]], bars=[(up, "s")], ends=[c3[source[a]]])
        r.line(source[b], at(1.1), low.bar("s")[3], c3[source[b]], bars=[(low, "s")], ends=[c3[source[b]]])
    rail_end = q_up[3].bar("b")[2]
    for side in (-1, 1):
        for t in (q_up, q_low):
            rail = t[0].bar("b")
            wire(cell, "met2", [(side * (rail_end - 0.1), (rail[1] + rail[3]) / 2), (side * (rail_end + 0.4), (rail[1] + rail[3]) / 2)], rail[3] - rail[1])
        x = side * (rail_end + 0.35)
        r.line("vss", x, q_up[0].bar("b")[3], c3["vss"], bars=[], ends=[c3["vss"]])
        for t in (q_up, q_low):
            rail = t[0].bar("b")
            cuts(cell, "met2", x - 0.15, rail[1], x + 0.15, rail[3], pad=False)

    # pfet rows, gate and source bars joined in met2 across the shared ring edge
    for side, bleeder, base, net in ((-1, bleed_p, prep, "if_p"), (1, bleed_n, pdio, "if_n")):
        for name in ("g", "s"):
            bars = (base.bar(name), bleeder.bar(name))
            rect(cell, "met2", min(b[0] for b in bars), bars[0][1], max(b[2] for b in bars), bars[0][3])
        r.line("pmir", base.x, base.bar("g")[3], c2["pmir"], bars=[(base, "g")] + ([(base, "d")] if side > 0 else []), ends=[c2["pmir"]])
        r.line("vdd", base.x + side * 0.65, base.bar("b")[1], c4["vdd"], bars=[(base, "s"), (base, "b")], ends=[c4["vdd"]])
        for offset in (-3.2, 0.6):
            r.line("vdd", bleeder.x + side * offset, bleeder.bar("b")[1], c4["vdd"], bars=[(bleeder, "s"), (bleeder, "b")], ends=[c4["vdd"]])
        for offset in (-1.3, 2.6):
            r.line(net, bleeder.x + side * offset, bleeder.bar("d")[1], c4["if_p"], bars=[(bleeder, "d")], ends=[c4["if_p"]])
    r.line("rf_bias", prep.x + 0.65, prep.bar("d")[3], c2["rf_bias"], bars=[(prep, "d")], ends=[c2["rf_bias"]])

    # loads
    for side, load, net in ((-1, rl_p, "if_p"), (1, rl_n, "if_n")):
        r.line("vdd", load.x + side * 0.95, load.bar("a")[1], c4["vdd"], bars=[(load, "a")], width=0.9)
        r.step("vdd", load.x + side * 0.95, c4["vdd"], 0.9, 0.9)
        r.line(net, load.x - side * 0.95, load.bar("b")[1], c4["if_p"], bars=[(load, "b")], ends=[c4["if_p"]], width=0.9)
        r.line("vss", load.x, load.bar("sub")[1], c4["vss"], bars=[(load, "sub")], ends=[c4["vss"]])

    # quad gate bias: the bias resistor takes vdd at the tap itself
    for side, rl, net in ((-1, rlo_p, "lo_gp"), (1, rlo_n, "lo_gn")):
        r.line("lo_bias", rl.x, rl.bar("a")[1], c5["lo_bias"], bars=[(rl, "a")], ends=[c5["lo_bias"]])
        r.line(net, rl.x, rl.bar("b")[3], c4[net], bars=[(rl, "b")], ends=[c4[net]])
        r.line("vss", rl.x - side * 0.75, rl.bar("sub")[3], c4["vss"], bars=[(rl, "sub")], ends=[c4["vss"]])
    r.line("lo_bias", 0, rlob_at.bar("a")[1], c5["lo_bias"], bars=[(rlob_at, "a")], ends=[c5["lo_bias"]])
    r.line("vdd", -0.8, rlob_at.bar("b")[3], c4["vdd"], bars=[(rlob_at, "b")], ends=[c4["vdd"]])
    r.line("vss", 0.8, rlob_at.bar("sub")[3], c4["vss"], bars=[(rlob_at, "sub")], ends=[c4["vss"]])
    r.line("ib_sw", ref_sw.x - 0.4, ref_sw.bar("d")[1], c5["ib_sw"], bars=[(ref_sw, "d"), (ref_sw, "g")], ends=[c5["ib_sw"]])
    r.line("vss", ref_sw.x + 0.4, ref_sw.bar("s")[3], c4["vss"], bars=[(ref_sw, "s"), (ref_sw, "b")], ends=[c4["vss"]])
    r.line("ib_sw", sw_mir.x - 0.4, sw_mir.bar("g")[1], c5["ib_sw"], bars=[(sw_mir, "g")], ends=[c5["ib_sw"]])
    r.line("lo_bias", sw_mir.x + 0.4, sw_mir.bar("d")[1], c5["lo_bias"], bars=[(sw_mir, "d")], ends=[c5["lo_bias"]])
    r.line("vss", sw_mir.x - 0.4, sw_mir.bar("s")[3], c4["vss"], bars=[(sw_mir, "s"), (sw_mir, "b")], ends=[c4["vss"]])
    r.track("lo_bias", c5["lo_bias"], sw_mir.x + 0.4, rlo_n.x)
    r.track("ib_sw", c5["ib_sw"], -edge, sw_mir.x - 0.4)
    pin(cell, "met4", "ib_sw", -edge, c5["ib_sw"] - 0.2, -edge + 0.5, c5["ib_sw"] + 0.2)

    # lo and if caps: lines up from the c4 tracks, then met4 onto the plates
    for net, x, cap in (("lo_gp", -11.0, clo_p), ("lo_gn", 11.0, clo_n), ("if_p", -7.0, cif_at)):
        r.line(net, x, c4[net], y_step, ends=[c4[net], y_step])
        r.fill("met4", net, (x - 0.25, y_step - 0.25, x + 0.25, cap.bar("top")[1] + 0.5))
    # if_n drops to the if_p height east of the quad, so that both IF sides leave at one height
    strip = cif_at.bar("bottom")
    x_if = (strip[0] + strip[2]) / 2
    r.line("if_n", x_if, c4["if_p"], cif_at.bar("ring")[1] + 0.5, ends=[c4["if_n"], c4["if_p"]])
    for cap, net in ((clo_p, "lo_p"), (clo_n, "lo_n")):
        strip = cap.bar("bottom")
        r.fill("met4", net, (strip[0], strip[3], strip[2], top))
        pin(cell, "met4", net, strip[0], top - 0.6, strip[2], top)

    # tracks
    for net in ("sw_p", "sw_n"):
        r.track(net, c3[net], -5.69, 5.69)
    r.track("rf_gp", c2["rf_gp"], -3.3, 1.7)
    r.track("rf_gn", c2["rf_gn"], -1.7, 3.3)
    r.track("src_p", c2["src_p"], rdeg_p.x - 1.5, 0.9)
    r.track("src_n", c2["src_n"], -0.9, rdeg_n.x + 1.5)
    r.track("rf_bias", c2["rf_bias"], prep.x + 0.65, -0.55)
    r.track("rep_src", c2["rep_src"], rep.x + 0.4, 0.6)
    r.track("pmir", c2["pmir"], prep.x, leg.x + 0.65)
    r.track("lo_gp", c4["lo_gp"], -11.0, 4.3)
    r.track("lo_gn", c4["lo_gn"], -4.3, 11.0)
    r.track("if_p", c4["if_p"], -edge, 4.96)
    r.track("if_n", c4["if_n"], -1.9, x_if)
    r.track("if_n", c4["if_p"], x_if, edge)
    pin(cell, "met4", "if_p", -edge, c4["if_p"] - 0.2, -edge + 0.5, c4["if_p"] + 0.2)
    pin(cell, "met4", "if_n", edge - 0.5, c4["if_p"] - 0.2, edge, c4["if_p"] + 0.2)

    # supplies: vss spines at both sides, one vdd tap on the axis
    for name, y in (("c1", c1["vss"]), ("c2", c2["vss"]), ("c3", c3["vss"]), ("c4", c4["vss"])):
        r.track("vss", y, -29.5, 29.5, width=1.2 if name == "c1" else 0.4)
    for x in (-29.5, 29.5):
        r.line("vss", x, c1["vss"], c4["vss"], ends=[c2["vss"], c3["vss"], c4["vss"]])
        r.step("vss", x, c1["vss"])
    r.track("vdd", c4["vdd"], -x_load - 1.15, x_load + 1.15, width=1.2)
    r.tap("vdd", 0, c4["vdd"], 4.8)
    rect(cell, "met5", -edge, c4["vdd"] - 0.8, edge, c4["vdd"] + 0.8)
    rect(cell, "met5", -edge, c1["vss"] - 0.8, edge, c1["vss"] + 0.8)
    for x in (-25.0, -18.0, -8.5, 8.5, 18.0, 25.0):
        r.tap("vss", x, c1["vss"])
        drawn = via(cell, "met1", "met4", x - 0.5, c1["vss"] - 0.4, x + 0.5, c1["vss"] + 0.4)
        r.claim("met3", "vss", drawn["met3"])
    pin(cell, "met5", "vdd", -edge, c4["vdd"] - 0.8, -edge + 1.6, c4["vdd"] + 0.8)
    pin(cell, "met5", "vss", -edge, c1["vss"] - 0.8, -edge + 1.6, c1["vss"] + 0.8)

    # inner nets that benches probe
    for net, y, x in (("rf_gp", c2["rf_gp"], -1.0), ("rf_gn", c2["rf_gn"], 1.0), ("src_p", c2["src_p"], -12.0),
                      ("src_n", c2["src_n"], 12.0), ("sw_p", c3["sw_p"], -3.0), ("sw_n", c3["sw_n"], 3.0),
                      ("lo_gp", c4["lo_gp"], -8.0), ("lo_gn", c4["lo_gn"], 8.0)):
        pin(cell, "met4", net, x - 0.25, y - 0.2, x + 0.25, y + 0.2)
    return cell


def rf_balun():
    cell = layout.create_cell("lbm_rf_balun")
    r = Router(cell)
    gap, stack, pitch, cap_gap = 0.8, 0.8, 0.8, 1.6
    x_pin = 29.135

    size = sizes("lbm_rf_balun")
    cg = mos("nfet", *fingers(size["xmcg"]), ends=2)
    cs = mos("nfet", *fingers(size["xmcs"]), ends=2)
    cg_rep = mos("nfet", *fingers(size["xmcgrep"]))
    cs_rep = mos("nfet", *fingers(size["xmcsrep"]))
    sink_west, sink_east = (mos("nfet", *part) for part in split(size["xmsink"], 2))
    sink_ref = mos("nfet", *fingers(size["xmsinkdiode"]))
    ref, ref_out, shift = (mos("nfet", *fingers(size[name])) for name in ("xmdiode", "xmref", "xmshift"))
    pcg, pcs, pdiode, psink = (mos("pfet", *fingers(size[name])) for name in ("xpcgrep", "xpcsrep", "xppdiode", "xpsink"))
    rload, rrep, rshift, rbias = (res(size[name]["w"], size[name]["l"]) for name in ("xrloadp1", "xrrep", "xrshift", "xrcsbias"))
    cin, ccg, ccs, cphase = (mim(size[name]["w"], size[name]["l"]) for name in ("xcin1", "xccg1", "xccs1", "xcphase"))

    def join(placed, first, second):
        """met2 inside a tile between two of its bars, at the east end of their common span."""
        a, b = placed.bar(first), placed.bar(second)
        x2 = min(a[2], b[2])
        rect(cell, "met2", x2 - 0.28, min(a[1], b[1]), x2, max(a[3], b[3]))

    def link(west, east, name):
        """met2 between the same bar of two abutted tiles."""
        a, b = west.bar(name), east.bar(name)
        rect(cell, "met2", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]))

    def reach(net, bar, x):
        """A bar drawn on in met2 to x, with a via2 there for a met3 line."""
        rect(cell, "met2", min(x - 0.3, bar[0] + 0.1), bar[1], max(x + 0.3, bar[2] - 0.1), bar[3])
        drawn = cuts(cell, "met2", x - 0.15, bar[1], x + 0.15, bar[3], pad=False)
        r.claim("met3", net, drawn["met3"])

    # input coupling row
    y_in = 1.2 + cin.ring[3]
    x_in = cin.ring[2] + cap_gap / 2
    x_out = x_in + 2 * cin.ring[2] + cap_gap
    in_caps = [put(cell, cin, -x_out, y_in), put(cell, cin, -x_in, y_in, True),
               put(cell, cin, x_in, y_in), put(cell, cin, x_out, y_in, True)]
    edge = x_out + cin.ring[2]
    top_in = y_in + cin.ring[3]
    for cap in in_caps:
        r.plate("rf_x", cap, "top", "met4")
        r.plate("in", cap, "bottom", "met4")
        r.plate("in", cap, "ring", "met3")

    # CG decoupling and CS coupling columns
    x_col = edge - ccg.ring[2]
    y_c1 = top_in + cap_gap + ccg.ring[3]
    y_c2 = y_c1 + 2 * ccg.ring[3] + cap_gap
    cg_caps = [put(cell, ccg, -x_col, y, True) for y in (y_c1, y_c2)]
    cs_caps = [put(cell, ccs, x_col, y) for y in (y_c1, y_c2)]
    for cap in cg_caps:
        r.plate("cg_gate", cap, "top", "met4")
        r.plate("vss", cap, "bottom", "met4")
        r.plate("vss", cap, "ring", "met3")
    for cap in cs_caps:
        r.plate("cs_gate", cap, "top", "met4")
        r.plate("rf_x", cap, "bottom", "met4")
        r.plate("rf_x", cap, "ring", "met3")
    top_caps = y_c2 + ccg.ring[3]

    # row one: sink parts around their reference, CG and CS with their replicas outside
    # CG and CS stand clear of the sink gate line at x = -16 um and the CS replica feed at 19 um.
    y_r1 = top_in + 2.2
    sinks = row(cell, [sink_west, sink_ref, sink_east], 0, y_r1 - sink_ref.ring[1])
    x_pair = 20.77
    cg_at = put(cell, cg, -x_pair, y_r1 - cg.ring[1])
    cs_at = put(cell, cs, x_pair, y_r1 - cs.ring[1], True)
    cg_rep_at = put(cell, cg_rep, cg_at.x + cg.ring[0] + 0.17 - cg_rep.ring[2], y_r1 - cg_rep.ring[1])
    cs_rep_at = put(cell, cs_rep, cs_at.x + cs.ring[2] - 0.17 - cs_rep.ring[0], y_r1 - cs_rep.ring[1])
    top_r1 = y_r1 + 2 * max(cg.ring[3], cs.ring[3], sink_ref.ring[3])
    y_land = top_in + 1.75
    y_vss = y_r1 + 1.0
    tie(cell, cg_rep_at.x + cg_rep.ring[0], top_in + 0.8, cs_rep_at.x + cs_rep.ring[2], top_in + 1.4)
    for placed in (sinks[0], sinks[2], cg_at, cs_at):
        rect(cell, "met1", placed.x - 0.25, top_in + 1.3, placed.x + 0.25, y_r1 + 0.1)

    # loads, p n p n
    c1 = {"cg_gate": top_r1 + pitch, "cs_replica": top_r1 + 2 * pitch, "shield_p": top_r1 + 3 * pitch}
    c1["out_p"] = c1["shield_p"] + 1.0
    c1["out_n"] = c1["out_p"] + 1.2
    c1["shield_n"] = c1["out_n"] + 1.0
    y_load = c1["shield_n"] + 0.6 - rload.ring[1]
    loads = [put(cell, rload, (index - 1.5) * (2 * rload.ring[2] + gap), y_load) for index in range(4)]
    top_load = y_load + rload.ring[3]
    y_vdd = top_load + 0.8

    # pfet mirror: CS feed, sink feed beside the reference diode, CG feed
    y_p1 = top_load + cap_gap - pcs.ring[1]
    cs_feed = put(cell, pcs, 0, y_p1)
    y_p2 = y_p1 + pcs.ring[3] + stack - pdiode.ring[1]
    sink_feed, diode_at = row(cell, [psink, pdiode], 0, y_p2)
    y_p3 = y_p2 + pdiode.ring[3] + stack - pcg.ring[1]
    cg_feed = put(cell, pcg, 0, y_p3)
    rect(cell, "nwell", sink_feed.x + psink.ring[0] - 0.2, y_p1 + pcs.ring[1] - 0.2,
         diode_at.x + pdiode.ring[2] + 0.2, y_p3 + pcg.ring[3] + 0.2)

    # west column: phase trim on out_p, CG replica resistor
    # The trim's bottom plate keeps 1.2 um from the riser, and the resistor's lines 1.2 um from the plate.
    x_riser = x_pin - 0.5
    x_trim = -x_riser - 0.15 - 1.25 - cphase.ring[2]
    trim = put(cell, cphase, x_trim, c1["out_p"], True)
    y_res = y_vss + 0.9
    x_rrep = x_trim + cphase.ring[0] - 0.8
    rrep_at = put(cell, rrep, x_rrep, y_res - rrep.ring[1])

    # east column: CS bias resistors, then the level-shift sink, the ib diode and xmref
    x_rbias = edge - 2 * ccs.ring[2] - 0.9 - rbias.ring[2]
    x_rshift = x_rbias + rbias.ring[0] - gap - rshift.ring[2]
    rshift_at = put(cell, rshift, x_rshift, y_res - rshift.ring[1])
    rbias_at = put(cell, rbias, x_rbias, y_res - rbias.ring[1])
    x_ref = x_rbias + rbias.ring[0] - 0.78
    y_shift = y_res + 2 * rbias.ring[3] + stack - shift.ring[1]
    shift_at = put(cell, shift, x_ref, y_shift, True)
    y_ref = y_shift + shift.ring[3] + stack - ref.ring[1]
    ref_at = put(cell, ref, x_ref, y_ref)
    ref_out_at = put(cell, ref_out, x_ref, y_ref + ref.ring[3] + stack - ref_out.ring[1])

    # The top edge keeps 1.05 um over the CG feed for the pd track and the pins, and stays at or above the caps' columns.
    top = max(top_caps, y_p3 + pcg.ring[3] + 1.05)

    # input strips paired at the gaps, down to a bus on the bottom edge
    west, east = in_caps[0].bar("bottom"), in_caps[3].bar("bottom")
    for first, second in ((in_caps[0], in_caps[1]), (in_caps[2], in_caps[3])):
        a, b = first.bar("bottom"), second.bar("bottom")
        r.fill("met4", "in", (a[0], a[1], b[2], a[3]))
        r.fill("met4", "in", (a[0], 0.5, b[2], a[1] + 0.1))
    r.fill("met4", "in", (west[0], 0, east[2], 1.0))
    pin(cell, "met4", "in", -0.85, 0, 0.85, 0.6)

    # rf_x plates: bridged across the axis, over each strip pair, and up the CS coupling strips
    a, b = in_caps[1].bar("top"), in_caps[2].bar("top")
    r.fill("met4", "rf_x", (a[2] - 0.3, a[1], b[0] + 0.3, a[3]))
    y_bridge = in_caps[0].bar("bottom")[3] + 0.35
    for first, second in ((in_caps[0], in_caps[1]), (in_caps[2], in_caps[3])):
        a, b = first.bar("top"), second.bar("top")
        r.fill("met4", "rf_x", (a[2] - 0.8, a[3] - 0.3, a[2], y_bridge + 0.5))
        r.fill("met4", "rf_x", (b[0], b[3] - 0.3, b[0] + 0.8, y_bridge + 0.5))
        r.fill("met4", "rf_x", (a[2] - 0.8, y_bridge, b[0] + 0.8, y_bridge + 0.5))
    plate_top = in_caps[1].bar("top")[3]
    strip = cs_caps[0].bar("bottom")
    r.fill("met4", "rf_x", (in_caps[3].bar("top")[2] - 0.5, plate_top - 0.5, strip[2], strip[1] + 0.5))
    r.fill("met4", "rf_x", (strip[0], strip[3] - 0.1, strip[2], cs_caps[1].bar("bottom")[1] + 0.1))

    # rf_x lines from the CG source and the sink drains straight down onto the plates
    # Drain lines leave upwards and source lines downwards, so a drain and a source share each x.
    drains = [cg_at.x - 1.5, cg_at.x + 0.6]
    rf_lines = [(cg_at, "s", x) for x in drains]
    rf_lines += [(placed, "d", placed.x + offset) for placed in (sinks[0], sinks[2]) for offset in (-1.4, 1.4)]
    for placed, bar, x in rf_lines:
        r.line("rf_x", x, placed.bar(bar)[3], y_land, bars=[(placed, bar)], width=0.9)
        r.step("rf_x", x, y_land, 0.9, 0.9)
        r.fill("met4", "rf_x", (x - 0.5, plate_top - 0.3, x + 0.5, y_land + 0.45))
    x = sinks[0].x + 1.4
    pin(cell, "met4", "rf_x", x - 0.5, plate_top - 0.2, x + 0.5, plate_top + 0.4)

    # row one: gates, diodes and sources
    link(cg_rep_at, cg_at, "g")
    join(cg_rep_at, "d", "g")
    join(sinks[1], "d", "g")
    join(cs_rep_at, "s", "b")
    g0, g2 = sinks[0].bar("g"), sinks[2].bar("g")
    rect(cell, "met2", g0[2] - 0.1, g0[1], g2[0] + 0.1, g0[3])
    sources = [(cs_at, -x) for x in drains]
    sources += [(placed, placed.x + offset) for placed in (sinks[0], sinks[2]) for offset in (-2.8, 0.0, 2.8)]
    for placed, x in sources:
        width = 1.3 if placed is cs_at else 0.9
        r.line("vss", x, placed.bar("s")[3], placed.bar("b")[1], bars=[(placed, "s"), (placed, "b")], width=width)
        r.step("vss", x, y_vss, width, 0.9)

    # CG replica source through xrrep
    x = cg_rep_at.x - 0.15
    r.line("replica_x", x, cg_rep_at.bar("s")[3], y_land, bars=[(cg_rep_at, "s")], ends=[y_land])
    r.line("replica_x", x_rrep + 0.35, rrep_at.bar("b")[3], y_land, bars=[(rrep_at, "b")], ends=[y_land])
    r.track("replica_x", y_land, x_rrep + 0.35, x)
    r.line("vss", x_rrep - 0.35, rrep_at.bar("sub")[3], y_vss, bars=[(rrep_at, "sub")], ends=[y_vss])
    a, sub = rrep_at.bar("a"), rrep_at.bar("sub")
    rect(cell, "met2", sub[0] + 0.06, sub[1], sub[0] + 0.34, a[3])
    rect(cell, "met2", sub[0] + 0.06, a[1], a[0] + 0.1, a[3])

    # outputs
    # 1.3 um lines land with three by two cut arrays, for up to 2.9 mA in xmcs at ff_hot
    for side, placed, net in ((1, cg_at, "out_p"), (-1, cs_at, "out_n")):
        for x in drains:
            r.line(net, side * x, placed.bar("d")[1], c1[net], bars=[(placed, "d")], width=1.3)
            r.step(net, side * x, c1[net], 1.3, 0.8)
    for load, net in zip(loads, ("out_p", "out_n", "out_p", "out_n")):
        r.line(net, load.x, load.bar("b")[3], c1[net], bars=[(load, "b")], width=1.3)
        r.step(net, load.x, c1[net], 1.3, 0.8)
        r.line("vdd", load.x, load.bar("a")[1], y_vdd, bars=[(load, "a")], width=1.3)
        r.step("vdd", load.x, y_vdd, 1.3, 0.9)
        side = 1 if load.x > 0 else -1
        r.line("vss", load.x + side * 2.2, load.bar("sub")[3], c1["shield_n"], bars=[(load, "sub")], ends=[c1["shield_n"]])
    r.plate("out_p", trim, "top", "met4")
    r.plate("vss", trim, "bottom", "met4")
    r.plate("vss", trim, "ring", "met3")
    r.track("out_p", c1["out_p"], trim.bar("top")[2] - 0.5, loads[2].x, width=0.8)
    r.track("out_n", c1["out_n"], loads[1].x, x_riser, width=0.8)
    strip = trim.bar("bottom")
    r.fill("met4", "vss", (strip[0], y_vss, strip[2], strip[1] + 0.1))
    for side, net in ((-1, "out_p"), (1, "out_n")):
        r.line(net, side * x_riser, c1[net], top - 0.5, ends=[c1[net], top - 0.5])
        r.fill("met4", net, (side * x_pin - 0.85, top - 1.0, side * x_pin + 0.85, top))
        pin(cell, "met4", net, side * x_pin - 0.85, top - 0.6, side * x_pin + 0.85, top)

    # shields under out_p and over out_n, tied through the sink reference's source line
    for net in ("shield_p", "shield_n"):
        r.track("vss", c1[net], -16.0, 16.0)
    r.line("vss", sinks[1].x, sinks[1].bar("b")[1], c1["shield_n"], bars=[(sinks[1], "s"), (sinks[1], "b")],
           ends=[c1["shield_p"], c1["shield_n"]])
    r.step("vss", sinks[1].x, y_vss, 0.3, 0.9)

    # CG gate
    x_spine = -17.0
    r.line("cg_gate", cg_at.x + 2.55, cg_at.bar("g")[1], c1["cg_gate"], bars=[(cg_at, "g")], ends=[c1["cg_gate"]])
    r.track("cg_gate", c1["cg_gate"], cg_at.x + 2.55, x_spine)
    r.line("cg_gate", x_spine, c1["cg_gate"], cg_feed.bar("d")[3], bars=[(cg_feed, "d")], ends=[c1["cg_gate"], y_p3])
    r.track("cg_gate", y_p3, cg_caps[1].bar("top")[2] - 0.5, x_spine)
    a, b = cg_caps[0].bar("top"), cg_caps[1].bar("top")
    r.fill("met4", "cg_gate", (a[2] - 1.0, a[3] - 0.3, a[2], b[1] + 0.3))
    pin(cell, "met4", "cg_gate", x_spine - 0.75, c1["cg_gate"] - 0.2, x_spine - 0.25, c1["cg_gate"] + 0.2)

    # CS gate
    r.line("cs_gate", cs_at.x - 2.55, cs_at.bar("g")[1], c1["cg_gate"], bars=[(cs_at, "g")], ends=[c1["cg_gate"]])
    r.line("cs_gate", x_rbias, rbias_at.bar("b")[1], c1["cg_gate"], bars=[(rbias_at, "b")], ends=[c1["cg_gate"]])
    r.track("cs_gate", c1["cg_gate"], cs_at.x - 2.55, cs_caps[0].bar("top")[0] + 0.5)
    a, b = cs_caps[0].bar("top"), cs_caps[1].bar("top")
    r.fill("met4", "cs_gate", (a[0], a[3] - 0.3, a[0] + 1.0, b[1] + 0.3))
    pin(cell, "met4", "cs_gate", -x_spine + 0.75, c1["cg_gate"] - 0.2, -x_spine + 1.25, c1["cg_gate"] + 0.2)
    r.line("vss", x_rbias, rbias_at.bar("sub")[3], y_vss, bars=[(rbias_at, "sub")], ends=[y_vss])

    # sink gate, out past the loads to its feed
    x = -16.0
    reach("sink_gate", sinks[0].bar("g"), x)
    r.line("sink_gate", x, sinks[0].bar("g")[1], sink_feed.bar("d")[3], bars=[(sink_feed, "d")])

    # CS replica
    x_feed = 19.0
    r.line("cs_replica", cs_rep_at.x, cs_rep_at.bar("d")[1], c1["cs_replica"], bars=[(cs_rep_at, "d")], ends=[c1["cs_replica"]])
    r.line("cs_replica", x_rshift, rshift_at.bar("b")[1], c1["cs_replica"], bars=[(rshift_at, "b")], ends=[c1["cs_replica"]])
    r.line("cs_replica", x_feed, c1["cs_replica"], cs_feed.bar("d")[3], bars=[(cs_feed, "d")], ends=[c1["cs_replica"]])
    r.track("cs_replica", c1["cs_replica"], x_feed, x_rshift)

    # CS bias
    g = cs_rep_at.bar("g")
    x_bias = cs_rep_at.x + cs_rep.ring[2] + 0.45
    reach("cs_bias", g, x_bias)
    a_shift, a_bias = rshift_at.bar("a"), rbias_at.bar("a")
    y_bias = (max(a_shift[1], a_bias[1]) + min(a_shift[3], a_bias[3])) / 2
    r.line("cs_bias", x_bias, g[1], y_bias, ends=[y_bias])
    d = shift_at.bar("d")
    reach("cs_bias", d, x_rshift)
    r.line("cs_bias", x_rshift, a_shift[1], d[3], bars=[(rshift_at, "a")], ends=[y_bias])
    r.line("cs_bias", x_rbias, a_bias[1], y_bias, bars=[(rbias_at, "a")], ends=[y_bias])
    r.track("cs_bias", y_bias, x_bias, x_rbias)

    # bias reference: one ib line through the level-shift sink, the diode and xmref
    join(shift_at, "s", "b")
    x_ib = x_ref - 0.13
    r.line("ib", x_ib, shift_at.bar("g")[1], top - 0.5,
           bars=[(shift_at, "g"), (ref_at, "g"), (ref_at, "d"), (ref_out_at, "g")], ends=[top - 0.5])
    r.fill("met4", "ib", (x_ib - 0.25, top - 1.0, x_ib + 0.25, top))
    pin(cell, "met4", "ib", x_ib - 0.25, top - 0.6, x_ib + 0.25, top)
    r.line("vss", x_ref + 0.55, ref_out_at.bar("s")[3], y_vss,
           bars=[(ref_out_at, "s"), (ref_out_at, "b"), (ref_at, "s"), (ref_at, "b"), (shift_at, "b")], ends=[y_vss])
    r.line("vss", x_rshift, rshift_at.bar("sub")[3], y_vss, bars=[(rshift_at, "sub")], ends=[y_vss])

    # pfet mirror
    link(sink_feed, diode_at, "g")
    x_mirror = 5.0
    d = ref_out_at.bar("d")
    y_mirror = (d[1] + d[3]) / 2
    r.line("pmirror", x_mirror, cs_feed.bar("g")[1], cg_feed.bar("g")[3],
           bars=[(cs_feed, "g"), (diode_at, "g"), (diode_at, "d"), (cg_feed, "g")], ends=[y_mirror])
    x = x_ref - 1.6
    reach("pmirror", d, x)
    r.line("pmirror", x, d[1], d[3], ends=[y_mirror])
    r.track("pmirror", y_mirror, x_mirror, x)
    for x in (-7.83, -1.0, 1.0, 7.83):
        bars = [(placed, name) for placed in (cs_feed, sink_feed if x < 0 else diode_at, cg_feed) for name in ("b", "s")]
        r.line("vdd", x, y_vdd, cg_feed.bar("s")[3], bars=bars, ends=[y_vdd], width=0.9)

    # power-down clamps beside the end loads, their rails tied to the loads' guard rails
    # The outputs' risers close off the middle of the cell, so pd crosses the out_n riser once, near the top edge.
    pd_cg, pd_cs = mos("nfet", *fingers(size["xmpdcg"])), mos("nfet", *fingers(size["xmpdcs"]))
    y_clamp = loads[0].y + rload.ring[1] - pd_cg.ring[1]
    cg_clamp = put(cell, pd_cg, x_spine - 0.32, y_clamp)
    cs_clamp = put(cell, pd_cs, -x_spine + 0.32, y_clamp)
    for placed, load in ((cg_clamp, loads[0]), (cs_clamp, loads[3])):
        join(placed, "s", "b")
        a, b = sorted((placed.bar("b"), load.bar("sub")))
        rect(cell, "met2", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]))
    d = cg_clamp.bar("d")
    r.line("cg_gate", x_spine, d[1], d[3], bars=[(cg_clamp, "d")])
    x = cs_clamp.x - 0.32
    r.line("cs_bias", x, cs_clamp.bar("d")[1], y_bias, bars=[(cs_clamp, "d")], ends=[y_bias])
    r.track("cs_bias", y_bias, x, x_bias)
    y_pd = top - 2.0
    for placed, side in ((cg_clamp, -1), (cs_clamp, 1)):
        r.line("pd", placed.x + side * 0.32, placed.bar("g")[1], y_pd, bars=[(placed, "g")], ends=[y_pd])
    r.track("pd", y_pd, cg_clamp.x - 0.32, PD_X)
    r.fill("met4", "pd", (PD_X - 0.25, y_pd, PD_X + 0.25, top))
    pin(cell, "met4", "pd", PD_X - 0.25, top - 0.6, PD_X + 0.25, top)

    # supplies: vss strap over row one, vdd strap between the loads and the pfet rows
    r.track("vss", y_vss, x_rrep - 0.35, x_rbias, width=1.2)
    r.track("vdd", y_vdd, -14.0, 14.0, width=1.2)
    rect(cell, "met5", -edge, y_vss - 0.8, edge, y_vss + 0.8)
    rect(cell, "met5", -edge, y_vdd - 0.8, edge, y_vdd + 0.8)
    for x in (-26.0, -12.0, 0.0, 12.0, 26.0):
        r.tap("vss", x, y_vss)
    r.tap("vss", -edge + 0.8, y_vss)
    a, b = cg_caps[0].bar("bottom"), cg_caps[1].bar("bottom")
    r.fill("met4", "vss", (a[0], a[3] - 0.1, a[2], b[1] + 0.1))
    for x in (-7.0, 0.0, 7.0):
        r.tap("vdd", x, y_vdd, 3.2)
    pin(cell, "met5", "vdd", -edge, y_vdd - 0.8, -edge + 1.6, y_vdd + 0.8)
    pin(cell, "met5", "vss", -edge, y_vss - 0.8, -edge + 1.6, y_vss + 0.8)
    return cell


# top cell

CORE_NETS = {
    "lbm_rf_balun": {"in": "rf_in", "out_p": "rf_p", "out_n": "rf_n", "ib": "ib_rf", "pd": "pd",
                     "rf_x": "rf_x", "cg_gate": "rf_cg", "cs_gate": "rf_cs"},
    "lbm_lo_balun": {"in": "lo_in", "out_p": "lo_p", "out_n": "lo_n", "ib": "ib_lo", "pd": "pd",
                     "lo_x": "lo_x", "cg_gate": "lo_cg", "cs_gate": "lo_cs"},
    "lbm_gilbert": {"if_p": "ifx_p", "if_n": "ifx_n", "ib_gm": "ib_gm", "ib_sw": "ib_sw",
                    "rf_gp": "rf_gp", "rf_gn": "rf_gn", "lo_gp": "lo_gp", "lo_gn": "lo_gn",
                    "sw_p": "sw_p", "sw_n": "sw_n", "src_p": "src_p", "src_n": "src_n"},
}


# supply spine and widened strap widths
SPINE = 10.0
STRAP = 4.8


def core():
    cell = layout.create_cell("lbm_core")
    gap = 2.0
    blocks = [rf_balun(), gilbert(), lo_balun()]

    # blocks stacked on one axis, RF at the bottom and LO at the top
    placed, y = [], 0.0
    for block in blocks:
        place(cell, block, 0, y)
        found = {net: (metal, (box[0], box[1] + y, box[2], box[3] + y)) for net, (metal, box) in pins(block).items()}
        placed.append((block, y, found))
        y += block.bbox().top / 1000 + gap
    top = y - gap
    half = max(block.bbox().right for block in blocks) / 1000

    # balun outputs straight onto the Gilbert inputs
    (_, _, rf), (_, _, gil), (_, _, lo) = placed
    for balun, net, gilbert_net in ((rf, "out_p", "rf_p"), (rf, "out_n", "rf_n"), (lo, "out_p", "lo_p"), (lo, "out_n", "lo_n")):
        a, b = balun[net][1], gil[gilbert_net][1]
        width = min(a[2] - a[0], b[2] - b[0])
        x = (b[0] + b[2]) / 2
        rect(cell, "met4", x - width / 2, min(a[3], b[3]), x + width / 2, max(a[1], b[1]))

    # pd: met4 out of each pin along the gaps, met3 up the east side
    # The met3 runs 9 um east of the Gilbert cell, past Magic's 8 um coupling halo, so rf_n and lo_n see none of it.
    # The lower jog runs high in its gap to keep its via 1.34 um from the RF balun's CS caps (capm.11).
    a, b = rf["pd"][1], lo["pd"][1]
    if abs(a[0] - b[0]) > 1e-6:
        sys.exit("the pd pins of the baluns are not above one another: %s and %s" % (a, b))
    x_far = blocks[1].bbox().right / 1000 + 9.0
    y_low, y_high = a[3] + 1.5, b[1] - gap / 2
    wire(cell, "met4", [(PD_X, a[3] - 0.3), (PD_X, y_low), (x_far, y_low)], 0.5)
    wire(cell, "met3", [(x_far, y_low), (x_far, y_high)])
    wire(cell, "met4", [(x_far, y_high), (PD_X, y_high), (PD_X, b[1] + 0.3)], 0.5)
    for y in (y_low, y_high):
        via(cell, "met3", "met4", x_far - 0.15, y - 0.15, x_far + 0.15, y + 0.15)

    # supplies: a 10 um vdd spine on the west side and a vss spine on the east side, pinned at both ends
    # Each block strap is drawn out to its spine and widened to 4.8 um over its whole length. The LO
    # balun's vdd strap sits on its bottom edge, so it is widened upwards only, clear of the LO joins,
    # and to 10.8 um, over the loads' vdd ends and the pfet mirror, for its 7 mA.
    inner = half + 1.6
    outer = inner + SPINE
    for block, y, found in placed:
        edge = block.bbox().right / 1000
        for net, sign in (("vdd", -1), ("vss", 1)):
            box = found[net][1]
            low, high = box[1], box[3]
            if block.name == "lbm_lo_balun" and net == "vdd":
                high = low + 10.8
            else:
                low, high = (low + high - STRAP) / 2, (low + high + STRAP) / 2
            rect(cell, "met5", sign * inner, low, -sign * edge, high)
    for net, sign in (("vdd", -1), ("vss", 1)):
        rect(cell, "met5", sign * inner, 0, sign * outer, top)
        for low in (0, top - 1.6):
            pin(cell, "met5", net, min(sign * inner, sign * outer), low, max(sign * inner, sign * outer), low + 1.6)

    # ports and probed nets, labelled on the blocks' own pins
    for (block, _, found) in placed:
        for net, name in CORE_NETS[block.name].items():
            if net in found:
                pin(cell, found[net][0], name, *found[net][1])
    for net in ("rf_p", "rf_n", "lo_p", "lo_n"):
        metal, box = gil[net]
        pin(cell, metal, net, *box)
    return cell


def lo_balun():
    cell = layout.create_cell("lbm_lo_balun")
    r = Router(cell)
    gap, pitch, x_pin = 0.8, 0.8, 28.23

    size = sizes("lbm_lo_balun")
    cg = mos("nfet", *fingers(size["xcg"], 2), ends=2)
    cs = mos("nfet", *fingers(size["xcs"], 2), ends=2)
    sink = mos("nfet", *fingers(size["xsink"], 2))
    ref = mos("nfet", *fingers(size["xref"]))
    pull = mos("nfet", *fingers(size["xpull"], 2))
    cg_rep = mos("nfet", *fingers(size["xcg_replica"]))
    cs_rep = mos("nfet", *fingers(size["xcs_replica"]))
    casc = mos("nfet", *fingers(size["xref_casc"]))
    pcasc = mos("nfet", *fingers(size["xpull_casc"], 2))
    pdiode = mos("pfet", *fingers(size["xbias_pdiode"]))
    pcg = mos("pfet", *fingers(size["xbias_pcg"], 2))
    pcs = mos("pfet", *fingers(size["xbias_pcs"], 2))
    rshift, rrep, rbias, rshunt = (res(size[name]["w"], size[name]["l"])
                                   for name in ("xref_shift", "xcg_rep_r", "xcs_bias_r", "xin_shunt"))
    series = [res(size["xin_series%d" % i]["w"], size["xin_series%d" % i]["l"]) for i in range(1, 7)]
    loads = [res(size[name]["w"], size[name]["l"]) for name in ("xload_p1", "xload_n1", "xload_p2", "xload_n2")]
    cin = [mim(size["xin_cap%d" % i]["w"], size["xin_cap%d" % i]["l"]) for i in range(1, 5)]
    ccs = [mim(size[name]["w"], size[name]["l"]) for name in ("xcs_cap1", "xcs_cap2")]
    cdec = [mim(size[name]["w"], size[name]["l"]) for name in ("xcg_dec1", "xcg_dec2")]
    trim = mim(size["xtrim"]["w"], size["xtrim"]["l"])

    # supply and loads at the bottom, out pins under them
    c_vdd = 2.0
    load = loads[0]
    y_load = c_vdd + 0.6 + gap + load.ring[3]
    load_at = row(cell, loads, 0, y_load, gap)
    top_load = y_load + load.ring[3]

    pfets = [pcg, pcs, pdiode, pcs, pcg]
    outputs = ["cg_gate", "cs_bias", "pbias", "cs_bias", "cg_gate"]
    x_cap = cin[0].ring[2] + 0.8
    x_side = 2 * x_cap + cdec[0].ring[2] + 0.8
    east = x_side + cdec[0].ring[2]
    x_pf = east - span(pfets) / 2
    y_pf = y_load - load.ring[3] + pdiode.ring[3]
    pf_at = row(cell, pfets, x_pf, y_pf)
    rect(cell, "nwell", x_pf - span(pfets) / 2 - 0.2, y_pf - pdiode.ring[3] - 0.2,
         east + 0.2, y_pf + pdiode.ring[3] + 0.2)
    mirror = tracks(y_pf + pdiode.ring[3], ["pbias", "cg_gate", "cs_bias"])
    x_feed = {"pbias": pf_at[2].x - 1.2, "cs_bias": pf_at[1].x - 0.45, "cg_gate": pf_at[0].x - 0.45}

    # output channel, shielded on both sides by vss
    t = {"vss_low": top_load + 0.8}
    t["out_p"] = t["vss_low"] + 0.95
    t["out_n"] = t["out_p"] + 1.2
    t["vss_high"] = t["out_n"] + 0.95

    # row A: CG with its replica, sink with its reference and pull leg, CS with its replica
    base = t["vss_high"] + 0.8
    sink_row = [pull, sink, ref, sink, pull]
    cg_row, cs_row = [cg, cg_rep, cg], [cs, cs_rep, cs]
    y_sink = base + sink.ring[3]
    y_dev = base + cg.ring[3]
    sink_at = row(cell, sink_row, 0, y_sink)
    x_cg = -(span(sink_row) / 2 + gap + span(cg_row) / 2)
    x_cs = span(sink_row) / 2 + gap + span(cs_row) / 2
    cg_at = row(cell, cg_row, x_cg, y_dev)
    cs_at = row(cell, cs_row, x_cs, y_dev)
    c_vss = y_sink + (sink.bars["s"][1] + sink.bars["s"][3]) / 2
    y_csb = c_vss + 1.4

    # channel over the sink, then the cascodes over the reference and pull columns
    top_sink = y_sink + sink.ring[3]
    x_chan = tracks(top_sink, ["bias_d", "pull_s", "vss"])
    y_casc = x_chan["vss"] + pitch + casc.ring[3]
    pull_w, ref_at, pull_e = sink_at[0], sink_at[2], sink_at[4]
    pcasc_w = put(cell, pcasc, pull_w.x, y_casc)
    casc_at = put(cell, casc, ref_at.x, y_casc)
    pcasc_e = put(cell, pcasc, pull_e.x, y_casc)
    top_a = y_casc + casc.ring[3]

    # bias resistors at the ends of row A, xcs_bias_r between the mirror's cs_bias and pbias feeds
    x_rrep = x_cg - span(cg_row) / 2 - gap - rrep.ring[2]
    x_rshift = x_rrep - rrep.ring[2] - gap - rshift.ring[2]
    x_rbias = x_feed["pbias"] - 1.66
    rrep_at = put(cell, rrep, x_rrep, base + rrep.ring[3])
    rshift_at = put(cell, rshift, x_rshift, base + 7.0)
    rbias_at = put(cell, rbias, x_rbias, base + 13.2)

    # channel under the caps
    # The gate and lo_x tracks are wide, and the caps come down onto them in met4 without a via,
    # because their resistance shows in the balance (the extraction here is capacitance only).
    c = {"ib": max(top_a, rrep_at.y + rrep.ring[3]) + 1.0}
    c["pbias"] = c["ib"] + 1.0
    c["bias_d"] = c["pbias"] + pitch
    c["cg_gate"] = c["bias_d"] + 1.0
    c["lo_x"] = c["cg_gate"] + 1.6
    c["cs_gate"], c["cg_rep_s"] = c["ib"], c["pbias"]
    y_step = c["lo_x"] + 1.4

    # caps: CG decoupling (west), input coupling (middle), CS gate coupling (east)
    y_c1 = y_step + 1.6 + cin[0].ring[3]
    y_c2 = y_c1 + 2 * cin[0].ring[3] + 1.6
    cin_at = [put(cell, cin[0], -x_cap, y_c1, True), put(cell, cin[1], x_cap, y_c1),
              put(cell, cin[2], -x_cap, y_c2, True), put(cell, cin[3], x_cap, y_c2)]
    cdec_at = [put(cell, cdec[0], -x_side, y_c1), put(cell, cdec[1], -x_side, y_c2)]
    ccs_at = [put(cell, ccs[0], x_side, y_c1, True), put(cell, ccs[1], x_side, y_c2, True)]
    for caps, bottom, top in ((cin_at, "lo_s", "lo_x"), (cdec_at, "vss", "cg_gate"), (ccs_at, "lo_x", "cs_gate")):
        for cap in caps:
            r.plate(bottom, cap, "ring", "met3")
            r.plate(bottom, cap, "bottom", "met4")
            r.plate(top, cap, "top", "met4")
    top_caps = y_c2 + cin[0].ring[3]

    # attenuator: three series units either side of the shunt
    c_top = tracks(top_caps + 1.6 + 0.3 - pitch, ["lo_s", "vss"])
    y_att = c_top["vss"] + pitch + rshunt.ring[3]
    shunt_at = put(cell, rshunt, 0, y_att)
    x_tri = rshunt.ring[2] + gap + span(series[:3], gap) / 2
    series_at = row(cell, series[:3], -x_tri, y_att, gap) + row(cell, series[3:], x_tri, y_att, gap)
    y_in = y_att + rshunt.ring[3] + pitch
    top = y_in + pitch + 0.2
    edge = east + 0.6

    # input: in on top, lo_s to the outer strips of the input caps
    for unit in series_at:
        r.line("in", unit.x, unit.bar("a")[1], y_in, bars=[(unit, "a")], ends=[y_in], width=0.6)
        r.line("lo_s", unit.x, unit.bar("b")[3], c_top["lo_s"], bars=[(unit, "b")], ends=[c_top["lo_s"]], width=0.6)
    r.line("in", 0, shunt_at.bar("a")[1], y_in, bars=[(shunt_at, "a")], ends=[y_in], width=0.6)
    r.line("vss", 0, shunt_at.bar("b")[3], c_top["vss"], bars=[(shunt_at, "b"), (shunt_at, "sub")], ends=[c_top["vss"]], width=0.6)
    for unit in series_at:
        r.line("vss", unit.x - 2.2, unit.bar("sub")[3], c_top["vss"], bars=[(unit, "sub")], ends=[c_top["vss"]])
    r.track("in", y_in, series_at[0].x, series_at[-1].x, width=0.6)
    r.fill("met4", "in", (-0.45, y_in, 0.45, top))
    pin(cell, "met4", "in", -0.45, top - 0.6, 0.45, top)
    r.track("lo_s", c_top["lo_s"], -x_cap - cin[0].ring[2] + 0.25, x_cap + cin[0].ring[2] - 0.25, width=0.6)
    r.track("vss", c_top["vss"], cdec_at[1].bar("bottom")[0] + 0.25, series_at[-1].x - 2.2)

    # cap strips and plates joined between the rows, strips up to the input channel
    for lower, upper, net in ((cin_at[0], cin_at[2], "lo_s"), (cin_at[1], cin_at[3], "lo_s"),
                              (cdec_at[0], cdec_at[1], "vss"), (ccs_at[0], ccs_at[1], "lo_x")):
        strip = lower.bar("bottom")
        r.fill("met4", net, (strip[0], strip[3], strip[2], upper.bar("bottom")[1]))
    for lower, upper, net in ((cdec_at[0], cdec_at[1], "cg_gate"), (ccs_at[0], ccs_at[1], "cs_gate")):
        x = (lower.bar("top")[0] + lower.bar("top")[2]) / 2
        r.fill("met4", net, (x - 1.0, lower.bar("top")[3], x + 1.0, upper.bar("top")[1]))
    for cap in cin_at[2:]:
        strip = cap.bar("bottom")
        r.fill("met4", "lo_s", (strip[0], strip[3], strip[2], c_top["lo_s"]))
    strip = cdec_at[1].bar("bottom")
    r.fill("met4", "vss", (strip[0], strip[3], strip[2], c_top["vss"]))

    # lo_x spine between the input caps, down to the channel
    inner = cin_at[1].bar("top")[0]
    r.fill("met4", "lo_x", (-inner, c["lo_x"], inner, cin_at[2].bar("top")[3]))

    # plates and strips of the side caps down to the channel
    strip = ccs_at[0].bar("bottom")
    x_strip = (strip[0] + strip[2]) / 2
    r.fill("met4", "lo_x", (strip[0], c["lo_x"], strip[2], strip[1]))
    strip = cdec_at[0].bar("bottom")
    x_vss = (strip[0] + strip[2]) / 2
    r.fill("met4", "vss", (strip[0], y_step - 0.25, strip[2], strip[1]))
    r.line("vss", x_vss, c_vss, y_step, ends=[c_vss, y_step])
    x_dec = cdec_at[0].bar("top")[2] - 2.4
    x_ccs = ccs_at[0].bar("top")[2] - 2.4
    for x, cap, net in ((x_dec, cdec_at[0], "cg_gate"), (x_ccs, ccs_at[0], "cs_gate")):
        r.fill("met4", net, (x - 0.5, c[net], x + 0.5, cap.bar("top")[1] + 0.5))

    def branch(net, x, y1, y2, bars, end, width=0.9):
        """A line for branch current, with a via3 array onto its track (two by two at 0.9 um, three by two at 1.3 um)."""
        r.line(net, x, y1, y2, bars=bars, width=width)
        r.step(net, x, end, width, 0.8)

    # CG halves: drains down to out_p, sources up to lo_x, gates up to cg_gate
    # Each half carries up to 1.6 mA at ff_hot, so drains and sources take two 1.3 um lines each.
    lines = {"out_p": [], "out_n": [], "lo_x": [], "cs_gate": []}
    for half in (cg_at[0], cg_at[2]):
        for offset in (-3.2, 3.0):
            lines["out_p"].append(half.x + offset)
            branch("out_p", half.x + offset, half.bar("d")[3], t["out_p"], [(half, "d")], t["out_p"], 1.3)
        for offset in (-1.4, 1.4):
            lines["lo_x"].append(half.x + offset)
            branch("lo_x", half.x + offset, half.bar("s")[1], c["lo_x"], [(half, "s")], c["lo_x"], 1.3)
        for offset in (0.0, 3.0):
            branch("cg_gate", half.x + offset, half.bar("g")[1], c["cg_gate"], [(half, "g")], c["cg_gate"])
    rep = cg_at[1]
    r.line("cg_gate", rep.x - 0.32, rep.bar("d")[1], c["cg_gate"], bars=[(rep, "d"), (rep, "g")], ends=[c["cg_gate"]])
    r.line("cg_rep_s", rep.x + 0.32, rep.bar("s")[1], c["cg_rep_s"], bars=[(rep, "s")], ends=[c["cg_rep_s"]])
    r.line("vss", rep.x, rep.bar("b")[3], t["vss_high"], bars=[(rep, "b")], ends=[t["vss_high"]])

    # CS halves: drains down to out_n, sources up to the vss track, gates up to cs_gate
    # Each half carries up to 2.2 mA at ff_hot: three 1.3 um drain lines and three source lines.
    for half in (cs_at[0], cs_at[2]):
        for offset in (-4.35, -1.15, 2.05):
            lines["out_n"].append(half.x + offset)
            branch("out_n", half.x + offset, half.bar("d")[3], t["out_n"], [(half, "d")], t["out_n"], 1.3)
        for offset in (-2.75, 0.45, 3.65):
            branch("vss", half.x + offset, half.bar("s")[1], c_vss, [(half, "s")], c_vss, 1.3)
        for offset in (-4.35, 2.05):
            lines["cs_gate"].append(half.x + offset)
            branch("cs_gate", half.x + offset, half.bar("g")[1], c["cs_gate"], [(half, "g")], c["cs_gate"])
    rep = cs_at[1]
    r.line("cs_bias", rep.x - 0.32, rep.bar("d")[1], y_csb, bars=[(rep, "d"), (rep, "g")], ends=[y_csb])
    r.line("vss", rep.x + 0.32, rep.bar("s")[1], c_vss, bars=[(rep, "s")], ends=[c_vss])
    r.line("vss", rep.x, rep.bar("b")[3], t["vss_high"], bars=[(rep, "b")], ends=[t["vss_high"]])

    # sink halves: drains up to lo_x, gates to bias_d, sources and rail to the vss track
    for half in (sink_at[1], sink_at[3]):
        side = -1 if half.x < 0 else 1
        for offset in (-2.0, 2.0):
            branch("lo_x", half.x + offset, half.bar("d")[1], c["lo_x"], [(half, "d")], c["lo_x"])
        for offset in (-2.0, 0.0, 2.0):
            branch("vss", half.x + offset, half.bar("b")[1], c_vss, [(half, "b"), (half, "s")], c_vss)
        x = half.x + side * 3.3
        ends = [x_chan["bias_d"]] + ([c["bias_d"]] if side < 0 else [])
        r.line("bias_d", x, half.bar("g")[1], max(ends), bars=[(half, "g")], ends=ends)

    # reference and pull columns, each with its cascode above
    for low, high, net, gate in ((pull_w, pcasc_w, "pull_s", "pbias"), (ref_at, casc_at, "ref_s", "bias_d"),
                                 (pull_e, pcasc_e, "pull_s", "pbias")):
        x = low.x
        r.line("bias_d", x + 0.32, low.bar("g")[1], x_chan["bias_d"], bars=[(low, "g")], ends=[x_chan["bias_d"]])
        ends = [x_chan["pull_s"]] if net == "pull_s" else []
        r.line(net, x - 0.32, low.bar("d")[1], high.bar("s")[3], bars=[(low, "d"), (high, "s")], ends=ends)
        r.line("vss", x - 0.32, low.bar("b")[1], c_vss, bars=[(low, "b"), (low, "s")], ends=[c_vss])
        r.line("vss", x + 0.32, high.bar("b")[3], x_chan["vss"], bars=[(high, "b")], ends=[x_chan["vss"]])
        r.line(gate, x - 0.32, high.bar("d")[1], c[gate], bars=[(high, "d")], ends=[c[gate]])
        r.line("ib", x + 0.32, high.bar("g")[1], c["ib"], bars=[(high, "g")], ends=[c["ib"]])

    # bias resistors
    r.line("ib", x_rshift, rshift_at.bar("a")[1], c["ib"], bars=[(rshift_at, "a")], ends=[c["ib"]])
    r.line("bias_d", x_rshift + 0.32, rshift_at.bar("b")[1], x_chan["bias_d"], bars=[(rshift_at, "b")], ends=[x_chan["bias_d"]])
    r.line("vss", x_rshift - 0.8, rshift_at.bar("sub")[1], c_vss, bars=[(rshift_at, "sub")], ends=[c_vss])
    r.line("cg_rep_s", x_rrep, rrep_at.bar("a")[1], c["cg_rep_s"], bars=[(rrep_at, "a")], ends=[c["cg_rep_s"]])
    r.line("vss", x_rrep, rrep_at.bar("sub")[1], c_vss, bars=[(rrep_at, "sub"), (rrep_at, "b")], ends=[c_vss])
    r.line("cs_gate", x_rbias, rbias_at.bar("a")[1], c["cs_gate"], bars=[(rbias_at, "a")], ends=[c["cs_gate"]])
    r.line("cs_bias", x_rbias, rbias_at.bar("b")[3], y_csb, bars=[(rbias_at, "b")], ends=[y_csb])
    r.line("vss", x_rbias + 0.66, rbias_at.bar("sub")[3], c_vss, bars=[(rbias_at, "sub")], ends=[c_vss])

    # loads: out ends up to the output tracks, vdd ends down to the vdd track
    # The outer line of each outer load shares its x with a CG or CS drain line, so that the two meet the
    # track on one via array.
    for index, unit in enumerate(load_at):
        net = "out_p" if index % 2 == 0 else "out_n"
        side = -1 if unit.x < 0 else 1
        for offset in (-1.2, 1.795):
            lines[net].append(unit.x + side * offset)
            branch(net, unit.x + side * offset, unit.bar("a")[1], t[net], [(unit, "a")], t[net], 1.3)
        for offset in (0.0, 1.6):
            branch("vdd", unit.x + side * offset, unit.bar("b")[3], c_vdd, [(unit, "b")], c_vdd, 1.3)
        r.line("vss", unit.x - side * 2.4, unit.bar("sub")[1], t["vss_low"], bars=[(unit, "sub")], ends=[t["vss_low"]])

    # pfet mirror: gates and diode drain to pbias, outputs to their feeds, sources down to vdd
    # one line of each net runs on up to its channel
    feeds = {"pbias": c["pbias"], "cg_gate": c["cg_gate"], "cs_bias": y_csb}
    for unit, net in zip(pf_at, outputs):
        if net == "pbias":
            for x in (unit.x - 1.2, unit.x + 1.2):
                ends = [mirror["pbias"]] + ([feeds["pbias"]] if x == x_feed["pbias"] else [])
                r.line("pbias", x, unit.bar("d")[1], max(ends), bars=[(unit, "d"), (unit, "g")], ends=ends)
            offsets = (-2.4, 0.0, 2.4)
        else:
            x = unit.x - 0.45
            ends = [mirror[net]] + ([feeds[net]] if x == x_feed[net] else [])
            r.line("pbias", unit.x + 0.45, unit.bar("g")[1], mirror["pbias"], bars=[(unit, "g")], ends=[mirror["pbias"]])
            r.line(net, x, unit.bar("d")[1], max(ends), bars=[(unit, "d")], ends=ends)
            offsets = (0.0,)
        for offset in offsets:
            r.line("vdd", unit.x + offset, unit.bar("s")[3], c_vdd, bars=[(unit, "s"), (unit, "b")], ends=[c_vdd])
    for net, y in mirror.items():
        r.track(net, y, pf_at[0].x - 0.45, pf_at[-1].x + 0.45)

    # trim cap beside the out_p line, clear of it by the bottom-plate spacing
    x_trim = -x_pin - 0.45 - 1.6 - trim.ring[2]
    trim_at = put(cell, trim, x_trim, y_load, True)
    r.plate("vss", trim_at, "ring", "met3")
    r.plate("vss", trim_at, "bottom", "met4")
    r.plate("out_p", trim_at, "top", "met4")
    plate = trim_at.bar("top")
    r.fill("met4", "out_p", (plate[2], y_load - 0.25, -x_pin, y_load + 0.25))
    r.step("out_p", -x_pin, y_load, 0.9)
    trim_strip = trim_at.bar("bottom")
    r.fill("met4", "vss", (trim_strip[0], trim_strip[3], trim_strip[2], t["vss_low"]))

    # shield ties: vss lines beside the sink from the cascode channel to the low shield
    for side in (-1, 1):
        x = side * (span(sink_row) / 2 + gap / 2)
        r.line("vss", x, t["vss_low"], x_chan["vss"], ends=[t["vss_low"], t["vss_high"], c_vss, x_chan["vss"]])

    # tracks
    r.track("out_p", t["out_p"], min(lines["out_p"]), max(lines["out_p"]), width=0.9)
    r.track("out_n", t["out_n"], min(lines["out_n"]), max(lines["out_n"]), width=0.9)
    r.track("vss", t["vss_low"], trim_strip[0] + 0.25, x_pin + 1.0)
    r.track("vss", t["vss_high"], -x_pin - 1.0, x_pin + 1.0)
    r.track("vss", x_chan["vss"], -span(sink_row) / 2 - gap / 2, span(sink_row) / 2 + gap / 2)
    r.track("bias_d", x_chan["bias_d"], x_rshift + 0.32, pull_e.x + 0.32)
    r.track("pull_s", x_chan["pull_s"], pull_w.x - 0.32, pull_e.x - 0.32)
    r.track("ib", c["ib"], -edge + 0.25, pull_e.x + 0.32)
    r.track("cs_gate", c["cs_gate"], min(lines["cs_gate"]), x_ccs, width=0.9)
    r.track("cg_rep_s", c["cg_rep_s"], x_rrep, cg_at[1].x + 0.32)
    r.track("pbias", c["pbias"], pull_w.x - 0.32, x_feed["pbias"])
    r.track("bias_d", c["bias_d"], sink_at[1].x - 3.3, casc_at.x - 0.32)
    r.track("cg_gate", c["cg_gate"], x_dec, x_feed["cg_gate"], width=0.9)
    r.track("lo_x", c["lo_x"], min(lines["lo_x"]), x_strip, width=1.6)
    r.track("cs_bias", y_csb, cs_at[1].x - 0.32, max(x_feed["cs_bias"], x_rbias))

    # outputs: straight down to the bottom edge
    for net, x in (("out_p", -x_pin), ("out_n", x_pin)):
        r.line(net, x, t[net], 0.3, ends=[t[net], 0.3], width=0.9)
        r.fill("met4", net, (x - 0.45, 0, x + 0.45, 0.6))
        pin(cell, "met4", net, x - 0.45, 0, x + 0.45, 0.6)

    # power-down clamps between the out_n riser and the pfet mirror, drains up to the mirror's tracks
    # The pair abuts, so gates and sources are joined across the shared ring, and pd reaches the east gate bar.
    pd_cg, pd_cs = mos("nfet", *fingers(size["xpd_cg"])), mos("nfet", *fingers(size["xpd_cs"]))
    x_vss = cs_at[2].x + 0.45
    y_clamp = y_pf + pdiode.ring[3] - pd_cg.ring[3]
    cg_clamp = put(cell, pd_cg, x_vss + 0.32, y_clamp)
    cs_clamp = put(cell, pd_cs, cg_clamp.x + pd_cg.ring[2] - 0.17 - pd_cs.ring[0], y_clamp)
    for name in ("g", "s"):
        a, b = cg_clamp.bar(name), cs_clamp.bar(name)
        rect(cell, "met2", a[2] - 0.1, max(a[1], b[1]), b[0] + 0.1, min(a[3], b[3]))
    r.line("vss", x_vss, cg_clamp.bar("b")[1], cs_at[2].bar("b")[3],
           bars=[(cg_clamp, "b"), (cg_clamp, "s"), (cs_at[2], "b")])
    for placed, net in ((cg_clamp, "cg_gate"), (cs_clamp, "cs_bias")):
        x = placed.x + 0.32
        r.line(net, x, placed.bar("d")[1], mirror[net], bars=[(placed, "d")], ends=[mirror[net]])
        r.track(net, mirror[net], x, pf_at[0].x - 0.45)
    g = cs_clamp.bar("g")
    rect(cell, "met2", g[0] + 0.1, g[1], PD_X + 0.3, g[3])
    r.line("pd", PD_X, 0, g[3], bars=[(cs_clamp, "g")], ends=[0.3])
    r.fill("met4", "pd", (PD_X - 0.25, 0, PD_X + 0.25, 0.6))
    pin(cell, "met4", "pd", PD_X - 0.25, 0, PD_X + 0.25, 0.6)

    # supplies on their own straps
    r.track("vdd", c_vdd, load_at[0].x - 0.45, pf_at[-1].x, width=1.2)
    r.track("vss", c_vss, -edge + 0.4, edge - 0.4, width=1.2)
    for x in (0.0, (load_at[0].x + load_at[1].x) / 2, (load_at[2].x + load_at[3].x) / 2, x_pf):
        r.tap("vdd", x, c_vdd, 3.2)
    for x in (0.0, 11.7, -11.7, 20.5, -20.5, 27.0, -27.0, 38.0, -38.0, 46.0, -46.0):
        r.tap("vss", x, c_vss)
    rect(cell, "met5", -edge, c_vdd - 0.8, edge, c_vdd + 0.8)
    rect(cell, "met5", -edge, c_vss - 0.8, edge, c_vss + 0.8)
    pin(cell, "met5", "vdd", -edge, c_vdd - 0.8, -edge + 1.6, c_vdd + 0.8)
    pin(cell, "met5", "vss", -edge, c_vss - 0.8, -edge + 1.6, c_vss + 0.8)

    # ports and probed inner nets
    pin(cell, "met4", "ib", -edge, c["ib"] - 0.2, -edge + 0.5, c["ib"] + 0.2)
    for net, x, y in (("lo_x", 5.0, c["lo_x"]), ("cg_gate", -10.0, c["cg_gate"]), ("cs_gate", 30.0, c["cs_gate"]),
                      ("cs_bias", 30.0, y_csb)):
        pin(cell, "met4", net, x - 0.25, y - 0.2, x + 0.25, y + 0.2)
    return cell


def main():
    cell = core()
    write(cell, os.path.join(OUT, "lbm_core.gds"))
    for child in cell.each_child_cell():
        block = layout.cell(child)
        if block.name.startswith("lbm_"):
            write(block, os.path.join(OUT, block.name + ".gds"))


if __name__ == "__main__":
    main()
