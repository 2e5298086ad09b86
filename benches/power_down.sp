* power_down: supply current with pd asserted and the LO still applied
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames

* pd high from 20 ns with a 1 ns edge, the last 100 ns window ending 1.12 us after its edge
let supply = @vdd[dc]
alter @vpd[pulse] = [ 0 $&supply 19n 1n 1n 10u 20u ]
save v(pd) v(vdd) vdd#branch v(if_p) v(if_n)

* 40 ps steps, about 10 a LO period, because the LO is only a disturbance here.
* Against 20 ps the current moves by under 6 percent, for half the run time.
tran 40p 1.14u 0 40p
linearize v(pd) v(vdd) vdd#branch v(if_p) v(if_n)
wrdata power_down.txt v(pd) v(vdd) i(vdd) v(if_p) v(if_n)
.endc
.end
