lbm_rf_balun large-signal gain at 2.45 GHz

.include ../../circuits/lbm_rf_balun.sp

vsupply vdd 0 {vdd}

* -30, -18 and -12 dBm available from 50 ohm
vrf30 source30 0 dc 0 sin(0 0.02 2.45g)
vrf18 source18 0 dc 0 sin(0 0.07962 2.45g)
vrf12 source12 0 dc 0 sin(0 0.15887 2.45g)
rsource30 source30 in30 50
rsource18 source18 in18 50
rsource12 source12 in12 50

ibias30 vdd ib30 100u
ibias18 vdd ib18 100u
ibias12 vdd ib12 100u
xdut30 vdd 0 in30 out_p30 out_n30 ib30 0 rf_x30 cg_gate30 cs_gate30 lbm_rf_balun
xdut18 vdd 0 in18 out_p18 out_n18 ib18 0 rf_x18 cg_gate18 cs_gate18 lbm_rf_balun
xdut12 vdd 0 in12 out_p12 out_n12 ib12 0 rf_x12 cg_gate12 cs_gate12 lbm_rf_balun

* Gilbert pair coupling caps
cload_p30 out_p30 0 100f
cload_n30 out_n30 0 100f
cload_p18 out_p18 0 100f
cload_n18 out_n18 0 100f
cload_p12 out_p12 0 100f
cload_n12 out_n12 0 100f

.control
save in30 out_p30 out_n30 in18 out_p18 out_n18 in12 out_p12 out_n12

* The window opens after 60 ns, three time constants of the CS gate feed
* (10 kohm on 2 pF), and spans exactly 98 periods on a 10 ps grid.
tran 10p 100n 60n 10p
linearize in30 out_p30 out_n30 in18 out_p18 out_n18 in12 out_p12 out_n12

let last = length(time) - 2
let t = time[0,last]
let c = cos(2 * pi * 2.45e9 * t)
let s = sin(2 * pi * 2.45e9 * t)

* fundamental of input pin and differential output
let x = v(in30)[0,last]
let y = v(out_p30)[0,last] - v(out_n30)[0,last]
let a_in = sqrt(mean(x * c)^2 + mean(x * s)^2)
let a_out = sqrt(mean(y * c)^2 + mean(y * s)^2)
let gain_m30_db = db(a_out / a_in)
let in_m30_mv = 2000 * a_in

let x = v(in18)[0,last]
let y = v(out_p18)[0,last] - v(out_n18)[0,last]
let a_in = sqrt(mean(x * c)^2 + mean(x * s)^2)
let a_out = sqrt(mean(y * c)^2 + mean(y * s)^2)
let gain_m18_db = db(a_out / a_in)
let in_m18_mv = 2000 * a_in

let x = v(in12)[0,last]
let y = v(out_p12)[0,last] - v(out_n12)[0,last]
let a_in = sqrt(mean(x * c)^2 + mean(x * s)^2)
let a_out = sqrt(mean(y * c)^2 + mean(y * s)^2)
let gain_m12_db = db(a_out / a_in)
let in_m12_mv = 2000 * a_in

let compression_m18_db = gain_m30_db - gain_m18_db
let compression_m12_db = gain_m30_db - gain_m12_db
echo "gain_m30_db = $&gain_m30_db"
echo "gain_m18_db = $&gain_m18_db"
echo "gain_m12_db = $&gain_m12_db"
echo "compression_m18_db = $&compression_m18_db"
echo "compression_m12_db = $&compression_m12_db"
echo "in_m30_mv = $&in_m30_mv"
echo "in_m18_mv = $&in_m18_mv"
echo "in_m12_mv = $&in_m12_mv"
.endc
.end
