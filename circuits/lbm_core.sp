* lbm_core: both baluns and the Gilbert cell, the part that is drawn
.include lbm_rf_balun.sp
.include lbm_lo_balun.sp
.include lbm_gilbert.sp

.subckt lbm_core vdd vss rf_in lo_in ifx_p ifx_n ib_rf ib_lo ib_gm ib_sw pd
xrf vdd vss rf_in rf_p rf_n ib_rf pd rf_x rf_cg rf_cs lbm_rf_balun
xlo vdd vss lo_in lo_p lo_n ib_lo pd lo_x lo_cg lo_cs lbm_lo_balun
xgil vdd vss rf_p rf_n lo_p lo_n ifx_p ifx_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n lbm_gilbert
.ends lbm_core
