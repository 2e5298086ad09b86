* lo_power: conversion gain against LO available power, RF -30 dBm at 2.45 GHz, LO 20 MHz below
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include ../mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames

* each LO level from rest, 60 ns to settle and one 100 ns window
foreach loss 10 8 6 4 2 0
  let lo_amp = sqrt(8*50*1e-3*10^(-$loss/10))
  alter @vlo[sin] = [ 0 $&lo_amp 2.43e9 ]
  save v(rf_in) v(if_p) v(if_n)
  tran 10p 160n 0 10p
  linearize v(rf_in) v(if_p) v(if_n)
  wrdata lo_power_m{$loss}.txt v(rf_in) v(if_p) v(if_n)
  destroy all
end
.endc
.end
