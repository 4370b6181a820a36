Charge pump: UP and DN currents over the window at the floor and the clamp, static offset in lock
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/charge_pump.sp
.include ../../circuits/bandwidth_control.sp
.include ../../circuits/loop_filter.sp

* supply and logic levels through a source impedance, one switch state every 200 ns from 4 us
Vdd vdd 0 {vdd}
Vhi hir 0 {vdd}
Rhi hir hi 1k
Rlo lo 0 1k
Vup upr 0 pwl(0 0 4.000u 0 4.001u {vdd} 4.200u {vdd} 4.201u 0 4.400u 0 4.401u {vdd} 4.600u {vdd} 4.601u 0 4.800u 0 4.801u {vdd} 5.000u {vdd} 5.001u 0)
Rup upr up 100
Vupb upbr 0 pwl(0 {vdd} 4.000u {vdd} 4.001u 0 4.200u 0 4.201u {vdd} 4.400u {vdd} 4.401u 0 4.600u 0 4.601u {vdd} 4.800u {vdd} 4.801u 0 5.000u 0 5.001u {vdd})
Rupb upbr upb 100
Vdn dnr 0 pwl(0 0 4.200u 0 4.201u {vdd} 4.400u {vdd} 4.401u 0 4.600u 0 4.601u {vdd} 4.800u {vdd} 4.801u 0 5.000u 0 5.001u {vdd} 5.200u {vdd} 5.201u 0)
Rdn dnr dn 100
Vdnb dnbr 0 pwl(0 {vdd} 4.200u {vdd} 4.201u 0 4.400u 0 4.401u {vdd} 4.600u {vdd} 4.601u 0 4.800u 0 4.801u {vdd} 5.000u {vdd} 5.001u 0 5.200u 0 5.201u {vdd})
Rdnb dnbr dnb 100
Vout outr 0 pwl(0 0.30 4.400u 0.30 4.401u 0.57 4.800u 0.57 4.801u 0.84 5.200u 0.84 5.201u 0.30)

* bias, three pumps share ibias through a splitter of bias's own mirrors
Xbias hi ivco idiv ibuf ipump vmid vfloor vdd 0 bias
XNV ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND idiv idiv 0 0 sg13_lv_nmos w=5u l=0.5u
XNB ibuf ibuf 0 0 sg13_lv_nmos w=5u l=0.5u
Xbias2 hi ivco2 idiv2 ibuf2 ipump2 vmid2 vfloor2 vdd 0 bias
XNV2 ivco2 ivco2 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND2 idiv2 idiv2 0 0 sg13_lv_nmos w=5u l=0.5u
XNB2 ibuf2 ibuf2 0 0 sg13_lv_nmos w=5u l=0.5u
Xbias3 hi ivco3 idiv3 ibuf3 ipump3 vmid3 vfloor3 vdd 0 bias
XNV3 ivco3 ivco3 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND3 idiv3 idiv3 0 0 sg13_lv_nmos w=5u l=0.5u
XNB3 ibuf3 ibuf3 0 0 sg13_lv_nmos w=5u l=0.5u

* controller held at a large error so vb sits at its clamp
Vupc upcr 0 {vdd}
Rupc upcr upc 100
Xbwc upc lo lo vfloor2 vbclamp wide vdd 0 bandwidth_control

* the clamp's relaxation ripple is averaged for the static sweep
Rsteady vbclamp vbsteady 5k
Csteady vbsteady 0 100p

* pump at the floor and at the clamp, out held by a source, each on its own supply for its power
Vddf vddf 0 {vdd}
Xfloor up upb dn dnb vfloor ipump lo vmid outf vddf 0 charge_pump
Vof outf outr 0
Vddc vddc 0 {vdd}
Xclamp up upb dn dnb vbsteady ipump2 lo vmid2 outc vddc 0 charge_pump
Voc outc outr 0

* pump in cal, loaded by the filter
Xcal up upb dn dnb vfloor3 ipump3 hi vmid3 ctrl vdd 0 charge_pump
Xfilt ctrl lo vdd 0 loop_filter

* 125 MHz ref and fb from 4004 ns through 50 Ohm with 50 ps edges, fb skewed by -40, -20, 0, 20, 40 ps, 3 cycles a skew
Vref refr 0 pwl(0.000n 0 4004.000n 0 4004.050n {vdd} 4008.000n {vdd} 4008.050n 0 4012.000n 0 4012.050n {vdd} 4016.000n {vdd}
+ 4016.050n 0 4020.000n 0 4020.050n {vdd} 4024.000n {vdd} 4024.050n 0 4028.000n 0 4028.050n {vdd} 4032.000n {vdd}
+ 4032.050n 0 4036.000n 0 4036.050n {vdd} 4040.000n {vdd} 4040.050n 0 4044.000n 0 4044.050n {vdd} 4048.000n {vdd}
+ 4048.050n 0 4052.000n 0 4052.050n {vdd} 4056.000n {vdd} 4056.050n 0 4060.000n 0 4060.050n {vdd} 4064.000n {vdd}
+ 4064.050n 0 4068.000n 0 4068.050n {vdd} 4072.000n {vdd} 4072.050n 0 4076.000n 0 4076.050n {vdd} 4080.000n {vdd}
+ 4080.050n 0 4084.000n 0 4084.050n {vdd} 4088.000n {vdd} 4088.050n 0 4092.000n 0 4092.050n {vdd} 4096.000n {vdd}
+ 4096.050n 0 4100.000n 0 4100.050n {vdd} 4104.000n {vdd} 4104.050n 0 4108.000n 0 4108.050n {vdd} 4112.000n {vdd}
+ 4112.050n 0 4116.000n 0 4116.050n {vdd} 4120.000n {vdd} 4120.050n 0 4124.000n 0 4124.050n {vdd} 4128.000n {vdd}
+ 4128.050n 0 4132.000n 0 4132.050n {vdd} 4136.000n {vdd} 4136.050n 0)
Rref refr ref 50
Vfb fbr 0 pwl(0.000n 0 4003.960n 0 4004.010n {vdd} 4007.960n {vdd} 4008.010n 0 4011.960n 0 4012.010n {vdd} 4015.960n {vdd}
+ 4016.010n 0 4019.960n 0 4020.010n {vdd} 4023.960n {vdd} 4024.010n 0 4027.960n 0 4028.010n {vdd} 4031.960n {vdd}
+ 4032.010n 0 4035.960n 0 4036.010n {vdd} 4039.960n {vdd} 4040.010n 0 4043.980n 0 4044.030n {vdd} 4047.980n {vdd}
+ 4048.030n 0 4051.980n 0 4052.030n {vdd} 4055.980n {vdd} 4056.030n 0 4059.980n 0 4060.030n {vdd} 4063.980n {vdd}
+ 4064.030n 0 4068.000n 0 4068.050n {vdd} 4072.000n {vdd} 4072.050n 0 4076.000n 0 4076.050n {vdd} 4080.000n {vdd}
+ 4080.050n 0 4084.000n 0 4084.050n {vdd} 4088.000n {vdd} 4088.050n 0 4092.020n 0 4092.070n {vdd} 4096.020n {vdd}
+ 4096.070n 0 4100.020n 0 4100.070n {vdd} 4104.020n {vdd} 4104.070n 0 4108.020n 0 4108.070n {vdd} 4112.020n {vdd}
+ 4112.070n 0 4116.040n 0 4116.090n {vdd} 4120.040n {vdd} 4120.090n 0 4124.040n 0 4124.090n {vdd} 4128.040n {vdd}
+ 4128.090n 0 4132.040n 0 4132.090n {vdd} 4136.040n {vdd} 4136.090n 0)
Rfb fbr fb 50

* detector, pump and controller in fallback, out held by a source at three levels
Xbias4 hi ivco4 idiv4 ibuf4 ipump4 vmid4 vfloor4 vdd 0 bias
XNV4 ivco4 ivco4 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND4 idiv4 idiv4 0 0 sg13_lv_nmos w=5u l=0.5u
XNB4 ibuf4 ibuf4 0 0 sg13_lv_nmos w=5u l=0.5u
Xpfd030 ref fb up030 upb030 dn030 dnb030 vdd 0 pfd
Xbw030 up030 dn030 hi vfloor4 vb030 wide030 vdd 0 bandwidth_control
Xcp030 up030 upb030 dn030 dnb030 vb030 ipump4 lo vmid4 out030 vdd 0 charge_pump
Vo030 out030 0 0.30
Xpfd057 ref fb up057 upb057 dn057 dnb057 vdd 0 pfd
Xbw057 up057 dn057 hi vfloor4 vb057 wide057 vdd 0 bandwidth_control
Xcp057 up057 upb057 dn057 dnb057 vb057 ipump4 lo vmid4 out057 vdd 0 charge_pump
Vo057 out057 0 0.57
Xpfd084 ref fb up084 upb084 dn084 dnb084 vdd 0 pfd
Xbw084 up084 dn084 hi vfloor4 vb084 wide084 vdd 0 bandwidth_control
Xcp084 up084 upb084 dn084 dnb084 vb084 ipump4 lo vmid4 out084 vdd 0 charge_pump
Vo084 out084 0 0.84

* the same at vmid with out on the loop filter and the VCO gate load
Xbias5 hi ivco5 idiv5 ibuf5 ipump5 vmid5 vfloor5 vdd 0 bias
XNV5 ivco5 ivco5 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
XND5 idiv5 idiv5 0 0 sg13_lv_nmos w=5u l=0.5u
XNB5 ibuf5 ibuf5 0 0 sg13_lv_nmos w=5u l=0.5u
Xpfdf ref fb upf upbf dnf dnbf vdd 0 pfd
Xbwf upf dnf hi vfloor5 vbf widef vdd 0 bandwidth_control
Xcpf upf upbf dnf dnbf vbf ipump5 lo vmid5 ctrlf vdd 0 charge_pump
Xfiltf ctrlf widef vdd 0 loop_filter
XCV ctrlf 0 cap_cmim w=10u l=10u
.ic v(ctrlf)=0.57 v(xfiltf.top)=0.57 v(xfiltf.mid)=0.57

* tighter step control, since the offset is a small difference of large charges
.option trtol=1 reltol=1e-4

.control
set num_threads=1
tran 10p 5.2u 0 1n
meas tran vbc avg v(vbsteady) from=3.8u to=4u
meas tran vbf avg v(vfloor2) from=3.8u to=4u
meas tran wid find v(wide) at=3.900u
echo "cp_vfloor = $&vbf"
echo "cp_vclamp = $&vbc"
echo "cp_wide_at_clamp = $&wid"
meas tran vctl find v(ctrl) at=3.900u
meas tran vmd find v(vmid3) at=3.900u
let dcal = (vctl - vmd)*1e3
echo "cp_cal_offset_mv = $&dcal"
meas tran iuf030 avg i(vof) from=4.140u to=4.195u
meas tran idf030 avg i(vof) from=4.340u to=4.395u
meas tran iuf057 avg i(vof) from=4.540u to=4.595u
meas tran idf057 avg i(vof) from=4.740u to=4.795u
meas tran iuf084 avg i(vof) from=4.940u to=4.995u
meas tran idf084 avg i(vof) from=5.140u to=5.195u
meas tran iuc030 avg i(voc) from=4.140u to=4.195u
meas tran idc030 avg i(voc) from=4.340u to=4.395u
meas tran iuc057 avg i(voc) from=4.540u to=4.595u
meas tran idc057 avg i(voc) from=4.740u to=4.795u
meas tran iuc084 avg i(voc) from=4.940u to=4.995u
meas tran idc084 avg i(voc) from=5.140u to=5.195u
meas tran ileak avg i(vof) from=3.800u to=3.990u
let a1 = iuf030*1e6
let a2 = -idf030*1e6
let a3 = iuf057*1e6
let a4 = -idf057*1e6
let a5 = iuf084*1e6
let a6 = -idf084*1e6
let b1 = iuc030*1e6
let b2 = -idc030*1e6
let b3 = iuc057*1e6
let b4 = -idc057*1e6
let b5 = iuc084*1e6
let b6 = -idc084*1e6
echo "cp_up_floor_030_ua = $&a1"
echo "cp_dn_floor_030_ua = $&a2"
echo "cp_up_floor_057_ua = $&a3"
echo "cp_dn_floor_057_ua = $&a4"
echo "cp_up_floor_084_ua = $&a5"
echo "cp_dn_floor_084_ua = $&a6"
echo "cp_up_clamp_030_ua = $&b1"
echo "cp_dn_clamp_030_ua = $&b2"
echo "cp_up_clamp_057_ua = $&b3"
echo "cp_dn_clamp_057_ua = $&b4"
echo "cp_up_clamp_084_ua = $&b5"
echo "cp_dn_clamp_084_ua = $&b6"
let m1 = 200*abs(a1-a2)/(a1+a2)
let m2 = 200*abs(a3-a4)/(a3+a4)
let m3 = 200*abs(a5-a6)/(a5+a6)
let m4 = 200*abs(b1-b2)/(b1+b2)
let m5 = 200*abs(b3-b4)/(b3+b4)
let m6 = 200*abs(b5-b6)/(b5+b6)
let mf = m1
if m2 > mf
  let mf = m2
end
if m3 > mf
  let mf = m3
end
let mc = m4
if m5 > mc
  let mc = m5
end
if m6 > mc
  let mc = m6
end
echo "cp_mismatch_floor_pct = $&mf"
echo "cp_mismatch_clamp_pct = $&mc"
let mm = mf
if mc > mm
  let mm = mc
end
echo "mismatch_pct = $&mm"
let r = b3/a3
echo "cp_clamp_ratio = $&r"
let lk = ileak*1e9
echo "cp_off_leak_na = $&lk"
meas tran pif avg i(vddf) from=3.800u to=3.990u
meas tran pic avg i(vddc) from=3.800u to=3.990u
meas tran vsup find v(vdd) at=3.9u
let pwf = -pif*vsup*1e6
let pwc = -pic*vsup*1e6
echo "cp_power_floor_uw = $&pwf"
echo "cp_power_clamp_uw = $&pwc"
* net charge into out over the last cycle of each skew, and the skew where a straight-line fit crosses zero
meas tran q030_0 integ i(vo030) from=4034.0000n to=4042.0000n
meas tran wu030_0 trig v(up030) val=0.6 td=4035.0000n rise=1 targ v(up030) val=0.6 td=4035.0000n fall=1
meas tran wd030_0 trig v(dn030) val=0.6 td=4035.0000n rise=1 targ v(dn030) val=0.6 td=4035.0000n fall=1
meas tran q030_1 integ i(vo030) from=4058.0000n to=4066.0000n
meas tran wu030_1 trig v(up030) val=0.6 td=4059.0000n rise=1 targ v(up030) val=0.6 td=4059.0000n fall=1
meas tran wd030_1 trig v(dn030) val=0.6 td=4059.0000n rise=1 targ v(dn030) val=0.6 td=4059.0000n fall=1
meas tran q030_2 integ i(vo030) from=4082.0000n to=4090.0000n
meas tran wu030_2 trig v(up030) val=0.6 td=4083.0000n rise=1 targ v(up030) val=0.6 td=4083.0000n fall=1
meas tran wd030_2 trig v(dn030) val=0.6 td=4083.0000n rise=1 targ v(dn030) val=0.6 td=4083.0000n fall=1
meas tran q030_3 integ i(vo030) from=4106.0000n to=4114.0000n
meas tran wu030_3 trig v(up030) val=0.6 td=4107.0000n rise=1 targ v(up030) val=0.6 td=4107.0000n fall=1
meas tran wd030_3 trig v(dn030) val=0.6 td=4107.0000n rise=1 targ v(dn030) val=0.6 td=4107.0000n fall=1
meas tran q030_4 integ i(vo030) from=4130.0000n to=4138.0000n
meas tran wu030_4 trig v(up030) val=0.6 td=4131.0000n rise=1 targ v(up030) val=0.6 td=4131.0000n fall=1
meas tran wd030_4 trig v(dn030) val=0.6 td=4131.0000n rise=1 targ v(dn030) val=0.6 td=4131.0000n fall=1
let qm030 = (q030_0+q030_1+q030_2+q030_3+q030_4)/5
let slope030 = ((-40)*q030_0+(-20)*q030_1+(0)*q030_2+(20)*q030_3+(40)*q030_4)/4000
let off030 = -qm030/slope030
let dif030 = ((wu030_0-wd030_0)+(wu030_1-wd030_1)+(wu030_2-wd030_2)+(wu030_3-wd030_3)+(wu030_4-wd030_4))/5
let dslope030 = ((-40)*(wu030_0-wd030_0)+(-20)*(wu030_1-wd030_1)+(0)*(wu030_2-wd030_2)+(20)*(wu030_3-wd030_3)+(40)*(wu030_4-wd030_4))/4000
let lockdif030 = (dif030 + dslope030*off030)*1e12
let ua030 = slope030*1e18
echo "offset_030_ps = $&off030"
echo "updn_difference_030_ps = $&lockdif030"
echo "offset_slope_030_ua = $&ua030"
meas tran q057_0 integ i(vo057) from=4034.0000n to=4042.0000n
meas tran wu057_0 trig v(up057) val=0.6 td=4035.0000n rise=1 targ v(up057) val=0.6 td=4035.0000n fall=1
meas tran wd057_0 trig v(dn057) val=0.6 td=4035.0000n rise=1 targ v(dn057) val=0.6 td=4035.0000n fall=1
meas tran q057_1 integ i(vo057) from=4058.0000n to=4066.0000n
meas tran wu057_1 trig v(up057) val=0.6 td=4059.0000n rise=1 targ v(up057) val=0.6 td=4059.0000n fall=1
meas tran wd057_1 trig v(dn057) val=0.6 td=4059.0000n rise=1 targ v(dn057) val=0.6 td=4059.0000n fall=1
meas tran q057_2 integ i(vo057) from=4082.0000n to=4090.0000n
meas tran wu057_2 trig v(up057) val=0.6 td=4083.0000n rise=1 targ v(up057) val=0.6 td=4083.0000n fall=1
meas tran wd057_2 trig v(dn057) val=0.6 td=4083.0000n rise=1 targ v(dn057) val=0.6 td=4083.0000n fall=1
meas tran q057_3 integ i(vo057) from=4106.0000n to=4114.0000n
meas tran wu057_3 trig v(up057) val=0.6 td=4107.0000n rise=1 targ v(up057) val=0.6 td=4107.0000n fall=1
meas tran wd057_3 trig v(dn057) val=0.6 td=4107.0000n rise=1 targ v(dn057) val=0.6 td=4107.0000n fall=1
meas tran q057_4 integ i(vo057) from=4130.0000n to=4138.0000n
meas tran wu057_4 trig v(up057) val=0.6 td=4131.0000n rise=1 targ v(up057) val=0.6 td=4131.0000n fall=1
meas tran wd057_4 trig v(dn057) val=0.6 td=4131.0000n rise=1 targ v(dn057) val=0.6 td=4131.0000n fall=1
let qm057 = (q057_0+q057_1+q057_2+q057_3+q057_4)/5
let slope057 = ((-40)*q057_0+(-20)*q057_1+(0)*q057_2+(20)*q057_3+(40)*q057_4)/4000
let off057 = -qm057/slope057
let dif057 = ((wu057_0-wd057_0)+(wu057_1-wd057_1)+(wu057_2-wd057_2)+(wu057_3-wd057_3)+(wu057_4-wd057_4))/5
let dslope057 = ((-40)*(wu057_0-wd057_0)+(-20)*(wu057_1-wd057_1)+(0)*(wu057_2-wd057_2)+(20)*(wu057_3-wd057_3)+(40)*(wu057_4-wd057_4))/4000
let lockdif057 = (dif057 + dslope057*off057)*1e12
let ua057 = slope057*1e18
echo "offset_057_ps = $&off057"
echo "updn_difference_057_ps = $&lockdif057"
echo "offset_slope_057_ua = $&ua057"
meas tran q084_0 integ i(vo084) from=4034.0000n to=4042.0000n
meas tran wu084_0 trig v(up084) val=0.6 td=4035.0000n rise=1 targ v(up084) val=0.6 td=4035.0000n fall=1
meas tran wd084_0 trig v(dn084) val=0.6 td=4035.0000n rise=1 targ v(dn084) val=0.6 td=4035.0000n fall=1
meas tran q084_1 integ i(vo084) from=4058.0000n to=4066.0000n
meas tran wu084_1 trig v(up084) val=0.6 td=4059.0000n rise=1 targ v(up084) val=0.6 td=4059.0000n fall=1
meas tran wd084_1 trig v(dn084) val=0.6 td=4059.0000n rise=1 targ v(dn084) val=0.6 td=4059.0000n fall=1
meas tran q084_2 integ i(vo084) from=4082.0000n to=4090.0000n
meas tran wu084_2 trig v(up084) val=0.6 td=4083.0000n rise=1 targ v(up084) val=0.6 td=4083.0000n fall=1
meas tran wd084_2 trig v(dn084) val=0.6 td=4083.0000n rise=1 targ v(dn084) val=0.6 td=4083.0000n fall=1
meas tran q084_3 integ i(vo084) from=4106.0000n to=4114.0000n
meas tran wu084_3 trig v(up084) val=0.6 td=4107.0000n rise=1 targ v(up084) val=0.6 td=4107.0000n fall=1
meas tran wd084_3 trig v(dn084) val=0.6 td=4107.0000n rise=1 targ v(dn084) val=0.6 td=4107.0000n fall=1
meas tran q084_4 integ i(vo084) from=4130.0000n to=4138.0000n
meas tran wu084_4 trig v(up084) val=0.6 td=4131.0000n rise=1 targ v(up084) val=0.6 td=4131.0000n fall=1
meas tran wd084_4 trig v(dn084) val=0.6 td=4131.0000n rise=1 targ v(dn084) val=0.6 td=4131.0000n fall=1
let qm084 = (q084_0+q084_1+q084_2+q084_3+q084_4)/5
let slope084 = ((-40)*q084_0+(-20)*q084_1+(0)*q084_2+(20)*q084_3+(40)*q084_4)/4000
let off084 = -qm084/slope084
let dif084 = ((wu084_0-wd084_0)+(wu084_1-wd084_1)+(wu084_2-wd084_2)+(wu084_3-wd084_3)+(wu084_4-wd084_4))/5
let dslope084 = ((-40)*(wu084_0-wd084_0)+(-20)*(wu084_1-wd084_1)+(0)*(wu084_2-wd084_2)+(20)*(wu084_3-wd084_3)+(40)*(wu084_4-wd084_4))/4000
let lockdif084 = (dif084 + dslope084*off084)*1e12
let ua084 = slope084*1e18
echo "offset_084_ps = $&off084"
echo "updn_difference_084_ps = $&lockdif084"
echo "offset_slope_084_ua = $&ua084"

* ctrl peak-to-peak over one cycle at each skew, with out on the filter
meas tran cmax0 max v(ctrlf) from=4034.0000n to=4042.0000n
meas tran cmin0 min v(ctrlf) from=4034.0000n to=4042.0000n
let cpp0 = (cmax0 - cmin0)*1e3
echo "ctrl_pp_skew0_mv = $&cpp0"
meas tran cmax1 max v(ctrlf) from=4058.0000n to=4066.0000n
meas tran cmin1 min v(ctrlf) from=4058.0000n to=4066.0000n
let cpp1 = (cmax1 - cmin1)*1e3
echo "ctrl_pp_skew1_mv = $&cpp1"
meas tran cmax2 max v(ctrlf) from=4082.0000n to=4090.0000n
meas tran cmin2 min v(ctrlf) from=4082.0000n to=4090.0000n
let cpp2 = (cmax2 - cmin2)*1e3
echo "ctrl_pp_skew2_mv = $&cpp2"
meas tran cmax3 max v(ctrlf) from=4106.0000n to=4114.0000n
meas tran cmin3 min v(ctrlf) from=4106.0000n to=4114.0000n
let cpp3 = (cmax3 - cmin3)*1e3
echo "ctrl_pp_skew3_mv = $&cpp3"
meas tran cmax4 max v(ctrlf) from=4130.0000n to=4138.0000n
meas tran cmin4 min v(ctrlf) from=4130.0000n to=4138.0000n
let cpp4 = (cmax4 - cmin4)*1e3
echo "ctrl_pp_skew4_mv = $&cpp4"
let so = abs(off030)
if abs(off057) > so
  let so = abs(off057)
end
if abs(off084) > so
  let so = abs(off084)
end
echo "static_offset_ps = $&so"
let ud = abs(lockdif030)
if abs(lockdif057) > ud
  let ud = abs(lockdif057)
end
if abs(lockdif084) > ud
  let ud = abs(lockdif084)
end
echo "updn_difference_ps = $&ud"
let cw = cpp0
if cpp1 > cw
  let cw = cpp1
end
if cpp2 > cw
  let cw = cpp2
end
if cpp3 > cw
  let cw = cpp3
end
if cpp4 > cw
  let cw = cpp4
end
echo "ctrl_disturbance_mv = $&cw"

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line avoids %, [ and > because ngspice rewrites them here.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end

