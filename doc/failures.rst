Design failures
===============

Each entry is a failure met while the first circuit was designed, with its cause and the fix that is now in the schematic. Figures are from block benches (``benches/blocks``) run with ``signoff sim`` on the schematic.

RF balun
--------

CS current too high in the first cut
   The CS to CG current ratio came out at 1.63 against about 1.2, which gave 0.97 dB of amplitude imbalance at tt. A plain diode replica at L = 0.15 um sat at 0.82 V of Vds while the CS drain sat near 1.4 V, so DIBL raised the CS current density by 10 to 25 percent. The rf_x sink, at 0.28 V of Vds against its diode's 0.81 V, also gave 1.75 mA instead of 2 mA. The CS replica's drain is now level-shifted by about 0.36 V to sit near the out_n level, and the sink was widened to 184 um, 23 times its reference.

CS to CG ratio drifting over the corners
   The ratio ran from 1.04 at ss_cold to 1.60 at ff_hot, up to 1.16 dB of imbalance. A 9/0.5 um pfet diode needed 1.42 V of Vsg at ss_cold, which pushed the nfet that fed it into triode, and the CG and CS currents came through different mirrors whose errors did not track. The pfets are now L = 1 um and wide, and the sink reference is taken from the same pfet mirror as both replicas. The ratio now stays between 1.14 and 1.36.

CG sized for the wrong body effect
   The plan assumed gmb/gm of about 0.22, but the kit's nfet_01v8 gives 0.09 to 0.14 with the source at 0.3 V. An 81 um CG gave 22.9 mS at 1.75 mA. The CG is now 54 um for 20 mS at 2 mA, and the CS is 14/12 of it, sized by simulation, which also covers the loss in the CS gate's coupling divider.

LO balun
--------

Plain mirrors drifting with drain voltage
   The lo_x sink, at about 0.2 V of Vds, gave 2.3 mA instead of 2.8 mA, and the CS ran about 10 percent above its replica at ff_hot. The CS to CG ratio spread from 1.34 to 1.83 over the corners, 1.37 dB of imbalance at ff_hot. The reference finger's drain is now held at the lo_x level by a cascode, which puts the sink within 1 to 3 percent.

Cascode bias with an all-off state
   The first cascode took its gate from cg_gate, which is itself fed through the cascoded pull leg, so a state with the ib pin at vdd and cg_gate at 0 existed. The operating point still converged, so no simulation showed it, and it was found by reading the netlist. The cascode gates now come from the ib pin through a 4.1 kohm level shift, which leaves no loop.

Too little LO swing at ss_hot
   With 221 ohm loads and a 41 ohm series resistor the differential swing at -5 dBm was 0.50 V at ss_hot, the edge of what the quad needs. The loads are now 257 ohm, the series resistor 25 ohm and the input shunt 272 ohm.

Sink without margin at ss_hot
   lo_x sat at 0.22 V and the sink had 58 mV over Vdsat. The CG replica's source resistor went from 2.3 to 3.3 kohm, which lifts lo_x to 0.25 to 0.30 V.

Gilbert cell
------------

Bias pins left floating
   The diodes' nets were named apart from the ports ib_gm and ib_sw, so the bias currents went nowhere. The diodes now sit on the port nets.

Tail current 11 percent low
   Channel-length modulation at L = 0.5 um, with the reference diode at about 0.8 V of Vds and the tail at 0.2 to 0.27 V, gave 1.42 mA against 1.6 mA. The mirror ratio became 86 to 5 fingers of 5 um, and the tail wider to lower its Vdsat. The mirror is now drawn with 12.5 um fingers, 34 to 2, which gives 1.56 mA at tt.

Low pair gm
   At 25 uA/um the pair needed 0.89 V of Vgs and the cell gained only 0.65 dB. The pair is now 64 um, the quad 32 um and the loads 700 ohm, for 1.76 dB at tt.

No stack margin at the slow corners
   At ss_hot the tail had 0.04 V over Vdsat and the bleeders 0.06 V. The tail was widened, the pair replica's source resistor raised to 4.5 kohm (tail near 0.28 V at tt), and the pfets widened by half. At ss_cold the quad gate now hangs 50 mV below vdd and 250 uA bleeders take the load drop from about 0.55 V to 0.44 V.

No quad Vds at fast silicon with high passives
   At the crossings of fast silicon with high resistors and capacitors (1.98 V, -40 C and 105 C), the least quad Vds in the conversion bench was 0.05 V, under the 0.1 V of the quad headroom row. High resistors raise both the load drop and the LO balun's gain, so the LO reached 0.46 V peak a side at the quad gates, while fast silicon lowers the quad's Vgs and lifts its sources. The quad gate bias now hangs 110 mV below vdd instead of 50 mV (xrlob 1.1 kohm), and the LO balun loads are 230 ohm instead of 257 ohm. The least quad Vds is now 0.12 V and 0.11 V at the two crossings and 0.23 V at ss_cold (conversion bench, schematic), while the pair's least margin over Vdsat at ss_cold with a 0.19 V peak RF drive fell to 0.02 V (``gilbert_lin``), still in saturation.

Bias network
------------

Mirror outputs 10 percent low
   The power-down switch sat in the source of the nfet copy that feeds the pfet diode, so it degenerated that copy and every output came out near 90 uA instead of 100 uA. The switch now sits in the drain, and the outputs are 92 to 100 uA over the corners.

Outputs under their band at ss_cold
   The drawn block's row holds every output within 7 % of 100 uA, the most that the LO balun's amplitude balance can take at ff_hot. The first drawing, with both mirrors at L = 1 um and the reference a plain diode, gave 90.4 to 92.7 uA at ss_cold, 9.62 % low at worst (``signoff run signoff/bias.toml``, extracted). The pfet diode needed 1.36 V of the 1.62 V supply there, so the nfet copy worked at 0.25 V of Vds against its reference's 0.82 V and gave 94.0 uA, and the outputs, at 0.37 V of Vsd for ib_lo against the diode's 1.36 V, lost 1.4 to 3.9 % more (bias bench with a meter on the diode, schematic).

   Longer channels alone did not reach the band. In trial copies of the schematic in the bias bench, every mirror device at L = 4 um with W scaled still left ss_cold 5.1 % low, because the copy's drain swings from 0.25 V at ss_cold to 0.79 V at ff_hot while a diode holds its reference at Vgs. A cascode that would hold the copy's drain has no room, since only 0.27 V is left under the pfet diode at ss_cold. The reference's drain now hangs 0.3 V below its gate on a 6.2 kohm resistor (xrshift), so it works at 0.42 to 0.46 V, inside the copy's range, and both mirrors are longer for a lower gds: the nfets at L = 4 um and the pfets at L = 2 um with W/L 30 a half, which also takes the diode's Vsg at ss_cold down to 1.34 V. The extracted block now gives 96.7 to 101.9 uA over the four corners, 3.29 % off at worst (ib_lo at ss_cold). A longer resistor centres the band better at the sign-off corners, but in the same trial copies 8 kohm dropped the reference's Vds to 0.22 V at ff_hot_high (ff, 1.98 V, 105 C, high resistors) and raised the outputs by up to 8.3 %, so the resistor stays at 6.2 kohm. With it, the block bench ``bias_currents`` (equal diode loads, schematic) gives 97.5 to 102.7 uA at the five crossings of ``benches/blocks/crossings.toml``.

Power-down
----------

Supply current decaying as 1/t with pd high
   With the LO at -5 dBm still applied, the first power-down run drew 95 uA from vdd 1 us after pd rose and 55 uA after 1.9 us, against 10 uA (tt, schematic). The bias pfets turned off at once, but the CS gate of each balun, held on its 2 pF coupling capacitor, could drain only through its replica diode. A diode in subthreshold takes a current near C nVt / t, the CS is 14 to 38 times its replica, and the LO swing coupled onto the LO balun's CS gate raised its mean current several times more. Each balun now has two 2 um nfets, gated by pd, that pull its CG gate and its CS bias to vss. About 1.4 us after pd rises the current is now 0.9 uA at tt and 4.3 uA at ff_hot. The clamps move the conversion gain by at most 4 mdB and the LO balun's imbalance by at most 1.4 mdeg and 0.7 mdB.

Benches
-------

Noise bench with no data
   ``save`` from the swing transient stayed in force for the ``.noise`` run, which then had nothing to write, and a ``let`` vector did not survive ``destroy all``. The deck now clears the save list with ``delete all`` and keeps the hold levels in control variables.

Sign-off too slow on the extracted core
   With the core extracted, both sign-off configurations took 2,103 s in CI against the 30-minute aim, about six times the schematic's cost a transient. Magic extracts every finger as its own MOSFET, 556 in the core, and a conversion transient ran 6.6 times faster on a copy of the extracted netlist with its parallel fingers merged by hand (a timing test only, never used for a figure). The bias mirrors with the most fingers (the Gilbert tail and pfet mirrors and the RF balun's sink) are now drawn with 8 to 15 um fingers, which leaves 418 MOSFETs, and ``make test`` runs the two configurations side by side. CI now takes about 1,410 s.

Supply drop window one step short
   The first supply_drop deck stored its transient from 20 ns, where the conversion bench starts its window. ngspice's first stored point fell 0.6 ps after that, so the file held a little less than the last 50 ns IF period and the post refused it. The deck now stores from 19 ns.

Conversion bench cut off on the RC netlist
   With wire resistance the whole mixer has about 4,100 nodes against 1,400 with capacitance only, and one 70 ns transient took 10 minutes at tt (supply_drop bench). The conversion bench runs three of them, and at ss_hot it had finished two when signoff stopped it at its default limit of 30 minutes. The benches of ``benches/rc/rc.toml`` now have 90 minutes.

Layout
------

These were met while the Gilbert cell was drawn, and each fix is in ``layout/lbm_core.py``. DRC items name the rule as the KLayout deck or Magic reports it.

Empty device files from Magic
   The first device script called ``magic::gencell`` right after loading its cell, and Magic wrote a GDS file with no shapes in it. The generator needs the box tool, which ``-dnull`` leaves undefined. The script now sets ``box 0 0 0 0`` before it calls the generator.

Gate join against the strip pads (met1.2)
   In the trial cell the met1 join of the alternating gate contacts sat 0.15 um from the first source/drain strip, but the via1 pads on the strips are 0.32 um wide and came within 0.105 um of it. The join now sits 0.37 um west of the first strip.

Floating gates of xleg (LVS)
   The layout had one net more than the schematic, the gates of xleg, and both decks found a met4 pad under the minimum area. The ib_gm track ended at the tail's gate line, so the line from xleg ended on nothing. The track now runs on to xleg.

Implant spacing between tiles (nsdm.1, psdm.1)
   Rows stacked 0.5 um apart and tiles placed 0.6 um apart left 0.25 to 0.35 um between their implant rings, against 0.38 um. Both gaps are now 0.8 um. The substrate tie under the vss strap was also too close to the gate-feed resistors' implant and was moved up by 0.25 um.

MIM plates too close (capm.2b, capm.2b_a, capm.11)
   The LO and IF caps were 0.6 um apart, and the lines that feed their top plates ended 0.5 um below the plates. The bottom plates must be 1.2 um apart and 1.2 um from any other met3, and Magic asks 1.34 um between a cap and unrelated met3. The caps are now 1.6 um apart and the lines stop 1.6 um below the plates, where a met4 stub takes over.

Guard rails of abutted tiles (met1.2, met2.2, via.2)
   The generator's met1 on the bottom side of a guard ring stops 0.11 um short of the ring's end, so two abutted tiles left 0.05 um between their rails. Once the rails were drawn to the ring's end, the via1 arrays of neighbours met at the shared edge closer than the 0.17 um via1 spacing. The rails now run to the ring's end on met1 and met2, and the via1 cuts stay over the generator's own strip.

Two via3 cuts 0.145 um apart (via3.2)
   The line up from each RF gate-feed resistor and the pair's gate line landed on the same track 0.345 um apart. The gate-feed resistors now sit under the pair's gate lines, which makes the two lines one.

Lines of one net too close at a track (m3.2)
   Two sw_n lines ended on their track 0.6 um apart, and their via pads left 0.22 um of met3 between them. The script's own spacing check compared different nets only. It now fills the gap between near shapes of one net.

Quad gate feeds crossing the quad's gate lines
   The script's check stopped the run because the line from xrlgp down to the lo_gp track passed 0.2 um from a quad gate line of lo_gn, which runs up past it to the lo_gn track. The gate-feed resistors were moved out to 5.8 um from the axis, beyond the quad's lines.

The RF balun added these.

Loads sharing a guard ring (rpm.2, met1.2, met2.2)
   The four loads were first abutted like the transistor tiles. Neighbouring res_high_po tiles then put their resistor implants 0.73 um apart against 0.84 um, and their guard met1 came 0.05 um apart. The loads now keep 0.8 um between their rings.

Lone bottom gate contact (m1.6, met1.6)
   The one-finger replicas xmcgrep and xmcsrep have 0.15 um gates, and the generator gave each a bottom gate contact with a met1 pad of 0.067 um2, under the 0.083 um2 minimum. Asking the generator for top contacts only changed the tile's height, and the licon arrays of the guard ring that the replica shares with its main device no longer lined up (licon.2). The tile now keeps the contact and widens its met1 by 0.06 um on each side.

Port label beside its track (LVS, m4.4a)
   The cs_gate label was drawn 0.4 um west of the end of its track. LVS found the port on a lone met4 pad with no devices and the real net unnamed. The label now sits on the track.

Phase trim against the out_p riser (capm.2b_a)
   xcphase was placed 1.34 um from the riser, as Magic asks between a cap and unrelated met3. The KLayout deck also holds the bottom plate itself 1.2 um from other met3, and the plate reaches 0.2 um beyond the cap. The trim now keeps 1.25 um between its plate and the riser.

Overlapping via3 arrays (via3.1, via3.2)
   The pfet vdd lines landed on the vdd track 0.6 um from the load vdd lines, and their two by two via3 arrays overlapped. The pfet lines moved to x = -7.83, -1.0, 1.0 and 7.83 um, between the loads.

Floating end of xrrep (LVS)
   xrrep's top end is tied to its guard rail by met2 inside the tile, and the first jumper ran up beside the end bar without touching it. A short met2 piece now joins the two.

Bar extension drawn the wrong way (met2.2)
   The met2 that carries xmshift's drain over to the cs_bias line was written for a line east of the device. Once the reference column moved east of that line, the piece ran away from it and ended 0.115 um from the via pad. The extension now spans from the bar to the line on either side.

East column lines too close
   The script's check stopped the run twice where the lines of the reference column came 0.29 um from those of xrshift. The CS bias resistors and the column were moved 0.1 um apart.

Single via cuts on the drain lines
   No check covers current density. The first drawing landed the CG and CS drain lines and the rf_x lines with one via3 cut each, against the kit's 0.48 mA a cut and 2.1 to 2.9 mA at ff_hot. These lines are now 0.9 um wide with two by two arrays, and the output tracks 0.8 um wide.

ib pin inside the Gilbert cell's width
   The first ib pin sat at x = 30.6 um on the top edge, within the width of the Gilbert cell above it, so the core could not have brought it out straight. The reference devices now stand in one column and the pin is at x = 32.66 um.

These were met while the LO balun was drawn.

Resistor implants of abutted tiles (rpm.2, met1.2, met2.2)
   The series resistors and the loads were first abutted like the transistor rows. The rpm implant of res_high_po stops 0.45 um inside the guard ring, so neighbours that share a ring edge leave 0.73 um of rpm spacing against 0.84 um, and their guard rails met 0.05 um apart. ``row()`` now takes a gap, and resistor tiles are placed 0.8 um apart.

Unused bottom gate contact of a single finger (met1.6)
   The generator contacts a single finger at both ends, and the tile brings only the top contact to its gate bar. The met1 pad over the bottom contact is 0.29 by 0.23 um, under the 0.083 um2 area rule, on every cascode and replica. The tile now widens that pad to 0.37 um.

Two via3 arrays 0.11 um apart (via3.1_b)
   A separate feed line from the pfet mirror's pbias track landed beside a pfet gate line on the same track, and the two via3 cuts merged into one oversized cut. The lines from the mirror to the channels are now the mirror's own tile lines carried on up.

Guard rings of two abutted pfet halves (mcon.2)
   The diode xbias_pdiode was first drawn as two 4-finger halves in the middle of the mirror row. Their guard-ring contacts met closer than 0.19 um at the shared edge. The diode is now one 8-finger tile between the split outputs.

Lone via3 under the area rule (met4.4a)
   The line from xcs_bias_r to cs_gate ended beyond the end of the cs_gate track, on a 0.33 um via pad. The track now runs on to the resistor.

CS feed on the CG gate net (LVS)
   The layout had one pfet fewer than the schematic, because xbias_pcs drove cg_gate. The script chose each mirror output's net by comparing tiles, but xbias_pcg and xbias_pcs are one cached tile, so both matched. The net now follows the tile's place in the row.

Pull leg as two series stacks (LVS)
   xpull and xpull_casc are split into one finger each at the ends of the sink, and each half was joined only to the cascode above it. That made two series stacks with two pull_s nets, which netgen cannot merge into the schematic's one. A pull_s track now joins both halves.

Spacing stops while routing the LO balun
   The script's check stopped the run four times. A CS gate line and the line down from the CS coupling caps were 0.5 um apart and met at a corner, so they now share one x. The rail line of xcs_bias_r was 0.28 um from the via pad where the resistor's other end meets cs_bias, and moved out by 0.04 um. The 0.9 um lo_x track was drawn at the 0.8 um pitch of the 0.4 um tracks and now sits 1.0 um above cg_gate. The pull_s via pads came within 0.29 um of the cascodes' rail lines, so pull_s now runs below the cascodes' vss track.

Trim cap bottom plate left open (LVS)
   The vss shield under the outputs was drawn before the trim cap, and took its west end from a variable that still held the position of a decoupling cap's strip. It stopped 4 um short of the trim cap's strip. The trim cap is now placed before the tracks and keeps its own names.

Output pair 9 fF apart after extraction
   The mirrored routing left out_n 9.1 fF above out_p, which moved the phase error at ss_cold from 1.33 to 2.96 deg. Only 1.1 fF of it was routing. The rest is the CS tiles' own drain metal, 14.3 fF per 19-finger half against 10.4 fF per 14-finger CG half. A 2 by 2 um MIM (xtrim, about 9.5 fF) now loads out_p.

CG gate decoupling behind 66 ohm (RC extraction)
   A check with wire resistance moved the extracted phase error at ss_hot from 1.95 to 3.63 deg and the -5 dBm amplitude error at ff_hot to 1.005 dB. Single-cut 0.3 um lines and via3 round trips through met3 put 66 ohm between the CG gate decoupling and the CG gates, 29 ohm in front of the CS gates and 3.9 ohm between the input caps and the CG sources. The caps now come down onto their tracks in met4, the tracks are wide, and every gate has two 0.9 um lines, which gives 3.24 deg and 0.96 dB. What remains is mostly the tiles' own gate contacts.

These were met while the power-down clamps and the core's pd line were drawn.

Core port pd without a label (LVS)
   Once the schematic gave both baluns the clamps xmpdcg, xmpdcs, xpd_cg and xpd_cs and the port pd, LVS of ``lbm_core`` stopped at "the port pd has no label on a drawn shape of the top cell". Neither balun had a pd pin, so ``core()`` found none to label. Both baluns now draw the clamps and a met4 pd pin at x = 34.5 um, and the core joins the two pins.

pd line inside the coupling halo of rf_n and lo_n (extraction)
   The first core route ran pd straight up at x = 34.5 um, 5 to 6 um from the Gilbert cell's RF and LO coupling caps. The extraction put 0.53 fF between pd and rf_n and 0.34 fF between pd and lo_n, because Magic couples metal side by side over 8 um. The line now runs at x = 39.75 um, 9 um clear of the Gilbert cell, and meets the pins on met4 pieces in the gaps. That leaves 0.23 and 0.17 fF, which come from the baluns' own pd metal.

pd via against the RF balun's CS caps (capm.2b_a, capm.11)
   The lower met4 piece of that route first ran in the middle of the 2 um gap, and its via to the met3 line landed 0.75 um above the top edge of the RF balun's CS coupling caps. The KLayout deck keeps other met3 1.2 um from a bottom plate, and Magic keeps it 1.34 um from the cap. The piece now runs 1.5 um above the balun.

These were met while the Gilbert cell's tail mirror and pfet mirror were redrawn with wider fingers.

Tail vss lines on the strap's via stacks (via3.1_b, via3.2)
   The middle vss line of each tail half first ran at x = -8.2 and 8.2 um, over the via stacks that tie the vss strap at -8.5 and 8.5 um. Its two by two via3 array overlapped the stack's array without lining up, and KLayout read the merged cuts as oversized via3 and cuts under the spacing. The lines now run at -7.4 and 7.4 um.

xleg's vss via beside a via stack (via3.2)
   xleg's vss line first took the outer side of the tile at x = 17.55 um, where its via3 on the vss track came 0.05 um from the array of the via stack at 18 um. The vss and pmir lines of xleg changed sides.

These were met while the core was redrawn with both-end balun gate contacts, wider branch lines and wider supply spines.

Branch lines against fixed lines of the LO balun (script stops)
   With 1.3 um lines in place of 0.9 um, the lines of the LO balun's CG and CS halves first kept their old offsets from the output pins. The script stopped four times: on a CG source line 0.24 um from the vss line of the CG decoupling caps at x = -29.52 um, on a CG gate line on the same vss line, on a CS source line beside the cg_gate feed of the pfet mirror at x = 35.8 um, and on the power-down clamps' vss line at x = 30.63 um. The lines of each half are now placed from the half's own centre, drains and sources alternating at a 1.6 um pitch within its bar, and the clamps' vss line runs up the middle of a CS source line.

Load and drain lines meeting at a corner (script stops), then overlapping via arrays (via3.1_b, via3.2)
   The outer line of each outer LO load and the nearest CG or CS drain line both land on the output track, and they first met there at a corner, then, once moved, overlapped by part of a line width. KLayout read the two via3 arrays as oversized cuts under the spacing, at x = -13.2 and 13.2 um. The outer load line now shares its x with the drain line exactly, so the two meet the track on one via array.

LO outputs cut off from their tracks (LVS)
   Each LO output used to leave the balun on the riser of a drain line at x = -28.23 and 28.23 um, which took the via3 onto the output track. With the drain lines moved, the risers had no via at the track, and lo_p and lo_n fell apart from the balun. The risers now take their own via3 on the track.

These were met while the IF buffer was drawn, and each fix is in ``layout/lbm_if_buffer.py``.

Switch drain line at a corner of the follower drain lines
   The script's check stopped the run because the drain line of xmpd, coming down onto the dtop track on the axis, met the drain lines of the two inner follower halves, coming up at x = -0.99 and 0.99 um, only at a corner 0.09 um apart. The router can fill a notch between shapes of one net only where they face each other. The switch's line now starts at the bottom of the via pads on the track, so the three lines face each other there and the notch is filled.

ib track short of the outer east sink (LVS, m4.4a, met4.4a)
   The layout had one nfet and one net more than the schematic, the gate of xmsp2 on a net of its own, and both decks found a met4 pad under the minimum area at the gate line of xmsp2. The ib track ended at the gate line of the inner east sink half, xmsn2, so the gate line of xmsp2 landed on its own via pad. The track now runs on to xmsp2.

Power-down fault left in the schematic
   The planted fault of the mixer's configuration tied the gate of xmpd to vss in ``circuits/lbm_if_buffer.sp``. Once the mixer simulates the buffer from its layout, a patch of the schematic leaves the extracted netlist unchanged, and ``powerdown_current`` could no longer fail. This was found by reading the configuration, not by a run. The fault is now a patch of the layout script, which adds a via3 where the switch's drain line passes under the vdd track, so dtop is joined to vdd. An extraction of the patched layout (``signoff run signoff/if_buffer.toml --only pex`` on a patched copy) shows the follower drains on vdd. In the CI run of 0d76eda ``powerdown_current`` caught it at every corner (290 to 550 uA).

The bias network passed DRC, LVS and extraction on its first drawing, and again when it was redrawn with the longer mirrors and the drain resistor. This was met around it.

Half-width LO bias fault lost with the split outputs
   The planted fault ``lo_bias_mirror_half_width.patch`` rewrote the schematic line of xmplo, which the split into xmplo_a and xmplo_b removed, so the patch no longer applied. Once the mixer simulates the extracted bias network, a patch of the schematic alone would not reach the simulated netlist either. The script now takes every tile from its own schematic size, the patch gives both halves one finger in place of two, and the fault rebuilds the layout before its run. In a copy of the project with the patch applied, the faulted block passes DRC and LVS, and ``lo_balun`` at tt gives 2.74 dB of amplitude imbalance against the 1 dB limit. Once the mirrors were lengthened, the patch was rewritten for the new halves (one 30 um finger at L = 2 um in place of two), and a patched copy again passes DRC and LVS and gives 2.39 dB in ``lo_balun`` at tt.

These were met in the first RC record, on the core as drawn before the redraw (``make rc-record`` on commit 6df01b8), which runs the lo_balun, conversion and supply_drop benches at ss_hot and ff_hot on the core extracted with ``parasitics = "rc"`` beside the sign-off's capacitance-only extraction.

Supply spines dropping about 100 mV
   With LO and RF applied, the worst vdd node of the core sat 48.1 mV below its vdd pin at ss_hot and 57.9 mV at ff_hot, at one of the RF balun's loads, and the worst vss node 52.4 and 63.2 mV above its vss pin, at the RF balun's CS. That is 100 and 121 mV in all. Both supplies enter at the top ends of the 1.6 um met5 spines, which run the 323 um height of the core at about 0.018 ohm per um, and the RF balun at the bottom draws about 5 mA through their whole length. The capacitance-only extraction makes each supply one node, so no sign-off run sees this. The redraw widened the spines to 10 um, pinned them at both ends and widened the block straps (design review, G7). On the redrawn core the RC record gives 30.1 and 34.0 mV (``make rc-record`` on commit 0d76eda, ``doc/rc_record.rst``), taken against one pin of each spine.

LO balance and gain lost to wire resistance
   With wire resistance the LO balun misses both of its rows, 5.18 deg of phase imbalance at ss_hot (2.83 deg with capacitance only) and 1.018 dB of amplitude imbalance at ff_hot (0.817 dB), and the LO at the quad gates falls from 0.54 to 0.49 V peak at ss_hot. The conversion gain falls by about 3 dB at both corners, from 10.51 to 7.68 dB at ss_hot and from 11.98 to 8.80 dB at ff_hot, still above 2 dB. The record does not split the causes between the gate contacts of the tiles, the wiring and the supply drop above. The redrawn core contacts the balun gates at both ends and re-centres the balance (design review, G5 and G7). On the redrawn core the RC record gives 3.34 deg at ss_hot and 0.95 dB at ff_hot, both met, and 9.01 and 10.20 dB of gain (``make rc-record`` on commit 0d76eda).

Model
-----

These were met while the model bench was brought up, on trial copies of the project with a bias slip planted, each run with ``signoff sim signoff/mixer.toml model --corner tt`` on the extracted core.

Switching law that a starved quad breaks
   The bench fits G_sw(V_lo) = G_SW_MAX tanh(V_lo / LO_SAT_V) through the Gilbert gain at -5 and -11 dBm of LO. At the four sign-off corners the gain at -11 dBm is 0.77 to 0.90 of that at -5 dBm (the LO at the gates halves), well inside what the law can give. With the gm pair's bias mirror at L = 0.15 um (about five times its current) the ratio fell to 0.30, and with every bias current doubled to 0.43, below the 0.5 that a quad acting as a plain multiplier would give, because the quad and the gm pair had lost their headroom. No tanh curve passes through such points, so the bench stops with an error there rather than print a fit that does not hold. The model is meant for a working quad, and the planted model fault is a slip that leaves the quad switching.

LO feedthrough not set by the LO common mode
   With the LO balun's bias mirror at half width, the LO common mode at the quad gates rose from 7.4 to 45.1 mV at tt, but the LO tone at the loads only went from 0.42 to 0.44 mV, so FT_GAIN fell from 0.056 to 0.0098. On the extracted core without mismatch, most of the feedthrough comes from the differential LO through the small asymmetries of the drawn quad, not from the common mode. FT_GAIN is therefore a fit, made afresh at each corner through the run at -5 dBm of LO, and the model's feedthrough is right at the LO balance of that run. It does not predict how the feedthrough moves when the LO balance moves, and the datasheet says so.

Model bench in a run of several benches
   ``make`` in a fresh clone ran every bench at tt, and the model bench stopped in Verilator with "Cannot find include file: 'lbm_mixer_params.svh'". signoff names the folder of a run of several benches with a "+" between their names, and Verilator reads ``+incdir+PATH`` as a list of folders split at each "+". The runner now passes the folder with ``-I``, and a test runs the model in a folder with "+" in its name.

Checks that could not fail
--------------------------

These checks passed while the case they were written for could not have made them fail. Each was found by reading the check against a broken record, and each fix comes with a test that feeds it one.

Model compared at its own fitting point
   The model bench fitted the switching law through transients at LO -5 and -11 dBm and then compared the model with a transient at LO -5 dBm, 2.45 GHz, on the same fixture. G_sw cancelled, so the 0.11 dB of agreement at tt was only the .ac against the transient of the RF balun and the buffer, and no fault in the quad or the gm pair could move it. The comparison now runs at conditions that no parameter run uses (RF at 2.40 GHz with the LO at -8 dBm, and RF at -9 dBm at 2.50 GHz), the bench refuses a comparison that repeats a fitting condition (``check_runs``, with its tests in ``tests/test_model_bench.py``), and FT_GAIN and the Rapp curve are called fits.

Wake-up row that a dead mixer passes
   ``powerdown_wake`` compared the IF common mode after pd fell with its own final value, so a common mode that stayed at 0 V read as settled (the ``wake_dead`` record gives 0 mV). The wake bench now also runs the same sample awake, and ``powerdown_wake_level`` and ``powerdown_wake_current`` hold the woken IF common mode and supply current to 10 mV and 5 percent of it. The records ``wake_dead`` and ``wake_half_current`` in ``tests/cases`` fail them.

Worst-case picks tested only where the .ac was worse
   The LO balun post takes the worst of the .ac points and the -5 dBm transients, but every test case had the .ac worst, so the post passed its tests with the transients dropped from the pick, although the transient sets ``lo_balun_amplitude`` at tt and ff_hot. The tests now have distinct values at each frequency, with the transient worst in one quantity and the .ac in the other, and the worst first and last. Dropping either list fails five of them. The three conversion gains have the same cases.

Compression sweep with missing steps
   The compression post read whatever step files it found and needed two, so a sweep without its -14 and -12 dBm steps still gave a 1 dB point. On the compression run at tt of this change (extracted core), the whole sweep gives -12.35 dBm and the same sweep without those two steps -13.39 dBm. It now requires exactly the deck's steps, and the tests remove steps at each end and in the middle, and add one.
