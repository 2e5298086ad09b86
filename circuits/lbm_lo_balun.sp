* LO balun: paired common-gate and common-source nfets behind a resistive attenuator

.subckt lbm_lo_balun vdd vss in out_p out_n ib

* bias reference and pfet legs
* receives ib, one sink finger
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
* 200 uA into the pfet diode
xbias_pull pbias ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16
* pfet mirror reference, 200 uA
xbias_pdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9
* 100 uA into the CG replica
xbias_pcg cg_gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74
* 100 uA into the CS replica
xbias_pcs cs_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4
+ ad=5.8 as=8.7 pd=41.16 ps=61.74

* CG gate replica
* one CG finger at the CG density
xcg_replica cg_gate cg_gate cg_rep_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 2330 ohm, sets lo_x through the replica
xcg_rep_r cg_rep_s vss vss sky130_fd_pr__res_high_po w=1.0 l=6.0
* CG gate decoupling, 2 pF
xcg_dec cg_gate vss sky130_fd_pr__cap_mim_m3_1 w=32.0 l=32.0

* CS gate replica and bias feed
* one CS finger at the CS density
xcs_replica cs_bias cs_bias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
* 6 kohm, bias feed well below the band
xcs_bias_r cs_bias cs_gate vss sky130_fd_pr__res_high_po w=0.35 l=5.0

* input attenuator and coupling
* 129 ohm shunt, completes the 50 ohm match
xin_shunt in vss vss sky130_fd_pr__res_high_po w=6.0 l=1.1
* 41 ohm series, halves the swing at lo_x
xin_series in lo_s vss sky130_fd_pr__res_high_po w=20.0 l=1.2
* 5 pF input coupling, bottom plate on lo_s
xin_cap lo_x lo_s sky130_fd_pr__cap_mim_m3_1 w=50.0 l=50.0
* 2 pF CS gate coupling, bottom plate on lo_x
xcs_cap cs_gate lo_x sky130_fd_pr__cap_mim_m3_1 w=32.0 l=32.0

* source sink
* 2.8 mA, mirrors the ib diode finger for finger
xsink lo_x ib vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.25 nf=28
+ ad=40.6 as=43.5 pd=288.1 ps=308.7

* balun pair
* gm + gmb sets the branch input conductance
xcg out_p cg_gate lo_x vss sky130_fd_pr__nfet_01v8 w=84 l=0.15 nf=28
+ ad=12.18 as=13.05 pd=92.12 ps=98.7
* wider than the CG by the body effect and the gate divider loss
xcs out_n cs_gate vss vss sky130_fd_pr__nfet_01v8 w=108 l=0.15 nf=36
+ ad=15.66 as=16.53 pd=118.4 ps=125

* loads
* 221 ohm each, head end on vdd
xload_p vdd out_p vss sky130_fd_pr__res_high_po w=10.0 l=5.5
xload_n vdd out_n vss sky130_fd_pr__res_high_po w=10.0 l=5.5

* estimated wire and bottom-plate loads
cw_out_p out_p vss 15f
cw_out_n out_n vss 15f
cw_lo_x lo_x vss 40f
cw_in in vss 10f
cw_lo_s lo_s vss 75f
cw_cs_gate cs_gate vss 5f

.ends lbm_lo_balun
