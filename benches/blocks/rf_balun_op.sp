lbm_rf_balun operating point and bias margins

.include ../../circuits/lbm_rf_balun.sp

vsupply vdd 0 {vdd}
ibias vdd ib 100u
rsource source in 50
vrf source 0 0
cload_p out_p 0 100f
cload_n out_n 0 100f
xdut vdd 0 in out_p out_n ib 0 rf_x cg_gate cs_gate lbm_rf_balun

.control
op

* supply and node levels
* idd_ma is the vdd pin alone, without the 100 uA that the bench feeds into ib.
let idd_ma = -i(vsupply) * 1000 - 0.1
let rf_x_v = v(rf_x)
let cg_gate_headroom_v = v(vdd) - v(cg_gate)
let sink_vds_v = v(rf_x)
let out_p_v = v(out_p)
let out_n_v = v(out_n)
let ib_headroom_v = v(vdd) - v(ib)
echo "idd_ma = $&idd_ma"
echo "rf_x_v = $&rf_x_v"
echo "cg_gate_headroom_v = $&cg_gate_headroom_v"
echo "sink_vds_v = $&sink_vds_v"
echo "out_p_v = $&out_p_v"
echo "out_n_v = $&out_n_v"
echo "ib_headroom_v = $&ib_headroom_v"

* branch currents and transconductances
let cg_id_ma = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[id] * 1000
let cs_id_ma = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[id] * 1000
let cg_gm_total_ms = (@m.xdut.xmcg.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[gmbs]) * 1000
let cs_gm_ms = @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[gm] * 1000
let cg_gmb_ratio = @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[gmbs] / @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[gm]
let cs_cg_current_ratio = cs_id_ma / cg_id_ma
echo "cg_id_ma = $&cg_id_ma"
echo "cs_id_ma = $&cs_id_ma"
echo "cg_gm_total_ms = $&cg_gm_total_ms"
echo "cs_gm_ms = $&cs_gm_ms"
echo "cg_gmb_ratio = $&cg_gmb_ratio"
echo "cs_cg_current_ratio = $&cs_cg_current_ratio"

* saturation margins, vds minus vdsat
let sink_margin_v = v(rf_x) - @m.xdut.xmsink.msky130_fd_pr__nfet_01v8[vdsat]
let cg_margin_v = v(out_p) - v(rf_x) - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vdsat]
let cs_margin_v = v(out_n) - @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
let cg_overdrive_v = v(cg_gate) - v(rf_x) - @m.xdut.xmcg.msky130_fd_pr__nfet_01v8[vth]
let cs_overdrive_v = v(cs_gate) - @m.xdut.xmcs.msky130_fd_pr__nfet_01v8[vth]
let pfet_cg_margin_v = v(vdd) - v(cg_gate) - abs(@m.xdut.xpcgrep.msky130_fd_pr__pfet_01v8[vdsat])
let pfet_cs_margin_v = v(vdd) - v(xdut.cs_replica) - abs(@m.xdut.xpcsrep.msky130_fd_pr__pfet_01v8[vdsat])
let pfet_sink_margin_v = v(vdd) - v(xdut.sink_gate) - abs(@m.xdut.xpsink.msky130_fd_pr__pfet_01v8[vdsat])
echo "sink_margin_v = $&sink_margin_v"
echo "cg_margin_v = $&cg_margin_v"
echo "cs_margin_v = $&cs_margin_v"
echo "cg_overdrive_v = $&cg_overdrive_v"
echo "cs_overdrive_v = $&cs_overdrive_v"
echo "pfet_cg_margin_v = $&pfet_cg_margin_v"
echo "pfet_cs_margin_v = $&pfet_cs_margin_v"
echo "pfet_sink_margin_v = $&pfet_sink_margin_v"
.endc
.end
