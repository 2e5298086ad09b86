* lbm_mixer: core, IF buffer and bias network
.include lbm_core.sp
.include lbm_if_buffer.sp
.include lbm_bias.sp

.subckt lbm_mixer vdd vss rf_in lo_in if_p if_n iref pd
xcore vdd vss rf_in lo_in ifx_p ifx_n ib_rf ib_lo ib_gm ib_sw pd lbm_core
xbuf vdd vss ifx_p ifx_n if_p if_n ib_buf pd lbm_if_buffer
xbias vdd vss iref pd ib_rf ib_lo ib_gm ib_sw ib_buf lbm_bias
.ends lbm_mixer
