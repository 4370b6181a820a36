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

* grid: 1.9 to 2.8 GHz in 0.1 GHz steps, once dividing by 4 (mode low) and once by 5
Xd4_1900 vss d4_1900 vdd vss copy freq=1.9e9
Xd4_2000 vss d4_2000 vdd vss copy freq=2.0e9
Xd4_2100 vss d4_2100 vdd vss copy freq=2.1e9
Xd4_2200 vss d4_2200 vdd vss copy freq=2.2e9
Xd4_2300 vss d4_2300 vdd vss copy freq=2.3e9
Xd4_2400 vss d4_2400 vdd vss copy freq=2.4e9
Xd4_2500 vss d4_2500 vdd vss copy freq=2.5e9
Xd4_2600 vss d4_2600 vdd vss copy freq=2.6e9
Xd4_2700 vss d4_2700 vdd vss copy freq=2.7e9
Xd4_2800 vss d4_2800 vdd vss copy freq=2.8e9
Xd5_1900 vdd d5_1900 vdd vss copy freq=1.9e9
Xd5_2000 vdd d5_2000 vdd vss copy freq=2.0e9
Xd5_2100 vdd d5_2100 vdd vss copy freq=2.1e9
Xd5_2200 vdd d5_2200 vdd vss copy freq=2.2e9
Xd5_2300 vdd d5_2300 vdd vss copy freq=2.3e9
Xd5_2400 vdd d5_2400 vdd vss copy freq=2.4e9
Xd5_2500 vdd d5_2500 vdd vss copy freq=2.5e9
Xd5_2600 vdd d5_2600 vdd vss copy freq=2.6e9
Xd5_2700 vdd d5_2700 vdd vss copy freq=2.7e9
Xd5_2800 vdd d5_2800 vdd vss copy freq=2.8e9

.control
tran 1p 18n 0 5p

* outputs for the period check that follows the run
set wr_singlescale
set wr_vecnames
wrdata divided.txt v(vdd) v(d4_1900) v(d4_2000) v(d4_2100) v(d4_2200) v(d4_2300) v(d4_2400) v(d4_2500) v(d4_2600) v(d4_2700) v(d4_2800) v(d5_1900) v(d5_2000) v(d5_2100) v(d5_2200) v(d5_2300) v(d5_2400) v(d5_2500) v(d5_2600) v(d5_2700) v(d5_2800)

* CPU time of this ngspice run
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
