* model: pin-to-load transient of the whole mixer, at the levels of one held-out comparison
* The model bench replaces the .param line with the RF and LO of each comparison in its table.
.param rf_dbm = -30 rf_freq = 2.40e9 rf_ac = 0 lo_dbm = -8 lo_freq = 2.38e9 lo_ac = 0
.include mixer_fixture.sp

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 20 ns to settle, then one IF period, which holds whole periods of the RF and the LO on a 12.5 ps grid
set probes = ( v(rf_in) v(if_p) v(if_n) v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn) )
save $probes
tran 12.5p 70n 0 12.5p
linearize $probes
wrdata model_tran.txt $probes
.endc
.end
