Layout
======

The core is drawn by one klayout.db script, ``layout/lbm_core.py``, which ``make layout`` runs. It draws no device of its own. Every transistor, resistor and MIM capacitor comes from the kit's Magic generator, and the script places those device cells, wires them and labels the ports. The output goes to ``build/layout`` and is never committed. So far the script draws the Gilbert cell as the cell ``lbm_gilbert`` (``build/layout/lbm_gilbert.gds``). The RF balun, the LO balun and the top cell ``lbm_core`` will be added as three more functions beside ``gilbert()``, using the same primitives.

How the script is built
-----------------------

Devices
   ``device(kind, **params)`` writes a small Tcl file for each distinct parameter set into ``build/layout/devices``, runs Magic in batch on it (one device a run) and reads back the GDS. The files stay there as a cache, so delete the folder after a kit update. The kinds are ``nfet``, ``pfet``, ``res`` (res_high_po, the width picks the kit's fixed layout) and ``mim``.

Tiles
   ``mos(kind, w, l, nf)``, ``res(w, l)`` and ``mim(w, l)`` wrap a device and bring each terminal to a named bar. As in the generator, ``w`` is the width of one finger, so the schematic's w is ``w * nf``. Each tile keeps the generator's own guard ring, tied at its bottom side.

   .. list-table::
      :header-rows: 1

      * - Tile
        - Bars
      * - ``mos``
        - ``g`` gate (top), ``d`` drain, ``s`` source, ``b`` guard-ring rail (bottom), all met2 across the device
      * - ``res``
        - ``a`` top end, ``b`` bottom end, ``sub`` guard-ring rail, all met2
      * - ``mim``
        - ``top`` plate (met4), ``bottom`` plate strip (met4 at the east side), ``ring`` the met3 bottom plate

   Gates of 0.26 um or longer are contacted at the top only. Shorter gates get the generator's alternating top and bottom contacts, which the tile joins with met1 at its west side. The source bar takes the even source/drain strips, counted from the west end, and the drain bar the odd ones.

Placement
   ``put(cell, tile, x, y, mirror)`` places a tile by its centre, mirrored about its own vertical axis if asked, and returns a handle whose ``bar(name)`` gives that bar in the block's coordinates. ``row(cell, tiles, x, y)`` abuts tiles so that neighbours share one guard-ring edge. Separate tiles keep 0.8 um between rings, and stacked rows keep 0.8 um as well, because of the implant spacing.

Primitives
   ``rect(cell, layer, x1, y1, x2, y2)`` draws a rectangle on a named layer. ``via(cell, lower, upper, x1, y1, x2, y2)`` fills a box with a cut stack between any two metals (``li`` to ``met5``) and draws a pad on every metal between. ``wire(cell, layer, points, width)`` draws a Manhattan wire through the points. ``pin(cell, layer, net, x1, y1, x2, y2)`` draws the metal, its pin shape (datatype 16) and the label (datatype 5). ``tie(cell, x1, y1, x2, y2, well)`` draws a substrate tap strip (an nwell tap with ``well=True``) under li and met1.

Routing
   A ``Router`` owns the routed shapes of a block, each under a net name. ``line(net, x, y1, y2, bars, ends, width)`` is a vertical met3 line with a via2 on each listed bar and a via3 at each listed height, and ``track(net, y, x1, x2)`` is a horizontal met4 track. ``step`` places a via3 alone, ``tap`` a via4 onto a met5 strap, and ``plate`` marks a capacitor plate as an obstacle of its net. When two nets come closer than the spacing rule, the script stops and prints both shapes. Two shapes of one net that come close are joined, since the decks apply the spacing rule within a net too.

The conventions for the other blocks are these. Inside tiles only li, met1 and met2 are used, met3 runs vertically and met4 horizontally between the tiles, and met5 carries the supply straps across the whole cell. Each block's origin is at its bottom edge on its vertical axis of symmetry (x = 0), with the p side of each pair at negative x. Signal ports are labelled on met4 and supplies on met5. The LO enters from the top edge of the Gilbert cell and the RF from its bottom edge, so the LO balun sits above the cell and the RF balun below it.

Gilbert cell
------------

Floorplan
~~~~~~~~~

The cell is 61.5 um wide and 124.1 um tall (7,632 um2). The MIM capacitors take 1,778 um2 of it. From the bottom edge up it holds these bands, with a routing channel of met4 tracks between each two.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - RF input
     - xcrf_p and xcrf_n, with xrgp, xrrep and xrgn between them
   * - Tail
     - two rows: xref_gm, half of xtail and xleg below, xrdeg_p, the other half of xtail and xrdeg_n above
   * - gm pair
     - two rows of the pair halves with dummies, xrep at the west end, and the pfet diodes xprep (west) and xpdio (east) at the sides
   * - Quad
     - two rows of the quad halves, the bleeders xbleed_p (west) and xbleed_n (east) over the pfet diodes, and the loads xrl_p and xrl_n at the sides
   * - Quad bias
     - xrlgp, xrlob and xrlgn, with xref_sw and xsw_mir at the west end
   * - LO and IF
     - xclo_p, xcif and xclo_n

The channel under the tail holds a substrate tie across the cell under the vss strap, which separates the RF input from the tail. The vdd strap runs over the channel above the quad.

Matching
~~~~~~~~

The gm pair is drawn as four halves of 8 fingers in two rows, xgm_p over xgm_n in the west column and xgm_n over xgm_p in the east column, so the two devices share one centroid. Each row ends in two 2-finger dummies on both sides, except that the west end of the lower row holds the pair replica xrep, of the same finger width and length as the pair. The quad is a cross-quad of 4-finger halves, with the rows [xsw1 xsw2 xsw4 xsw3] over [xsw3 xsw4 xsw2 xsw1], which gives all four devices the centroid of the array. Two halves in one column always share their drain net, so one line serves both.

The tail is split into two equal halves of 43 fingers stacked in one column, with xref_gm and xleg beside the lower half. The bleeders are split into halves of 15 fingers, stacked over the pfet diodes in two mirrored columns, xbleed_p with xprep on the west side and xbleed_n with xpdio on the east side. The loads, the RF and LO coupling caps, the degeneration resistors and both pairs of gate-feed resistors are placed as mirror images about the axis.

The axis maps rf_p to rf_n, lo_p to lo_n, sw_p to sw_n and src_p to src_n. It cannot swap if_p and if_n as well, because exchanging both the RF and the LO polarity leaves the IF polarity unchanged (xsw1 maps to xsw3, and xsw2 to xsw4). The IF loads are therefore mirrored by position only.

The dummies have every terminal tied to vss. Netgen drops shorted dummies, so LVS compares the layout with the schematic, which has no dummies.

Supplies
~~~~~~~~

Every vdd load of the cell (xrlob, both loads, both bleeders, xpdio and xprep) hangs from one met4 branch, 1.2 um wide, that touches the vdd strap through a single via4 on the axis. The quad gate-bias resistor xrlob takes its vdd 0.8 um from that via, and the loads take theirs at the ends of the branch. The drops below are worked out by hand from the drawn geometry, with the kit's sheet and contact resistances (met3 and met4 0.047 ohm/sq, via3 3.41 ohm, via2 3.41 ohm, via1 4.5 ohm each cut) and the currents of ``gilbert_op`` at tt (1.89 mA into vdd).

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Path from the tap
     - Drop
   * - xrlob
     - 0.10 mA
     - 0.8 um of branch, one via3, 3 um of 0.3 um met3, the via2 and via1 arrays at its end
     - 0.5 mV
   * - xrl_p, xrl_n
     - 0.55 mA each
     - 27 um of branch (0.8 mV), four via3 (0.5 mV), 8 um of 0.9 um met3 (0.2 mV), the via2 and via1 arrays at the end (0.2 mV)
     - 1.7 mV
   * - xbleed and its pfet diode
     - 0.35 mA a column
     - 15 to 19 um of branch (0.6 mV), two lines each with one via3 (0.6 mV), about 9 um of 0.3 um met3 (0.3 mV)
     - 1.5 mV

The vdd ends of the loads therefore sit about 1.2 mV below the vdd end of xrlob, and the quad loses that much of its drain-source voltage, against a least quad Vds of 0.18 V at ss_cold and the project's 0.1 V row. The drop from either end of the met5 strap to the tap (0.56 ohm of strap and 0.38 ohm of via4, 1.8 mV at 1.9 mA) moves every branch alike. The diode and bleeders of each pfet column share their supply lines, so their sources differ by well under 0.3 mV.

On the vss side the tail returns its 1.6 mA through six 0.9 um lines, each with four via3 onto the 1.2 um vss track under the strap, about 0.3 mV above the track. xref_gm returns 0.1 mA through one line and via3, also about 0.3 mV, so the tail mirror sees no offset from the wiring. The vss strap is tied to the track by six via4, and met3 spines at both sides join the vss tracks of every channel.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - rf_p, rf_n
     - met4
     - bottom edge, at x = -29.1 and 29.1 um
   * - lo_p, lo_n
     - met4
     - top edge, at x = -28.2 and 28.2 um
   * - if_p, if_n
     - met4
     - west and east edges, both at y = 81.45 um
   * - ib_gm, ib_sw
     - met4
     - west edge, at y = 30.24 and 103.59 um
   * - vdd
     - met5
     - strap across the cell at y = 85.85 um, 1.6 um wide
   * - vss
     - met5
     - strap across the cell at y = 29.04 um, 1.6 um wide
   * - rf_gp, rf_gn, src_p, src_n
     - met4
     - tracks of the channel over the tail
   * - sw_p, sw_n
     - met4
     - tracks of the channel over the gm pair
   * - lo_gp, lo_gn
     - met4
     - tracks of the channel over the quad

The inner nets that the benches probe are labelled in the cell's top cell, so they keep their names in the extracted netlist.

Verification
~~~~~~~~~~~~

DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction were run through signoff with a local configuration of kind analog that names ``lbm_gilbert`` with its layout and schematic, at tt, ss_cold and ff_hot. All three pass with no error.

The block bench ``gilbert_conv`` was run at tt on the schematic and, with the block's layout added to a local copy of ``benches/blocks/gilbert.toml``, on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Schematic
     - Extracted
   * - conversion gain
     - 1.92 dB
     - 1.44 dB
   * - IF common mode
     - 1.403 V
     - 1.403 V
   * - supply current
     - 2.096 mA
     - 2.096 mA
   * - LO leakage at the IF
     - -291 dB
     - -60.9 dB

The extraction holds 855 fF of wiring capacitance. With that capacitance removed the extracted devices alone give 1.90 dB, so the 0.48 dB loss is all wiring. Most of it comes from the 46 fF on each of sw_p and sw_n (0.25 dB alone), then the RF gate nets (0.17 dB) and the LO nets (0.11 dB). The LO leakage comes from the unequal coupling of the gate nets to the IF nets (lo_gp to if_p 4.2 fF against lo_gn to if_p 2.2 fF).

The differential pairs that the design review asked to hold to a budget come out as follows (total wiring capacitance of each net).

.. list-table::
   :header-rows: 1

   * - Pair
     - p
     - n
   * - lo_gp, lo_gn
     - 50.1 fF
     - 50.5 fF
   * - lo_p, lo_n
     - 30.1 fF
     - 30.0 fF
   * - rf_gp, rf_gn
     - 69.3 fF
     - 69.2 fF
   * - sw_p, sw_n
     - 46.5 fF
     - 45.4 fF

The LO pairs differ by 0.4 fF, well inside the 6 fF of room that the LO balun has at ss_cold.
