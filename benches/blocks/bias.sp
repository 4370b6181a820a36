Bias block: output currents, vmid, vfloor and power-down
.include ../../circuits/bias.sp

* supply and enable
Vdd vdd 0 {vdd}
Ven enr 0 pwl(0 0 1u 0 1.05u {vdd})
Ren enr en 1k
XCEN en 0 cparasitic c=5f

Xbias en ivco idiv ibuf ipump vmid vfloor vdd 0 bias

* receiving diodes, each fed through a zero-volt sense source
Vsv ivco dv 0
XNV dv dv 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
Vsd idiv dd 0
XND dd dd 0 0 sg13_lv_nmos w=5u l=0.5u
Vsb ibuf db 0
XNB db db 0 0 sg13_lv_nmos w=5u l=0.5u
Vsp ipump dp 0
XNP dp dp 0 0 sg13_lv_nmos w=3u l=2u ng=3

.control
set num_threads=1
op
let a = i(vsv)*1e6
let d = i(vsp)*1e6
let pw = -i(vdd)*{vdd}*1e3
echo "bias_off_ivco_ua = $&a"
echo "bias_off_ipump_ua = $&d"
echo "bias_off_power_mw = $&pw"
tran 2n 4u
meas tran t_on when i(vsv)=180e-6 rise=1
meas tran ivco find i(vsv) at=3.9u
meas tran idiv find i(vsd) at=3.9u
meas tran ibuf find i(vsb) at=3.9u
meas tran ipump find i(vsp) at=3.9u
meas tran vmid find v(vmid) at=3.9u
meas tran vfloor find v(vfloor) at=3.9u
meas tran isupply find i(vdd) at=3.9u
meas tran vsupply find v(vdd) at=3.9u
let ton = (t_on - 1.0e-6)*1e9
let a = ivco*1e6
let b = idiv*1e6
let c = ibuf*1e6
let d = ipump*1e6
let pwon = -isupply*vsupply*1e3
echo "bias_ivco_ua = $&a"
echo "bias_idiv_ua = $&b"
echo "bias_ibuf_ua = $&c"
echo "bias_ipump_ua = $&d"
echo "bias_vmid = $&vmid"
echo "bias_vfloor = $&vfloor"
echo "bias_power_mw = $&pwon"
echo "bias_startup_ns = $&ton"

* CPU of this ngspice process, read from /proc by a child, since ngspice keeps no CPU
* figure in a vector. The line avoids %, [ and > because ngspice rewrites them here.
shell python3 -c "import os, operator; stat = lambda pid: open('/proc/' + str(pid) + '/stat').read().split(); parent = operator.itemgetter(3)(stat(os.getppid())); ticks = sum(map(int, operator.itemgetter(13, 14, 15, 16)(stat(parent)))); print('cpu_minutes', chr(61), round(ticks / os.sysconf('SC_CLK_TCK') / 60, 3))"
.endc
.end
