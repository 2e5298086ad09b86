* isolation: LO-frequency power at the IF loads with the LO alone at -5 dBm, RF port terminated
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n)
* 12 ns to settle and an 8 ns window, stepped at a 33rd of the LO period so that
* the window holds whole LO periods
tran 12.4703828408p 20n 0 12.4703828408p
linearize v(if_p) v(if_n)
wrdata isolation.txt v(if_p) v(if_n)
.endc
.end
