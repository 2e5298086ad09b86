* model: block analyses on the whole mixer that give the model's parameters
.param rf_dbm = -40 rf_freq = 2.45e9 rf_ac = 1 lo_dbm = -5 lo_freq = 2.43e9 lo_ac = 0
.include mixer_fixture.sp

* differential test current into the quad drains, .ac only
iifx_p 0 xdut.ifx_p dc 0 ac 0
iifx_n xdut.ifx_n 0 dc 0 ac 0

.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* RF balun to the gm pair gates, at the bias point
ac lin 3 2.40e9 2.50e9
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
destroy all

* Gilbert cell and compression, one transient per RF and LO level
* Each starts from rest, with 60 ns to settle and one 100 ns window.
set probes = ( v(rf_in) v(if_p) v(if_n) v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.xcore.rf_gp) v(xdut.xcore.rf_gn) v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn) )
foreach lo_loss 5 11
  foreach rf_loss 40 12 6
    if $lo_loss = 11 & $rf_loss < 40
      continue
    end
    let rf_amp = sqrt(8*50*1e-3*10^(-$rf_loss/10))
    let lo_amp = sqrt(8*50*1e-3*10^(-$lo_loss/10))
    alter @vrf[sin] = [ 0 $&rf_amp 2.45e9 ]
    alter @vlo[sin] = [ 0 $&lo_amp 2.43e9 ]
    save $probes
    tran 10p 160n 0 10p
    linearize $probes
    wrdata model_tran_rf{$rf_loss}_lo{$lo_loss}.txt $probes
    destroy all
  end
end
.endc
.end
