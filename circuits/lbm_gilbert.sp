* lbm_gilbert: degenerated gm pair, switching quad and resistor loads

.subckt lbm_gilbert vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n

* tail mirror
xref_gm ib_gm ib_gm vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ 100 uA reference
xtail tail ib_gm vss vss sky130_fd_pr__nfet_01v8 w=425 l=0.5 nf=34 ad=61.625 as=65.25 pd=434.86 ps=460.44 $ 1.56 mA, 12.5 um fingers as xref_gm

* pfet legs for replica and bleeders
xleg pmir ib_gm vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16 $ 100 uA into pfet diode
xpdio pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ low Vov for bleeder headroom
xprep rf_bias pmir vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74 $ 100 uA into pair replica
xbleed_p if_p pmir vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 250 uA bleeder
xbleed_n if_n pmir vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.5 nf=10 ad=21.75 as=26.1 pd=152.9 ps=183.48 $ 250 uA bleeder

* pair gate bias
* The replica runs at the pair current density, and its source resistor stands for the
* degeneration drop plus about 0.3 V of tail Vds, so the tail tracks the resistor corner.
xrep rf_bias rf_bias rep_src vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 1/8 of pair
xrrep rep_src vss vss sky130_fd_pr__res_high_po w=1.41 l=18.33 $ 4.5k
xrgp rf_bias rf_gp vss sky130_fd_pr__res_high_po w=0.69 l=20.38 $ 10k gate feed
xrgn rf_bias rf_gn vss sky130_fd_pr__res_high_po w=0.69 l=20.38 $ 10k gate feed

* rf coupling
xcrf_p rf_gp rf_p sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF
xcrf_n rf_gn rf_n sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* gm pair
xgm_p sw_p rf_gp src_p vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ about 10 mS at 0.8 mA
xgm_n sw_n rf_gn src_n vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ about 10 mS at 0.8 mA
xrdeg_p src_p tail vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm degeneration
xrdeg_n src_n tail vss sky130_fd_pr__res_high_po w=5.73 l=1.36 $ 150 ohm degeneration

* quad gate bias
* The gate bias hangs from vdd by a fixed drop, so the quad sources follow vdd and the
* quad Vds does not depend on the supply.
xref_sw ib_sw ib_sw vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA reference
xsw_mir lo_bias ib_sw vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 100 uA pull-down
xrlob vdd lo_bias vss sky130_fd_pr__res_high_po w=2.85 l=8.40 $ 1.1k, 110 mV drop keeps the quad Vds at fast silicon with high resistors
xrlgp lo_bias lo_gp vss sky130_fd_pr__res_high_po w=0.69 l=9.48 $ 5k gate feed
xrlgn lo_bias lo_gn vss sky130_fd_pr__res_high_po w=0.69 l=9.48 $ 5k gate feed

* lo coupling
xclo_p lo_gp lo_p sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF
xclo_n lo_gn lo_n sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8 $ 0.5 pF

* switching quad
xsw1 if_p lo_gp sw_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 0.4 mA each at the LO crossing
xsw2 if_n lo_gn sw_p vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsw3 if_p lo_gn sw_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsw4 if_n lo_gp sw_n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* loads and IF capacitor
xrl_p vdd if_p vss sky130_fd_pr__res_high_po w=2.85 l=4.88 $ 700 ohm
xrl_n vdd if_n vss sky130_fd_pr__res_high_po w=2.85 l=4.88 $ 700 ohm
xcif if_p if_n sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6 $ 0.55 pF, IF pole near 250 MHz

.ends lbm_gilbert
