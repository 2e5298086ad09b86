* LO balun with paired common-gate and common-source nfets

* A resistive attenuator keeps lo_x near 0.1 V peak at -5 dBm, so the CG
* never cuts off and both branches compress alike.

.subckt lbm_lo_balun vdd vss in out_p out_n ib pd lo_x cg_gate cs_gate

* Bias reference
* The cascode gates sit one resistor drop above the mirror gate, so the
* reference and pull fingers run at about the lo_x level like the sink.
* 4.1 kohm level shift, reference drain near lo_x
xref_shift ib bias_d vss sky130_fd_pr__res_high_po w=1.41 l=16.66
* one CG finger at the CG density
xref_casc bias_d ib ref_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* receives ib, one sink finger
xref ref_s bias_d vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* Replica feeds
* two CG fingers
xpull_casc pbias ib pull_s vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2
+ ad=0.87 as=1.74 pd=6.58 ps=13.16
* 200 uA into the pfet diode
xpull pull_s bias_d vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* 200 uA, Vov near 0.15 V for headroom
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* 100 uA into the CG replica
xbias_pcg cg_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* 100 uA into the CS replica
xbias_pcs cs_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* CG gate replica
* one CG finger at the CG density
xcg_replica cg_gate cg_gate cg_rep_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3.3 kohm, puts lo_x near 0.3 V
xcg_rep_r cg_rep_s vss vss sky130_fd_pr__res_high_po w=1.41 l=13.14
* 2 x 1 pF gate decoupling
xcg_dec1 cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcg_dec2 cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CS gate replica and bias feed
* one CG finger, so the CS runs 4 percent below the CG's current density
xcs_replica cs_bias cs_bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 6 kohm, corner near 13 MHz with the coupling cap
xcs_bias_r cs_bias cs_gate vss sky130_fd_pr__res_high_po w=0.35 l=5

* Power-down clamps
* Both bias nodes are pulled to vss while pd is high. Left to drain through
* the replica diodes alone, the CS gate discharges with a current that falls
* only as 1/t, and with the LO still applied the CS draws tens of uA for
* microseconds after pd rises.
xpd_cg cg_gate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_cs cs_bias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input attenuator and coupling
* 272 ohm shunt, completes the 50 ohm match
xin_shunt in vss vss sky130_fd_pr__res_high_po w=5.73 l=3.51
* 25 ohm series, lo_x swing about 0.6 of the pin, six 150 ohm in parallel
xin_series1 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xin_series2 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xin_series3 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xin_series4 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xin_series5 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
xin_series6 in lo_s vss sky130_fd_pr__res_high_po w=5.73 l=1.36
* 4 x 1.25 pF input coupling, bottom plates on lo_s
xin_cap1 lo_x lo_s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xin_cap2 lo_x lo_s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xin_cap3 lo_x lo_s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xin_cap4 lo_x lo_s sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 2 x 1 pF CS gate coupling, bottom plates on lo_x
xcs_cap1 cs_gate lo_x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcs_cap2 cs_gate lo_x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* Source sink
* 2.8 mA, 28 reference fingers
xsink lo_x bias_d vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.25 nf=28
+ ad=40.6 as=43.5 pd=288.1 ps=308.7

* Balun pair
* Both gates are contacted at both ends, on 0.39 um source and drain strips.
* 2.8 mA, gm + gmb near 28 mS
xcg out_p cg_gate lo_x vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=28
+ ad=16.38 as=17.55 pd=94.92 ps=101.7
* 3.7 mA, covers gmb and the gate divider loss
* 2.89 um fingers set the amplitude balance midway between ss_cold and ff_hot
xcs out_n cs_gate vss vss sky130_fd_pr__nfet_01v8 w=109.82 l=0.15 nf=38
+ ad=21.42 as=22.54 pd=124.64 ps=131.2

* Loads
* 230 ohm each side, two 460 ohm in parallel, head end on vdd
xload_p1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=6.84
xload_p2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=6.84
xload_n1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=6.84
xload_n2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=6.84

* Output trim
* about 13.5 fF on the CG side, for the metal and drain strips that the drawn
* CS drain carries beyond the CG's (38 fingers and six lines against 28 and four)
xtrim out_p vss sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4

.ends lbm_lo_balun
