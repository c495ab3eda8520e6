arela_gain closed-loop response against the trim current

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Vref_src vref_src 0 {vdd/2}
Rref vref_src vref 1k
Cref vref 0 20p

* ENABLE
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Venb enb_drive 0 0
Renb enb_drive enb 1k

* TRIM CURRENT
Igain gain_sink 0 1u
Rgain ib gain_sink 1k
XCw_ib ib 0 cparasitic c=40f

* INPUT FROM THE PREAMPLIFIER
Vin in_drive vref_src dc 0 ac 1
Rin in_drive in 100k
XCw_in in 0 cparasitic c=40f

* LOAD
Cload out 0 1p

Xgain in out out vref ib en enb vdd 0 arela_gain

.option method=gear reltol=1e-4

.control
setplot new
set store = $curplot
let lpf = vector(5)
let currents = vector(5)
let index = 0
let offset = 0
let supply = 0
let gain_low = 0
let gain_1k = 0
let peak = 0
let corner = 0

foreach tag 049 075 100 125 148
  let {$store}.currents[{$store}.index] = $tag*1e-8
  alter igain dc = {$store}.currents[{$store}.index]

  op
  let {$store}.offset = (v(out) - v(vref))*1e3
  let {$store}.supply = -i(vdd)*1e6

  ac dec 40 10 1meg
  let gain = vdb(out)
  meas ac gain_low find gain at=10
  meas ac gain_1k find gain at=1k
  let peak = vecmax(gain) - gain_low
  let target = gain_low - 3
  let corner = 0
  meas ac corner when gain=target fall=1
  let {$store}.gain_low = gain_low
  let {$store}.gain_1k = gain_1k
  let {$store}.peak = peak
  let {$store}.corner = corner
  setplot $store

  if corner > 0
    let lpf[index] = corner/1e3
    let lpf_khz_{$tag} = corner/1e3
    print lpf_khz_{$tag}
  end
  let gain_1k_db_{$tag} = gain_1k
  let peak_db_{$tag} = peak
  let offset_out_mv_{$tag} = offset
  let idd_ua_{$tag} = supply
  print gain_1k_db_{$tag} peak_db_{$tag} offset_out_mv_{$tag} idd_ua_{$tag}
  let index = index + 1
end

* least-squares line of the corner against the current
if vecmin(lpf) > 0
  let x = currents*1e6
  let mean_x = mean(x)
  let mean_y = mean(lpf)
  let lpf_slope_khz_ua = mean((x - mean_x)*(lpf - mean_y))/mean((x - mean_x)^2)
  let lpf_intercept_khz = mean_y - lpf_slope_khz_ua*mean_x
  let lpf_fit_err_pct = 100*vecmax(abs(lpf - lpf_intercept_khz - lpf_slope_khz_ua*x)/lpf)
  print lpf_slope_khz_ua lpf_intercept_khz lpf_fit_err_pct
end

* input capacitance at 10 kHz, without the wire load
alter igain dc = 1u
ac lin 1 10k 10k
let admittance = ((v(in_drive) - v(in))/100k)/v(in)
let cin_ff = imag(admittance)/(2*pi*1e4)*1e15 - 40
print cin_ff

* noise at the nominal current
op
noise v(out) vin dec 20 10 10k
setplot
let vn_in_uvrms = inoise_total*1e6
print vn_in_uvrms
.endc
.end
