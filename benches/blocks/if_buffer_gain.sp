* lbm_if_buffer gain and levels into the IF load
.include ../../circuits/lbm_if_buffer.sp
.param vin_cm = {vdd - 0.55}

vdd vdd 0 {vdd}
vpd pd 0 0
iib vdd ib 100u
vinp in_p 0 dc {vin_cm} sin({vin_cm} 10m 20meg 0 0 0)
vinn in_n 0 dc {vin_cm} sin({vin_cm} 10m 20meg 0 0 180)
xdut vdd 0 in_p in_n out_p out_n ib pd lbm_if_buffer

* IF load, as at the mixer's pins
xclp out_p 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xcln out_n 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=16.35
xrlp out_p 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06
xrln out_n 0 0 sky130_fd_pr__res_high_po w=0.35 l=4.06

.control
op
let idd = -1e3*i(vdd)
echo "idd_ma = $&idd"
echo "out_cm_v = $&v(out_p)"
echo "in_cm_v = $&v(in_p)"
let vsink = v(out_p)
echo "sink_vds_v = $&vsink"
tran 0.5n 200n 0 0.5n
meas tran vop pp v(out_p) from=100n to=200n
meas tran vip pp v(in_p) from=100n to=200n
let gain = 20*log10(vop/vip)
echo "gain_db = $&gain"
.endc
.end
