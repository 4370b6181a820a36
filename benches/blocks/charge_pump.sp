Charge pump: UP and DN currents over the window at the floor and the clamp
.include ../../circuits/bias.sp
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

* pump at the floor and at the clamp, out held by a source
Xfloor up upb dn dnb vfloor ipump lo vmid outf vdd 0 charge_pump
Vof outf outr 0
Xclamp up upb dn dnb vbsteady ipump2 lo vmid2 outc vdd 0 charge_pump
Voc outc outr 0

* pump in cal, loaded by the filter
Xcal up upb dn dnb vfloor3 ipump3 hi vmid3 ctrl vdd 0 charge_pump
Xfilt ctrl lo vdd 0 loop_filter

.control
set num_threads=1
tran 1n 5.200u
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
let mf = max(max(m1,m2),m3)
let mc = max(max(m4,m5),m6)
echo "cp_mismatch_floor_pct = $&mf"
echo "cp_mismatch_clamp_pct = $&mc"
let r = b3/a3
echo "cp_clamp_ratio = $&r"
let lk = ileak*1e9
echo "cp_off_leak_na = $&lk"
.endc
.end
