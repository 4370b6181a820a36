Phase-frequency detector: UP and DN widths for ref leading fb by 0, 20, 100 ps and 1 ns
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/charge_pump.sp
.include ../../circuits/bandwidth_control.sp
.include ../../circuits/loop_filter.sp

* supply, clocks at 125 MHz with 50 ps edges through 50 Ohm
Vdd vdd 0 {vdd}
Vhi hir 0 {vdd}
Rhi hir hi 1k
Rlo lo 0 1k
Vref refr 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rref refr ref 50
Vfb fbr 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
Rfb fbr fb 50

* detector loaded by the pump and the controller
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xbias hi ivco idiv ibuf ipump vmid vfloor vdd 0 bias
XNV ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND idiv idiv 0 0 sg13_lv_nmos w=5u l=0.5u
XNB ibuf ibuf 0 0 sg13_lv_nmos w=5u l=0.5u
Xcp up upb dn dnb vfloor ipump lo vmid ctrl vdd 0 charge_pump
Xfilt ctrl wide vdd 0 loop_filter
Xbwc up dn hi vfloor vb wide vdd 0 bandwidth_control

.ic v(ctrl)=0.57 v(xfilt.top)=0.57 v(xfilt.mid)=0.57 v(xpfd.yup)=1.1 v(xpfd.ydn)=1.1

.control
set num_threads=1
op
let vs = v(vdd)
set vsup = "$&vs"
foreach lead 0 20 100 1000
 let td = 1e-9 + $lead*1e-12
 set tdel = "$&td"
 alter @vfb[pulse] = [ 0 $vsup $tdel 50p 50p 3.95n 8n ]
 tran 10p 42n
 meas tran uprise when v(up)=0.6 rise=1 td=24.5n
 meas tran upfall when v(up)=0.6 fall=1 td=24.5n
 meas tran dnrise when v(dn)=0.6 rise=1 td=24.5n
 meas tran dnfall when v(dn)=0.6 fall=1 td=24.5n
 let upw = (upfall - uprise)*1e12
 let dnw = (dnfall - dnrise)*1e12
 let diff = upw - dnw
 echo "pfd_up_ps_lead$lead = $&upw"
 echo "pfd_dn_ps_lead$lead = $&dnw"
 echo "pfd_diff_ps_lead$lead = $&diff"
end
.endc
.end
