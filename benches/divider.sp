Kentri divider bench: N stepped through 12 to 16, every output period checked against 2N tank cycles

.include ../circuits/divide_by_2.sp
.include ../circuits/cvs_preamp.sp
.include ../circuits/prescaler_45.sp
.include ../circuits/modulus_counter.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* Two chains run side by side. Chain a sees a 3.5 GHz tank and sel moves in mid-period
* (registered on the falling edge of fb). Chain b sees 3.8 GHz, the top of the tuning
* range, and sel moves just after the rising edge of fb, as the MASH drives it.

* tank: 0.4 V swing on each side around vdd, as the VCO gives, through 100 ohm
Vtank_pa tank_src_pa 0 sin({vdd} 0.4 3.5e9 0 0 0)
Vtank_na tank_src_na 0 sin({vdd} 0.4 3.5e9 0 0 180)
Rtank_pa tank_src_pa tank_pa 100
Rtank_na tank_src_na tank_na 100
Vtank_pb tank_src_pb 0 sin({vdd} 0.4 3.8e9 0 0 0)
Vtank_nb tank_src_nb 0 sin({vdd} 0.4 3.8e9 0 0 180)
Rtank_pb tank_src_pb tank_pb 100
Rtank_nb tank_src_nb tank_nb 100

* divider bias, as the bias block delivers it
Idiv_a vdd ibias_div_a 100u
Idiv_b vdd ibias_div_b 100u

* chains under test
Xhalf_a tank_pa tank_na ibias_div_a half_pa half_na vdd vss divide_by_2
Xpreamp_a half_pa half_na divclk_a vdd vss cvs_preamp
Xprescaler_a divclk_a mode_a prescaled_a vdd vss prescaler_45
Xcounter_a prescaled_a sel0_a sel1_a sel2_a mode_a fb_a vdd vss modulus_counter
Xhalf_b tank_pb tank_nb ibias_div_b half_pb half_nb vdd vss divide_by_2
Xpreamp_b half_pb half_nb divclk_b vdd vss cvs_preamp
Xprescaler_b divclk_b mode_b prescaled_b vdd vss prescaler_45
Xcounter_b prescaled_b sel0_b sel1_b sel2_b mode_b fb_b vdd vss modulus_counter

* fb loads: detector input and the MASH clock
Cpfd_a fb_a vss 5f
Xmashclk_a mashclk_a fb_a vdd vss sg13g2_inv_1
Cpfd_b fb_b vss 5f
Xmashclk_b mashclk_b fb_b vdd vss sg13g2_inv_1

* sel schedules, registered on fb and driven through kit buffers
Vsel0_a sel0_src_a 0 pwl(0.00n 0 80.00n 0 80.02n 1 105.00n 1 105.02n 0 130.00n 0 130.02n 1 155.00n 1 155.02n 0)
Vsel1_a sel1_src_a 0 pwl(0.00n 1 30.00n 1 30.02n 0 80.00n 0 80.02n 1 105.00n 1 105.02n 0 170.00n 0 170.02n 1)
Vsel2_a sel2_src_a 0 pwl(0.00n 0 55.00n 0 55.02n 1 80.00n 1 80.02n 0 105.00n 0 105.02n 1 130.00n 1 130.02n 0)
Vsel0_b sel0_src_b 0 pwl(0.00n 0 10.40n 0 10.42n 1 25.00n 1 25.02n 0 46.90n 0 46.92n 1 54.20n 1 54.22n 0
+ 68.80n 0 68.82n 1 83.40n 1 83.42n 0 112.60n 0 112.62n 1 127.20n 1 127.22n 0 141.80n 0
+ 141.82n 1 149.10n 1 149.12n 0 156.40n 0 156.42n 1 171.00n 1 171.02n 0)
Vsel1_b sel1_src_b 0 pwl(0.00n 1 10.40n 1 10.42n 0 17.70n 0 17.72n 1 25.00n 1 25.02n 0 32.30n 0 32.32n 1
+ 39.60n 1 39.62n 0 54.20n 0 54.22n 1 61.50n 1 61.52n 0 68.80n 0 68.82n 1 83.40n 1
+ 83.42n 0 105.30n 0 105.32n 1 112.60n 1 112.62n 0 119.90n 0 119.92n 1 134.50n 1 134.52n 0
+ 156.40n 0 156.42n 1 163.70n 1 163.72n 0 178.30n 0 178.32n 1)
Vsel2_b sel2_src_b 0 pwl(0.00n 0 39.60n 0 39.62n 1 46.90n 1 46.92n 0 83.40n 0 83.42n 1 90.70n 1 90.72n 0
+ 98.00n 0 98.02n 1 105.30n 1 105.32n 0 149.10n 0 149.12n 1 156.40n 1 156.42n 0)

Asel_adc [sel0_src_a sel1_src_a sel2_src_a sel0_src_b sel1_src_b sel2_src_b fb_a fb_b]
+ [sel0_d_a sel1_d_a sel2_d_a sel0_d_b sel1_d_b sel2_d_b fb_d_a fb_d_b] sel_adc
Afb_inv_a fb_d_a fb_dn_a clock_inverter
Areg0_a sel0_d_a fb_dn_a NULL NULL sel0_q_a NULL sel_register
Areg1_a sel1_d_a fb_dn_a NULL NULL sel1_q_a NULL sel_register
Areg2_a sel2_d_a fb_dn_a NULL NULL sel2_q_a NULL sel_register
Areg0_b sel0_d_b fb_d_b NULL NULL sel0_q_b NULL sel_register
Areg1_b sel1_d_b fb_d_b NULL NULL sel1_q_b NULL sel_register
Areg2_b sel2_d_b fb_d_b NULL NULL sel2_q_b NULL sel_register
Asel_dac [sel0_q_a sel1_q_a sel2_q_a sel0_q_b sel1_q_b sel2_q_b]
+ [sel0_x_a sel1_x_a sel2_x_a sel0_x_b sel1_x_b sel2_x_b] sel_dac
.model sel_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model clock_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sel_register d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model sel_dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

Rsel0_a sel0_x_a sel0_in_a 1k
Rsel1_a sel1_x_a sel1_in_a 1k
Rsel2_a sel2_x_a sel2_in_a 1k
Rsel0_b sel0_x_b sel0_in_b 1k
Rsel1_b sel1_x_b sel1_in_b 1k
Rsel2_b sel2_x_b sel2_in_b 1k
Xselbuf0_a sel0_a sel0_in_a vdd vss sg13g2_buf_1
Xselbuf1_a sel1_a sel1_in_a vdd vss sg13g2_buf_1
Xselbuf2_a sel2_a sel2_in_a vdd vss sg13g2_buf_1
Xselbuf0_b sel0_b sel0_in_b vdd vss sg13g2_buf_1
Xselbuf1_b sel1_b sel1_in_b vdd vss sg13g2_buf_1
Xselbuf2_b sel2_b sel2_in_b vdd vss sg13g2_buf_1

* divide-by-2 master latches start unbalanced, since the simulation is noiseless
.ic v(xhalf_a.mp)={vdd} v(xhalf_a.mn)={vdd - 0.6} v(xhalf_b.mp)={vdd} v(xhalf_b.mn)={vdd - 0.6}

.option method=trap

.control
set num_threads=1

* The sel registers are XSPICE 'A' devices, and with any of them ngspice cuts the
* truncation-error tolerance trtol from its default of 7 to 1 for the whole circuit.
* They only move on fb edges, so the run keeps the default.
set xtrtol=7

* The chain has no operating point at slow and -40 C, so it starts from zero state
* with the supply already up. The 20 ps step is 13 a cycle at 3.8 GHz. It was not
* compared with a finer step. Every corner counts the same 40 to 42 periods with
* none wrong as with 15.6 ps, which moved the fb edges by at most 3.5 ps against a
* 5.2 ps run at typical, far inside the half tank cycle that a period is allowed.
tran 20p 185n 0 20p uic

* Every rising edge of fb after 20 ns starts a period whose N is the sel seen at that edge.
* A period is wrong when its length is more than half a tank cycle from 2N cycles, and a
* chain whose edges stop or thin out is charged one wrong period for each period missing.
let vth = 0.5*v(vdd)[0]
let tstart = 20n
let tstop = 185n
let fin_a = 3.5e9
let fin_b = 3.8e9
let miscount = 0
let periods = 0
foreach chain a b
  let fin = fin_$chain
  let y = v(fb_$chain)
  let s0 = v(sel0_$chain)
  let s1 = v(sel1_$chain)
  let s2 = v(sel2_$chain)
  let npts = length(y)
  let tfirst = -1
  let tprev = -1
  let nprev = 0
  let checked = 0
  let wrong = 0
  let i = 1
  while i lt npts
    if y[i] ge vth
      if y[i-1] lt vth
        let tc = time[i-1] + (vth - y[i-1])*(time[i] - time[i-1])/(y[i] - y[i-1])
        if tc gt tstart
          if tprev gt 0
            let cycles = (tc - tprev)*fin
            if abs(cycles - 2*nprev) gt 0.5
              let wrong = wrong + 1
            end
            let checked = checked + 1
          else
            let tfirst = tc
          end
          let nprev = 12 + (s0[i] gt vth) + 2*(s1[i] gt vth) + 4*(s2[i] gt vth)
          let tprev = tc
        end
      end
    end
    let i = i + 1
  end
  let longest = 32/fin
  let least = floor((tstop - tstart)/longest) - 1
  if tprev lt 0
    let wrong = wrong + least + 1
  else
    if tstop - tprev gt longest
      let wrong = wrong + floor((tstop - tprev)/longest)
    end
    if tfirst - tstart gt longest
      let wrong = wrong + floor((tfirst - tstart)/longest)
    end
  end
  if checked lt least
    let wrong = wrong + least - checked
  end
  echo chain $chain at $&fin Hz: $&checked periods checked, $&wrong wrong
  let miscount = miscount + wrong
  let periods = periods + checked
end
echo miscount = $&miscount
echo periods = $&periods

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line has no %, *, square brackets, braces or >, which ngspice
* rewrites in a shell command.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc

.end
