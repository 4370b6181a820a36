Kentri drawn prescaler bench: division by 4 and by 5 over a grid of clock frequencies

.include ../../circuits/modulus_counter.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* One copy: an ideal clock with 40 ps edges, a kit inverter of about the preamplifier's
* output stage, the prescaler with its mode held, and the modulus counter as its load
* (its own clock input, sel held low, its mode output left open).
.subckt copy level divided vdd vss freq=2e9
Vsource source 0 pulse(0 {vdd} 0 40p 40p {0.5/freq-40p} {1/freq})
Xdriver clk source vdd vss sg13g2_inv_4
Xdut clk level divided vdd vss prescaler_45
Xcounter divided vss vss vss counted_mode fb vdd vss modulus_counter
.ends copy

* One run a clock frequency of the grid, 1.9 to 2.8 GHz in 0.1 GHz steps, with a copy dividing
* by 4 (mode low) and one by 5. Each run steps on its own clock's edges only, where copies at ten
* frequencies in one run would all step on the edges of every clock.
.param freq=1.9e9
Xd4 vss d4 vdd vss copy freq={freq}
Xd5 vdd d5 vdd vss copy freq={freq}

.control
set wr_singlescale
set wr_vecnames
foreach megahertz 1900 2000 2100 2200 2300 2400 2500 2600 2700 2800
  let frequency = $megahertz*1e6
  alterparam freq = $&frequency
  reset
  tran 1p 18n 0 5p
  * outputs for the period check that follows the runs
  wrdata divided_{$megahertz}.txt v(vdd) v(d4) v(d5)
end

* CPU time of this ngspice run
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
