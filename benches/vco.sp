Kentri VCO bench: every bank code over the ctrl window, with buffer and divider loads

.include ../circuits/coil.sp
.include ../circuits/vco.sp
.include ../circuits/output_buffer.sp
.include ../circuits/divide_by_2.sp

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* ctrl steps of 90 mV from 0.30 to 0.84 V, 25 ns for start-up, then 15 ns a level
Vctrl ctrl_src 0 pwl(0 0.30 25n 0.30 25.2n 0.39 40n 0.39 40.2n 0.48 55n 0.48 55.2n 0.57
+ 70n 0.57 70.2n 0.66 85n 0.66 85.2n 0.75 100n 0.75 100.2n 0.84)

* code 0
Rctrl0 ctrl_src ctrl0 200
Vbank0_0 bank0_0_src 0 0
Rbank0_0 bank0_0_src bank0_0 1k
Vbank0_1 bank0_1_src 0 0
Rbank0_1 bank0_1_src bank0_1 1k
Vbank0_2 bank0_2_src 0 0
Rbank0_2 bank0_2_src bank0_2 1k
Ivco0 vdd ibias_vco0 200u
Ibuf0 vdd ibias_buf0 100u
Idiv0 vdd ibias_div0 100u
Xvco0 ctrl0 bank0_0 bank0_1 bank0_2 ibias_vco0 tankp0 tankn0 vdd vss vco
Xbuf0 tankp0 tankn0 ibias_buf0 ckp0 ckn0 vdd vss output_buffer
XCLP0 ckp0 vss cap_cmim w=7.25u l=7.25u
XCLN0 ckn0 vss cap_cmim w=7.25u l=7.25u
Xdiv0 tankp0 tankn0 ibias_div0 divp0 divn0 vdd vss divide_by_2
* tank wire loads, as in kentri_core
XWTP0 tankp0 vss cparasitic c=15f
XWTN0 tankn0 vss cparasitic c=15f
XCDP0 divp0 vss cparasitic c=10f
XCDN0 divn0 vss cparasitic c=10f

* code 1
Rctrl1 ctrl_src ctrl1 200
Vbank1_0 bank1_0_src 0 {vdd}
Rbank1_0 bank1_0_src bank1_0 1k
Vbank1_1 bank1_1_src 0 0
Rbank1_1 bank1_1_src bank1_1 1k
Vbank1_2 bank1_2_src 0 0
Rbank1_2 bank1_2_src bank1_2 1k
Ivco1 vdd ibias_vco1 200u
Ibuf1 vdd ibias_buf1 100u
Idiv1 vdd ibias_div1 100u
Xvco1 ctrl1 bank1_0 bank1_1 bank1_2 ibias_vco1 tankp1 tankn1 vdd vss vco
Xbuf1 tankp1 tankn1 ibias_buf1 ckp1 ckn1 vdd vss output_buffer
XCLP1 ckp1 vss cap_cmim w=7.25u l=7.25u
XCLN1 ckn1 vss cap_cmim w=7.25u l=7.25u
Xdiv1 tankp1 tankn1 ibias_div1 divp1 divn1 vdd vss divide_by_2
XWTP1 tankp1 vss cparasitic c=15f
XWTN1 tankn1 vss cparasitic c=15f
XCDP1 divp1 vss cparasitic c=10f
XCDN1 divn1 vss cparasitic c=10f

* code 2
Rctrl2 ctrl_src ctrl2 200
Vbank2_0 bank2_0_src 0 0
Rbank2_0 bank2_0_src bank2_0 1k
Vbank2_1 bank2_1_src 0 {vdd}
Rbank2_1 bank2_1_src bank2_1 1k
Vbank2_2 bank2_2_src 0 0
Rbank2_2 bank2_2_src bank2_2 1k
Ivco2 vdd ibias_vco2 200u
Ibuf2 vdd ibias_buf2 100u
Idiv2 vdd ibias_div2 100u
Xvco2 ctrl2 bank2_0 bank2_1 bank2_2 ibias_vco2 tankp2 tankn2 vdd vss vco
Xbuf2 tankp2 tankn2 ibias_buf2 ckp2 ckn2 vdd vss output_buffer
XCLP2 ckp2 vss cap_cmim w=7.25u l=7.25u
XCLN2 ckn2 vss cap_cmim w=7.25u l=7.25u
Xdiv2 tankp2 tankn2 ibias_div2 divp2 divn2 vdd vss divide_by_2
XWTP2 tankp2 vss cparasitic c=15f
XWTN2 tankn2 vss cparasitic c=15f
XCDP2 divp2 vss cparasitic c=10f
XCDN2 divn2 vss cparasitic c=10f

* code 3
Rctrl3 ctrl_src ctrl3 200
Vbank3_0 bank3_0_src 0 {vdd}
Rbank3_0 bank3_0_src bank3_0 1k
Vbank3_1 bank3_1_src 0 {vdd}
Rbank3_1 bank3_1_src bank3_1 1k
Vbank3_2 bank3_2_src 0 0
Rbank3_2 bank3_2_src bank3_2 1k
Ivco3 vdd ibias_vco3 200u
Ibuf3 vdd ibias_buf3 100u
Idiv3 vdd ibias_div3 100u
Xvco3 ctrl3 bank3_0 bank3_1 bank3_2 ibias_vco3 tankp3 tankn3 vdd vss vco
Xbuf3 tankp3 tankn3 ibias_buf3 ckp3 ckn3 vdd vss output_buffer
XCLP3 ckp3 vss cap_cmim w=7.25u l=7.25u
XCLN3 ckn3 vss cap_cmim w=7.25u l=7.25u
Xdiv3 tankp3 tankn3 ibias_div3 divp3 divn3 vdd vss divide_by_2
XWTP3 tankp3 vss cparasitic c=15f
XWTN3 tankn3 vss cparasitic c=15f
XCDP3 divp3 vss cparasitic c=10f
XCDN3 divn3 vss cparasitic c=10f

* code 4
Rctrl4 ctrl_src ctrl4 200
Vbank4_0 bank4_0_src 0 0
Rbank4_0 bank4_0_src bank4_0 1k
Vbank4_1 bank4_1_src 0 0
Rbank4_1 bank4_1_src bank4_1 1k
Vbank4_2 bank4_2_src 0 {vdd}
Rbank4_2 bank4_2_src bank4_2 1k
Ivco4 vdd ibias_vco4 200u
Ibuf4 vdd ibias_buf4 100u
Idiv4 vdd ibias_div4 100u
Xvco4 ctrl4 bank4_0 bank4_1 bank4_2 ibias_vco4 tankp4 tankn4 vdd vss vco
Xbuf4 tankp4 tankn4 ibias_buf4 ckp4 ckn4 vdd vss output_buffer
XCLP4 ckp4 vss cap_cmim w=7.25u l=7.25u
XCLN4 ckn4 vss cap_cmim w=7.25u l=7.25u
Xdiv4 tankp4 tankn4 ibias_div4 divp4 divn4 vdd vss divide_by_2
XWTP4 tankp4 vss cparasitic c=15f
XWTN4 tankn4 vss cparasitic c=15f
XCDP4 divp4 vss cparasitic c=10f
XCDN4 divn4 vss cparasitic c=10f

* code 5
Rctrl5 ctrl_src ctrl5 200
Vbank5_0 bank5_0_src 0 {vdd}
Rbank5_0 bank5_0_src bank5_0 1k
Vbank5_1 bank5_1_src 0 0
Rbank5_1 bank5_1_src bank5_1 1k
Vbank5_2 bank5_2_src 0 {vdd}
Rbank5_2 bank5_2_src bank5_2 1k
Ivco5 vdd ibias_vco5 200u
Ibuf5 vdd ibias_buf5 100u
Idiv5 vdd ibias_div5 100u
Xvco5 ctrl5 bank5_0 bank5_1 bank5_2 ibias_vco5 tankp5 tankn5 vdd vss vco
Xbuf5 tankp5 tankn5 ibias_buf5 ckp5 ckn5 vdd vss output_buffer
XCLP5 ckp5 vss cap_cmim w=7.25u l=7.25u
XCLN5 ckn5 vss cap_cmim w=7.25u l=7.25u
Xdiv5 tankp5 tankn5 ibias_div5 divp5 divn5 vdd vss divide_by_2
XWTP5 tankp5 vss cparasitic c=15f
XWTN5 tankn5 vss cparasitic c=15f
XCDP5 divp5 vss cparasitic c=10f
XCDN5 divn5 vss cparasitic c=10f

* code 6
Rctrl6 ctrl_src ctrl6 200
Vbank6_0 bank6_0_src 0 0
Rbank6_0 bank6_0_src bank6_0 1k
Vbank6_1 bank6_1_src 0 {vdd}
Rbank6_1 bank6_1_src bank6_1 1k
Vbank6_2 bank6_2_src 0 {vdd}
Rbank6_2 bank6_2_src bank6_2 1k
Ivco6 vdd ibias_vco6 200u
Ibuf6 vdd ibias_buf6 100u
Idiv6 vdd ibias_div6 100u
Xvco6 ctrl6 bank6_0 bank6_1 bank6_2 ibias_vco6 tankp6 tankn6 vdd vss vco
Xbuf6 tankp6 tankn6 ibias_buf6 ckp6 ckn6 vdd vss output_buffer
XCLP6 ckp6 vss cap_cmim w=7.25u l=7.25u
XCLN6 ckn6 vss cap_cmim w=7.25u l=7.25u
Xdiv6 tankp6 tankn6 ibias_div6 divp6 divn6 vdd vss divide_by_2
XWTP6 tankp6 vss cparasitic c=15f
XWTN6 tankn6 vss cparasitic c=15f
XCDP6 divp6 vss cparasitic c=10f
XCDN6 divn6 vss cparasitic c=10f

* code 7
Rctrl7 ctrl_src ctrl7 200
Vbank7_0 bank7_0_src 0 {vdd}
Rbank7_0 bank7_0_src bank7_0 1k
Vbank7_1 bank7_1_src 0 {vdd}
Rbank7_1 bank7_1_src bank7_1 1k
Vbank7_2 bank7_2_src 0 {vdd}
Rbank7_2 bank7_2_src bank7_2 1k
Ivco7 vdd ibias_vco7 200u
Ibuf7 vdd ibias_buf7 100u
Idiv7 vdd ibias_div7 100u
Xvco7 ctrl7 bank7_0 bank7_1 bank7_2 ibias_vco7 tankp7 tankn7 vdd vss vco
Xbuf7 tankp7 tankn7 ibias_buf7 ckp7 ckn7 vdd vss output_buffer
XCLP7 ckp7 vss cap_cmim w=7.25u l=7.25u
XCLN7 ckn7 vss cap_cmim w=7.25u l=7.25u
Xdiv7 tankp7 tankn7 ibias_div7 divp7 divn7 vdd vss divide_by_2
XWTP7 tankp7 vss cparasitic c=15f
XWTN7 tankn7 vss cparasitic c=15f
XCDP7 divp7 vss cparasitic c=10f
XCDN7 divn7 vss cparasitic c=10f

* start-up imbalance
.ic v(tankp0)=1.1 v(tankp1)=1.1 v(tankp2)=1.1 v(tankp3)=1.1 v(tankp4)=1.1 v(tankp5)=1.1 v(tankp6)=1.1 v(tankp7)=1.1

.option method=trap

.control
set num_threads=1
tran 5p 115n 0 5p

* frequency at the end of every level, eight periods
let vc = 0.30 + 0.09*vector(7)
let freq = vector(56)
let failed = 0
foreach code 0 1 2 3 4 5 6 7
  let tank = v(tankp$code) - v(tankn$code)
  let level = 0
  while level < 7
    let start = 25n + 15n*level - 3.2n
    let period = -1
    meas tran period trig tank val=0 rise=1 td=$&start targ tank val=0 rise=9 td=$&start
    if period <= 0
      let failed = 1
    else
      let freq[$code*7 + level] = 8/period/1e9
    end
    let level = level + 1
  end
end

* buffer swing at code 0, ctrl 0.84 V
let swing_p = -1
let swing_n = -1
meas tran swing_p pp v(ckp0) from=112n to=115n
meas tran swing_n pp v(ckn0) from=112n to=115n
if swing_p <= 0 | swing_n <= 0
  let failed = 1
end

if failed > 0
  echo "vco bench: a measurement failed, no figures printed"
  quit 1
end

echo "tuning table (GHz, code 0 to 7, ctrl 0.30 to 0.84 V):" $&freq

* range, Kvco and overlap of adjacent codes. The step between two codes is the
* difference of their frequencies at vmid (level 3); the overlap is how far the
* lower code's top reaches above the upper code's bottom.
let f_low_ghz = vecmin(freq)
let f_high_ghz = vecmax(freq)
let kvco_max_mhz_v = 0
let overlap_pct = 1e9
let code = 0
while code < 8
  let row = freq[code*7] + 0*vector(7)
  let level = 0
  while level < 7
    let row[level] = freq[code*7 + level]
    let level = level + 1
  end
  let level = 0
  while level < 6
    let slope = (row[level + 1] - row[level])/0.09*1000
    if slope <= 0
      let failed = 1
    end
    if slope > kvco_max_mhz_v
      let kvco_max_mhz_v = slope
    end
    let level = level + 1
  end
  if code > 0
    let step = upper_mid - row[3]
    if step <= 0
      let failed = 1
      let step = 1
    end
    let overlap = 100*(vecmax(row) - upper_min)/step
    if overlap < overlap_pct
      let overlap_pct = overlap
    end
  end
  let upper_mid = row[3]
  let upper_min = vecmin(row)
  let code = code + 1
end
let swing_mv = 1000*min(swing_p, swing_n)

* Kvco must be positive and the codes must fall in order, otherwise nothing is printed
if failed > 0
  echo "vco bench: frequency does not rise with ctrl or fall with the code"
  quit 1
end

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "swing_mv = $&swing_mv"
.endc

.end
