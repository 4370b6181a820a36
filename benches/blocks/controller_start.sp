Controller start: bias, detector, pump and controller from power-up, then fb 450 ps late every cycle
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/charge_pump.sp
.include ../../circuits/bandwidth_control.sp

* supply and enable ramp from 0, and every node starts from 0 since the sources all start at 0
Vdd vdd 0 pwl(0 0 20n {vdd})
Ven en_src 0 pwl(0 0 20n {vdd})
Ren en_src en 1k
Rlo lo 0 1k

* The detector sees nothing until 350 ns, when the bias and the pinned V_B have settled at every
* corner, and then fb lags ref by 450 ps every cycle. The real detector makes UP and DN, because the
* phase error that delta-theta ignores depends on the detector's edges as much as on the controller.
Vref refr 0 pulse(0 {vdd} 350n 50p 50p 3.95n 8n)
Vfb fbr 0 pulse(0 {vdd} 350.45n 50p 50p 3.95n 8n)

* pinned start, as in the lock bench: fallback holds V_B on vfloor until 1 ns before the first edge,
* standing in for the bias and cal waits in which V_B reaches its floor through R_BW
Vfbk fbkr 0 pwl(0 0 20n {vdd} 349n {vdd} 349.05n 0)
Rfbk fbkr fallback 1k
Rref0 refr ref0 50
Rfb0 fbr fb0 50
Xbias0 en ivco0 idiv0 ibuf0 ipump0 vmid0 vfloor0 vdd 0 bias
XNV0 ivco0 ivco0 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND0 idiv0 idiv0 0 0 sg13_lv_nmos w=5u l=0.5u
XNB0 ibuf0 ibuf0 0 0 sg13_lv_nmos w=5u l=0.5u
Xpfd0 ref0 fb0 up0 upb0 dn0 dnb0 vdd 0 pfd
Xcp0 up0 upb0 dn0 dnb0 vb0 ipump0 lo vmid0 out0 vdd 0 charge_pump
Vout0 out0 0 0.57
Xbwc0 up0 dn0 fallback vfloor0 vb0 wide0 vdd 0 bandwidth_control
XCU0 up0 0 cparasitic c=5f
XCD0 dn0 0 cparasitic c=5f
XCUB0 upb0 0 cparasitic c=5f
XCDB0 dnb0 0 cparasitic c=5f

* free start: fallback low from power-up, so V_B starts from 0 V, below its floor
Rref1 refr ref1 50
Rfb1 fbr fb1 50
Xbias1 en ivco1 idiv1 ibuf1 ipump1 vmid1 vfloor1 vdd 0 bias
XNV1 ivco1 ivco1 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND1 idiv1 idiv1 0 0 sg13_lv_nmos w=5u l=0.5u
XNB1 ibuf1 ibuf1 0 0 sg13_lv_nmos w=5u l=0.5u
Xpfd1 ref1 fb1 up1 upb1 dn1 dnb1 vdd 0 pfd
Xcp1 up1 upb1 dn1 dnb1 vb1 ipump1 lo vmid1 out1 vdd 0 charge_pump
Vout1 out1 0 0.57
Xbwc1 up1 dn1 lo vfloor1 vb1 wide1 vdd 0 bandwidth_control
XCU1 up1 0 cparasitic c=5f
XCD1 dn1 0 cparasitic c=5f
XCUB1 upb1 0 cparasitic c=5f
XCDB1 dnb1 0 cparasitic c=5f

* DC clamp: a controller with its error held on and V_B swept, unpowered during the transient
Vdcs vddc 0 0
Rdcs vddc hidc 1k
Rdcl lodc 0 1k
Xbias2 vddc ivco2 idiv2 ibuf2 ipump2 vmid2 vfloor2 vddc 0 bias
XNV2 ivco2 ivco2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND2 idiv2 idiv2 0 0 sg13_lv_nmos w=5u l=0.5u
XNB2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=5u l=0.5u
XNP2 ipump2 ipump2 0 0 sg13_lv_nmos w=3u l=2u ng=3
Vvbs vbs 0 0
Vsense vbs vb2 0
Xbwc2 hidc lodc lodc vfloor2 vb2 wide2 vddc 0 bandwidth_control

.control
set num_threads=1
tran 10p 750n 0 100p

* The clamp reached under that error is V_B's mean over its last four cycles. V_B must have stopped
* there and within 30 mV of the DC clamp, or a stall or a slow rise would read as an early arrival.
meas tran vsup find v(vdd) at=100n
meas tran floor0 avg v(vfloor0) from=718n to=750n
meas tran clamp0 avg v(vb0) from=718n to=750n
meas tran before0 avg v(vb0) from=618n to=650n
meas tran clamp1 avg v(vb1) from=718n to=750n
meas tran first when v(ref0)=0.5 rise=1
meas tran vbstart find v(vb0) at=349n
meas tran vbfree find v(vb1) at=349n
meas tran wide0 find v(wide0) at=750n
let start_mv = (vbstart - floor0)*1e3
let drift_mv = (clamp0 - before0)*1e3
let free_gap_mv = (clamp0 - clamp1)*1e3
echo "clamp_v = $&clamp0"
echo "clamp_drift_mv = $&drift_mv"
echo "floor_v = $&floor0"
echo "start_above_floor_mv = $&start_mv"
echo "free_start_vb_v = $&vbfree"
echo "free_clamp_gap_mv = $&free_gap_mv"
echo "wide_at_end_v = $&wide0"

* the DC clamp, where the held error's charge current into V_B has fallen to half its largest value
alter vdcs = $&vsup
dc vvbs 0.15 0.75 0.002
let charge = -i(vsense)
meas dc peak max charge
let half = peak/2
meas dc clampdc when charge=half fall=1
let gap_mv = (clampdc - tran1.clamp0)*1e3
echo "clamp_dc_v = $&clampdc"
echo "clamp_gap_mv = $&gap_mv"

setplot tran1
if abs(drift_mv) < 2 and abs(dc1.gap_mv) < 30
  let target = clamp0 - 10m
  meas tran reach when v(vb0)=target rise=1 td=349n
  let reach_ns = (reach - first)*1e9
  echo "clamp_reach_ns = $&reach_ns"
else
  echo "V_B settles at $&clamp0 V, $&dc1.gap_mv mV below the DC clamp and moving $&drift_mv mV in 100 ns"
end

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line avoids %, [ and > because ngspice rewrites them here.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
