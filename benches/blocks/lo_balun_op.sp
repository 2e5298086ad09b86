* lbm_lo_balun operating point
.include "../../circuits/lbm_lo_balun.sp"

vsupply vdd 0 {vdd}
* ib is drawn from vdd, so idd_ma includes it
iib vdd ib 100u
vlo lo_src 0 0
rlo lo_src in 50
cload_p out_p 0 150f
cload_n out_n 0 150f
xdut vdd 0 in out_p out_n ib 0 lo_x cg_gate cs_gate lbm_lo_balun

.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1000
let headroom = v(vdd) - v(cg_gate)
let cs_headroom = v(vdd) - v(xdut.cs_bias)
let ib_headroom = v(vdd) - v(ib)
let sink_margin = @m.xdut.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let cg_margin = @m.xdut.xcg.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcg.msky130_fd_pr__nfet_01v8[vdsat]
let cs_margin = @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcs.msky130_fd_pr__nfet_01v8[vdsat]
let cg_ma = @m.xdut.xcg.msky130_fd_pr__nfet_01v8[id] * 1000
let cs_ma = @m.xdut.xcs.msky130_fd_pr__nfet_01v8[id] * 1000
echo "idd_ma = $&idd_ma"
echo "lo_x_v = $&v(lo_x)"
echo "cg_gate_headroom_v = $&headroom"
echo "cs_bias_headroom_v = $&cs_headroom"
echo "ib_headroom_v = $&ib_headroom"
echo "sink_margin_v = $&sink_margin"
echo "cg_margin_v = $&cg_margin"
echo "cs_margin_v = $&cs_margin"
echo "cg_current_ma = $&cg_ma"
echo "cs_current_ma = $&cs_ma"
echo "out_p_v = $&v(out_p)"
echo "out_n_v = $&v(out_n)"
echo "cs_gate_v = $&v(cs_gate)"
.endc
.end
