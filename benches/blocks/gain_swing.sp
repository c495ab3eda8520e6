arela_gain output swing and distortion at 1 kHz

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
Vin in_drive vref_src dc 0 ac 0 sin(0 40m 1k)
Rin in_drive in 100k
XCw_in in 0 cparasitic c=40f

* LOAD
Cload out 0 1p

Xgain in out out vref ib en enb vdd 0 arela_gain

.option method=gear reltol=1e-4 noinit

.control
save out vref
setplot new
set store = $curplot
let thd = 0
let high = 0
let low = 0
let fundamental = 0

let gain = 0
foreach current 100 049
  alter igain dc = $current*1e-8
  alter vin acmag = 1
  ac lin 1 1k 1k
  let {$store}.gain = mag(v(out))
  setplot $store
  alter vin acmag = 0

* the input is scaled by the 1 kHz gain so that out reaches exactly the target peak
foreach target 400 460
  let amplitude = $target*1e-3/gain
  alter vin sin = [ 0 $&amplitude 1k ]

  tran 0.5u 3m 2m
  linearize out vref
  let signal = out - mean(out)
  let count = length(signal)
  let weight = unitvec(count)
  let weight[0] = 0.5
  let weight[count - 1] = 0.5
  let phase = 2*pi*1e3*time
  let power = 0
  let harmonic = 1
  while harmonic <= 7
    let cosine = 2*mean(weight*signal*cos(harmonic*phase))/mean(weight)
    let sine = 2*mean(weight*signal*sin(harmonic*phase))/mean(weight)
    if harmonic = 1
      let first = sqrt(cosine^2 + sine^2)
    else
      let power = power + cosine^2 + sine^2
    end
    let harmonic = harmonic + 1
  end
  let {$store}.thd = 100*sqrt(power)/first
  let {$store}.fundamental = first
  let {$store}.high = vecmax(out - vref)
  let {$store}.low = vecmax(vref - out)
  setplot $store

  let thd_pct_{$target}_{$current} = thd
  let peak_v_{$target}_{$current} = fundamental
  let swing_high_v_{$target}_{$current} = high
  let swing_low_v_{$target}_{$current} = low
  print thd_pct_{$target}_{$current} peak_v_{$target}_{$current}
  print swing_high_v_{$target}_{$current} swing_low_v_{$target}_{$current}
end
end
.endc
.end
