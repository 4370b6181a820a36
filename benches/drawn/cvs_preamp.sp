Kentri drawn preamplifier bench: output duty cycle at 2.1 GHz from the weakest divide-by-2 swing

.include ../../circuits/prescaler_45.sp

* The divide-by-2 keeps its swing above 0.5 V with ss transistors and bcs resistors (0.58 V at 3.5 GHz
* in the chain fed from the bias block), so the drive sits at 0.5 V.
.param swing=0.5 fclock=2.1e9 period={1/fclock} edge=100p

Vdd vdd 0 {vdd}
Vss vss 0 0

* CML drive as the divide-by-2 gives it: high at vdd, low at vdd - swing, through its 1 kohm load
Vsource_p source_p 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {period/2-edge} {period})
Vsource_n source_n 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {period/2-edge} {period})
Rload_p source_p inp 1k
Rload_n source_n inn 1k

Xdut inp inn clk vdd vss cvs_preamp

* the prescaler's clock input as the load, dividing by 4
Xprescaler clk vss divided vdd vss prescaler_45
Cdivided divided vss 5f

* output less vdd/2, for the crossings
Ecross crossing 0 clk 0 1
Vhalf crossing centred {vdd/2}

.control
tran 1p 10n 0 2p

* settle for ten periods, then take eight
let start = 10 / 2.1e9
let stop = 18 / 2.1e9
meas tran supply avg v(vdd) from=$&start to=$&stop
meas tran top max v(clk) from=$&start to=$&stop
meas tran bottom min v(clk) from=$&start to=$&stop

* a duty of 0 fails the row when the output misses either rail by more than 10%
let duty_pct = 0
if (top ge 0.9 * supply) & (bottom le 0.1 * supply)
  meas tran rise0 when v(centred)=0 rise=1 td=$&start
  let rising = rise0
  let high = 0
  let total = 0
  repeat 8
    meas tran falling when v(centred)=0 fall=1 td=$&rising
    meas tran next when v(centred)=0 rise=1 td=$&falling
    let high = high + falling - rising
    let total = total + next - rising
    let rising = next
  end
  let duty_pct = 100 * high / total
end
print duty_pct

* CPU time of this ngspice run
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
