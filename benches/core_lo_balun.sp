* core_lo_balun: LO balance of the drawn core alone at the quad gates, RF port terminated
.include ../circuits/lbm_core.sp
.options klu

vdd vdd 0 {vdd}
vpd pd 0 0

* reference currents, as the bias network's pfet outputs give them
iib_rf vdd ib_rf 100u
iib_lo vdd ib_lo 100u
iib_gm vdd ib_gm 100u
iib_sw vdd ib_sw 100u

* 50 ohm ports, LO -5 dBm available
rrf rf_in 0 50
vlo lo_src 0 dc 0 ac 1 sin(0 {sqrt(8*50*1e-3*pwr(10, -5/10))} 2.45e9)
rlo lo_src lo_in 50

xdut vdd 0 rf_in lo_in ifx_p ifx_n ib_rf ib_lo ib_gm ib_sw pd lbm_core

* IF buffer input stage as the core sees it: followers on 0.4 mA sinks
xfollow_p vdd ifx_p buf_p 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=64.74 ps=86.32
xfollow_n vdd ifx_n buf_n 0 sky130_fd_pr__nfet_01v8 l=0.15 w=60 nf=6 ad=8.7 as=11.6 pd=64.74 ps=86.32
iib_buf vdd ib_buf 100u
xsink_ref ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsink_p buf_p ib_buf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48
xsink_n buf_n ib_buf 0 0 sky130_fd_pr__nfet_01v8 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=22.32 ps=33.48

.control
set wr_singlescale
set wr_vecnames

* small-signal, 11 points over the band
ac lin 11 2.40e9 2.50e9
let lo_gp_re = real(v(xdut.lo_gp))
let lo_gp_im = imag(v(xdut.lo_gp))
let lo_gn_re = real(v(xdut.lo_gn))
let lo_gn_im = imag(v(xdut.lo_gn))
wrdata lo_balun_ac.txt lo_gp_re lo_gp_im lo_gn_re lo_gn_im
destroy all

* -5 dBm, 20 ns to settle and one 8 ns window, stepped at a 33rd of the LO period
* The steps are strings, because ngspice rounds a number to six digits and the
* window would then hold no whole number of periods.
let lo_amp = sqrt(8*50*1e-3*10^(-5/10))
foreach tag 2400 2450 2500
  if $tag = 2400
    set step = "12.6262626263p"
  end
  if $tag = 2450
    set step = "12.3685837972p"
  end
  if $tag = 2500
    set step = "12.1212121212p"
  end
  let lo_f = $tag * 1e6
  alter @vlo[sin] = [ 0 $&lo_amp $&lo_f ]
  save v(xdut.lo_gp) v(xdut.lo_gn)
  tran $step 28n 0 $step
  linearize v(xdut.lo_gp) v(xdut.lo_gn)
  wrdata lo_balun_{$tag}.txt v(xdut.lo_gp) v(xdut.lo_gn)
  destroy all
end
.endc
.end
