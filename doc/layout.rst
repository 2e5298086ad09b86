Layout
======

The core is drawn by one klayout.db script, ``layout/lbm_core.py``, which ``make layout`` runs. Its drawing helpers (primitives, the device cache, tiles, placement and the ``Router``) are in ``layout/lbm_draw.py``, which the scripts of the other blocks share. It draws no device of its own. Every transistor, resistor and MIM capacitor comes from the kit's Magic generator, and the script places those device cells, wires them and labels the ports. The output goes to ``build/layout`` and is never committed. Each block is a function of its own, ``gilbert()``, ``rf_balun()`` and ``lo_balun()``, which draws the cell ``lbm_gilbert``, ``lbm_rf_balun`` or ``lbm_lo_balun``, and ``core()`` places the three in the top cell ``lbm_core``. The script writes ``lbm_core.gds`` and one GDS for each block, which the block configurations check on their own. The IF buffer, which stands outside the core, is drawn by a script of its own on the same helpers (see IF buffer).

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

   Gates of 0.26 um or longer are contacted at the top only. Shorter gates get the generator's alternating top and bottom contacts, which the tile joins with met1 at its west side. A single finger has nothing to join, so the tile widens its lone bottom contact to the met1 minimum area. A tile asked for both ends (``mos(..., ends=2)``) has every finger contacted at the top and at the bottom, which cuts the gate resistance seen from the bar to a quarter. The generator can only do that with room for a poly head on every finger, so it is given a finger pitch of 0.54 um in place of 0.44 um (``gate_to_diffcont`` of 0.175 um, no interleaving), and the tile joins its two contact rows with met1 at both sides. The CG and CS devices of both baluns are drawn this way, on 0.39 um source and drain strips, and their schematic areas follow. The source bar takes the even source/drain strips, counted from the west end, and the drain bar the odd ones. A single finger's bars are drawn across its ring, so that two lines fit on each, at +-0.32 um from its centre.

Placement
   ``put(cell, tile, x, y, mirror)`` places a tile by its centre, mirrored about its own vertical axis if asked, and returns a handle whose ``bar(name)`` gives that bar in the block's coordinates. ``row(cell, tiles, x, y)`` abuts tiles so that neighbours share one guard-ring edge, or keeps ``gap`` between their rings if it is given. Resistor tiles may not share a ring, because their rpm implants would be 0.73 um apart against 0.84 um. Separate tiles keep 0.8 um between rings, and stacked rows keep 0.8 um as well, because of the implant spacing.

Primitives
   ``rect(cell, layer, x1, y1, x2, y2)`` draws a rectangle on a named layer. ``via(cell, lower, upper, x1, y1, x2, y2)`` fills a box with a cut stack between any two metals (``li`` to ``met5``) and draws a pad on every metal between. ``wire(cell, layer, points, width)`` draws a Manhattan wire through the points. ``pin(cell, layer, net, x1, y1, x2, y2)`` draws the metal, its pin shape (datatype 16) and the label (datatype 5). ``tie(cell, x1, y1, x2, y2, well)`` draws a substrate tap strip (an nwell tap with ``well=True``) under li and met1.

Routing
   A ``Router`` owns the routed shapes of a block, each under a net name. ``line(net, x, y1, y2, bars, ends, width)`` is a vertical met3 line with a via2 on each listed bar and a via3 at each listed height, and ``track(net, y, x1, x2)`` is a horizontal met4 track. ``step`` places a via3 alone, ``tap`` a via4 onto a met5 strap, and ``plate`` marks a capacitor plate as an obstacle of its net. When two nets come closer than the spacing rule, the script stops and prints both shapes. Two shapes of one net that come close are joined, since the decks apply the spacing rule within a net too.

The conventions for the other blocks are these. Inside tiles only li, met1 and met2 are used, met3 runs vertically and met4 horizontally between the tiles, and met5 carries the supply straps across the whole cell. Each block's origin is at its bottom edge on its vertical axis of symmetry (x = 0), with the p side of each pair at negative x. Signal ports are labelled on met4 and supplies on met5. The LO enters from the top edge of the Gilbert cell and the RF from its bottom edge, so the LO balun sits above the cell and the RF balun below it.

Gilbert cell
------------

Floorplan
~~~~~~~~~

The cell is 61.5 um wide and 124.0 um tall (7,624 um2). The MIM capacitors take 1,778 um2 of it. From the bottom edge up it holds these bands, with a routing channel of met4 tracks between each two.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - RF input
     - xcrf_p and xcrf_n, with xrgp, xrrep and xrgn between them
   * - Tail
     - one row: xrdeg_p, xref_gm, the two halves of xtail, xleg and xrdeg_n
   * - gm pair
     - two rows of the pair halves with dummies, and xrep at the west end
   * - Quad
     - two rows of the quad halves, the pfet rows xprep and xbleed_p (west) and xpdio and xbleed_n (east) beside them, and the loads xrl_p and xrl_n at the sides
   * - Quad bias
     - xrlgp, xrlob and xrlgn, with xref_sw and xsw_mir at the west end
   * - LO and IF
     - xclo_p, xcif and xclo_n

The channel under the tail holds a substrate tie across the cell under the vss strap, which separates the RF input from the tail. The vdd strap runs over the channel above the quad.

Matching
~~~~~~~~

The gm pair is drawn as four halves of 8 fingers in two rows, xgm_p over xgm_n in the west column and xgm_n over xgm_p in the east column, so the two devices share one centroid. Each row ends in two 2-finger dummies on both sides, except that the west end of the lower row holds the pair replica xrep, of the same finger width and length as the pair. The quad is a cross-quad of 4-finger halves, with the rows [xsw1 xsw2 xsw4 xsw3] over [xsw3 xsw4 xsw2 xsw1], which gives all four devices the centroid of the array. Two halves in one column always share their drain net, so one line serves both.

The tail mirror has 12.5 um fingers throughout. The tail is split into two equal halves of 17 fingers, which abut on the axis, and xref_gm and xleg (2 fingers each) stand beside them in the same row, so the reference, the leg and the tail share one row. The pfet mirror has 15 um fingers. Each bleeder is one 10-finger tile, abutting a 4-finger pfet diode on its inner side, in two rows mirrored about the axis, xbleed_p with xprep on the west side and xbleed_n with xpdio on the east side. The gate bars and the source bars of each row are joined in met2 across the shared ring edge. The loads, the RF and LO coupling caps, the degeneration resistors and both pairs of gate-feed resistors are placed as mirror images about the axis.

The axis maps rf_p to rf_n, lo_p to lo_n, sw_p to sw_n and src_p to src_n. It cannot swap if_p and if_n as well, because exchanging both the RF and the LO polarity leaves the IF polarity unchanged (xsw1 maps to xsw3, and xsw2 to xsw4). The IF loads are therefore mirrored by position only.

The dummies have every terminal tied to vss. Netgen drops shorted dummies, so LVS compares the layout with the schematic, which has no dummies.

Supplies
~~~~~~~~

Every vdd load of the cell (xrlob, both loads, both bleeders, xpdio and xprep) hangs from one met4 branch, 1.2 um wide, that touches the vdd strap through a single via4 on the axis. The quad gate-bias resistor xrlob takes its vdd 0.8 um from that via, and the loads take theirs at the ends of the branch. The drops below are worked out by hand from the drawn geometry, with the kit's sheet and contact resistances (met3 and met4 0.047 ohm/sq, via3 3.41 ohm, via2 3.41 ohm, via1 4.5 ohm each cut) and the currents of ``gilbert_op`` at tt (1.86 mA into vdd).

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
     - 0.53 mA each
     - 27 um of branch (0.8 mV), four via3 (0.5 mV), 8 um of 0.9 um met3 (0.2 mV), the via2 and via1 arrays at the end (0.2 mV)
     - 1.7 mV
   * - xbleed and its pfet diode
     - 0.35 mA a row
     - 13 to 20 um of branch (0.4 to 0.6 mV), three lines each with one via3 (0.4 mV), about 14 um of 0.3 um met3 (0.3 mV)
     - 1.1 to 1.3 mV

The vdd ends of the loads therefore sit about 1.2 mV below the vdd end of xrlob, and the quad loses that much of its drain-source voltage, against a least quad Vds of 0.32 V at ss_cold (conversion on the extracted core) and the project's 0.1 V row. The drop from either end of the met5 strap to the tap (0.56 ohm of strap and 0.38 ohm of via4, 1.7 mV at 1.86 mA) moves every branch alike. The diode and the bleeder of each pfet row have their source bars joined and share three supply lines, so their sources differ by well under 0.3 mV.

On the vss side the tail returns its 1.56 mA through six 0.9 um lines, three under each half, each with four via3 onto the 1.2 um vss track under the strap, about 0.3 mV above the track. xref_gm returns 0.1 mA through one line, whose via3 meets the via stack beside it, about 0.2 mV above the track. The 0.1 mV between the two moves the tail current by under 0.1 percent. The vss strap is tied to the track by six via4, and met3 spines at both sides join the vss tracks of every channel.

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
     - west and east edges, both at y = 81.33 um
   * - ib_gm, ib_sw
     - met4
     - west edge, at y = 30.24 and 103.47 um
   * - vdd
     - met5
     - strap across the cell at y = 85.73 um, 1.6 um wide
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
     - 1.413 V
     - 1.413 V
   * - supply current
     - 2.066 mA
     - 2.066 mA
   * - LO leakage at the IF
     - -263 dB
     - -60.8 dB

The extraction holds 768 fF of wiring capacitance. The breakdown that follows was run on the drawing before the bias mirrors were widened, whose extraction held 855 fF and gave the same 0.48 dB loss, and was not rerun. With the wiring capacitance removed the extracted devices alone gave 1.90 dB, so the loss is all wiring. Most of it comes from the 46 fF on each of sw_p and sw_n (0.25 dB alone), then the RF gate nets (0.17 dB) and the LO nets (0.11 dB). The LO leakage comes from the unequal coupling of the gate nets to the IF nets (lo_gp to if_p 4.2 fF against lo_gn to if_p 2.2 fF).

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
     - 69.4 fF
     - 69.3 fF
   * - sw_p, sw_n
     - 46.5 fF
     - 45.4 fF

The LO pairs differ by 0.4 fF, well inside the 6 fF of room that the LO balun has at ss_cold.

RF balun
--------

Floorplan
~~~~~~~~~

The cell is 121.0 um wide and 80.4 um tall (9,730 um2), twice the width of the Gilbert cell, so that the four input units fit in one row along the pad edge. The MIM capacitors take 4,935 um2 of it. From the bottom edge up it holds these bands.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Input coupling
     - xcin1 to xcin4 in one row, with the ``in`` bus under them along the bottom edge
   * - Row one
     - xmcgrep and xmcg at the west, the two sink halves with xmsinkdiode between them, xmcs and xmcsrep at the east, and a substrate tie under the whole row
   * - Outputs and loads
     - the output channel, then the loads p n p n with the power-down clamps xmpdcg and xmpdcs at the two ends of the row, xcphase and xrrep at the west and xrshift and xrcsbias at the east
   * - pfet mirror
     - xpcsrep, then xpsink beside xppdiode, then xpcgrep, all in one nwell, with xmshift, xmdiode and xmref in a column at the east

The CG decoupling units xccg1 and xccg2 stand in a column at the west end of the upper three bands, and the CS coupling units xccs1 and xccs2 in a column at the east end.

The input node rf_x is kept short. Its metal is the four top plates of the input units, bridged across the axis and over the two pairs of bottom-plate strips, and the CG source and the sink drains come straight down onto those plates on their own met3 lines. The bottom strips of xccs1 and xccs2, which the schematic puts on rf_x, drop onto the east plate at the east edge. No track carries rf_x. In row one each drain line leaves its device upwards and each source line downwards, so a drain and a source line share each x position, and the vss track runs under the source bars.

Power-down clamps
~~~~~~~~~~~~~~~~~

xmpdcg and xmpdcs stand at the west and east ends of the load row, at x = -17.32 and 17.32 um, 1.2 um outside the outer loads' rings. The CG gate spine at x = -17.0 um passes over xmpdcg and takes its drain with one via. The drain of xmpdcs rises to the cs_bias track, which runs on west from xrshift to meet it. Each clamp ties its source to its guard rail in met2, and that rail to the guard rail of the load beside it, whose vss line drops to the shield over out_n. We need no vss line inside the output risers that way.

The out_p and out_n risers run from the output channel to the top edge and close off the middle of the cell, and cg_gate and cs_bias are both reachable only in there. pd therefore has to cross one output. The lines from both gates rise to a met4 track 2 um under the top edge, which crosses the out_n riser once, where little of the riser is left above it, and ends in the pd pin between the ib pin and the CS coupling caps. Elsewhere pd runs over the pfet mirror only, clear of the loads and the input units. The figures of the crossing are given under Core.

Matching
~~~~~~~~

xmcgrep abuts the west end of xmcg and shares its guard ring and its gate bar, and xmcsrep abuts the east end of xmcs, so each replica sits beside the device whose current it sets. The sink is split into two halves of 23 fingers with xmsinkdiode between them, so its reference sits on its centroid.

The four loads stand in one row, p n p n from the west. The axis maps each p load onto an n load, so the output wiring can be drawn as a mirrored pair. The loads keep 0.8 um between their guard rings, because abutted res_high_po tiles put their implants 0.73 um apart against the 0.84 um rule.

out_p and out_n run on two 0.8 um met4 tracks, out_p below out_n, from the drains and the loads to risers at x = -28.6 and 28.6 um, which meet the pins at the top edge. A vss shield runs under out_p and another over out_n, both over the same 32 um, so each output has one shield and the other output as its neighbours over equal lengths. The out_p track runs on for 2 um to the top plate of xcphase, west of its riser. The CG and CS gate lines and the replica and bias lines are placed as mirror images as far as their devices allow.

The input units form a row and the CG and CS gate units two columns that mirror each other about the axis. The bias reference column holds xmshift, xmdiode and xmref in one orientation, and a single ib line runs through their three gates and up to the pin.

Supplies
~~~~~~~~

The balun takes vdd from its own met5 strap, which runs between the loads and the pfet rows, so none of its 4.9 mA passes through the tap that the Gilbert cell's loads and quad bias share. Its vss strap runs over row one. Each strap reaches met4 through via4 taps (three for vdd, six for vss).

The drains of xmcg and xmcs carry 2.1 and 2.9 mA at ff_hot. Their drain lines, the xmcs source lines and the load lines are 1.3 um wide and land with three by two via arrays, and the output tracks are 0.8 um wide to hold two rows of via3. The current a cut of each of them is in the Core section. The drops below are worked out as for the Gilbert cell, with the currents of ``rf_balun_op`` at tt (4.94 mA into vdd, 1.99 mA in xmcg and 2.41 mA in xmcs), met5 at 0.029 ohm/sq and 0.38 ohm for each via4.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Path
     - Drop
   * - each load to the vdd strap
     - 1.0 mA (p), 1.2 mA (n)
     - a third of a via4 tap (0.6 mV), up to 4.7 um of the 1.2 um vdd track (0.2 mV), four via3, 1.5 um of 0.9 um met3 and ten via2 on the end bar (1.3 or 1.5 mV)
     - 2.0 mV (p), 2.3 mV (n)
   * - pfet sources
     - 0.56 mA in all
     - four 0.9 um lines up through the three rows
     - under 0.3 mV, within 0.1 mV from row to row
   * - xmcs source to the vss track
     - 1.2 mA a line
     - four via2, 1 um of 0.9 um met3, four via3
     - 2.1 mV
   * - xmcsrep source
     - 0.19 mA
     - 3.2 um of the shared guard-ring rail to the nearer xmcs line
     - 0.2 mV above xmcs
   * - sink halves, sink reference
     - 2.0 mA in six lines, 0.1 mA in one
     - as for xmcs, and a 0.3 um line with two cuts at each via
     - 0.58 mV and 0.34 mV

The p and n loads therefore sit within 0.3 mV of each other at their vdd ends, a difference set by their own currents. The CS replica's source sits 0.2 mV above the CS source, which raises the CS current by about 4 uA (0.2 %) through the CS's 21.7 mS, and the sink's source sits 0.24 mV above its reference's, which lowers the sink current by about 5 uA (0.3 %). The strap itself has 1.1 ohm from the west edge to the axis, which moves every branch alike.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in
     - met4
     - bottom edge, on the axis, 1.7 um wide
   * - out_p, out_n
     - met4
     - top edge, at x = -29.135 and 29.135 um, 1.7 um wide, facing rf_p and rf_n of the Gilbert cell
   * - ib
     - met4
     - top edge, at x = 32.66 um, outside the Gilbert cell's width
   * - pd
     - met4
     - top edge, at x = 34.5 um, outside the Gilbert cell's width
   * - vdd
     - met5
     - strap across the cell at y = 54.31 um, 1.6 um wide
   * - vss
     - met5
     - strap across the cell at y = 32.0 um, 1.6 um wide
   * - rf_x
     - met4
     - on the top plate of xcin2, at (-5.77, 28.5) um
   * - cg_gate, cs_gate
     - met4
     - gate tracks over row one, at (-17.5, 38.04) and (18.0, 38.04) um

Verification
~~~~~~~~~~~~

DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction were run through signoff with a local configuration of kind analog that names ``lbm_rf_balun`` with its layout and schematic, at tt, ss_cold and ff_hot. All three pass with no error.

The block benches ``rf_balun_ac`` and ``rf_balun_tran`` were run on the schematic and, with the block's layout added to a local copy of ``benches/blocks/rf_balun.toml``, on the extracted netlist. The amplitude and phase figures are the largest over 2.40 to 2.50 GHz, and the gain and compression figures come from the transient at 2.45 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt schematic
     - tt extracted
     - ss_cold schematic
     - ss_cold extracted
     - ff_hot schematic
     - ff_hot extracted
   * - gain (ac, least over the band)
     - 14.09 dB
     - 13.75 dB
     - 14.96 dB
     - 14.53 dB
     - 13.13 dB
     - 12.86 dB
   * - amplitude imbalance
     - 0.08 dB
     - 0.01 dB
     - 0.24 dB
     - 0.36 dB
     - 0.45 dB
     - 0.38 dB
   * - phase imbalance
     - 0.17 deg
     - 0.66 deg
     - 0.34 deg
     - 0.60 deg
     - 0.39 deg
     - 0.25 deg
   * - S11 (worst over the band)
     - -12.5 dB
     - -10.8 dB
     - -12.7 dB
     - -11.0 dB
     - -12.2 dB
     - -10.6 dB
   * - gain at -30 dBm (tran)
     - 14.09 dB
     - 13.76 dB
     - 14.96 dB
     - 14.54 dB
     - 13.13 dB
     - 12.86 dB
   * - compression at -12 dBm
     - 0.26 dB
     - 0.24 dB
     - 0.30 dB
     - 0.28 dB
     - 0.23 dB
     - 0.21 dB

The extraction costs 0.27 to 0.43 dB of gain and 1.6 to 1.7 dB of S11. S11 moves by about 0.75 dB for each 60 fF on either ``in`` or rf_x (found by adding capacitors to the schematic), and the layout adds 58 fF on ``in``, all of it the bottom plates of the input units that the schematic puts on the pin, and 93 fF on rf_x. S11 stays below -10.6 dB at the three corners.

The phase error changes sign. On the schematic out_p lags by 0.17 to 0.39 deg, and extracted it leads by 0.25 to 0.66 deg. Each fF on out_p moves the phase by about -0.11 deg, so the smallest kit MIM (2 by 2 um, 9.5 fF at typical) as a second trim on out_p would swing it to about -0.85 deg at ff_hot, further from zero than it is now. No trim was added.

Wiring capacitance
~~~~~~~~~~~~~~~~~~

Magic adds the met4 over met3 overlap between the two plates of every MIM (84 aF/um2, about 4 % on top of the model's value). That is 271 fF between ``in`` and rf_x, 89 fF between cs_gate and rf_x and, for the same units, about 89 fF between cg_gate and vss, and it is left out of the figures below. The other wiring capacitance of each net, with its main parts, is as follows.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - Main parts
   * - out_p
     - 29.4 fF
     - 14.3 fF to vss, 10.5 fF to rf_x between the drain and source strips of xmcg, 2.4 fF to cg_gate, 1.4 fF to out_n
   * - out_n
     - 31.3 fF
     - 24.2 fF to vss, which holds the drain to source strips of xmcs, 2.5 fF to cs_gate, 1.4 fF to out_p, 1.2 fF to cs_replica
   * - rf_x
     - 93.5 fF
     - 70.8 fF to vss (21 fF of it the bottom plates of xccs1 and xccs2, about 33 fF the strips of the sink), 10.5 fF to out_p, 7.6 fF to sink_gate, 2.7 fF to cg_gate
   * - in
     - 58.8 fF
     - 58.4 fF to vss from the bottom plates of the input units
   * - cs_gate
     - 24.2 fF
     - 16.1 fF to vss, 3.8 fF to vdd, 2.5 fF to out_n
   * - cg_gate
     - 56 fF
     - 22.6 fF to vdd and 11.4 fF to pmirror inside xpcgrep, 13 fF to vss, all behind the 2 pF of xccg1 and xccg2

out_p and out_n differ by 1.9 fF. The CS has two fingers more than the CG, so its drain to source strips add about 1.7 fF more than the CG's, and the routing of the two outputs differs by a few tenths of a fF. The parts of rf_x were found by extracting copies of the cell with one connection cut at a time. What is left, about 17 fF to vss, is the source side of xmcg and the routing, and the substrate tie under row one accounts for 0.3 fF of it.

LO balun
--------

Floorplan
~~~~~~~~~

The cell is 107.8 um wide and 115.2 um tall (12,418 um2). Its width is set by the capacitor array, and the MIM capacitors take 4,475 um2 of it. It sits above the Gilbert cell, with the outputs at its bottom edge and the LO input on its top edge. From the bottom edge up it holds these bands.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Outputs
     - the out_p and out_n pins, and the vdd track under the vdd strap
   * - Loads
     - xload_p1, xload_n1, xload_p2 and xload_n2 from west to east, the trim cap xtrim west of them beside the out_p line, the power-down clamps xpd_cg and xpd_cs east of the out_n line, and the pfet mirror at the east end
   * - Output channel
     - the out_p and out_n tracks between two vss shields
   * - Branches
     - the CG with xcg_replica (west), the sink with xref and xpull (middle), the CS with xcs_replica (east), xref_shift and xcg_rep_r at the west end and xcs_bias_r at the east end, and the vss track under the vss strap
   * - Cascodes
     - xref_casc and the two fingers of xpull_casc, each over its own column of the sink
   * - Channel
     - ib and cs_gate, cg_rep_s and pbias, bias_d, cg_gate and lo_x
   * - Capacitors
     - a two by four array of kit units, xcg_dec1 and xcg_dec2 (west), xin_cap1 to xin_cap4 (middle), xcs_cap1 and xcs_cap2 (east)
   * - Input
     - the lo_s and vss tracks, xin_series1 to xin_series3, xin_shunt and xin_series4 to xin_series6, the in track and the in pin

The input caps turn their lo_s strips to the outer sides of the array, where they run straight up to the lo_s track under the attenuator. Their top plates are joined by a met4 spine on the axis, which comes straight down onto the lo_x track. The strip of the CS coupling caps joins the same track at the east end, and the CG sources and the sink drains rise to it from below. The gate and lo_x tracks are wide and take the caps' plates in met4 without a via, since their resistance shows in the balance (see Verification).

Power-down clamps
~~~~~~~~~~~~~~~~~

xpd_cg and xpd_cs abut as one pair between the out_n line and the pfet mirror, with their rings from x = 30.08 to 33.41 um and their tops level with the mirror row. Their gates and their sources are joined in met2 across the shared ring edge. Each drain rises straight to the mirror's own cg_gate or cs_bias track, which runs on west to meet it, so both nodes are clamped where the mirror feeds them. The sources and the rail go up on one vss line to the guard rail of the east CS half, on the x of that half's outer source line. pd comes in at its pin on the bottom edge and rises on met3 to the east gate bar.

Matching
~~~~~~~~

The CG is drawn as two 14-finger halves with xcg_replica between them, and the CS as two 19-finger halves with xcs_replica between them. Each replica has the same 3 um finger as its device and shares its centroid, and none sits near the other branch. The sink is two 14-finger halves with its reference finger xref between them and one finger of xpull at each end. xref_casc sits right above xref, and the two fingers of xpull_casc above the two xpull fingers, which makes the cascoded reference leg one column through the middle of the sink. The pfet mirror is the row xbias_pcg, xbias_pcs, xbias_pdiode, xbias_pcs, xbias_pcg, with each output split in two around the diode's centroid.

The loads are interdigitated p n p n. The mirror about the axis maps every p load onto an n load, and the wiring of out_p is the mirror image of that of out_n. Each output has two drain lines, two load lines and one line down to its pin, all 0.9 um wide, and its track runs between a vss shield and the other output's track, which gives both the same neighbours. The out_p track is the lower one, which makes its drain lines 1.2 um longer and its load lines 1.2 um shorter than those of out_n, and one out_n load line crosses the out_p track.

The mirrored routing leaves the outputs only 1.1 fF apart, but the devices do not. The drain of a 19-finger CS half carries 14.3 fF of its own tile metal (strips and bars against the source, gate and ring), against 10.4 fF for a 14-finger CG half, which leaves out_n 8.2 fF above out_p. out_p is therefore loaded with a 2 by 2 um MIM, xtrim (about 9.5 fF), which the schematic carries too. This is the trim that the LO capacitance budget asks for.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring capacitance
     - Notes
   * - out_p
     - 39.9 fF
     - 49.4 fF with xtrim
   * - out_n
     - 48.1 fF
     -
   * - lo_x
     - 451 fF
     - 77 fF to vss; 232 fF to lo_s and 88 fF to cs_gate lie across the coupling caps
   * - lo_s
     - 302 fF
     - 67 fF to vss, the input caps' bottom plates
   * - cs_gate
     - 127 fF
     - 24 fF to vss, against 2 pF of coupling
   * - cg_gate
     - 155 fF
     - on 2 pF of decoupling

Supplies
~~~~~~~~

The balun takes vdd on its own strap at the bottom edge, apart from the Gilbert cell's single vdd tap. Each load drops onto the 1.2 um vdd track through two 1.3 um lines (15 via2 and 6 via3 each), and the track meets the strap through a two-cut via4 tap on the axis and one between the loads of each pair. At tt the p loads carry 1.42 mA each and the n loads 1.85 mA, and their vdd ends sit about 1.5 to 2 mV under the strap. Because the outputs are coupled into the quad gates through the Gilbert cell's LO caps, this moves only their DC level. The pfet mirror's 0.4 mA meets the strap through its own via4 at the mirror's centre.

The vss strap runs over the sink's source bars, on a 1.2 um track with eleven via4. The CS sources reach the track through six 0.9 um lines (4 via2 and 4 via3 each), 0.32 ohm together, and the sink through six more. The CG has no path to vss of its own, since its current returns through the sink.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in
     - met4
     - top edge, on the axis
   * - out_p, out_n
     - met4
     - bottom edge, at x = -28.23 and 28.23 um, 0.9 um wide
   * - ib
     - met4
     - west edge, at y = 41.08 um
   * - pd
     - met4
     - bottom edge, at x = 34.5 um, facing the pd pin of the RF balun
   * - lo_x, cg_gate, cs_gate
     - met4
     - their tracks in the channel under the caps
   * - vdd
     - met5
     - strap across the cell at y = 2.0 um, 1.6 um wide
   * - vss
     - met5
     - strap across the cell at y = 25.57 um, 1.6 um wide

The inner net cs_bias, which ``lo_balun_op`` probes, is labelled on its track.

Verification
~~~~~~~~~~~~

DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction were run through signoff with a local configuration of kind analog that names ``lbm_lo_balun`` with its layout and schematic. All three pass with no error. ``lo_balun_ac`` and ``lo_balun_tran`` were then run on the schematic and, with the block's layout added to a local copy of ``benches/blocks/lo_balun.toml``, on the extracted netlist. Each cell gives the phase error in degrees and the amplitude error in dB, the worst over the band.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``.ac``, schematic
     - ``.ac``, extracted
     - -5 dBm, schematic
     - -5 dBm, extracted
   * - tt
     - 0.53 / 0.17
     - 0.84 / 0.05
     - 0.76 / 0.43
     - 0.67 / 0.31
   * - ss_cold
     - 0.01 / 0.24
     - 1.67 / 0.40
     - 0.14 / 0.02
     - 1.55 / 0.13
   * - ss_hot
     - 0.22 / 0.10
     - 1.95 / 0.24
     - 0.09 / 0.14
     - 1.90 / 0.01
   * - ff_hot
     - 1.02 / 0.56
     - 0.19 / 0.47
     - 1.19 / 0.89
     - 0.09 / 0.78

Before the trim the extracted phase error reached 2.96 deg at ss_cold. At tt, extraction costs 0.7 dB of differential gain (12.92 dB on the schematic, 12.25 dB extracted), and the input match goes from -14.9 to -14.0 dB.

The extraction for sign-off is capacitance only, and wire and contact resistance move the balance further. Before the redraw, a local run with ``parasitics = "rc"`` gave up to 3.24 deg (ss_hot) and 0.96 dB (ff_hot, -5 dBm), against 5 deg and 1 dB. Most of that resistance was in the device tiles, whose fingers each had a single poly contact: 52 ohm from the gate bar to the fingers in a CG half and 39 ohm in a CS half. The CG and CS gates are now contacted at both ends, and ``make rc-record`` writes the balance of the redrawn core with resistance to ``doc/rc_record.rst``.

The redraw also moved the balance of the capacitance-only extraction. The wider source and drain strips and the extra drain lines put more on out_n than on out_p, so the trim grew to 2.4 by 2.4 um (about 13.5 fF). The amplitude imbalance at -5 dBm and in the .ac then spread from -0.76 dB (ff_hot, p below n) to +0.52 dB (ss_cold, .ac), and the CS fingers were narrowed from 3 to 2.89 um while its replica kept 3 um, which runs the CS about 4 percent below the CG's current density and moves every corner by about +0.12 dB. ``lo_balun`` on the extracted mixer (every block drawn, commit 9b749bd) then gives these figures, the amplitude as p over n.

.. list-table::
   :header-rows: 1

   * - Corner
     - .ac amplitude
     - .ac phase
     - -5 dBm amplitude
     - -5 dBm phase
   * - tt
     - +0.12 dB
     - 1.40 deg
     - -0.20 dB
     - 1.20 deg
   * - ss_cold
     - +0.59 dB
     - 2.24 deg
     - +0.17 dB
     - 1.87 deg
   * - ss_hot
     - +0.45 dB
     - 2.82 deg
     - +0.12 dB
     - 2.70 deg
   * - ff_hot
     - -0.31 dB
     - 0.89 deg
     - -0.65 dB
     - 0.78 deg

The worst nominal amplitude is 0.65 dB at ff_hot, against 0.82 dB before, and the 30 mismatch samples of ``lo_balun_mismatch`` at ff_hot reach 0.85 dB (commit 2cd6085, with the bias network and IF buffer still schematics).

Core
----

The top cell ``lbm_core`` stacks the three blocks on one vertical axis, with 2 um between them. The RF balun sits at the bottom (y = 0 to 80.39 um), the Gilbert cell above it (82.39 to 206.36 um) and the LO balun on top (208.36 to 323.51 um). The cell is 144.2 um wide and 323.5 um tall (46,663 um2). Each balun output meets its Gilbert input across the gap on a 0.48 um met4 piece, at x = -29.135 and 29.135 um on the RF side and at x = -28.23 and 28.23 um on the LO side.

Every block brings its own met5 straps. In the top cell each vdd strap is drawn out west to a vdd spine from x = -72.12 to -62.12 um, and each vss strap east to a vss spine from 62.12 to 72.12 um. Both spines are 10 um wide, run the full height of the cell and carry a pin at each end. Over its whole length each strap is widened in the top cell to 4.8 um, and the LO balun's vdd strap, which carries 7 mA, to 10.8 um. That strap sits on the LO balun's bottom edge, so it grows upwards only, over the loads' vdd ends and the pfet mirror, and stays clear of the LO joins in the gap below.

The pd pins of the two baluns face each other across the Gilbert cell at x = 34.5 um, on the RF balun's top edge and the LO balun's bottom edge. From each pin a met4 piece runs into the gap and east, and a met3 line joins the two at x = 39.75 um, 9 um clear of the Gilbert cell. That is beyond the 8 um over which Magic couples side by side, so the line adds nothing to rf_n, lo_n or the Gilbert cell's inner nets. The lower piece runs 1.5 um above the RF balun, high in its gap, because its via must keep 1.34 um from the CS coupling caps below.

Current density
~~~~~~~~~~~~~~~

The kit gives its electromigration limits in the technology LEF of its standard cells (``sky130_fd_sc_hd__nom.tlef``): 0.48 mA for each via2 or via3 cut, 2.49 mA for each via4 cut, 6.8 mA/um of met3 or met4 and 10.17 mA/um of met5, all at a junction temperature of 90 C. The corners reach 105 C. We take the limits down by a factor of 0.64 there, from Black's equation with an activation energy of 0.7 eV and a current exponent of 2 (our assumption, since the kit states no temperature rule), which leaves 0.31 mA a via2 or via3 cut and 1.6 mA a via4 cut. The table holds every branch of the core that carries more than 1 mA, with its current at ff_hot from ``lo_balun_op``, ``rf_balun_op`` and ``gilbert_op`` (``benches/blocks``, schematic, ff_hot) and its cuts counted on the drawn GDS.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at ff_hot
     - Lines and cuts
     - Current a cut
   * - LO balun CG half, drain and source
     - 1.43 mA
     - two 1.3 um lines each, 12 via2 and 12 via3
     - 0.12 mA
   * - LO balun CS half, drain and source
     - 2.05 mA
     - three 1.3 um lines each, 18 via2 and 18 via3
     - 0.11 mA
   * - LO balun n load, out end and vdd end
     - 2.05 mA
     - two 1.3 um lines each, 30 via2 and 12 via3
     - 0.17 mA (via3)
   * - LO balun p load
     - 1.43 mA
     - as the n load
     - 0.12 mA (via3)
   * - LO balun sink half, drain
     - 1.43 mA
     - two 0.9 um lines, 8 via2 and 8 via3
     - 0.18 mA
   * - RF balun xmcg, drain
     - 2.13 mA
     - two 1.3 um lines, 12 via2 and 12 via3
     - 0.18 mA
   * - RF balun xmcg, source onto rf_x
     - 2.13 mA
     - two 0.9 um lines, 8 via2 and 8 via3
     - 0.27 mA
   * - RF balun xmcs, drain
     - 2.90 mA
     - two 1.3 um lines, 12 via2 and 12 via3
     - 0.24 mA
   * - RF balun xmcs, source
     - 2.90 mA
     - two 1.3 um lines, 18 via2 and 12 via3
     - 0.24 mA (via3)
   * - RF balun n load, out end and vdd end
     - 1.45 mA
     - one 1.3 um line each, 15 via2 and 6 via3
     - 0.24 mA (via3)
   * - RF balun p load
     - 1.06 mA
     - as the n load
     - 0.18 mA (via3)
   * - RF balun sink, drains onto rf_x
     - 2.13 mA
     - four 0.9 um lines, 16 via2 and 16 via3
     - 0.13 mA
   * - Gilbert tail
     - 1.58 mA
     - six 0.9 um lines, 24 via3
     - 0.07 mA
   * - RF balun vdd taps
     - 5.60 mA
     - three taps of two via4 cuts
     - 0.93 mA
   * - LO balun vdd taps
     - 7.45 mA
     - four taps of two via4 cuts, the load taps carrying most
     - about 1.2 mA
   * - Gilbert cell vdd tap
     - 1.89 mA
     - one tap of three via4 cuts
     - 0.63 mA

Every cut stays under the 0.31 mA and 1.6 mA taken for 105 C. The widest metal current is the LO balun's 7.45 mA on a 10.8 um met5 strap, 0.7 mA/um.

Supply drops
~~~~~~~~~~~~

The drops below are worked out by hand from the drawn geometry, with met5 at 0.029 ohm/sq, 0.38 ohm for each via4 cut and the tt currents of the block benches (4.93 mA for the RF balun, 1.86 mA for the Gilbert cell and 7.03 mA for the LO balun, each returned through vss with its 0.1 mA of bias current). Each spine is a 10 um line of 2.9 mohm/um fed from both ends, and each block draws its current where its strap meets the spine. Each strap runs 4.8 um wide (10.8 um for the LO balun's vdd) from the spine to its taps, with the block's current shared equally between its taps, and the figure is the drop to its farthest tap, via4 included.

.. list-table::
   :header-rows: 1

   * - Block
     - vdd spine
     - vdd strap
     - vss spine
     - vss strap
     - vdd plus vss
   * - RF balun
     - 1.2 mV
     - 2.2 mV
     - 0.7 mV
     - 2.5 mV
     - 6.6 mV
   * - Gilbert cell
     - 2.0 mV
     - 0.9 mV
     - 1.4 mV
     - 0.9 mV
     - 5.2 mV
   * - LO balun
     - 2.1 mV
     - 1.7 mV
     - 1.6 mV
     - 2.9 mV
     - 8.4 mV

The core therefore loses at most 8.4 mV of vdd plus vss at tt, at the LO balun, against 51 to 90 mV with the 1.6 um spines pinned at the top end only. The drops inside each block, from its taps to its devices, are given in the block's own Supplies section. ``make rc-record`` measures the same drops on an extraction with resistance (``doc/rc_record.rst``).

Ports
~~~~~

Every port is labelled in the top cell on the pin of the block that owns it. The inner nets that the benches probe are labelled the same way under the names of ``lbm_core.sp``: rf_x, rf_cg and rf_cs on the RF balun, lo_x, lo_cg and lo_cs on the LO balun, rf_p, rf_n, lo_p and lo_n on the Gilbert cell's inputs, and the Gilbert cell's own inner nets under their own names.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vdd
     - met5
     - top end of the west spine, at x = -62.92 um
   * - vss
     - met5
     - top end of the east spine, at x = 62.92 um
   * - rf_in
     - met4
     - bottom edge, on the axis
   * - lo_in
     - met4
     - top edge, on the axis
   * - ifx_p, ifx_n
     - met4
     - west and east edges of the Gilbert cell, at y = 163.72 um
   * - ib_gm, ib_sw
     - met4
     - west edge of the Gilbert cell, at y = 112.63 and 185.86 um
   * - ib_rf
     - met4
     - top edge of the RF balun, at (32.66, 80.39) um
   * - ib_lo
     - met4
     - west edge of the LO balun, at (-53.92, 249.44) um
   * - pd
     - met4
     - both balun pins, at (34.5, 80.39) and (34.5, 208.36) um

Verification
~~~~~~~~~~~~

DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen) and extraction were run through signoff with a local configuration of kind analog that names ``lbm_core`` with its layout and schematic, at tt, ss_cold and ff_hot::

   signoff run core.toml --only drc,lvs,pex -j 2

All three pass with no error. In the CI run of 0d76eda (``signoff run signoff/core.toml``) netgen matches 99 devices and the 11 ports, and the extraction holds 2,883 fF of wiring capacitance. Before the redraw the same check matched 91 devices and found 2,775 fF. Where the eight more devices come from was not looked into. Magic extracts each drawn finger as a MOSFET of its own, 418 in all, and the time of every transient on the extracted core grows with that count, so bias devices are drawn with wide fingers. The block configurations still pass DRC and LVS on the GDS that the script writes for each block.

The clamps and the pd wiring were checked against an extraction of the core as it was drawn before them. The table gives the wiring capacitance that each signal net gained and its coupling to pd. The gain is smaller than the coupling, because pd takes over some of the coupling that vss had.

.. list-table::
   :header-rows: 1

   * - Net
     - Added
     - Coupling to pd
   * - rf_n (RF balun out_n)
     - 0.15 fF
     - 0.23 fF
   * - rf_p (RF balun out_p)
     - 0.003 fF
     - 0.01 fF
   * - rf_x
     - 0.05 fF
     - 0.07 fF
   * - lo_n (LO balun out_n)
     - 0.08 fF
     - 0.17 fF
   * - lo_p, lo_x, rf_in, lo_in
     - none
     - none

Almost all of rf_n's share comes from the one crossing of the out_n riser in the RF balun, and lo_n's from the clamps and the pd line 6 um from the LO balun's out_n line. rf_x's comes from the pd pin and the lower met4 piece beside the CS coupling caps. At the 0.11 deg per fF found for the RF balun's outputs, 0.15 fF on out_n moves its phase balance by under 0.02 deg, against outputs that already differ by 1.9 fF.

IF buffer
---------

``layout/lbm_if_buffer.py`` draws the cell ``lbm_if_buffer`` on the helpers of ``lbm_draw.py`` and writes ``lbm_if_buffer.gds``. ``make layout`` runs it after the core's script. The script places three rows of tiles and takes the lines of each kind of tile from a table of (net, offset, bars, track, width), so one entry drops a line with its vias on each of its bars and its via3 onto the track.

Floorplan
~~~~~~~~~

The cell is 15.6 um wide and 34.6 um tall (540 um2). From the bottom edge up it holds these bands.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - Sinks
     - xmsp1, xmsn1, xmdio, xmsn2 and xmsp2 in one row, with the vss strap between their guard rails and source bars
   * - Output channel
     - the ib, out_n, out_p and vss tracks, 1.2 um apart
   * - Followers
     - xmfp1, xmfn1, xmfn2 and xmfp2 in one row
   * - Input channel
     - the in_p, in_n and dtop tracks
   * - Switch
     - xmpd on the axis, with the vdd strap between its nwell rail and source bar, and the pd track above it

Every line leaves its tile straight up or down to its track. In the output channel the sink drains come up and the follower sources come down. out_n runs below out_p, because the drain lines of the n sink halves pass 0.25 um from the source lines of the p follower halves, and in this order the two stop at different heights. The followers' guard rings drop to the vss track at the top of the channel, on one line at each shared ring edge, and met3 spines at x = -7.0 and 7.0 um join that track to the strap's track. The switch's drain line comes down onto the dtop track 0.09 um from the inner follower drain lines, so it starts at the bottom of their via pads and the router fills the notch between them.

Matching
~~~~~~~~

Each follower is split into two halves of three 10 um fingers, placed p n n p, so both followers have their centroid on the axis. Each sink is split into two halves of two 5 um fingers, placed p n xmdio n p, so the diode, which has the same 5 um finger and 0.5 um length, sits on the common centroid of both sinks. The schematic lists each half as a device of its own (xmfp1 and xmfp2, and so on), with its own junction areas, so LVS and the mismatch runs see what is drawn. The tiles east of the axis are mirror images of those west of it, so each line of a west half has a mirror line of the same net.

The two outputs differ only in their track heights. The extraction gives 27.7 fF of wiring capacitance on out_p (9.0 fF of it to vss, the track under the channel's vss track) and 26.5 fF on out_n (6.7 fF to vss and 3.1 fF to ib, the track under it). The 1.2 fF by which they differ sits beside 0.5 pF of load at each pin. in_p and in_n carry 11.2 and 12.1 fF.

Supplies
~~~~~~~~

The currents below are from the ``if_buffer`` bench at ff_hot on the extracted layout, the most current at any corner. Each follower carries its sink's current (about 0.39 mA at tt) plus that of its 5 kohm load, so 0.51 mA at tt and 0.60 mA at ff_hot. All of it passes through xmpd (1.02 mA at tt, 1.20 mA at ff_hot). vss returns only the sinks and xmdio (0.87 and 0.90 mA), since the loads return outside the cell. The limits are 0.48 mA a cut for via2 and via3, as for the baluns, and 0.29 mA for via1 and 2.49 mA for via4 (both from the kit's technology LEF). Every drain, source and supply line of the switch, the followers and the sinks is 0.9 um wide, with two by two via2 arrays on its bars and a two by two via3 array on its track. Only xmdio, at 0.1 mA, has 0.3 um lines.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at ff_hot
     - Cuts
     - Current a cut
   * - xmpd source, from the vdd strap
     - 1.20 mA
     - 2 via4, 8 via3, 8 via2, 15 via1
     - 0.60, 0.15, 0.15 and 0.08 mA
   * - xmpd drain, to the dtop track
     - 1.20 mA
     - 12 via1, 4 via2, 4 via3
     - 0.10, 0.30 and 0.30 mA
   * - each follower, drain and source alike
     - 0.60 mA
     - two halves, each with 4 via3, 4 via2 and 6 via1
     - 0.075, 0.075 and 0.05 mA
   * - each sink, drain and source
     - 0.40 mA
     - two halves, each with 4 via3 and 4 via2, and 3 via1 on its drain and 6 on its source
     - 0.05, 0.05, 0.067 and 0.033 mA
   * - vss strap
     - 0.90 mA
     - 3 via4
     - 0.30 mA

The drops below are worked out by hand from the drawn geometry, with the kit's sheet and contact resistances (met3 and met4 0.047 ohm/sq, met2 0.125 ohm/sq, met5 0.0285 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm a cut) and the currents of the same bench at tt on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Path
     - Current at tt
     - Resistance
     - Drop
   * - vdd strap taps to the source strips of xmpd: 2 via4, 8 via3, two 1.5 um lines of 0.9 um met3, 8 via2, the source bar, 15 via1
     - 1.02 mA
     - 1.43 ohm
     - 1.5 mV
   * - drain strips of xmpd to the dtop track: 12 via1, 4 via2, 5.0 um of 0.9 um met3, 4 via3
     - 1.02 mA
     - 2.34 ohm
     - 2.4 mV
   * - dtop track to the drain strips of a follower half: 4 via3, 7.8 um of 0.9 um met3, 4 via2, 6 via1
     - 0.26 mA
     - 2.86 ohm
     - 0.7 mV
   * - source strips of a sink half to the vss track: 6 via1, 4 via2, 1.3 um of 0.9 um met3, 4 via3
     - 0.19 mA
     - 2.5 ohm
     - 0.5 mV
   * - source strips of xmdio to the vss track: 3 via1, 2 via2, 1.3 um of 0.3 um met3, 1 via3
     - 0.10 mA
     - 6.8 ohm
     - 0.7 mV

The wiring from the vdd strap to the follower drains therefore drops 4.6 mV at tt, beside the switch's own drop, against at least 1.07 V between vdd and the output common mode at every corner. Between its straps and its devices the block loses 2.0 mV of vdd plus vss at tt. The straps add 0.1 ohm or less from the west pins to the taps, and the vss taps (3 via4) another 0.13 ohm, about 0.1 mV each. On the dtop track the outer follower halves (both p) sit 0.04 mV below the inner ones (both n). xmdio's single via3 puts its source 0.2 mV above the sinks' sources, which raises the sinks' current by about 0.13 percent at a gm/Id of 6.6 /V (a sink half at tt, schematic).

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in_p, in_n
     - met4
     - west and east edges, at y = 24.10 and 24.90 um, on the same sides as if_p and if_n of the Gilbert cell
   * - out_p, out_n
     - met4
     - west and east edges, at y = 9.76 and 8.56 um
   * - ib
     - met4
     - west edge, at y = 7.36 um
   * - pd
     - met4
     - east edge, at y = 34.40 um
   * - vdd
     - met5
     - strap across the cell at y = 28.00 um, 1.6 um wide
   * - vss
     - met5
     - strap across the cell at y = 1.18 um, 1.6 um wide

dtop, the only inner net, is not labelled. No bench probes it.

Verification
~~~~~~~~~~~~

``signoff/if_buffer.toml`` judges the block alone: DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and one row, ``if_buffer_gain``, at tt, ss_cold, ss_hot and ff_hot::

   signoff run signoff/if_buffer.toml -j 2

It ends SIGNOFF PASS. Netgen matches the 10 devices and the 8 ports, and the extraction holds 101.4 fF of wiring capacitance, 43.8 fF of it on dtop. The ``if_buffer`` bench feeds in_p and in_n through the Gilbert cell's 700 ohm loads (res_high_po, 2.85 by 4.88 um) from vdd, with 0.53 mA of DC current drawn from each, the quad's drain current less its bleeder's, and with the signal as a differential current at 20 MHz, because the quad is a current output. ib comes from a copy of the bias network's pfet mirror output on 100 uA, and each output drives 0.5 pF and 5 kohm of kit devices. The input common mode comes out within 20 mV of the IF level that ``gilbert_op`` gives on the schematic at every corner. The gain is taken from in_p and in_n to out_p and out_n. The mixer's gain budget plans the buffer at -2 dB typical and allows it 0.5 dB of loss at the worst corner, so the row asks for -2.5 dB at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, schematic
     - Gain, extracted
     - Input common mode
     - Output common mode
     - vdd current
   * - tt
     - -1.472 dB
     - -1.472 dB
     - 1.43 V
     - 0.63 V
     - 1.02 mA
   * - ss_cold
     - -1.675 dB
     - -1.676 dB
     - 1.21 V
     - 0.37 V
     - 0.87 mA
   * - ss_hot
     - -1.728 dB
     - -1.729 dB
     - 1.29 V
     - 0.50 V
     - 0.98 mA
   * - ff_hot
     - -1.395 dB
     - -1.395 dB
     - 1.65 V
     - 0.91 V
     - 1.20 mA

The schematic column is ``signoff sim signoff/if_buffer.toml if_buffer --schematic`` at the same corners, with the estimated wire loads already removed. The extraction costs at most 1 mdB, since the 27 fF on each output is small against the 0.5 pF load.

The mixer's configuration simulates the extracted buffer as well. ``signoff sim signoff/mixer.toml conversion --corner tt`` gives a worst conversion gain of 13.864 dB over 2.40 to 2.50 GHz, against 13.86 dB with the schematic buffer and its 10 fF wire loads in the CI run of commit 7c72286, and an IF output common mode of 0.632 V.

Bias network
------------

``layout/lbm_bias.py`` draws the bias network as the cell ``lbm_bias`` on the same helpers and writes ``lbm_bias.gds``, which ``make layout`` builds after the core. ``signoff/bias.toml`` judges the cell alone, and the mixer's configuration simulates it extracted beside the drawn core.

Floorplan
~~~~~~~~~

The cell is 90.9 um wide and 66.5 um tall (6,046 um2). The mirrors run at L = 2 um (pfet) and L = 4 um (nfet), so the two rows set its size (see Design failures, Bias network). From the bottom edge up it holds these bands.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents
   * - vss
     - the vss track under the vss strap, along the bottom edge
   * - nfet mirror
     - xmcopy_a, xmref and xmcopy_b between two dummies on the axis, the switch xmnsw west of them, xminvn at the west end and the drain resistor xrshift east of them
   * - Channel
     - the nsw, nref, iref, pdb, pd and pbias tracks, bottom up
   * - vdd
     - the vdd track under the vdd strap
   * - pfet mirror
     - the matched row of the diode and the five outputs on the axis, with xmpup and xminvp at the west end, all in one nwell
   * - Outputs
     - the ib_buf, ib_sw, ib_gm, ib_lo and ib_rf tracks, bottom up, each running to the east edge

The two inverter devices stand in one column at the west end, xminvn under xminvp, so a single pdb line and a single pd line join both. A tile of one or two fingers has room for two lines, and xmnsw needs three, so its gate bar is drawn on east in met2 past its ring to a pdb line of its own. The small devices tie their sources to their guard rails inside the tile, and their rails are joined in met2 to the rail of the mirror row beside them, whose dummy lines take them to the straps. xrshift stands upright east of the row, with its top end on a line to iref and its bottom end on a line to nref, 0.32 um either side of its axis, and its guard ring on a line down to the vss track.

Matching
~~~~~~~~

The pfet row is, from west to east, a dummy, xmprf_a, xmplo_a, xmpgm_a, xmpsw_a, xmpbuf_a, the diode xmpdio, the b halves in mirror order (xmpbuf_b to xmprf_b) and a dummy. Each output is split into two 2-finger halves at equal distances either side of the 4-finger diode, so every output shares its centroid with the diode and a linear gradient along the row moves none of them. All thirteen tiles have 30 um fingers at L = 2 um and abut, sharing their guard rings. The gate bars are joined in met2 along the row from xmprf_a to xmprf_b, and the source bars from dummy to dummy. Each half takes its drain up to its output track on one line, and each output track joins its two halves.

The nfet mirror follows the same plan in small: xmcopy_a, xmref and xmcopy_b abut between two dummies, all with 20 um fingers at L = 4 um, so the copy's two halves stand either side of its reference. Their gate bars and their source bars are joined in met2. xmref takes its gate up to the iref track and its drain to the nref track on two lines, 1 um either side of the axis, and xrshift joins the two tracks east of the row. The resistor needs no matching, since it only sets where the reference's Vds lies.

Every dummy has all four terminals tied to its supply (vdd in the pfet row, vss in the nfet row), so netgen drops it, as in the Gilbert cell's gm pair. The schematic carries the splits as xmcopy_a and xmcopy_b and as the halves _a and _b of each output, with their junction areas worked out as for the other devices, so that LVS and the simulation see the drawn devices. The script takes every tile from its own schematic size, so a finger count changed in the schematic is drawn without an edit of the script.

Supplies
~~~~~~~~

Each strap has its pin at the west edge and seven via4 taps, every 12 um from x = -36 to 36 um, onto a 1.2 um met4 track under it. Every pfet half and each half of the diode has its own 0.3 um source line down to the vdd track, and every device of the nfet mirror its own source line down to the vss track, so each line carries one half's current of about 50 uA. The drops below are worked out by hand from the drawn geometry, with the resistances used for the core and the currents of the bias bench at tt on the schematic, with the diode's current read out (0.60 mA into vdd, of which 101 uA is the diode's, and 0.15 mA out of vss).

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
     - Path
     - Drop
   * - each pfet source line
     - 50 uA
     - one via3 (3.41 ohm), 16.6 um of 0.3 um met3 (2.6 ohm), two via2 cuts on the source bar (1.7 ohm)
     - 0.39 mV
   * - each nfet source line
     - 50 uA
     - one via3, 11.8 um of 0.3 um met3 (1.8 ohm), two via2 cuts
     - 0.35 mV
   * - vdd strap, west pin to each tap
     - 0.60 mA, a seventh less after each tap
     - 81.5 um of 1.6 um met5 (0.018 ohm/um), one via4 a tap
     - 0.10 mV (x = -36 um) to 0.49 mV (x = 36 um)
   * - vdd track, a line to its nearest tap
     - at most 0.1 mA
     - at most 6 um of 1.2 um met4
     - 0.02 mV

Every source line carries nearly the same current through the same path, so all source bars sit about 0.4 mV under their tracks, and the joined source bar evens out the rest. What is left is the slope of the strap from its west pin, 0.39 mV from the west tap to the east tap. It flattens towards the east, where less current is left, so the mirrored halves of an output do not cancel it exactly, and an output's mean source voltage lands within 0.06 mV of the diode's (ib_rf, the outermost pair). On the schematic at tt, 1 mV taken off the source of xmprf_a lowered ib_rf by 0.54 uA, so 0.06 mV on both halves is worth about 0.07 % of an output. The vss side carries a quarter of the current and is symmetric about xmref in the same way.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - iref
     - met4
     - west edge, at y = 26.03 um
   * - pd
     - met4
     - west edge, at y = 27.63 um
   * - ib_buf, ib_sw, ib_gm, ib_lo, ib_rf
     - met4
     - east edge, at y = 63.11, 63.91, 64.71, 65.51 and 66.31 um
   * - vdd
     - met5
     - strap across the cell at y = 29.63 um, 1.6 um wide
   * - vss
     - met5
     - strap across the cell at y = 0.8 um, 1.6 um wide

The outputs leave on the east edge, so that the cell can stand west of the core, whose ib_lo, ib_gm and ib_sw pins are on its west edge. iref and pd enter on the west edge.

Verification
~~~~~~~~~~~~

``signoff run signoff/bias.toml -j 2`` passes DRC (the kit's KLayout deck and Magic's full rules), LVS (netgen matches 19 devices and the 9 ports, with the four dummies dropped) and extraction (617.1 fF of wiring), and ends SIGNOFF PASS. Magic extracts each finger as a MOSFET of its own, 43 in all with the dummies, against the schematic's 18 MOSFETs and one resistor.

The row ``bias_current_band`` runs the bench ``bias`` on the extracted cell. Each output drives the reference device that receives it in its block, iref comes from an ideal 50 uA source and pd is held at vss.

.. list-table::
   :header-rows: 1

   * - Output (uA)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - ib_rf
     - 100.30
     - 97.91
     - 99.44
     - 101.79
   * - ib_lo
     - 99.63
     - 96.71
     - 98.63
     - 101.33
   * - ib_gm
     - 100.40
     - 98.03
     - 99.58
     - 101.88
   * - ib_sw
     - 100.30
     - 97.91
     - 99.43
     - 101.78
   * - ib_buf
     - 100.18
     - 97.79
     - 99.25
     - 101.67
   * - largest error
     - 0.40 %
     - 3.29 %
     - 1.37 %
     - 1.88 %

Every output stays within 3.3 % of 100 uA, so the band has 3.7 points of room. ib_lo is the lowest output at every corner, because the LO balun's reference leg leaves its pfet the least Vsd (0.34 V at ss_cold). The copy's drain follows vdd while the reference's stays near 0.44 V, so the copy gives 98.6 uA at ss_cold and 101.7 uA at ff_hot, and at ss_cold the outputs lose up to 1.9 % more to their lower Vsd (bias bench on the schematic with the diode's current read out, and see Design failures, Bias network).

The band of 7 % comes from the mixer's LO balance. The LO balun's sink and its CS feed both mirror ib_lo, so a low ib_lo moves its amplitude balance, and that row has the least room of the mixer's rows (0.82 dB against 1 dB at ff_hot). The runs below were made with the first, unsplit schematic of the bias network and the extracted core, each from a local configuration in which xmplo or xmpgm was drawn 36 um wide instead of 40 um.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Change
     - Figure before
     - Figure after
   * - lo_balun, tt
     - ib_lo 95.9 to 86.9 uA
     - 0.357 dB, 1.49 deg
     - 0.576 dB, 1.35 deg
   * - lo_balun, tt
     - ib_lo 95.9 to 104.9 uA
     - 0.357 dB, 1.49 deg
     - 0.202 dB, 1.64 deg
   * - lo_balun, ff_hot
     - ib_lo 99.1 to 89.7 uA
     - 0.817 dB, 0.81 deg
     - 1.078 dB, 0.70 deg
   * - conversion, tt
     - ib_gm 97.5 to 88.2 uA
     - 13.86 dB, quad Vds 0.314 V
     - 13.64 dB, quad Vds 0.342 V

At ff_hot the amplitude balance loses 0.028 dB per uA of ib_lo, so its 0.183 dB of room lets ib_lo fall to 92.5 uA, 7.5 % under 100 uA, which is rounded down to 7 %. The gain and the quad headroom have far more room.

The mixer's configuration simulates the extracted cell beside the drawn core. ``signoff sim signoff/mixer.toml lo_balun --corner ss_cold,ff_hot -j 2`` gives the LO balance below, next to the same run in a copy of the project at the first drawing (mirrors at L = 1 um, no drain resistor), on the same core.

.. list-table::
   :header-rows: 1

   * - Corner
     - First drawing
     - This drawing
   * - ss_cold
     - 0.597 dB, 2.363 deg
     - 0.612 dB, 2.525 deg
   * - ff_hot
     - 0.640 dB, 1.005 deg
     - 0.595 dB, 1.032 deg

Of these two corners the amplitude balance is now worst at ss_cold, 0.39 dB inside its 1 dB limit, and the phase balance keeps 0.47 deg of room against the 3 deg stretch row there. ``signoff sim signoff/mixer.toml power_down --corner ss_cold,ff_hot -j 2`` gives 1.25 uA at ss_cold and 5.25 uA at ff_hot against the 10 uA limit, with the pfet mirror's gates now six times the area they were.

The wake bench checks that the larger gates still settle in time. ``signoff sim signoff/mixer.toml wake --corner ss_cold,ss_hot -j 2`` meets its three rows at both corners, and 1 us after pd falls at ss_cold the IF common mode is 0.019 mV and the supply current 0.018 % from their awake values.
