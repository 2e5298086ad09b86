* compression: gain against available RF power in 2 dB steps from -30 dBm, LO -5 dBm 20 MHz below
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames

* each step from rest, 10 ns to settle and one IF period
foreach loss 30 28 26 24 22 20 18 16 14 12 10 8 6
  let rf_amp = sqrt(8*50*1e-3*10^(-$loss/10))
  alter @vrf[sin] = [ 0 $&rf_amp 2.45e9 ]
  save v(rf_in) v(if_p) v(if_n)
  tran 12.5p 60n 0 12.5p
  linearize v(rf_in) v(if_p) v(if_n)
  wrdata compression_m{$loss}.txt v(rf_in) v(if_p) v(if_n)
  destroy all
end
.endc
.end
