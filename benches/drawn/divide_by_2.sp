Kentri divide-by-2 speed bench: sixteen copies on tanks of 3.9 to 5.4 GHz in 0.1 GHz steps, and one at 3.5 GHz for the swing

.include ../../circuits/divide_by_2.sp
.include ../../circuits/cvs_preamp.sp
.include ../../circuits/prescaler_45.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* Each copy sees the VCO's 0.4 V on each side around vdd through 100 ohm, takes its bias from an
* ideal 100 uA, and drives a preamplifier that clocks a prescaler held at divide by 4.

* 3.9 GHz
Vtp_39 tank_src_p_39 0 sin({vdd} 0.4 3.9e9 0 0 0)
Vtn_39 tank_src_n_39 0 sin({vdd} 0.4 3.9e9 0 0 180)
Rtp_39 tank_src_p_39 tank_p_39 100
Rtn_39 tank_src_n_39 tank_n_39 100
Ibias_39 vdd ibias_39 100u
Xhalf_39 tank_p_39 tank_n_39 ibias_39 half_p_39 half_n_39 vdd vss divide_by_2
Xpreamp_39 half_p_39 half_n_39 divclk_39 vdd vss cvs_preamp
Xprescaler_39 divclk_39 vss prescaled_39 vdd vss prescaler_45

* 4.0 GHz
Vtp_40 tank_src_p_40 0 sin({vdd} 0.4 4.0e9 0 0 0)
Vtn_40 tank_src_n_40 0 sin({vdd} 0.4 4.0e9 0 0 180)
Rtp_40 tank_src_p_40 tank_p_40 100
Rtn_40 tank_src_n_40 tank_n_40 100
Ibias_40 vdd ibias_40 100u
Xhalf_40 tank_p_40 tank_n_40 ibias_40 half_p_40 half_n_40 vdd vss divide_by_2
Xpreamp_40 half_p_40 half_n_40 divclk_40 vdd vss cvs_preamp
Xprescaler_40 divclk_40 vss prescaled_40 vdd vss prescaler_45

* 4.1 GHz
Vtp_41 tank_src_p_41 0 sin({vdd} 0.4 4.1e9 0 0 0)
Vtn_41 tank_src_n_41 0 sin({vdd} 0.4 4.1e9 0 0 180)
Rtp_41 tank_src_p_41 tank_p_41 100
Rtn_41 tank_src_n_41 tank_n_41 100
Ibias_41 vdd ibias_41 100u
Xhalf_41 tank_p_41 tank_n_41 ibias_41 half_p_41 half_n_41 vdd vss divide_by_2
Xpreamp_41 half_p_41 half_n_41 divclk_41 vdd vss cvs_preamp
Xprescaler_41 divclk_41 vss prescaled_41 vdd vss prescaler_45

* 4.2 GHz
Vtp_42 tank_src_p_42 0 sin({vdd} 0.4 4.2e9 0 0 0)
Vtn_42 tank_src_n_42 0 sin({vdd} 0.4 4.2e9 0 0 180)
Rtp_42 tank_src_p_42 tank_p_42 100
Rtn_42 tank_src_n_42 tank_n_42 100
Ibias_42 vdd ibias_42 100u
Xhalf_42 tank_p_42 tank_n_42 ibias_42 half_p_42 half_n_42 vdd vss divide_by_2
Xpreamp_42 half_p_42 half_n_42 divclk_42 vdd vss cvs_preamp
Xprescaler_42 divclk_42 vss prescaled_42 vdd vss prescaler_45

* 4.3 GHz
Vtp_43 tank_src_p_43 0 sin({vdd} 0.4 4.3e9 0 0 0)
Vtn_43 tank_src_n_43 0 sin({vdd} 0.4 4.3e9 0 0 180)
Rtp_43 tank_src_p_43 tank_p_43 100
Rtn_43 tank_src_n_43 tank_n_43 100
Ibias_43 vdd ibias_43 100u
Xhalf_43 tank_p_43 tank_n_43 ibias_43 half_p_43 half_n_43 vdd vss divide_by_2
Xpreamp_43 half_p_43 half_n_43 divclk_43 vdd vss cvs_preamp
Xprescaler_43 divclk_43 vss prescaled_43 vdd vss prescaler_45

* 4.4 GHz
Vtp_44 tank_src_p_44 0 sin({vdd} 0.4 4.4e9 0 0 0)
Vtn_44 tank_src_n_44 0 sin({vdd} 0.4 4.4e9 0 0 180)
Rtp_44 tank_src_p_44 tank_p_44 100
Rtn_44 tank_src_n_44 tank_n_44 100
Ibias_44 vdd ibias_44 100u
Xhalf_44 tank_p_44 tank_n_44 ibias_44 half_p_44 half_n_44 vdd vss divide_by_2
Xpreamp_44 half_p_44 half_n_44 divclk_44 vdd vss cvs_preamp
Xprescaler_44 divclk_44 vss prescaled_44 vdd vss prescaler_45

* 4.5 GHz
Vtp_45 tank_src_p_45 0 sin({vdd} 0.4 4.5e9 0 0 0)
Vtn_45 tank_src_n_45 0 sin({vdd} 0.4 4.5e9 0 0 180)
Rtp_45 tank_src_p_45 tank_p_45 100
Rtn_45 tank_src_n_45 tank_n_45 100
Ibias_45 vdd ibias_45 100u
Xhalf_45 tank_p_45 tank_n_45 ibias_45 half_p_45 half_n_45 vdd vss divide_by_2
Xpreamp_45 half_p_45 half_n_45 divclk_45 vdd vss cvs_preamp
Xprescaler_45 divclk_45 vss prescaled_45 vdd vss prescaler_45

* 4.6 GHz
Vtp_46 tank_src_p_46 0 sin({vdd} 0.4 4.6e9 0 0 0)
Vtn_46 tank_src_n_46 0 sin({vdd} 0.4 4.6e9 0 0 180)
Rtp_46 tank_src_p_46 tank_p_46 100
Rtn_46 tank_src_n_46 tank_n_46 100
Ibias_46 vdd ibias_46 100u
Xhalf_46 tank_p_46 tank_n_46 ibias_46 half_p_46 half_n_46 vdd vss divide_by_2
Xpreamp_46 half_p_46 half_n_46 divclk_46 vdd vss cvs_preamp
Xprescaler_46 divclk_46 vss prescaled_46 vdd vss prescaler_45

* 4.7 GHz
Vtp_47 tank_src_p_47 0 sin({vdd} 0.4 4.7e9 0 0 0)
Vtn_47 tank_src_n_47 0 sin({vdd} 0.4 4.7e9 0 0 180)
Rtp_47 tank_src_p_47 tank_p_47 100
Rtn_47 tank_src_n_47 tank_n_47 100
Ibias_47 vdd ibias_47 100u
Xhalf_47 tank_p_47 tank_n_47 ibias_47 half_p_47 half_n_47 vdd vss divide_by_2
Xpreamp_47 half_p_47 half_n_47 divclk_47 vdd vss cvs_preamp
Xprescaler_47 divclk_47 vss prescaled_47 vdd vss prescaler_45

* 4.8 GHz
Vtp_48 tank_src_p_48 0 sin({vdd} 0.4 4.8e9 0 0 0)
Vtn_48 tank_src_n_48 0 sin({vdd} 0.4 4.8e9 0 0 180)
Rtp_48 tank_src_p_48 tank_p_48 100
Rtn_48 tank_src_n_48 tank_n_48 100
Ibias_48 vdd ibias_48 100u
Xhalf_48 tank_p_48 tank_n_48 ibias_48 half_p_48 half_n_48 vdd vss divide_by_2
Xpreamp_48 half_p_48 half_n_48 divclk_48 vdd vss cvs_preamp
Xprescaler_48 divclk_48 vss prescaled_48 vdd vss prescaler_45

* 4.9 GHz
Vtp_49 tank_src_p_49 0 sin({vdd} 0.4 4.9e9 0 0 0)
Vtn_49 tank_src_n_49 0 sin({vdd} 0.4 4.9e9 0 0 180)
Rtp_49 tank_src_p_49 tank_p_49 100
Rtn_49 tank_src_n_49 tank_n_49 100
Ibias_49 vdd ibias_49 100u
Xhalf_49 tank_p_49 tank_n_49 ibias_49 half_p_49 half_n_49 vdd vss divide_by_2
Xpreamp_49 half_p_49 half_n_49 divclk_49 vdd vss cvs_preamp
Xprescaler_49 divclk_49 vss prescaled_49 vdd vss prescaler_45

* 5.0 GHz
Vtp_50 tank_src_p_50 0 sin({vdd} 0.4 5.0e9 0 0 0)
Vtn_50 tank_src_n_50 0 sin({vdd} 0.4 5.0e9 0 0 180)
Rtp_50 tank_src_p_50 tank_p_50 100
Rtn_50 tank_src_n_50 tank_n_50 100
Ibias_50 vdd ibias_50 100u
Xhalf_50 tank_p_50 tank_n_50 ibias_50 half_p_50 half_n_50 vdd vss divide_by_2
Xpreamp_50 half_p_50 half_n_50 divclk_50 vdd vss cvs_preamp
Xprescaler_50 divclk_50 vss prescaled_50 vdd vss prescaler_45

* 5.1 GHz
Vtp_51 tank_src_p_51 0 sin({vdd} 0.4 5.1e9 0 0 0)
Vtn_51 tank_src_n_51 0 sin({vdd} 0.4 5.1e9 0 0 180)
Rtp_51 tank_src_p_51 tank_p_51 100
Rtn_51 tank_src_n_51 tank_n_51 100
Ibias_51 vdd ibias_51 100u
Xhalf_51 tank_p_51 tank_n_51 ibias_51 half_p_51 half_n_51 vdd vss divide_by_2
Xpreamp_51 half_p_51 half_n_51 divclk_51 vdd vss cvs_preamp
Xprescaler_51 divclk_51 vss prescaled_51 vdd vss prescaler_45

* 5.2 GHz
Vtp_52 tank_src_p_52 0 sin({vdd} 0.4 5.2e9 0 0 0)
Vtn_52 tank_src_n_52 0 sin({vdd} 0.4 5.2e9 0 0 180)
Rtp_52 tank_src_p_52 tank_p_52 100
Rtn_52 tank_src_n_52 tank_n_52 100
Ibias_52 vdd ibias_52 100u
Xhalf_52 tank_p_52 tank_n_52 ibias_52 half_p_52 half_n_52 vdd vss divide_by_2
Xpreamp_52 half_p_52 half_n_52 divclk_52 vdd vss cvs_preamp
Xprescaler_52 divclk_52 vss prescaled_52 vdd vss prescaler_45

* 5.3 GHz
Vtp_53 tank_src_p_53 0 sin({vdd} 0.4 5.3e9 0 0 0)
Vtn_53 tank_src_n_53 0 sin({vdd} 0.4 5.3e9 0 0 180)
Rtp_53 tank_src_p_53 tank_p_53 100
Rtn_53 tank_src_n_53 tank_n_53 100
Ibias_53 vdd ibias_53 100u
Xhalf_53 tank_p_53 tank_n_53 ibias_53 half_p_53 half_n_53 vdd vss divide_by_2
Xpreamp_53 half_p_53 half_n_53 divclk_53 vdd vss cvs_preamp
Xprescaler_53 divclk_53 vss prescaled_53 vdd vss prescaler_45

* 5.4 GHz
Vtp_54 tank_src_p_54 0 sin({vdd} 0.4 5.4e9 0 0 0)
Vtn_54 tank_src_n_54 0 sin({vdd} 0.4 5.4e9 0 0 180)
Rtp_54 tank_src_p_54 tank_p_54 100
Rtn_54 tank_src_n_54 tank_n_54 100
Ibias_54 vdd ibias_54 100u
Xhalf_54 tank_p_54 tank_n_54 ibias_54 half_p_54 half_n_54 vdd vss divide_by_2
Xpreamp_54 half_p_54 half_n_54 divclk_54 vdd vss cvs_preamp
Xprescaler_54 divclk_54 vss prescaled_54 vdd vss prescaler_45

* 3.5 GHz
Vtp_35 tank_src_p_35 0 sin({vdd} 0.4 3.5e9 0 0 0)
Vtn_35 tank_src_n_35 0 sin({vdd} 0.4 3.5e9 0 0 180)
Rtp_35 tank_src_p_35 tank_p_35 100
Rtn_35 tank_src_n_35 tank_n_35 100
Ibias_35 vdd ibias_35 100u
Xhalf_35 tank_p_35 tank_n_35 ibias_35 half_p_35 half_n_35 vdd vss divide_by_2
Xpreamp_35 half_p_35 half_n_35 divclk_35 vdd vss cvs_preamp
Xprescaler_35 divclk_35 vss prescaled_35 vdd vss prescaler_45

* master latches start unbalanced, since the simulation is noiseless
.ic v(xhalf_39.mp)={vdd} v(xhalf_39.mn)={vdd - 0.6}
.ic v(xhalf_40.mp)={vdd} v(xhalf_40.mn)={vdd - 0.6}
.ic v(xhalf_41.mp)={vdd} v(xhalf_41.mn)={vdd - 0.6}
.ic v(xhalf_42.mp)={vdd} v(xhalf_42.mn)={vdd - 0.6}
.ic v(xhalf_43.mp)={vdd} v(xhalf_43.mn)={vdd - 0.6}
.ic v(xhalf_44.mp)={vdd} v(xhalf_44.mn)={vdd - 0.6}
.ic v(xhalf_45.mp)={vdd} v(xhalf_45.mn)={vdd - 0.6}
.ic v(xhalf_46.mp)={vdd} v(xhalf_46.mn)={vdd - 0.6}
.ic v(xhalf_47.mp)={vdd} v(xhalf_47.mn)={vdd - 0.6}
.ic v(xhalf_48.mp)={vdd} v(xhalf_48.mn)={vdd - 0.6}
.ic v(xhalf_49.mp)={vdd} v(xhalf_49.mn)={vdd - 0.6}
.ic v(xhalf_50.mp)={vdd} v(xhalf_50.mn)={vdd - 0.6}
.ic v(xhalf_51.mp)={vdd} v(xhalf_51.mn)={vdd - 0.6}
.ic v(xhalf_52.mp)={vdd} v(xhalf_52.mn)={vdd - 0.6}
.ic v(xhalf_53.mp)={vdd} v(xhalf_53.mn)={vdd - 0.6}
.ic v(xhalf_54.mp)={vdd} v(xhalf_54.mn)={vdd - 0.6}
.ic v(xhalf_35.mp)={vdd} v(xhalf_35.mn)={vdd - 0.6}

.option method=trap

.control
set num_threads=1

* The prescalers have no operating point, so every copy starts from zero state with the supply
* already up. 10 ps is 18 steps a cycle at the top of the grid.
tran 10p 20n 0 10p uic

* A copy divides when every period of half_p - half_n after 4 ns lies within a quarter
* tank cycle of two tank cycles, and when no period is missing.
let tstart = 4n
let tstop = 20n
let fmax = 0
let failed = 0
foreach tag 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54
  let fin = $tag*1e8
  let y = v(half_p_$tag) - v(half_n_$tag)
  let npts = length(y)
  let tprev = -1
  let checked = 0
  let wrong = 0
  let i = 1
  while i lt npts
    if y[i] ge 0
      if y[i-1] lt 0
        let tc = time[i-1] - y[i-1]*(time[i] - time[i-1])/(y[i] - y[i-1])
        if tc gt tstart
          if tprev gt 0
            if abs((tc - tprev)*fin - 2) gt 0.25
              let wrong = wrong + 1
            end
            let checked = checked + 1
          end
          let tprev = tc
        end
      end
    end
    let i = i + 1
  end
  let least = floor((tstop - tstart)*fin/2) - 2
  if checked lt least
    let wrong = wrong + least - checked
  end
  echo copy at $&fin Hz: $&checked periods checked, $&wrong wrong
  if wrong gt 0
    let failed = 1
  end
  if failed eq 0
    let fmax = fin/1e9
  end
end
echo fmax_ghz = $&fmax

* single-ended output swing at 3.5 GHz, peak to peak after 10 ns
meas tran swing_high max v(half_p_35) from=10n to=20n
meas tran swing_low min v(half_p_35) from=10n to=20n
let swing = 1000*(swing_high - swing_low)
echo swing_3g5_mv = $&swing

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line has no %, *, square brackets, braces or >, which ngspice
* rewrites in a shell command.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
