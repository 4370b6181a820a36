Kentri VCO temperature hold: bank code chosen at one end of the range, tuned at the other

.include ../circuits/coil.sp
.include ../circuits/vco.sp
.include ../circuits/output_buffer.sp
.include ../circuits/divide_by_2.sp

* slot settings, changed by alterparam between runs
.param bank_code0=2 bank_code1=3 bank_code2=4 bank_code3=5
.param ctrl_level0=0.57 ctrl_level1=0.57 ctrl_level2=0.57 ctrl_level3=0.57

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* Each slot's ctrl sees a copy of the loop filter's C2 (cap_cmim 54.8u, about 4.5 pF)
* and a wire, fed through 100 ohm. In the loop C2 is the only low impedance on ctrl at
* RF, and the varactors push about 40 mV of 2f0 ripple onto it, which moves the frequency
* by tens of MHz.

* slot 0
Vctrl0 ctrl0_src 0 {ctrl_level0}
Rfeed0 ctrl0_src ctrl0 100
XHOLD0 ctrl0 vss cap_cmim w=54.8u l=54.8u
XWC0 ctrl0 vss cparasitic c=15f
Vbank0_0 bank0_0_src 0 {vdd*(bank_code0 - 2*floor(bank_code0/2))}
Rbank0_0 bank0_0_src bank0_0 1k
Vbank0_1 bank0_1_src 0 {vdd*(floor(bank_code0/2) - 2*floor(bank_code0/4))}
Rbank0_1 bank0_1_src bank0_1 1k
Vbank0_2 bank0_2_src 0 {vdd*floor(bank_code0/4)}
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

* slot 1
Vctrl1 ctrl1_src 0 {ctrl_level1}
Rfeed1 ctrl1_src ctrl1 100
XHOLD1 ctrl1 vss cap_cmim w=54.8u l=54.8u
XWC1 ctrl1 vss cparasitic c=15f
Vbank1_0 bank1_0_src 0 {vdd*(bank_code1 - 2*floor(bank_code1/2))}
Rbank1_0 bank1_0_src bank1_0 1k
Vbank1_1 bank1_1_src 0 {vdd*(floor(bank_code1/2) - 2*floor(bank_code1/4))}
Rbank1_1 bank1_1_src bank1_1 1k
Vbank1_2 bank1_2_src 0 {vdd*floor(bank_code1/4)}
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

* slot 2
Vctrl2 ctrl2_src 0 {ctrl_level2}
Rfeed2 ctrl2_src ctrl2 100
XHOLD2 ctrl2 vss cap_cmim w=54.8u l=54.8u
XWC2 ctrl2 vss cparasitic c=15f
Vbank2_0 bank2_0_src 0 {vdd*(bank_code2 - 2*floor(bank_code2/2))}
Rbank2_0 bank2_0_src bank2_0 1k
Vbank2_1 bank2_1_src 0 {vdd*(floor(bank_code2/2) - 2*floor(bank_code2/4))}
Rbank2_1 bank2_1_src bank2_1 1k
Vbank2_2 bank2_2_src 0 {vdd*floor(bank_code2/4)}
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

* slot 3
Vctrl3 ctrl3_src 0 {ctrl_level3}
Rfeed3 ctrl3_src ctrl3 100
XHOLD3 ctrl3 vss cap_cmim w=54.8u l=54.8u
XWC3 ctrl3 vss cparasitic c=15f
Vbank3_0 bank3_0_src 0 {vdd*(bank_code3 - 2*floor(bank_code3/2))}
Rbank3_0 bank3_0_src bank3_0 1k
Vbank3_1 bank3_1_src 0 {vdd*(floor(bank_code3/2) - 2*floor(bank_code3/4))}
Rbank3_1 bank3_1_src bank3_1 1k
Vbank3_2 bank3_2_src 0 {vdd*floor(bank_code3/4)}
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

* Start-up imbalance. The kick is only 5 mV, because the operating point drives
* kick/2.4 ohm through the tank coil, and a larger kick overshoots the pair's voltages.
.ic v(tankp0)={vdd - 0.005} v(tankp1)={vdd - 0.005} v(tankp2)={vdd - 0.005} v(tankp3)={vdd - 0.005}

* divide-by-2 master latches start unbalanced, since the simulation is noiseless
.ic v(xdiv0.mp)={vdd} v(xdiv0.mn)={vdd - 0.6} v(xdiv1.mp)={vdd} v(xdiv1.mn)={vdd - 0.6}
.ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.6} v(xdiv3.mp)={vdd} v(xdiv3.mn)={vdd - 0.6}

.option method=trap trtol=50

.control
set num_threads=1

* Every run holds ctrl fixed from time zero. After a ctrl step the varactor
* bias network takes well over 25 ns to settle, so stepping ctrl inside one
* run reads the frequency tens of MHz off. From a fixed level the frequency
* is within about 1 MHz of its final value by 40 ns, where the eight periods
* are timed.

* Trap with a fixed step h reads an LC oscillator's frequency low by the factor
* atan(pi f h)/(pi f h), 0.4% at 3.5 GHz and 10 ps, so every frequency is read back
* through tan, which agrees with a 5 ps run within 0.8 MHz at 27 C. The raised trtol
* keeps the step fixed, because with the default trap shortens about 5% of the steps
* near vmid and the correction then reads up to 1.7 MHz high.
let time_step = 10e-12

* run state, kept in the constants plot
let target = 3.49125
let f_mid = 0*vector(16) - 1
let f_edge = vector(8)
let chosen = vector(2)
let stage = 0
let feed_worst = 0

* Bank search at vmid, four codes a run. The hot window reaches two codes
* below the cold choice because the tank slows as it warms.
foreach temp_c -40 125
  let first = 2
  if stage > 0
    let first = chosen[0] - 2
    if first < 0
      let first = 0
    end
    if first > 4
      let first = 4
    end
  end
  let runs = 0
  let searching = 1
  while searching > 0
    foreach slot 0 1 2 3
      let code = first + $slot
      alterparam bank_code$slot = $&code
      alterparam ctrl_level$slot = 0.57
    end

    * reset puts back the deck's own temperature
    reset
    option temp=$temp_c
    tran 10p 43.3n 0 10p

    foreach slot 0 1 2 3
      let tank = v(tankp$slot) - v(tankn$slot)
      let period = -1
      meas tran period trig tank val=0 rise=1 td=39.8n targ tank val=0 rise=9 td=39.8n
      if period <= 0
        echo "drift bench: no oscillation in a search run at $temp_c C, no figures printed"
        quit 1
      end

      * ctrl against its source over the read window
      let read_start = -1
      let feed = -1
      let source = -1
      meas tran read_start when tank=0 rise=1 td=39.8n
      let read_stop = read_start + period
      meas tran feed avg v(ctrl$slot) from=$&read_start to=$&read_stop
      meas tran source avg v(ctrl{$slot}_src) from=$&read_start to=$&read_stop
      let feed_error = 1000*(feed - source)
      if read_start <= 0 | feed <= 0 | abs(feed_error) > 2
        echo "drift bench: ctrl sits $&feed_error mV from its source in slot $slot at $temp_c C, no figures printed"
        quit 1
      end
      let feed_worst = max(feed_worst, abs(feed_error))

      let f_read = 8/period
      let f_mid[8*stage + first + $slot] = tan(pi*f_read*time_step)/(pi*time_step)/1e9
    end
    let runs = runs + 1

    * The frequency falls as the code rises, so the nearest code lies in this
    * window unless the target is beyond one of its ends.
    let last = first + 3
    let searching = 0
    if f_mid[8*stage + first] < target
      if first > 0
        let first = 0
        let searching = 1
      end
    end
    if f_mid[8*stage + last] > target
      if last < 7
        let first = 4
        let searching = 1
      end
    end
    if searching > 0
      if runs > 1
        echo "drift bench: bank search did not close at $temp_c C, no figures printed"
        quit 1
      end
    end
  end

  * nearest code, with the order of the codes checked
  let best_distance = 1e9
  let code = 0
  while code < 8
    let f_code = f_mid[8*stage + code]
    if f_code > 0
      let distance = abs(f_code - target)
      if distance < best_distance
        let best_distance = distance
        let chosen[stage] = code
      end
      if code > 0
        let f_above = f_mid[8*stage + code - 1]
        if f_above > 0
          if f_code >= f_above
            echo "drift bench: frequency does not fall with the code at $temp_c C, no figures printed"
            quit 1
          end
        end
      end
    end
    let code = code + 1
  end
  let stage = stage + 1
end

* chosen codes at the window edges, both ends of the range
let code = chosen[0]
alterparam bank_code0 = $&code
alterparam bank_code1 = $&code
let code = chosen[1]
alterparam bank_code2 = $&code
alterparam bank_code3 = $&code
alterparam ctrl_level0 = 0.30
alterparam ctrl_level1 = 0.84
alterparam ctrl_level2 = 0.30
alterparam ctrl_level3 = 0.84
let stage = 0
foreach temp_c -40 125
  reset
  option temp=$temp_c
  tran 10p 43.3n 0 10p

  foreach slot 0 1 2 3
    let tank = v(tankp$slot) - v(tankn$slot)
    let period = -1
    meas tran period trig tank val=0 rise=1 td=39.8n targ tank val=0 rise=9 td=39.8n
    if period <= 0
      echo "drift bench: no oscillation in an edge run at $temp_c C, no figures printed"
      quit 1
    end

    * ctrl against its source over the read window
    let read_start = -1
    let feed = -1
    let source = -1
    meas tran read_start when tank=0 rise=1 td=39.8n
    let read_stop = read_start + period
    meas tran feed avg v(ctrl$slot) from=$&read_start to=$&read_stop
    meas tran source avg v(ctrl{$slot}_src) from=$&read_start to=$&read_stop
    let feed_error = 1000*(feed - source)
    if read_start <= 0 | feed <= 0 | abs(feed_error) > 2
      echo "drift bench: ctrl sits $&feed_error mV from its source in slot $slot at $temp_c C, no figures printed"
      quit 1
    end
    let feed_worst = max(feed_worst, abs(feed_error))

    let f_read = 8/period
    let f_edge[4*stage + $slot] = tan(pi*f_read*time_step)/(pi*time_step)/1e9
  end
  let stage = stage + 1
end

* record of the search, -1 where a code was not run
let code = 0
while code < 8
  let f_cold = f_mid[code]
  let f_hot = f_mid[8 + code]
  echo "code $&code at ctrl 0.57 V: $&f_cold GHz at -40 C, $&f_hot GHz at 125 C"
  let code = code + 1
end

* figures
let code_cold = chosen[0]
let code_hot = chosen[1]
let f_low_cold_ghz = max(f_edge[0], f_edge[2])
let f_high_cold_ghz = min(f_edge[1], f_edge[3])
let f_low_hot_ghz = max(f_edge[4], f_edge[6])
let f_high_hot_ghz = min(f_edge[5], f_edge[7])
let top_mhz = 1000*(min(f_high_cold_ghz, f_high_hot_ghz) - 3.5)
let bottom_mhz = 1000*(3.4825 - max(f_low_cold_ghz, f_low_hot_ghz))
let margin_mhz = min(top_mhz, bottom_mhz)
echo "code_cold = $&code_cold"
echo "code_hot = $&code_hot"
echo "f_low_cold_ghz = $&f_low_cold_ghz"
echo "f_high_cold_ghz = $&f_high_cold_ghz"
echo "f_low_hot_ghz = $&f_low_hot_ghz"
echo "f_high_hot_ghz = $&f_high_hot_ghz"
echo "margin_mhz = $&margin_mhz"
echo "ctrl_feed_error_mv = $&feed_worst"

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line has no %, *, square brackets, braces or >, which ngspice
* rewrites in a shell command.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
