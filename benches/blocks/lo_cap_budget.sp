* lo_cap_budget: LO balance at the quad gates against extra capacitance on each LO net
.param rf_dbm = -200 rf_freq = 2.45e9 rf_ac = 0 lo_dbm = -5 lo_freq = 2.45e9 lo_ac = 1
.include ../mixer_fixture.sp

* trial wire capacitance, one net at a time
cx_lo_p xdut.xcore.lo_p 0 1a
cx_lo_n xdut.xcore.lo_n 0 1a
cx_lo_gp xdut.xcore.lo_gp 0 1a
cx_lo_gn xdut.xcore.lo_gn 0 1a

.control
let lo_amp = sqrt(8*50*1e-3*10^(-5/10))

* Signed errors: phase is the angle of lo_gp over -lo_gn and amplitude is
* 20 log10 |lo_gp / lo_gn|, so a net that lags shows with the sign it gives.
* the first pass is the mixer as drawn, with no extra capacitance
set first = 1
foreach net lo_p lo_n lo_gp lo_gn
  foreach extra 0 10 20 40
    if $first + $extra > 0
      set first = 0
      if $extra > 0
        alter cx_{$net} = {$extra}f
      end
      * small-signal, 11 points over the band
      ac lin 11 2.40e9 2.50e9
      let ratio = -v(xdut.xcore.lo_gp) / v(xdut.xcore.lo_gn)
      let phase = 180 / pi * ph(ratio)
      let amplitude = db(ratio)
      let phase_max = vecmax(phase)
      let phase_min = vecmin(phase)
      let amplitude_max = vecmax(amplitude)
      let amplitude_min = vecmin(amplitude)
      echo "phase_ac_min_{$net}_{$extra}ff = $&phase_min"
      echo "phase_ac_max_{$net}_{$extra}ff = $&phase_max"
      echo "amplitude_ac_min_{$net}_{$extra}ff = $&amplitude_min"
      echo "amplitude_ac_max_{$net}_{$extra}ff = $&amplitude_max"
      destroy $curplot

      * -5 dBm, 100 ns to settle and one 100 ns window, each of three tones
      foreach tag 2400 2450 2500
        let lo_f = $tag * 1e6
        alter @vlo[sin] = [ 0 $&lo_amp $&lo_f ]
        save v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
        tran 10p 200n 0 10p
        linearize v(xdut.xcore.lo_gp) v(xdut.xcore.lo_gn)
        let window = (time ge 100n) * (time lt 199.995n)
        let f = lo_f
        let xp = v(xdut.xcore.lo_gp)
        let xn = v(xdut.xcore.lo_gn)
        let zp = mean(window * xp * cos(2 * pi * f * time)) - j(mean(window * xp * sin(2 * pi * f * time)))
        let zn = mean(window * xn * cos(2 * pi * f * time)) - j(mean(window * xn * sin(2 * pi * f * time)))
        let phase = 180 / pi * ph(-zp / zn)
        let amplitude = db(mag(zp) / mag(zn))
        echo "phase_tran_{$net}_{$extra}ff_{$tag} = $&phase"
        echo "amplitude_tran_{$net}_{$extra}ff_{$tag} = $&amplitude"
        destroy $curplot
      end

      alter cx_{$net} = 1a
    end
  end
end
.endc
.end
