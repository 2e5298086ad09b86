* model: small-signal analyses on the whole mixer that give the model's parameters
.param rf_dbm = -40 rf_freq = 2.44e9 rf_ac = 1 lo_dbm = -5 lo_freq = 2.42e9 lo_ac = 0
.include mixer_fixture.sp

* differential test current into the quad drains, .ac only
iifx_p 0 xdut.ifx_p dc 0 ac 0
iifx_n xdut.ifx_n 0 dc 0 ac 0

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RF balun to the gm pair gates, every 20 MHz over the band
ac lin 6 2.40e9 2.50e9
let src_re = real(v(rf_src))
let src_im = imag(v(rf_src))
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
let gp_re = real(v(xdut.xcore.rf_gp))
let gp_im = imag(v(xdut.xcore.rf_gp))
let gn_re = real(v(xdut.xcore.rf_gn))
let gn_im = imag(v(xdut.xcore.rf_gn))
wrdata model_rf_ac.txt src_re src_im pin_re pin_im gp_re gp_im gn_re gn_im
destroy all

* IF buffer, quad drains to loads
alter @vrf[acmag] = 0
alter @iifx_p[acmag] = 1m
alter @iifx_n[acmag] = 1m
ac lin 3 19e6 21e6
let drive_re = real(v(xdut.ifx_p) - v(xdut.ifx_n))
let drive_im = imag(v(xdut.ifx_p) - v(xdut.ifx_n))
let load_re = real(v(if_p) - v(if_n))
let load_im = imag(v(if_p) - v(if_n))
wrdata model_buffer_ac.txt drive_re drive_im load_re load_im
.endc
.end
