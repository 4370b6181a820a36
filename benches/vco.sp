Kentri VCO bench: DC tuning of every bank code over the ctrl window, fast gain, buffer swing, pair stress

.include ../circuits/coil.sp
.include ../circuits/vco.sp
.include ../circuits/output_buffer.sp
.include ../circuits/divide_by_2.sp

* run settings, changed by alterparam between runs
.param ctrl_level=0.30 ctrl_step=0.03

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* ctrl is held from time zero, so that the varactor bias settles, then steps once
* by 30 mV for the fast gain. Every copy's ctrl sees a copy of the loop filter's C2
* (cap_cmim 54.8u, about 4.5 pF) and a wire, fed through 100 ohm (0.45 ns). In the loop
* C2 is the only low impedance on ctrl at RF, and the varactors push about 40 mV of
* 2f0 ripple onto it, which moves the frequency by tens of MHz and changes the slope.
Vctrl ctrl_src 0 pwl(0 {ctrl_level} 28n {ctrl_level} 28.1n {ctrl_level + ctrl_step})

* code 0
Rfeed0 ctrl_src ctrl0 100
XHOLD0 ctrl0 vss cap_cmim w=54.8u l=54.8u
XWC0 ctrl0 vss cparasitic c=15f
Vbank0_0 bank0_0_src 0 0
Rbank0_0 bank0_0_src bank0_0 1k
Vbank0_1 bank0_1_src 0 0
Rbank0_1 bank0_1_src bank0_1 1k
Vbank0_2 bank0_2_src 0 0
Rbank0_2 bank0_2_src bank0_2 1k
Ivco0 vdd ibias_vco0 200u
Ibuf0 vdd ibias_buf0 100u
Idiv0 vdd ibias_div0 100u
Vsupply0 vdd vdd_vco0 0
Xvco0 ctrl0 bank0_0 bank0_1 bank0_2 ibias_vco0 tankp0 tankn0 vdd_vco0 vss vco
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
Rfeed1 ctrl_src ctrl1 100
XHOLD1 ctrl1 vss cap_cmim w=54.8u l=54.8u
XWC1 ctrl1 vss cparasitic c=15f
Vbank1_0 bank1_0_src 0 {vdd}
Rbank1_0 bank1_0_src bank1_0 1k
Vbank1_1 bank1_1_src 0 0
Rbank1_1 bank1_1_src bank1_1 1k
Vbank1_2 bank1_2_src 0 0
Rbank1_2 bank1_2_src bank1_2 1k
Ivco1 vdd ibias_vco1 200u
Ibuf1 vdd ibias_buf1 100u
Idiv1 vdd ibias_div1 100u
Vsupply1 vdd vdd_vco1 0
Xvco1 ctrl1 bank1_0 bank1_1 bank1_2 ibias_vco1 tankp1 tankn1 vdd_vco1 vss vco
Xbuf1 tankp1 tankn1 ibias_buf1 ckp1 ckn1 vdd vss output_buffer
XCLP1 ckp1 vss cap_cmim w=7.25u l=7.25u
XCLN1 ckn1 vss cap_cmim w=7.25u l=7.25u
Xdiv1 tankp1 tankn1 ibias_div1 divp1 divn1 vdd vss divide_by_2
XWTP1 tankp1 vss cparasitic c=15f
XWTN1 tankn1 vss cparasitic c=15f
XCDP1 divp1 vss cparasitic c=10f
XCDN1 divn1 vss cparasitic c=10f

* code 2
Rfeed2 ctrl_src ctrl2 100
XHOLD2 ctrl2 vss cap_cmim w=54.8u l=54.8u
XWC2 ctrl2 vss cparasitic c=15f
Vbank2_0 bank2_0_src 0 0
Rbank2_0 bank2_0_src bank2_0 1k
Vbank2_1 bank2_1_src 0 {vdd}
Rbank2_1 bank2_1_src bank2_1 1k
Vbank2_2 bank2_2_src 0 0
Rbank2_2 bank2_2_src bank2_2 1k
Ivco2 vdd ibias_vco2 200u
Ibuf2 vdd ibias_buf2 100u
Idiv2 vdd ibias_div2 100u
Vsupply2 vdd vdd_vco2 0
Xvco2 ctrl2 bank2_0 bank2_1 bank2_2 ibias_vco2 tankp2 tankn2 vdd_vco2 vss vco
Xbuf2 tankp2 tankn2 ibias_buf2 ckp2 ckn2 vdd vss output_buffer
XCLP2 ckp2 vss cap_cmim w=7.25u l=7.25u
XCLN2 ckn2 vss cap_cmim w=7.25u l=7.25u
Xdiv2 tankp2 tankn2 ibias_div2 divp2 divn2 vdd vss divide_by_2
XWTP2 tankp2 vss cparasitic c=15f
XWTN2 tankn2 vss cparasitic c=15f
XCDP2 divp2 vss cparasitic c=10f
XCDN2 divn2 vss cparasitic c=10f

* code 3
Rfeed3 ctrl_src ctrl3 100
XHOLD3 ctrl3 vss cap_cmim w=54.8u l=54.8u
XWC3 ctrl3 vss cparasitic c=15f
Vbank3_0 bank3_0_src 0 {vdd}
Rbank3_0 bank3_0_src bank3_0 1k
Vbank3_1 bank3_1_src 0 {vdd}
Rbank3_1 bank3_1_src bank3_1 1k
Vbank3_2 bank3_2_src 0 0
Rbank3_2 bank3_2_src bank3_2 1k
Ivco3 vdd ibias_vco3 200u
Ibuf3 vdd ibias_buf3 100u
Idiv3 vdd ibias_div3 100u
Vsupply3 vdd vdd_vco3 0
Xvco3 ctrl3 bank3_0 bank3_1 bank3_2 ibias_vco3 tankp3 tankn3 vdd_vco3 vss vco
Xbuf3 tankp3 tankn3 ibias_buf3 ckp3 ckn3 vdd vss output_buffer
XCLP3 ckp3 vss cap_cmim w=7.25u l=7.25u
XCLN3 ckn3 vss cap_cmim w=7.25u l=7.25u
Xdiv3 tankp3 tankn3 ibias_div3 divp3 divn3 vdd vss divide_by_2
XWTP3 tankp3 vss cparasitic c=15f
XWTN3 tankn3 vss cparasitic c=15f
XCDP3 divp3 vss cparasitic c=10f
XCDN3 divn3 vss cparasitic c=10f

* code 4
Rfeed4 ctrl_src ctrl4 100
XHOLD4 ctrl4 vss cap_cmim w=54.8u l=54.8u
XWC4 ctrl4 vss cparasitic c=15f
Vbank4_0 bank4_0_src 0 0
Rbank4_0 bank4_0_src bank4_0 1k
Vbank4_1 bank4_1_src 0 0
Rbank4_1 bank4_1_src bank4_1 1k
Vbank4_2 bank4_2_src 0 {vdd}
Rbank4_2 bank4_2_src bank4_2 1k
Ivco4 vdd ibias_vco4 200u
Ibuf4 vdd ibias_buf4 100u
Idiv4 vdd ibias_div4 100u
Vsupply4 vdd vdd_vco4 0
Xvco4 ctrl4 bank4_0 bank4_1 bank4_2 ibias_vco4 tankp4 tankn4 vdd_vco4 vss vco
Xbuf4 tankp4 tankn4 ibias_buf4 ckp4 ckn4 vdd vss output_buffer
XCLP4 ckp4 vss cap_cmim w=7.25u l=7.25u
XCLN4 ckn4 vss cap_cmim w=7.25u l=7.25u
Xdiv4 tankp4 tankn4 ibias_div4 divp4 divn4 vdd vss divide_by_2
XWTP4 tankp4 vss cparasitic c=15f
XWTN4 tankn4 vss cparasitic c=15f
XCDP4 divp4 vss cparasitic c=10f
XCDN4 divn4 vss cparasitic c=10f

* code 5
Rfeed5 ctrl_src ctrl5 100
XHOLD5 ctrl5 vss cap_cmim w=54.8u l=54.8u
XWC5 ctrl5 vss cparasitic c=15f
Vbank5_0 bank5_0_src 0 {vdd}
Rbank5_0 bank5_0_src bank5_0 1k
Vbank5_1 bank5_1_src 0 0
Rbank5_1 bank5_1_src bank5_1 1k
Vbank5_2 bank5_2_src 0 {vdd}
Rbank5_2 bank5_2_src bank5_2 1k
Ivco5 vdd ibias_vco5 200u
Ibuf5 vdd ibias_buf5 100u
Idiv5 vdd ibias_div5 100u
Vsupply5 vdd vdd_vco5 0
Xvco5 ctrl5 bank5_0 bank5_1 bank5_2 ibias_vco5 tankp5 tankn5 vdd_vco5 vss vco
Xbuf5 tankp5 tankn5 ibias_buf5 ckp5 ckn5 vdd vss output_buffer
XCLP5 ckp5 vss cap_cmim w=7.25u l=7.25u
XCLN5 ckn5 vss cap_cmim w=7.25u l=7.25u
Xdiv5 tankp5 tankn5 ibias_div5 divp5 divn5 vdd vss divide_by_2
XWTP5 tankp5 vss cparasitic c=15f
XWTN5 tankn5 vss cparasitic c=15f
XCDP5 divp5 vss cparasitic c=10f
XCDN5 divn5 vss cparasitic c=10f

* code 6
Rfeed6 ctrl_src ctrl6 100
XHOLD6 ctrl6 vss cap_cmim w=54.8u l=54.8u
XWC6 ctrl6 vss cparasitic c=15f
Vbank6_0 bank6_0_src 0 0
Rbank6_0 bank6_0_src bank6_0 1k
Vbank6_1 bank6_1_src 0 {vdd}
Rbank6_1 bank6_1_src bank6_1 1k
Vbank6_2 bank6_2_src 0 {vdd}
Rbank6_2 bank6_2_src bank6_2 1k
Ivco6 vdd ibias_vco6 200u
Ibuf6 vdd ibias_buf6 100u
Idiv6 vdd ibias_div6 100u
Vsupply6 vdd vdd_vco6 0
Xvco6 ctrl6 bank6_0 bank6_1 bank6_2 ibias_vco6 tankp6 tankn6 vdd_vco6 vss vco
Xbuf6 tankp6 tankn6 ibias_buf6 ckp6 ckn6 vdd vss output_buffer
XCLP6 ckp6 vss cap_cmim w=7.25u l=7.25u
XCLN6 ckn6 vss cap_cmim w=7.25u l=7.25u
Xdiv6 tankp6 tankn6 ibias_div6 divp6 divn6 vdd vss divide_by_2
XWTP6 tankp6 vss cparasitic c=15f
XWTN6 tankn6 vss cparasitic c=15f
XCDP6 divp6 vss cparasitic c=10f
XCDN6 divn6 vss cparasitic c=10f

* code 7
Rfeed7 ctrl_src ctrl7 100
XHOLD7 ctrl7 vss cap_cmim w=54.8u l=54.8u
XWC7 ctrl7 vss cparasitic c=15f
Vbank7_0 bank7_0_src 0 {vdd}
Rbank7_0 bank7_0_src bank7_0 1k
Vbank7_1 bank7_1_src 0 {vdd}
Rbank7_1 bank7_1_src bank7_1 1k
Vbank7_2 bank7_2_src 0 {vdd}
Rbank7_2 bank7_2_src bank7_2 1k
Ivco7 vdd ibias_vco7 200u
Ibuf7 vdd ibias_buf7 100u
Idiv7 vdd ibias_div7 100u
Vsupply7 vdd vdd_vco7 0
Xvco7 ctrl7 bank7_0 bank7_1 bank7_2 ibias_vco7 tankp7 tankn7 vdd_vco7 vss vco
Xbuf7 tankp7 tankn7 ibias_buf7 ckp7 ckn7 vdd vss output_buffer
XCLP7 ckp7 vss cap_cmim w=7.25u l=7.25u
XCLN7 ckn7 vss cap_cmim w=7.25u l=7.25u
Xdiv7 tankp7 tankn7 ibias_div7 divp7 divn7 vdd vss divide_by_2
XWTP7 tankp7 vss cparasitic c=15f
XWTN7 tankn7 vss cparasitic c=15f
XCDP7 divp7 vss cparasitic c=10f
XCDN7 divn7 vss cparasitic c=10f

* Start-up imbalance. The kick is only 5 mV, because the operating point drives
* kick/2.4 ohm through the tank coil, and a larger kick overshoots the pair's voltages.
.ic v(tankp0)={vdd - 0.005}
.ic v(tankp1)={vdd - 0.005}
.ic v(tankp2)={vdd - 0.005}
.ic v(tankp3)={vdd - 0.005}
.ic v(tankp4)={vdd - 0.005}
.ic v(tankp5)={vdd - 0.005}
.ic v(tankp6)={vdd - 0.005}
.ic v(tankp7)={vdd - 0.005}

* divide-by-2 master latches start unbalanced, since the simulation is noiseless
.ic v(xdiv0.mp)={vdd} v(xdiv0.mn)={vdd - 0.6}
.ic v(xdiv1.mp)={vdd} v(xdiv1.mn)={vdd - 0.6}
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.6}
.ic v(xdiv3.mp)={vdd} v(xdiv3.mn)={vdd - 0.6}
.ic v(xdiv4.mp)={vdd} v(xdiv4.mn)={vdd - 0.6}
.ic v(xdiv5.mp)={vdd} v(xdiv5.mn)={vdd - 0.6}
.ic v(xdiv6.mp)={vdd} v(xdiv6.mn)={vdd - 0.6}
.ic v(xdiv7.mp)={vdd} v(xdiv7.mn)={vdd - 0.6}

.save v(vdd) v(ckp0) v(ckn0) v(ctrl_src)
.save v(tankp0) v(tankn0) v(xvco0.tail) v(divp0) v(divn0) i(vsupply0) v(ctrl0)
.save v(tankp1) v(tankn1) v(xvco1.tail) v(divp1) v(divn1) i(vsupply1) v(ctrl1)
.save v(tankp2) v(tankn2) v(xvco2.tail) v(divp2) v(divn2) i(vsupply2) v(ctrl2)
.save v(tankp3) v(tankn3) v(xvco3.tail) v(divp3) v(divn3) i(vsupply3) v(ctrl3)
.save v(tankp4) v(tankn4) v(xvco4.tail) v(divp4) v(divn4) i(vsupply4) v(ctrl4)
.save v(tankp5) v(tankn5) v(xvco5.tail) v(divp5) v(divn5) i(vsupply5) v(ctrl5)
.save v(tankp6) v(tankn6) v(xvco6.tail) v(divp6) v(divn6) i(vsupply6) v(ctrl6)
.save v(tankp7) v(tankn7) v(xvco7.tail) v(divp7) v(divn7) i(vsupply7) v(ctrl7)

.option method=trap trtol=50

.control
set num_threads=1

* Trap with a fixed step h reads an LC oscillator's frequency low by the factor
* atan(pi f h)/(pi f h), 0.4% at 3.5 GHz and 10 ps, so every frequency is read back
* through tan, which agrees with a 5 ps run within 0.8 MHz. The raised trtol keeps the
* step fixed. With the default, trap shortens about 5% of the steps at mid-window, the
* correction then reads up to 1.7 MHz high and the fast gain scatters by 150 MHz/V.
let time_step = 10e-12

* run state, kept in the constants plot
let levels = 0.30 + 0.135*vector(5)
let f_dc = vector(40)
let kvco_fast = vector(40)
let stress = 0*vector(4)
let swing = 0*vector(2)
let feed_worst = 0

* One run a ctrl level, the eight codes side by side. The DC frequency is timed over
* the eight periods before 28 ns. At mid-window it still reads up to 2 MHz above its
* value at 40 ns (0.5 MHz at the window's ends), and the error is nearly the same at
* neighbouring levels, so the DC gain moves by about 1%. The fast one is timed over
* four periods from 29.3 ns. ctrl then still sits up to 1.4 mV short of its 30 mV
* step behind the feed, so this reading is up to 5% low. The varactor bias starts to
* relax through its 3 kohm at the step, so the reading also holds part of that, and
* the start-up drift still left lowers it by about 3%.
let level = 0
while level < 5
  let ctrl = levels[level]
  let ctrl_delta = 0.03
  if level > 3
    let ctrl_delta = -0.03
  end
  alterparam ctrl_level = $&ctrl
  alterparam ctrl_step = $&ctrl_delta
  reset
  tran 10p 31.1n 0 10p
  let vsupply = v(vdd)[0]

  foreach code 0 1 2 3 4 5 6 7
    let tank = v(tankp$code) - v(tankn$code)
    let half = v(divp$code) - v(divn$code)
    let period = -1
    let period_fast = -1
    let period_half = -1
    let supply = -1
    meas tran period trig tank val=0 rise=1 td=24.8n targ tank val=0 rise=9 td=24.8n
    meas tran period_fast trig tank val=0 rise=1 td=29.3n targ tank val=0 rise=5 td=29.3n
    meas tran period_half trig half val=0 rise=1 td=24.8n targ half val=0 rise=4 td=24.8n
    meas tran supply avg i(vsupply$code) from=25n to=28n
    if period <= 0 | period_fast <= 0 | period_half <= 0 | supply <= 0
      echo "vco bench: no oscillation or no divided clock at code $code, ctrl $&ctrl V, no figures printed"
      quit 1
    end

    * ctrl against its source over both read windows
    let dc_start = -1
    let fast_start = -1
    meas tran dc_start when tank=0 rise=1 td=24.8n
    meas tran fast_start when tank=0 rise=1 td=29.3n
    let dc_stop = dc_start + period
    let fast_stop = fast_start + period_fast
    let feed_dc = -1
    let feed_fast = -1
    let source_dc = -1
    let source_fast = -1
    meas tran feed_dc avg v(ctrl$code) from=$&dc_start to=$&dc_stop
    meas tran source_dc avg v(ctrl_src) from=$&dc_start to=$&dc_stop
    meas tran feed_fast avg v(ctrl$code) from=$&fast_start to=$&fast_stop
    meas tran source_fast avg v(ctrl_src) from=$&fast_start to=$&fast_stop
    let feed_error_dc = 1000*(feed_dc - source_dc)
    let feed_error_fast = 1000*(feed_fast - source_fast)
    if dc_start <= 0 | fast_start <= 0 | feed_dc <= 0 | feed_fast <= 0
      echo "vco bench: ctrl not read at code $code, ctrl $&ctrl V, no figures printed"
      quit 1
    end
    if abs(feed_error_dc) > 2 | abs(feed_error_fast) > 2
      echo "vco bench: ctrl sits $&feed_error_dc mV and $&feed_error_fast mV from its source at code $code, ctrl $&ctrl V, no figures printed"
      quit 1
    end
    let feed_worst = max(feed_worst, max(abs(feed_error_dc), abs(feed_error_fast)))
    let f_settled = 8/period
    let f_settled = tan(pi*f_settled*time_step)/(pi*time_step)/1e9
    let f_stepped = 4/period_fast
    let f_stepped = tan(pi*f_stepped*time_step)/(pi*time_step)/1e9
    let f_dc[$code*5 + level] = f_settled
    let kvco_fast[$code*5 + level] = 1000*(f_stepped - f_settled)/ctrl_delta

    let ratio = (period_half/3)/(period/8)
    if abs(ratio - 2) > 0.01
      echo "vco bench: the divide-by-2 gives $&ratio tank cycles a period at code $code, ctrl $&ctrl V"
      quit 1
    end

    * pair stress over the whole run. Each device's drain is the other's gate, so the two
    * figures come out equal, and both are kept for the table.
    let tail = v(xvco{$code}.tail)
    let vds = max(vecmax(v(tankp$code) - tail), vecmax(v(tankn$code) - tail))
    let vgs = max(vecmax(v(tankn$code) - tail), vecmax(v(tankp$code) - tail))
    let peak = max(vecmax(v(tankp$code)), vecmax(v(tankn$code)))
    let stress[0] = max(stress[0], vds)
    let stress[1] = max(stress[1], vgs)
    let stress[2] = max(stress[2], peak)
    let stress[3] = max(stress[3], 1000*vsupply*supply)
  end

  * buffer swing at code 0, top of the window
  if level > 3
    let swing_p = -1
    let swing_n = -1
    meas tran swing_p pp v(ckp0) from=25n to=28n
    meas tran swing_n pp v(ckn0) from=25n to=28n
    if swing_p <= 0 | swing_n <= 0
      echo "vco bench: no buffer swing at code 0, no figures printed"
      quit 1
    end
    let swing[0] = swing_p
    let swing[1] = swing_n
  end
  let level = level + 1
end

echo "dc tuning table (GHz, code 0 to 7, ctrl 0.30 to 0.84 V in 5 levels):" $&f_dc
echo "fast tuning table (MHz/V, code 0 to 7, 30 mV steps from the same levels):" $&kvco_fast

* Range, DC slope between levels, fast slope and the overlap of adjacent codes. The
* step between two codes is the difference of their frequencies at vmid (level 2),
* and the overlap is how far the lower code's top reaches above the upper code's bottom.
let f_low_ghz = vecmin(f_dc)
let f_high_ghz = vecmax(f_dc)
let kvco_dc_max_mhz_v = 0
let kvco_fast_max_mhz_v = vecmax(kvco_fast)
let overlap_pct = 1e9
let code = 0
while code < 8
  let row = vector(5)
  let level = 0
  while level < 5
    let row[level] = f_dc[code*5 + level]
    if kvco_fast[code*5 + level] <= 0
      echo "vco bench: the fast gain is not positive at code $&code, no figures printed"
      quit 1
    end
    let level = level + 1
  end
  let level = 0
  while level < 4
    let slope = (row[level + 1] - row[level])/0.135*1000
    if slope <= 0
      echo "vco bench: frequency does not rise with ctrl at code $&code, no figures printed"
      quit 1
    end
    let kvco_dc_max_mhz_v = max(kvco_dc_max_mhz_v, slope)
    let level = level + 1
  end
  if code > 0
    let code_step = upper_mid - row[2]
    if code_step <= 0
      echo "vco bench: frequency does not fall with the code at code $&code, no figures printed"
      quit 1
    end
    let overlap_pct = min(overlap_pct, 100*(vecmax(row) - upper_min)/code_step)
  end
  let upper_mid = row[2]
  let upper_min = vecmin(row)
  let code = code + 1
end
let kvco_max_mhz_v = max(kvco_dc_max_mhz_v, kvco_fast_max_mhz_v)
let swing_mv = 1000*min(swing[0], swing[1])
let pair_vds_max_v = stress[0]
let pair_vgs_max_v = stress[1]
let tank_peak_v = stress[2]
let vco_power_mw = stress[3]
let pair_vgs_margin_v = 1.65 - pair_vgs_max_v
let pair_vds_margin_v = 2.0 - pair_vds_max_v

echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_pct = $&overlap_pct"
echo "kvco_dc_max_mhz_v = $&kvco_dc_max_mhz_v"
echo "kvco_fast_max_mhz_v = $&kvco_fast_max_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "swing_mv = $&swing_mv"
echo "pair_vds_max_v = $&pair_vds_max_v"
echo "pair_vgs_max_v = $&pair_vgs_max_v"
echo "pair_vds_margin_v = $&pair_vds_margin_v"
echo "pair_vgs_margin_v = $&pair_vgs_margin_v"
echo "tank_peak_v = $&tank_peak_v"
echo "vco_power_mw = $&vco_power_mw"
echo "ctrl_feed_error_mv = $&feed_worst"

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line has no %, *, square brackets, braces or >, which ngspice
* rewrites in a shell command.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
