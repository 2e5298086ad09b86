* if_buffer: lbm_if_buffer from the Gilbert cell's IF loads into the IF load at the pins
.include ../circuits/lbm_if_buffer.sp

vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}
vret vss_buf 0 0

* Gilbert cell IF loads, each carrying the quad drain current less its bleeder's
* The quad is a current output, so the signal enters as a differential current.
xrl_p vdd in_p 0 sky130_fd_pr__res_high_po w=2.85 l=4.88
xrl_n vdd in_n 0 sky130_fd_pr__res_high_po w=2.85 l=4.88
xcif in_p in_n sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
iquad_p in_p 0 dc 0.53m ac 1m
iquad_n in_n 0 dc 0.53m ac 1m 180

* ib from a pfet mirror output of the bias network
iref pbias 0 100u
xpdio pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96
xpbuf ib pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=40 nf=4 ad=5.8 as=8.7 pd=44.64 ps=66.96

xdut vdd_buf vss_buf in_p in_n out_p out_n ib 0 lbm_if_buffer

* IF load, 0.5 pF and 5 kohm on each output
xclp out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xcln out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xrlp out_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
xrln out_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06

.control
op
let buffer_ma = -1000 * i(vbuf)
let vss_ma = 1000 * i(vret)
let out_cm = (v(out_p) + v(out_n)) / 2
let in_cm = (v(in_p) + v(in_n)) / 2
echo "buffer_ma = $&buffer_ma"
echo "vss_ma = $&vss_ma"
echo "in_cm_v = $&in_cm"
echo "out_cm_v = $&out_cm"
echo "ib_v = $&v(ib)"

ac lin 1 20meg 20meg
let gain_db = db((v(out_p) - v(out_n)) / (v(in_p) - v(in_n)))
echo "gain_db = $&gain_db"
.endc
.end
