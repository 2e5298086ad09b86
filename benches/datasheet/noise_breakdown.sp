* noise_breakdown: output noise by generator in each held state of the noise bench
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 1 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include ../mixer_fixture.sp

* hold sources on the quad gates, left open until the swing is known
rhold_p xdut.xcore.lo_gp hold_p 1e12
rhold_n xdut.xcore.lo_gn hold_n 1e12
vhold_p hold_p 0 dc 0
vhold_n hold_n 0 dc 0

.control
* swing at the quad gates from a -5 dBm LO, 20 ns to settle
save v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
tran 12.5p 30n 0 12.5p
meas tran gate_mean avg v(xdut.xcore.lo_gp) from=20n to=30n
meas tran gate_pp pp v(xdut.xcore.lo_gp) from=20n to=30n
let high = gate_mean + gate_pp/2
let low = gate_mean - gate_pp/2
set hold_high = "$&high"
set hold_low = "$&low"
echo "quad_gate_swing_v = $&gate_pp"
destroy all
delete all

* LO off, quad gates forced to one extreme and then the other
alter @vlo[sin] = [ 0 0 2.43e9 ]
alter rhold_p = 1m
alter rhold_n = 1m
set wr_singlescale
set wr_vecnames

alter vhold_p dc = $hold_high
alter vhold_n dc = $hold_low
noise v(xdut.ifx_p, xdut.ifx_n) vrf lin 3 2.40e9 2.50e9 1
setplot noise1
wrdata noise_a.txt all
destroy all

* levels reached at the quad gates, and the current that holds them
op
let hold_p = vhold_p#branch
let hold_n = vhold_n#branch
echo "hold_a_p_v = $hold_high" > noise_hold.txt
echo "hold_a_n_v = $hold_low" >> noise_hold.txt
echo "gate_a_p_v = $&v(xdut.xcore.lo_gp)" >> noise_hold.txt
echo "gate_a_n_v = $&v(xdut.xcore.lo_gn)" >> noise_hold.txt
echo "hold_a_p_a = $&hold_p" >> noise_hold.txt
echo "hold_a_n_a = $&hold_n" >> noise_hold.txt
destroy all

alter vhold_p dc = $hold_low
alter vhold_n dc = $hold_high
noise v(xdut.ifx_p, xdut.ifx_n) vrf lin 3 2.40e9 2.50e9 1
setplot noise1
wrdata noise_b.txt all
destroy all

op
let hold_p = vhold_p#branch
let hold_n = vhold_n#branch
echo "hold_b_p_v = $hold_low" >> noise_hold.txt
echo "hold_b_n_v = $hold_high" >> noise_hold.txt
echo "gate_b_p_v = $&v(xdut.xcore.lo_gp)" >> noise_hold.txt
echo "gate_b_n_v = $&v(xdut.xcore.lo_gn)" >> noise_hold.txt
echo "hold_b_p_a = $&hold_p" >> noise_hold.txt
echo "hold_b_n_a = $&hold_n" >> noise_hold.txt
.endc
.end
