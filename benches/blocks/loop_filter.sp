Loop filter: zero resistance in both modes over the window
.include ../../circuits/loop_filter.sp

* supply, wide level through a source impedance, ctrl held by a source
Vdd vdd 0 {vdd}
Vwide wider 0 0
Rwide wider wide 1k
Vctrl ctrl 0 0.57
Xfilt ctrl wide vdd 0 loop_filter

* 10 uA drawn from C1's plate gives the series resistance
Itest xfilt.top 0 10u

.control
set num_threads=1
op
let rnarrow = (v(ctrl)-v(xfilt.top))/10e-6
echo "lf_r_narrow_ohm = $&rnarrow"
let vs = v(vdd)
set vsup = "$&vs"
alter vwide dc=$vsup
alter vctrl dc=0.30
op
let rw030 = (v(ctrl)-v(xfilt.top))/10e-6
echo "lf_r_wide_030_ohm = $&rw030"
alter vctrl dc=0.57
op
let rw057 = (v(ctrl)-v(xfilt.top))/10e-6
echo "lf_r_wide_057_ohm = $&rw057"
alter vctrl dc=0.84
op
let rw084 = (v(ctrl)-v(xfilt.top))/10e-6
echo "lf_r_wide_084_ohm = $&rw084"
.endc
.end
