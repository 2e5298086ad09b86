* lbm_if_buffer: nfet source followers into the IF load
.subckt lbm_if_buffer vdd vss in_p in_n out_p out_n ib pd

* power-down switch, opens the follower drains
xmpd dtop pd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=46.32 ps=57.9 $ under 30 mV drop at 1.2 mA

* followers, each drawn as two halves in the row p n n p
xmfp1 dtop in_p out_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=3 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ Vov near 0.1 V keeps the output up at ss_cold
xmfp2 dtop in_p out_p vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=3 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ other half of xmfp1
xmfn1 dtop in_n out_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=3 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ matches xmfp1
xmfn2 dtop in_n out_n vss sky130_fd_pr__nfet_01v8 l=0.15 w=30 nf=3 ad=5.8 as=5.8 pd=43.16 ps=43.16 $ matches xmfp2

* sinks, 4x the 100 uA reference, drawn as halves in the row p n dio n p
xmdio ib ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ receives ib
xmsp1 out_p ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ 0.2 mA, half of the p sink
xmsp2 out_p ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ other half
xmsn1 out_n ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ 0.2 mA, half of the n sink
xmsn2 out_n ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ other half
.ends lbm_if_buffer
