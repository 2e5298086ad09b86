* lbm_lo_balun small-signal balance and match
.include "../../circuits/lbm_lo_balun.sp"

vsupply vdd 0 {vdd}
iib vdd ib 100u
vlo lo_src 0 dc 0 ac 2
rlo lo_src in 50
cload_p out_p 0 150f
cload_n out_n 0 150f
xdut vdd 0 in out_p out_n ib 0 lo_x cg_gate cs_gate lbm_lo_balun

.control
set num_threads=1
ac lin 11 2.4G 2.5G

* ratio of the two outputs, ideally -1
let ratio = v(out_p) / v(out_n)
let phase_error = 180 - abs(180 / pi * ph(ratio))
let gain_error = abs(db(ratio))
let phase_imbalance_deg = vecmax(abs(phase_error))
let amplitude_imbalance_db = vecmax(gain_error)

* the 2 V source emf gives 1 V incident at the pin
let s11 = db(v(in) - 1)
let s11_db = vecmax(s11)
let diff_gain = db((v(out_p) - v(out_n)) / v(in))
let diff_gain_db = vecmin(diff_gain)

echo "phase_imbalance_deg = $&phase_imbalance_deg"
echo "amplitude_imbalance_db = $&amplitude_imbalance_db"
echo "s11_db = $&s11_db"
echo "diff_gain_db = $&diff_gain_db"
.endc
.end
