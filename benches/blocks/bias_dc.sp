arela_bias DC currents and trim DAC linearity

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vt0 t0_drive 0 0
Vt1 t1_drive 0 0
Vt2 t2_drive 0 0
Vt3 t3_drive 0 0
Vt4 t4_drive 0 0
Rt0 t0_drive t0 1k
Rt1 t1_drive t1 1k
Rt2 t2_drive t2 1k
Rt3 t3_drive t3 1k
Rt4 t4_drive t4 1k
Iref 0 iref 1u

* LOADS AT THE PIN LEVEL OF A PMOS DIODE
Vpre pre_load 0 {vdd-0.45}
Vpr pr_load 0 {vdd-0.45}
Vgain gain_load 0 {vdd-0.45}
Rpre pre_load ipre 1k
Rpr pr_load ipr 1k
Rgain gain_load igain 1k

Xbias iref en enb t0 t1 t2 t3 t4 ipre ipr igain vdd 0 arela_bias

.option method=gear reltol=1e-4

.control
* Results live in one plot of their own, because every op opens a new one.
* They start at zero, so a run that fails cannot leave a plausible current.
setplot new
set store = $curplot
let supply = 0
let ipre_ua = 0
let ipr_na = 0
let v_iref = 0
let idd_na = 0
let ipre_low = 0
let ipre_high = 0
let igain_low = 0
let igain_high = 0

op
let {$store}.supply = v(vdd)
let {$store}.ipre_ua = -i(vpre)*1e6
let {$store}.ipr_na = -i(vpr)*1e9
let {$store}.v_iref = v(iref)
let {$store}.idd_na = -i(vdd)*1e9
setplot $store
let level = supply - 0.45
print ipre_ua ipr_na v_iref idd_na

* pin voltage dependence, from vdd-0.5 V to vdd-0.4 V
alter vpre dc = level - 0.05
op
let {$store}.ipre_low = -i(vpre)
setplot $store
alter vpre dc = level + 0.05
op
let {$store}.ipre_high = -i(vpre)
setplot $store
let ipre_pin_pct = 100*abs(ipre_high - ipre_low)/ipre_low
print ipre_pin_pct
alter vpre dc = level

* code sweep
let igain = vector(32)
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  alter vt0 dc = supply*bit0
  alter vt1 dc = supply*bit1
  alter vt2 dc = supply*bit2
  alter vt3 dc = supply*bit3
  alter vt4 dc = supply*bit4
  op
  let {$store}.igain[{$store}.code] = -i(vgain)
  setplot $store
  let code = code + 1
end

let igain_c0_ua = igain[0]*1e6
let igain_c16_ua = igain[16]*1e6
let igain_c31_ua = igain[31]*1e6
let lsb = (igain[31] - igain[0])/31
let steps = igain[1,31] - igain[0,30]
let dnl = steps/lsb - 1
let dnl_max_lsb = vecmax(abs(dnl))
let dnl_carry_lsb = abs(dnl[15])
let step_pct = 100*lsb/igain[16]
let ramp = igain - igain[0] - lsb*vector(32)
let inl_max_lsb = vecmax(abs(ramp))/lsb
print igain_c0_ua igain_c16_ua igain_c31_ua step_pct dnl_max_lsb dnl_carry_lsb inl_max_lsb

* code 31 against pin voltage
alter vgain dc = level - 0.05
op
let {$store}.igain_low = -i(vgain)
setplot $store
alter vgain dc = level + 0.05
op
let {$store}.igain_high = -i(vgain)
setplot $store
let igain_pin_pct = 100*abs(igain_high - igain_low)/igain_low
print igain_pin_pct
.endc
.end
