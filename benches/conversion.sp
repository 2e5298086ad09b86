* conversion: gain over 2.40 to 2.50 GHz with the LO 20 MHz below, supply current, levels
.param rf_dbm = -30 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

* KLU, about 15 percent faster on the extracted core
.options klu

.control
set wr_singlescale
set wr_vecnames
let rf_amp = sqrt(8*50*1e-3*10^(-30/10))
let lo_amp = sqrt(8*50*1e-3*10^(-5/10))

* core nets at the terminals of the quad, the gm pair and the balun devices
set terminals = ( v(xdut.xcore.rf_x) v(xdut.xcore.rf_cg) v(xdut.xcore.rf_cs) v(xdut.xcore.rf_p) v(xdut.xcore.rf_n) v(xdut.xcore.lo_x) v(xdut.xcore.lo_cg) v(xdut.xcore.lo_cs) v(xdut.xcore.lo_p) v(xdut.xcore.lo_n) v(xdut.xcore.rf_gp) v(xdut.xcore.rf_gn) v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn) v(xdut.xcore.src_p) v(xdut.xcore.src_n) )

* 20 ns to settle, then one IF period, on a 12.5 ps grid that holds whole RF periods in it
foreach tag 2400 2450 2500
  let rf_f = $tag * 1e6
  let lo_f = rf_f - 20e6
  alter @vrf[sin] = [ 0 $&rf_amp $&rf_f ]
  alter @vlo[sin] = [ 0 $&lo_amp $&lo_f ]
  save v(rf_in) v(if_p) v(if_n) v(vdd) vdd#branch v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.xcore.sw_p) v(xdut.xcore.sw_n) $terminals
  tran 12.5p 70n 0 12.5p
  linearize v(rf_in) v(if_p) v(if_n) v(vdd) vdd#branch v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.xcore.sw_p) v(xdut.xcore.sw_n) $terminals
  wrdata conversion_{$tag}.txt v(rf_in) v(if_p) v(if_n)
  if $tag = 2450
    wrdata conversion_levels.txt i(vdd) v(vdd) v(if_p) v(if_n) v(xdut.xcore.rf_cg) v(xdut.xcore.lo_cg) v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.xcore.sw_p) v(xdut.xcore.sw_n)
    wrdata conversion_devices.txt v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.xcore.sw_p) v(xdut.xcore.sw_n) $terminals
  end
  destroy all
end
.endc
.end
