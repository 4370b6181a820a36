Kentri divide-by-2 speed bench: one copy on tanks of 3.9 to 5.4 GHz in 0.1 GHz steps, one run a frequency, and one at 3.5 GHz for the swing

.include ../../circuits/divide_by_2.sp
.include ../../circuits/cvs_preamp.sp
.include ../../circuits/prescaler_45.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* The copy sees the VCO's 0.4 V on each side around vdd through 100 ohm, takes its bias from an
* ideal 100 uA, and drives a preamplifier that clocks a prescaler held at divide by 4. Each tank
* frequency gets a run of its own, because copies at other frequencies in one run would cut the
* time step at their own edges too.
.param fin=3.9e9
Vtp tank_src_p 0 sin({vdd} 0.4 {fin} 0 0 0)
Vtn tank_src_n 0 sin({vdd} 0.4 {fin} 0 0 180)
Rtp tank_src_p tank_p 100
Rtn tank_src_n tank_n 100
Ibias vdd ibias 100u
Xhalf tank_p tank_n ibias half_p half_n vdd vss divide_by_2
Xpreamp half_p half_n divclk vdd vss cvs_preamp
Xprescaler divclk vss prescaled vdd vss prescaler_45

* the master latch starts unbalanced, since the simulation is noiseless
.ic v(xhalf.mp)={vdd} v(xhalf.mn)={vdd - 0.6}

.option method=trap

.control
set num_threads=1
* The prescaler has no operating point, so every run starts from zero state with the supply
* already up. 10 ps is 18 steps a cycle at the top of the grid.
* A copy divides when every period of half_p - half_n after 4 ns lies within a quarter
* tank cycle of two tank cycles, and when no period is missing.
let tstart = 4n
let tstop = 20n
let fmax = 0
let failed = 0
foreach tag 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54
  let fin = $tag*1e8
  alterparam fin = $&fin
  reset
  tran 10p 20n 0 10p uic
  let y = v(half_p) - v(half_n)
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
alterparam fin = 3.5e9
reset
tran 10p 20n 0 10p uic
meas tran swing_high max v(half_p) from=10n to=20n
meas tran swing_low min v(half_p) from=10n to=20n
let swing = 1000*(swing_high - swing_low)
echo swing_3g5_mv = $&swing

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line has no %, *, square brackets, braces or >, which ngspice
* rewrites in a shell command.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
