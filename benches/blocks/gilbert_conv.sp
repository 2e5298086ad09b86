gilbert_conv: lbm_gilbert conversion gain, IF level and LO leakage by coherent DFT
.include ../../circuits/lbm_gilbert.sp

.param rf_amp=10m
.param f_rf=2.45g
.param f_lo=2.43g
.param lo_amp=0.3

vvdd vdd 0 {vdd}
igm vdd ib_gm dc 100u
isw vdd ib_sw dc 100u

* rf and lo from 150 ohm balun drains
vrf_p rf_src_p 0 dc 1.5 sin(1.5 {rf_amp} {f_rf} 0 0 0)
vrf_n rf_src_n 0 dc 1.5 sin(1.5 {rf_amp} {f_rf} 0 0 180)
rrf_p rf_src_p rf_p 150
rrf_n rf_src_n rf_n 150
vlo_p lo_src_p 0 dc 1.5 sin(1.5 {lo_amp} {f_lo} 0 0 0)
vlo_n lo_src_n 0 dc 1.5 sin(1.5 {lo_amp} {f_lo} 0 0 180)
rlo_p lo_src_p lo_p 150
rlo_n lo_src_n lo_n 150

* IF buffer gates
cif_p if_p 0 30f
cif_n if_n 0 30f

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n lbm_gilbert

.control
save rf_p rf_n lo_p lo_n if_p if_n vvdd#branch
let f_rf = 2.45e9
let f_lo = 2.43e9
let f_if = 20e6
let gain_db = 0
let if_cm_v = 0
let supply_current_ma = 0
let rf_diff_mv = 0
let lo_diff_mv = 0
let lo_if_leak_uv = 0
let lo_if_leak_db = 0

* conversion with RF on, then LO leakage with RF off
* Each window starts after 20 ns of coupling settling and spans 100 ns, where the
* 2.45 GHz, 2.43 GHz and 20 MHz tones all complete whole cycles.
let k = 0
while k < 2
  if k = 1
    alterparam rf_amp = 0
    reset
  end
  tran 10p 120n 20n 10p
  linearize rf_p rf_n lo_p lo_n if_p if_n vvdd#branch
  let n = length(time) - 1
  let t = time[0,n-1]
  let rf_d = v(rf_p)[0,n-1] - v(rf_n)[0,n-1]
  let lo_d = v(lo_p)[0,n-1] - v(lo_n)[0,n-1]
  let if_d = v(if_p)[0,n-1] - v(if_n)[0,n-1]
  if k = 0
    let rf_re = 2 * mean(rf_d * cos(2 * pi * f_rf * t))
    let rf_im = 2 * mean(rf_d * sin(2 * pi * f_rf * t))
    let if_re = 2 * mean(if_d * cos(2 * pi * f_if * t))
    let if_im = 2 * mean(if_d * sin(2 * pi * f_if * t))
    let rf_amp = sqrt(rf_re^2 + rf_im^2)
    let const.gain_db = 20 * log10(sqrt(if_re^2 + if_im^2) / rf_amp)
    let const.rf_diff_mv = 1000 * rf_amp
    let const.if_cm_v = mean(v(if_p)[0,n-1] + v(if_n)[0,n-1]) / 2
    * the vdd source also feeds both bias pins (0.2 mA)
    let const.supply_current_ma = -1000 * mean(vvdd#branch[0,n-1])
  else
    let lo_re = 2 * mean(lo_d * cos(2 * pi * f_lo * t))
    let lo_im = 2 * mean(lo_d * sin(2 * pi * f_lo * t))
    let lk_re = 2 * mean(if_d * cos(2 * pi * f_lo * t))
    let lk_im = 2 * mean(if_d * sin(2 * pi * f_lo * t))
    let lo_amp = sqrt(lo_re^2 + lo_im^2)
    let lk_amp = sqrt(lk_re^2 + lk_im^2)
    let const.lo_diff_mv = 1000 * lo_amp
    let const.lo_if_leak_uv = 1e6 * lk_amp
    let const.lo_if_leak_db = 20 * log10(lk_amp / lo_amp)
  end
  destroy
  let k = k + 1
end

echo "gain_db = $&gain_db"
echo "if_cm_v = $&if_cm_v"
echo "supply_current_ma = $&supply_current_ma"
echo "rf_diff_mv = $&rf_diff_mv"
echo "lo_diff_mv = $&lo_diff_mv"
echo "lo_if_leak_uv = $&lo_if_leak_uv"
echo "lo_if_leak_db = $&lo_if_leak_db"
.endc
.end
