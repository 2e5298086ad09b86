* lbm_bias output currents into diode loads, on and in power-down
.include ../../circuits/lbm_bias.sp

vdd vdd 0 {vdd}
vpd pd 0 0
iref 0 iref_src 50u
vref iref_src iref 0
xdut vdd 0 iref pd ib_rf ib_lo ib_gm ib_sw ib_buf lbm_bias

* each output into a diode as in the blocks, through a 0 V meter
vmrf ib_rf drf 0
vmlo ib_lo dlo 0
vmgm ib_gm dgm 0
vmsw ib_sw dsw 0
vmbuf ib_buf dbuf 0
xdrf drf drf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdlo dlo dlo 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdgm dgm dgm 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdsw dsw dsw 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let irf = 1e6*i(vmrf)
let ibuf = 1e6*i(vmbuf)
let idd = -1e6*i(vdd)
let headroom = v(vdd) - v(ib_rf)
echo "ib_rf_ua = $&irf"
echo "ib_buf_ua = $&ibuf"
echo "idd_on_ua = $&idd"
echo "out_headroom_v = $&headroom"
alter vpd dc = {vdd}
op
let idd = -1e6*i(vdd)
let irf = 1e6*i(vmrf)
echo "idd_pd_ua = $&idd"
echo "ib_rf_pd_ua = $&irf"
.endc
.end
