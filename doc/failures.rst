Design failures
===============

Each entry is a failure met while the first circuit was designed, with its cause and the fix that is now in the schematic. Figures are from block benches (``benches/blocks``) run with ``signoff sim`` on the schematic.

RF balun
--------

CS current too high in the first cut
   The CS to CG current ratio came out at 1.63 against about 1.2, which gave 0.97 dB of amplitude imbalance at tt. A plain diode replica at L = 0.15 um sat at 0.82 V of Vds while the CS drain sat near 1.4 V, so DIBL raised the CS current density by 10 to 25 percent. The rf_x sink, at 0.28 V of Vds against its diode's 0.81 V, also gave 1.75 mA instead of 2 mA. The CS replica's drain is now level-shifted by about 0.36 V to sit near the out_n level, and the sink was widened to 46 fingers.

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
   Channel-length modulation at L = 0.5 um, with the reference diode at about 0.8 V of Vds and the tail at 0.2 to 0.27 V, gave 1.42 mA against 1.6 mA. The mirror ratio is now 86 to 5 fingers and the tail is wider to lower its Vdsat.

Low pair gm
   At 25 uA/um the pair needed 0.89 V of Vgs and the cell gained only 0.65 dB. The pair is now 64 um, the quad 32 um and the loads 700 ohm, for 1.76 dB at tt.

No stack margin at the slow corners
   At ss_hot the tail had 0.04 V over Vdsat and the bleeders 0.06 V. The tail was widened, the pair replica's source resistor raised to 4.5 kohm (tail near 0.28 V at tt), and the pfets widened by half. At ss_cold the quad gate now hangs 50 mV below vdd and 250 uA bleeders take the load drop from about 0.55 V to 0.44 V.

Bias network
------------

Mirror outputs 10 percent low
   The power-down switch sat in the source of the nfet copy that feeds the pfet diode, so it degenerated that copy and every output came out near 90 uA instead of 100 uA. The switch now sits in the drain, and the outputs are 92 to 100 uA over the corners.

Power-down
----------

Supply current decaying as 1/t with pd high
   With the LO at -5 dBm still applied, the first power-down run drew 95 uA from vdd 1 us after pd rose and 55 uA after 1.9 us, against 10 uA (tt, schematic). The bias pfets turned off at once, but the CS gate of each balun, held on its 2 pF coupling capacitor, could drain only through its replica diode. A diode in subthreshold takes a current near C nVt / t, the CS is 14 to 38 times its replica, and the LO swing coupled onto the LO balun's CS gate raised its mean current several times more. Each balun now has two 2 um nfets, gated by pd, that pull its CG gate and its CS bias to vss. About 1.4 us after pd rises the current is now 0.9 uA at tt and 4.3 uA at ff_hot. The clamps move the conversion gain by at most 4 mdB and the LO balun's imbalance by at most 1.4 mdeg and 0.7 mdB.

Benches
-------

Noise bench with no data
   ``save`` from the swing transient stayed in force for the ``.noise`` run, which then had nothing to write, and a ``let`` vector did not survive ``destroy all``. The deck now clears the save list with ``delete all`` and keeps the hold levels in control variables.
