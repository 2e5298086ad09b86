* bias: lbm_bias outputs into the diodes that receive them in their blocks
.include ../circuits/lbm_bias.sp

vdd vdd 0 {vdd}
vpd pd 0 0
iref 0 iref 50u

xdut vdd 0 iref pd ib_rf ib_lo ib_gm ib_sw ib_buf lbm_bias

* 0 V meters, one per output
vmrf ib_rf rf 0
vmlo ib_lo lo 0
vmgm ib_gm gm 0
vmsw ib_sw sw 0
vmbuf ib_buf buf 0

* RF balun reference diode
xrf rf rf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* LO balun reference leg: level shift, cascode and reference finger
xlo_shift lo lo_d 0 sky130_fd_pr__res_high_po w=1.41 l=16.66
xlo_casc lo_d lo lo_s 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlo_ref lo_s lo_d 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Gilbert cell references of the tail and the quad bias
xgm gm gm 0 0 sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=2 ad=3.625 as=7.25 pd=25.58 ps=51.16
xsw sw sw 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* IF buffer sink reference
xbuf buf buf 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
op
let i_rf = 1e6*i(vmrf)
let i_lo = 1e6*i(vmlo)
let i_gm = 1e6*i(vmgm)
let i_sw = 1e6*i(vmsw)
let i_buf = 1e6*i(vmbuf)
echo "ib_rf_ua = $&i_rf"
echo "ib_lo_ua = $&i_lo"
echo "ib_gm_ua = $&i_gm"
echo "ib_sw_ua = $&i_sw"
echo "ib_buf_ua = $&i_buf"

* largest distance from 100 uA, in percent
let worst = 0
foreach out i_rf i_lo i_gm i_sw i_buf
  let error = abs($out - 100)
  if error > worst
    let worst = error
  end
end
echo "error_max_pct = $&worst"

* least drop across an output pfet
let least = v(vdd) - v(ib_lo)
foreach net ib_rf ib_gm ib_sw ib_buf
  if v(vdd) - v($net) < least
    let least = v(vdd) - v($net)
  end
end
echo "out_headroom_v = $&least"
.endc
.end
