lbm_rf_balun small-signal gain, balance and match

.include ../../circuits/lbm_rf_balun.sp

vsupply vdd 0 {vdd}
ibias vdd ib 100u
vrf source 0 dc 0 ac 1
rsource source in 50
* Gilbert pair coupling caps
cload_p out_p 0 100f
cload_n out_n 0 100f
xdut vdd 0 in out_p out_n ib 0 rf_x cg_gate cs_gate lbm_rf_balun

.control
save in out_p out_n
ac lin 11 2.40g 2.50g

let ratio = v(out_p) / (-v(out_n))
let gain = db((v(out_p) - v(out_n)) / v(in))
let amplitude = abs(db(ratio))
let phase = abs(cph(ratio)) * 180 / pi
let s11 = db(2 * v(in) - 1)

let gain_db = vecmin(gain)
let gain_db_max = vecmax(gain)
let amplitude_imbalance_db = vecmax(amplitude)
let phase_imbalance_deg = vecmax(phase)
let s11_db = vecmax(s11)
echo "gain_db = $&gain_db"
echo "gain_db_max = $&gain_db_max"
echo "amplitude_imbalance_db = $&amplitude_imbalance_db"
echo "phase_imbalance_deg = $&phase_imbalance_deg"
echo "s11_db = $&s11_db"
.endc
.end
