* lbm_bias: reference mirror and power-down of every bias current
.subckt lbm_bias vdd vss iref pd ib_rf ib_lo ib_gm ib_sw ib_buf

* reference diode, 50 uA from the pin
* Its drain hangs 0.3 V below its gate on xrshift, so it works near the copy's Vds, which the pfet diode leaves at 0.27 to 0.82 V.
xmref nref iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ L=4 for a low gds, Vov 0.2 V at tt
xrshift iref nref vss sky130_fd_pr__res_high_po w=0.69 l=12 $ 6.2 kohm, xmref at Vds 0.42 to 0.46 V
* twice the reference, 100 uA, in two halves either side of xmref for a common centroid
xmcopy_a nsw iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ half of the copy
xmcopy_b nsw iref vss vss sky130_fd_pr__nfet_01v8 l=4 w=40 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ half of the copy
xmnsw pbias pdb nsw vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ opens the copy in power-down

* pfet mirror, 100 uA each output
* Each output is two halves placed either side of the diode, so every output shares its centroid.
xmpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=120 nf=4 ad=17.4 as=26.1 pd=121.16 ps=181.74 $ W/L 60 for Vsg 1.34 V at ss_cold, L=2 for a low gds
xmprf_a ib_rf pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmprf_b ib_rf pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmplo_a ib_lo pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmplo_b ib_lo pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpgm_a ib_gm pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpgm_b ib_gm pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpsw_a ib_sw pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpsw_b ib_sw pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpbuf_a ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1
xmpbuf_b ib_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16 $ half of 1:1

* power-down
xmpup pbias pdb vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the mirror gates to vdd
xminvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pd inverter
xminvn pdb pd vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd inverter
.ends lbm_bias
