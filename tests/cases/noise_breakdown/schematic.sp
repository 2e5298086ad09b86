* small amplifier for the noise grouping tests
.subckt half vdd vss in out bias
xm1 out in tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xm2 tail bias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
xr1 vdd out vss sky130_fd_pr__res_high_po w=0.69 l=5
.ends half

.subckt amp vdd vss in out bias
xh vdd vss in mid bias half
xload_a vdd mid vss sky130_fd_pr__res_high_po w=2.85 l=4
xload_b vdd mid vss sky130_fd_pr__res_high_po w=2.85 l=4
xc mid out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends amp

.subckt lbm_mixer vdd vss in out bias
xamp vdd vss in out bias amp
.ends lbm_mixer
