* gain_band: conversion gain from 2.30 to 2.60 GHz in 50 MHz steps, LO 20 MHz below at -5 dBm
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include ../mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames
let rf_amp = sqrt(8*50*1e-3*10^(-30/10))
let lo_amp = sqrt(8*50*1e-3*10^(-5/10))

* 60 ns to settle, then one 100 ns window of whole periods
foreach tag 2300 2350 2400 2450 2500 2550 2600
  let rf_f = $tag * 1e6
  let lo_f = rf_f - 20e6
  alter @vrf[sin] = [ 0 $&rf_amp $&rf_f ]
  alter @vlo[sin] = [ 0 $&lo_amp $&lo_f ]
  save v(rf_in) v(if_p) v(if_n)
  tran 10p 160n 0 10p
  linearize v(rf_in) v(if_p) v(if_n)
  wrdata gain_band_{$tag}.txt v(rf_in) v(if_p) v(if_n)
  destroy all
end
.endc
.end
