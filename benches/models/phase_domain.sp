* Phase-domain oscillator and feedback divider for loop benches
* The oscillator is held as its excess phase, so the time step follows the detector's edges and
* not a 3.5 GHz waveform. ctrl sees the varactors as one cap_cmim. The divided edge stands in for
* the counter's q2 and leaves through the counter's own fb driver (fb_driver in the modulus counter's
* netlist), so a deck that includes this file needs that netlist too.
* The edge has no breakpoints of its own, so a bench puts a step guard where fb's divided edges lie in
* lock and reads fb's edges from lead (benches/phasedomain.py).

* Core: slow is ctrl relaxed through the varactors' bias network, shift the frequency that the tuning
* curve gives at slow, in MHz above ratio times fref. The output frequency adds kfast times
* (ctrl - slow), so a step on ctrl moves it by kfast at once and by the curve's own slope after a few
* tau. lead is the output's phase lead over a clock at ratio times fref, in ns.
* shift is an offset and not the whole frequency, because a node near 3500 would be solved only to
* reltol, which is several ppm.
.subckt phase_core ctrl shift slow fb vdd vss fref=125meg ratio=28 kfast=562meg tau=25n start=0 edge=50p

* varactor gates on ctrl
* two gates of at most 0.59 pF each in series with their 1.6 pF couplers, about 0.7 pF at mid-tuning
xvaractors ctrl vss cap_cmim w=21.6u l=21.6u

* varactor bias pole
bsense sensed vss v={v(ctrl)}
rpole sensed slow {tau/1p}
cpole slow vss 1p

* excess phase
* The integrand is held at zero in the operating point, so lead starts at zero there and the large
* resistor only gives the node a DC path (its time constant is 10^6 s).
blead vss lead i={time > 0 ? 1n*1e9*(v(shift)*1meg + kfast*(v(ctrl) - v(slow)))/(ratio*fref) : 0}
clead lead vss 1n
rlead lead vss 1e15

* divided output as the counter's q2, falling where the divided phase is whole, with 10-90% edges
* of about edge, and fb rising from the fb driver
bedge q2 vss v={v(vdd)*(1 - tanh(2.2/(2*pi*fref*edge)*sin(2*pi*fref*(time - start + v(lead)*1n))))/2}
xdrive q2 fb vdd vss fb_driver
.ends phase_core

* Linear tuning curve: f0 at ctrl = vcenter with slope kdc, and kfast on a fast step
.subckt phase_oscillator ctrl fb vdd vss fref=125meg ratio=28 f0=3.5g vcenter=0.57 kdc=444meg kfast=562meg tau=25n start=0 edge=50p
bcurve shift vss v={(f0 - ratio*fref + kdc*(v(slow) - vcenter))/1meg}
xcore ctrl shift slow fb vdd vss phase_core fref={fref} ratio={ratio} kfast={kfast} tau={tau} start={start} edge={edge}
.ends phase_oscillator

* A fitted curve is given as a table of slow (V) against shift (MHz) in a B source of the bench's
* own, for example "bcurve shift 0 v=pwl(v(slow), 0.30,-120, 0.57,0, 0.84,110)", driving phase_core.
