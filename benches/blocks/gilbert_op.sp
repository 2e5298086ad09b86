gilbert_op: lbm_gilbert bias point and stack margins
.include ../../circuits/lbm_gilbert.sp

vvdd vdd 0 {vdd}
igm vdd ib_gm dc 100u
isw vdd ib_sw dc 100u

* balun drains and LO at rest
* With the LO at rest both halves of the quad conduct, so the quad figures below
* are those of the LO crossing.
vrf_p rf_src_p 0 1.5
vrf_n rf_src_n 0 1.5
rrf_p rf_src_p rf_p 150
rrf_n rf_src_n rf_n 150
vlo_p lo_src_p 0 1.5
vlo_n lo_src_n 0 1.5
rlo_p lo_src_p lo_p 150
rlo_n lo_src_n lo_n 150

* IF buffer gates
cif_p if_p 0 30f
cif_n if_n 0 30f

* differential test current for the IF pole
* The quad drains load the IF nodes at the crossing, so this pole reads higher than
* the pole of the loads alone.
iif if_n if_p dc 0 ac 1

xdut vdd 0 rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n lbm_gilbert

.control
op

* stack voltages
let v_if = v(if_p)
let v_sw = v(sw_p)
let v_src = v(src_p)
let v_tail = v(xdut.tail)
let v_lo_bias = v(xdut.lo_bias)
let v_rf_bias = v(xdut.rf_bias)

* saturation margins, Vds - Vdsat
let m_tail = v_tail - @m.xdut.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let m_pair = v_sw - v_src - @m.xdut.xgm_p.msky130_fd_pr__nfet_01v8[vdsat]
let m_quad = v_if - v_sw - @m.xdut.xsw1.msky130_fd_pr__nfet_01v8[vdsat]
let m_bleed = v(vdd) - v_if - abs(@m.xdut.xbleed_p.msky130_fd_pr__pfet_01v8[vdsat])
let m_rep = v(vdd) - v_rf_bias - abs(@m.xdut.xprep.msky130_fd_pr__pfet_01v8[vdsat])
let i_tail = @m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]
let pair_gm_ms = 1000 * @m.xdut.xgm_p.msky130_fd_pr__nfet_01v8[gm]
let pair_gmb_ms = 1000 * @m.xdut.xgm_p.msky130_fd_pr__nfet_01v8[gmbs]
let i_tail_ma = 1000 * i_tail
let vdd_pin_current_ma = 1000 * (-i(vvdd) - 200u)

echo "if_cm_v = $&v_if"
echo "quad_source_v = $&v_sw"
echo "pair_source_v = $&v_src"
echo "tail_v = $&v_tail"
echo "ib_gm_pin_v = $&v(ib_gm)"
echo "ib_sw_pin_v = $&v(ib_sw)"
echo "quad_gate_bias_v = $&v_lo_bias"
echo "pair_gate_bias_v = $&v_rf_bias"
echo "tail_margin_v = $&m_tail"
echo "pair_margin_v = $&m_pair"
echo "quad_margin_v = $&m_quad"
echo "bleeder_margin_v = $&m_bleed"
echo "replica_source_margin_v = $&m_rep"
echo "tail_current_ma = $&i_tail_ma"
echo "vdd_pin_current_ma = $&vdd_pin_current_ma"
echo "pair_gm_ms = $&pair_gm_ms"
echo "pair_gmb_ms = $&pair_gmb_ms"

* IF pole from the differential load impedance
ac dec 40 1meg 10g
let z_if = vm(if_p, if_n)
meas ac z_low find z_if at=20meg
meas ac z_lo find z_if at=2.43g
let z_pole = z_low / sqrt(2)
meas ac if_pole_hz when z_if=z_pole fall=1
let if_pole_mhz = if_pole_hz / 1e6
let if_filter_db = 20 * log10(z_low / z_lo)
echo "if_pole_mhz = $&if_pole_mhz"
echo "if_filter_db = $&if_filter_db"
.endc
.end
