* lo_balun: LO balance at the quad gates, small-signal and at -5 dBm, RF port terminated
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.45e9 lo_ac = 1
.include mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames

* small-signal, 11 points over the band
ac lin 11 2.40e9 2.50e9
let lo_gp_re = real(v(xdut.xcore.lo_gp))
let lo_gp_im = imag(v(xdut.xcore.lo_gp))
let lo_gn_re = real(v(xdut.xcore.lo_gn))
let lo_gn_im = imag(v(xdut.xcore.lo_gn))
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
  save v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
  tran $step 28n 0 $step
  linearize v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
  wrdata lo_balun_{$tag}.txt v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
  destroy all
end
.endc
.end
