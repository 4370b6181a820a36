Detector and pump charge into ctrl against the skew of fb on refclk, ctrl held at the lock point, fallback asserted
.include ../../circuits/bias.sp
.include ../../circuits/pfd.sp
.include ../../circuits/charge_pump.sp
.include ../../circuits/bandwidth_control.sp
.include ../../circuits/loop_filter.sp
.include ../../circuits/modulus_counter.sp

* lock: ctrl where the searched code gives 3.5 GHz; q2_edge: the counter's q2 fall time, 10 to 90%
.param lock=0.57
.param q2_edge=85p

* The instances run in the order of the pfdcp bench's decks, up to and including fb's driver, so
* that a mismatch seed draws the same devices in both.
vdd vdd 0 {vdd}

* controls through kit buffers, fallback asserted so V_B sits at its floor
ven_set en_set 0 {vdd}
xen_drive en en_set vdd 0 sg13g2_buf_1
vcal_set cal_set 0 {0}
xcal_drive cal cal_set vdd 0 sg13g2_buf_1
vfallback_set fallback_set 0 {vdd}
xfallback_drive fallback fallback_set vdd 0 sg13g2_buf_1

* reference with 50 ps edges through a kit buffer, mid-swing at 2 ns and every 8 ns after
vref ref_source 0 pulse(0 {vdd} 1.975n 50p 50p 3.95n 8n)
xref_drive refclk ref_source vdd 0 sg13g2_buf_1

xbias en ibias_vco ibias_div ibias_buf ibias_pump vmid vfloor vdd 0 bias
xpfd refclk fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb vb ibias_pump cal vmid ctrl vdd 0 charge_pump
xcontrol up dn fallback vfloor vb wide vdd 0 bandwidth_control
xfilter ctrl wide vdd 0 loop_filter

* The phase-domain oscillator of pfdcp holds these two: its varactor load on ctrl, then the fb
* driver fed by a q2 edge. Here q2 falls 20 ps later against refclk every cycle, from 0.86 ns early
* at the first reference edge, with linear edges of the counter's 10 to 90% time.
xvaractors ctrl 0 cap_cmim w=21.6u l=21.6u
vq2 q2 0 pulse({vdd} 0 {1.14n - 0.625*q2_edge} {1.25*q2_edge} {1.25*q2_edge} {4n - 1.25*q2_edge} 8.02n)
xdrive q2 fb vdd 0 fb_driver

* loads of the top level, as in pfdcp
xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
xload_div ibias_div ibias_div 0 0 sg13_lv_nmos w=3u l=0.13u
xload_buf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=2u l=0.5u
xwire_fb fb 0 cparasitic c=20f
xwire_ctrl ctrl 0 cparasitic c=15f
xwire_up up 0 cparasitic c=5f
xwire_dn dn 0 cparasitic c=5f
xwire_upb upb 0 cparasitic c=5f
xwire_dnb dnb 0 cparasitic c=5f
xwire_ibias_vco ibias_vco 0 cparasitic c=30f
xwire_ibias_div ibias_div 0 cparasitic c=30f
xwire_ibias_buf ibias_buf 0 cparasitic c=30f
xwire_ibias_pump ibias_pump 0 cparasitic c=30f
xmash_clock mash_clock fb vdd 0 sg13g2_buf_1

* ctrl held at the lock point; this source takes every charge that would go into the filter
vhold ctrl 0 {lock}

* The default chgtol of 10 fC moves a pulse's net charge by about 0.4 fC, as in pfdcp. Under trap,
* single cycles of the sweep at fast read up to 2.5 fC off (a run held at that skew agreed with the
* neighbours), a different set with trtol 7, so the sweep integrates with gear.
.ic v(xpfd.yup)={vdd} v(xpfd.ydn)={vdd}
.options chgtol=1e-15 trtol=10 method=gear
.save v(vdd) v(refclk) v(fb) i(vhold) v(up) v(dn) v(vb)

.control
set num_threads=1
tran 10p 667n 0 1n

* Cycle k's charge is taken from 2 ns before its reference edge to 6 ns after it, so it holds the
* pump's settling after both pulses. The first two cycles start the sweep and are left out.
let vth = 0.5*v(vdd)[0]
let k = 2
while k lt 83
  let start = 2n + 8n*k - 2n
  let stop = start + 8n
  meas tran tref when v(refclk)=$&vth rise=1 td=$&start
  meas tran tfb when v(fb)=$&vth rise=1 td=$&start
  meas tran charge integ i(vhold) from=$&start to=$&stop
  let skew = tfb - tref
  echo "skew_$&k = $&skew"
  echo "charge_$&k = $&charge"
  let k = k + 1
end
.endc

.end
