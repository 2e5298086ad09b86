* wake: IF common mode and supply current after pd falls, against the same sample awake
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

.options klu

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
save v(pd) v(vdd) vdd#branch v(if_p) v(if_n)

* awake, 40 ns to settle and a 100 ns window of 243 LO periods
tran 40p 140n 0 40p
linearize v(pd) v(vdd) vdd#branch v(if_p) v(if_n)
wrdata wake_awake.txt v(pd) v(vdd) i(vdd) v(if_p) v(if_n)
destroy all

* Powered down at the operating point, the state that a long pd leaves, then pd
* falls at 20 ns and the run goes on 1.5 us past it, LO running throughout.
alter @vpd[pulse] = [ $&supply 0 19n 1n 1n 10u 20u ]
save v(pd) v(vdd) vdd#branch v(if_p) v(if_n)
tran 40p 1.52u 0 40p
linearize v(pd) v(vdd) vdd#branch v(if_p) v(if_n)
wrdata wake.txt v(pd) v(vdd) i(vdd) v(if_p) v(if_n)
.endc
.end
