Kentri mash2 co-simulated on a 125 MHz fb, with kit buffers on sel

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cosim/mash_logic.sp

.param vdd=1.2
.csparam supply={vdd}
.temp 27
.option method=trap

* Supply and divider output
vsupply vdd 0 {vdd}
vfb fb_source 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
rfb fb_source fb 100

xdut fb sel0 sel1 sel2 vdd 0 mash_logic vlogic={vdd}

* Modulus counter inputs and wires
xload0 sel0_load sel0 vdd 0 sg13g2_inv_1
xload1 sel1_load sel1 vdd 0 sg13g2_inv_1
xload2 sel2_load sel2 vdd 0 sg13g2_inv_1
xwire0 sel0 0 cparasitic c=5f
xwire1 sel1 0 cparasitic c=5f
xwire2 sel2 0 cparasitic c=5f
xwirefb fb 0 cparasitic c=5f

.control
set num_threads=1

* Five edges in reset, then 2048 modulator cycles
tran 0.16n 16.44u 0 0.16n
linearize v(fb) v(sel0) v(sel1) v(sel2)

* Read N and the pin levels mid-cycle, about 3.9 ns after each fb rising edge
let half = supply / 2
let modulus = 12 + (v(sel0) gt half) + 2 * (v(sel1) gt half) + 4 * (v(sel2) gt half)
let margin = 0.4 * supply
let total = 0
let n_min = 99
let n_max = 0
let sel_changes = 0
let reset_mismatches = 0
let level_errors = 0
let previous = 14
let k = 0
while k < 2053
  let index = 31 + 50 * k
  let sample = modulus[index]
  if k < 5
    if sample ne 14
      let reset_mismatches = reset_mismatches + 1
    end
  else
    let total = total + sample
    if sample lt n_min
      let n_min = sample
    end
    if sample gt n_max
      let n_max = sample
    end
    if sample ne previous
      let sel_changes = sel_changes + 1
    end
  end
  let previous = sample
  if abs(v(sel0)[index] - half) lt margin
    let level_errors = level_errors + 1
  end
  if abs(v(sel1)[index] - half) lt margin
    let level_errors = level_errors + 1
  end
  if abs(v(sel2)[index] - half) lt margin
    let level_errors = level_errors + 1
  end
  let k = k + 1
end
let n_mean = total / 2048

print reset_mismatches level_errors n_min n_max n_mean sel_changes

* Delay from fb to the first sel0 edge after reset
if sel_changes gt 0
  setplot tran1
  let half = supply / 2
  meas tran t_fb_edge when v(fb)=$&half rise=6
  meas tran t_sel0_edge when v(sel0)=$&half cross=1 from=$&t_fb_edge
  let sel_delay_ps = (t_sel0_edge - t_fb_edge) * 1e12
  print sel_delay_ps
end
.endc

.end
