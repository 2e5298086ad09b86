* lbm_rf_balun: paired common-gate / common-source balun and RF port match

.subckt lbm_rf_balun vdd vss in out_p out_n ib pd rf_x cg_gate cs_gate

* bias reference
xmdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmref pmirror ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pfet mirror, 6.25 uA a finger
* The rf_x sink takes its reference from this mirror too, so a mirror error
* scales the CG and CS currents alike and their ratio holds over the corners.
xppdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* 169 uA, one CG finger
xpcgrep cg_gate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=135 l=1 nf=27 ad=20.3 as=20.3 pd=148.1 ps=148.1
* 188 uA, one CS finger plus the level-shift current
xpcsrep cs_replica pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 nf=30 ad=21.75 as=23.2 pd=158.7 ps=169.3
* 100 uA, sink reference
xpsink sink_gate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xmsinkdiode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CG gate replica
* one CG finger, source lifted to the rf_x level
xmcgrep cg_gate cg_gate replica_x vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 2.1 kohm, rf_x near 0.35 V
xrrep replica_x vss vss sky130_fd_pr__res_high_po w=1.41 l=8.04
* CG gate decoupling, 2 x 1 pF
xccg1 cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccg2 cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* CS gate replica
* The replica drain sits about 0.36 V above its gate, near the out_n level. A plain
* diode at L = 0.15 um left the CS 10 to 25 percent above its density through DIBL.
xmcsrep cs_replica cs_bias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 20 kohm, level shift at 18 uA
xrshift cs_replica cs_bias vss sky130_fd_pr__res_high_po w=0.35 l=19.4
xmshift cs_bias ib vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.3 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* 10 kohm bias feed
xrcsbias cs_bias cs_gate vss sky130_fd_pr__res_high_po w=0.69 l=20.5

* power-down clamps
xmpdcg cg_gate pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdcs cs_bias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input coupling, 4 x 1.5 pF, bottom plates on the pin
xcin1 rf_x in sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin2 rf_x in sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin3 rf_x in sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
xcin4 rf_x in sky130_fd_pr__cap_mim_m3_1 w=27.2 l=27.2
* CS gate coupling, 2 x 1 pF, bottom plates on rf_x
xccs1 cs_gate rf_x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xccs2 cs_gate rf_x sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* rf_x sink, 23 x its reference in width for 2 mA at the low rf_x level
xmsink rf_x sink_gate vss vss sky130_fd_pr__nfet_01v8 w=184 l=0.3 nf=23 ad=27.84 as=27.84 pd=198.96 ps=198.96

* balun pair
* CG and CS gates contacted at both ends, on 0.39 um source and drain strips
* CG, 20 mS gm+gmb at 2 mA
xmcg out_p cg_gate rf_x vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 nf=12 ad=10.53 as=12.285 pd=58.68 ps=68.46
* CS, 14/12 of the CG, for gmb/gm of 0.12 and the coupling loss
xmcs out_n cs_gate vss vss sky130_fd_pr__nfet_01v8 w=63 l=0.15 nf=14 ad=12.285 as=14.04 pd=68.46 ps=78.24

* out_p leads by about 0.9 degrees without this trim, the smallest MIM the kit draws
xcphase out_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* loads, 2 x 330 ohm a side
xrloadp1 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=4.61
xrloadp2 vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=4.61
xrloadn1 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=4.61
xrloadn2 vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=4.61
.ends lbm_rf_balun
