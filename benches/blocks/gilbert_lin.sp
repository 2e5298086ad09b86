gilbert_lin: lbm_gilbert gain at 0.2 V peak differential RF against small signal
.include ../../circuits/lbm_gilbert.sp

.param rf_amp=5m
.param f_rf=2.45g
.param f_lo=2.43g

vvdd vdd 0 {vdd}
igm vdd ib_gm dc 100u
isw vdd ib_sw dc 100u

* rf and lo from 150 ohm balun drains
vrf_p rf_src_p 0 dc 1.5 sin(1.5 {rf_amp} {f_rf} 0 0 0)
vrf_n rf_src_n 0 dc 1.5 sin(1.5 {rf_amp} {f_rf} 0 0 180)
rrf_p rf_src_p rf_p 150
rrf_n rf_src_n rf_n 150
vlo_p lo_src_p 0 dc 1.5 sin(1.5 0.3 {f_lo} 0 0 0)
vlo_n lo_src_n 0 dc 1.5 sin(1.5 0.3 {f_lo} 0 0 180)
rlo_p lo_src_p lo_p 150
rlo_n lo_src_n lo_n 150

* IF buffer gates
cif_p if_p 0 30f
cif_n if_n 0 30f

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n lbm_gilbert

.control
save rf_p rf_n if_p if_n sw_p sw_n src_p src_n xdut.tail
save @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xgm_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]
let f_rf = 2.45e9
let f_if = 20e6
let gain = vector(2)
let rf_peak = vector(2)
let tail_margin_min = 0
let pair_margin_min = 0
let quad_vds_min = 0
let if_swing = 0
let if_min = 0

* small signal, then 0.2 V peak differential
* Each window starts after 20 ns of coupling settling and spans 100 ns of whole tone cycles.
let k = 0
while k < 2
  if k = 1
    alterparam rf_amp = 100m
    reset
  end
  tran 10p 120n 20n 10p
  * stack margins over the large-signal window, IF swing included
  if k = 1
    let tail_margin = v(xdut.tail) - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
    let pair_margin_p = v(sw_p) - v(src_p) - @m.xdut.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]
    let pair_margin_n = v(sw_n) - v(src_n) - @m.xdut.xgm_n.msky130_fd_pr__nfet_01v8[vdsat]
    let const.tail_margin_min = vecmin(tail_margin)
    let const.pair_margin_min = min(vecmin(pair_margin_p), vecmin(pair_margin_n))
    let const.quad_vds_min = min(min(vecmin(v(if_p) - v(sw_p)), vecmin(v(if_n) - v(sw_p))), min(vecmin(v(if_p) - v(sw_n)), vecmin(v(if_n) - v(sw_n))))
    let const.if_swing = max(vecmax(v(if_p)) - vecmin(v(if_p)), vecmax(v(if_n)) - vecmin(v(if_n))) / 2
    let const.if_min = min(vecmin(v(if_p)), vecmin(v(if_n)))
  end

  linearize rf_p rf_n if_p if_n
  let n = length(time) - 1
  let t = time[0,n-1]
  let rf_d = v(rf_p)[0,n-1] - v(rf_n)[0,n-1]
  let if_d = v(if_p)[0,n-1] - v(if_n)[0,n-1]
  let rf_re = 2 * mean(rf_d * cos(2 * pi * f_rf * t))
  let rf_im = 2 * mean(rf_d * sin(2 * pi * f_rf * t))
  let if_re = 2 * mean(if_d * cos(2 * pi * f_if * t))
  let if_im = 2 * mean(if_d * sin(2 * pi * f_if * t))
  let const.gain[k] = 20 * log10(sqrt(if_re^2 + if_im^2) / sqrt(rf_re^2 + rf_im^2))
  let const.rf_peak[k] = sqrt(rf_re^2 + rf_im^2)
  destroy
  let k = k + 1
end

let gain_small_db = const.gain[0]
let gain_large_db = const.gain[1]
let gain_drop_db = gain_small_db - gain_large_db
let rf_large_peak_v = const.rf_peak[1]
echo "gain_small_db = $&gain_small_db"
echo "gain_large_db = $&gain_large_db"
echo "gain_drop_db = $&gain_drop_db"
echo "rf_large_peak_v = $&rf_large_peak_v"
echo "tail_margin_min_v = $&tail_margin_min"
echo "pair_margin_min_v = $&pair_margin_min"
echo "quad_vds_min_v = $&quad_vds_min"
echo "if_swing_peak_v = $&if_swing"
echo "if_min_v = $&if_min"
.endc
.end
