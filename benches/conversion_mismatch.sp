* conversion_mismatch: gain at 2.50 GHz with the LO 20 MHz below, for the mismatch samples
.param rf_dbm = -30 rf_freq = 2.50e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.48e9 lo_ac = 0
.include mixer_fixture.sp

.options klu

.control
set wr_singlescale
set wr_vecnames

* 10 ns to settle, then one IF period
save v(rf_in) v(if_p) v(if_n)
tran 12.5p 60n 0 12.5p
linearize v(rf_in) v(if_p) v(if_n)
wrdata conversion_2500.txt v(rf_in) v(if_p) v(if_n)
.endc
.end
