#!/usr/bin/env python3
# Layout of the IF buffer, placed and wired over devices from the kit's Magic generators.

import os

from lbm_draw import OUT, Router, fingers, layout, mos, pin, put, rect, row, sizes, write


def if_buffer():
    cell = layout.create_cell("lbm_if_buffer")
    r = Router(cell)
    edge, pitch = 7.8, 1.2

    size = sizes("lbm_if_buffer")
    sink = mos("nfet", *fingers(size["xmsp1"]))
    diode = mos("nfet", *fingers(size["xmdio"]))
    follower = mos("nfet", *fingers(size["xmfp1"]))
    switch = mos("pfet", *fingers(size["xmpd"]))

    def drop(placed, net, offset, bars, y, width):
        """A line from a tile's bars to the track at y, offset east of the tile's centre (west on a mirrored tile)."""
        x = placed.x + (-offset if placed.mirror else offset)
        boxes = [placed.bar(name) for name in bars]
        y1, y2 = min([y] + [b[1] for b in boxes]), max([y] + [b[3] for b in boxes])
        r.line(net, x, y1, y2, bars=[(placed, name) for name in bars], width=width)
        r.step(net, x, y, width, 0.8 if width > 0.5 else 0.3)

    # sink row p n dio n p, the vss strap between its guard rails and source bars
    # The via pads on the guard rails reach 0.125 um under the rings, to the bottom edge.
    y_sink = 0.125 + sink.ring[3]
    sinks = row(cell, [sink, sink, diode, sink, sink], 0, y_sink, mirror_east=True)
    y_vss = y_sink + (sink.bars["b"][3] + sink.bars["s"][1]) / 2

    # channel over the sinks
    c1 = {"ib": y_sink + sink.ring[3] + 0.8}
    for net in ("out_n", "out_p", "vss"):
        c1[net] = max(c1.values()) + pitch

    # follower row p n n p
    y_follow = c1["vss"] + 0.6 + follower.ring[3]
    followers = row(cell, [follower] * 4, 0, y_follow, mirror_east=True)
    top_follow = y_follow + follower.ring[3]

    # channel over the followers
    c2 = {"in_p": top_follow + 0.8, "in_n": top_follow + 1.6, "dtop": top_follow + 2.6}

    # power-down switch, the vdd strap between its nwell rail and source bar
    y_switch = c2["dtop"] + 0.8 - switch.bars["b"][1]
    switch_at = put(cell, switch, 0, y_switch)
    y_vdd = y_switch + (switch.bars["b"][3] + switch.bars["s"][1]) / 2
    y_pd = y_switch + switch.ring[3] + 0.8

    # sink and follower lines: net, offset from the tile's centre, bars, track, width
    sink_lines = {
        "out_p": [("out_p", -0.4, "d", c1["out_p"], 0.9), ("ib", 0.6, "g", c1["ib"], 0.3), ("vss", 0.0, "bs", y_vss, 0.9)],
        "out_n": [("out_n", -0.4, "d", c1["out_n"], 0.9), ("ib", 0.6, "g", c1["ib"], 0.3), ("vss", 0.0, "bs", y_vss, 0.9)],
        "ib": [("ib", -0.32, "dg", c1["ib"], 0.3), ("vss", 0.32, "bs", y_vss, 0.3)],
    }
    for placed, kind in zip(sinks, ("out_p", "out_n", "ib", "out_n", "out_p")):
        for line in sink_lines[kind]:
            drop(placed, *line)
    for placed, letter in zip(followers, "pnnp"):
        for line in (("out_" + letter, 0.0, "s", c1["out_" + letter], 0.9), ("dtop", 0.3, "d", c2["dtop"], 0.9),
                     ("in_" + letter, -0.75, "g", c2["in_" + letter], 0.3)):
            drop(placed, *line)

    # follower guard rings down to the channel's vss track, one line on each shared ring edge
    for west, east in zip(followers, followers[1:]):
        x = (west.x + east.x) / 2
        r.line("vss", x, c1["vss"], west.bar("b")[3], bars=[(west, "b")], ends=[c1["vss"]])

    # switch: drain down to dtop, source and nwell ring to the vdd track, gate up to pd
    # The drain line runs 0.09 um from the inner follower drain lines at the track, so it starts at the
    # bottom of their via pads, where the router fills the notch between them.
    r.line("dtop", 0, c2["dtop"] - 0.4, switch_at.bar("d")[3], bars=[(switch_at, "d")], width=0.9)
    r.step("dtop", 0, c2["dtop"], 0.9, 0.8)
    for line in (("vdd", -1.5, "bs", y_vdd, 0.9), ("vdd", 1.5, "bs", y_vdd, 0.9),
                 ("pd", 1.5, "g", y_pd, 0.3)):
        drop(switch_at, *line)

    # tracks
    r.track("ib", c1["ib"], -edge + 0.25, sinks[4].x - 0.6)
    r.track("out_n", c1["out_n"], sinks[1].x + 0.4, edge - 0.25, width=0.8)
    r.track("out_p", c1["out_p"], -edge + 0.25, sinks[4].x + 0.4, width=0.8)
    r.track("in_p", c2["in_p"], -edge + 0.25, followers[3].x + 0.75)
    r.track("in_n", c2["in_n"], followers[1].x - 0.75, edge - 0.25)
    r.track("dtop", c2["dtop"], followers[0].x + 0.3, followers[3].x - 0.3, width=0.8)
    r.track("pd", y_pd, 1.5, edge - 0.25)

    # supplies: vss spines join the channel's track to the strap's, taps onto both straps
    x_spine = edge - 0.8
    r.track("vss", c1["vss"], -x_spine, x_spine, width=0.8)
    r.track("vss", y_vss, -x_spine, x_spine, width=1.2)
    for x in (-x_spine, x_spine):
        r.line("vss", x, y_vss, c1["vss"], ends=[y_vss, c1["vss"]])
    r.track("vdd", y_vdd, -2.0, 2.0, width=1.2)
    for x in (-3.7, 0.0, 3.7):
        r.tap("vss", x, y_vss)
    for x in (-1.5, 1.5):
        r.tap("vdd", x, y_vdd)
    for net, y in (("vss", y_vss), ("vdd", y_vdd)):
        rect(cell, "met5", -edge, y - 0.8, edge, y + 0.8)
        pin(cell, "met5", net, -edge, y - 0.8, -edge + 1.6, y + 0.8)

    # ports at the west and east edges
    for net, y, west in (("ib", c1["ib"], True), ("out_p", c1["out_p"], True), ("out_n", c1["out_n"], False),
                         ("in_p", c2["in_p"], True), ("in_n", c2["in_n"], False), ("pd", y_pd, False)):
        x = -edge if west else edge - 0.5
        pin(cell, "met4", net, x, y - 0.2, x + 0.5, y + 0.2)
    return cell


def main():
    cell = if_buffer()
    write(cell, os.path.join(OUT, "lbm_if_buffer.gds"))


if __name__ == "__main__":
    main()
