* lo_pad: LO power at -5 dBm into the pin, into the input pad and on into the LO balun
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.45e9 lo_ac = 0
.include ../mixer_fixture.sp

.control
set num_threads=1

* pad resistors, each a head and a body element of the kit's res_high_po
set pad = ( xin_shunt xin_series1 xin_series2 xin_series3 xin_series4 xin_series5 xin_series6 )
set saves = ( v(lo_in) v(lo_src) )
foreach resistor $pad
  set saves = ( $saves @r.xdut.xcore.xlo.{$resistor}.rhead[p] @r.xdut.xcore.xlo.{$resistor}.rbody[p] )
end
save $saves

* 60 ns to settle, then 20 ns, 49 periods of 2.45 GHz
tran 10p 80n 0 10p
linearize

let pad_w = 0
foreach resistor $pad
  let pad_w = pad_w + @r.xdut.xcore.xlo.{$resistor}.rhead[p] + @r.xdut.xcore.xlo.{$resistor}.rbody[p]
end
let pin_w = v(lo_in) * (v(lo_src) - v(lo_in)) / 50
meas tran pin_mean avg pin_w from=60n to=80n
meas tran pad_mean avg pad_w from=60n to=80n

let available_dbm = -5
let pin_dbm = 10 * log10(pin_mean / 1e-3)
let pad_dbm = 10 * log10(pad_mean / 1e-3)
let balun_dbm = 10 * log10((pin_mean - pad_mean) / 1e-3)
let pad_cost_db = pin_dbm - balun_dbm
echo "pin_dbm = $&pin_dbm"
echo "pad_dbm = $&pad_dbm"
echo "balun_dbm = $&balun_dbm"
echo "pad_cost_db = $&pad_cost_db"
.endc
.end
