* return_loss: RF and LO port reflection from 2.0 to 3.0 GHz, small-signal at the bias point
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 1 lo_dbm = -200 lo_freq = 2.43e9 lo_ac = 0
.include ../mixer_fixture.sp

.options klu

.control
set wr_singlescale
set wr_vecnames

* RF port driven, LO port terminated by its source
ac lin 101 2.0e9 3.0e9
let pin_re = real(v(rf_in))
let pin_im = imag(v(rf_in))
let source_re = real(v(rf_src))
let source_im = imag(v(rf_src))
let other = mag(v(lo_src))
wrdata return_loss_rf.txt pin_re pin_im source_re source_im other
destroy all

* LO port driven, RF port terminated by its source
* The other column holds the idle source, so a drive left on shows up in the post.
alter @vrf[acmag] = 0
alter @vlo[acmag] = 1
ac lin 101 2.0e9 3.0e9
let pin_re = real(v(lo_in))
let pin_im = imag(v(lo_in))
let source_re = real(v(lo_src))
let source_im = imag(v(lo_src))
let other = mag(v(rf_src))
wrdata return_loss_lo.txt pin_re pin_im source_re source_im other
destroy all
.endc
.end
