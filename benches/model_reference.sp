* model: pin-to-load transient of the whole mixer at 2.45 GHz, the reference for the model's gain
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 60 ns to settle, then one 100 ns window of whole periods
save v(rf_in) v(if_p) v(if_n)
tran 10p 160n 0 10p
linearize v(rf_in) v(if_p) v(if_n)
wrdata model_reference.txt v(rf_in) v(if_p) v(if_n)
.endc
.end
