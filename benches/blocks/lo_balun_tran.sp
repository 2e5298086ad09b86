* lbm_lo_balun large-signal balance at -5 dBm
.include "../../circuits/lbm_lo_balun.sp"

vsupply vdd 0 {vdd}
iib vdd ib 100u
* 0.3557 V emf is -5 dBm available from 50 ohm
vlo lo_src 0 dc 0 sin(0 0.3557 2.45G)
rlo lo_src in 50
cload_p out_p 0 150f
cload_n out_n 0 150f
xdut vdd 0 in out_p out_n ib 0 lo_x cg_gate cs_gate lbm_lo_balun

.control
set num_threads=1
save out_p out_n
let worst_phase = 0
let worst_amplitude = 0
let worst_cm1 = 0
let worst_cm2 = 0
let least_diff = 10
set const_plot = $curplot

* 60 ns settles the CS gate feed, then a 20 ns window holds 48, 49 and 50 periods
foreach freq 2.40e9 2.45e9 2.50e9
  alter @vlo[sin] = [ 0 0.3557 $freq ]
  tran 10p 80n 0 10p
  linearize v(out_p) v(out_n)
  let f = $freq
  let tw = time[6000,7999]
  let xp = v(out_p)[6000,7999]
  let xn = v(out_n)[6000,7999]
  let xc = (xp + xn) / 2
  let xd = xp - xn
  let zp = 2 * mean(xp * cos(2 * pi * f * tw)) - j(2 * mean(xp * sin(2 * pi * f * tw)))
  let zn = 2 * mean(xn * cos(2 * pi * f * tw)) - j(2 * mean(xn * sin(2 * pi * f * tw)))
  let zd = 2 * mean(xd * cos(2 * pi * f * tw)) - j(2 * mean(xd * sin(2 * pi * f * tw)))
  let zc1 = 2 * mean(xc * cos(2 * pi * f * tw)) - j(2 * mean(xc * sin(2 * pi * f * tw)))
  let zc2 = 2 * mean(xc * cos(4 * pi * f * tw)) - j(2 * mean(xc * sin(4 * pi * f * tw)))
  let phase = 180 - abs(180 / pi * ph(zp / zn))
  let amplitude = abs(db(mag(zp) / mag(zn)))
  let diff = mag(zd)
  let cm1 = mag(zc1)
  let cm2 = mag(zc2)
  echo "at $freq Hz: phase $&phase deg, amplitude $&amplitude dB, differential $&diff V, common mode $&cm1 V and $&cm2 V"
  let {$const_plot}.worst_phase = {$const_plot}.worst_phase + (phase - {$const_plot}.worst_phase) * (phase gt {$const_plot}.worst_phase)
  let {$const_plot}.worst_amplitude = {$const_plot}.worst_amplitude + (amplitude - {$const_plot}.worst_amplitude) * (amplitude gt {$const_plot}.worst_amplitude)
  let {$const_plot}.worst_cm1 = {$const_plot}.worst_cm1 + (cm1 - {$const_plot}.worst_cm1) * (cm1 gt {$const_plot}.worst_cm1)
  let {$const_plot}.worst_cm2 = {$const_plot}.worst_cm2 + (cm2 - {$const_plot}.worst_cm2) * (cm2 gt {$const_plot}.worst_cm2)
  let {$const_plot}.least_diff = {$const_plot}.least_diff + (diff - {$const_plot}.least_diff) * (diff lt {$const_plot}.least_diff)
  destroy $curplot
end

setplot $const_plot
echo "phase_imbalance_deg = $&worst_phase"
echo "amplitude_imbalance_db = $&worst_amplitude"
echo "diff_amplitude_v = $&least_diff"
echo "cm_fundamental_v = $&worst_cm1"
echo "cm_second_harmonic_v = $&worst_cm2"
.endc
.end
