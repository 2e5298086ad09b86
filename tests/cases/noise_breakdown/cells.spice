* The cells of bench noise_breakdown
* amp, extracted by Magic
.subckt amp vdd vss in out bias
X0 mid in xh_tail vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X1 xh_tail in mid vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X2 xh_tail bias vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.5
X3 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=0.15
X4 vdd mid vss sky130_fd_pr__res_high_po_0p69 l=5
X5 mid vdd vss sky130_fd_pr__res_high_po_2p85 l=4
X6 vdd mid vss sky130_fd_pr__res_high_po_2p85 l=4
X7 mid out sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 mid vss 1.5f
.ends amp
