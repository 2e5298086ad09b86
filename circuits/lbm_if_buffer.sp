* lbm_if_buffer: nfet source followers into the IF load
.subckt lbm_if_buffer vdd vss in_p in_n out_p out_n ib pd

* power-down switch, opens the follower drains
xmpd dtop pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9 $ under 30 mV drop at 1.2 mA

* followers
xmfp dtop in_p out_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=64.74 ps=86.32 $ Vov near 0.1 V keeps the output up at ss_cold
xmfn dtop in_n out_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=64.74 ps=86.32 $ matches xmfp

* sinks, 4x the 100 uA reference
xmdio ib ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ receives ib
xmsp out_p ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ 0.4 mA
xmsn out_n ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48 $ 0.4 mA
.ends lbm_if_buffer
